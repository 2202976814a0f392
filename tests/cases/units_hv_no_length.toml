# ============================================================================
#  units_hv_no_length.toml  --  pseudo-resistor unit without its length
# ============================================================================
[nmos_lv_unit]
pcell            = "nmos"
model            = "sg13_lv_nmos"
finger_width_um  = 1.0
length_um        = 0.13
fingers          = 2

[pmos_lv_unit]
pcell            = "pmos"
model            = "sg13_lv_pmos"
sizes            = "nmos_lv_unit"

[ptap_unit]
pcell            = "ptap1"
width_um         = 0.48
height_um        = 0.42

[ntap_unit]
pcell            = "ntap1"
width_um         = 0.48
height_um        = 0.42

# 8.9 um square gives 1.5 fF/um2 x 79.21 um2 + 40 aF/um x 35.6 um = 120.2 fF
# in the kit's cap_cmim model at 27 C.
[cmim_unit]
pcell            = "cmim"
model            = "cap_cmim"
side_um          = 8.9

# hv units of the amplifier, one finger each. The 0.3/10 unit is the
# pseudo-resistor, narrow so that its drain junction stays small.
[pmos_hv_unit]
pcell            = "pmosHV"
model            = "sg13_hv_pmos"
finger_width_um  = 8.0
length_um        = 5.0
fingers          = 1

[nmos_hv_unit]
pcell            = "nmosHV"
model            = "sg13_hv_nmos"
finger_width_um  = 2.0
length_um        = 8.0
fingers          = 1

[pmos_hv_pr]
pcell            = "pmosHV"
model            = "sg13_hv_pmos"
finger_width_um  = 0.3
fingers          = 1
