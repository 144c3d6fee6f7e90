"""The power-up bench (benches/loglpf_powerup_bias.sp) and conloop.powerup.

The bench runs on a stand-in cell of ideal elements, written here, whose start is known by hand: node a
charges from the ramped supply through an RC, and the output current follows v(a), so the output settles
as a first-order RC driven by a ramp does. For a ramp of V over T_r into an RC of time constant tau, the
error after the ramp is V (tau / T_r) (exp(T_r / tau) - 1) exp(-t / tau), so the output, g v(a), stays
within a band B of its final value g V after
    t_s = tau ln(g V (tau / T_r) (exp(T_r / tau) - 1) / B)
(tau ln(100) = 4.605 tau for g V = Iq, B = 1 % of Iq and a short ramp). The other nets of the stand-in each
put one figure just past or just within its row of signoff/loglpf_sky130.toml: b ends a set voltage off
its operating point and stays there (a false state of one net), the output carries a set current at the
operating point alone, s keeps a sine (an oscillation that outlives the start), q is a latch with two
stable states, and the supply can be put off its budget. The stand-in has no transistor, so its decks are
composed as signoff composes them (conloop.bench.compose) and the kit's model lines then taken out, as
tests/test_stepbench.py does; a test include in place of the generated one gives the supply budget, the
time scale t_start_ms_na and, for the latch, a nodeset. Most cases run the 1 kHz bias alone; the hand case
runs all three through main, as signoff runs the bench. The judgement (largest net, tail swing) is held to
made tables in both orders, and the readers to missing, garbled and cut-short input. Last, the bench's
operating point and the start of its run on the committed SKY130 cell at tt, at the 3 kHz bias, with the
run cut to a hundredth of its length: every inner net read off the netlist is a vector ngspice writes.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conloop import ConloopError
from conloop import powerup as pu
from conloop import stepbench
from conloop.bench import compose
from conloop.kits import get_kit
from conloop.spice import SpiceError, parse_figures, run, set_params

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / pu.DECK
DECK_PARAMS = stepbench.spice_params(DECK.read_text())
PREDICT = ROOT / "predict/loglpf_sky130.spice"
PRED = stepbench.spice_params(PREDICT.read_text())
BIAS_NA = {b: PRED[f"ibias_{b}_na"] for b in pu.BIAS_POINTS}
VDD = 1.8                # SKY130 tt: 27 C, where ibias(T) = ibias_<b>_na (T / 300.15 K = 1)
T_START_MS_NA = 200.0    # the test include's own time scale (the circuit file's is 300)
IDD_OVER_IO = 19.0


def row_limits():
    """Each figure of the bench's rows in signoff/loglpf_sky130.toml and its max."""
    config = tomllib.loads((ROOT / "signoff/loglpf_sky130.toml").read_text())
    return {row["figure"]: row["max"] for row in config["spec"] if row["figure"].startswith("powerup.")}


ROWS = row_limits()


def row_max(figure):
    return ROWS[f"powerup.{figure}"]


def t_end(bias):
    return T_START_MS_NA / BIAS_NA[bias] * 1e-3


def t_ramp(bias):
    return DECK_PARAMS["ramp_share"] * t_end(bias)


def iq(bias):
    return PRED["iq_over_io"] * BIAS_NA[bias] * 1e-9


def rc_settling(tau, ramp, gain_over_band):
    """The hand formula (module docstring): the settling time of g v(a) into a band B, gain_over_band
    = g V / B, after a ramp of length `ramp` into an RC of time constant tau."""
    t_s = tau * math.log(gain_over_band * tau / ramp * math.expm1(ramp / tau))
    assert t_s > ramp      # the formula holds after the ramp
    return t_s


