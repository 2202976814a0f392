* balance bench of the cross-pair and diff-pair tiles
* ============================================================================
*  balance.sp  --  pair capacitance balance at 1 MHz
* ============================================================================

* ----------------------------------------------------------------------------
*  Cross-pair tiles
* ----------------------------------------------------------------------------
* Each tile sits here twice, once with OP driven and once with ON driven,
* while all its other ports are on ground. The source current then holds
* the whole capacitance of the driven net, the coupling to its partner
* included. A further tile takes the same four lines under its own name,
* and three more in the control block. An NMOS pair has the ports OP ON S
* VSS, and a PMOS pair OP ON S, its well being on S.

* tile_nmos_xpair8
Xtile_nmos_xpair8_op   tile_nmos_xpair8_op   0                     0  0  tile_nmos_xpair8
Vtile_nmos_xpair8_op   tile_nmos_xpair8_op   0                     dc 0  ac 1
Xtile_nmos_xpair8_on   0                     tile_nmos_xpair8_on   0  0  tile_nmos_xpair8
Vtile_nmos_xpair8_on   tile_nmos_xpair8_on   0                     dc 0  ac 1

* tile_pmos_xpair16
Xtile_pmos_xpair16_op  tile_pmos_xpair16_op  0                     0     tile_pmos_xpair16
Vtile_pmos_xpair16_op  tile_pmos_xpair16_op  0                     dc 0  ac 1
Xtile_pmos_xpair16_on  0                     tile_pmos_xpair16_on  0     tile_pmos_xpair16
Vtile_pmos_xpair16_on  tile_pmos_xpair16_on  0                     dc 0  ac 1

* ----------------------------------------------------------------------------
*  Diff-pair tiles
* ----------------------------------------------------------------------------
* The two gate nets are measured in the same way, GA and GB each driven
* alone. A PMOS diff pair has the ports GA GB DA DB S, its well being on S.

* tile_pmos_hv_dpair24
Xtile_pmos_hv_dpair24_ga  tile_pmos_hv_dpair24_ga  0                        0  0  0  tile_pmos_hv_dpair24
Vtile_pmos_hv_dpair24_ga  tile_pmos_hv_dpair24_ga  0                        dc 0  ac 1
Xtile_pmos_hv_dpair24_gb  0                        tile_pmos_hv_dpair24_gb  0  0  0  tile_pmos_hv_dpair24
Vtile_pmos_hv_dpair24_gb  tile_pmos_hv_dpair24_gb  0                        dc 0  ac 1

* ----------------------------------------------------------------------------
*  Analysis and figures
* ----------------------------------------------------------------------------
* The single point at 1 MHz keeps the wire resistance of an rc extraction
* out of the figure, since its time constants are picoseconds.

.control
set num_threads=1
ac lin 1 1meg 1meg

* susceptance to femtofarads
let ff_per_siemens = 1e15 / (2 * pi * real(frequency))

* capacitance of each driven net
let tile_nmos_xpair8_op_ff  = abs(imag(i(vtile_nmos_xpair8_op)))  * ff_per_siemens
let tile_nmos_xpair8_on_ff  = abs(imag(i(vtile_nmos_xpair8_on)))  * ff_per_siemens
let tile_pmos_xpair16_op_ff = abs(imag(i(vtile_pmos_xpair16_op))) * ff_per_siemens
let tile_pmos_xpair16_on_ff = abs(imag(i(vtile_pmos_xpair16_on))) * ff_per_siemens
let tile_pmos_hv_dpair24_ga_ff = abs(imag(i(vtile_pmos_hv_dpair24_ga))) * ff_per_siemens
let tile_pmos_hv_dpair24_gb_ff = abs(imag(i(vtile_pmos_hv_dpair24_gb))) * ff_per_siemens

* one line per net
print tile_nmos_xpair8_op_ff tile_nmos_xpair8_on_ff
print tile_pmos_xpair16_op_ff tile_pmos_xpair16_on_ff
print tile_pmos_hv_dpair24_ga_ff tile_pmos_hv_dpair24_gb_ff
.endc

.end
