* pce24 bench of the rectifier, one run at one drive
* ============================================================================
*  pce24.sp  --  rectifier output from a 50 Ohm source
* ============================================================================
* pce24.py writes the drive, the band and the mode of each run above this
* deck, with the corner's header and the rectifier's netlist. The same deck
* serves pce60.

* ----------------------------------------------------------------------------
*  Balun and source
* ----------------------------------------------------------------------------
* The source and the balun come from balun_source.inc, which balun.sp checks
* against the hand figures. The secondary was retuned at tt and is frozen
* for every corner in pce24.py (doc/rectifier_tuning.rst).

.include balun_source.inc
.param r_load      = 1k

Xsource   primary               bench_source
Xbalun    primary    op    on   bench_balun

* ----------------------------------------------------------------------------
*  Rectifier and load
* ----------------------------------------------------------------------------

Xrectifier  op  on  out  0  rectifier
Rload       out 0   {r_load}
.ic v(out)=1

* ----------------------------------------------------------------------------
*  Analysis and figures
* ----------------------------------------------------------------------------
* 20 ns from OUT at 1 V. The figures are taken over the last 24 cycles.

.csparam frequency = {frequency}
.csparam time_step = {time_step}
.csparam max_step  = {max_step}

.control
set num_threads=1
tran $&time_step 20n 0 $&max_step

let t_start = 20n - 24 / frequency
meas tran vout_v avg v(out) from=$&t_start to=20n

* gate-source and gate-drain voltages of the four devices
let v_op    = abs(v(op))
let v_on    = abs(v(on))
let v_pair  = abs(v(op) - v(on))
let v_op_up = abs(v(op) - v(out))
let v_on_up = abs(v(on) - v(out))
meas tran vox_op    max v_op    from=$&t_start to=20n
meas tran vox_on    max v_on    from=$&t_start to=20n
meas tran vox_pair  max v_pair  from=$&t_start to=20n
meas tran vox_op_up max v_op_up from=$&t_start to=20n
meas tran vox_on_up max v_on_up from=$&t_start to=20n
let vox_max_v = vox_op
if vox_on > vox_max_v
  let vox_max_v = vox_on
end
if vox_pair > vox_max_v
  let vox_max_v = vox_pair
end
if vox_op_up > vox_max_v
  let vox_max_v = vox_op_up
end
if vox_on_up > vox_max_v
  let vox_max_v = vox_on_up
end
print vout_v vox_max_v
.endc

.end