def tau_for_share(bias, share):
    """The stand-in's tau that puts the output's settling time at `share` of the run at a bias point, for
    g V = Iq at that point (bisection on the hand formula, which rises with tau)."""
    band = DECK_PARAMS["startup_band_pct"] / 100
    lo, hi = 1e-3 * t_end(bias), t_end(bias)
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if rc_settling(mid, t_ramp(bias), 1 / band) < share * t_end(bias) else (lo, mid)
    return lo


# --- the stand-in ---

STAND_IN = """* loglpf stand-in for tests/test_powerup.py only: ideal elements, never a product cell.
* a: charged from vdd through f_r and f_tau / f_r (tau = f_tau); the output is f_gout v(a) out of iout.
* b: vdd / 2 in the transient, f_b_off above it at any dc point (`time` is 0 there): one net that ends off
*    its operating point and stays there. The output likewise carries f_out_off at a dc point alone.
* s: vdd / 2 plus a sine of f_ring_v at f_ring_w rad/s (0 at the dc points): a sustained oscillation.
* q: a latch: a current f_latch_g x ((f_latch_share vdd)^2 - x^2) into its 1 pF, x = v(q) - vdd / 2, with
*    stable states at vdd / 2 -+ f_latch_share vdd (0.45 and 1.35 V at 1.8 V) and one state, 0 V, at a dead
*    supply: the start from 0 V ends in the lower, and a nodeset can put the operating point in the upper.
* ibias flows into a 0.5 V source; the supply draws f_idd_gain idd_over_io times it (on its budget at 1).
.param f_r = 1meg
.param f_tau = 1m
.param f_gout = 1n
.param f_b_off = 0
.param f_out_off = 0
.param f_ring_v = 0
.param f_ring_w = 62831.853
.param f_latch_g = 0
.param f_latch_share = 0.25
.param f_idd_gain = 1
.subckt loglpf vdd vss ibias iin iout
Vib ibias ib_h 0
Vibh ib_h vss 0.5
Bdd vdd vss i = {f_idd_gain} * {idd_over_io} * i(Vib)
Rin iin vss 1meg
Ra vdd a {f_r}
Ca a vss {f_tau / f_r}
Gout vss iout a vss {f_gout}
Bout vss iout i = time > 0 ? 0 : {f_out_off}
Bb b vss v = v(vdd) / 2 + (time > 0 ? 0 : {f_b_off})
Bs s vss v = v(vdd) / 2 + {f_ring_v} * sin({f_ring_w} * time)
Cq q vss 1p
Rq q vss 1e12
Bq vss q i = {f_latch_g} * (v(q) - v(vdd) / 2) * (({f_latch_share} * v(vdd))^2 - (v(q) - v(vdd) / 2)^2)
.ends loglpf
"""


STAND_IN_NETS = pu.inner_nets(STAND_IN, "loglpf")[1]


def write_cell(folder, **values):
    path = folder / "stand_in.spice"
    path.write_text(set_params(STAND_IN, **{k: repr(v) for k, v in values.items()}))
    return path


def write_include(folder, nodeset_q=None):
    """The test's include in place of cells/<kit>/loglpf_bench.spice: the supply budget, the time scale and,
    for the latch, a nodeset of q."""
    lines = ["* tests/test_powerup.py: the stand-in's include", f".param idd_over_io = {IDD_OVER_IO}",
             f".param t_start_ms_na = {T_START_MS_NA}"]
    if nodeset_q is not None:
        lines.append(f".nodeset v(xdut.q)={nodeset_q}")
    path = folder / "include.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def gout(bias="1k"):
    """f_gout for an output of Iq at the bias point once a settles at vdd."""
    return iq(bias) / VDD


def stand_in_job(folder, bias, cell, include):
    """One bias point of the bench on the stand-in, composed for SKY130 at tt, the kit's model lines dropped."""
    kit = get_kit("sky130")
    corner = kit.corners[0]
    assert (corner.name, corner.temp, corner.vdd) == ("tt", 27, VDD)
    deck = compose(pu.bias_deck(DECK.read_text(), bias, STAND_IN_NETS), kit, [cell, PREDICT, include], corner)
    drop = set(kit.model_lines(corner.process))
    deck = "\n".join(line for line in deck.splitlines() if line not in drop) + "\n"
    return pu.bias_job(deck, bias, folder, "sky130")


