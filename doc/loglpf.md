# loglpf: the log-domain Butterworth low-pass as a circuit

The second-order log-domain Butterworth low-pass of architecture section 4, synthesised and sized by
`conloop synth` (doc/synthesis.md) and made a transistor circuit by the one generator
(`src/conloop/loglpf.py`, `make netlist`): `cells/sky130/loglpf.spice` and `cells/sg13g2/loglpf.spice`,
generated and committed, each with its loads (`loglpf_loads.toml`, what the prediction will read, design
review R14) and the benches' include (`loglpf_bench.spice`: the supply budget and the op bench's probes).
The matched devices, their units and the MIM units are the synthesis's (`designs/loglpf.toml`); every
device outside the matched set is chosen by hand in `filters/loglpf_circuit.toml`, with its reason there
and below.

Status (2026-12-20): SKY130 is judged at schematic level by `signoff run signoff/loglpf_sky130.toml`
in CI; every binding row but the six cutoff rows and the peaking row is met on the schematic (the table
below). The cutoffs and the peaking miss because the synthesis's prediction does not yet know this
circuit's node loads and poles ("Findings"); that repair is the prediction issue's. SG13G2 has a first
circuit whose operating point is checked at tt ("SG13G2"). No layout yet.

## Ports and sign

Ports: `vdd`, `vss`, `ibias` (the one bias current, sunk into the block), `iin` (signal current, zero
mean, into a low-impedance node), `iout` (output current, zero mean, out of a node the bench holds at
mid-supply).

Sign (doc/design_review.rst, case 1): a positive current into `iin` gives a positive current out of
`iout`; the dc gain is H(0) = +1, not -1. An output state taken straight from an NMOS drain against a
PMOS replica of Iq inverts (it delivers Iq - I_out), so the output path restores the sign: Mout's
current is copied by the pmos mirror Pod/Pout to `iout`, against the nmos replica Nq of Iq.
The benches hold this:
- the ac bench prints the real part of the 20 Hz gain and fails the run when it is not positive
  (`re_20hz = 1.00142` at tt, `signoff run signoff/loglpf_sky130.toml`, 2026-12-20);
- the va bench (a later issue) will compare the sign of the Verilog-A model's 20 Hz gain with the
  transistors'.

## The circuit (SKY130)

The loops are folded (thesis, section 5.3; doc/synthesis.md, "From the prototype to the loops"). Every
device, as `devices()` in src/conloop/loglpf.py lists it:

| device | units | role |
|---|---|---|
| Min | 12 | loop B's input diode on the rail V_L, carries Iq + i_in; a low-voltage-cascode diode (Min_c) |
| Mout | 12 | the output state, gate on Y (C1), source on V_L; drain under Mout_c into Pod |
| MA, MoA | 8, 4 | loop A: MA (gate X) carries I_A = I_o I_x / I_out into PAd, MoA (gate Y) the servoed I_o |
| Mb1, MoB | 2, 4 | loop B: Mb1 (gate iin) carries I_b1 = I_o I_in / I_x into Pb1d, MoB (gate X) the servoed I_o |
| Mb2, MoC | 2, 4 | loop C: Mb2 (gate Y) sinks I_b2 = I_o I_out / I_x from X through Mb2_c, MoC (gate X) the servoed I_o |
| Nd, Np, Nq, N2o | 4, 4, 12, 8 | the nmos bias mirror on vss: ibias's reference, the feed of the pmos bias, the Iq replica at the output, the dc sink 2 I_o on Y |
| Pd, PoA, PoB, PoC, Pq | 2, 2, 2, 2, 6 | the pmos bias: I_o into each servo's bias device, Iq into the input |
| PAd/PAc, Pb1d/Pb1c, Pod/Pout | 4/4, 1/1, 6/6 | mirrors: I_A into Y, I_b1 into X, I_out to the port |
| C1, C2 | 73, 30 MIM units (20 um) | on Y and X, grounded |
| NsA, NsB, NsC; CsA, CsB, CsC | 1 each | each servo's sink and its 2 pF MIM (the servo's dominant pole) |
| Nrl, Nrs, Nrh | 8, 1, 1 | the rail: ibias's reference diode over Nd, the sense device (fed by Pr), the shunt |
| Ncd, Ncl | 2, 2 | vcn, the loop cascodes' gate: a cascode-unit diode over a long device standing on V_L (fed by Pn) |
| *_c, *_t | as their device | the nmos cascodes and the pmos self-cascodes' upper devices |
| Pr, Pn | 1, 1 pmos unit | the two branches the circuit adds to the loops' 18 I_o |

