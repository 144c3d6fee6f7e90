# tlquad: the matched translinear loop quad (SKY130)

Four nfet loop devices M1..M4 (sky130_fd_pr__nfet_01v8) in one common-centroid array with dummies
and a substrate tap ring: the cell every translinear loop of the filter will reuse. Its bench wires it
as a folded second-order loop (*Static and Dynamic Translinear Circuits*, section 5.3: M1 and M2 share
a source, M3 and M4 share a source, G1 = G4, G2 = G3) at the quiescent point of the filter's loop B:
I1 = 10 nA, I2 = 20 nA, I3 + I4 = 5 nA, every drain at vdd/2.

![tlquad layout](img/tlquad.png)

*The layout, rendered from build/gds/tlquad.gds by `layout/render_png.py` (KLayout LayoutView, the
kit's layer colours): three rows of seven units with a dummy at each end, a metal2 channel and a tap
bar under each row, metal3 straps over the dummy columns out to the ports on the top edge.*

## Sizes and why

Every device is made of one unit, W = 16 um, L = 20 um, in counts proportional to its quiescent
current, 6 : 12 : 1 : 2 for 10 : 20 : 1.67 : 3.33 nA (`designs/tlquad.toml`). Every unit then runs at
1.67 nA, at one current density, so all four share one slope factor and one specific current, and
the loop's quiescent error is that of its mismatch alone (architecture, sections 3 and 5; design
review R10). The drawn area ratio is lambda = (6 x 1)/(12 x 2) = 1/4, and I3 = 1.67 nA, I4 = 3.33 nA.

L = 20 um is the longest nfet_01v8 length with a model (architecture, section 3), which keeps the
drain-induced shift least; W = 16 um then sets the area. W/L = 0.8 keeps every unit deep in weak
inversion at these currents.

Hand calculation of the mismatch (architecture, section 5). In weak inversion a device's relative
current error is sigma_i = A_I / sqrt(W L N_i), with A_I = A_VT / (n U_T) = 3.6 mV um / 37.6 mV
= 0.0957 um (A_VT measured with signoff's model set, architecture section 3; the project's own
extraction is issue 3). The loop error is the sum of the four log-errors, so

    sigma_loop^2 = (A_I^2 / a) (1/6 + 1/12 + 1/1 + 1/2) = 1.75 A_I^2 / a,   a = W L of one unit.

The row `loop_error` is judged as |mean| + 3 s over 40 samples and is sized with the margin of
section 5: 3 sigma_pred <= (3% - |mean_pred|)/1.35 = 2.22% with mean_pred = 0, so sigma_pred <= 0.741%
and a >= 1.75 x 0.0957^2 / 0.00741^2 = 292 um2. With a = 16 x 20 = 320 um2:

    sigma_pred = sqrt(1.75 x 0.00916 / 320) = 0.708 %,   3 sigma_pred = 2.12 %,   x 1.35 = 2.87 % <= 3 %.

The output pair dominates (M3 alone is 1/1.75 = 57% of the variance): the counts fix that share, so
only the unit area buys accuracy. 21 units of 320 um2 are 6,720 um2 of loop gate.

## Sign-off figures

From `signoff run signoff/tlquad_sky130.toml` (signoff 1.6c), on the extracted netlist, run on
2026-12-20 with the bench as mended by issue 7 (below): SIGNOFF PASS, 7 checks passed (lock, drc, lvs,
pex, lef, rebuilt, spec), 7.9 s on the 8 cores of this machine.

| row | limit | figure | where |
|---|---|---|---|
| loop_error | -3 to 3 % | -1.76 to 2.00 % (mean 0.12 %, s 0.63 %) | tt, 40 seeds, mean +-3 s |
| loop_error_corners | -1 to 1 % | 1.5e-6 to 4.9e-6 % | five corners |
| loop_swing | -1 to 1 % | -0.49 to -0.81 % (worst at ss_cold) | five corners |
| loop_swing_full (stretch) | -1 to 1 % | -1.77 to -4.89 %, missed | five corners |
| area (stretch) | at most 10,000 um2 | 11,747 um2, missed | bounding box |

The sampled s of 0.63 % against 0.708 % predicted: the prediction is 13 % high, on the safe side,
within the 35 % that the project allows its offset prediction (architecture, section 6). A 300-sample run
(`signoff sim signoff/tlquad_sky130.toml loop --samples 300 --corner tt`, extracted netlist,
2026-12-20) gives s = 0.628 % (mean 0.005 %), 11 % under the prediction; with the bench before
issue 7 the same run gave 0.602 %. The schematic gives s = 0.71 % over the
same seeds (`signoff sim signoff/tlquad_sky130.toml loop --schematic --corner tt`, 2026-12-20): the
extracted netlist has 21 separate unit devices, each its own mismatch draw, where the schematic has
four devices written `m = mult = N`; both scatter as N separate units (design review R3).

The two stretch rows missed stand on `signoff/pending` as `conloop:stretch:tlquad_sky130:area` and
`conloop:stretch:tlquad_sky130:loop_swing_full`, each with its figure, limit and run; `make
check-pending`, which CI runs after the sign-off, fails when a missed stretch row is not listed or a
listed one is met (`src/conloop/pending.py`, `tests/test_pending.py`). Why they are missed:
- `loop_swing_full`: at m = -0.9 the input pair runs at 0.17 and 1.67 nA a unit and the output pair
  at other densities; the model's slope factor drifts with current density even deep in weak
  inversion (architecture, section 3), and the loop error grows to -4.89 % at ss_cold. At the hot
  corners drain-junction leakage (the schematic's default drain areas, and Magic's 4.24 um2 per
  finger after extraction) offsets part of it. The binding swing, +-0.5, is the filter's THD swing.