def run_1k(folder, nodeset_q=None, **values):
    """The bench's 1 kHz bias point on the stand-in with its parameters `values`: its figures."""
    values = {"f_gout": gout(), **values}
    folder.mkdir(parents=True, exist_ok=True)
    job = stand_in_job(folder, "1k", write_cell(folder, **values), write_include(folder, nodeset_q))
    fig, _ = pu.run_bench({"1k": job}, STAND_IN_NETS)
    return fig


# --- 1. the hand case through the whole bench, as signoff runs it ---

def test_hand_case_through_the_bench(runs, monkeypatch, capsys):
    """The stand-in with tau = 0.25 ms and an output of Iq(1 kHz) once a settles, run by main at the three
    bias points: each settling time is the hand formula's within 1 %, its share of the run the same over
    t_end = 200 / ibias_na ms, and every net and the output end at the operating point, still (20 tau and
    more). By hand: at the 1 kHz bias the ramp is 99.5 us, T_r / tau = 0.398, and t_s = tau (ln(100) +
    ln((tau / T_r)(exp(T_r / tau) - 1))) = tau (4.605 + 0.206) = 1.203 ms; at the 300 Hz bias the output is
    3.54 of that point's Iq, so tau (ln 354 + ln 2.196) = 6.657 tau; at the 3 kHz bias 0.310 of it, so
    tau (ln 31.0 + 0.062) = 3.495 tau. The tolerance catches a slip of 2: twice tau reads 1.96 times the
    1 kHz figure, the band taken as 2 % 0.856 times."""
    tau = 0.25e-3
    netlist = write_cell(runs, f_tau=tau, f_gout=gout())
    header = runs / "header.spice"
    header.write_text(f"* the corner for the stand-in: SKY130 tt without its models\n.temp 27\n.param vdd={VDD}\n"
                      f".include {PREDICT}\n.include {write_include(runs)}\n")
    for var, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", runs),
                       ("SIGNOFF_SEED", "1")):
        monkeypatch.setenv(var, str(value))
    assert pu.main(["sky130"]) == 0
    names = [n for b in pu.BIAS_POINTS for n in pu.figure_names(b)]
    fig = parse_figures(capsys.readouterr().out, names)
    band = DECK_PARAMS["startup_band_pct"] / 100
    for bias in pu.BIAS_POINTS:
        hand = rc_settling(tau, t_ramp(bias), gout() * VDD / (band * iq(bias)))
        assert fig[f"startup_{bias}_ms"] == pytest.approx(hand * 1e3, rel=0.01), bias
        assert fig[f"startup_frac_{bias}"] == pytest.approx(hand / t_end(bias), rel=0.01), bias
        assert fig[f"state_err_{bias}_mv"] < 1e-3 and fig[f"out_err_{bias}_pct"] < 1e-4
        assert fig[f"tail_pp_{bias}_mv"] < 1e-3
        assert fig[f"idd_err_{bias}_pct"] == pytest.approx(0, abs=1e-3)
    hand_1k = rc_settling(tau, t_ramp("1k"), 1 / band)
    assert hand_1k == pytest.approx(4.811 * tau, rel=1e-3) and t_ramp("1k") == pytest.approx(99.5e-6, rel=1e-3)
    assert fig["startup_1k_ms"] == pytest.approx(1.203, rel=0.01)
    assert rc_settling(2 * tau, t_ramp("1k"), 1 / band) / hand_1k == pytest.approx(1.957, abs=1e-3)
    assert rc_settling(tau, t_ramp("1k"), 1 / (2 * band)) / hand_1k == pytest.approx(0.856, abs=1e-3)
    log = (runs / "powerup.txt").read_text()
    assert all(f"the {b} bias" in log for b in pu.BIAS_POINTS) and "\nq " in log