**The servos** (architecture, section 4.1). Each loop's pair shares a source S_A, S_B, S_C; the bias
device's drain (da, db, dc) drives the gate of a sink whose drain is that source, a flipped voltage
follower, and PoA, PoB, PoC feed the bias device I_o, which the servo forces it to carry. The sinks carry
the pairs' own currents, so the servos cost no supply current. The source node holds the big pair
devices' C_gs (about 6 pF on S_A), so the loop has two low poles; with no compensation the prototype's
servos broke into a relaxation oscillation at about 33 kHz, with 0.5 pF on each servo node the
oscillation grew, with 2 pF it settles (prototype transients, not committed runs; the committed step bench
shows the 2 pF servos settle in tens of us, "Step and power-up"). `ccomp_side_um = 31.6` makes that 2 pF
MIM.

**The rail V_L** is one node for Min and Mout (the state I_x's device would sit there too). It is a
flipped voltage follower: the sense device Nrs (fed I_o / 2 by Pr) has the gate of the ibias node, which
ibias lifts one V_GS of the reference Nrl above Nd's gate; Nrs runs at a density about 64 times Nrl's
(`nrs` W 0.5 L 4 against `nref` 8 x W 8 L 2), so V_L sits that much (less the body effect) under Nd's gate,
0.21 V at tt, 0.10 to 0.32 V over the corners (op bench, node_min_v). That level is a compromise between
the pmos side at ss_cold and the 3 kHz bias, where the pmos diodes' gates fall to 0.56 V and each loop
cascode needs V_L + dV + 4 U_T under it, and the servos' sinks at ff_hot, which need a little V_DS. Its
shunt Nrh takes the state devices' currents to vss. Its output resistance at ten times the cutoff sets
the input's feedthrough (architecture, section 4.1): the rolloff row's 44.6 to 47.0 dB (the table below)
shows it stays under the filter's own attenuation. The rail rings at about 200 kHz for 20 to 30 us after a
step (the step bench).

**Drains** (design review R2, R15). With the offset's budget spent on sigma, every +-1 device's drain is
matched to its partner's:
- the nmos loop devices' drains sit at V_L + dV under common-gate cascodes (Min_c, Mout_c, MA_c, Mb1_c,
  Mb2_c, one 16 x 2 um unit a loop unit) whose gate vcn is a cascode-unit diode over a long device (W 1,
  L 11 um) on V_L: a self-cascode, dV about 5 U_T (0.094 V at ff_cold to 0.162 V at ss_hot); the input
  diode Min is a low-voltage-cascode diode (its gate on the cascode's drain, the input node). MoB and MoC
  drain straight onto the servo nodes db and dc, which sit alike (the sinks carry equal currents at dc), so
  their drift cancels in the offset (MoB -1, MoC +1), as Mb1's and Mb2's cascoded drains cancel;
- the bias mirror's outputs Np, Nq, N2o sit under cascodes on the ibias node (`ncb` W 4 L 3, one for each
  I_o), denser than the reference, so their drains sit a little above V_L: Np's and Nq's match. Their gate
  is not vcn: vcn's feed comes from the pmos bias, which Np feeds, and cascodes on vcn would leave the
  block no way to start (a deadlock seen in the prototype's first operating point);
- every pmos unit is the lower half of a self-cascode: an upper device (`ptop` W 15 L 0.5) with the same
  gate on its drain, so its V_SD is U_T ln(1 + S_top / S_unit), 0.15 to 0.17 V at every corner and
  current, with no bias. A low-voltage cascode with a fixed gate was the first choice; its capacity is
  about exp(dV / n U_T) times the nominal current (n is 2.2 for this pfet at nA), and at power-up the
  filter latched with X at 20 mV: Pb1c's capped I_b1 met Mb2's current at a collapsed servo C. With the
  self-cascode the power-up settles at every corner (the power-up bench).

The op bench lists each +-1 device's V_DS beside its partner's (R15) and their sums with the offset's
signs: within 12 mV over the corners (the table below). For the same circuit with no cascodes and plain
pmos diodes, a sum by hand over the prototype's drain voltages at tt gave about 0.49 V for each polarity,
some 5 % of offset each at the kits' 11 and 10 %/V drain shifts (kits/sky130/*.toml [weak.dibl]).

**The output stage**: Pout copies Mout's current to `iout` against Nq's replica of Iq, so `iout` is zero
mean and H(0) = +1.

### Sizes outside the matched set

From `filters/loglpf_circuit.toml`; each chosen by runs of the op bench at the five corners (its margins
in the table below):

| key | W x L (um) | why |
|---|---|---|
| ncas | 16 x 2 | the loop cascodes: one a loop unit, same density; wider than the 8 x 2 first tried, so that dV stays over 4 U_T at ss_cold with V_L low enough |
| nlong | 1 x 11 | vcn's long device: dV = V_GS(long) - V_GS(cascode unit), about 5 U_T; W = 0.42 um at L = 20 um has no dc solution at ss (ngspice's gmin stepping fails at zero bias) |
| nref (x 8), nrs | 8 x 2, 0.5 x 4 | the rail's reference and sense: their density ratio sets V_L under Nd's gate |
| ncb | 4 x 3 | the bias mirror's cascodes: their sources a little above V_L |
| nshunt, nsink | 0.5 x 2, 0.42 x 10 | the rail's shunt; the servos' sinks, whose V_GS holds each bias device's V_DS over 4 U_T |
| ptop | 15 x 0.5 | the pmos self-cascodes' upper devices: V_SD of the pmos units 0.15 to 0.17 V |
| ccomp_side_um | 31.6 | the servos' 2 pF MIMs |

