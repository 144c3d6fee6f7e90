# loglpf: the log-domain Butterworth low-pass as a circuit

The second-order log-domain Butterworth low-pass of architecture section 4, synthesised and sized by
`conloop synth` (doc/synthesis.md) and made a transistor circuit by the one generator
(`src/conloop/loglpf.py`, `make netlist`): `cells/sky130/loglpf.spice` and `cells/sg13g2/loglpf.spice`,
generated and committed, each with its loads (`loglpf_loads.toml`, what the prediction will read, design
review R14) and the benches' include (`loglpf_bench.spice`: the supply budget and the op bench's probes).
The matched devices, their units and the MIM units are the synthesis's (`designs/loglpf.toml`); every
device outside the matched set is chosen by hand in `filters/loglpf_circuit.toml`, with its reason there
and below.

Status (2026-12-21): SKY130 is judged at schematic level by `signoff run signoff/loglpf_sky130.toml`
in CI; every binding row but the six cutoff rows and the peaking row is met on the schematic (the table
below), and so are the project's own rows on the local loops (each servo's and the rail's phase and gain
margin at all three bias points, "The local loops") and on the roll-off at the 300 Hz and 3 kHz bias. The
cutoffs and the peaking miss because the synthesis's prediction does not yet know this circuit's node loads
and poles ("Findings"); that repair is the cutoff-model issue's. SG13G2 has a first circuit whose operating
point is checked at tt ("SG13G2"). No layout yet.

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
| NsA, NsB, NsC; CsA, CsB, CsC | 1 each | each servo's sink and its 2.5 pF MIM (the servo's dominant pole) |
| Nrl, Nrs, Nrh | 8, 1, 1 | the rail: ibias's reference diode over Nd, the sense device (fed by Pr), the shunt |
| Prz, Nrz, Crz | 1, 1, 1 | the rail's zero: a quarter-width pmos feed (I_o / 8 by its width), a small nmos diode whose 1 / g_m is the zero's resistor, a 55 fF MIM from the shunt's gate dl ("The rail's loop") |
| Ncd, Ncl | 2, 2 | vcn, the loop cascodes' gate: a cascode-unit diode over a long device standing on V_L (fed by Pn) |
| *_c, *_t | as their device | the nmos cascodes and the pmos self-cascodes' upper devices |
| Pr, Pn | 2, 1 pmos units | the two branches the circuit adds to the loops' 18 I_o (Pr with one self-cascode top for its two units) |

**The servos** (architecture, section 4.1). Each loop's pair shares a source S_A, S_B, S_C; the bias
device's drain (da, db, dc) drives the gate of a sink whose drain is that source, a flipped voltage
follower, and PoA, PoB, PoC feed the bias device I_o, which the servo forces it to carry. The sinks carry
the pairs' own currents, so the servos cost no supply current. The source node holds the big pair
devices' C_gs (about 6 pF on S_A), so the loop has two low poles; with no compensation the prototype's
servos broke into a relaxation oscillation at about 33 kHz, with 0.5 pF on each servo node the
oscillation grew, with 2 pF it settles (prototype transients, not committed runs). The loop-gain bench
gave the 2 pF servos 10.1 dB of gain margin at ff_cold, so they now have 2.5 pF (`ccomp_side_um = 35.3`):
at least 56.5 degrees and 12.0 dB at every corner and bias point ("The local loops").