# --- 2. each row just past and just within its limit ---

def share_case(share):
    return {"f_tau": tau_for_share("1k", share)}


@pytest.mark.parametrize("figure, values, expect", [
    pytest.param("startup_frac_1k", share_case(0.49), 0.49, id="start_within"),
    pytest.param("startup_frac_1k", share_case(0.51), 0.51, id="start_past"),
    pytest.param("state_err_1k_mv", {"f_b_off": 0.5e-3 * row_max("state_err_1k_mv")},
                 0.5 * row_max("state_err_1k_mv"), id="state_within"),
    pytest.param("state_err_1k_mv", {"f_b_off": -2e-3 * row_max("state_err_1k_mv")},
                 2 * row_max("state_err_1k_mv"), id="state_past"),
    pytest.param("out_err_1k_pct", {"f_out_off": 0.5e-2 * row_max("out_err_1k_pct") * iq("1k")},
                 0.5 * row_max("out_err_1k_pct"), id="out_within"),
    pytest.param("out_err_1k_pct", {"f_out_off": 2e-2 * row_max("out_err_1k_pct") * iq("1k")},
                 2 * row_max("out_err_1k_pct"), id="out_past"),
    pytest.param("tail_pp_1k_mv", {"f_ring_v": 0.49e-3 * row_max("tail_pp_1k_mv") / 2},
                 0.49 * row_max("tail_pp_1k_mv"), id="tail_within"),
    pytest.param("tail_pp_1k_mv", {"f_ring_v": 1.02e-3 * row_max("tail_pp_1k_mv") / 2},
                 1.02 * row_max("tail_pp_1k_mv"), id="tail_past"),
])
def test_each_row_just_past_and_within(runs, figure, values, expect):
    """One figure at a time put just within or just past its row's max (the start at 0.49 and 0.51 of
    the run by the hand formula, one net 0.5 and 2 times the state tolerance off its operating point, the
    output 0.5 and 2 times its tolerance, a 10 kHz sine of 0.49 and 1.02 times the tail swing's max
    peak-to-peak, sampled at 1 us: 0.05 % short at worst): the figure reads the value set, within 1 %,
    on the side of the row it was put."""
    values = {"f_tau": 0.25e-3, **values}
    fig = run_1k(runs, **values)
    assert fig[figure] == pytest.approx(expect, rel=0.01)
    assert (fig[figure] <= row_max(figure)) == (expect <= row_max(figure))


def test_latch_ending_in_the_other_state_fails_the_state_row(runs):
    """The latch q: the start from 0 V ends in its lower state (vdd / 2 - 0.45 V = 0.45 V). With the include's
    nodeset above the upper state (1.5 V) the operating point is the upper state, 1.35 V, and the state
    error is 900 mV, far past the row; with the nodeset under the lower state (0.3 V) the two agree, within
    a hundredth of the row (1.2 uV read with the op fallback at half the time scale, 2026-12-21).
    (A nodeset on the lower state itself, 0.45 or 0.5 V, gave the middle, unstable point, 0.9 V: Newton's
    way from a nodeset is not the nearest root.)"""
    latch = {"f_tau": 0.25e-3, "f_latch_g": 5e-8}
    wrong = run_1k(runs / "upper", nodeset_q=1.5, **latch)
    assert wrong["state_err_1k_mv"] == pytest.approx(900, rel=0.01)
    assert wrong["state_err_1k_mv"] > row_max("state_err_1k_mv")
    right = run_1k(runs / "lower", nodeset_q=0.3, **latch)
    assert right["state_err_1k_mv"] < row_max("state_err_1k_mv") / 100


