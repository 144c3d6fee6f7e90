loglpf supply bench: the supply's coupling to the output current, 10 kHz to 1 MHz, at the 1 kHz bias
* Measures how a ripple on vdd reaches the output current of the log-domain Butterworth low-pass (cell
* loglpf): an ac voltage of `ripple` on the supply, no ac input, iout held at mid-supply through Vo (an ac
* ground), and |i(vo)| read over the sweep. The rail V_L (node vl, a flipped voltage follower: sense device
* Nrs, shunt Nrh on node dl) is where the supply reaches the loops' sources, and its closed-loop resonance
* shows as a peak of this coupling (a design review found one at about 280 kHz). The project's own bench:
* no row judges it (make step).
*   coupling_100k_pct   100 |i(vo)| / Iq at f_under, per ripple_ref of supply ripple, % of Iq
*   coupling_280k_pct   the same at f_old_res, the old rail's resonance
*   coupling_peak_pct   the greatest of the same over the sweep, f_start to f_stop
*   coupling_peak_hz    the sweep's frequency where it lies (its first such point), Hz
*   coupling_res_pct    the greatest local maximum of the same inside the sweep (a point above the one before
*                       it and not under the one after it): a resonance, which coupling_peak_pct misses when
*                       the coupling rises to the sweep's end (a capacitance from vdd to iout rises at 20
*                       dB/decade); 0 when the coupling has no local maximum
*   coupling_res_hz     the frequency of that point (its first one), Hz; 0 when there is none
*   idd_err_pct         the supply current against the generator's budget at the operating point, %
* Iq = iq_over_io ibias(T), the output's quiescent current. The small-signal analysis is linear, so the
* figures are scaled from `ripple` to ripple_ref exactly. A run whose supply current is more than
* idd_tol_pct off its budget prints no figure and exits 1 (a false operating point).
* The sweep: points_per_decade from f_start to f_stop; a figure at a frequency between two points is
* interpolated linearly in frequency (meas ... find at=), the peak is the greatest point (no interpolation:
* its frequency is good to a step of 10^(1/points_per_decade)). The output current's magnitude over the
* sweep is written to supply.txt (wrdata: frequency and |i(vo)| in A), from which conloop.stepbench
* recomputes every coupling figure with its own Iq (a second way). The names coupling_100k_pct and
* coupling_280k_pct stand for f_under and f_old_res as set here.
* The bias is the prediction's (predict/loglpf_<kit>.spice, included by the sign-off configuration), ibias
* at 27 C for the 1 kHz cutoff, fed at the corner's temperature T as that value times T / 300.15 K; the
* bias source does not see the supply. Tolerances and the operating point's start as in
* benches/loglpf_ac.sp (gmin stepping off; optran for optran_stop; one more op when the supply reads off).

.param f_start = 10k
.param f_stop = 1meg
.param points_per_decade = 200
.param f_under = 100k         $ under the rail's resonance, Hz
.param f_old_res = 280k       $ the old rail's closed-loop resonance (the design review), Hz
.param ripple = 10m           $ the supply's ac amplitude, V
.param ripple_ref = 10m       $ the figures are per this much ripple, V
.param idd_tol_pct = 5
.param t0_k = 273.15
.param t_ref_k = 300.15
.param na = 1e-9
.param pct = 100
.csparam f_start = {f_start}
.csparam f_stop = {f_stop}
.csparam points_per_decade = {points_per_decade}
.csparam f_under = {f_under}
.csparam f_old_res = {f_old_res}
.csparam ripple = {ripple}
.csparam ripple_ref = {ripple_ref}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam na = {na}
.csparam pct = {pct}
.csparam ibias_1k_na = {ibias_1k_na}
.csparam iq_over_io = {iq_over_io}
.csparam idd_over_io = {idd_over_io}

* ngspice's last way to an operating point, a transient from the bench's start (optran), run long enough
* for the block to power up, as in benches/loglpf_ac.sp
* optran_frac of the start's length at the 300 Hz bias, the smallest it sets, as in benches/loglpf_op.sp
.param optran_frac = 0.5
.param optran_stop = {optran_frac * t_start_ms_na / ibias_300_na * 1m}
* its step in proportion, optran_steps steps a run as the 20 us in 10 ms it was first given
.param optran_steps = 500
.param optran_step = {optran_stop / optran_steps}
.csparam optran_step = {optran_step}
.csparam optran_stop = {optran_stop}
.option reltol=1e-5 abstol=1e-13 gminsteps=0
* the ripple is the supply's ac; nothing else in the bench carries one
Vdd vdd 0 dc {vdd} ac {ripple}
Vss vss 0 0
Vsel sel 0 {ibias_1k_na}
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
Btemp tc 0 v = temper
Iin 0 iin dc 0
* the output held at mid-supply by a source with no ac; Vo measures the current out of iout
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
optran 1 0 1 $&optran_step $&optran_stop 0
* after ngspice's transient op the source currents read may be the transient's (benches/loglpf_ac.sp): a
* supply off its budget gets one more op, from that point, and the check below judges what it finds
* (every vector is made after the retry: its op opens a new plot, where the first one's vectors are not)
op
let io_try = ibias_1k_na*na*(v(tc) + t0_k)/t_ref_k
let err_try = pct*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let io = ibias_1k_na*na*(v(tc) + t0_k)/t_ref_k
let iq = iq_over_io*io
let idd_err = pct*(-i(vdd)/(idd_over_io*io) - 1)
* kept as shell variables before the ac analysis makes its own plot current (six digits: Iq to 5e-6)
set iq_s = "$&iq" idd_err_s = "$&idd_err"

ac dec $&points_per_decade $&f_start $&f_stop
let iout_mag = mag(i(vo))
wrdata supply.txt iout_mag
let coupling = pct*iout_mag/$iq_s*ripple_ref/ripple
meas ac c_under find coupling at=$&f_under
meas ac c_old_res find coupling at=$&f_old_res
let n = length(coupling)
let idx = vector(n)
let f = real(frequency)
* the greatest point, and the first point of the sweep that holds it
let c_peak = vecmax(coupling)
let k_peak = vecmin(idx + (coupling lt c_peak)*n)
let f_peak = f[k_peak]
* the local maxima inside the sweep: point k + 1 of the sweep is inner[k]
let inner = coupling[1,n-2]
let is_max = (inner gt coupling[0,n-3])*(inner ge coupling[2,n-1])
let c_loc = vecmax(inner*is_max)
let f_loc = 0
if c_loc gt 0
  let k_loc = vecmin(vector(n - 2) + (is_max eq 0)*n + (inner lt c_loc)*n)
  let f_loc = f[k_loc + 1]
end

if abs($idd_err_s) gt idd_tol_pct
  echo "Error: loglpf supply bench: false operating point: supply current $idd_err_s % off its budget (at most $&idd_tol_pct)"
  quit 1
end
echo "coupling_100k_pct = $&c_under"
echo "coupling_280k_pct = $&c_old_res"
echo "coupling_peak_pct = $&c_peak"
echo "coupling_peak_hz = $&f_peak"
echo "coupling_res_pct = $&c_loc"
echo "coupling_res_hz = $&f_loc"
echo "idd_err_pct = $idd_err_s"
.endc
.end
