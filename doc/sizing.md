# Sizing: a translinear loop from its equation to a 3-sigma target under an IC cap

`conloop size loops/<name>.toml --kit K` reads a loop file (its translinear equation, each device's
current in named signals, the signals' ranges, the corners' temperatures, the target and IC_max) and the
kit's extracted parameters (`kits/<kit>/<device>.toml`, doc/extraction.md), and writes the kit's section
of `designs/<name>.toml`: one unit device and the unit counts, with the prediction and what binds. The
method is in the docstrings of `src/conloop/loop.py` and `src/conloop/size.py`; in short:

- **The loop as its equation** (the thesis, section 2.2.1; section 5.3 for folded loops): product of the
  clockwise currents = lambda x product of the counter-clockwise ones. sympy solves the unknown currents
  from it and the file's constraints over the signal ranges, and gives each device's sensitivity
  s_k = d ln E / d ln I_k of the loop error E (for the quad +1, -1, +1, -1).
- **Units at one density**: the counts are the least integers in proportion to the quiescent currents
  (6 : 12 : 1 : 2 for the quad), checked against the file's lambda, so every unit runs at one current
  density, one n and one I_spec (design review R10), and the quiescent error is mismatch alone.
- **The prediction**: sigma_loop^2 = (A_I^2 + A_beta^2) / (W L) x sum s_k^2 / N_k, A_I = A_VT / (n U_T),
  with A_VT and A_beta interpolated at the unit's area, n at the unit's IC and the loop's source-bulk
  voltage; mean_pred = 0 (one density, drains alike: the benches hold them so).
