loglpf ac bench: cutoff and attenuation at 10 f_c at the three bias points, passband gain and sign, peaking
* Measures the small-signal current gain H = i(iout) / i(iin) of the log-domain Butterworth low-pass (cell
* loglpf): an ac current into iin, the output current out of iout into the bench's mid-supply node.
*   gain_db        20 log |H| at 20 Hz, the 1 kHz bias (rows gain, gain_corners)
*   fc_hz          the first frequency where |H| falls 3.0103 dB under its 20 Hz value, 1 kHz bias (fc_typ,
*                  fc_corners)
*   fc_300_hz, fc_3k_hz  the same at the 300 Hz and the 3 kHz bias (fc_300_*, fc_3k_*)
*   peak_db        the largest |H| over the sweep above the 20 Hz gain, 1 kHz bias (row peaking)
*   atten_10fc_db  the 20 Hz gain less |H| at ten times fc_hz, 1 kHz bias (row rolloff); the rail's feedthrough
*                  (architecture, section 4.1) shows here
*   atten_10fc_300_db, atten_10fc_3k_db  the same at the 300 Hz and the 3 kHz bias: each bias point's 20 Hz
*                  gain less its |H| at ten times its own cutoff (fc_300_hz, fc_3k_hz): the roll-off over the
*                  tuning range (the project's rows beside rolloff)
*   re_20hz        the real part of H at 20 Hz, 1 kHz bias: the sign rule (doc/loglpf.md, "Ports and sign")
*   idd_err_pct    the supply current against the generator's budget at the 1 kHz bias, %
* The sign rule: a current into iin gives a current out of iout, H(0) = +1. A run whose 20 Hz gain has a
* real part that is not positive prints no figure and exits 1, as does a run whose supply current is more
* than idd_tol_pct off its budget at any bias point (a false operating point).
* The bias is the prediction's (predict/loglpf_<kit>.spice, included by the sign-off configuration), ibias
* at 27 C for each cutoff, fed at the corner's temperature T as that value times T / 300.15 K.
* The sweep: points_per_decade from f_start to f_stop; the -3 dB point and |H| at ten times it are
* interpolated between points; a cutoff or its tenfold outside the sweep fails the measure and the run.
* Tolerances and the operating point's start as in benches/loglpf_op.sp (gmin stepping off: from the
* bench's start it found a point with X near vdd at the hot corners, which source stepping does not).

.param f_start = 1
.param f_stop = 1meg
.param points_per_decade = 50
.param f_gain = 20            $ the passband frequency of the gain rows, Hz
.param db_3 = 3.0103          $ the cutoff's depth, dB
.param atten_ratio = 10       $ the rolloff row's frequency over the cutoff
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.csparam f_gain = {f_gain}
.csparam db_3 = {db_3}
.csparam atten_ratio = {atten_ratio}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam f_start = {f_start}
.csparam f_stop = {f_stop}
.csparam points_per_decade = {points_per_decade}
.csparam ibias_300_na = {ibias_300_na}
.csparam ibias_1k_na = {ibias_1k_na}
.csparam ibias_3k_na = {ibias_3k_na}
.csparam idd_over_io = {idd_over_io}

* ngspice's last way to an operating point, a transient from the bench's start (optran), run long enough
* for the block to power up (the power-up bench at ss_cold: 2.2, 6.0 and 16.9 ms at the 3 kHz, 1 kHz and
* 300 Hz bias): with its default 10 us it returned a false point at ss_cold with the 1 kHz bias at 0.63
* times the prediction's (a run by hand, 2026-12-20)
* optran_frac of the start's length at the 300 Hz bias, the smallest it sets, as in benches/loglpf_op.sp
.param optran_frac = 0.5
.param optran_stop = {optran_frac * t_start_ms_na / ibias_300_na * 1m}
* its step in proportion, optran_steps steps a run as the 20 us in 10 ms it was first given
.param optran_steps = 500
.param optran_step = {optran_stop / optran_steps}
.csparam optran_step = {optran_step}
.csparam optran_stop = {optran_stop}
.option reltol=1e-5 abstol=1e-13 gminsteps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsel sel 0 {ibias_1k_na}
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
Btemp tc 0 v = temper
Iin 0 iin dc 0 ac 1
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
optran 1 0 1 $&optran_step $&optran_stop 0
* the supply current against its budget at the bias now set, %; kept as a shell variable before the ac
* analysis makes its own plot current
define budget_err(idd, io) 100*(idd/(idd_over_io*io) - 1)

* the 1 kHz bias: every figure but the other two bias points' cutoffs and attenuations
* after ngspice's transient op the source currents read were the transient's (the supply up to 38
* times off its budget, a run by hand, while the nodes were the dc point's): a supply off its budget
* gets one more op, from that point, and the check below judges what it finds (every vector is made
* after the retry: its op opens a new plot, where the first one's vectors are not)
op
let io_try = ibias_1k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let io = ibias_1k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let e1k = budget_err(-i(vdd), io)
set e1k_s = "$&e1k"
ac dec $&points_per_decade $&f_start $&f_stop
let hdb = db(i(vo))
let hre = real(i(vo))
meas ac g20 find hdb at=$&f_gain
meas ac re20 find hre at=$&f_gain
let target = g20 - db_3
meas ac fc when hdb=$&target fall=1
let f10 = atten_ratio*fc
meas ac h10 find hdb at=$&f10
let peak = vecmax(hdb) - g20
let atten = g20 - h10
set g20_s = "$&g20" re20_s = "$&re20" fc_s = "$&fc" peak_s = "$&peak" atten_s = "$&atten"

* the 300 Hz bias: its cutoff, and its attenuation at ten times that cutoff, as at the 1 kHz bias
alter vsel dc = $&ibias_300_na
op
let io_try = ibias_300_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let io = ibias_300_na*1e-9*(v(tc) + t0_k)/t_ref_k
let e300 = budget_err(-i(vdd), io)
set e300_s = "$&e300"
ac dec $&points_per_decade $&f_start $&f_stop
let hdb = db(i(vo))
meas ac g20 find hdb at=$&f_gain
let target = g20 - db_3
meas ac fc when hdb=$&target fall=1
let f10 = atten_ratio*fc
meas ac h10 find hdb at=$&f10
let atten = g20 - h10
set fc300_s = "$&fc" atten300_s = "$&atten"

* the 3 kHz bias: likewise
alter vsel dc = $&ibias_3k_na
op
let io_try = ibias_3k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let io = ibias_3k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let e3k = budget_err(-i(vdd), io)
set e3k_s = "$&e3k"
ac dec $&points_per_decade $&f_start $&f_stop
let hdb = db(i(vo))
meas ac g20 find hdb at=$&f_gain
let target = g20 - db_3
meas ac fc when hdb=$&target fall=1
let f10 = atten_ratio*fc
meas ac h10 find hdb at=$&f10
let atten = g20 - h10
set fc3k_s = "$&fc" atten3k_s = "$&atten"

let worst = abs($e1k_s)
let worst = abs($e300_s) gt worst ? abs($e300_s) : worst
let worst = abs($e3k_s) gt worst ? abs($e3k_s) : worst
if $re20_s le 0
  echo "Error: loglpf ac bench: the 20 Hz gain's real part is $re20_s: the output's sign is wrong (H(0) must be +1)"
  quit 1
end
if worst gt idd_tol_pct
  echo "Error: loglpf ac bench: false operating point: supply current $&worst % off its budget (at most $&idd_tol_pct)"
  quit 1
end
echo "gain_db = $g20_s"
echo "fc_hz = $fc_s"
echo "fc_300_hz = $fc300_s"
echo "fc_3k_hz = $fc3k_s"
echo "peak_db = $peak_s"
echo "atten_10fc_db = $atten_s"
echo "atten_10fc_300_db = $atten300_s"
echo "atten_10fc_3k_db = $atten3k_s"
echo "re_20hz = $re20_s"
echo "idd_err_pct = $e1k_s"
.endc
.end
