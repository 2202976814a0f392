# ============================================================================
#  units_text_ntap.toml  --  n-well tie whose height is text
# ============================================================================

[nmos_lv_unit]
pcell            = "nmos"
model            = "sg13_lv_nmos"
finger_width_um  = 1.0
length_um        = 0.13
fingers          = 2

[ptap_unit]
pcell            = "ptap1"
width_um         = 0.48
height_um        = 0.42

[pmos_lv_unit]
pcell            = "pmos"
model            = "sg13_lv_pmos"
sizes            = "nmos_lv_unit"

[ntap_unit]
pcell            = "ntap1"
width_um         = 0.48
height_um        = "0.42"
