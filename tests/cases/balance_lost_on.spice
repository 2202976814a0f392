* ============================================================================
*  balance_lost_on.spice  --  capacitor cross-pair whose ON port is bare
* ============================================================================
* The ON port exists but nothing inside the tile touches it, as when the
* layout loses the net.

.subckt tile_nmos_xpair8 OP ON S VSS
Cw0 OP S   5f
Cw1 OP VSS 5f
.ends tile_nmos_xpair8
