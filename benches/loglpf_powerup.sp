loglpf power-up bench: the filter starts from a dead supply to its true state at the 1 kHz bias
* Shows that the log-domain Butterworth low-pass (cell loglpf) starts: vdd ramps from 0 to its corner's
* value in t_ramp with ibias ramped alongside (ibias at the 1 kHz bias, ibias(T) = ibias_1k_na T / 300.15 K),
* no input current, every node from 0 V (the transient's dc point at t = 0, where vdd and ibias are 0; not
* uic, under which ngspice starts each node of the benches' include's nodeset at its voltage), run to
* t_end. The block once latched at power-up (a low-voltage cascode's capacity); a latched or oscillating
* filter ends in a false state. Figures:
*   startup_us          the time after which the output current stays within startup_band_pct of Iq
*                       (Iq = iq_over_io ibias(T)) of its value at t_end, us
*   startup_offset_pct  100 I(iout) / Iq at t_end: the output's offset, as the op bench's offset_pct
*   startup_xy_mv       v(x) - v(y) at t_end, mV: the two capacitor nodes sit within a few mV of each
*                       other at the true state with no input
*   startup_tail_pp_mv  the largest peak-to-peak of sa, sb, sc, vl over the last tail_frac of the run, mV
*   startup_idd_err_pct the supply current at t_end against the generator's budget, %
* The false-state check: a run prints no figure and exits 1 when at t_end x and y differ by more than
* xy_max_mv, any of sa, sb, sc, vl lies outside [0, vdd], the offset is beyond offset_max_pct, the supply
* current is more than idd_tol_pct off its budget, or any of sa, sb, sc, vl still swings by more than
* settle_band_mv peak-to-peak over the last tail_frac of the run (an oscillation).
* The output port is held at half the supply as it ramps (Bmid), as the other benches hold it at vdd / 2.
* The waveforms are written to powerup.txt (wrdata: time and value pairs of v(vdd), i(vo), v(xdut.sa),
* v(xdut.sb), v(xdut.sc), v(xdut.vl), v(xdut.x), v(xdut.y) in that order) for conloop.stepbench.
* Tolerances as in benches/loglpf_op.sp, the integration a little damped (below).
* This deck is `make step`'s (conloop.stepbench), at the 1 kHz bias alone; the signed-off power-up, at the
* three bias points, each run as long as its bias asks, is benches/loglpf_powerup_bias.sp (conloop.powerup).

.param t_ramp = 100u          $ the supply's and the bias's ramp from 0, s
.param t_end = 8m             $ ss_cold took 5.9 ms to settle (conloop.powerup, 2026-12-21)
.param t_max_step = 1u        $ the largest time step: the rail rings at a period of about 5 us
.param startup_band_pct = 1   $ % of Iq
.param xy_max_mv = 50
.param offset_max_pct = 10
.param settle_band_mv = 0.1
.param tail_frac = 0.1        $ the share of the run at its end held to settle_band_mv peak-to-peak
.param t_eps = 1p             $ a time point at an edge may land a rounding error either side
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.param us = 1e-6
.param mv = 1e-3
.param pct = 100
.csparam t_end = {t_end}
.csparam t_max_step = {t_max_step}
.csparam startup_band_pct = {startup_band_pct}
.csparam xy_max_mv = {xy_max_mv}
.csparam offset_max_pct = {offset_max_pct}
.csparam settle_band_mv = {settle_band_mv}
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

* xmu = 0.49 (trapezoidal integration, damped a little): the port held by ideal sources while they ramp leaves
* the plain trapezoidal rule's undamped ringing of i(vo) from sample to sample, about 1 % of Iq at t_end at
* tt; gear integration would damp it too, but it damps a true ring of a few time steps' period as well.
.option reltol=1e-5 abstol=1e-13 gminsteps=0 xmu=0.49
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vss vss 0 0
* the bias: ibias at 27 C (nA, from vsel) times T / 300.15 K, ramped with the supply
Vsel sel 0 pwl(0 0 {t_ramp} {ibias_1k_na})
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
Btemp tc 0 v = temper
* no input: iin held by a 0 A source (the block's input node is a diode)
Iin 0 iin 0
* the output held at half the supply; Vo measures the current out of iout
Vo iout mid 0
Bmid mid 0 v = v(vdd) / 2
Xdut vdd vss ibias iin iout loglpf

.control
tran $&t_max_step $&t_end 0 $&t_max_step
wrdata powerup.txt v(vdd) i(vo) v(xdut.sa) v(xdut.sb) v(xdut.sc) v(xdut.vl) v(xdut.x) v(xdut.y)

let t = time
let idx = vector(length(t))
let n_end = length(t) - 1
let tc_end = v(tc)[n_end]
let io = ibias_1k_na*na*(tc_end + t0_k)/t_ref_k
let iq = iq_over_io*io
let top = v(vdd)[n_end]
let ivdd = i(vdd)
let idd_err = pct*(-ivdd[n_end]/(idd_over_io*io) - 1)

* the output: its offset at t_end and the time after which it stays within the band about it
let y = i(vo)
let yf = y[n_end]
let offset = pct*yf/iq
let e = abs(y - yf) - startup_band_pct/pct*iq
let out = e gt 0
let startup = 0
if vecmax(out) gt 0
  let k = vecmax(out*idx)
  let k1 = k + 1
  let startup = t[k] + (t[k1] - t[k])*e[k]/(e[k] - e[k1])
end
let xy = (v(xdut.x)[n_end] - v(xdut.y)[n_end])/mv

* the servos' sources and the rail at t_end, and their swing over the run's tail
let tail = t ge (1 - tail_frac)*t_end - t_eps
let node_lo = top
let node_hi = 0
let tail_pp = 0
foreach n sa sb sc vl
  let y = v(xdut.$n)
  let yf = y[n_end]
  let d = y - yf
  let pp = (vecmax(d*tail) - vecmin(d*tail))/mv
  let tail_pp = pp gt tail_pp ? pp : tail_pp
  let node_lo = yf lt node_lo ? yf : node_lo
  let node_hi = yf gt node_hi ? yf : node_hi
end

let ok = (abs(xy) le xy_max_mv) and (node_lo ge 0) and (node_hi le top) and (abs(offset) le offset_max_pct) and (abs(idd_err) le idd_tol_pct) and (tail_pp le settle_band_mv)
if ok
  let a = startup/us
  echo "startup_us = $&a"
  echo "startup_offset_pct = $&offset"
  echo "startup_xy_mv = $&xy"
  echo "startup_tail_pp_mv = $&tail_pp"
  echo "startup_idd_err_pct = $&idd_err"
else
  echo "Error: loglpf power-up bench: false state at t_end: x - y = $&xy mV (at most $&xy_max_mv), sa, sb, sc, vl from $&node_lo to $&node_hi V (supply 0 to $&top V), offset $&offset % of Iq (at most $&offset_max_pct), supply current $&idd_err % off its budget (at most $&idd_tol_pct), tail swing $&tail_pp mV peak-to-peak (at most $&settle_band_mv)"
  quit 1
end
.endc
.end
