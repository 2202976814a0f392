* hv_hand.spice  --  ideal stand-ins of the hv tiles for the hv bench
* The unit's gate holds 180 fF to its source. Each pseudo-resistor unit is
* a conductance of 1 pS over 1.6 + 25 V(G, M) TOhm, which gives 1.6, 6.6
* and 11.6 TOhm at the bench's three gate voltages, with 1 fF beside it.

.param vdd_hv = 3.3
.param sg13g2_hv_pmos_toxo = 1.04

.subckt tile_pmos_hv_unit D G S W
Cgate  G  S  180f
.ends tile_pmos_hv_unit

.subckt tile_pmos_hv_pr_pair A B M G
Ba  A  M  i = v(A, M) * 1e-12 / (1.6 + 25 * v(G, M))
Ca  A  M  1f
Bb  B  M  i = v(B, M) * 1e-12 / (1.6 + 25 * v(G, M))
Cb  B  M  1f
.ends tile_pmos_hv_pr_pair
