* ============================================================================
*  balance_no_on.spice  --  capacitor cross-pair without an ON port
* ============================================================================

.subckt tile_nmos_xpair8 OP S VSS
Cw0 OP S   5f
Cw1 OP VSS 5f
.ends tile_nmos_xpair8
