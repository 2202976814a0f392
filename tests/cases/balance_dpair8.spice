* ============================================================================
*  balance_dpair8.spice  --  second capacitor diff pair, gates 0.7 fF apart
* ============================================================================
* GA sees 0.5 + 8.7 = 9.2 fF and GB sees 0.5 + 8 = 8.5 fF, so the gate
* balance is 0.7 fF, above the 0.3 fF of tile_pmos_hv_dpair24.

.subckt tile_pmos_hv_dpair8 GA GB DA DB S
Cw0 GA GB 0.5f
Cw1 GA S  8.7f
Cw2 GB S  8f
Cw3 DA S  2f
Cw4 DB S  2f
.ends tile_pmos_hv_dpair8