### The supply budget

`python -m conloop.loglpf budget sky130` (and `make netlist`) prints it line by line; at the 3 kHz bias and
85 C (I_o = 46.46 nA): the loops' 18 I_o are 0.8363 uA, Pr and Pn add 23.23 nA each, 0.8827 uA in all, 19
I_o. By hand: 36 matched pmos units and 2 added, each I_o / 2 (Pd has 2 units at I_o): 38 / 2 = 19 I_o,
19 x 46.46 nA = 0.8827 uA. The op bench measures 0.869 uA at ff_hot, -1.6 % (its idd_err_pct runs from
-1.5 to -2.0 % over the corners: Np's drain sits lower than Nd's, so every pmos copy is that much low);
`tests/test_loglpf.py::test_op_bench_supply_within_5pct_of_the_budget` holds it within 5 %. The
prediction file's idd figures (0.836 uA) are the synthesis's loops alone.

## Operating point at every corner (SKY130)

The op bench (benches/loglpf_op.sp) at the 1 kHz bias (the margins are over the 1 kHz and 3 kHz bias
points), run by hand with the committed files on 2026-12-20, and the same figures in `signoff run
signoff/loglpf_sky130.toml` that day:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| offset_pct | 0.215 | 0.217 | -0.258 | 0.463 | 0.190 |
| idd_ua / idd_3k_ua | 0.226 / 0.729 | 0.268 / 0.868 | 0.175 / 0.565 | 0.268 / 0.869 | 0.175 / 0.566 |
| vds_margin_v (least V_DS - 4 U_T, matched) | 0.026 | 0.039 | 0.018 | 0.031 | 0.014 |
| cascode_margin_v | 0.171 | 0.045 | 0.023 | 0.019 | 0.315 |
| servo_margin_v | 0.259 | 0.333 | 0.223 | 0.291 | 0.187 |
| node_min_v (V_L) | 0.206 | 0.118 | 0.324 | 0.103 | 0.309 |
| V_DS Min / Mout (R15) | 0.130 / 0.132 | 0.162 / 0.165 | 0.101 / 0.100 | 0.154 / 0.160 | 0.094 / 0.095 |
| vds_sum_n_mv / vds_sum_p_mv | 4.3 / 3.3 | 6.0 / 4.0 | -3.9 / -2.9 | 11.8 / 9.8 | 2.2 / 2.0 |

