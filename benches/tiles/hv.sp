* hv bench of the hv unit and pseudo-resistor tiles
* ============================================================================
*  hv.sp  --  hv gate capacitance and pseudo-resistor resistance
* ============================================================================

* ----------------------------------------------------------------------------
*  Gate of one hv unit
* ----------------------------------------------------------------------------
* The gate sits at -vdd_hv against drain, source and well on ground, which
* holds the channel in strong inversion. Ports are D G S W.

Xgate      0          gate       0          0     tile_pmos_hv_unit
Vgate      gate       0          dc {-vdd_hv}  ac 1

* ----------------------------------------------------------------------------
*  Pseudo-resistor unit
* ----------------------------------------------------------------------------
* A is driven while B and M are on ground, so that unit B is shorted and the
* current at A is that of unit A alone. Its gate sits 0, 0.2 and 0.4 V above
* its source M. Ports are A B M G.

Xpr_g0     pr_g0      0          0     0          tile_pmos_hv_pr_pair
Vpr_g0     pr_g0      0          dc 0  ac 1
Xpr_g200   pr_g200    0          0     gate_g200  tile_pmos_hv_pr_pair
Vpr_g200   pr_g200    0          dc 0  ac 1
Vgate_g200 gate_g200  0          dc 0.2
Xpr_g400   pr_g400    0          0     gate_g400  tile_pmos_hv_pr_pair
Vpr_g400   pr_g400    0          dc 0  ac 1
Vgate_g400 gate_g400  0          dc 0.4

* ----------------------------------------------------------------------------
*  Oxide factor of the corner
* ----------------------------------------------------------------------------
* The kit's corner library scales the card's oxide thickness by
* sg13g2_hv_pmos_toxo. A source of that AC magnitude carries it into the log.

Vtoxo      toxo       0          dc 0  ac {sg13g2_hv_pmos_toxo}
Rtoxo      toxo       0          1k

* ----------------------------------------------------------------------------
*  Analysis and figures
* ----------------------------------------------------------------------------
* The unit's terohms and femtofarads put its corner near a hertz, so its
* conductance is the real part of the current at 1 mHz. The capacitance is
* read at 1 MHz, like the caps bench.
*
* The unit carries femtoamperes per millivolt, so the solver's current
* tolerance and least conductance sit far below them. The PSP model adds
* its own 1e-15 S from drain to source, which caps every figure at
* 1000 TOhm. At slow_hot that floor lowers the 0.4 V figure by 1.2 %. At
* tt and fast_cold the unit with its gate above M comes close to it.

.control
set num_threads=1
option abstol=1e-22 gmin=1e-22

* pseudo-resistor conductance
ac lin 1 1m 1m
let r_g0_tohm    = -1e-12 / real(i(vpr_g0))
let r_g200_tohm  = -1e-12 / real(i(vpr_g200))
let r_g400_tohm  = -1e-12 / real(i(vpr_g400))
let toxo_factor  = real(v(toxo))
print r_g0_tohm r_g200_tohm r_g400_tohm toxo_factor

* gate capacitance
ac lin 1 1meg 1meg
let gate_ff      = abs(imag(i(vgate))) * 1e15 / (2 * pi * real(frequency))
print gate_ff
.endc

.end
