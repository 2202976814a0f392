* ============================================================================
*  balance_xpair4.spice  --  second capacitor cross-pair, 0.8 fF apart
* ============================================================================
* OP sees 1 + 1.5 + 2.5 = 5 fF and ON sees 1 + 2.3 + 2.5 = 5.8 fF, so the
* balance is 0.8 fF, above the 0.5 fF of the 10 fF tile.

.subckt tile_nmos_xpair4 OP ON S VSS
Cw0 OP ON  1f
Cw1 OP S   1.5f
Cw2 OP VSS 2.5f
Cw3 ON S   2.3f
Cw4 ON VSS 2.5f
.ends tile_nmos_xpair4
