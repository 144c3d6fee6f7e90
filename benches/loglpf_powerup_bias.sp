loglpf power-up bench at one bias point: the operating point, then the start from a dead supply to it
* The template of the signed-off power-up bench (signoff/loglpf_sky130.toml, bench `powerup`): conloop.powerup
* runs it once at each of the 300 Hz, 1 kHz and 3 kHz bias, with ibias_point_na set to that point's
* .param (ibias_300_na, ibias_1k_na, ibias_3k_na of predict/loglpf_<kit>.spice, ibias at 27 C) and the
* cell's inner nets written in at the markers `* @save`, `* @write_op` and `* @write_tran` (every net of the
* cell's subcircuit but its ports, read off the netlist: device names do not survive extraction, nets do).
* conloop.powerup reads the two tables that a run writes and prints the figures (its docstring); this deck
* prints only what that needs, each as `name = value`:
*   t_end_s            the run's length, s
*   t_ramp_s           the supply's and the bias's ramp from 0, s
*   iq_a               Iq = iq_over_io ibias(T) at this bias point and the corner's temperature, A
*   idd_err_pct        the supply current at the operating point against the generator's budget, %
*   startup_band_pct   the output's settling band, % of Iq
*   tail_frac          the share of the run at its end where the nets' swing is measured
*   t_eps_s            how far a time point at an edge may land either side of it, s
* The bias: ibias at 27 C (vsel, nA) times T / 300.15 K, into the block's ibias pin, as every bench feeds it
* (architecture, section 4); no input current; the output held at half the supply (Bmid), as the other
* benches hold it at vdd / 2.
*
* a. The operating point, with vdd and ibias at their final values (the sources' dc values), found as
*    benches/loglpf_op.sp finds it: its options, the include's .nodeset (taken at the 1 kHz bias, so the
*    first op is there and the bias point's own op starts from it, as the op bench steps from one bias point
*    to the next), `optran` as the last way, and one more op when the supply reads more than idd_tol_pct off
*    its budget (after optran the sources' currents read were the transient's). A point whose supply is
*    still off its budget is a false point: the run prints no figure and exits 1. op.txt holds i(vo) and
*    every inner net there.
* b. The start: vdd and ibias ramped from 0 in t_ramp (alter sets the sources' pwl after the op: optran
*    reads a pwl source at t = 0, a dead supply), every node from 0 V (the transient's own dc point at
*    t = 0, where vdd and ibias are 0; not uic, under which ngspice starts each node of the include's
*    nodeset at its voltage), run to t_end. tran.txt holds i(vo) and every inner net over the run.
* Every length scales with 1 / ibias from one parameter, t_start_ms_na (ms x nA, the generated include's):
* the start is slew-limited, about 19 pF of pmos gates charged by currents in proportion to ibias (design
* review R20), so it lasts about in proportion to 1 / ibias (at ss_cold on 2026-12-21 16.8, 6.0 and 2.2 ms
* at the 300 Hz, 1 kHz and 3 kHz bias: 57, 72 and 86 ms x nA, the larger biases a little slower than that).
* t_end = t_start_ms_na / ibias_point_na ms; the ramp and the largest time step are fixed shares of it (at
* least run_steps steps at each bias point, a few on each period of the rail's ring, whose frequency also
* follows ibias); the op fallback lasts optran_frac of t_start_ms_na / ibias_300_na ms, the longest start
* of the three, as in the op bench.
* Tolerances as in benches/loglpf_op.sp; the integration a little damped, as in benches/loglpf_powerup.sp.

.param ibias_point_na = {ibias_1k_na}  $ conloop.powerup sets this to the bias point's .param
.param t_end = {t_start_ms_na / ibias_point_na * 1m}
* 149 us at the 1 kHz bias with SKY130's t_start_ms_na of 300 (benches/loglpf_powerup.sp: 100 us)
.param ramp_share = 0.006
.param t_ramp = {ramp_share * t_end}
* t_end / run_steps: 1.55 us at the 1 kHz bias (t_start_ms_na 300), where the rail's loop crosses over near
* 230 kHz (a period of about 4 us)
.param run_steps = 16000
.param t_max_step = {t_end / run_steps}
.param startup_band_pct = 1   $ % of Iq
.param tail_frac = 0.1
.param t_eps = 1p
* the supply current against its budget at the operating point, %, as in benches/loglpf_op.sp
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.param pct = 100
.csparam ibias_point_na = {ibias_point_na}
.csparam t_end = {t_end}
.csparam t_ramp = {t_ramp}
.csparam t_max_step = {t_max_step}
.csparam startup_band_pct = {startup_band_pct}
.csparam tail_frac = {tail_frac}
.csparam t_eps = {t_eps}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam na = {na}
.csparam pct = {pct}
.csparam vdd_v = {vdd}
.csparam iq_over_io = {iq_over_io}
.csparam idd_over_io = {idd_over_io}

* ngspice's last way to an operating point, as in benches/loglpf_op.sp: a transient from the bench's start.
* optran_frac of the start's length at the 300 Hz bias, the smallest it sets, as in benches/loglpf_op.sp
.param optran_frac = 0.5
.param optran_stop = {optran_frac * t_start_ms_na / ibias_300_na * 1m}
.param optran_steps = 500
.param optran_step = {optran_stop / optran_steps}
.csparam optran_step = {optran_step}
.csparam optran_stop = {optran_stop}
* xmu = 0.49 (trapezoidal integration, damped a little), as in benches/loglpf_powerup.sp: the port held by
* ideal sources while they ramp leaves the plain trapezoidal rule's undamped ringing of i(vo)
.option reltol=1e-5 abstol=1e-13 gminsteps=0 xmu=0.49
Vdd vdd 0 dc {vdd}
Vss vss 0 0
Vsel sel 0 dc {ibias_1k_na}
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
Btemp tc 0 v = temper
* no input: iin held by a 0 A source (the block's input node is a diode)
Iin 0 iin 0
* the output held at half the supply; Vo measures the current out of iout
Vo iout mid 0
Bmid mid 0 v = v(vdd) / 2
Xdut vdd vss ibias iin iout loglpf

.control
optran 1 0 1 $&optran_step $&optran_stop 0
* the tables: one time (or op) column, then the vectors by name
set wr_singlescale
set wr_vecnames
* @save

* a. the operating point: at the 1 kHz bias (the nodeset's), then at the bias point from there
op
alter vsel dc = $&ibias_point_na
op
let io_try = ibias_point_na*na*(v(tc) + t0_k)/t_ref_k
let err_try = pct*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let io = ibias_point_na*na*(v(tc) + t0_k)/t_ref_k
let iq = iq_over_io*io
let idd_err = pct*(-i(vdd)/(idd_over_io*io) - 1)
if abs(idd_err) gt idd_tol_pct
  echo "Error: loglpf power-up bench: false operating point at ibias $&ibias_point_na nA: supply current $&idd_err % off its budget (at most $&idd_tol_pct)"
  quit 1
end
set iq_s = "$&iq" idd_err_s = "$&idd_err"
* @write_op

* b. the start from a dead supply
alter @vdd[pwl] = [ 0 0 $&t_ramp $&vdd_v ]
alter @vsel[pwl] = [ 0 0 $&t_ramp $&ibias_point_na ]
tran $&t_max_step $&t_end 0 $&t_max_step
* @write_tran

echo "t_end_s = $&t_end"
echo "t_ramp_s = $&t_ramp"
echo "iq_a = $iq_s"
echo "idd_err_pct = $idd_err_s"
echo "startup_band_pct = $&startup_band_pct"
echo "tail_frac = $&tail_frac"
echo "t_eps_s = $&t_eps"
.endc
.end
