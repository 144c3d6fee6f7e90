# Extraction: the weak-inversion parameters of the four devices

`conloop extract --kit sky130|sg13g2 [--device NAME]` (`make extract` for all four) runs ngspice on the
model set that `signoff` loads for the kit (`Kit.model_lines`, held to signoff's decks at tt, ss and ff,
with and without mismatch, by `tests/test_kitmap.py`) and writes `kits/<kit>/<device>.toml`, generated
and committed: `kits/sky130/nfet_01v8.toml`, `kits/sky130/pfet_01v8.toml`, `kits/sg13g2/sg13_lv_nmos.toml`,
`kits/sg13g2/sg13_lv_pmos.toml`. Each file's `[run]` names its run: the command, the date, the first
seed, ngspice's version, the commit that last changed the decks and the extraction code
(`sources_commit`, with `sources_dirty = false`), the cores and workers and the wall time. The files
are written only when every measurement of every device asked for succeeded.

Two families of measurement fill each file (their modules' docstrings give the physics and the methods):

- `[weak]`, `src/conloop/weak.py` (decks `weak_sweep`, `weak_diode`, `weak_servo`, `weak_leak`): the model
  bins and the L range; per bin (SKY130) or per L (SG13G2, one PSP card) a gate sweep at V_DS = 0.5 V
  giving the slope factor n = I_D / (gm U_T) (the thesis, sections 4.5.2 and 5.3) and the specific
  current from a fit of the EKV interpolation gm n U_T / I_D = 2 / (1 + sqrt(1 + 4 IC)) over IC 0.01 to
  10; a table of n against IC from 0.001 to 0.3; the body coefficient at V_SB = 0 to 0.6 V; the
  drain-induced shift against L; leakage at 85 C; the diode figures of design review R8; I_spec and n of
  the reference geometry at -40 and 85 C, the corners' temperatures, for the sizer's IC_max (R9).
- `[pelgrom]`, `src/conloop/pelgrom.py` (deck `pelgrom_mc`): 40 fixed seeds (1 to 40), four W = L areas
  (2, 5, 10, 20 um; never `m`), 16 devices an area a seed, each its own draw: 640 samples an area. Each
  sample's current error at a weak- and a strong-inversion bias is split into dV_T and dbeta/beta by
  its own gm/I at each; A_VT and A_beta are fitted against 1/sqrt(W L), and the weak-inversion current
  coefficient A_I = A_VT / (n U_T) that the sizer uses (architecture, section 5) is held to the one
  measured directly.

## The figures

From `make extract WORKERS=2` under `taskset -c 0,1` (2 cores), 2026-12-20, ngspice-45, at the
sources commit each file's `[run]` names; every figure at 27 C and tt unless its row says otherwise.

| figure | sky130 nfet_01v8 | sky130 pfet_01v8 | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|---|---|
| model bins | 48 | 48 | 1 (PSP) | 1 (PSP) |
| shortest, longest L with a model (um) | 0.15, 20.18 | 0.15, 20.18 | 0.13, 10 (stated) | 0.13, 10 (stated) |
| I_spec a square, W = L = 10 um (nA) | 1097 | 549 | 808 | 185 |
| I_spec a square over the bins or L (nA) | 769 to 1150 | 445 to 611 | 621 to 809 | 185 to 435 |
| I_spec a square at -40 / 27 / 85 C, W = L = 10 um (nA) | 1053 / 1097 / 1168 | 460 / 549 / 568 | 757 / 808 / 807 | 138 / 185 / 228 |
| n in weak inversion (IC 0.01 to 0.1), W = L = 10 um | 1.61 (spread 0.13) | 2.22 (0.03) | 1.25 (0.09) | 1.24 (0.09) |
| n at IC 0.001 / 0.01 / 0.1 / 0.3 | 1.47 / 1.55 / 1.68 / 1.84 | 1.79 / 2.20 / 2.22 / 2.37 | 1.21 / 1.21 / 1.31 / 1.49 | 1.22 / 1.21 / 1.30 / 1.48 |
| EKV fit rms (%) | 4.2 | 5.6 | 0.33 | 0.32 |
| dV_T/dV_SB at V_SB = 0.1 V (n - 1 there) | 0.253 (0.523) | 0.261 (1.219) | 0.128 (0.208) | 0.183 (0.247) |
| drain-induced shift at L = 1 / 10 um (mV/V) | 9.7 / 4.4 | 2.1 / 5.8 | 28.6 / 14.5 | 0.94 / 0.27 |
| off current, V_GS = 0, V_DS = vdd, 85 C, tt / ff | 7.0 / 9.8 pA (W = L = 20) | 0.77 / 0.77 pA (20) | 22.9 / 47.1 nA (10) | 126 / 279 pA (10) |
| drain junction at 85 C (pA/um2) | 0.84 | 0.0072 | 0.0011 | 0.0014 |
| V_GS of a 10 nA diode, W = L = 10 um (V) | 0.398 | 0.905 | 0.057 | 0.266 |
| largest W/L (L = 10 um) keeping a 10 nA diode at 4 U_T or more | beyond 50 (0.249 V there) | beyond 50 | 0.381 | beyond 1 (the card's widest W) |
| A_VT (mV um), model card's | 3.45, 3.356 | 5.87, 5.856 | 3.83, 3.9 | 2.17, 2.2 |
| A_beta (% um), model card's | 0.11, 0 | 0.19, 0 | 0.67, 0.5 (0.67 with its W and L draws) | 0.54, 0.33 (0.56) |
| A_I = A_VT / (n U_T) in weak inversion (% um) | 8.52 | 10.27 | 12.06 | 6.84 |

Wall time of the whole extraction (all four devices, full): 52.5 s and 68.5 s in two runs on 2 cores
(`taskset -c 0,1`, `WORKERS=2`), 29.1 s on the 8 cores of this machine; 71.7 s on 2 cores once the
temperature sweeps were added (other work shared the machine during that run). A benchmark, not a timed test;
the goal was under 10 minutes on 2 cores.

![I_D and n against V_GS](img/extraction_id_n.png)

*I_D and n = I_D / (gm U_T) of the reference device (W = L = 10 um, |V_DS| = 0.5 V, V_SB = 0, 27 C) of
each kit's two devices: the extraction's own sweeps, drawn by `make plots` (`src/conloop/plots.py`).*

![sigma of V_T against 1 / sqrt(W L)](img/extraction_pelgrom.png)

*sigma(V_T) of the 640 samples an area against 1/sqrt(W L), with the fitted A_VT / sqrt(W L), from the
files' `[pelgrom.areas]` (`make plots`).*

## Hand checks

Each kind of figure is held once to a hand calculation or a second simulation (tests, run by `make test`):

- **n** against a two-point slope read off the raw sweep, n = (V_GS2 - V_GS1) / (U_T ln(I2/I1)) between
  IC 0.01 and 0.1: within 1 % of n_wi (`tests/test_weak.py::test_n_against_a_two_point_slope`).
- **I_spec** against 2 n mu0 Cox U_T^2 (W/L) from the model card (`test_ispec_against_the_card_sg13g2`,
  `test_ispec_against_the_card_sky130`). SG13G2: 0.715 of the card's figure (uo, toxo), held within 0.5
  to 1.0; the PSP mobility at moderate-inversion fields is below its zero-field uo. SKY130: 2.06 times
  the card's (u0, toxe of the bin), held within 1.4 to 2.9. This is not an agreement: BSIM4's moderate
  inversion is wider than EKV's (its weak-inversion slope carries nfactor = 2.63, its strong inversion
  the body factor k1), the fit leaves 4 % rms, and I_spec moves with the fit's window (0.97 uA over IC
  0.1 to 10, 1.10 over 0.01 to 10, 1.66 over 0.01 to 1, at W = L = 10 um). The parameter files
  give the fitted figure over IC 0.01 to 10, the one the sizer (issue 8) will hold IC_max against.
