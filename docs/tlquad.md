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
2026-12-20 on the commit that adds this note: SIGNOFF PASS, 7 checks passed (lock, drc, lvs, pex,
lef, rebuilt, spec). Wall time of the whole run: 10.9 s with `-j 2` (2 cores), 4.8 s with the default
of all 8 cores of this machine.

| row | limit | figure | where |
|---|---|---|---|
| loop_error | -3 to 3 % | -1.69 to 1.92 % (mean 0.12 %, s 0.60 %) | tt, 40 seeds, mean +-3 s |
| loop_error_corners | -1 to 1 % | -7e-7 to 4e-6 % | five corners |
| loop_swing | -1 to 1 % | -0.53 to -0.78 % (worst at ss_cold) | five corners |
| loop_swing_full (stretch) | -1 to 1 % | -2.04 to -4.78 %, missed | five corners |
| area (stretch) | at most 10,000 um2 | 11,747 um2, missed | bounding box |

The sampled s of 0.60 % against 0.708 % predicted: the prediction is 18% high, on the safe side,
within the 35% that the project allows its offset prediction (architecture, section 6). The schematic
gives s = 0.68 % over the same seeds (`signoff sim signoff/tlquad_sky130.toml loop --schematic`): the
extracted netlist has 21 separate unit devices, each its own mismatch draw, where the schematic has
four devices written `m = mult = N`; both scatter as N separate units (design review R3).

The two stretch rows missed, and why:
- `loop_swing_full`: at m = -0.9 the input pair runs at 0.17 and 1.67 nA a unit and the output pair
  at other densities; the model's slope factor drifts with current density even deep in weak
  inversion (architecture, section 3), and the loop error grows to -4.8 % at ss_cold. At the hot
  corners drain-junction leakage (the schematic's default drain areas, and Magic's 4.24 um2 per
  finger after extraction) offsets part of it. The binding swing, +-0.5, is the filter's THD swing.
- `area`: 188.3 x 62.2 um. The metal2 channels under each row cost about 2,000 um2; running the tracks
  over the units would come near 10,000 um2 but lays metal over the matched gates.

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
  tt, but it has no layout or sign-off yet.