The tightest places: ff_cold's dV (0.094 V against 4 U_T = 0.080 V) and ff_hot's input-diode cascode
(V_GS(Min) - dV = 0.143 V against 0.124 V).

## The specification's rows on the schematic

`signoff run signoff/loglpf_sky130.toml`, 2026-12-20 (SIGNOFF OPEN: what fails stands on
signoff/pending): every row is also failed as "no layout yet", its /schematic item judged.

| row | limit | figure on the schematic | |
|---|---|---|---|
| fc_typ | 850 to 1150 Hz | 1448.5 Hz at tt | missed |
| fc_corners | 700 to 1300 Hz | 1248.6 to 1652.2 Hz | missed |
| fc_300_typ / fc_300_corners | 255 to 345 / 210 to 390 Hz | 394.8 Hz / 336.5 to 462.1 Hz | missed |
| fc_3k_typ / fc_3k_corners | 2550 to 3450 / 2100 to 3900 Hz | 4719.1 Hz / 4199.4 to 5221.0 Hz | missed |
| gain (40 samples, mean +-3 s) | -1.5 to 1.5 dB | -0.269 to 0.296 dB | met |
| gain_corners | -1.5 to 1.5 dB | -0.028 to 0.036 dB | met |
| peaking | at most 1 dB | 0.755 to 1.683 dB (ff_cold) | missed |
| rolloff | at least 34 dB | 44.6 to 47.0 dB | met |
| offset (40 samples, mean +-3 s) | -5 to 5 % | -3.34 to 3.64 % | met |
| offset_corners | -5 to 5 % | -0.258 to 0.463 % | met |
| thd | at most 1 % | 0.468 to 0.504 % | met |
| supply / supply_3k | at most 1 uA | 0.175 to 0.268 / 0.565 to 0.869 uA | met |
| va_tracking | at most 0.5 dB | no Verilog-A view yet | open |

`make demo` (2026-12-20) prints the same cutoffs beside the prediction: 394.8 Hz for 300 Hz (+31.6 %),
1448.5 Hz for 1000 Hz (+44.8 %), 4719.1 Hz for 3000 Hz (+57.3 %). The offset's 3 s of 3.64 % sits under
the synthesis's judged 4.99 % with its 1.35 margin; issue 14 holds the predicted sigma against the sampled.

## Attempts on the cutoff and peaking rows

Runs by hand on 2026-12-20 (the ac bench at the five corners, the committed cell with C1's MIM count
edited in a copy, the prediction's three bias currents scaled alike in a copy; nothing of it is committed,
and no row above is judged on it). They show where the prediction's repair must land; they are not the
design:

| attempt | C1 units | bias / prediction's | fc_hz at tt (corners) | fc_300_hz | fc_3k_hz | peak_db over the corners |
|---|---|---|---|---|---|---|
| 1 | 73 | 0.690 | 991.8 (850.8 to 1141.7) | 269.0 (229.1 to 316.5) | 3257.8 (2863.2 to 3634.3) | 0.64 to 1.44 (ff_cold) |
| 2 | 88 / 100 | 0.629 / 0.590 | 855.4 / 769.8 | 234.0 / 211.4 | 2788.1 / 2499.3 | 1.12 to 2.01 / 1.50 to 2.41 |
| 3 | 60 / 52 | 0.626 / 0.583 | 936.3 / 887.6 | 250.5 / 234.8 | 3125.0 / 3006.5 | 0.20 to 0.78 (ss_cold: no point) / 0.02 to 0.38 |
| 4 | 52 | 0.657 | 1006.2 (851.1 to 1183.0) | 266.2 (226.1 to 319.9) | 3398.2 (2951.6 to 3842.3) | 0.03 to 0.43 |

1. The bias alone: every cutoff row is met; the peaking is not (1.44 dB at ff_cold), since the poles
   that raise Q scale with the bias.
