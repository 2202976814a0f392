* ============================================================================
*  balance_dpair24.spice  --  capacitor diff pair, gates 0.3 fF apart
* ============================================================================
* GA sees 1 + 20 + 3 = 24 fF and GB sees 1 + 20.3 + 3 = 24.3 fF, so the
* gate balance is 0.3 fF. The 1 fF between GA and GB counts for both.

.subckt tile_pmos_hv_dpair24 GA GB DA DB S
Cw0 GA GB 1f
Cw1 GA S  20f
Cw2 GA DA 3f
Cw3 GB S  20.3f
Cw4 GB DB 3f
Cw5 DA S  5f
Cw6 DB S  5f
.ends tile_pmos_hv_dpair24