- **A_VT** against one Monte Carlo pair worked by hand (two 10 x 10 um nfets, seeds 1 to 40: sigma of
  their current difference, sigma_single = sigma_pair / sqrt(2), dV_T = n U_T dI/I): 4.04 mV um against
  3.33 from the reduced run, held within 25 % (`tests/test_pelgrom.py::test_a_vt_against_a_pair_by_hand`;
  with 200 seeds, one run by hand and not a test, the pair gives 3.49 against 3.45 in full). And against
  the model cards (`test_nfet_a_vt_against_the_model_card`, `test_sg13g2_a_beta_against_the_model_card`).
- **Drain-induced shift** against two separate operating points (`test_dibl_against_two_operating_points`:
  V_GS within 20 uV, the shift within 2 %); its mirror prediction against the R2 mirror deck
  (`test_dibl_predicts_the_mirror`: 5.68 % predicted at L = 10 um, 5.61 % simulated).
- **Body coefficient** against BSIM4's K1 / (2 sqrt(phi_s + V_SB)) + K2 (`test_body_coefficient_against_the_card`,
  within 1.5 %) and **junction leakage** against the card's jss and jsws scaled to 85 C
  (`test_junction_leakage_against_the_card`, within 0.1 %).

The error paths: an unknown kit `nokit`, a missing PDK_ROOT, a failed, garbled or short run and a failed
measure each raise a clear error and write no file (`tests/test_extract.py`, `tests/test_weak.py`,
`tests/test_pelgrom.py`); the picks of the least and greatest L over the bins and of the largest diode
W/L are tested with unequal values in both orders; each acceptance limit just inside and just past.

