tlquad loop bench: the matched quad as a folded translinear loop at the quiescent point of loop B
* Measures the loop error of tlquad wired as a folded second-order translinear loop (the thesis,
* section 5.3): M1 and M2 share the source s12, M3 and M4 share the source s34, G1 = G4, G2 = G3, so
* VGS1 + VGS3 = VGS2 + VGS4 and, in weak inversion, I1 I3 = lambda I2 I4 with lambda = (A1 A3)/(A2 A4).
*   err_pct            = 100 (I1 I3 / (lambda I2 I4) - 1) at I1 = 10 nA, I2 = 20 nA, I3 + I4 = 5 nA
*   swing_err_pct      the error of largest magnitude, signed, for I1 = 10 nA (1 + m), m in [-0.5, 0.5]
*   swing_full_err_pct the same for m in [-0.9, 0.9]
*   i1_na, i2_na       the input pair's drain currents at the quiescent point, nA
*   force_err_pct      the largest error of I1 and I2 against their targets, over the quiescent point
*                      and every point of both sweeps, %
*   node_min_v, node_max_v  the lowest and highest of g1, g2, s12, s34 over the same points, V
* The input pair is forced by bench servos, each an ideal mirror onto the gate: the input drain is
* held at vd by a 0 V source that measures its current, a current source feeds the target current
* into the gate node through a 0 V source that measures it, and a current-controlled source draws the
* measured drain current back out of the gate node, so the gate settles where drain current equals
* target, as a diode-connected device does but with its drain at vd. The gate current of the two
* devices on each gate line (M1 and M4 on g1, M2 and M3 on g2) is measured by a 0 V source and fed
* back in by a second controlled source, as an amplifier driving the gate would: on SG13G2 it is not
* negligible (without it I1 came out 0.33 % under target at m = -0.9 at tt, and at ff_hot about
* 0.11 nA leaves each gate line). The output drains are held at vd by 0 V sources that measure I3 and
* I4; a 5 nA sink feeds s34. Every drain is at exactly one voltage vd, made from {vdd}, so the
* drain-induced shift is the same in all four devices (design review R2). Ideal elements belong to
* this bench, never to the cell. All four currents are measured, none assumed.
*
* The operating point is checked before any figure is printed. On SG13G2's PSP models the servo also
* balances at false points, gates volts outside the supply and drain currents of tens of uA, where the
* loop error is zero for no physical reason (architecture, section 9, risk 3). So:
*  - the input pair's source is lifted to vs12 (a unit at 1.67 nA sits about 16 mV above its source
*    on SG13G2, so with its source at vss its gate would reach vss at the low end of the swing; on
*    SKY130 s34 fell 28 mV below vss in the full sweep with vs12 = 0);
*  - the gates start vgs_start above vs12 (a nodeset), above the true point on both kits: Newton then
*    comes down the exponential; from VGS = 0 it overshot on SG13G2 (gates at 1188 V at ss_cold);
*  - a run whose I1 or I2 is off its target by more than force_tol_pct at any point, or whose gate or
*    source node leaves the supply [0, vdd] at any point, prints an Error line, no figure, and exits 1.
* Tolerances: with ngspice's defaults (reltol 1e-3, abstol 1 pA) the nA currents carry errors of
* order 0.1 %, and the swing figures moved with the start point (with the hand-sized quad's
* 16 x 20 um units: SKY130 tt -0.6535 against -0.6444 %, SG13G2 tt -0.172 against -0.057 %). With
* reltol = 1e-6 and abstol = 1e-14 they agreed with reltol = 1e-7, abstol = 1e-18 within 5e-5 points
* at tt on both kits, and with abstol = 1e-13 the sized quad's agree with reltol = 1e-7 within 3e-4
* points at every corner. abstol is not set lower because the gate-line branch currents carry a
* rounding floor of about 5e-14 A, under which SG13G2's sweeps stop converging and fall to false
* points: abstol = 5e-14 did so at ss_cold with the SG13G2 quad's 126 units.
*
* Sweep steps: both ends of each sweep are points of it. At tt and the cold corners the largest error
* is at the low end (m = -0.5 or -0.9, where the input pair runs at its lowest density); at the hot
* corners on SKY130 and on SG13G2 the full swing's largest error lies inside the sweep, and 40 steps
* find it within 0.002 points of a sweep ten times finer (SKY130 ss_hot: -1.6033 against -1.6050 %),
* where 4 steps miss it by 0.16 points (tests/test_bench.py::test_swing_figures_hold_against_a_finer_sweep).

.param i1q = 10n          $ input current I1 at the quiescent point
.param i2q = 20n          $ input current I2
.param i34q = 5n          $ output pair's total current I3 + I4
.param n1 = 6 n2 = 12 n3 = 1 n4 = 2   $ drawn unit counts of M1..M4 (designs/tlquad.toml)
.param lam = {n1*n3/(n2*n4)}          $ drawn area ratio (A1 A3)/(A2 A4)
.param vd = {vdd/2}       $ the one drain voltage
.param vs12 = 0.3         $ the input pair's source, lifted so that every gate stays inside the supply
.param m_swing = 0.5      $ the filter's THD swing (binding row)
.param m_full = 0.9       $ the class-A limit (stretch row)
.param sweep_points = 40  $ steps across each swing
.param force_tol_pct = 0.1  $ largest error of a forced current against its target, %
.param vgs_start = 0.6    $ the gates' start above vs12, above the true point on both kits
.csparam i1q = {i1q}
.csparam m_swing = {m_swing}
.csparam m_full = {m_full}
.csparam sweep_points = {sweep_points}
.csparam lam = {lam}
.csparam force_tol_pct = {force_tol_pct}