- `area`: 188.3 x 62.2 um. The metal2 channels under each row cost about 2,000 um2; running the tracks
  over the units would come near 10,000 um2 but lays metal over the matched gates.

## The bench and its operating point (issue 7)

`benches/tlquad_loop.sp` forces I1 and I2 with servos onto the gates and holds all four drains at
vdd/2. Its comment block gives the whole reasoning; in short:

- **A false operating point on SG13G2.** As first written (input-pair source at vss, gates started
  by ngspice from zero, gate current left to the servo), the bench settled on SG13G2 at tt with the
  gates at -6.54 V and drain currents of 96.9 uA and 189 uA where 10 and 20 nA were forced, held by
  gate current; it printed 0.0000 for all three figures, a zero with no physical meaning. The bench
  now lifts the input pair's source to 0.3 V, starts the gates 0.6 V above it (a nodeset above the
  true point on both kits, from which Newton comes down the exponential), and feeds each gate line's
  gate current back into its servo (measured by a 0 V source), as an amplifier on the gate would.
- **The operating-point check.** After the quiescent point and both sweeps, the bench prints its
  figures only when I1 and I2 are within 0.1 % of their targets at every point and every gate and
  source node lies within the supply; otherwise it prints an Error line and exits 1, which fails the
  run in signoff and in conloop's runner. Tests (`tests/test_bench.py`): both kits at tt give I1 and I2
  within 0.1 % (`test_bench_forces_its_currents_at_tt`); a copy of the bench planted with
  `tests/faults/tlquad_bench_false_point.patch` settles at the false point (gates below -6 V) and
  fails with no figure (`test_false_operating_point_prints_no_figure`); each limit just past and just
  within (`test_operating_point_limits`: a servo off by 0.11 % and 0.09 %, s34 1.5 mV below and above
  vss, the supply node just under and over the highest gate).
- **Tolerances.** ngspice's defaults (reltol 1e-3, abstol 1 pA) leave the nA currents with errors of
  order 0.1 %: the swing figures moved with the start point (SKY130 tt -0.6535 against -0.6444 %)
  and SG13G2's read -0.172 % where the converged figure is -0.057 %. The bench sets reltol = 1e-6,
  abstol = 1e-14, with which its figures agree with reltol = 1e-7, abstol = 1e-18 within 5e-5 points
  at tt on both kits (runs by hand, not tests).
- **Swing steps.** On SKY130 at the hot corners the full swing's largest error lies inside the
  sweep; the 40 steps find it within 0.004 points of 400 (ss_hot: -1.7538 against -1.7577 %), where
  4 steps miss it by 0.15 points. `test_swing_figures_hold_against_a_finer_sweep` holds both swing
  figures at 40 steps against 400 within 0.01 points at SKY130 ss_hot and SG13G2 tt. The binding
  swing's worst is at its end m = -0.5, a point of any sweep. Both swing figures come from one
  `define`d ngspice function, `worst(x)`, tested with unequal values in both orders
  (`test_bench_picks_the_error_of_largest_magnitude`).

### SG13G2, on the schematic (no layout yet)

`make demo` at tt (2026-12-20): err_pct = 0.0000, swing_err_pct = -0.0565, swing_full_err_pct =
-0.2006, with I1 = 10.0000 nA, I2 = 20.0000 nA and gates and sources from 0.245 to 0.335 V. The
quiescent error is zero because every unit runs at one current density (as on SKY130), and at the true
operating point the swing errors are small but not zero. At the other corners, in one run by hand of
the same bench through `conloop.bench.bench_job` (not a committed command):

| corner | swing_err_pct | swing_full_err_pct |
|---|---|---|
| tt | -0.057 | -0.201 |
| ss_hot | -0.051 | -0.142 |
| ss_cold | -0.072 | -0.375 |
| ff_hot | +0.132 | +3.566 |
| ff_cold | -0.052 | -0.148 |

At ff_hot about 0.11 nA flows out of each gate line of the quad (M1 and M4 on g1: 8 units,
2,560 um2 of gate) at m = -0.9, 11 % of I1 there (printed from the same deck), and the full-swing
error turns positive. A log-domain filter on SG13G2 holds its capacitors
on such gates at 1 nA (the 300 Hz bias): the synthesis and the sizing must count this current.

## Layout

`layout/sky130/tlquad.tcl` draws the cell from `build/layout/tlquad_params.tcl`, which
`python -m conloop.layout designs/tlquad.toml` writes (unit W and L, dummies, the pattern). The pattern
is point-symmetric, so every device's centroid is the array's centre; M3's single unit is the centre:

    2 1 2 4 2 1 2
    2 1 2 3 2 1 2
    2 1 2 4 2 1 2

Each unit is its own diffusion island with source and drain contact columns on metal1 and its gate
poly contacted below the island; every unit, dummies included, sees the same neighbours. Dummies
have drain, gate and source on the substrate tap. A tap bar under every row keeps every diffusion
within 15 um of a substrate contact (Magic's LU.2). The procs of `layout/sky130/ccarray.tcl` take
every size from named rule values. `make layout` runs Magic's full DRC and fails on any error; the
LEF from Magic is committed in `lef/tlquad.lef` (`make lef`) and held to the build by signoff's
`rebuilt` check.

## Not done here

- The guard-ring check of architecture section 7 (KLayout on the GDS) comes with the filter's
  removed-guard-ring fault (`conloop:fault:removed_guard_ring` on `signoff/pending`).
- SG13G2: the quad is netlisted for it (`cells/sg13g2/tlquad.spice`) and `make demo` runs its bench at
  tt (figures above), but it has no layout or sign-off yet.
