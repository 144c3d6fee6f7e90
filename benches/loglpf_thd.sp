loglpf thd bench: total harmonic distortion at 100 Hz with an output amplitude of half the quiescent current
* Measures the distortion of the log-domain Butterworth low-pass (cell loglpf) at the 1 kHz bias: a sine
* current into iin at f_thd, its amplitude set so that the output's fundamental is amp_over_iq Iq (Iq =
* iq_over_io ibias): an ac run at f_thd first gives |H(f_thd)|, and the input amplitude is that share of
* Iq over |H|. The transient runs settle_periods whole periods from the operating point (the filter's
* time constants are a few hundred us at this bias), then the output current is sampled on a uniform grid
* over measure_periods whole periods and taken apart into its harmonics 1 .. n_harm:
*   thd_pct       100 sqrt(sum_{k>=2} A_k^2) / A_1 from the direct projections of the samples on sin and cos at
*                 k f_thd (a discrete Fourier sum at the harmonics) (row thd)
*   thd_fft_pct   the same from ngspice's fft of the same samples, no window (the harmonics fall on bins
*                 2k, the window being two whole periods): the second way of the same figure
*   h2_pct, h3_pct  the second and third harmonic over the fundamental, %
*   amp_err_pct   the fundamental against amp_over_iq Iq, %
* A run whose two THD figures differ by more than thd_agree_rel of the larger (and thd_agree_abs_pct) or
* whose fundamental misses its amplitude by more than amp_tol_pct prints no figure and exits 1, as does a
* run whose supply current at the operating point is more than idd_tol_pct off its budget.
* The THD computation between the markers '>>> thd computation' and '<<< thd computation' is the one that
* tests/test_loglpf_benches.py runs on a made sine with a known second and third harmonic (its hand case).
* The bias is the prediction's (predict/loglpf_<kit>.spice), ibias at 27 C times T / 300.15 K.

.param f_thd = 100            $ Hz
.param amp_over_iq = 0.5      $ the output's amplitude over Iq (row thd)
.param settle_periods = 1
.param measure_periods = 2
.param samples_per_period = 1024   $ a power of two: ngspice's fft pads a window to one
.param n_harm = 9             $ harmonics 1 .. n_harm
.param thd_agree_rel = 1e-3
.param thd_agree_abs_pct = 1e-6
.param amp_tol_pct = 2
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.csparam f_thd = {f_thd}
.csparam amp_over_iq = {amp_over_iq}
.csparam settle_periods = {settle_periods}
.csparam measure_periods = {measure_periods}
.csparam samples_per_period = {samples_per_period}
.csparam n_harm = {n_harm}
.csparam thd_agree_rel = {thd_agree_rel}
.csparam thd_agree_abs_pct = {thd_agree_abs_pct}
.csparam amp_tol_pct = {amp_tol_pct}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam ibias_1k_na = {ibias_1k_na}
.csparam iq_over_io = {iq_over_io}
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
* the bias through a voltage source, so that source stepping ramps it with the supply (a B-source of
* constants alone stays at full value while the supply steps up, and at ss_cold that path failed)
Vsel sel 0 {ibias_1k_na}
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
Btemp tc 0 v = temper
Iin 0 iin dc 0 ac 1 sin(0 1n {f_thd})
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
optran 1 0 1 $&optran_step $&optran_stop 0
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
let iq = iq_over_io*io
let ierr = 100*(-i(vdd)/(idd_over_io*io) - 1)
set iq_s = "$&iq" ierr_s = "$&ierr"
if abs(ierr) gt idd_tol_pct
  echo "Error: loglpf thd bench: false operating point: supply current $&ierr % off its budget"
  quit 1
end
ac lin 1 $&f_thd $&f_thd
let hmag = vecmax(mag(i(vo)))
let amp_in = amp_over_iq*$iq_s/hmag
set amp_in_s = "$&amp_in"
alter @iin[sin] = [ 0 $&amp_in $&f_thd ]
let period = 1/f_thd
let dt = period/samples_per_period
let t_start = settle_periods*period
let t_stop = t_start + measure_periods*period - dt
tran $&dt $&t_stop $&t_start $&dt
* the samples from t_start on a grid of dt: measure_periods samples_per_period points, whole periods
linearize vo#branch
let y = vo#branch
let t = time
let amp_want = amp_over_iq*$iq_s
set amp_want_s = "$&amp_want"

* >>> thd computation: y sampled at t, a uniform grid over measure_periods whole periods of f_thd
let ns = length(y)
let harm = vector(n_harm)
let k = 1
while k le n_harm
  let ph = 2*pi*k*f_thd*t
  let ck = 2*mean(y*cos(ph))
  let sk = 2*mean(y*sin(ph))
  let harm[k - 1] = sqrt(ck^2 + sk^2)
  let k = k + 1
end
let a1 = harm[0]
let thd_dft = 100*sqrt(n_harm*mean(harm^2) - a1^2)/a1
let h2 = 100*harm[1]/a1
let h3 = 100*harm[2]/a1
set a1_s = "$&a1" thd_dft_s = "$&thd_dft" h2_s = "$&h2" h3_s = "$&h3"
* the second way: ngspice's fft of the same samples, no window; harmonic k on bin k measure_periods
set specwindow = none
let yf = y
fft yf
let spec = mag(yf)
let b1 = spec[measure_periods]
let sq = 0
let k = 2
while k le n_harm
  let sq = sq + spec[k*measure_periods]^2
  let k = k + 1
end
let thd_fft = 100*sqrt(sq)/b1
set thd_fft_s = "$&thd_fft"
* <<< thd computation

let amp_err = 100*($a1_s/$amp_want_s - 1)
let dif = abs($thd_dft_s - $thd_fft_s)
let big = $thd_dft_s gt $thd_fft_s ? $thd_dft_s : $thd_fft_s
if dif gt (thd_agree_rel*big + thd_agree_abs_pct)
  echo "Error: loglpf thd bench: the two THD figures disagree: $thd_dft_s % (projections) against $thd_fft_s % (fft)"
  quit 1
end
if abs(amp_err) gt amp_tol_pct
  echo "Error: loglpf thd bench: the fundamental is $&amp_err % off amp_over_iq Iq"
  quit 1
end
echo "thd_pct = $thd_dft_s"
echo "thd_fft_pct = $thd_fft_s"
echo "h2_pct = $h2_s"
echo "h3_pct = $h3_s"
echo "amp_err_pct = $&amp_err"
.endc
.end
