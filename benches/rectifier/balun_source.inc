* ============================================================================
*  balun_source.inc  --  the rectifier benches' source and balun
* ============================================================================
* Shared by pce24.sp and balun.sp, so that the hand check of balun.sp covers
* the very elements that drive the rectifier. The including deck sets
* frequency, l_primary, drive_dbm and l_secondary, and the corner sets
* balun_k and balun_q.

* ----------------------------------------------------------------------------
*  Values
* ----------------------------------------------------------------------------
* Each winding has a series resistance of 2 pi f L / Q at the bench frequency.

.param r_source    = 50
.param v_source    = {sqrt(8 * r_source * 1e-3 * 10 ** (drive_dbm / 10))}
.param r_primary   = {2 * 3.14159265358979 * frequency * l_primary / balun_q}
.param r_secondary = {2 * 3.14159265358979 * frequency * l_secondary / balun_q}

* ----------------------------------------------------------------------------
*  Source
* ----------------------------------------------------------------------------
* A 50 Ohm sine generator of available power v_source^2 / (8 r_source).
* The AC magnitude drives balun.sp's small-signal run and leaves the
* transient alone.

.subckt bench_source out
Vsource   source     0          dc 0  ac {v_source}  sin(0 {v_source} {frequency})
Rsource   source     out        {r_source}
.ends bench_source

* ----------------------------------------------------------------------------
*  Balun
* ----------------------------------------------------------------------------
* Two coupled inductors. The primary returns to ground and the secondary
* floats between OP and ON.

.subckt bench_balun primary op on
Rprimary  primary    coil       {r_primary}
Lprimary  coil       0          {l_primary}
Lsecond   op         tap        {l_secondary}
Rsecond   tap        on         {r_secondary}
Kbalun    Lprimary   Lsecond    {balun_k}
.ends bench_balun
