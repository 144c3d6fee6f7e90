loglpf step bench: the output's and the servos' settling after a step of the input current and a step of the bias
* Measures the large-signal step response of the log-domain Butterworth low-pass (cell loglpf) at the 1 kHz
* bias, from its operating point: each servo is a feedback loop at nA, so its step response is shown, not
* assumed (architecture, section 4.1). Two steps, each edge t_rise long:
*   at t_iin the input current steps from 0 to step_iin_over_iq Iq (Iq = iq_over_io ibias(T)), held on;
*   at t_bias ibias steps by the factor bias_step (the input step still on); the run ends at t_end.
* The window of a step runs from its edge to the next event (t_bias, then t_end); a signal's final value is
* its value at the window's end. Figures, each window (suffix _iin or _bias):
*   settle_iin_us     the output current's settling time to settle_pct of its step (the last time it is
*                     outside that band around its final value, after t_iin), us
*   overshoot_iin_pct  the output's largest excursion past its final value, % of its step (a second-order
*                     Butterworth overshoots 4.3 %)
*   settle_bias_us    the same settling time after the bias step, to the input step's band (settle_pct of
*                     the output's step at t_iin): the output returns to the input it carries, us
*   out_excursion_bias_pct  the output's largest distance from its final value after the bias step, % of
*                     Iq at the new bias (the bias mirror's replica of Iq steps at once, the states do not)
*   excursion_<n>_<w>_mv  the largest |v(n) - final| after the step, n = sa, sb, sc (each folded pair's
*                     common source, held by its servo) and vl (the rail), mV
*   servo_settle_us, servo_settle_bias_us  the latest time after the step at which any of sa, sb, sc, vl is
*                     more than settle_band_mv from its final value, us: settled by the next event when
*                     well under the window (t_bias - t_iin, t_end - t_bias)
*   ring_crossings_iin, ring_crossings_bias  the crossings of v(vl) - final after the first ring_skip of the
*                     window, counted with a hysteresis of ring_hyst_mv either side (a crossing counts when
*                     the signal goes from below -ring_hyst_mv to above +ring_hyst_mv or back): the solver's
*                     noise of a few uV about the final value crosses zero at every step otherwise. A
*                     decaying ring crosses a few times, a sustained oscillation many.
*   tail_pp_mv        the largest peak-to-peak of sa, sb, sc, vl over the last tail_frac of either window, mV
*   idd_err_pct       the supply current at the operating point against the generator's budget, %
* A run prints no figure and exits 1 when any of sa, sb, sc, vl still swings by more than settle_band_mv
* peak-to-peak over the last tail_frac of a window (an oscillation, or a servo not settled by the next
* event), or when the supply current at the operating point is more than idd_tol_pct off its budget (a
* false operating point).
* settle_band_mv: 0.1 mV is 0.4 % of U_T at 27 C: a device on that source within about 0.3 % of its final
* current (0.1 mV / n U_T, n about 1.3). ring_hyst_mv: 10 uV, five times the solver's noise on these nodes (reltol 1e-5 of 0.2 V).
* Every settling time is interpolated linearly between the last sample outside the band and the next one.
* The waveforms are written to step.txt (wrdata: time and value pairs of i(vo), v(xdut.sa), v(xdut.sb),
* v(xdut.sc), v(xdut.vl), v(xdut.x), v(xdut.y) in that order); conloop.stepbench recomputes the
* settling times and crossings from it (a second way) and draws them.
* The bias is the prediction's (predict/loglpf_<kit>.spice), ibias at 27 C fed at the corner's temperature
* T as that value times T / 300.15 K; tolerances and the operating point's start as in benches/loglpf_op.sp.

.param t_iin = 0.2m           $ the input step's edge, s
.param t_bias = 3m            $ the bias step's edge, s
.param t_end = 6m
.param t_rise = 1u            $ each step's rise time, s
.param t_max_step = 1u        $ the largest time step: the rail rings at a period of about 5 us
.param step_iin_over_iq = 0.2
.param bias_step = 1.25
.param settle_pct = 1         $ the output's settling band, % of its step at t_iin
.param settle_band_mv = 0.1   $ the servos' and the rail's settling band, mV
.param ring_skip = 5u         $ the start of each window left out of the ring count, s
.param ring_hyst_mv = 0.01
.param tail_frac = 0.1        $ the share of each window at its end held to settle_band_mv peak-to-peak
.param t_eps = 1p             $ a time point at an edge (a breakpoint) may land a rounding error either side
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.param us = 1e-6
.param mv = 1e-3
.param pct = 100
.csparam t_iin = {t_iin}
.csparam t_bias = {t_bias}
.csparam t_end = {t_end}
.csparam t_max_step = {t_max_step}
.csparam step_iin_over_iq = {step_iin_over_iq}
.csparam bias_step = {bias_step}
.csparam settle_pct = {settle_pct}
.csparam settle_band_mv = {settle_band_mv}
.csparam ring_skip = {ring_skip}
.csparam ring_hyst_mv = {ring_hyst_mv}
.csparam tail_frac = {tail_frac}
.csparam t_eps = {t_eps}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam na = {na}
.csparam us = {us}
.csparam mv = {mv}
.csparam pct = {pct}
.csparam ibias_1k_na = {ibias_1k_na}
.csparam iq_over_io = {iq_over_io}
.csparam idd_over_io = {idd_over_io}

.option reltol=1e-5 abstol=1e-13 gminsteps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
* the bias: ibias at 27 C (nA, from vsel) times T / 300.15 K, stepped by bias_step at t_bias
Vsel sel 0 pwl(0 {ibias_1k_na} {t_bias} {ibias_1k_na} {t_bias + t_rise} {bias_step * ibias_1k_na})
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
* the input: step_iin_over_iq Iq at the 1 kHz bias, switched on at t_iin by the 0-to-1 ramp on node on
Von on 0 pwl(0 0 {t_iin} 0 {t_iin + t_rise} 1)
Biin 0 iin i = v(on) * {step_iin_over_iq * iq_over_io * ibias_1k_na} * {na} * (temper + {t0_k}) / {t_ref_k}
* the corner's temperature as a voltage, for Iq
Btemp tc 0 v = temper
* the output held at mid-supply; Vo measures the current out of iout
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
tran $&t_max_step $&t_end 0 $&t_max_step
wrdata step.txt i(vo) v(xdut.sa) v(xdut.sb) v(xdut.sc) v(xdut.vl) v(xdut.x) v(xdut.y)

let t = time
let idx = vector(length(t))
let tc0 = v(tc)[0]
let io = ibias_1k_na*na*(tc0 + t0_k)/t_ref_k
let iq_1k = iq_over_io*io
* the supply check at the transient's first point, its operating point
let ivdd = i(vdd)
let idd_err = pct*(-ivdd[0]/(idd_over_io*io) - 1)
let band_v = settle_band_mv*mv
let hyst_v = ring_hyst_mv*mv
let neg_hyst_v = -hyst_v

* each window's results: index 0 the input step's, 1 the bias step's
let settle_out = vector(2)
let overshoot = vector(2)
let out_exc = vector(2)
let servo_settle = vector(2)
let crossings = vector(2)
let tail_pp = vector(2)
let exc_sa = vector(2)
let exc_sb = vector(2)
let exc_sc = vector(2)
let exc_vl = vector(2)
let out_step = 0
let w = 0
while w lt 2
  let ta = w eq 0 ? t_iin : t_bias
  let tb = w eq 0 ? t_bias : t_end
  * each edge widened by t_eps, so that the time point ngspice puts at a breakpoint falls inside
  let win = (t ge ta - t_eps)*(t le tb + t_eps)
  let ib = vecmax(idx*(t le tb + t_eps))
  let tail = (t ge tb - tail_frac*(tb - ta) - t_eps)*(t le tb + t_eps)

  * the output: its step, overshoot and settling (the last sample outside the band, then interpolated)
  let y = i(vo)
  let ia = vecmin(idx + (t lt ta - t_eps)*length(t))
  let yf = y[ib]
  let y0 = y[ia]
  if w eq 0
    let out_step = yf - y0
  end
  let band = settle_pct/pct*abs(out_step)
  let up = out_step gt 0 ? 1 : -1
  let overshoot[w] = pct*vecmax((y - yf)*up*win)/abs(out_step)
  let iq_now = w eq 0 ? iq_1k : bias_step*iq_1k
  let out_exc[w] = pct*vecmax(abs(y - yf)*win)/iq_now
  let e = abs(y - yf) - band
  let out = (e gt 0)*win
  let settle_out[w] = 0
  if vecmax(out) gt 0
    let k = vecmax(out*idx)
    let k1 = k + 1
    let settle_out[w] = t[k] + (t[k1] - t[k])*e[k]/(e[k] - e[k1]) - ta
  end

  * the servos' sources and the rail: excursion, settling, and the swing over the window's tail
  let servo_settle[w] = 0
  let tail_pp[w] = 0
  foreach n sa sb sc vl
    let y = v(xdut.$n)
    let yf = y[ib]
    let d = y - yf
    let exc_{$n}[w] = vecmax(abs(d)*win)/mv
    let pp = (vecmax(d*tail) - vecmin(d*tail))/mv
    let tail_pp[w] = pp gt tail_pp[w] ? pp : tail_pp[w]
    let e = abs(d) - band_v
    let out = (e gt 0)*win
    if vecmax(out) gt 0
      let k = vecmax(out*idx)
      let k1 = k + 1
      let ts = t[k] + (t[k1] - t[k])*e[k]/(e[k] - e[k1]) - ta
      let servo_settle[w] = ts gt servo_settle[w] ? ts : servo_settle[w]
    end
  end

  * the rail's ring: crossings of v(vl) - final with hysteresis, after the first ring_skip
  let vl = v(xdut.vl)
  let d = vl - vl[ib]
  let i = vecmin(idx + (t lt ta + ring_skip - t_eps)*length(t))
  let count = 0
  let side = 0
  while i le ib
    let di = d[i]
    if di gt hyst_v
      if side lt 0
        let count = count + 1
      end
      let side = 1
    end
    if di lt neg_hyst_v
      if side gt 0
        let count = count + 1
      end
      let side = -1
    end
    let i = i + 1
  end
  let crossings[w] = count
  let w = w + 1
end

let tail_worst = vecmax(tail_pp)
if abs(idd_err) gt idd_tol_pct
  echo "Error: loglpf step bench: false operating point: supply current $&idd_err % off its budget (at most $&idd_tol_pct)"
  quit 1
end
if tail_worst gt settle_band_mv
  echo "Error: loglpf step bench: a servo or the rail still swings $&tail_worst mV peak-to-peak over the last $&tail_frac of a window (at most $&settle_band_mv mV): oscillating or not settled; tail of each window: $&tail_pp mV"
  quit 1
end
let a = settle_out[0]/us
echo "settle_iin_us = $&a"
let a = overshoot[0]
echo "overshoot_iin_pct = $&a"
let a = exc_sa[0]
echo "excursion_sa_iin_mv = $&a"
let a = exc_sb[0]
echo "excursion_sb_iin_mv = $&a"
let a = exc_sc[0]
echo "excursion_sc_iin_mv = $&a"
let a = exc_vl[0]
echo "excursion_vl_iin_mv = $&a"
let a = servo_settle[0]/us
echo "servo_settle_us = $&a"
let a = crossings[0]
echo "ring_crossings_iin = $&a"
let a = settle_out[1]/us
echo "settle_bias_us = $&a"
let a = out_exc[1]
echo "out_excursion_bias_pct = $&a"
let a = exc_sa[1]
echo "excursion_sa_bias_mv = $&a"
let a = exc_sb[1]
echo "excursion_sb_bias_mv = $&a"
let a = exc_sc[1]
echo "excursion_sc_bias_mv = $&a"
let a = exc_vl[1]
echo "excursion_vl_bias_mv = $&a"
let a = servo_settle[1]/us
echo "servo_settle_bias_us = $&a"
let a = crossings[1]
echo "ring_crossings_bias = $&a"
echo "tail_pp_mv = $&tail_worst"
echo "idd_err_pct = $&idd_err"
.endc
.end
