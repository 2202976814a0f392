* ============================================================================
*  balance_over.spice  --  capacitor cross-pair just past the 1 fF limit
* ============================================================================
* OP sees 2 + 3 + 5 = 10 fF and ON sees 2 + 4.05 + 5 = 11.05 fF, so the
* balance is 1.05 fF.

.subckt tile_nmos_xpair8 OP ON S VSS
Cw0 OP ON  2f
Cw1 OP S   3f
Cw2 OP VSS 5f
Cw3 ON S   4.05f
Cw4 ON VSS 5f
.ends tile_nmos_xpair8
