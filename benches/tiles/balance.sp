* balance bench of the cross-pair tiles
* ============================================================================
*  balance.sp  --  cross-pair capacitance balance at 1 MHz
* ============================================================================

* ----------------------------------------------------------------------------
*  Cross-pair tiles
* ----------------------------------------------------------------------------
* Each tile sits here twice, once with OP driven and once with ON driven,
* while all its other ports are on ground. The source current then holds
* the whole capacitance of the driven net, the coupling to its partner
* included. A further tile takes the same four lines under its own name,
* and three more in the control block. Ports are OP ON S VSS.

* tile_nmos_xpair8
Xtile_nmos_xpair8_op  tile_nmos_xpair8_op  0                    0  0  tile_nmos_xpair8
Vtile_nmos_xpair8_op  tile_nmos_xpair8_op  0                    dc 0  ac 1
Xtile_nmos_xpair8_on  0                    tile_nmos_xpair8_on  0  0  tile_nmos_xpair8
Vtile_nmos_xpair8_on  tile_nmos_xpair8_on  0                    dc 0  ac 1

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
let tile_nmos_xpair8_op_ff = abs(imag(i(vtile_nmos_xpair8_op))) * ff_per_siemens
let tile_nmos_xpair8_on_ff = abs(imag(i(vtile_nmos_xpair8_on))) * ff_per_siemens

* one line per net
print tile_nmos_xpair8_op_ff tile_nmos_xpair8_on_ff
.endc

.end
