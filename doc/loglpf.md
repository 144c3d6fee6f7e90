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

The input's amplitude must stay within 0.9 Iq of the bias in use: the synthesis sizes the loops for it
(filters/loglpf.toml [signal]; the class-A bound is 0.97 Iq, doc/synthesis.md, "The class-A bound"). A
positive input far past that range, held, can leave the block at -40 C and 1.98 V in a second stable
state, with X far above its point and the supply current over 1 uA, from which it does not return by
itself ("Findings", "A second stable state"). A power-up from a dead supply does not reach that state.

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
| Nrl | 8 | the bias cascodes' gate: a diode on the ibias node over Nd |
| Nvr1, Nvr2, Nrs, Nrh | 1, 1, 1, 1 | the rail: its reference, a dense diode on vss of two devices in series (fed by Pv); the sense device, a low-threshold nfet (fed by Pr); the shunt ("The input diode's headroom") |
| Prz, Nrz, Crz | 1, 1, 1 | the rail's zero: a quarter-width pmos feed (I_o / 8 by its width), a small nmos diode whose 1 / g_m is the zero's resistor, a 55 fF MIM from the shunt's gate dl ("The rail's loop") |
| Ncd, Ncl | 2, 2 | vcn, the loop cascodes' gate: a cascode-unit diode over a long device standing on V_L (fed by Pn) |
| *_c, *_t | as their device | the nmos cascodes and the pmos self-cascodes' upper devices |
| Pr, Pn, Pv | 2, 1, 1 pmos units | the three branches the circuit adds to the loops' 18 I_o (Pr with one self-cascode top for its two units) |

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
flipped voltage follower on a reference of its own: the sense device Nrs, a low-threshold nfet (`nrs`, lvt,
W 10 L 0.5, fed I_o by Pr's two units), has the gate of vr, a dense core diode on vss (Nvr1 over Nvr2,
two `nvref` of W 0.5 L 20 in series with one gate, fed I_o / 2 by Pv), so V_L = V_GS(Nvr) - V_GS(Nrs),
the threshold step between the two flavours and U_T ln of their density ratio (the sense's body effect
in): 0.20 V at ss_cold to 0.34 V at ss_hot over the corners and bias points, higher when hot (the headroom
table below). Until 2026-12-21 Nrs had the gate of the ibias node, one V_GS of Nrl over Nd's gate, so V_L
sat n U_T ln 64 under Nd's gate and fell with it: 0.04 V at ff_hot and the 300 Hz bias, where the input
diode's cascode then had no V_DS ("The input diode's headroom"). The level is held between the pmos side
at ss_cold and the 3 kHz bias, where the pmos diodes' gates fall to 0.56 V and each loop cascode needs
V_L + dV + 4 U_T under it, and the input diode's cascode, which needs V_GS(Min) over dV + 4 U_T and gets
it from V_L only through Min's body effect. Its shunt Nrh takes the state devices' currents to vss. Its
output resistance at ten times the cutoff sets the input's feedthrough (architecture, section 4.1): the
rolloff rows' 40.4 to 43.2 dB at the three bias points (the table below) show it stays under the filter's
own attenuation. The rail's loop had 15 degrees of phase margin and rang at about 270 kHz; a zero that
tracks the bias now gives it 51.9 degrees or more ("The rail's loop").

**Drains** (design review R2, R15). With the offset's budget spent on sigma, every +-1 device's drain is
matched to its partner's:
- the nmos loop devices' drains sit at V_L + dV under common-gate cascodes (Min_c, Mout_c, MA_c, Mb1_c,
  Mb2_c, one 16 x 2 um unit a loop unit) whose gate vcn is a cascode-unit diode over a long device (W 1,
  L 11 um) on V_L: a self-cascode, dV about 5 U_T (0.094 V at ff_cold to 0.162 V at ss_hot); the input
  diode Min is a low-voltage-cascode diode (its gate on the cascode's drain, the input node). MoB and MoC
  drain straight onto the servo nodes db and dc, which sit alike (the sinks carry equal currents at dc), so
  their drift cancels in the offset (MoB -1, MoC +1), as Mb1's and Mb2's cascoded drains cancel;
- the bias mirror's outputs Np, Nq, N2o sit under cascodes on the ibias node (`ncb` W 16 L 2, one for each
  I_o), so their drains sit V_GS(Nd) + V_GS(Nrl) - V_GS(cascode) over vss, near Nd's own drain: Np's and
  Nq's match ("The input diode's headroom" for why 16 x 2 and not the 4 x 3 first drawn). Their gate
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
| nref (x 8) | 8 x 2 | the bias cascodes' gate: ibias's diode over Nd |
| nvref (x 2 in series), nrs (lvt) | 0.5 x 20, 10 x 0.5 | the rail's reference and sense: V_L = V_GS(Nvr) - V_GS(Nrs), 0.20 to 0.34 V, rising with temperature ("The input diode's headroom"; 0.42 x 20 um has no dc solution at ss); the sense fed two pmos units (`rail_feed_units = 2`) for its g_m, small for its C_gs, which the rail's swing bootstraps (40 x 2 um: 30 to 38 degrees of rail phase margin) |
| ncb | 16 x 2 | the bias mirror's cascodes: Np's V_DS 0.17 V at ff_hot and the 300 Hz bias, the cascodes' own 0.12 V at ss_cold and the 3 kHz bias (4 x 3: 0.109 V, and 0.160 V or more) |
| nshunt, nsink | 0.42 x 0.5, 0.42 x 10 | the rail's shunt, small because its gate is most of the rail's high-impedance node dl (0.5 x 2 first); the servos' sinks, whose V_GS holds each bias device's V_DS over 4 U_T |
| nzero, zero_feed_frac, czero_side_um | 0.42 x 1, 0.25, 5.1 | the rail's zero: its diode, its feed (a quarter of a pmos unit's width at the unit's length), its MIM (55.1 fF) |
| ptop | 15 x 0.5 | the pmos self-cascodes' upper devices: V_SD of the pmos units 0.15 to 0.17 V |
| ccomp_side_um | 35.3 | the servos' 2.5 pF MIMs (31.6 um, 2 pF, first) |

