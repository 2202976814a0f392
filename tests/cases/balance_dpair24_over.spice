* ============================================================================
*  balance_dpair24_over.spice  --  capacitor diff pair just past 1 fF
* ============================================================================
* GA sees 1 + 20 + 3 = 24 fF and GB sees 1 + 21.05 + 3 = 25.05 fF, so the
* gate balance is 1.05 fF.

.subckt tile_pmos_hv_dpair24 GA GB DA DB S
Cw0 GA GB 1f
Cw1 GA S  20f
Cw2 GA DA 3f
Cw3 GB S  21.05f
Cw4 GB DB 3f
Cw5 DA S  5f
Cw6 DB S  5f
.ends tile_pmos_hv_dpair24
