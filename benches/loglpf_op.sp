loglpf op bench: output offset, supply current at the three bias points, and the operating-point check
* Measures the dc operating point of the log-domain Butterworth low-pass (cell loglpf) with no input, at the
* 1 kHz, the 3 kHz and the 300 Hz bias:
*   offset_pct      100 I(iout) / Iq at the 1 kHz bias: the dc current out of iout into the bench's
*                   mid-supply node, over the quiescent current Iq = iq_over_io ibias (row offset)
*   idd_ua          the block's current from vdd at the 1 kHz bias, uA (row supply)
*   idd_3k_ua       the same at the 3 kHz bias (row supply_3k)
*   idd_300_ua      the same at the 300 Hz bias
*   idd_err_pct     idd at the 1 kHz bias against the generator's budget, idd_over_io ibias, %
*   idd_err_3k_pct, idd_err_300_pct  the same at the 3 kHz and at the 300 Hz bias, %
*   vds_margin_v    the least V_DS - 4 U_T over the matched devices, over the three bias points, V
*   cascode_margin_v  the same over the devices the circuit adds to hold drains (cascodes, self-cascode
*                   upper devices, followers, mirrors), V
*   node_min_v, node_max_v  the lowest and highest of every inner node, over the three bias points, V
*   servo_margin_v  the least distance of each servo's node (da, db, dc, and each rail's) from its
*                   pair's source (the rail) + 4 U_T below and from vdd - 4 U_T above, over the three bias
*                   points, V
* and the headroom at each bias point alone, the suffix 1k, 3k or 300 naming the 1 kHz, 3 kHz or 300 Hz bias
* (vds_margin_v, cascode_margin_v, servo_margin_v and node_min_v are the least of each three):
*   vds_margin_1k_v, vds_margin_3k_v, vds_margin_300_v  vds_margin_v at that bias point, V
*   cascode_margin_1k_v, cascode_margin_3k_v, cascode_margin_300_v  cascode_margin_v at that bias point, V
*   servo_margin_1k_v, servo_margin_3k_v, servo_margin_300_v  servo_margin_v at that bias point, V
*   node_min_1k_v, node_min_3k_v, node_min_300_v  node_min_v at that bias point, the lowest inner node, V
* and at the 1 kHz bias, for the offset:
*   vds_<device>_v  each device of offset sensitivity +-1 (doc/synthesis.md) at the 1 kHz bias, beside
*                   its partner's (design review R15), and their sums with the offset's signs:
*   vds_sum_n_mv, vds_sum_p_mv  sum of s_k V_DS,k over the nmos and over the pmos +-1 devices, mV: with
*                   one drain-induced shift a polarity, the offset's systematic mean is that shift times it
* The bias is the prediction's (predict/loglpf_<kit>.spice, included by the sign-off configuration):
* ibias at 27 C for each cutoff, fed here at the corner's temperature T as that value times
* T / 300.15 K, as a PTAT reference would (architecture, section 4). ibias comes from the bench's own
* source, so idd is the block's supply current alone. Ideal elements belong to this bench, never to the
* cell. The bias points are taken in the order 1 kHz (Vsel's own value, the bench's start), 3 kHz,
* 300 Hz, each set by `alter vsel`.
*
* The operating-point check (architecture, section 4.1): a run prints no figure and exits 1 when, at
* any of the three bias points, a matched device has V_DS under 4 U_T, so does a device the circuit adds
* to hold a drain (a cascode, a self-cascode's upper device, a follower, a mirror), an inner node leaves
* the supply [0, vdd] by more than node_tol_v, a servo node (and each rail's) sits within 4 U_T of its
* limits (the servo has run out of range, so its bias device no longer carries the forced I_o), or the
* supply current, the sum of the block's forced currents from vdd, is more than idd_tol_pct off its
* budget. The probes are the generator's (cells/<kit>/loglpf_bench.spice, B-sources on bench nodes p_*:
* each matched device's V_DS, the least V_DS of the added devices, the least and greatest inner node, the
* least servo margin), so the deck reads any kit's netlist. The block's inner currents are not probed one
* by one: device names do not survive extraction, node voltages do.
* Tolerances: reltol 1e-5, abstol 1e-13 (0.01 % of the smallest current, I_o / 4 at the 300 Hz bias);
* with abstol 1e-14 Newton found no solution at tt and ngspice's fallback returned a point that broke
* Kirchhoff's current law (doc/loglpf.md, "Benches").

.param node_tol_v = 1m        $ how far a node may sit outside the supply, V
* the supply current against its budget, %: a false point is far off it, mismatch moves it by about 0.5 %
.param idd_tol_pct = 5
.param kb_q = 8.617333262e-5  $ Boltzmann's constant over the electron charge, V/K
.param t0_k = 273.15
.param t_ref_k = 300.15       $ the prediction's 27 C
.param na = 1e-9
.csparam node_tol_v = {node_tol_v}
.csparam idd_tol_pct = {idd_tol_pct}
.csparam kb_q = {kb_q}
.csparam t0_k = {t0_k}
.csparam t_ref_k = {t_ref_k}
.csparam ibias_1k_na = {ibias_1k_na}
.csparam ibias_3k_na = {ibias_3k_na}
.csparam ibias_300_na = {ibias_300_na}
.csparam iq_over_io = {iq_over_io}
.csparam idd_over_io = {idd_over_io}

* ngspice's last way to an operating point, a transient from the bench's start (optran), run long enough
* for the block to power up: with its default 10 us it returned a false point at ss_cold with the 1 kHz
* bias at 0.63 times the prediction's (a run by hand, 2026-12-20). The start is slew-limited, gate charge
* over currents in proportion to ibias, so it lasts t_start_ms_na / ibias_na ms at a bias of ibias_na (nA
* at 27 C; the circuit file's time scale, from the generated include, which the power-up bench runs in
* full and whose starts end within 0.3 of it at every corner): each bias point's op is preceded by an optran
* of optran_frac of its own length (44 ms at the 300 Hz bias on SKY130's prediction, 3.9 ms at the 3 kHz
* bias), in optran_steps steps, as the 20 us in 10 ms it was first given
.param optran_frac = 0.5
.param optran_steps = 500
.param optran_stop_1k = {optran_frac * t_start_ms_na / ibias_1k_na * 1m}
.param optran_stop_3k = {optran_frac * t_start_ms_na / ibias_3k_na * 1m}
.param optran_stop_300 = {optran_frac * t_start_ms_na / ibias_300_na * 1m}
.csparam optran_steps = {optran_steps}
.csparam optran_stop_1k = {optran_stop_1k}
.csparam optran_stop_3k = {optran_stop_3k}
.csparam optran_stop_300 = {optran_stop_300}
.option reltol=1e-5 abstol=1e-13 gminsteps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
* the bias: ibias at 27 C (nA, from vsel) times T / 300.15 K, into the block's ibias pin
Vsel sel 0 {ibias_1k_na}
Bib 0 ibias i = v(sel) * {na} * (temper + {t0_k}) / {t_ref_k}
* the corner's temperature as a voltage, for U_T
Btemp tc 0 v = temper
* no input: iin held by a 0 A source (the block's input node is a diode)
Iin 0 iin 0
* the output held at mid-supply; Vo measures the current out of iout
Vo iout mid 0
Vmid mid 0 {vdd/2}
Xdut vdd vss ibias iin iout loglpf

.control
define lesser(a, b) a lt b ? a : b
define greater(a, b) a gt b ? a : b

* the checks at each bias point, the same lines at each, kept as shell variables with its suffix (1k, 3k,
* 300). After ngspice's transient op the source currents read were the transient's (the supply up to 38
* times off its budget, a run by hand, while the nodes were the dc point's): a supply off its budget
* gets one more op, from that point, and the check below judges what it finds (every vector is made
* after the retry: its op opens a new plot, where the first one's vectors are not)

* the 1 kHz bias, Vsel's own value
let t_step = optran_stop_1k/optran_steps
optran 1 0 1 $&t_step $&optran_stop_1k 0
op
let io_try = ibias_1k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let ut = kb_q*(v(tc) + t0_k)
let vt4 = 4*ut
* V_DS of every matched device (nmos drain - source, pmos source - drain), from the generator's probes
let d_min = v(p_vds_min)
let d_mout = v(p_vds_mout)
let d_ma = v(p_vds_ma)
let d_moa = v(p_vds_moa)
let d_mb1 = v(p_vds_mb1)
let d_mob = v(p_vds_mob)
let d_mb2 = v(p_vds_mb2)
let d_moc = v(p_vds_moc)
let d_nd = v(p_vds_nd)
let d_np = v(p_vds_np)
let d_nq = v(p_vds_nq)
let d_n2o = v(p_vds_n2o)
let d_pd = v(p_vds_pd)
let d_poa = v(p_vds_poa)
let d_pob = v(p_vds_pob)
let d_poc = v(p_vds_poc)
let d_pq = v(p_vds_pq)
let d_pad = v(p_vds_pad)
let d_pac = v(p_vds_pac)
let d_pb1d = v(p_vds_pb1d)
let d_pb1c = v(p_vds_pb1c)
let d_pod = v(p_vds_pod)
let d_pout = v(p_vds_pout)
let vn = lesser(lesser(lesser(d_min, d_mout), lesser(d_ma, d_moa)), lesser(lesser(d_mb1, d_mob), lesser(d_mb2, d_moc)))
let vn = lesser(vn, lesser(lesser(d_nd, d_np), lesser(d_nq, d_n2o)))
let vp = lesser(lesser(lesser(d_pd, d_poa), lesser(d_pob, d_poc)), lesser(lesser(d_pq, d_pad), lesser(d_pac, d_pb1d)))
let vp = lesser(vp, lesser(d_pb1c, lesser(d_pod, d_pout)))
let margin = lesser(vn, vp) - vt4
let cmargin = v(p_held_min) - vt4
let lo = v(p_node_min)
let hi = v(p_node_max)
let servo = v(p_servo_min) - vt4
let idd = -i(vdd)
let io = ibias_1k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let ierr = 100*(idd/(idd_over_io*io) - 1)
set cmargin_1k = "$&cmargin" margin_1k = "$&margin" lo_1k = "$&lo" hi_1k = "$&hi" servo_1k = "$&servo"
set idd_1k = "$&idd" ierr_1k = "$&ierr"
let iq = iq_over_io*io
let off = 100*i(vo)/iq
let top = v(vdd)
set off_1k = "$&off" top = "$&top"
* the R15 list at the 1 kHz bias, mV sums with the offset's signs (doc/synthesis.md)
let sum_n = 1000*(d_mout + d_mb1 + d_moc + d_np - d_min - d_mob - d_mb2 - d_nq)
let sum_p = 1000*(d_pob + d_pb1c + d_pout + d_pq - d_poc - d_pb1d - d_pod - d_pd)
set r15_min = "$&d_min" r15_mout = "$&d_mout" r15_mb1 = "$&d_mb1" r15_mob = "$&d_mob"
set r15_mb2 = "$&d_mb2" r15_moc = "$&d_moc" r15_np = "$&d_np" r15_nq = "$&d_nq"
set r15_pd = "$&d_pd" r15_pob = "$&d_pob" r15_poc = "$&d_poc" r15_pq = "$&d_pq"
set r15_pb1d = "$&d_pb1d" r15_pb1c = "$&d_pb1c" r15_pod = "$&d_pod" r15_pout = "$&d_pout"
set r15_sum_n = "$&sum_n" r15_sum_p = "$&sum_p"

* the 3 kHz bias (alter reads the vector itself: $& would round it to six digits, 1e-6 off the budget's)
alter vsel dc = ibias_3k_na
let t_step = optran_stop_3k/optran_steps
optran 1 0 1 $&t_step $&optran_stop_3k 0
op
let io_try = ibias_3k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let ut = kb_q*(v(tc) + t0_k)
let vt4 = 4*ut
* V_DS of every matched device (nmos drain - source, pmos source - drain), from the generator's probes
let d_min = v(p_vds_min)
let d_mout = v(p_vds_mout)
let d_ma = v(p_vds_ma)
let d_moa = v(p_vds_moa)
let d_mb1 = v(p_vds_mb1)
let d_mob = v(p_vds_mob)
let d_mb2 = v(p_vds_mb2)
let d_moc = v(p_vds_moc)
let d_nd = v(p_vds_nd)
let d_np = v(p_vds_np)
let d_nq = v(p_vds_nq)
let d_n2o = v(p_vds_n2o)
let d_pd = v(p_vds_pd)
let d_poa = v(p_vds_poa)
let d_pob = v(p_vds_pob)
let d_poc = v(p_vds_poc)
let d_pq = v(p_vds_pq)
let d_pad = v(p_vds_pad)
let d_pac = v(p_vds_pac)
let d_pb1d = v(p_vds_pb1d)
let d_pb1c = v(p_vds_pb1c)
let d_pod = v(p_vds_pod)
let d_pout = v(p_vds_pout)
let vn = lesser(lesser(lesser(d_min, d_mout), lesser(d_ma, d_moa)), lesser(lesser(d_mb1, d_mob), lesser(d_mb2, d_moc)))
let vn = lesser(vn, lesser(lesser(d_nd, d_np), lesser(d_nq, d_n2o)))
let vp = lesser(lesser(lesser(d_pd, d_poa), lesser(d_pob, d_poc)), lesser(lesser(d_pq, d_pad), lesser(d_pac, d_pb1d)))
let vp = lesser(vp, lesser(d_pb1c, lesser(d_pod, d_pout)))
let margin = lesser(vn, vp) - vt4
let cmargin = v(p_held_min) - vt4
let lo = v(p_node_min)
let hi = v(p_node_max)
let servo = v(p_servo_min) - vt4
let idd = -i(vdd)
let io = ibias_3k_na*1e-9*(v(tc) + t0_k)/t_ref_k
let ierr = 100*(idd/(idd_over_io*io) - 1)
set cmargin_3k = "$&cmargin" margin_3k = "$&margin" lo_3k = "$&lo" hi_3k = "$&hi" servo_3k = "$&servo"
set idd_3k = "$&idd" ierr_3k = "$&ierr"

* the 300 Hz bias
alter vsel dc = ibias_300_na
let t_step = optran_stop_300/optran_steps
optran 1 0 1 $&t_step $&optran_stop_300 0
op
let io_try = ibias_300_na*1e-9*(v(tc) + t0_k)/t_ref_k
let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)
if abs(err_try) gt idd_tol_pct
  op
end
let ut = kb_q*(v(tc) + t0_k)
let vt4 = 4*ut
* V_DS of every matched device (nmos drain - source, pmos source - drain), from the generator's probes
let d_min = v(p_vds_min)
let d_mout = v(p_vds_mout)
let d_ma = v(p_vds_ma)
let d_moa = v(p_vds_moa)
let d_mb1 = v(p_vds_mb1)
let d_mob = v(p_vds_mob)
let d_mb2 = v(p_vds_mb2)
let d_moc = v(p_vds_moc)
let d_nd = v(p_vds_nd)
let d_np = v(p_vds_np)
let d_nq = v(p_vds_nq)
let d_n2o = v(p_vds_n2o)
let d_pd = v(p_vds_pd)
let d_poa = v(p_vds_poa)
let d_pob = v(p_vds_pob)
let d_poc = v(p_vds_poc)
let d_pq = v(p_vds_pq)
let d_pad = v(p_vds_pad)
let d_pac = v(p_vds_pac)
let d_pb1d = v(p_vds_pb1d)
let d_pb1c = v(p_vds_pb1c)
let d_pod = v(p_vds_pod)
let d_pout = v(p_vds_pout)
let vn = lesser(lesser(lesser(d_min, d_mout), lesser(d_ma, d_moa)), lesser(lesser(d_mb1, d_mob), lesser(d_mb2, d_moc)))
let vn = lesser(vn, lesser(lesser(d_nd, d_np), lesser(d_nq, d_n2o)))
let vp = lesser(lesser(lesser(d_pd, d_poa), lesser(d_pob, d_poc)), lesser(lesser(d_pq, d_pad), lesser(d_pac, d_pb1d)))
let vp = lesser(vp, lesser(d_pb1c, lesser(d_pod, d_pout)))
let margin = lesser(vn, vp) - vt4
let cmargin = v(p_held_min) - vt4
let lo = v(p_node_min)
let hi = v(p_node_max)
let servo = v(p_servo_min) - vt4
let idd = -i(vdd)
let io = ibias_300_na*1e-9*(v(tc) + t0_k)/t_ref_k
let ierr = 100*(idd/(idd_over_io*io) - 1)
set cmargin_300 = "$&cmargin" margin_300 = "$&margin" lo_300 = "$&lo" hi_300 = "$&hi" servo_300 = "$&servo"
set idd_300 = "$&idd" ierr_300 = "$&ierr"

* the operating-point check over the three bias points: no figure unless it holds
let margin_all = lesser(lesser($margin_1k, $margin_3k), $margin_300)
let cmargin_all = lesser(lesser($cmargin_1k, $cmargin_3k), $cmargin_300)
let lo_all = lesser(lesser($lo_1k, $lo_3k), $lo_300)
let hi_all = greater(greater($hi_1k, $hi_3k), $hi_300)
let servo_all = lesser(lesser($servo_1k, $servo_3k), $servo_300)
let idd_ok = (abs($ierr_1k) le idd_tol_pct) and (abs($ierr_3k) le idd_tol_pct) and (abs($ierr_300) le idd_tol_pct)
let ok = (margin_all ge 0) and (cmargin_all ge 0) and (lo_all ge -node_tol_v) and (hi_all le $top + node_tol_v) and (servo_all ge 0) and idd_ok
if ok
  echo "offset_pct = $off_1k"
  let a = $idd_1k*1e6
  echo "idd_ua = $&a"
  let a = $idd_3k*1e6
  echo "idd_3k_ua = $&a"
  let a = $idd_300*1e6
  echo "idd_300_ua = $&a"
  echo "idd_err_pct = $ierr_1k"
  echo "idd_err_3k_pct = $ierr_3k"
  echo "idd_err_300_pct = $ierr_300"
  echo "vds_margin_v = $&margin_all"
  echo "cascode_margin_v = $&cmargin_all"
  echo "node_min_v = $&lo_all"
  echo "node_max_v = $&hi_all"
  echo "servo_margin_v = $&servo_all"
  echo "vds_margin_1k_v = $margin_1k"
  echo "vds_margin_3k_v = $margin_3k"
  echo "vds_margin_300_v = $margin_300"
  echo "cascode_margin_1k_v = $cmargin_1k"
  echo "cascode_margin_3k_v = $cmargin_3k"
  echo "cascode_margin_300_v = $cmargin_300"
  echo "servo_margin_1k_v = $servo_1k"
  echo "servo_margin_3k_v = $servo_3k"
  echo "servo_margin_300_v = $servo_300"
  echo "node_min_1k_v = $lo_1k"
  echo "node_min_3k_v = $lo_3k"
  echo "node_min_300_v = $lo_300"
  echo "vds_min_v = $r15_min"
  echo "vds_mout_v = $r15_mout"
  echo "vds_mb1_v = $r15_mb1"
  echo "vds_mob_v = $r15_mob"
  echo "vds_mb2_v = $r15_mb2"
  echo "vds_moc_v = $r15_moc"
  echo "vds_np_v = $r15_np"
  echo "vds_nq_v = $r15_nq"
  echo "vds_pd_v = $r15_pd"
  echo "vds_pob_v = $r15_pob"
  echo "vds_poc_v = $r15_poc"
  echo "vds_pq_v = $r15_pq"
  echo "vds_pb1d_v = $r15_pb1d"
  echo "vds_pb1c_v = $r15_pb1c"
  echo "vds_pod_v = $r15_pod"
  echo "vds_pout_v = $r15_pout"
  echo "vds_sum_n_mv = $r15_sum_n"
  echo "vds_sum_p_mv = $r15_sum_p"
else
  echo "Error: loglpf op bench: false operating point: least V_DS - 4 U_T $&margin_all V (cascodes $&cmargin_all V), nodes $&lo_all to $&hi_all V (supply 0 to $top V), servo margin $&servo_all V, supply current $ierr_1k % (1 kHz bias), $ierr_3k % (3 kHz bias) and $ierr_300 % (300 Hz bias) off its budget"
  quit 1
end
.endc
.end