### The supply budget

`python -m conloop.loglpf budget sky130` (and `make netlist`) prints it line by line; at the 3 kHz bias and
85 C (I_o = 46.46 nA): the loops' 18 I_o are 0.8363 uA, Pr adds 46.46 nA (two units), Pn and Pv 23.23 nA
each and Prz 5.81 nA, 0.9350 uA in all, 20.125 I_o. By hand: 36 matched pmos units and 4 added, each I_o / 2
(Pd has 2 units at I_o), and a quarter unit: 40.25 / 2 = 20.125 I_o, 20.125 x 46.46 nA = 0.9350 uA. The op
bench measures 0.930 uA at ff_hot, -0.55 % (its idd_err figures run from -0.18 to -1.31 % over the corners
and bias points; before the bias cascodes went to 16 x 2 um, -1.3 to -1.9 %: Np's drain sat lower than
Nd's, so every pmos copy was that much low; `signoff run signoff/loglpf_sky130.toml`, 2026-12-21);
`tests/test_loglpf.py::test_op_bench_supply_within_5pct_of_the_budget` holds it within 5 %. Prz, with no
self-cascode top and 1.3 V across it, draws I_o / 6.4 rather than its width's I_o / 8 (its drain-induced
shift; op runs by hand at the five corners on the circuit before the rail's reference, 2026-12-21): 0.16 %
of the supply. The rail's zero, the second unit of Pr and Pv cost 1.125 I_o, 52 nA at the 3 kHz bias and
85 C (the circuit of 2026-12-20 drew 0.869 uA at ff_hot). The prediction file's idd figures (0.836 uA) are
the synthesis's loops alone.

## Operating point at every corner and bias point (SKY130)

The op bench (benches/loglpf_op.sp) judges the operating point at the 1 kHz, 3 kHz and 300 Hz bias, in that
order, at every corner (architecture, section 4.1, "The whole tuning range"; design review R18): a run
that fails its check at any of the three prints no figure. At the 1 kHz bias, `signoff run
signoff/loglpf_sky130.toml`, 2026-12-21 (the run of "The specification's rows" below):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| offset_pct | 0.177 | 0.109 | -0.134 | 0.349 | 0.290 |
| idd_300_ua / idd_ua / idd_3k_ua | 0.068 / 0.241 / 0.778 | 0.081 / 0.287 / 0.928 | 0.053 / 0.187 / 0.602 | 0.081 / 0.288 / 0.930 | 0.053 / 0.187 / 0.604 |
| idd_err_300_pct / idd_err_pct / idd_err_3k_pct | -0.62 / -0.63 / -0.68 | -1.12 / -0.83 / -0.70 | -0.73 / -1.06 / -1.03 | -1.31 / -0.67 / -0.55 | -0.18 / -0.79 / -0.76 |
| V_DS Min / Mout (R15) | 0.130 / 0.131 | 0.161 / 0.163 | 0.101 / 0.100 | 0.153 / 0.157 | 0.094 / 0.096 |
| vds_sum_n_mv / vds_sum_p_mv | 3.5 / 2.7 | 3.1 / 2.1 | -2.5 / -1.7 | 8.9 / 7.6 | 3.3 / 3.1 |

**Headroom**, the same run: each margin at each bias point (the bench's `vds_margin_<b>_v`,
`cascode_margin_<b>_v`, `servo_margin_<b>_v`), in mV over 4 U_T (80.4 mV at -40 C, 103.5 at 27 C, 123.5
at 85 C), 300 Hz / 1 kHz / 3 kHz:

| margin, mV | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| matched devices, least V_DS - 4 U_T | 20.6 / 26.1 / 32.2 | 27.9 / 37.9 / 44.4 | 13.8 / 18.4 / 24.2 | 23.3 / 29.8 / 36.7 | 8.3 / 13.5 / 19.6 |
| held devices (cascodes, tops), least V_DS - 4 U_T | 138.5 / 184.1 / 228.8 | 36.9 / 92.0 / 146.2 | 204.6 / 125.6 / 36.6 | 15.2 / 70.1 / 123.6 | 211.9 / 231.4 / 260.8 |
| servos and the rail, least distance - 4 U_T | 163.0 / 205.5 / 244.9 | 101.6 / 151.6 / 193.2 | 295.0 / 329.3 / 361.6 | 37.4 / 85.1 / 118.0 | 240.0 / 273.9 / 305.4 |

The tightest places: the matched devices' least is dV at ff_cold (Min's and Mout's V_DS under their
cascodes, 4.4 U_T there), lowest at the 300 Hz bias, 8.3 mV; the held devices' least is the input diode's
cascode Min_c at ff_hot and the 300 Hz bias, 15.2 mV, and the loop cascodes under the pmos diodes at
ss_cold and the 3 kHz bias, 36.6 mV; the servos' least is the rail's sense device at ff_hot and the 300 Hz
bias (dl over V_L), 37.4 mV. The bench's node_min is no longer V_L: the lowest inner net is vr1, between the
rail reference's two devices, 18 to 48 mV. The op bench's `optran` fallback lasts t_start_ms_na / ibias_na
ms at the 300 Hz bias, the smallest it sets (88 ms on this prediction: the circuit file's time scale,
"Power-up at three bias points"), in 500 steps.