2. More C1 raises Q, as the loops' Q = sqrt(C1 / C2) / 2 says: the peaking grows (100 units: at ss_cold no
   operating point was found, the solver's weakness in "Findings").
3. Less C1 lowers it: at 52 units the peaking is 0.38 dB at ff_cold, and the cutoffs sit low.
4. C1 at 52 units with the bias re-centred: every ac row is met at every corner (THD 0.68 to 0.73 %),
   but the op bench's check fails at ff_hot: a cascode 2.1 mV under 4 U_T at the lower bias (the other
   four corners pass, offset -0.17 to 0.28 %).

So the circuit can meet the cutoff and peaking rows with C1 / C2 near 52 / 30 drawn units (Q set with the
gates, couplings and poles the synthesis leaves out) and about two thirds of the predicted bias, with its
cascode chain re-checked at that bias. Picking those numbers by hand from these runs would tune the design
to the bench; the prediction issue derives them (conloop:predict:cutoff) and the rows stay on
signoff/pending with their figures until then.

## Findings

- **The prediction misses the circuit's node loads and poles** (the cutoff and peaking rows; design review
  R14 named part of it). In the models' weak inversion two thirds of each gate's C_gg is C_gs (0.63 to
  0.65 for MA, MoB, MoC, Mout, MoA and Mb2 at tt: the op bench at tt with `print @m...[cgs]`, run by hand).
  The servos move each pair's source with its bias device's gate, so MoB's and MoC's C_gs (on X) and
  MoA's (on Y) are bootstrapped and load nothing, while MA's C_gs couples X to S_A, which follows Y, and
  Mb2's couples Y to S_C, which follows X: the capacitor nodes are a matrix, not two totals. The pmos
  mirrors (PAd/PAc, Pb1d/Pb1c, Pod/Pout) put poles near 6.7 f_c, the 2 pF servos theirs. In the prototype,
  a netlist with the mirrors' pmos scaled to a quarter of W and L (same density, a sixteenth of the
  capacitance) fell from 1541 to 1241 Hz and from 1.16 to 0.36 dB of peaking, which the capacitance
  matrix alone reproduced (1239 Hz, 0.36 dB) in a linearised model (prototype runs, not committed).
  The synthesis's node totals and H(s) must take all of this: the prediction issue.
- **A latch at power-up** with a fixed-gate low-voltage pmos cascode (above, "Drains"), and a relaxation
  oscillation of the uncompensated servos (above, "The servos"): both found by power-up transients of the
  prototype, both gone in the committed circuit (the power-up bench at every corner).
- **Hdl21 pitfall (e)**: sky130_hdl21's MIM writes its multiplier as `mf`, which the kit's subcircuit
  does not have; ngspice takes one unit and says nothing (a 73-unit C1 measured 0.812 pF). The generator
  writes the SKY130 MIM itself with `m` and `mult`; `tests/test_loglpf.py` holds the text and a simulation
  of C2 (24.36 pF, 30 units) beside the same line with `mf` (one unit).
- **ngspice and instance names**: ngspice reads names without case, so the synthesis's PoC and Poc were one
  device; the output copy is now Pout.
