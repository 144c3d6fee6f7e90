loglpf loop bench: loop gain, crossover, phase margin and gain margin of each local loop at the three bias points
* Measures the loop gain T(f) of each local feedback loop of the log-domain Butterworth low-pass (cell
* loglpf): each servo (a flipped voltage follower holding a folded pair's common source) and each rail.
* Each loop is broken at the gate of the device that closes it (a servo's sink, a rail's shunt), named with
* its drain, gate and source nets by the generator (cells/<kit>/loglpf_loops.toml). conloop.loopgain copies
* the cell netlist, moves that gate onto a net of its own, brk_<loop>, and puts a probe between the two:
*   Vprb_<loop> brk_<loop> <gate net>   a 0 V source in series (the voltage injection),
*   Iprb_<loop> 0 <gate net>            a 0 A source into the driving node (the current injection),
* both with no ac at the operating point, so the cell's dc point is the signed-off cell's. The signed-off
* cell is never changed; the copy is this run's (probed.spice).
* At each bias point (ibias at 27 C for the 300 Hz, 1 kHz and 3 kHz cutoffs, fed at the corner's
* temperature T as that value times T / 300.15 K, as the other benches do) and for each loop, two ac runs:
* the voltage injection (Vprb ac 1), which writes v(gate net) and v(brk) to vinj_<loop>_<bias>.txt, and the
* current injection (Iprb ac 1), which writes i(Vprb) to iinj_<loop>_<bias>.txt. conloop.loopgain combines
* them by Middlebrook's double injection,
*   T_v = -v(gate net) / v(brk),  T_i = 1 / i_f - 1  (i_f = -i(Vprb), the injected current's share that
*   flows on into the gate side),  T = (T_v T_i - 1) / (T_v + T_i + 2),
* which is the loop gain with the loading at the break kept (doc/loglpf.md, "The loop-gain bench", where a
* hand case checks it), and prints for each loop and bias point (loop: rail, servo_a, ...; bias: 300, 1k, 3k):
*   fx_<loop>_<bias>_hz    the highest frequency where |T| falls through 1
*   pm_<loop>_<bias>_deg   180 degrees plus the phase of T there (the least over every crossing of |T| = 1)
*   gm_<loop>_<bias>_db    -20 log |T| where the phase of T passes -180 degrees (the least over every such
*                          frequency in the sweep, so a conditionally stable loop reads negative)
*   pm_<bias>_deg, gm_<bias>_db   the least of those over the loops at that bias point (the project's rows
*                          loop_pm_* and loop_gm_* of signoff/loglpf_sky130.toml)
*   idd_err_pct            the supply current against the generator's budget at the 1 kHz bias, %
* A run prints no figure and exits 1 when the supply current is more than idd_tol_pct off its budget at any
* bias point (a false operating point), and conloop.loopgain refuses a loop whose gain at f_start is not
* above 1 (no loop), one with no crossing of |T| = 1 or no phase crossing of -180 degrees in the sweep (an
* undecided margin), and any garbled table. The phase is referred to the crossover, where it lies in
* (-360, 0] degrees: a loop of the wrong sign reads a margin 180 degrees off, negative.
* The sweep: points_per_decade from f_start (far under every loop's first pole) to f_stop (past the rail's
* phase crossing, about 3 MHz at the 3 kHz bias).
* Tolerances and the operating point's start as in benches/loglpf_ac.sp.

.param f_start = 0.01
.param f_stop = 100meg
.param points_per_decade = 40
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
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

* ngspice's last way to an operating point, as in benches/loglpf_ac.sp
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
* no input: iin held by a 0 A source (the block's input node is a diode)
Iin 0 iin 0
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
optran 1 0 1 $&optran_step $&optran_stop 0
let worst = 0
* @bias_points
if worst gt idd_tol_pct
  echo "Error: loglpf loop bench: false operating point: supply current $&worst % off its budget (at most $&idd_tol_pct)"
  quit 1
end
echo "idd_err_pct = $e1k_s"
echo "loop_runs_done = 1"
.endc
.end