## The input diode's headroom (design review R18)

The review's arithmetic held: with the op bench's check run at the 300 Hz bias on the circuit of
2026-12-21 before this change (op runs by hand at the five corners, the committed cell of that day), the
input diode's cascode Min_c had V_DS 0.075 V at ff_hot against 4 U_T = 0.1235 V (-48 mV) and 0.102 V at
ss_hot (-21 mV); and a place the review did not name failed beside it, the bias mirror's outputs Np, Nq,
N2o at ff_hot, V_DS 0.104 to 0.109 V (-15 to -20 mV). Both pass at the 1 kHz and 3 kHz bias, which is all
the bench judged then.

**Why V_L and dV could not close it.** Min is a low-voltage-cascode diode: its gate is the input node, its
drain sits at V_L + dV under Min_c, so V_DS(Min) + V_DS(Min_c) = V_GS(Min). Both held at 4 U_T ask
V_GS(Min) >= 8 U_T, 0.247 V at 85 C; with dV as drawn (4.4 to 5.0 U_T over the corners, set so that ff_cold
keeps its 4 U_T) about 9 U_T, 0.27 V. At ff_hot and the 300 Hz bias V_GS(Min) was 0.222 V (7.2 U_T). dV
cannot move down (ff_cold's 8 mV). V_L reaches V_GS(Min) only through Min's body effect: one unit at
Min's current (1.02 nA at ff_hot, 85 C) reads V_GS 0.212 V at V_SB = 0, 0.267 V at 0.2 V, 0.316 V at 0.4 V
(a sweep by hand, 2026-12-21), 0.25 to 0.28 V a volt. And V_L fell where it was needed: it sat
n U_T ln 64 under Nd's gate, so it followed V_GS(Nd) down with temperature, the fast corner and the bias,
from 0.350 V at ss_cold and the 3 kHz bias to 0.041 V at ff_hot and the 300 Hz bias (op runs by hand). The
top end binds at ss_cold and the 3 kHz bias (the loop cascodes under the pmos diodes, 25 mV then), the
bottom at ff_hot and the 300 Hz bias; no shift of that V_L meets both.

**The choice: V_L on a reference of its own.** V_L = V_GS(Nvr) - V_GS(Nrs): a dense core diode on vss (two
0.5 x 20 um in series with one gate, fed I_o / 2 by a new pmos unit Pv) against a sparse low-threshold sense
device (nfet_01v8_lvt, 10 x 0.5 um, fed I_o by Pr). In weak inversion that is the threshold step between
the two flavours plus U_T ln of their density ratio, less the sense's body effect: it rises with
temperature, where V_GS(Nd) fell, is nearly the same at ss and ff, and moves little with the bias. V_L,
op runs by hand at the five corners (2026-12-21, this circuit with the first bias cascodes, 4 x 3, on which V_L
does not hang), 300 Hz / 1 kHz / 3 kHz:

| | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| V_L before, V | 0.156 / 0.199 / 0.238 | 0.062 / 0.114 / 0.161 | 0.290 / 0.322 / 0.350 | 0.041 / 0.092 / 0.140 | 0.267 / 0.299 / 0.328 |
| V_L now, V | 0.242 / 0.260 / 0.290 | 0.276 / 0.299 / 0.336 | 0.200 / 0.217 / 0.243 | 0.276 / 0.296 / 0.329 | 0.206 / 0.222 / 0.246 |
| Min_c's V_DS now, V (4 U_T) | 0.242 / 0.288 / 0.333 (0.104) | 0.160 / 0.215 / 0.270 (0.124) | 0.363 / 0.398 / 0.432 (0.080) | 0.138 / 0.193 / 0.247 (0.124) | 0.341 / 0.376 / 0.410 (0.080) |

The pairs tried for the reference, V_L at the 300 Hz bias at ff_hot and at the 3 kHz bias at ss_cold (a
follower pair alone, fed I_o / 2 and I_o with ideal sources, 2026-12-21): a thick-oxide diode
(nfet_g5v0d10v5, 0.42 x 4) against a core sense 10 x 1: 0.243 / 0.347 V, nearly the old window's whole
width; the same against a core 40 x 1: 0.290 / 0.381 V, over the top; a core 0.42 x 20 against a core
10 x 1: 0.165 / 0.132 V, too low; the core dense diode against a low-threshold 20 x 1: 0.277 / 0.242 V, the
chosen kind, the top end now lowest. The sense's size set the rail's loop: at 40 x 2 um (the same density)
the rail's phase margin fell to 30 to 38 degrees, the rail's swing bootstrapping the sense's C_gs through
its gate node vr, which only the reference's 1 / g_m (about 6 MOhm) holds; at 20 x 1, 39 to 46; at 10 x 0.5
with the two-device reference, 52 to 56 (loop-gain runs by hand at the five corners and three bias points,
2026-12-21). A 1 pF capacitor on vr (an ideal one, in a copy) raised the rail's crossover rather than its
margin (0 to 3 degrees).

**Also changed**: the bias mirror's cascodes `ncb` from 4 x 3 to 16 x 2 um. Np's V_DS is V_GS(Nd) +
V_GS(Nrl) - V_GS(Np_c), which fell with V_GS(Nd) to 0.109 V at ff_hot and the 300 Hz bias; the sparser
cascode raises it to 0.169 V there, while the cascodes' own V_DS under the pmos diode node at ss_cold and
the 3 kHz bias falls to 0.117 V (against 0.080 V; with 4 x 3 every held device there had 0.160 V or more); 16 x 1 gave 0.170 / 0.111 V, 32 x 1 0.194 /
0.095 V (op runs by hand). Np's drain now sits nearer Nd's, so every pmos copy of I_o is nearer its
value: the supply's error against its budget went from -1.3 to -1.9 % to -0.2 to -1.3 %.

**The follower lift, and why not.** A follower from the input node to Min's gate, as on SG13G2, would lift
Min_c's drain over Min's gate by the follower's V_GS. But Min's and Mb1's gates hold about 11 pF (by hand: the input
node's pole at 14.5 f_c is g_m(Min) / C with Min at Iq = 3 I_o), and a follower is a second pole inside the
diode's loop: for 60 degrees of that loop's phase margin the input node needs about 5 times the gates'
capacitance at a follower current of I_o, which puts the input's pole near 3 f_c, or the follower needs
about 5 I_o for the pole where it is (two-pole arithmetic by hand, not simulated); the supply row leaves about 2 I_o at the 3 kHz bias and 85 C. Its
V_GS is also largest at ss_cold, where the input node has the least room under the pmos side.

**What it costs**: Pv's I_o / 2 (the budget is 20.125 I_o, 0.935 uA at the 3 kHz bias and 85 C; the op bench
reads 0.930 uA at ff_hot); three devices; a low-threshold device in the block (its own implant in the
layout, the layout issue's); the cutoffs 2.5 to 5.3 % higher (fc_typ 1507.1 Hz against 1458.2; not run apart: V_L is
higher, so every nmos unit's body effect and slope differ), the peaking at ff_cold 1.549 dB against 1.770 dB, the roll-off
at the three bias points 40.4 to 43.2 dB against 41.2 to 45.4 dB (the rows' table below).

**What is not held**: at two thirds of the 300 Hz bias, where the cutoff model may move the smallest bias
(design review R18), Min_c's V_DS at ff_hot is 0.120 V against 0.1235 V (-3.7 mV; an op run by hand at
ibias_300_na x 0.667); the cutoff-model issue's operating point must hold it. The supply's error at that
bias reads -4.5 % at ff_hot, near its 5 % check.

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
signoff/pending): every row is also failed as "no layout yet", its /schematic item judged. The rows from
loop_pm on are the project's own (signoff/loglpf_sky130.toml), judged beside the specification's. In
brackets, the same run on the circuit before the rail's own reference (the table of this section before
this change, the same day).

