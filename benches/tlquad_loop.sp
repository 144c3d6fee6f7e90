tlquad loop bench: the matched quad as a folded translinear loop at the quiescent point of loop B
* Measures the loop error of tlquad wired as a folded second-order translinear loop (the thesis,
* section 5.3): M1 and M2 share the source s12, M3 and M4 share the source s34, G1 = G4, G2 = G3, so
* VGS1 + VGS3 = VGS2 + VGS4 and, in weak inversion, I1 I3 = lambda I2 I4 with lambda = (A1 A3)/(A2 A4).
*   err_pct            = 100 (I1 I3 / (lambda I2 I4) - 1) at I1 = 10 nA, I2 = 20 nA, I3 + I4 = 5 nA
*   swing_err_pct      the error of largest magnitude, signed, for I1 = 10 nA (1 + m), m in [-0.5, 0.5]
*   swing_full_err_pct the same for m in [-0.9, 0.9]
* The input pair is forced by bench servos, each an ideal mirror onto the gate: the input drain is
* held at vd by a 0 V source that measures its current, a current source feeds the target current
* into the gate node, and a current-controlled source draws the measured drain current back out of
* it, so the gate settles where drain current equals target, as a diode-connected device does but
* with its drain at vd. The output drains are held at vd by 0 V sources that measure I3 and I4; a
* 5 nA sink feeds s34. Every drain is at exactly one voltage vd, made from {vdd}, so the
* drain-induced shift is the same in all four devices (design review R2).
* Ideal elements belong to this bench, never to the cell. All four currents are measured, none assumed.

.param i1q = 10n          $ input current I1 at the quiescent point
.param i2q = 20n          $ input current I2
.param i34q = 5n          $ output pair's total current I3 + I4
.param n1 = 6 n2 = 12 n3 = 1 n4 = 2   $ drawn unit counts of M1..M4 (designs/tlquad.toml)
.param lam = {n1*n3/(n2*n4)}          $ drawn area ratio (A1 A3)/(A2 A4)
.param vd = {vdd/2}       $ the one drain voltage
.param vs12 = 0           $ the input pair's source, at vss
.param m_swing = 0.5      $ the filter's THD swing (binding row)
.param m_full = 0.9       $ the class-A limit (stretch row)
.param sweep_points = 40  $ steps across each swing
.csparam i1q = {i1q}
.csparam m_swing = {m_swing}
.csparam m_full = {m_full}
.csparam sweep_points = {sweep_points}
.csparam lam = {lam}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vd nd vss {vd}
Vs12 s12 vss {vs12}

* input pair: drains held at vd, gates servoed to the target currents
V1 nd d1 0
I1 vss g1 {i1q}
F1 g1 vss V1 1
V2 nd d2 0
I2 vss g2 {i2q}
F2 g2 vss V2 1

* output pair: drains held at vd, the pair fed i34q through s34
V3 nd d3 0
V4 nd d4 0
I34 s34 vss {i34q}

*      d1 g1 s1  d2 g2 s2  d3 g3 s3  d4 g4 s4  vsub
Xquad  d1 g1 s12 d2 g2 s12 d3 g2 s34 d4 g1 s34 vss tlquad

.control
op
let err = 100*(i(V1)*i(V3)/(lam*i(V2)*i(V4)) - 1)
echo "err_pct = $&err"

let lo = i1q*(1 - m_swing)
let hi = i1q*(1 + m_swing)
let st = (hi - lo)/sweep_points
dc I1 $&lo $&hi $&st
let e = 100*(i(V1)*i(V3)/(lam*i(V2)*i(V4)) - 1)
let emax = vecmax(e)
let emin = vecmin(e)
if abs(emin) > abs(emax)
  let worst = emin
else
  let worst = emax
end
echo "swing_err_pct = $&worst"

let lo = i1q*(1 - m_full)
let hi = i1q*(1 + m_full)
let st = (hi - lo)/sweep_points
dc I1 $&lo $&hi $&st
let e = 100*(i(V1)*i(V3)/(lam*i(V2)*i(V4)) - 1)
let emax = vecmax(e)
let emin = vecmin(e)
if abs(emin) > abs(emax)
  let worst = emin
else
  let worst = emax
end
echo "swing_full_err_pct = $&worst"
.endc
.end
