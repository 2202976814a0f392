* ============================================================================
*  balance_hand.spice  --  capacitor cross-pair, 10 fF against 10.5 fF
* ============================================================================
* OP sees 2 + 3 + 5 = 10 fF and ON sees 2 + 3.5 + 5 = 10.5 fF, so the
* balance is 0.5 fF. The 2 fF between OP and ON counts for both nets.

.subckt tile_nmos_xpair8 OP ON S VSS
Cw0 OP ON  2f
Cw1 OP S   3f
Cw2 OP VSS 5f
Cw3 ON S   3.5f
Cw4 ON VSS 5f
.ends tile_nmos_xpair8