@pytest.mark.parametrize("gain, refused", [(1.049, False), (1.051, True)])
def test_false_operating_point_is_refused(runs, gain, refused):
    """A supply just within the deck's idd_tol_pct (5 %) of its budget gives figures; just past it, a false
    point, the run prints no figure and exits 1."""
    job = stand_in_job(runs, "1k", write_cell(runs, f_gout=gout(), f_idd_gain=gain), write_include(runs))
    if refused:
        with pytest.raises(SpiceError, match="false operating point"):
            run(job)
    else:
        assert run(job)["idd_err_pct"] == pytest.approx(100 * (gain - 1), abs=1e-3)


# --- 3. the judgement on made tables ---

T_MADE = 1e-3
PRINTED_MADE = {"t_end_s": T_MADE, "t_ramp_s": 1e-5, "iq_a": 1e-8, "idd_err_pct": 0.5, "startup_band_pct": 1,
                "tail_frac": 0.1, "t_eps_s": 1e-12}


def made_tables(end_errors, tail_pps, out_end=1e-8):
    """An op table and a run over 0..1 ms: the output steps to 1e-8 A at 0.3 ms (to out_end at the last
    sample), each net sits at 0.5 V at the op and at 0.5 V + its error at the end, with a swing of its pp
    in the last 10 % of the run."""
    t = np.linspace(0, T_MADE, 1001)
    nets = list(end_errors)
    op = {pu.OUTPUT: np.array([1e-8]), **{pu.net_vector(n): np.array([0.5]) for n in nets}}
    out = np.where(t < 0.3e-3, 0.0, 1e-8)
    out[-1] = out_end
    tran = {"scale": t, pu.OUTPUT: out}
    for n in nets:
        v = np.full_like(t, 0.5 + end_errors[n])
        v[950] += tail_pps[n]
        tran[pu.net_vector(n)] = v
    return nets, op, tran


@pytest.mark.parametrize("errors, pps, state_mv, tail_mv", [
    ({"na": 2e-3, "nb": 1e-3}, {"na": 1e-4, "nb": 3e-4}, 2.0, 0.3),
    ({"na": 1e-3, "nb": 2e-3}, {"na": 3e-4, "nb": 1e-4}, 2.0, 0.3),
    ({"na": -3e-3, "nb": 2e-3}, {"na": 0.0, "nb": 0.0}, 3.0, 0.0),
])
def test_largest_net_in_both_orders(errors, pps, state_mv, tail_mv):
    """The state error is the largest |v(t_end) - v(op)| whichever net holds it (and of either sign), the
    tail swing the largest peak-to-peak, and the output's error its end against its op over Iq (2 %). The
    output's last sample, 2 % over the step before it, is its final value, so the step lies 2 % off it, out
    of the 1 % band: the output settles between the last two samples, at 0.9995 ms."""
    nets, op, tran = made_tables(errors, pps, out_end=1.02e-8)
    fig, rows = pu.judge("1k", nets, op, tran, PRINTED_MADE)
    assert fig["state_err_1k_mv"] == pytest.approx(state_mv, rel=1e-9)
    assert fig["tail_pp_1k_mv"] == pytest.approx(tail_mv, abs=1e-9)
    assert fig["out_err_1k_pct"] == pytest.approx(2.0, rel=1e-9)
    # the output's last sample is 2 % above its step: it left the 1 % band there, between the last two
    assert fig["startup_1k_ms"] == pytest.approx(T_MADE * 1e3 * (1 - 0.5e-3), rel=1e-6)
    assert fig["idd_err_1k_pct"] == 0.5
    assert len(rows) == len(nets) + 2


def test_judge_refuses_a_run_cut_short():
    """A run that stops before t_end (its last sample at 0.9 ms of 1 ms) is refused, not judged."""
    nets, op, tran = made_tables({"na": 0.0}, {"na": 0.0})
    cut = {k: v[:901] for k, v in tran.items()}
    with pytest.raises(ConloopError, match="cut short"):
        pu.judge("1k", nets, op, cut, PRINTED_MADE)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.10e}" for v in r) + "\n" for r in rows))
    return path