| row | limit | figure on the schematic | |
|---|---|---|---|
| fc_typ | 850 to 1150 Hz | 1507.1 Hz at tt (1458.2) | missed |
| fc_corners | 700 to 1300 Hz | 1278.3 to 1712.5 Hz (1264.4 to 1657.7) | missed |
| fc_300_typ / fc_300_corners | 255 to 345 / 210 to 390 Hz | 416.7 Hz / 355.5 to 473.1 Hz (397.3 / 341.1 to 463.5) | missed |
| fc_3k_typ / fc_3k_corners | 2550 to 3450 / 2100 to 3900 Hz | 4875.6 Hz / 4102.0 to 5568.1 Hz (4755.1 / 4238.1 to 5287.9) | missed |
| gain (40 samples, mean +-3 s) | -1.5 to 1.5 dB | -0.284 to 0.300 dB | met |
| gain_corners | -1.5 to 1.5 dB | -0.014 to 0.029 dB | met |
| peaking | at most 1 dB | 1.021 to 1.549 dB (ff_cold; 0.814 to 1.770) | missed |
| rolloff | at least 34 dB | 40.9 to 42.7 dB (42.2 to 45.1) | met |
| offset (40 samples, mean +-3 s) | -5 to 5 % | -3.51 to 3.67 % | met |
| offset_corners | -5 to 5 % | -0.134 to 0.349 % (-0.255 to 0.470) | met |
| thd | at most 1 % | 0.441 to 0.495 % at the 1 kHz bias; fails at the 300 Hz bias at every corner | met at the 1 kHz bias |
| supply / supply_3k | at most 1 uA | 0.187 to 0.288 / 0.602 to 0.930 uA (0.898 at ff_hot) | met |
| va_tracking | at most 0.5 dB | no Verilog-A view yet | open |
| loop_pm_300 / _1k / _3k | at least 45 deg | 54.0 to 55.8 / 52.7 to 55.2 / 51.9 to 55.5 deg (ff_cold) | met |
| loop_gm_300 / _1k / _3k | at least 10 dB | 13.2 to 15.8 / 11.9 to 14.4 / 12.0 to 14.9 dB (ff_cold) | met |
| rolloff_300 / rolloff_3k | at least 34 dB | 40.4 to 43.2 / 40.4 to 42.2 dB | met |
| powerup_settle_300 / _1k / _3k | at most 0.5 of the run | 0.192 / 0.241 / 0.289 (ss_cold) | met |
| powerup_state_300 / _1k / _3k | at most 1 mV | 1.2e-4 / 2.1e-6 / 4.1e-3 mV | met |
| powerup_out_300 / _1k / _3k | at most 0.1 % | 2.7e-6 / 1.2e-6 / 1.2e-6 % | met |
| powerup_tail_300 / _1k / _3k | at most 0.1 mV | 6.3e-6 / 1.7e-6 / 6.6e-7 mV | met |

