* ============================================================================
*  balance_pmos_worse.spice  --  capacitor PMOS cross-pair, 0.9 fF apart
* ============================================================================
* OP sees 1 + 4 = 5 fF and ON sees 1 + 4.9 = 5.9 fF, so the balance is
* 0.9 fF, above the 0.5 fF of the NMOS hand tile.

.subckt tile_pmos_xpair16 OP ON S
Cw0 OP ON  1f
Cw1 OP S   4f
Cw2 ON S   4.9f
.ends tile_pmos_xpair16