@pytest.mark.parametrize("header, rows, words", [
    (["time", "i(vo)", "v(xdut.a)"], [[0, 1, 0.5], [1, 1, 0.5]], "missing v\\(xdut.b\\)"),
    (["time", "i(vo)", "v(xdut.b)", "v(xdut.a)"], [[0, 1, 0.5, 0.5], [1, 1, 0.5, 0.5]], "columns are not"),
    (["time", "i(vo)", "v(xdut.a)", "v(xdut.b)"], [[0, 1, 0.5, 0.5], [1, 1, 0.5]], "3 numbers where 4"),
    (["time", "i(vo)", "v(xdut.a)", "v(xdut.b)"], [[0, 1, 0.5, 0.5]], "1 rows where at least 2"),
    (["time", "i(vo)", "v(xdut.a)", "v(xdut.b)"], [[0, 1, 0.5, float("nan")], [1, 1, 0.5, 0.5]], "not finite"),
])
def test_read_named_table_refuses(tmp_path, header, rows, words):
    """A table missing a net's column, with its columns out of order, cut short in a row, with too few rows,
    or with a value that is not a number, is refused."""
    names = [pu.OUTPUT, pu.net_vector("a"), pu.net_vector("b")]
    with pytest.raises(SpiceError, match=words):
        pu.read_named_table(write_table(tmp_path / "tran.txt", header, rows), names, 2)


def test_read_named_table_refuses_missing_empty_and_garbled_files(tmp_path):
    names = [pu.OUTPUT]
    with pytest.raises(SpiceError, match="no such table"):
        pu.read_named_table(tmp_path / "none.txt", names, 1)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SpiceError, match="an empty table"):
        pu.read_named_table(tmp_path / "empty.txt", names, 1)
    (tmp_path / "garbled.txt").write_text("time i(vo)\n0 1e-9\n1e-3 nine\n")
    with pytest.raises(SpiceError, match="not a row of numbers"):
        pu.read_named_table(tmp_path / "garbled.txt", names, 1)


# --- 4. the netlist's inner nets, and main's refusals ---

MADE_NETLIST = """* a made netlist
.subckt other a b
R1 a b 1k
.ends
.SUBCKT loglpf
+ vdd vss ibias iin iout params: w=1
xM1 d1 iin vl vss nfet w = 1 l=2 $ an inline comment
+ m=4
M2 vl g2 0 vss nmos
Cx d1 vss 1p
Gv vss iout d1 vss 1n
Bv gnd b1 i = v(d1) * 2
E1 e1 0 value={v(b1)}
.param k = 2
.ends loglpf
"""


def test_inner_nets_of_a_made_netlist_and_the_committed_cells():
    """Ports, ground (0, gnd) and the other subcircuit's nets left out, continuation lines and inline
    comments read, each kind of element's nodes counted (an X line's last word before its parameters is its
    subcircuit, a linear G has four nodes, a B or an E with an expression two); and on each kit's committed
    cell the nets the op bench probes."""
    ports, nets = pu.inner_nets(MADE_NETLIST, "loglpf")
    assert ports == ["vdd", "vss", "ibias", "iin", "iout"]
    assert nets == ["d1", "vl", "g2", "b1", "e1"]
    for kit in ("sky130", "sg13g2"):
        ports, nets = pu.inner_nets((ROOT / f"cells/{kit}/loglpf.spice").read_text(), "loglpf")
        assert ports == ["vdd", "vss", "ibias", "iin", "iout"]
        assert {"x", "y", "sa", "sb", "sc", "vl", "da", "db", "dc"} <= set(nets)
        assert not set(ports) & set(nets) and len(set(nets)) == len(nets)