CI runs `make check-extract`: a reduced extraction of sky130 nfet_01v8 (8 seeds, two areas, the
reference and two bins; 3.3 s on 8 cores) held against the committed file, dc figures within 1e-4,
Pelgrom coefficients within 20 %, and the committed file's run full, from a clean tree, and from the
commit that last changed the decks and the extraction code (`src/conloop/extract.py::compare`, tested in
`tests/test_extract.py`). Those sources are `src/conloop/decks/`, `extract.py`, `weak.py`, `pelgrom.py`,
`kits.py` and `spice.py` (`extract.SOURCES`): a commit that changes any of them needs `make extract` and
the remade files in the next commit, or CI fails.

## What the figures say for the design

- **SKY130's pfet is a poor loop device at nA.** Its n is under 1.8 only below IC 0.001 (about 0.5 nA at
  W = L = 10 um); from a few nA to 100 nA (|V_GS| 0.85 to 1.05 V at W = L = 10 um) it sits on a plateau near 2.2. Loops are
  nfets; a pfet serves as a mirror, where n cancels.
- **n drifts with density even in weak inversion** (SKY130 nfet: 1.47 at IC 0.001, 1.68 at 0.1;
  architecture, section 3): loops are built from identical units at one density (design review R10).
- **The body identity dV_T/dV_SB = n - 1 fails on both kits** (SKY130 nfet 0.25 against 0.52; SG13G2 nmos
  0.13 against 0.21): BSIM4's n carries nfactor, PSP's its interface traps. The sizer takes the body
  effect from `dvt_dvsb`, never from n.
- **SG13G2's nmos hardly turns off**: 23 nA at V_GS = 0, 85 C, W = L = 10 um (47 nA at ff), more than the
  filter's 1 nA bias; its gates sit below their sources at the smallest currents. Its drain-induced shift
  is large (14.5 mV/V at L = 10 um: a 14.8 % copy error over 0.3 V of drain difference), so every copy
  on its dc path matches drain voltages (design review R2). Its 10 nA diode sits at 57 mV at W/L = 1,
  and W/L <= 0.38 at L = 10 um keeps it at 4 U_T (design review R8; the architecture expected about 0.25).
- **SG13G2 draws W and L with absolute sigmas** (4 and 2 nm) beside its area-scaled delvto and factuo:
  on narrow long devices (the R8 diodes) the current error grows as 4 nm / W, beyond the Pelgrom fit.
- **SKY130's nfet card scales its threshold draw with geometry** (1.128 at W = L = 2 um to 0.972 at 20):
  the areas lie within 10 % of one A_VT.
- **ngspice's default gmin** (1e-12 S across each junction) adds 0.5 pA at 0.5 V and 1.8 pA at 1.8 V;
  the leakage decks set 1e-15. The architecture's 19 pA at ff is not the channel alone: 9.8 pA with no
  drain junction, 18.4 pA with a 10 um2, 21 um drain.

## Not done here

- Figures at tt and 27 C, but for leakage (tt and ff at 85 C) and the reference geometry's I_spec and n
  at -40 and 85 C (tt); no tables at the ss and ff processes.
- The SKY130 pfet's weak-inversion plateau is reported, not explained.