**The rail V_L** is one node for Min and Mout (the state I_x's device would sit there too). It is a
flipped voltage follower: the sense device Nrs (fed I_o by Pr's two units) has the gate of the ibias node,
which ibias lifts one V_GS of the reference Nrl above Nd's gate; Nrs runs at a density about 64 times Nrl's
(`nrs` W 1 L 4 against `nref` 8 x W 8 L 2), so V_L sits that much (less the body effect) under Nd's gate,
0.20 V at tt, 0.09 to 0.32 V over the corners (op bench, node_min_v). That level is a compromise between
the pmos side at ss_cold and the 3 kHz bias, where the pmos diodes' gates fall to 0.56 V and each loop
cascode needs V_L + dV + 4 U_T under it, and the servos' sinks at ff_hot, which need a little V_DS. Its
shunt Nrh takes the state devices' currents to vss. Its output resistance at ten times the cutoff sets
the input's feedthrough (architecture, section 4.1): the rolloff rows' 41.2 to 45.4 dB at the three bias
points (the table below) show it stays under the filter's own attenuation. The rail's loop had 15 degrees
of phase margin and rang at about 270 kHz; a zero that tracks the bias now gives it 52.6 degrees or more
("The rail's loop").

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
| nref (x 8), nrs | 8 x 2, 1 x 4 | the rail's reference and sense: their density ratio sets V_L under Nd's gate (the sense at 1 x 4 um fed two pmos units, `rail_feed_units = 2`, is the 0.5 x 4 um fed one: the same density, twice the g_m) |
| ncb | 4 x 3 | the bias mirror's cascodes: their sources a little above V_L |
| nshunt, nsink | 0.42 x 0.5, 0.42 x 10 | the rail's shunt, small because its gate is most of the rail's high-impedance node dl (0.5 x 2 first); the servos' sinks, whose V_GS holds each bias device's V_DS over 4 U_T |
| nzero, zero_feed_frac, czero_side_um | 0.42 x 1, 0.25, 5.1 | the rail's zero: its diode, its feed (a quarter of a pmos unit's width at the unit's length), its MIM (55.1 fF) |
| ptop | 15 x 0.5 | the pmos self-cascodes' upper devices: V_SD of the pmos units 0.15 to 0.17 V |
| ccomp_side_um | 35.3 | the servos' 2.5 pF MIMs (31.6 um, 2 pF, first) |

### The supply budget

`python -m conloop.loglpf budget sky130` (and `make netlist`) prints it line by line; at the 3 kHz bias and
85 C (I_o = 46.46 nA): the loops' 18 I_o are 0.8363 uA, Pr adds 46.46 nA (two units), Pn 23.23 nA and Prz
5.81 nA, 0.9118 uA in all, 19.625 I_o. By hand: 36 matched pmos units and 3 added, each I_o / 2 (Pd has 2
units at I_o), and a quarter unit: 39.25 / 2 = 19.625 I_o, 19.625 x 46.46 nA = 0.9118 uA. The op bench
measures 0.898 uA at ff_hot, -1.8 % (its idd_err_pct runs from -1.3 to -1.9 % over the corners: Np's drain
sits lower than Nd's, so every pmos copy is that much low; `signoff run signoff/loglpf_sky130.toml`,
2026-12-21); `tests/test_loglpf.py::test_op_bench_supply_within_5pct_of_the_budget` holds it within 5 %.
Prz, with no self-cascode top and 1.3 V across it, draws I_o / 6.4 rather than its width's I_o / 8 (its
drain-induced shift; op runs by hand at the five corners, 2026-12-21): 0.16 % of the supply. The rail's zero
and the second unit of Pr cost 0.625 I_o, 29 nA at the 3 kHz bias and 85 C (the circuit of 2026-12-20 drew
0.869 uA at ff_hot). The prediction file's idd figures (0.836 uA) are the synthesis's loops alone.

## Operating point at every corner (SKY130)

The op bench (benches/loglpf_op.sp) at the 1 kHz bias (the margins are over the 1 kHz and 3 kHz bias
points), `signoff run signoff/loglpf_sky130.toml`, 2026-12-21:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| offset_pct | 0.221 | 0.219 | -0.255 | 0.470 | 0.202 |
| idd_ua / idd_3k_ua | 0.234 / 0.754 | 0.277 / 0.897 | 0.181 / 0.584 | 0.277 / 0.898 | 0.181 / 0.586 |
| vds_margin_v (least V_DS - 4 U_T, matched) | 0.026 | 0.039 | 0.018 | 0.031 | 0.014 |
| cascode_margin_v | 0.169 | 0.043 | 0.025 | 0.016 | 0.313 |
| servo_margin_v | 0.267 | 0.337 | 0.226 | 0.295 | 0.197 |
| node_min_v (V_L) | 0.199 | 0.114 | 0.321 | 0.092 | 0.299 |
| V_DS Min / Mout (R15) | 0.130 / 0.132 | 0.162 / 0.165 | 0.101 / 0.100 | 0.154 / 0.160 | 0.094 / 0.095 |
| vds_sum_n_mv / vds_sum_p_mv | 4.4 / 3.4 | 6.1 / 4.1 | -3.9 / -2.9 | 12.0 / 9.9 | 2.3 / 2.2 |

The tightest places: ff_cold's dV (0.094 V against 4 U_T = 0.080 V) and ff_hot's least held device, at
0.140 V against 4 U_T = 0.123 V (a margin of 0.016 V; on 2026-12-20 it was 0.019 V, the input diode's
cascode Min_c, V_GS(Min) - dV; which device is least now is not printed by the bench). V_L at ff_hot sits
11 mV lower than on 2026-12-20 (0.092 V against 0.103 V) since the rail's changes.

## The local loops (SKY130)

Each servo and the rail is a feedback loop at nA (architecture, section 4.1, "Local loops are judged, not
assumed"; design review R16, R17). The loop-gain bench judges each one at every corner and at the 300 Hz,
1 kHz and 3 kHz bias, by the project's own rows of signoff/loglpf_sky130.toml: phase margin at least 45
degrees and gain margin at least 10 dB (`loop_pm_*`, `loop_gm_*`).

### The loop-gain bench

`benches/loglpf_loop.sp`, run by `python -m conloop.loopgain cells/sky130/loglpf_loops.toml` as signoff's
`command` bench `loop`. The generator writes each loop's breaking device, the gate that closes it (a
servo's sink NsA, NsB, NsC; the rail's shunt Nrh; SG13G2's second rail's shunt Nrhm besides), with its drain,
gate and source nets (`cells/<kit>/loglpf_loops.toml`, from the device list); the bench finds that device
in the netlist signoff hands it by those nets (instance names do not survive extraction), copies the
netlist with the gate moved onto a net of its own and a probe between (a 0 V source in series, a 0 A source
into the driving node), and runs, at each bias point, two ac runs a loop from 0.01 Hz to 100 MHz, 40 points
a decade. The signed-off cell is never changed. The loop gain is Middlebrook's double injection,
T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v = -v_x / v_y from the voltage injection and T_i = 1 / i_f - 1
from the current injection (i_f the injected current's share that flows on into the gate side), which keeps
the loading at the break: for a driver of gain -A and output impedance Z_o into a load Z_i it gives
A Z_i / (Z_i + Z_o) exactly (src/conloop/loopgain.py). It prints each loop's crossover, phase margin and gain
margin at each bias point, and the least of each over the loops (`pm_<bias>_deg`, `gm_<bias>_db`). The
phase is referred to the highest crossing of |T| = 1, where it is put in (-360, 0] degrees: the old servo B
at ff_cold and the 3 kHz bias has 134 dB of loop gain at 0.01 Hz and an open-loop pole at about 10 mHz in the
right half plane (its phase -180 degrees at 1e-6 Hz, rising to -90 by 1 Hz; a run by hand with f_start =
1e-6 Hz, 2026-12-21), which a reference at the sweep's start read as a positive loop; the closed loop is
stable (one open-loop pole in the right half plane, one counterclockwise encirclement of -1), and its
margins at the crossover are the usual ones.

The hand case (tests/test_loopgain.py, on a stand-in cell of ideal elements, tests/fixtures/loglpf_fake/
loglpf_fake_loop.spice, broken by the bench like the real one): T = A0 / ((1 + s / w1)(1 + s / w2)(1 + s / w3))
with f1 = 1 Hz, f2 = 10 kHz, f3 = 100 kHz and A0 chosen so that |T| = 1 at 10 kHz,
A0 = sqrt(1 + 1e8) sqrt(2) sqrt(1.01) = 14212.67. At 10 kHz the phase is -atan(1e4) - atan(1) - atan(0.1) =
-89.9943 - 45 - 5.7106 = -140.705 degrees, so PM = 39.295 degrees. The phase reaches -180 degrees where
atan(f / 1e4) + atan(f / 1e5) is 90 degrees less the first pole's 0.002, so (f / 1e4)(f / 1e5) = 1 and
f = 31.62 kHz (31.6245 kHz by bisection); there |T| = 14212.67 / (31624 sqrt(1 + 10) sqrt(1.1)) = 0.1292,
GM = 17.775 dB. The bench reads 39.2951 degrees and 17.775 dB, crossover 10.000 kHz, at all three bias
points. The tolerances (0.3 degrees, 0.2 dB) catch the slips: T doubled reads 24.4 degrees, T of the wrong
sign a margin 180 degrees off, the current injection's sign swapped -89 degrees, and T_v alone (the loading
at the break dropped) 11.3 dB of gain margin. The same file holds the picks (the least loop in both orders,
each bias point's figures against a loop whose gain follows the bias), the reading of the tables and the
loops file (garbled inputs refused), and the probe's placement on both kits' netlists and on a netlist
written one instance a line as signoff writes it.

The second way (tests/test_loopgain_step.py): the same probed copy of the cell, the probe's 0 V source
stepped by 1 mV, so that each loop answers as its closed loop, -T / (1 + T) of the step at the driving
node; a two-pole loop's closed loop is of second order, its overshoot gives its damping zeta and
PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (zeta = 0.5: 16.3 % and 51.8 degrees). At tt and
the 1 kHz bias (the test, and runs by hand at ff_cold and ss_cold, 2026-12-21):

| loop | bench PM, tt / ff_cold / ss_cold | step overshoot and its PM, tt / ff_cold / ss_cold |
|---|---|---|
| rail | 55.6 / 54.3 / 57.8 | 17.0 % 51.1 / 19.2 % 48.9 / 14.8 % 53.4 |
| servo_a | 62.6 / 58.2 / 65.5 | 6.3 % 63.0 / 9.8 % 58.9 / 6.5 % 62.8 |
| servo_b | 60.6 / 56.8 / 64.0 | 5.7 % 63.7 / 9.3 % 59.4 / 3.0 % 67.3 |
| servo_c | 60.5 / 56.5 / 63.9 | 4.8 % 64.9 / 8.6 % 60.2 / 1.9 % 69.1 |

The servos (two-pole loops: the MIM on the bias device's drain, then the pair's source) agree within 0.4 to
5.2 degrees; the rail's step reads 4.4 to 5.4 degrees less than the bench, as its zero adds overshoot to
the closed loop that the two-pole relation reads as lost margin. The test steps the rail and servo B (A and
C are of its kind) and holds each within 6 degrees of the bench at tt; T doubled moves servo B's margin by
more than that.

### The rail's loop

The rail is a flipped voltage follower: the sense device Nrs, a common gate from V_L, drives the shunt's
gate dl, and the shunt Nrh sinks the state devices' currents from V_L. Its loop has two poles well under
its crossover: V_L's, about 12 pF (Min's and Mout's C_gs) against the state devices' source conductance,
near 16 kHz, and dl's, a few fF against the sense device's output resistance, near 30 kHz (at tt and the
1 kHz bias; op points and loop runs by hand, 2026-12-21); above both, T is the product of two integrators,
g_m(Nrh) / (s C_VL) and g_m(Nrs) / (s C_dl), crossing over at 282 kHz with 15 degrees of phase margin. The
loop gain at ten times the cutoff sets the input's feedthrough (architecture, section 4.1), and a run by
hand shows what part of it counts: the closed rail's output impedance is Z_VL / (1 + T), and where T is
large that is 1 / (g_m(Nrh) A_dl), A_dl the gain from V_L to dl, whatever C_VL is (30 pF more on V_L
lowered T at 10 f_c by 6 dB and left the roll-off at 46.2 dB). With V_L held by an ideal 1 F the output
still reads -51.9 dB at 10 f_c: a second path of about -52 dB beside the rail's.

So the phase has to come from a lead in the dl stage that leaves its gain at 10 f_c nearly whole. What was
tried (runs by hand at tt and the 1 kHz bias unless named, the committed cell of 2026-12-20 edited in
copies, 2026-12-21; none committed):

| change | rail PM | roll-off at 10 f_c | why not |
|---|---|---|---|
| none (the circuit of 2026-12-20) | 15.0 | 46.3 dB | |
| 30 pF more on V_L | 11 | 46.2 dB | both poles stay under the crossover |
| a longer sense device (L 8, L 16 um) | 9, -12 | 46.5 dB | dl's pole falls further |
| the shunt at 0.42 x 0.5 um (from 0.5 x 2) | 13 | 47.3 dB | crossover rises with dl's smaller C; kept |
| 20 fF and a fixed 40 MOhm from dl to vss | 42 (38 at the 3 kHz bias) | 42.7 dB | the zero stays put as the crossover moves with the bias |
| 50 fF from V_L into Pr's self-cascode top (feedforward) | 27 | 46.3 dB | the lead is at most 1 + g_m(top) / g_m(Nrs), about 2 |
| 30 fF from dl to an nmos on nb at V_DS = 0 (R about U_T / I_o), the shunt small | 34 (ss_cold) to 59 (ff_hot) | 41.1 to 42.7 dB (ss_cold, ff_hot) | the narrow device's V_T against Nd's units moves its resistance from 38 to 144 MOhm over the corners |
| 55 fF from dl to a small diode fed I_o / 8, with Pr at two units and the shunt small (chosen; the committed cell, `signoff run`, 2026-12-21) | 52.6 to 60.9 over the corners and bias points | 41.2 to 45.4 dB over the corners and bias points | |

The chosen zero (`czero_side_um`, `nzero`, `zero_feed_frac` in filters/loglpf_circuit.toml): a MIM Crz
from dl to a node rz, which a small nmos diode Nrz holds at 1 / g_m = n U_T / I_z, fed I_z by Prz, a pmos of
a quarter of a unit's width at the unit's length on the pmos bias. I_z follows I_o at every corner (Prz is
of the unit's geometry but its width), and under a PTAT bias U_T / I_z is constant over temperature, so
the zero moves with the rail's crossover, whose transconductances are I / (n U_T) too. By hand at tt and
the 1 kHz bias: I_z = 1.88 nA (I_o / 6.4: Prz has no self-cascode top and 1.3 V across it), n = 1.60 for this
small diode (from its g_m in the op run), R_z = 1.60 x 25.87 mV / 1.88 nA = 22.0 MOhm, Crz = 2.00 x 26.01 +
0.151 x 2 x 10.2 = 55.1 fF (kits/sky130/caps.toml [mim]), f_z = 1 / (2 pi R_z C) = 131 kHz against the
crossover's 272 kHz, and the pole of R_z with dl's own few fF above 1 MHz. Over the corners R_z is 20.5 to
23.5 MOhm and f_z 123 to 141 kHz (op runs by hand, 2026-12-21). Crz's top plate is on dl, its bottom plate
(with the plate's parasitic to the substrate, which the layout adds) on rz. The rail's feed Pr has two
units (the sense device Nrs twice as wide, the same density, so V_L stays) and one self-cascode top for
both: Pr's second unit doubles g_m(Nrs) and with it the dl stage's gain at 10 f_c, which the zero's
capacitor divides; a top a unit would have doubled the top's drain on dl (6 degrees less at tt, run by hand).

Cost: Crz 26 um2 of MIM, Prz 126 um2 and Pr's second unit 505 um2 of pmos gate, Nrz 0.4 um2; 0.625 I_o of
supply (29 nA at the 3 kHz bias and 85 C: "The supply budget"); the roll-off at the 1 kHz bias from 44.6
to 47.0 dB down to 42.2 to 45.1 dB over the corners (the zero's 55 fF on dl at 10 f_c), with 8 dB left over
the row at the worst corner and bias point (41.2 dB, ss_cold, 3 kHz).

### The servos' loops

Each servo is a flipped voltage follower too: the bias device MoA, MoB or MoC (a common gate from the pair's
source) drives its sink's gate, whose MIM Cs is the dominant pole, and the pair's source (a few pF of the
pair's C_gs) the second. With 2 pF the bench gave servos B and C 10.1 and 10.3 dB of gain margin and 50.0
and 49.7 degrees at ff_cold and the 1 kHz bias (least of all corners and bias points; the 300 Hz bias is not
the worst: 54.2 degrees and 11.4 dB there). 2.5 pF lowers their crossover by a fifth: at least 56.5 degrees
and 12.0 dB. Servo A's phase still dips toward -160 degrees near the filter's cutoff, where its gain is
25 to 30 dB (-157 to -171 degrees over tt and ff_cold at the three bias points, the least at ff_cold and the
3 kHz bias; the bench's tables of 2026-12-21 read by hand): the pair's source follows Y, and the filter's
resonance adds its phase to the loop. That is no crossing and no margin; the bench would read a crossing
there, with |T| over 1, as a negative gain margin. A lead in series with Cs (a diode's 1 / g_m, as on the rail) was tried and sends the
crossover past the pair's source pole (about 250 kHz, unstable: runs by hand, 2026-12-21). Cost: 740 um2 of
MIM (three 35.3 um squares for three 31.6 um ones), and the filter: cutoffs 0.3 to 1.3 % higher and up to
0.09 dB more peaking over the corners, most of it the servos' (runs by hand at tt: the rail's changes alone
moved the cutoff by -0.3 %, the 2.5 pF by +1.0 %); the cutoff-model issue takes the servos' closed loops into
its model.

Least margin over the five corners, each loop at each bias point (the loop bench, `signoff run
signoff/loglpf_sky130.toml`, 2026-12-21, and, for the circuit of 2026-12-20, the same bench on its cell in a
worktree of f823284 with the bench added, `signoff sim signoff/loglpf_sky130.toml loop --schematic`,
2026-12-21): crossover range, least phase margin, least gain margin.

| loop | bias | 2026-12-20 circuit: fx kHz / PM deg / GM dB | now: fx kHz / PM deg / GM dB |
|---|---|---|---|
| rail | 300 Hz | 84 to 96 / 15.4 / 19.6 | 84 to 92 / 55.9 / 29.1 |
| rail | 1 kHz | 255 to 282 / 15.0 / 18.9 | 244 to 277 / 54.3 / 29.0 |
| rail | 3 kHz | 647 to 729 / 15.3 / 19.1 | 634 to 755 / 52.6 / 29.3 |
| servo A | 300 Hz / 1 kHz / 3 kHz | 3.3 to 37.6 / 54.3, 51.7, 54.8 / 11.7, 10.9, 11.7 | 2.3 to 30.4 / 60.5, 58.2, 60.9 / 13.5, 12.7, 13.5 |
| servo B | 300 Hz / 1 kHz / 3 kHz | 3.8 to 43.7 / 54.4, 50.0, 50.6 / 11.4, 10.1, 10.2 | 2.9 to 35.7 / 60.6, 56.8, 57.4 / 13.2, 12.0, 12.1 |
| servo C | 300 Hz / 1 kHz / 3 kHz | 3.9 to 43.7 / 54.2, 49.7, 50.2 / 11.5, 10.3, 10.4 | 3.0 to 36.0 / 60.5, 56.5, 57.0 / 13.4, 12.1, 12.2 |

The worst corner is ff_cold for every least above but the rail's gain margin now (tt).

## The specification's rows on the schematic

`signoff run signoff/loglpf_sky130.toml`, 2026-12-21 (SIGNOFF OPEN: what fails stands on
signoff/pending): every row is also failed as "no layout yet", its /schematic item judged. The last eight
rows are the project's own (signoff/loglpf_sky130.toml), judged beside the specification's.

| row | limit | figure on the schematic | |
|---|---|---|---|
| fc_typ | 850 to 1150 Hz | 1458.2 Hz at tt | missed |
| fc_corners | 700 to 1300 Hz | 1264.4 to 1657.7 Hz | missed |
| fc_300_typ / fc_300_corners | 255 to 345 / 210 to 390 Hz | 397.3 Hz / 341.1 to 463.5 Hz | missed |
| fc_3k_typ / fc_3k_corners | 2550 to 3450 / 2100 to 3900 Hz | 4755.1 Hz / 4238.1 to 5287.9 Hz | missed |
| gain (40 samples, mean +-3 s) | -1.5 to 1.5 dB | -0.272 to 0.300 dB | met |
| gain_corners | -1.5 to 1.5 dB | -0.028 to 0.033 dB | met |
| peaking | at most 1 dB | 0.814 to 1.770 dB (ff_cold) | missed |
| rolloff | at least 34 dB | 42.2 to 45.1 dB | met |
| offset (40 samples, mean +-3 s) | -5 to 5 % | -3.37 to 3.69 % | met |
| offset_corners | -5 to 5 % | -0.255 to 0.470 % | met |
| thd | at most 1 % | 0.472 to 0.508 % | met |
| supply / supply_3k | at most 1 uA | 0.181 to 0.277 / 0.584 to 0.898 uA | met |
| va_tracking | at most 0.5 dB | no Verilog-A view yet | open |
| loop_pm_300 / _1k / _3k | at least 45 deg | 55.9 to 60.9 / 54.3 to 57.8 / 52.6 to 57.2 deg (ff_cold) | met |
| loop_gm_300 / _1k / _3k | at least 10 dB | 13.2 to 17.7 / 12.0 to 14.9 / 12.1 to 15.5 dB (ff_cold) | met |
| rolloff_300 / rolloff_3k | at least 34 dB | 42.8 to 45.4 / 41.2 to 44.5 dB (ss_cold) | met |

Against the circuit of 2026-12-20 (the same run that day): the cutoffs rose 0.3 to 1.3 % and the peaking
by up to 0.09 dB (mostly the servos' 2.5 pF: their closed loops sit lower, nearer the filter's band), the roll-off
at the 1 kHz bias fell from 44.6 to 47.0 dB to 42.2 to 45.1 dB (the rail's zero, "The rail's loop"), and
the supply at the 3 kHz bias rose from 0.869 to 0.898 uA.

`make demo` (2026-12-21) prints the same cutoffs beside the prediction: 397.3 Hz for 300 Hz (+32.4 %),
1458.2 Hz for 1000 Hz (+45.8 %), 4755.1 Hz for 3000 Hz (+58.5 %). The offset's 3 s of 3.69 % sits under
the synthesis's judged 4.99 % with its 1.35 margin; the offset-prediction issue holds the predicted sigma
against the sampled.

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
| benches/loglpf_ac.sp | cutoffs and roll-off at the three bias points, gain, sign, peaking | signoff |
| benches/loglpf_op.sp | offset, supply at two bias points, the operating-point check, the R15 list | signoff |
| benches/loglpf_thd.sp | THD at 100 Hz, output Iq / 2, two ways | signoff |
| benches/loglpf_loop.sp | each local loop's crossover, phase and gain margin at the three bias points (the project's rows) | signoff (`python -m conloop.loopgain`) |
| benches/loglpf_step.sp, benches/loglpf_powerup.sp | the project's own: an input step, a bias step, a power-up | `make step` |
| benches/loglpf_supply.sp | the project's own: the supply's coupling to iout, 10 kHz to 1 MHz, per 10 mV of ripple | `make step` |

Each reads the prediction's bias (`predict/loglpf_<kit>.spice`, which `conloop synth` writes beside its
TOML) and scales it by T / 300.15 K at the corner's temperature. The op bench's check (a matched device or
an added one under 4 U_T, a node out of the supply, a servo at its limit, the supply 5 % off budget, at
either bias point) reads the generator's probes, so one deck serves both kits. The THD is computed from
the same 2048 samples over two whole periods by direct projections on the harmonics and by ngspice's fft;
the run fails when they differ by more than 1e-3 of the larger (they agree to 1.4e-4 at tt).
`tests/test_loglpf_benches.py` holds each check just past and just within its limit on stand-in cells
and probe files, the picks in both orders, the missing inputs, and the THD computation on a made
waveform with known harmonics (its hand case), and the roll-off at each bias point on a stand-in whose
cutoff follows the bias; `tests/test_loglpf.py` the generator's text, refusals, loads, budget and loops
file; `tests/test_loopgain.py` and `tests/test_loopgain_step.py` the loop-gain bench ("The loop-gain
bench"); `tests/test_supplybench.py` the supply bench on a stand-in cell with a hand case.

### Step and power-up

`make step` (`python -m conloop.stepbench`): the step bench at the 1 kHz bias, a step of `iin` to 0.2 Iq
at 0.2 ms and of ibias by 1.25 at 3 ms; the power-up bench ramps vdd and ibias from 0 in 100 us, every node
from 0 V; the supply bench (below). The power-up deck started with `uic` at first; once the benches'
include carried SKY130's nodeset, ngspice took those voltages as the nodes' start under `uic` (x at 0.62 V
with the supply at 0), and the cold corners had not settled by the run's 8 ms. The deck now starts from its
dc point at t = 0 (`tests/test_stepbench.py::test_powerup_starts_every_node_at_0_v_at_tt`).

![step and power-up](img/loglpf_step.png)

The committed cell (`python -m conloop.stepbench --runs build/after/runs`, 2026-12-21, which drew the
picture), and in brackets the circuit of 2026-12-20 where a figure moved (`python -m conloop.stepbench
--no-picture --runs build/before/runs --cells` with f823284's cell, prediction and include taken out by
`git show`, 2026-12-21; its step and power-up figures are those of this table on 2026-12-20):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_iin_us (output within 1 % of its step) | 1286 | 1419 | 1429 | 1179 | 1428 (1186) |
| overshoot_iin_pct (Butterworth: 4.3) | 16.28 (15.69) | 13.69 (13.13) | 16.89 (16.12) | 15.91 (15.38) | 20.63 (19.95) |
| excursion of sa / vl after the input step, mV | 5.64 / 0.15 | 6.74 / 0.18 | 4.47 / 0.14 | 6.75 / 0.16 | 4.49 / 0.13 |
| ring_crossings_iin / _bias (the rail's crossings of its final value) | 1 / 1 (3 / 3) | 1 / 1 (3 / 3) | 1 / 0 (1 / 1) | 0 / 1 (3 / 3) | 0 / 1 (3 / 3) |
| excursion of vl after the bias step, mV | 7.46 (7.33) | 9.02 (8.88) | 5.53 (5.38) | 9.06 (8.97) | 5.60 (5.39) |
| servo_settle_us (sa, sb, sc, vl within 0.1 mV) | 1179 | 1298 | 1267 | 1107 | 1093 |
| settle_bias_us | 1445 | 1536 (1284) | 1606 | 1322 | 1361 |
| startup_us (output steady after power-up) | 4290 | 3709 | 5418 | 3726 | 5002 |
| startup_offset_pct | 0.221 | 0.219 | -0.220 | 0.470 | 0.202 |

The rail's ringing after the steps is gone: its crossings of its final value fall from 3 to 0 or 1 (1 at
ss_cold, where it rang least, before and after). On the circuit of 2026-12-20 the rail itself settled to
0.1 mV within 1.7 to 4.5 us of the input step and 420 to 485 us of the bias step (from that run's
waveforms, computed by hand); servo_settle_us is set by the servos' sources following the states over
about a millisecond, not by the rail. The overshoot of 14 to 21 % is the high Q the peaking row misses
(`tests/test_stepbench.py::test_input_step_overshoot_is_near_a_butterworths` is a listed miss, strict
xfail); this issue's changes added 0.5 to 0.8 points of it (not run apart: the cutoff runs by hand put most
of the filter's change on the servos' 2.5 pF). The power-up takes 3.7 to 5.4 ms: the pmos bias
node, about 19 pF of pmos gates, falls from vdd at I_o / 19 pF, about 0.5 V/ms at ss_cold, before the loops
start (the power-up deck at ss_cold with v(xdut.pd_g) written out, a run by hand on 2026-12-20: 1.58 V at
1 ms, 0.63 V at 3 ms, X and Y under 2 mV until then and at 0.88 V by 3.5 ms). It lands on the op bench's
offset at four corners; at ss_cold it ends at -0.220 % against the op bench's -0.255 %, its tail still
(0.5 uV peak-to-peak): 0.035 % of Iq, inside the 1e-3 of Iq at which Newton accepts a point ("Findings",
the operating point's solver).

### The supply's coupling

`benches/loglpf_supply.sp` (the project's own, run by `make step`): 10 mV of ac on vdd, no input, iout held
at mid-supply; |i(iout)| in % of Iq per 10 mV of ripple from 10 kHz to 1 MHz at the 1 kHz bias, the figures
recomputed by conloop.stepbench from the sweep. The same two runs as the table above:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| coupling at 100 kHz, % (2026-12-20 circuit) | 0.410 (0.375) | 0.382 (0.336) | 0.473 (0.468) | 0.339 (0.301) | 0.445 (0.438) |
| coupling at 280 kHz, % (2026-12-20 circuit) | 1.70 (2.96) | 1.56 (2.01) | 2.02 (1.94) | 1.39 (2.32) | 1.86 (3.13) |
| the rail's resonance, % at kHz (2026-12-20 circuit) | none (2.99 at 275) | none (2.49 at 254) | none (3.23 at 245) | none (2.35 at 272) | none (3.22 at 272) |
| greatest over the sweep, % (at 1 MHz) | 6.46 (6.60) | 5.89 (6.00) | 9.14 (9.26) | 4.95 (5.09) | 7.77 (7.93) |

The resonance is the greatest local maximum of the sweep; the rail's, at 245 to 275 kHz, is gone (the
sweep's only local maxima now are 0.35 % at 27 kHz at ss_cold and 0.29 % at 34 kHz at ff_cold, from
elsewhere). At 280 kHz the coupling halves at four corners; at ss_cold it stays at 2.0 %, which is there
the path below. Past the old resonance the coupling rises at 20 dB a decade on both circuits (740 % at
100 MHz at tt on the circuit of 2026-12-20, a sweep by hand): about 43 fF from vdd to iout, most of it
Pout_t's drain junction to its n-well (35.4 fF at tt, read at the operating point by hand), the output
stage's and not the rail's, so the greatest value lies at the sweep's end at every corner. A transient
with a 1 mV sine on vdd at tt (by hand, 2026-12-21, the circuit of 2026-12-20) gave 0.375 % at 100 kHz and
2.961 % per 10 mV at 280 kHz against the ac's 0.375 and 2.958 %; with 10 mV the old resonance compressed to
2.887 %.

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
its supply 9 % off budget. Its local loops: the loop-gain bench breaks its five (servos A, B, C, the rails
V_L and V_M: `cells/sg13g2/loglpf_loops.toml`) and refuses the cell at tt, for the supply 9.3 % off budget
at the 300 Hz bias, and, with that check widened in a run by hand, because the two rails' phase never
passes -180 degrees up to 100 MHz (least -174 to -178 degrees between 4 and 75 MHz, rising after: the gain
margin undecided); in that run the rails had about 58 to 69 degrees of phase margin and the servos about 84
(`tests/test_loopgain.py::test_bench_on_the_sg13g2_cell_at_tt`, a listed miss, strict xfail). All of it is
the SG13G2 schematic issue's.

## What is not done, and why

- The cutoffs and peaking: the prediction's repair (node loads, the capacitance matrix, the mirrors',
  input's and servos' poles, the MIM ratio for a flat response) is the cutoff-model issue's;
  `signoff/pending` lists each row with its figure. Its new bias (about two thirds of today's) will move
  every loop's crossover with it: the loop rows are judged again there.
- The 300 Hz bias's operating point and power-up (design review R18, R20): the operating-range issue. The
  loop and roll-off rows already run at the 300 Hz bias; the op check and the power-up do not yet.
- The loop-gain bench after extraction: it finds each loop's device by its drain, gate and source nets, so
  the layout must label dl, vl, da, db, dc, sa, sb, sc (or the bench fails, naming the device it could not
  find); the wiring on dl adds to its few fF and takes from the rail's loop gain at 10 f_c.
- The layout, the extracted sign-off and the three faults: the SKY130 layout issue.
- The Verilog-A view (va_tracking), the noise and psrr benches (stretch rows): later issues.
- The op bench checks the block's forced currents in sum, through the supply against its budget; it
  probes no device current (device names do not survive extraction).
- Drain matching of the SKY130 bias mirror against Nd: Np's and Nq's drains sit under Nd's, so I_o is
  copied 1.5 to 2 % low (idd_err_pct); it moves the cutoff, which the prediction will carry.