@pytest.mark.parametrize("text, words", [
    ("R1 a b 1k\n", "no subcircuit loglpf"),
    (".subckt loglpf vdd vss\nR1 a vdd 1k\n", "no .ends"),
    (".subckt loglpf\nR1 a b 1k\n.ends\n", "no ports"),
    (".subckt loglpf vdd vss\nR1 vdd vss 1k\n.ends\n", "no inner net"),
    (".subckt loglpf vdd vss\nQ1 c b e npn\n.ends\n", "kind 'q'"),
    (".subckt loglpf vdd vss\nM1 d g s\n.ends\n", "3 words where 4 nodes"),
    (".subckt loglpf vdd vss\nx1 nfet w=1\n.ends\n", "needs its nodes"),
    (".subckt loglpf vdd vss\n.subckt inner a\n.ends\n.ends\n", "subcircuit of its own"),
])
def test_inner_nets_refuses(text, words):
    with pytest.raises(ConloopError, match=words):
        pu.inner_nets(text, "loglpf")


def test_main_refuses(runs, monkeypatch, capsys):
    """Without its argument main prints its usage (exit 2); without signoff's variables, with a netlist
    that is not there, or with one that does not parse, it exits 1, naming what is wrong, and prints no
    figure."""
    for var in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(var, raising=False)
    assert pu.main([]) == 2
    assert pu.main(["sky130"]) == 1
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set" in capsys.readouterr().err
    header = runs / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(runs / "no_such.spice"))
    assert pu.main(["sky130"]) == 1
    assert "no_such.spice: no such file" in capsys.readouterr().err
    (runs / "garbled.spice").write_text(".subckt loglpf vdd vss ibias iin iout\nQ1 c b e npn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(runs / "garbled.spice"))
    assert pu.main(["sky130"]) == 1
    captured = capsys.readouterr()
    assert "kind 'q'" in captured.err and captured.out == ""


# --- 5. the committed cell at tt ---

def test_bench_on_the_sky130_cell_at_tt_reads_every_net(runs):
    """The committed SKY130 cell at tt, at the 3 kHz bias, its run cut to a hundredth (51 us, 100 steps):
    the operating point is found on the supply's budget (within the deck's 5 %), every inner net read off
    the netlist is written at the operating point, inside the supply, and over the run, which reaches its
    end. (The start itself is the sign-off runs': about 2 ms at this bias, 100 s a run; this one, 4 s.)"""
    kit = get_kit("sky130")
    corner = kit.corners[0]
    cell = ROOT / "cells/sky130/loglpf.spice"
    _, nets = pu.inner_nets(cell.read_text(), "loglpf")
    deck, cut = re.subn(r"^\.param t_end = .*$", ".param t_end = {t_start_ms_na / ibias_point_na * 1m / 100}",
                        set_params(pu.bias_deck(DECK.read_text(), "3k", nets), run_steps=100), flags=re.M)
    assert cut == 1
    job = pu.bias_job(compose(deck, kit, [cell, PREDICT, ROOT / "cells/sky130/loglpf_bench.spice"], corner),
                      "3k", runs, "sky130")
    printed = run(job)
    t_start_ms_na = stepbench.spice_params((ROOT / "cells/sky130/loglpf_bench.spice").read_text())["t_start_ms_na"]
    assert abs(printed["idd_err_pct"]) <= DECK_PARAMS["idd_tol_pct"]
    vectors = [pu.OUTPUT, *(pu.net_vector(n) for n in nets)]
    op = pu.read_named_table(Path(job.folder) / pu.OP_TABLE, vectors, 1)
    tran = pu.read_named_table(Path(job.folder) / pu.TRAN_TABLE, vectors, 2)
    assert all(-1e-3 <= op[v][0] <= corner.vdd + 1e-3 for v in vectors[1:])
    assert tran["scale"][-1] == pytest.approx(printed["t_end_s"], rel=1e-5)
    assert printed["t_end_s"] == pytest.approx(t_start_ms_na / PRED["ibias_3k_na"] * 1e-3 / 100, rel=1e-5)
