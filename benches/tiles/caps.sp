* capacitance bench of the capacitor tiles
* ============================================================================
*  caps.sp  --  capacitor tile capacitances at 1 MHz
* ============================================================================

* ----------------------------------------------------------------------------
*  Unit
* ----------------------------------------------------------------------------
* The unit sits here three times: top plate driven, bottom plate driven, and
* both driven together. The three currents give the plate-to-plate
* capacitance and each plate's capacitance to the substrate, which is on
* ground through the extraction. Ports are TOP BOT.

Xunit_top   unit_top   0          tile_cmim_unit
Vunit_top   unit_top   0          dc 0  ac 1
Xunit_bot   0          unit_bot   tile_cmim_unit
Vunit_bot   unit_bot   0          dc 0  ac 1
Xunit_both  unit_both  unit_both  tile_cmim_unit
Vunit_both  unit_both  0          dc 0  ac 1

* ----------------------------------------------------------------------------
*  Arrays
* ----------------------------------------------------------------------------
* Each top net is driven alone while every other port is on ground. Ports
* are A B BOT, C0 C1 C2 C3 C4 BOT, and OUT VSS.

Xpair_a     pair_a     0          0          tile_cap_pair
Vpair_a     pair_a     0          dc 0  ac 1
Xpair_b     0          pair_b     0          tile_cap_pair
Vpair_b     pair_b     0          dc 0  ac 1

Xbinary_c0  binary_c0  0          0          0          0          0  tile_cap_binary
Vbinary_c0  binary_c0  0          dc 0  ac 1
Xbinary_c1  0          binary_c1  0          0          0          0  tile_cap_binary
Vbinary_c1  binary_c1  0          dc 0  ac 1
Xbinary_c2  0          0          binary_c2  0          0          0  tile_cap_binary
Vbinary_c2  binary_c2  0          dc 0  ac 1
Xbinary_c3  0          0          0          binary_c3  0          0  tile_cap_binary
Vbinary_c3  binary_c3  0          dc 0  ac 1
Xbinary_c4  0          0          0          0          binary_c4  0  tile_cap_binary
Vbinary_c4  binary_c4  0          dc 0  ac 1

Xcstr_out   cstr_out   0          tile_cap_cstr
Vcstr_out   cstr_out   0          dc 0  ac 1

* ----------------------------------------------------------------------------
*  Area density of the corner
* ----------------------------------------------------------------------------
* The kit's corner library sets cap_carea, in F per square um. A source of
* that many fF as its AC magnitude carries it into the log.

Vcarea      carea      0          dc 0  ac {cap_carea*1e15}
Rcarea      carea      0          1k

* ----------------------------------------------------------------------------
*  Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 1meg 1meg

* susceptance to femtofarads
let ff_per_siemens = 1e15 / (2 * pi * real(frequency))

* capacitance of each driven net
let unit_top_ff   = abs(imag(i(vunit_top)))   * ff_per_siemens
let unit_bot_ff   = abs(imag(i(vunit_bot)))   * ff_per_siemens
let unit_both_ff  = abs(imag(i(vunit_both)))  * ff_per_siemens
let pair_a_ff     = abs(imag(i(vpair_a)))     * ff_per_siemens
let pair_b_ff     = abs(imag(i(vpair_b)))     * ff_per_siemens
let binary_c0_ff  = abs(imag(i(vbinary_c0)))  * ff_per_siemens
let binary_c1_ff  = abs(imag(i(vbinary_c1)))  * ff_per_siemens
let binary_c2_ff  = abs(imag(i(vbinary_c2)))  * ff_per_siemens
let binary_c3_ff  = abs(imag(i(vbinary_c3)))  * ff_per_siemens
let binary_c4_ff  = abs(imag(i(vbinary_c4)))  * ff_per_siemens
let cstr_out_ff   = abs(imag(i(vcstr_out)))   * ff_per_siemens
let carea_ff_um2  = real(v(carea))

* one line per figure
print unit_top_ff unit_bot_ff unit_both_ff
print pair_a_ff pair_b_ff
print binary_c0_ff binary_c1_ff binary_c2_ff binary_c3_ff binary_c4_ff
print cstr_out_ff carea_ff_um2
.endc

.end
