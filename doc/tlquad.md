# tlquad: the matched translinear loop quad (SKY130)

Four nfet loop devices M1..M4 (sky130_fd_pr__nfet_01v8) in one common-centroid array with dummies
and a substrate tap ring: the cell every translinear loop of the filter will reuse. Its bench wires it
as a folded second-order loop (*Static and Dynamic Translinear Circuits*, section 5.3: M1 and M2 share
a source, M3 and M4 share a source, G1 = G4, G2 = G3) at the quiescent point of the filter's loop B:
I1 = 10 nA, I2 = 20 nA, I3 + I4 = 5 nA, every drain at vdd/2.

![tlquad layout](img/tlquad.png)

*The layout, rendered from build/gds/tlquad.gds by `layout/render_png.py` (`make png`; KLayout
LayoutView, the kit's layer colours): three rows of seven 15.725 x 15.73 um units with a dummy at each
end, a metal2 channel and a tap bar under each row, metal3 straps over the dummy columns out to the
ports on the top edge; the cell is 149.86 x 61.355 um.*

## Sizes and why

The quad is sized by the tool since issue 8: `conloop size loops/tlquad.toml --kit sky130` (`make design`)
writes the `[sky130]` section of `designs/tlquad.toml` from the loop's equation and the extracted
parameters of `kits/sky130/nfet_01v8.toml`; doc/sizing.md has the method, the design study and the hand
calculation. In short:

- Every device is made of one unit, in counts proportional to its quiescent current, 6 : 12 : 1 : 2 for
  10 : 20 : 1.67 : 3.33 nA, so every unit runs at 1.67 nA, at one current density: all four share one
  slope factor and one specific current, and the loop's quiescent error is that of its mismatch alone
  (architecture, sections 3 and 5; design review R10). The drawn area ratio is lambda = (6 x 1)/(12 x 2)
  = 1/4, the loop file's.
- The unit is W = 15.725 um, L = 15.73 um (247.4 um2): the least area whose predicted sigma meets the
  row `loop_error` (3 %) with the margin of section 5, 3 sigma_pred <= 3 % / 1.35, so sigma_pred <=
  0.7407 %. The target binds the area; no bound holds W/L away from 1 (IC is 0.0024 at most, at m = +-0.5
  and -40 C, against IC_max = 0.1), so the unit is square within the 5 nm grid.
- sigma_loop^2 = (A_I^2 + A_beta^2) / a x (1/6 + 1/12 + 1/1 + 1/2), A_I = A_VT / (n U_T), with A_VT =
  3.240 mV um at the unit's area, A_beta = 0.114 % um, n = 1.423 at IC = 0.0015 and the bench's 0.3 V of
  source-bulk voltage: sigma_pred = 0.7407 %. The output pair dominates (M3 alone is 57 % of the
  variance); the counts fix that share, so only the unit area buys accuracy. 21 units are 5,194 um2 of
  loop gate.

The hand-sized quad before it (W = 16 um, L = 20 um, 6,720 um2 of gate, from A_VT = 3.6 mV um and a hand
figure of n U_T = 37.6 mV) predicted 0.708 %; its 300-sample sigma on the extracted netlist was 0.628 %
(the sizer, from the extracted parameters, predicts 0.619 % for that unit).

## Sign-off figures

From `signoff run signoff/tlquad_sky130.toml` (signoff 1.6c), on the extracted netlist, run on
2026-12-20 with the sized unit and the bench as mended by issue 7: SIGNOFF PASS, 7 checks passed (lock,
drc, lvs, pex, lef, rebuilt, spec).

| row | limit | figure | where |
|---|---|---|---|
| loop_error | -3 to 3 % | -2.06 to 2.28 % (mean 0.11 %, s 0.72 %) | tt, 40 seeds, mean +-3 s |
| loop_error_corners | -1 to 1 % | -6.9e-6 to 1.9e-6 % | five corners |
| loop_swing | -1 to 1 % | -0.45 to -0.74 % (worst at ss_cold) | five corners |
| loop_swing_full (stretch) | -1 to 1 % | -1.57 to -4.49 %, missed | five corners |
| area (stretch) | at most 10,000 um2 | 9,229 um2, met | bounding box |

The prediction against Monte Carlo (`make check-size`, 2026-12-20): 300 samples on the extracted netlist
(`signoff sim signoff/tlquad_sky130.toml loop --samples 300 --corner tt`) give s = 0.782 %, against
0.7407 % predicted: ratio 0.947, within the 0.85 to 1.15 that CI holds. The 40-sample s of the sign-off
is 0.72 %.

The missed stretch row stands on `signoff/pending` as `conloop:stretch:tlquad_sky130:loop_swing_full`
with its figure, limit and run; `make check-pending`, which CI runs after the sign-off, fails when a
missed stretch row is not listed or a listed one is met (`src/conloop/pending.py`, `tests/test_pending.py`;
the area row, missed at 11,747 um2 by the hand-sized quad, is met by the sized one and was dropped). Why
the full swing is missed: at m = -0.9 the input pair runs at 0.17 and 1.67 nA a unit and the output pair
at other densities; the model's slope factor drifts with current density even deep in weak inversion
(doc/extraction.md: n from 1.47 at IC 0.001 to 1.68 at 0.1), and the loop error grows to -4.49 % at
ss_cold. At the hot corners drain-junction leakage offsets part of it. The binding swing, +-0.5, is the
filter's THD swing.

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
  order 0.1 %: the swing figures moved with the start point (SKY130 tt, 16 x 20 um units: -0.6535 against -0.6444 %)
  and SG13G2's read -0.172 % where the converged figure is -0.057 % (both with the 16 x 20 um units).
  The bench sets reltol = 1e-6, abstol = 1e-13: the sized quad's figures agree with reltol = 1e-7 within
  3e-4 points at every corner of both kits (runs by hand, not tests). Lower abstol meets the rounding
  floor of the gate-line branch currents (about 5e-14 A): at 5e-14 the SG13G2 quad's sweeps fell to a
  false point at ss_cold, which the operating-point check caught.
- **Swing steps.** On SKY130 at the hot corners the full swing's largest error lies inside the
  sweep; the 40 steps find it within 0.002 points of 400 (ss_hot: -1.6033 against -1.6050 %), where
  4 steps miss it by 0.16 points. `test_swing_figures_hold_against_a_finer_sweep` holds both swing
  figures at 40 steps against 400 within 0.01 points at SKY130 ss_hot and SG13G2 tt. The binding
  swing's worst is at its end m = -0.5, a point of any sweep. Both swing figures come from one
  `define`d ngspice function, `worst(x)`, tested with unequal values in both orders
  (`test_bench_picks_the_error_of_largest_magnitude`).

### SG13G2, on the schematic (no layout yet)

The SG13G2 quad is sized by the same command (`conloop size loops/tlquad.toml --kit sg13g2`): its card
states W and L up to 10 um, which caps the unit below the area the target asks, so the sizer repeats the
least counts six times: 36 : 72 : 6 : 12 units of W = 9.12 um, L = 9.125 um (10,486 um2 of gate),
sigma_pred = 0.7406 % (A_VT = 3.84 mV um, n = 1.19). `make check-size` holds it against 300 seeds of the
schematic through conloop's runner: s = 0.794 %, ratio 0.933.

`make demo` at tt (2026-12-20): err_pct = 0.0000, swing_err_pct = 0.0234, swing_full_err_pct = 0.5400,
with I1 = 10.0000 nA, I2 = 20.0000 nA and gates and sources from 0.209 to 0.313 V. (The 0.0000 that the
demo printed before issue 7 came from a false operating point; see above.) At the other corners, in one
run by hand of the same bench through `conloop.bench.bench_job` (not a committed command):

| corner | swing_err_pct | swing_full_err_pct |
|---|---|---|
| tt | +0.023 | +0.540 |
| ss_hot | +0.047 | +0.828 |
| ss_cold | -0.006 | -0.013 |
| ff_hot | +0.696 | +16.14 |
| ff_cold | +0.045 | +0.977 |

At 85 C current leaves the gate lines: with the hand-sized 16 x 20 um units (8 on g1, 2,560 um2 of gate)
about 0.11 nA flowed out of each at ff_hot and m = -0.9, 11 % of I1 there (printed from the same deck),
and the full-swing error was +3.6 %; the sized quad, with more than three times the gate and drain
width, errs by +16 %. On SG13G2 the area that buys matching costs leakage at the hot corners: a
log-domain filter there holds its capacitors on such gates at 1 nA (the 300 Hz bias), and its synthesis
and sizing must count this current (issue 9).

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
