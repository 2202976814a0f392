* hand checks of the rectifier benches' balun and source
* ============================================================================
*  balun.sp  --  bench balun against eta_max, bench source against P_av
* ============================================================================
* pce24.py writes the corner's header, the drive and the secondary of its
* chosen run above this deck, as it does for pce24.sp.

.include balun_source.inc

* ----------------------------------------------------------------------------
*  Balun with its optimum load
* ----------------------------------------------------------------------------
* Ctune resonates the secondary, so the secondary loop is the resistance
* r2 + R, and the primary sees (w M)^2 / (r2 + R) in series with r1. With
* a = (w M)^2 / (r1 r2) = k^2 Q^2 and x = R / r2, the efficiency from the
* primary's port to R is a x / ((1 + x) (1 + x + a)). It is greatest where
* x^2 = 1 + a, that is R = r2 sqrt(1 + k^2 Q^2), and is then
* eta_max = a / (1 + sqrt(1 + a))^2.

.param r_optimum   = {r_secondary * sqrt(1 + (balun_k * balun_q) ** 2)}
.param c_tune      = {1 / ((2 * 3.14159265358979 * frequency) ** 2 * l_secondary)}

Xdrive    drive                 bench_source
Vprimary  drive      primary    dc 0
Xbalun    primary    op    on   bench_balun
Rload     on         tune       {r_optimum}
Vload     tune       middle     dc 0
Ctune     middle     op         {c_tune}

* One tie gives the floating secondary its DC reference. No current flows
* in it, since the secondary touches ground nowhere else.
Rtie      on         0          1

* ----------------------------------------------------------------------------
*  Source into a matched load
* ----------------------------------------------------------------------------

Xmatched  matched               bench_source
Vmatched  matched    load50     dc 0
Rmatched  load50     0          {r_source}

* ----------------------------------------------------------------------------
*  Parameters into the log
* ----------------------------------------------------------------------------
* A source of the parameter's value as its AC magnitude carries it into the
* analysis, where .param values cannot be read.

Vcoupling coupling   0          dc 0  ac {balun_k}
Rcoupling coupling   0          1k
Vquality  quality    0          dc 0  ac {balun_q}
Rquality  quality    0          1k
Vdrive    level      0          dc 0  ac {drive_dbm}
Rdrive    level      0          1k

* ----------------------------------------------------------------------------
*  Analysis and figures
* ----------------------------------------------------------------------------
* The AC run is at the bench frequency. Real power is Re(V conj(I)) / 2 of
* the peak phasors. The transient takes the mean power into the matched load
* over 1 ns, which is 24 whole cycles at 24 GHz and 60 at 60 GHz.

.csparam frequency = {frequency}

.control
set num_threads=1
ac lin 1 $&frequency $&frequency

* efficiency of the balun
let p_primary = 0.5 * real(v(primary) * conj(i(vprimary)))
let p_load    = 0.5 * real((v(on) - v(tune)) * conj(i(vload)))
let k_q       = real(v(coupling)) * real(v(quality))
let eta_sim   = p_load / p_primary
let eta_max   = k_q ^ 2 / (1 + sqrt(1 + k_q ^ 2)) ^ 2
let eta_ratio = eta_sim / eta_max
let pav_mw    = 10 ^ (real(v(level)) / 10)
print eta_sim eta_max eta_ratio

* available power of the source
tran 0.1p 1n 0 0.1p
let p_matched = v(load50) * i(vmatched)
meas tran p_matched_w avg p_matched from=0 to=1n
let pav_sim_mw = p_matched_w * 1e3
let pav_ratio  = pav_sim_mw / ac1.pav_mw
print pav_sim_mw pav_ratio
.endc

.end
