* ============================================================================
*  balance_pmos.spice  --  capacitor PMOS cross-pair, 0.2 fF apart
* ============================================================================
* OP sees 1 + 4 = 5 fF and ON sees 1 + 4.2 = 5.2 fF, so the balance is
* 0.2 fF, below the 0.5 fF of the NMOS hand tile. The well is on S.

.subckt tile_pmos_xpair16 OP ON S
Cw0 OP ON  1f
Cw1 OP S   4f
Cw2 ON S   4.2f
.ends tile_pmos_xpair16