- **The constraints**: 3 sigma_pred <= (target - |mean_pred|) / 1.35 (architecture, section 5; design
  review R1); IC <= IC_max for every device at its largest current over the signal range and the
  coldest and hottest corner, with I_spec scaled by the extracted temperature table (R9); W/L small enough
  that every diode keeps V_DS = V_GS >= 4 U_T at its smallest current, from the extracted 10 nA bound
  scaled by the current (R8); where the extraction's search ended with the diode still above 4 U_T
  (SKY130's nfet: 0.2485 V at W/L = 50), the bound is carried past the search's top by the same
  weak-inversion law, exp((V_GS,top - 4 U_T) / (n U_T)), 46 times on SKY130's nfet
  (`test_diode_bound_beyond_the_search_is_carried_by_the_weak_inversion_law`); W and L inside the
  model's bins or stated range, on the 5 nm grid.
- **The least gate area**: the least W L that meets the target, at the W/L nearest 1 the bounds allow (for
  a given area the square has the least perimeter: the least drain junction and layout overhead), L
  snapped up to the grid and W to the area. Where the model's range caps the unit below that area
  (SG13G2's card: W and L up to 10 um), the least counts are repeated: the same gate area in more units.
  A target that no unit inside the range meets is an error that says by how much.

## The design study (tests/test_size.py, each case a test)

From `conloop size ... --no-write` on the committed parameter files (2026-12-20):

| case | loop, kit | unit W x L (um), counts | what binds | figure |
|---|---|---|---|---|
| the target binds | `loops/tlquad.toml`, sky130 | 15.725 x 15.73, 6:12:1:2 | area: target; W/L: square | 3 sigma x 1.35 = 2.9997 % of 3 %; IC at most 0.0024 |
| the target binds, range caps the unit | `loops/tlquad.toml`, sg13g2 | 9.12 x 9.125, 36:72:6:12 | area: target; counts x 6 | 2.9995 % of 3 % |
| IC_max binds | `loops/tlquad_x100.toml` (100 x the currents), sky130 | 21.71 x 9.215, 6:12:1:2 | W/L: IC_max (W/L >= 2.356) | IC = 0.1000 at M1, m = +0.5, -40 C |
| the SG13G2 diode binds | `loops/diode_sg13g2.toml` (a 10 nA mirror, 15 %), sg13g2 | 2.74 x 7.2, 1:1 | W/L: diode V_DS >= 4 U_T (W/L <= 0.381) | W/L = 0.3806 |
| a target the range can't meet | the same mirror at 3 %, sg13g2 | none | the sizer refuses: "11.56 % against the target 3 %, 285 % over" | W/L <= 0.381 and L <= 10 um cap the diode at 38 um2 |
| a target 1 % under what a size meets | the hand-sized quad (16 x 20 um), sky130 | given | check fails at 0.99 x 2.508 %, holds at 1.001 x | `test_a_target_one_percent_under_what_a_size_meets_fails` |
| IC_max just under a device's worst IC | the x100 quad as sized | given | check fails at 0.999 x 0.1, holds at 1.001 x | `test_ic_max_just_under_a_devices_worst_fails` |

The picks: the largest and smallest current over the signal range (`conloop.loop.pick_largest`,
`pick_smallest`, tested in tests/test_loop.py with unequal values in both orders), the worst temperature
of each device's IC (`test_ic_worst_picks_the_temperature_in_both_orders`: the cold corner on both kits,
the hot one when the table is reversed), and the unit counts of currents given in either order
(`test_unit_counts_in_both_orders`). The refusals of the loop file (an unbalanced loop, a device with no
current, a current at or below zero in range, an unknown symbol, a target or IC_max at or below zero, ...)
are tests/test_loop.py's; the kit `nokit`, a missing or garbled parameter file and a design file from
another loop are tests/test_size.py's, and none of them writes a file.

SG13G2's diode: a 10 nA diode-connected unit sits at 57 mV at W/L = 1 and keeps 4 U_T only at W/L <=
0.381 (L = 10 um); since V_GS depends on I / (W/L) in weak inversion, the bound scales with the diode's
current. A single 10 nA mirror then can't reach 3 % on SG13G2 inside the card's L <= 10 um (its diode is
at most 3.8 um wide): the filter's diodes on SG13G2 need lifted diodes or more current, as the
architecture's risk 3 foresaw.

## By hand: the quad on SKY130

The figures at the unit's area and density, read off `kits/sky130/nfet_01v8.toml`:

- n: the reference table gives 1.4654 at IC 0.001 and 1.4976 at 0.003; at IC = 1.667 nA / (1105.6 nA x
  1.0) = 0.00151 (I_spec a square of the unit's bin, nshort_model.1), ln-interpolated, n = 1.4775. The
  bench lifts the sources 0.3 V above the bulk; the body table's n at 0.3 V (between 1.5023 at 0.2 and
  1.4715 at 0.4) is 1.4869 against 1.5443 at none, a factor 0.9628: n = 1.4226.
- A_VT at a = 247 um2, ln-interpolated between 3.3287 mV um (10 x 10) and 3.1924 (20 x 20): 3.2396 mV um;
  A_beta likewise 0.1139 % um.
- A_I = 100 x 3.2396 / (1.4226 x 25.865) = 8.804 % um.
- sigma_max = 3 % / 1.35 / 3 = 0.7407 %.
- a = (1/6 + 1/12 + 1 + 1/2) x (8.804^2 + 0.114^2) / 0.7407^2 = 1.75 x 77.52 / 0.5487 = 247.2 um2,
  W = L = 15.72 um.

The sizer gives 15.725 x 15.73 um = 247.4 um2 (L snapped up to the grid, W to the area), within 0.1 % of
the hand figure, and sigma_pred = 0.7407 % (`tests/test_size.py::test_the_quad_by_hand` holds both within
1 %). The worst IC: M1 at m = +0.5 carries 15 nA / 6 = 2.5 nA a unit; at -40 C I_spec is 0.9598 of its
27 C value, so IC = 2.5 / (1061.2 x 1.0) = 0.0024, far under 0.1.

## Held against Monte Carlo (make check-size)

`make check-size` (CI runs it after the sign-off): the predicted sigma against 300 fixed-seed samples of
the loop bench at tt, within 0.85 to 1.15 (`src/conloop/checksize.py`, tests in tests/test_size.py):

| kit | run | predicted | sampled s | ratio |
|---|---|---|---|---|
| SKY130 | extracted netlist: `signoff sim signoff/tlquad_sky130.toml loop --samples 300 --corner tt` | 0.7407 % | 0.782 % | 0.947 |
| SG13G2 | schematic, conloop's runner, seeds 1 to 300 | 0.7406 % | 0.794 % | 0.933 |

(`make check-size`, 2026-12-20.) Both sit 5 to 7 % under the samples, inside the 10 % model allowance of
the margin but short of the project's 10 % aim only in that they lean one way. Single devices of the same
area scatter as the parameter file says (480 samples of a 15.175 um square nfet: A_I = 8.22 % um against
8.50 from A_VT / (n U_T) at its density, one run by hand and not a test); the loop's extra variance is not
yet explained. For the hand-sized 16 x 20 um unit the sizer predicts 0.619 %, against 0.628 % from 300
samples of its extracted netlist and 0.693 % from 300 seeds of its schematic through conloop's runner (one run by hand, not a test):
the two 300-sample figures differ by 10 %, more than their standard errors (about 4 % each) account for.

## Timing

`make size-time`: the sizing itself takes 7 to 20 ms for the quad (printed by `conloop size`); the whole
command, Python and sympy's import included, 1.1 s wall on this machine. A benchmark, not a timed test.

## Not done here

- mean_pred is zero by construction (one density, drains alike); a loop whose drains differ needs the
  drain-induced mean from the extracted shift, which the sizer does not compute yet.
- Junction leakage at 85 C as a share of the smallest current is not a constraint yet; doc/tlquad.md
  shows what it does to the SG13G2 quad's swing at ff_hot.
- The diode bound is taken at 27 C; at 85 C V_GS falls and 4 U_T rises.