The op bench's check holds at all three bias points at every corner (its headroom table above). The rail's
own reference moved the cutoffs up 2.5 to 5.3 %, the peaking down and the roll-off by 1 to 2 dB ("The
input diode's headroom"; not run apart). `make demo` (2026-12-21) prints the same cutoffs beside the prediction: 416.7 Hz for 300 Hz
(+38.9 %), 1507.1 Hz for 1000 Hz (+50.7 %), 4875.6 Hz for 3000 Hz (+62.5 %). The offset's 3 s of 3.67 % sits
under the synthesis's judged 4.99 % with its 1.35 margin; the offset-prediction issue holds the predicted
sigma against the sampled.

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
  fallback returned a point that broke Kirchhoff's current law; gmin stepping finds the block's second
  stable state (the next finding): ngspice's op with its default options, gmin stepping among them, lands
  there at -40 C and 1.98 V at tt, ss, ff, fs and sf (from the circuit file's nodeset too, at all but sf),
  and finds the true point at 27 C, 85 C and ss_cold, 1.62 V (runs by hand, 2026-12-21, the op bench's
  circuit at the 1 kHz bias). The benches take reltol 1e-5, abstol 1e-13 and no gmin stepping (source
  stepping finds the power-up's point), and feed ibias through a voltage source so that source stepping
  ramps it with the supply (a B-source of constants stayed at full value, and the thd bench at ss_cold fell
  to a false point). Each bench refuses a false point by its check. At ss_cold with the bias at 0.626 times
  the prediction's (attempt 3), source stepping failed and ngspice's transient fallback, 10 us by default,
  ended on a false point (V_L at 34 mV), which the checks refused. The benches then ran that fallback for
  10 ms (the 1 kHz bias's power-up took up to about 5 ms); it now lasts half the time scale over the bias,
  optran_frac t_start_ms_na / ibias_na (the op bench one for each bias point, the other benches the 300 Hz
  bias's: "Power-up at three bias points"), which finds the dc point's nodes, and op once more when the
  supply then reads off its budget: after the fallback ngspice's source currents were the transient's (the
  supply read up to 38 times off, the nodes right).
  `tests/test_loglpf.py::test_op_bench_finds_the_point_where_source_stepping_fails` holds that case (it
  fails with the benches as they were). An unconditional second op was tried and dropped: from a true point
  it moved the nodes by about 40 uV and the offset at tt from 0.215 to 0.287 %, a point Newton accepts but
  not the one source stepping and the nodeset both reach (to 1e-9 V). SKY130's circuit file now gives the
  benches a nodeset (the op bench's nodes at tt): Newton then starts at the point and the op bench runs in
  about a seventh of the time (6.6 s and 0.9 s at tt, runs by hand), with the same op figures (the table
  above); the cutoffs moved by 0.02 % at most (`signoff run`, 2026-12-20, before and after). The nodeset
  alone does not bring a bench to its point at -40 C: with the benches' options but ngspice's default 10 us
  fallback in place of their optran, Newton from it failed at ss and fs at -40 C and 1.98 V and the fallback
  ended on false points (Y near 1 mV, the supply current negative), while with the benches' optran every
  process there reached the true point, with the nodeset or without it (runs by hand, 2026-12-21). So a
  bench of the block needs the benches' way to its point (no gmin stepping, then optran's power-up
  transient) or a power-up transient of its own.
- **A second stable state at -40 C**, reached by a held input far past its range ("Ports and sign"). At the
  1 kHz bias, +100 Iq into `iin` for 0.5 s and then none leaves the block 20 s later with X at 1.39 to
  1.49 V (0.67 to 0.74 V at its point), the supply at 1.37 to 1.85 uA (0.19 uA) and `iout` at 21 to 30 Iq,
  at -40 C and 1.98 V at tt, ss, ff, fs and sf. At ff_cold +30 Iq held for 5 s is enough, and +10 Iq held
  for 5 s returns. At ss_cold (1.62 V) the block returns 3.4 s after the input goes, at 27 C (tt) after
  3.1 s, at ff_hot after 45 ms (runs by hand, 2026-12-21: the op bench's circuit with the output held at
  vdd/2, a transient from the benches' point). The cause: the overload drives Mb1 hard, so Pb1c, which
  copies its current, charges X far above its point. In the state (ngspice's op with its default options at
  ff_cold, which lands there) MoB and MoC (gates on X) are in triode, sb and sc pulled up to db and dc (V_DS
  20 uV); servos B and C have lost control, Mb1 and Mb2 starve (2e-5 and 9e-4 nA against 4.2 nA at the
  point), and only leakage moves X, too little at -40 C for it to return. The benches' checks refuse it (the
  supply is far off its budget). A power-up from a dead supply does not reach it: the power-up bench's deck
  at the 1 kHz bias ends at the point (every net within 0.11 mV) at -40 C and 1.98 V at every process (runs
  by hand, 2026-12-21), as it does for the rows `powerup_*` at ss_cold and ff_hot.
- **A bias step disturbs the output**: ibias stepped by 1.25 pulls `iout` down by about 48 % of Iq for a
  millisecond (the replica Nq follows at once, the states at the filter's pace): retuning the cutoff
  while the filter runs is not glitch-free (the step bench).

## Benches

| bench | what | run by |
|---|---|---|
| benches/loglpf_ac.sp | cutoffs and roll-off at the three bias points, gain, sign, peaking | signoff |
| benches/loglpf_op.sp | offset, supply and the operating-point check at the three bias points, the headroom figures, the R15 list | signoff |
| benches/loglpf_powerup_bias.sp | the power-up from a dead supply to the operating point at the three bias points (the project's rows) | signoff (`python -m conloop.powerup sky130`) |
| benches/loglpf_thd.sp | THD at 100 Hz, output Iq / 2, two ways | signoff |
| benches/loglpf_loop.sp | each local loop's crossover, phase and gain margin at the three bias points (the project's rows) | signoff (`python -m conloop.loopgain`) |
| benches/loglpf_step.sp, benches/loglpf_powerup.sp | the project's own: an input step, a bias step, a power-up | `make step` |
| benches/loglpf_supply.sp | the project's own: the supply's coupling to iout, 10 kHz to 1 MHz, per 10 mV of ripple | `make step` |

Each reads the prediction's bias (`predict/loglpf_<kit>.spice`, which `conloop synth` writes beside its
TOML) and scales it by T / 300.15 K at the corner's temperature. The op bench's check (a matched device or
an added one under 4 U_T, a node out of the supply, a servo at its limit, the supply 5 % off budget, at
any of the three bias points) reads the generator's probes, so one deck serves both kits. Every bench's
`optran` fallback and the power-up's run last in proportion to 1 / ibias, from the one time scale
t_start_ms_na that the generated include carries (the circuit file's, 300 ms nA on SKY130). The THD is computed from
the same 2048 samples over two whole periods by direct projections on the harmonics and by ngspice's fft;
the run fails when they differ by more than 1e-3 of the larger (they agree to 1.4e-4 at tt).
`tests/test_loglpf_benches.py` holds each check just past and just within its limit on stand-in cells
and probe files (the op bench's at each of its three bias points alone: at the 300 Hz bias for every
margin, and for the matched devices' V_DS on Min, Mb2 and Pout, the deck's three checks being the same
lines, which a test holds), the picks in both orders, the missing inputs, and the THD computation on a made
waveform with known harmonics (its hand case), and the roll-off at each bias point on a stand-in whose
cutoff follows the bias; `tests/test_loglpf.py` the generator's text, refusals, loads, budget and loops
file; `tests/test_loopgain.py` and `tests/test_loopgain_step.py` the loop-gain bench ("The loop-gain
bench"); `tests/test_supplybench.py` the supply bench on a stand-in cell with a hand case;
`tests/test_powerup.py` the power-up bench ("Power-up at three bias points").

### Power-up at three bias points (design review R20)

The review's arithmetic: the start slews about 19 pF of pmos gates at currents in proportion to ibias, 5.2
ms at ss_cold and the 1 kHz bias, so about 27 to 29 ms at the 300 Hz bias, past the 8 ms run of
benches/loglpf_powerup.sp (the 1 kHz bias only, `make step`, no row) and the benches' 10 ms op fallback.
Signoff's command bench `powerup` (`python -m conloop.powerup sky130`, benches/loglpf_powerup_bias.sp) now
runs, at each bias point: the operating point as the op bench finds it, every inner net of the cell
recorded (the nets are read off the netlist signoff gives, as the loop-gain bench reads its nets); then
the start, vdd and ibias ramped from 0 over 0.006 t_end, every node from 0 V, to t_end = t_start_ms_na /
ibias_na ms (88 ms at the 300 Hz bias, 24.9 ms at the 1 kHz bias, 7.7 ms at the 3 kHz bias on this
prediction), with its largest step t_end / 16000. It prints the output's settling time into 1 % of Iq
(`startup_<b>_ms`, and over t_end `startup_frac_<b>`), the largest |v(t_end) - v(op)| over every inner
net (`state_err_<b>_mv`), the output current's the same (`out_err_<b>_pct`, of Iq) and the largest
peak-to-peak of any net over the run's last tenth (`tail_pp_<b>_mv`). The project's rows
`powerup_settle_<b>` (at most 0.5 of the run), `powerup_state_<b>` (1 mV), `powerup_out_<b>` (0.1 % of
Iq) and `powerup_tail_<b>` (0.1 mV) judge them at ss_cold and ff_hot, the two ends the review names; the
bench runs only where a row asks. `signoff run signoff/loglpf_sky130.toml`, 2026-12-21, 300 Hz / 1 kHz /
3 kHz:

| figure | ss_cold | ff_hot |
|---|---|---|
| startup, ms | 16.89 / 6.01 / 2.23 | 8.34 / 3.11 / 1.43 |
| startup over t_end | 0.192 / 0.241 / 0.289 | 0.095 / 0.125 / 0.186 |
| state_err, mV | 1.2e-4 / 1.0e-6 / 1.1e-4 | 3.3e-5 / 2.1e-6 / 4.1e-3 |
| out_err, % of Iq | 2.1e-6 / 2.0e-7 / 1.2e-6 | 2.7e-6 / 1.2e-6 / 1.1e-6 |
| tail_pp, mV | 4.5e-6 / 1.7e-6 / 6.6e-7 | 6.3e-6 / 1.7e-6 / 5.8e-7 |

Every start ends at the operating point within its solvers' tolerances, well inside its run, and none
latches, so no start-up aid is added. The start does not scale wholly as 1 / ibias: at
ss_cold it takes 57, 72 and 86 ms nA at the 300 Hz, 1 kHz and 3 kHz bias (the bench's runs at
t_start_ms_na = 200, 2026-12-21), so the first time scale tried, 200 ms nA, left the 3 kHz bias's start at
0.43 of its run; 300 leaves the slowest at 0.29. At the 300 Hz bias the start takes 16.9 ms, not the 27
to 29 ms the review's arithmetic gave from the 1 kHz bias's 5.2 ms. The state's tolerance is the row's 1
mV, where a start that ends in another state reads hundreds (the stand-in latch of
`tests/test_powerup.py`, 900 mV); the settling time is held to a first-order RC's by hand there (within
1 %, against a factor of 2 or a 2 % band), every row just past and just within its limit, the largest net
in both orders, and missing, garbled and cut-short input refused. Not judged: the start at tt, ss_hot and
ff_cold (no row names them; `make step` still runs the 1 kHz bias's at all five, below).

### Step and power-up

`make step` (`python -m conloop.stepbench`): the step bench at the 1 kHz bias, a step of `iin` to 0.2 Iq
at 0.2 ms and of ibias by 1.25 at 3 ms; the power-up bench ramps vdd and ibias from 0 in 100 us, every node
from 0 V; the supply bench (below). The power-up deck started with `uic` at first; once the benches'
include carried SKY130's nodeset, ngspice took those voltages as the nodes' start under `uic` (x at 0.62 V
with the supply at 0), and the cold corners had not settled by the run's 8 ms. The deck now starts from its
dc point at t = 0 (`tests/test_stepbench.py::test_powerup_starts_every_node_at_0_v_at_tt`).

![step and power-up](img/loglpf_step.png)

The committed cell (`python -m conloop.stepbench --runs build/after20/runs`, 2026-12-21, which drew the
picture), and in brackets the cell before the rail's own reference and the sparser bias cascodes (the same
command on that cell earlier the same day, `--runs build/after/runs`) where a figure moved:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_iin_us (output within 1 % of its step) | 1262 (1286) | 1366 (1419) | 1459 (1429) | 1125 (1179) | 1209 (1428) |
| overshoot_iin_pct (Butterworth: 4.3) | 16.90 (16.28) | 15.28 (13.69) | 15.23 (16.89) | 18.02 (15.91) | 19.08 (20.63) |
| excursion of sa / vl after the input step, mV | 5.68 / 0.11 | 6.77 / 0.14 | 4.48 / 0.11 | 6.80 / 0.16 | 4.51 / 0.09 |
| ring_crossings_iin / _bias (the rail's crossings of its final value) | 0 / 0 (1 / 1) | 1 / 1 | 0 / 0 (1 / 0) | 1 / 0 (0 / 1) | 0 / 0 (0 / 1) |
| excursion of vl after the bias step, mV | 4.39 (7.46) | 5.38 (9.02) | 3.93 (5.53) | 4.84 (9.06) | 3.67 (5.60) |
| out_excursion_bias_pct (the output after the bias step, % of Iq) | 35.6 (49.1) | 35.4 (48.4) | 37.0 (49.0) | 34.4 (48.5) | 36.5 (49.3) |
| servo_settle_us (sa, sb, sc, vl within 0.1 mV) | 1163 | 1274 | 1163 | 1066 | 1101 |
| settle_bias_us | 1408 (1445) | 1297 (1536) | 1399 (1606) | 1290 (1322) | 1407 (1361) |
| startup_us (output steady after power-up) | 4297 | 3487 (3709) | 5981 (5418) | 3082 (3726) | 4974 |
| startup_offset_pct | 0.177 (0.221) | 0.109 (0.219) | -0.086 (-0.220) | 0.349 (0.470) | 0.388 (0.202) |

The bias step moves V_L and the output less than before (4 to 5 mV against 6 to 9 mV, 34 to 37 % of Iq
against 48 to 49 %): V_L no longer hangs from Nd's gate, which the bias step moves. The rail's ringing
after the steps stays gone (its crossings of its final value 0 or 1). The overshoot of 15 to 19 % is the
high Q the peaking row misses (`tests/test_stepbench.py::test_input_step_overshoot_is_near_a_butterworths`
is a listed miss, strict xfail). The power-up of this deck, at the 1 kHz bias for 8 ms, takes 3.1 to 6.0 ms:
the pmos bias node, about 19 pF of pmos gates, falls from vdd at I_o / 19 pF, about 0.5 V/ms at ss_cold,
before the loops start (the power-up deck at ss_cold with v(xdut.pd_g) written out, a run by hand on
2026-12-20: 1.58 V at 1 ms, 0.63 V at 3 ms, X and Y under 2 mV until then and at 0.88 V by 3.5 ms). It
lands on the op bench's offset at tt, ss_hot and ff_hot; at ss_cold it ends at -0.086 % against the op
bench's -0.134 % (its 8 ms are short there: 6.0 ms to start, its tail still moving 6.7 uV) and at ff_cold
at 0.388 % against 0.290 %: 0.05 and 0.10 % of Iq, about the 1e-3 of Iq at which Newton accepts a point
("Findings", the operating point's solver). Signoff's power-up bench, which runs each bias point as long
as its bias asks, ends every net within 4.1e-3 mV of the operating point at ss_cold and ff_hot ("Power-up at
three bias points").

### The supply's coupling

`benches/loglpf_supply.sp` (the project's own, run by `make step`): 10 mV of ac on vdd, no input, iout held
at mid-supply; |i(iout)| in % of Iq per 10 mV of ripple from 10 kHz to 1 MHz at the 1 kHz bias, the figures
recomputed by conloop.stepbench from the sweep. The committed cell (the run of the table above), beside
the cell before the rail's own reference and the circuit of 2026-12-20 (`python -m conloop.stepbench
--no-picture --runs build/before/runs --cells` with f823284's cell, prediction and include taken out by
`git show`, 2026-12-21):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| coupling at 100 kHz, % (before the reference; 2026-12-20 circuit) | 0.456 (0.410; 0.375) | 0.457 (0.382; 0.336) | 0.412 (0.473; 0.468) | 0.415 (0.339; 0.301) | 0.409 (0.445; 0.438) |
| coupling at 280 kHz, % (same) | 1.69 (1.70; 2.96) | 1.52 (1.56; 2.01) | 2.23 (2.02; 1.94) | 1.31 (1.39; 2.32) | 2.00 (1.86; 3.13) |
| greatest local maximum, % at kHz (same) | 0.467 at 85 (none; 2.99 at 275) | 0.467 at 86 (none; 2.49 at 254) | 0.511 at 66 (0.35 at 27; 3.23 at 245) | 0.416 at 97 (none; 2.35 at 272) | 0.453 at 73 (0.29 at 34; 3.22 at 272) |
| greatest over the sweep, % (at 1 MHz) | 6.47 (6.46; 6.60) | 5.89 (5.89; 6.00) | 9.13 (9.14; 9.26) | 4.97 (4.95; 5.09) | 7.77 (7.77; 7.93) |

The rail's resonance of the circuit of 2026-12-20, at 245 to 275 kHz, stays gone. The rail's own reference
brings a shallow local maximum of 0.42 to 0.51 % at 66 to 97 kHz, a tenth over the coupling at 100 kHz;
it is not run apart (the reference's node vr, fed from vdd by Pv and held by its diode's 1 / g_m, is the
likely path). Past 280 kHz the coupling rises at 20 dB a decade on every circuit (740 % at 100 MHz at tt
on the circuit of 2026-12-20, a sweep by hand): about 43 fF from vdd to iout, most of it Pout_t's drain
junction to its n-well (35.4 fF at tt, read at the operating point by hand), the output stage's and not
the rail's, so the greatest value lies at the sweep's end at every corner. A transient with a 1 mV sine on
vdd at tt (by hand, 2026-12-21, the circuit of 2026-12-20) gave 0.375 % at 100 kHz and 2.961 % per 10 mV at
280 kHz against the ac's 0.375 and 2.958 %; with 10 mV the old resonance compressed to 2.887 %.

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
- The operating range below today's bias: at two thirds of the 300 Hz bias, where the cutoff model may
  put it, the input diode's cascode is 3.7 mV under 4 U_T at ff_hot ("The input diode's headroom"); the
  cutoff-model issue runs the op check and the power-up at its own bias.
- THD at 100 Hz is met at the 1 kHz bias and fails the 1 % row at the 300 Hz bias at every corner
  (design review R19; its figures and runs: doc/review.md, R19).
- The power-up at tt, ss_hot and ff_cold is not judged (no row names them; the bench runs only where a
  row asks); `make step`'s 1 kHz power-up runs there.
- The loop-gain bench after extraction: it finds each loop's device by its drain, gate and source nets, so
  the layout must label dl, vl, da, db, dc, sa, sb, sc (or the bench fails, naming the device it could not
  find); the wiring on dl adds to its few fF and takes from the rail's loop gain at 10 f_c.
- The layout, the extracted sign-off and the three faults: the SKY130 layout issue.
- The Verilog-A view (va_tracking), the noise and psrr benches (stretch rows): later issues.
- The op bench checks the block's forced currents in sum, through the supply against its budget; it
  probes no device current (device names do not survive extraction).
- Drain matching of the SKY130 bias mirror against Nd: Np's and Nq's drains sit a little under Nd's, so
  I_o is copied 0.2 to 1.3 % low (the op bench's idd_err figures); it moves the cutoff, which the
  prediction will carry.