- **The operating point's solver**: with abstol 1e-14 Newton found no solution and ngspice's transient
  fallback returned a point that broke Kirchhoff's current law; gmin stepping found a point with X near
  vdd at the hot corners, which a power-up transient never reaches. The benches take reltol 1e-5, abstol
  1e-13 and no gmin stepping (source stepping finds the power-up's point), and feed ibias through a
  voltage source so that source stepping ramps it with the supply (a B-source of constants stayed at full
  value, and the thd bench at ss_cold fell to a false point). Each bench refuses a false point by its
  check. At ss_cold with the bias at 0.626 times the prediction's (attempt 3), source stepping failed and
  ngspice's transient fallback, 10 us by default, ended on a false point (V_L at 34 mV), which the checks
  refused. The benches now run that fallback for 10 ms (the power-up takes up to about 5 ms), which finds
  the dc point's nodes, and op once more when the supply then reads off its budget: after the fallback
  ngspice's source currents were the transient's (the supply read up to 38 times off, the nodes right).
  `tests/test_loglpf.py::test_op_bench_finds_the_point_where_source_stepping_fails` holds that case (it
  fails with the benches as they were). An unconditional second op was tried and dropped: from a true
  point it moved the nodes by about 40 uV and the offset at tt from 0.215 to 0.287 %, a point Newton
  accepts but not the one source stepping and the nodeset both reach (to 1e-9 V). SKY130's circuit file
  now gives the benches a nodeset (the op bench's nodes at tt): Newton then starts at the point and the op
  bench runs in about a seventh of the time (6.6 s and 0.9 s at tt, runs by hand), with the same op figures
  (the table above); the cutoffs moved by 0.02 % at most (`signoff run`, 2026-12-20, before and after).
- **A bias step disturbs the output**: ibias stepped by 1.25 pulls `iout` down by about 48 % of Iq for a
  millisecond (the replica Nq follows at once, the states at the filter's pace): retuning the cutoff
  while the filter runs is not glitch-free (the step bench).

## Benches

| bench | what | run by |
|---|---|---|
| benches/loglpf_ac.sp | cutoffs at the three bias points, gain, sign, peaking, rolloff | signoff |
| benches/loglpf_op.sp | offset, supply at two bias points, the operating-point check, the R15 list | signoff |
| benches/loglpf_thd.sp | THD at 100 Hz, output Iq / 2, two ways | signoff |
| benches/loglpf_step.sp, benches/loglpf_powerup.sp | the project's own: an input step, a bias step, a power-up | `make step` |

Each reads the prediction's bias (`predict/loglpf_<kit>.spice`, which `conloop synth` writes beside its
TOML) and scales it by T / 300.15 K at the corner's temperature. The op bench's check (a matched device or
an added one under 4 U_T, a node out of the supply, a servo at its limit, the supply 5 % off budget, at
either bias point) reads the generator's probes, so one deck serves both kits. The THD is computed from
the same 2048 samples over two whole periods by direct projections on the harmonics and by ngspice's fft;
the run fails when they differ by more than 1e-3 of the larger (they agree to 1.4e-4 at tt).
`tests/test_loglpf_benches.py` holds each check just past and just within its limit on stand-in cells
and probe files, the picks in both orders, the missing inputs, and the THD computation on a made
waveform with known harmonics (its hand case); `tests/test_loglpf.py` the generator's text, refusals,
loads and budget.

### Step and power-up

`make step` (`python -m conloop.stepbench`, 2026-12-20): the step bench at the 1 kHz bias, a step of
`iin` to 0.2 Iq at 0.2 ms and of ibias by 1.25 at 3 ms; the power-up bench ramps vdd and ibias from 0
in 100 us, every node from 0 V. It started with `uic` at first; once the benches' include carried
SKY130's nodeset, ngspice took those voltages as the nodes' start under `uic` (x at 0.62 V with the supply
at 0), and the cold corners had not settled by the run's 8 ms. The deck now starts from its dc point at
t = 0 (`tests/test_stepbench.py::test_powerup_starts_every_node_at_0_v_at_tt`).

![step and power-up](img/loglpf_step.png)

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_iin_us (output within 1 % of its step) | 1286 | 1421 | 1431 | 1184 | 1186 |
| overshoot_iin_pct (Butterworth: 4.3) | 15.69 | 13.13 | 16.12 | 15.38 | 19.95 |
| excursion of sa / vl after the input step, mV | 5.68 / 0.14 | 6.79 / 0.17 | 4.51 / 0.13 | 6.79 / 0.16 | 4.53 / 0.11 |
| servo_settle_us (sa, sb, sc, vl within 0.1 mV) | 1171 | 1281 | 1249 | 1106 | 1088 |
| settle_bias_us | 1436 | 1284 | 1598 | 1318 | 1355 |
| startup_us (output steady after power-up) | 4136 | 3592 | 5237 | 3495 | 4858 |
| startup_offset_pct | 0.215 | 0.217 | -0.258 | 0.463 | 0.190 |

The servos' sources follow the states (a few mV) and settle with the filter; their own transients last
tens of us; the rail rings for 20 to 30 us. The overshoot of 13 to 20 % is the high Q the peaking row
misses (`tests/test_stepbench.py::test_input_step_overshoot_is_near_a_butterworths` is a listed miss,
strict xfail). The power-up takes 3.5 to 5.2 ms: the pmos bias node, about 19 pF of pmos gates, falls
from vdd at I_o / 19 pF, about 0.5 V/ms at ss_cold, before the loops start (the power-up deck at ss_cold
with v(xdut.pd_g) written out, a run by hand on 2026-12-20: 1.58 V at 1 ms, 0.63 V at 3 ms, X and Y under
2 mV until then and at 0.88 V by 3.5 ms); it lands on the operating point at every corner (power-up
offset equal to the op bench's).

## SG13G2

`cells/sg13g2/loglpf.spice` comes from the same generator in its `lifted` style
(`filters/loglpf_circuit.toml` [sg13g2]); design review R11, R12 and R13 as far as this netlist goes:
- **R12, lifted diodes.** The nmos units' V_GS is about 0 at these densities, so a diode would sit in
  triode: Nd's and Min's gates are driven from their drains by thick-oxide followers (sg13_hv_nmos, W 30 L 1,
  about 0.37 V of V_GS at 1.26 nA), each loaded by a fixed sink copied from the V_M reference; their
  drains sit that much above their gates. The pmos diodes are plain (V_SG about 0.2 V at tt, over 4 U_T);
  at ff_hot (0.08 V) they will need lifts too.
- **R11, I_b2's path.** Mb2 cannot sink from X (its V_DS would be V_GS(MoC), about 0.01 V): it feeds a
  pmos diode Pb2d, whose copy Pb2c drives a dense nmos pair on vss (Nb2d, Nb2c, W 0.15 L 10), and Nb2c
  sinks I_b2 from X. N2o, which sinks 2 I_o from Y, stands likewise on a second rail V_M (about 0.14 V),
  with the bias mirror, so that its V_DS is Y - V_M.
- **R13, the supply.** The budget with every lift: 19.6 I_o, 0.884 uA at the 3 kHz bias and 85 C (the
  followers 0.1 I_o each, the I_b2 mirror I_o, four rail branches 0.1 I_o each).
- **The operating point at tt** (op bench, 2026-12-20): the check holds, offset_pct 1.317 %, idd 0.249 uA
  (+0.96 % on budget), least V_DS - 4 U_T 0.052 V, cascode margin 0.035 V, servo margin 0.068 V; THD at
  tt 0.65 %. SG13G2's benches need Newton's start (the circuit file's nodeset, from a power-up transient at
  tt): from none, source stepping found a point with the pmos bias off.

Not done on SG13G2, and why: its corners (a thick-oxide nmos of W 0.3 L 1 at 1 nA has 0.56 V of V_GS at
tt and 0.69 V at ss_cold, where the supply is 1.08 V), its drains (the +-1 devices' V_DS differ by up to 0.5 V, and SG13G2's
nmos drain shift is about 50 %/V: the offset at tt is 1.3 % by cancellation, not by design), the poles
of its followers against their currents, and its rows. At the 300 Hz or 3 kHz bias the ac bench finds
its supply 9 % off budget. All of it is the SG13G2 schematic issue's.

## What is not done, and why

- The cutoffs and peaking: the prediction's repair (node loads, the capacitance matrix, the mirrors',
  input's and servos' poles, the MIM ratio for a flat response) is the prediction issue's;
  `signoff/pending` lists each row with its figure.
- The layout, the extracted sign-off and the three faults: the SKY130 layout issue.
- The Verilog-A view (va_tracking), the noise and psrr benches (stretch rows): later issues.
- The op bench checks the block's forced currents in sum, through the supply against its budget; it
  probes no device current (device names do not survive extraction).
- Drain matching of the SKY130 bias mirror against Nd: Np's and Nq's drains sit under Nd's, so I_o is
  copied 1.5 to 2 % low (idd_err_pct); it moves the cutoff, which the prediction will carry.
