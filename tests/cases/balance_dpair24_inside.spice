* ============================================================================
*  balance_dpair24_inside.spice  --  capacitor diff pair just inside 1 fF
* ============================================================================
* GA sees 1 + 20.95 + 3 = 24.95 fF and GB sees 1 + 20 + 3 = 24 fF, so the
* gate balance is 0.95 fF, with GA the larger.

.subckt tile_pmos_hv_dpair24 GA GB DA DB S
Cw0 GA GB 1f
Cw1 GA S  20.95f
Cw2 GA DA 3f
Cw3 GB S  20f
Cw4 GB DB 3f
Cw5 DA S  5f
Cw6 DB S  5f
.ends tile_pmos_hv_dpair24