.option reltol=1e-6 abstol=1e-13   $ see 'Tolerances' above
Vdd vdd 0 {vdd}
Vss vss 0 0
Vd nd vss {vd}
Vs12 s12 vss {vs12}
.nodeset v(g1)={vs12+vgs_start} v(g2)={vs12+vgs_start} v(s34)={vs12}

* input pair: drains held at vd, gates servoed to the target currents, gate currents fed back in
V1 nd d1 0
I1 vss t1 {i1q}
Vt1 t1 g1 0
F1 g1 vss V1 1
Vg1 g1 gq1 0
Fg1 vss g1 Vg1 1
V2 nd d2 0
I2 vss t2 {i2q}
Vt2 t2 g2 0
F2 g2 vss V2 1
Vg2 g2 gq2 0
Fg2 vss g2 Vg2 1

* output pair: drains held at vd, the pair fed i34q through s34
V3 nd d3 0
V4 nd d4 0
I34 s34 vss {i34q}

*      d1 g1  s1  d2 g2  s2  d3 g3  s3  d4 g4  s4  vsub
Xquad  d1 gq1 s12 d2 gq2 s12 d3 gq2 s34 d4 gq1 s34 vss tlquad

.control
* the error of largest magnitude, with its sign: one function for both swing figures
define worst(x) abs(vecmin(x)) gt abs(vecmax(x)) ? vecmin(x) : vecmax(x)
define lesser(a, b) a lt b ? a : b
define greater(a, b) a gt b ? a : b
* the largest error of a forced current against its measured target, %
define forced(x, t) 100*vecmax(abs(x/t - 1))
* the loop error of the measured currents, %
define loop_err(x1, x2, x3, x4) 100*(x1*x3/(lam*x2*x4) - 1)
* (no one-letter names: ngspice reads c, e and others as constants)

* each analysis keeps, as shell variables, its figure, its worst forced current and its node extremes
op
let err = loop_err(i(V1), i(V2), i(V3), i(V4))
let i1 = i(V1)*1e9
let i2 = i(V2)*1e9
let fe = greater(forced(i(V1), i(Vt1)), forced(i(V2), i(Vt2)))
let lo = lesser(lesser(v(g1), v(g2)), lesser(v(s12), v(s34)))
let hi = greater(greater(v(g1), v(g2)), greater(v(s12), v(s34)))
let top = v(vdd)
set err_q = "$&err" i1_q = "$&i1" i2_q = "$&i2" fe_q = "$&fe" lo_q = "$&lo" hi_q = "$&hi" top_q = "$&top"

let lo = i1q*(1 - m_swing)
let hi = i1q*(1 + m_swing)
let st = (hi - lo)/sweep_points
dc I1 $&lo $&hi $&st
let err_sweep = loop_err(i(V1), i(V2), i(V3), i(V4))
let w = worst(err_sweep)
let fe = greater(forced(i(V1), i(Vt1)), forced(i(V2), i(Vt2)))
let lo = lesser(lesser(vecmin(v(g1)), vecmin(v(g2))), lesser(vecmin(v(s12)), vecmin(v(s34))))
let hi = greater(greater(vecmax(v(g1)), vecmax(v(g2))), greater(vecmax(v(s12)), vecmax(v(s34))))
set err_sw = "$&w" fe_sw = "$&fe" lo_sw = "$&lo" hi_sw = "$&hi"

let lo = i1q*(1 - m_full)
let hi = i1q*(1 + m_full)
let st = (hi - lo)/sweep_points
dc I1 $&lo $&hi $&st
let err_sweep = loop_err(i(V1), i(V2), i(V3), i(V4))
let w = worst(err_sweep)
let fe = greater(forced(i(V1), i(Vt1)), forced(i(V2), i(Vt2)))
let lo = lesser(lesser(vecmin(v(g1)), vecmin(v(g2))), lesser(vecmin(v(s12)), vecmin(v(s34))))
let hi = greater(greater(vecmax(v(g1)), vecmax(v(g2))), greater(vecmax(v(s12)), vecmax(v(s34))))
set err_full = "$&w" fe_full = "$&fe" lo_full = "$&lo" hi_full = "$&hi"

* the operating-point check over all three analyses: no figure unless it holds
let fe_all = greater(greater($fe_q, $fe_sw), $fe_full)
let lo_all = lesser(lesser($lo_q, $lo_sw), $lo_full)
let hi_all = greater(greater($hi_q, $hi_sw), $hi_full)
let ok = (fe_all le force_tol_pct) and (lo_all ge 0) and (hi_all le $top_q)
if ok
  echo "err_pct = $err_q"
  echo "swing_err_pct = $err_sw"
  echo "swing_full_err_pct = $err_full"
  echo "i1_na = $i1_q"
  echo "i2_na = $i2_q"
  echo "force_err_pct = $&fe_all"
  echo "node_min_v = $&lo_all"
  echo "node_max_v = $&hi_all"
else
  echo "Error: tlquad loop bench: false operating point: forced currents off by up to $&fe_all % (at most $&force_tol_pct), gate and source nodes from $&lo_all to $&hi_all V (supply 0 to $top_q V)"
  quit 1
end
.endc
.end
