"""The loop-gain bench (benches/loglpf_loop.sp) and conloop.loopgain.

The whole bench (probe_netlist, deck_text, ngspice, loop_figures, and main as signoff runs it) is held to
a hand case on a stand-in cell of ideal elements (tests/fixtures/loglpf_fake/loglpf_fake_loop.spice): three
loops of known loop gain T(s) = A0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), each closed at the gate of a
transistor-like instance whose gate capacitance loads the break. The stand-in has no transistor, so its
decks are composed as signoff composes them (conloop.bench.compose) and the kit's model lines then taken
out, as tests/test_loglpf_benches.py does. `margins`, `least` and `loop_gain` are held to hand cases on
analytic and made arrays (no ngspice); `read_complex`, `read_loops` and `probe_netlist` to made files and
to the committed cells. Last, the bench runs on each kit's committed cell at tt.

The hand case (loop `hand`): f1 = 1 Hz, f2 = 10 kHz, f3 = 100 kHz, A0 = sqrt(1 + 1e8) sqrt(2) sqrt(1.01)
= 14212.67, so that |T(10 kHz)| = 1 exactly:
    PM = 180 - atan(1e4) - atan(1) - atan(0.1) = 180 - 89.9943 - 45 - 5.7106 = 39.2951 deg,
    the phase reaches -180 deg where atan(f) + atan(f/1e4) + atan(f/1e5) = 180 deg: atan(f) is 90 deg
    within 1e-4 rad there, so by hand (f/1e4)(f/1e5) = 1, f = sqrt(1e9) = 31.623 kHz (the bisection: 31.625
    kHz), and GM = -20 log10 |T| there = 17.775 dB.
"""

import cmath
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conloop import ConloopError
from conloop import loopgain as lg
from conloop import stepbench
from conloop.bench import compose
from conloop.kits import get_kit
from conloop.spice import SpiceError, parse_figures, set_params

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures/loglpf_fake"
STAND_IN = FIXTURES / "loglpf_fake_loop.spice"
FAKE_INCLUDE = FIXTURES / "loglpf_fake_bench.spice"     # gives idd_over_io (its probes read v(sel) alone)
LOOPS_HAND = FIXTURES / "loglpf_fake_loops_hand.toml"
LOOPS_FORWARD = FIXTURES / "loglpf_fake_loops.toml"
LOOPS_REVERSED = FIXTURES / "loglpf_fake_loops_reversed.toml"
DECK = ROOT / lg.DECK
SIGNOFF_CONFIG = ROOT / "signoff/loglpf_sky130.toml"
KITS = ("sky130", "sg13g2")
CELL = {kit: ROOT / f"cells/{kit}/loglpf.spice" for kit in KITS}
LOOPS = {kit: ROOT / f"cells/{kit}/loglpf_loops.toml" for kit in KITS}
PREDICT = {kit: ROOT / f"predict/loglpf_{kit}.spice" for kit in KITS}
INCLUDE = {kit: ROOT / f"cells/{kit}/loglpf_bench.spice" for kit in KITS}

BISECTION_STEPS = 200    # every bisection here halves its bracket (in log) this many times
PM_TOL_DEG = 0.3         # the bench's figures against the hand values
GM_TOL_DB = 0.2
FX_TOL = 0.01            # relative


def spice_params(path):
    """The `.param name = value` lines of a SPICE file that hold plain numbers (conloop.stepbench's reader)."""
    return stepbench.spice_params(Path(path).read_text())


DECK_PARAMS = spice_params(DECK)
PRED = spice_params(PREDICT["sky130"])
# the stand-in runs SKY130's tt corner (27 C, where the bench's T / 300.15 K = 1) with its predicted bias
BIAS_NA = {bias: PRED[f"ibias_{bias}_na"] for bias in lg.BIAS_POINTS}
IDD_OVER_IO = spice_params(FAKE_INCLUDE)["idd_over_io"]


def bench_grid():
    """The bench's sweep: points_per_decade from f_start to f_stop, as ngspice's `ac dec` steps it."""
    f0, f1, per = DECK_PARAMS["f_start"], DECK_PARAMS["f_stop"], int(DECK_PARAMS["points_per_decade"])
    n = round(per * math.log10(f1 / f0))
    return [f0 * 10 ** (k / per) for k in range(n + 1)]


def bisect_log(below, lo, hi):
    """The x in [lo, hi] where the test `below(x)` turns from true to false, halved in log
    BISECTION_STEPS times."""
    assert below(lo) and not below(hi)
    for _ in range(BISECTION_STEPS):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if below(mid) else (lo, mid)
    return math.sqrt(lo * hi)


# --- the analytic loop gains ---

def poles_t(a0, poles, f, zeros=()):
    """T(j 2 pi f) = a0 prod(1 + j f / z) / prod(1 + j f / p), poles and zeros in Hz."""
    num = math.prod((1 + 1j * f / z for z in zeros), start=1)
    return a0 * num / math.prod((1 + 1j * f / p for p in poles), start=1)


def pole_phase_deg(f, poles):
    """The phase lag of the poles at f, degrees."""
    return sum(math.degrees(math.atan(f / p)) for p in poles)


def analytic_margins(a0, poles):
    """Crossover, phase margin, phase crossover and gain margin of a0 / prod(1 + s/w_k), from the exact
    T by bisection: |T| and the phase both fall monotonically."""
    fx = bisect_log(lambda f: abs(poles_t(a0, poles, f)) > 1, 1e-6, 1e12)
    f180 = bisect_log(lambda f: pole_phase_deg(f, poles) < 180, 1e-6, 1e12)
    return fx, 180 - pole_phase_deg(fx, poles), f180, -20 * math.log10(abs(poles_t(a0, poles, f180)))


HAND_POLES = (1.0, 1e4, 1e5)
WIDE_POLES = (1.0, 2e4, 1e5)
A0_HAND = math.sqrt(1 + 1e8) * math.sqrt(2) * math.sqrt(1.01)
PM_HAND = 180 - math.degrees(math.atan(1e4)) - 45 - math.degrees(math.atan(0.1))
F180_BY_HAND = math.sqrt(1e4 * 1e5)
F180_HAND = bisect_log(lambda f: pole_phase_deg(f, HAND_POLES) < 180, 1e3, 1e6)
GM_HAND = -20 * math.log10(abs(poles_t(A0_HAND, HAND_POLES, F180_HAND)))
A0_TRACK_1K = A0_HAND / 2    # the tracking loop's gain at the 1 kHz bias


def expected_loops(bias):
    """Each stand-in loop's analytic (fx, PM, f180, GM) at a bias point: `track`'s A0 follows the bias
    current, f_track_a0 I / I_1k, with I / I_1k = ibias_<bias>_na / ibias_1k_na at 27 C."""
    ratio = BIAS_NA[bias] / BIAS_NA["1k"]
    return {"hand": analytic_margins(A0_HAND, HAND_POLES),
            "wide": analytic_margins(A0_HAND, WIDE_POLES),
            "track": analytic_margins(A0_TRACK_1K * ratio, HAND_POLES)}


# --- the stand-in's bench ---

def write_stand_in(path, **values):
    """The stand-in with the hand case's gains, the tracking loop's reference at the 1 kHz bias, its supply
    on the fake include's budget, and `values` over those."""
    base = {"f_hand_a0": repr(A0_HAND), "f_wide_a0": repr(A0_HAND), "f_track_a0": repr(A0_TRACK_1K),
            "f_i_ref": repr(BIAS_NA["1k"] * 1e-9), "f_idd_gain": repr(IDD_OVER_IO)}
    path.write_text(set_params(STAND_IN.read_text(), **{**base, **values}))
    return path


def stand_in_deck(loops, probed):
    """The bench for the probed stand-in, composed for SKY130 at tt as the module composes it, with the
    kit's model lines dropped (the stand-in has no transistor); the kit's init lines stay (run_bench)."""
    kit = get_kit("sky130")
    corner = kit.corners[0]
    deck = compose(lg.deck_text(DECK.read_text(), loops), kit, [probed, PREDICT["sky130"], FAKE_INCLUDE], corner)
    drop = kit.model_lines(corner.process)
    lines = deck.splitlines()
    assert all(line in lines for line in drop)
    return "\n".join(line for line in lines if line not in drop) + "\n"


def run_stand_in(loops_file, folder, **values):
    """The bench on the stand-in broken at the loops of `loops_file`, in `folder`; its figures and rows."""
    kit_name, cell, loops = lg.read_loops(loops_file)
    cell_file = write_stand_in(folder.parent / f"{folder.name}_cell.spice", **values)
    probed = folder.parent / f"{folder.name}_probed.spice"
    probed.write_text(lg.probe_netlist(cell_file.read_text(), cell, loops))
    return lg.run_bench(stand_in_deck(loops, probed), loops, folder, kit_name)


def tables_t(folder, loop, bias):
    """The run's two injections of one loop, read back: frequencies, v_x, v_y, i(Vprb)."""
    freq, (vx, vy) = lg.read_complex(folder / f"vinj_{loop}_{bias}.txt", 2)
    _, (ip,) = lg.read_complex(folder / f"iinj_{loop}_{bias}.txt", 1)
    return freq, vx, vy, ip


# --- 1. the hand case through the whole bench ---

def test_hand_numbers():
    """The hand values in two ways: PM = 180 - 89.9943 - 45 - 5.7106 = 39.2951 deg against the bisection
    of |T| = 1 (which finds 10 kHz); the phase crossover by hand, sqrt(1e9) = 31.623 kHz, against the
    exact bisection 31.625 kHz (atan(f) short of 90 deg by 1/f rad moves it up by 0.006 %); GM 17.775 dB
    at either."""
    fx, pm, f180, gm = analytic_margins(A0_HAND, HAND_POLES)
    assert A0_HAND == pytest.approx(14212.67, abs=0.01)
    assert abs(poles_t(A0_HAND, HAND_POLES, 1e4)) == pytest.approx(1, abs=1e-12)
    assert fx == pytest.approx(1e4, rel=1e-9)
    assert pm == pytest.approx(PM_HAND, abs=1e-6) and PM_HAND == pytest.approx(39.2951, abs=1e-4)
    assert f180 == pytest.approx(F180_HAND, rel=1e-9)
    assert F180_HAND == pytest.approx(F180_BY_HAND, rel=1e-4) and F180_HAND == pytest.approx(31624.5, abs=0.1)
    assert gm == pytest.approx(GM_HAND, abs=1e-9)
    assert GM_HAND == pytest.approx(-20 * math.log10(abs(poles_t(A0_HAND, HAND_POLES, F180_BY_HAND))), abs=0.01)
    assert GM_HAND == pytest.approx(17.775, abs=1e-3)


def test_hand_case_through_the_bench(runs, monkeypatch, capsys):
    """The stand-in's hand loop run as signoff runs the bench (main: $SIGNOFF_NETLIST the stand-in,
    $SIGNOFF_HEADER the corner, the bias and the budget): at every bias point the printed PM is 39.2951 deg
    within 0.3, the GM 17.775 dB within 0.2 and the crossover 10 kHz within 1 % (the loop's gain does not
    follow the bias), the least over the one loop is the same, and the supply is on its budget (the
    stand-in draws idd_over_io I exactly: 0 %).
    The tolerances catch a slip: T doubled reads PM 24.4 deg (crossover 15.3 kHz) and GM 11.8 dB; T's sign
    flipped moves the phase at the crossover by 180 deg (and the loop is refused); on this run's own tables,
    the injected current's share i_f with its sign swapped reads PM -89 deg, and T_v alone, the voltage
    injection without the current one, misses the break's loading (half the gate net's capacitance is the
    sink's gate) and reads GM 11.3 dB."""
    netlist = write_stand_in(runs / "stand_in.spice")
    header = runs / "header.spice"
    header.write_text(f"* the corner for the stand-in: SKY130 tt without its models\n.temp 27\n.param vdd=1.8\n"
                      f".include {PREDICT['sky130']}\n.include {FAKE_INCLUDE}\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert lg.main([str(LOOPS_HAND)]) == 0
    names = [f"{kind}_hand_{bias}_{unit}" for bias in lg.BIAS_POINTS
             for kind, unit in (("fx", "hz"), ("pm", "deg"), ("gm", "db"))]
    names += [f"{kind}_{bias}_{unit}" for bias in lg.BIAS_POINTS for kind, unit in (("pm", "deg"), ("gm", "db"))]
    printed = parse_figures(capsys.readouterr().out, names + ["idd_err_pct"])
    for bias in lg.BIAS_POINTS:
        assert printed[f"pm_hand_{bias}_deg"] == pytest.approx(PM_HAND, abs=PM_TOL_DEG)
        assert printed[f"gm_hand_{bias}_db"] == pytest.approx(GM_HAND, abs=GM_TOL_DB)
        assert printed[f"fx_hand_{bias}_hz"] == pytest.approx(1e4, rel=FX_TOL)
        assert printed[f"pm_{bias}_deg"] == printed[f"pm_hand_{bias}_deg"]
        assert printed[f"gm_{bias}_db"] == printed[f"gm_hand_{bias}_db"]
    assert printed["idd_err_pct"] == pytest.approx(0, abs=0.01)
    assert (runs / "probed.spice").is_file() and "least PM" in (runs / "loops.txt").read_text()

    # the slips the tolerances catch, on T by hand
    grid = bench_grid()
    doubled = lg.margins(grid, [2 * poles_t(A0_HAND, HAND_POLES, f) for f in grid])
    assert abs(doubled.pm_deg - PM_HAND) > 10 * PM_TOL_DEG and doubled.pm_deg == pytest.approx(24.38, abs=0.05)
    assert abs(doubled.gm_db - GM_HAND) > 10 * GM_TOL_DB      # 20 log10 2 = 6.02 dB
    flipped_phase = 180 + math.degrees(cmath.phase(-poles_t(A0_HAND, HAND_POLES, 1e4)))
    assert abs(flipped_phase - PM_HAND) == pytest.approx(180, abs=1e-9)
    # -T: its phase referred to the crossover (in (-360, 0]) is 180 degrees off, so its phase margin reads
    # 39.3 - 180 = -140.7 degrees, and as its phase never passes -180 in the sweep it is refused
    with pytest.raises(ConloopError, match=r"undecided \(phase margin -140\.7 degrees"):
        lg.margins(grid, [-poles_t(A0_HAND, HAND_POLES, f) for f in grid])
    # and on the run's own tables: the formula's two signs and the loading matter
    freq, vx, vy, ip = tables_t(runs / "loop", "hand", "1k")
    assert lg.margins(freq, lg.loop_gain(vx, vy, ip)).pm_deg == pytest.approx(printed["pm_hand_1k_deg"], abs=1e-3)
    swapped = lg.margins(freq, lg.loop_gain(vx, vy, [-i for i in ip]))
    assert abs(swapped.pm_deg - PM_HAND) > 10 * PM_TOL_DEG
    t_v_alone = lg.margins(freq, [-x / y for x, y in zip(vx, vy)])
    assert abs(t_v_alone.gm_db - GM_HAND) > 10 * GM_TOL_DB


# --- 2. several loops: the least at each bias point, in both orders ---

def test_least_loop_at_each_bias_point_in_both_orders(runs):
    """Three loops, listed in both orders (loglpf_fake_loops.toml and _reversed.toml): `hand` (PM 39.30
    deg, GM 17.78 dB), `wide` (its second pole at 20 kHz: crossover 12.08 kHz, PM 51.99 deg, phase
    crossover sqrt(2e4 1e5) = 44.7 kHz, GM 18.53 dB) and `track`, whose gain A0/2 at the 1 kHz bias follows
    the bias current (I / I_1k = 0.2822, 1, 3.228 at 300, 1k, 3k): PM 77.77, 55.30, 28.79 deg and GM
    17.775 + 6.02 - 20 log10(I / I_1k) = 34.79, 23.80, 13.62 dB. Each loop's figures at each bias point
    match the analytic ones there (PM 0.3 deg, GM 0.2 dB, crossover 1 %), and the tracking loop's differ
    between bias points by more than that, so a figure taken at another bias point shows. The least PM and
    GM are hand's at the 300 Hz and 1 kHz bias and track's at the 3 kHz, in either order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        forward, reversed_ = pool.map(lambda a: run_stand_in(*a),
                                      [(LOOPS_FORWARD, runs / "forward"), (LOOPS_REVERSED, runs / "reversed")])
    expected_least = {"300": "hand", "1k": "hand", "3k": "track"}
    track = {bias: expected_loops(bias)["track"] for bias in lg.BIAS_POINTS}
    for a, b in (("300", "1k"), ("1k", "3k"), ("300", "3k")):
        assert abs(track[a][1] - track[b][1]) > 10 * PM_TOL_DEG and abs(track[a][3] - track[b][3]) > 10 * GM_TOL_DB
    assert track["3k"][1] == pytest.approx(28.79, abs=0.01) and track["3k"][3] == pytest.approx(13.62, abs=0.01)
    for fig, rows in (forward, reversed_):
        for bias in lg.BIAS_POINTS:
            analytic = expected_loops(bias)
            for name, (fx, pm, _, gm) in analytic.items():
                assert fig[f"fx_{name}_{bias}_hz"] == pytest.approx(fx, rel=FX_TOL), (name, bias)
                assert fig[f"pm_{name}_{bias}_deg"] == pytest.approx(pm, abs=PM_TOL_DEG), (name, bias)
                assert fig[f"gm_{name}_{bias}_db"] == pytest.approx(gm, abs=GM_TOL_DB), (name, bias)
            least_pm = min(analytic, key=lambda n: analytic[n][1])
            least_gm = min(analytic, key=lambda n: analytic[n][3])
            assert least_pm == least_gm == expected_least[bias]
            assert fig[f"pm_{bias}_deg"] == fig[f"pm_{least_pm}_{bias}_deg"]
            assert fig[f"gm_{bias}_db"] == fig[f"gm_{least_gm}_{bias}_db"]
            assert f"{'least PM':10s} {bias:>5s} {least_pm}" in rows
            assert f"{'least GM':10s} {bias:>5s} {least_gm}" in rows
    assert forward[0] == pytest.approx(reversed_[0], rel=1e-9)


def budget_shape(errors_pct):
    """The stand-in's supply f_idd_gain I (1 + f_idd_sq I) + f_idd_const that is off its budget
    idd_over_io I by errors_pct[bias] at each bias point: with x = I / I_1k, err = a + b x + c / x, three
    unknowns from three bias points, so f_idd_gain = idd_over_io (1 + a), f_idd_sq = b / ((1 + a) I_1k),
    f_idd_const = c I_1k idd_over_io."""
    i_1k = BIAS_NA["1k"] * 1e-9
    ratios = [BIAS_NA[b] / BIAS_NA["1k"] for b in lg.BIAS_POINTS]
    targets = [errors_pct[b] / 100 for b in lg.BIAS_POINTS]
    a, b, c = (float(v) for v in np.linalg.solve([[1, x, 1 / x] for x in ratios], targets))
    return {"f_idd_gain": repr(IDD_OVER_IO * (1 + a)), "f_idd_sq": repr(b / ((1 + a) * i_1k)),
            "f_idd_const": repr(c * i_1k * IDD_OVER_IO)}


@pytest.mark.parametrize("errors_pct, refused", [
    ({"300": 4.9, "1k": 4.9, "3k": 4.9}, False),
    ({"300": -4.9, "1k": -4.9, "3k": -4.9}, False),
    ({"300": 5.1, "1k": 0, "3k": 0}, True),
    ({"300": 0, "1k": -5.1, "3k": 0}, True),
    ({"300": 0, "1k": 0, "3k": 5.1}, True),
], ids=["within_above", "within_below", "past_at_300_alone", "past_below_at_1k_alone", "past_at_3k_alone"])
def test_supply_budget_check(runs, errors_pct, refused):
    """The deck's false-point check (idd_tol_pct = 5 %) at each bias point: 4.9 % off at every bias point,
    above or below, runs and prints idd_err_pct = +-4.9 (the 1 kHz bias's, by hand 100 (1.049 - 1));
    5.1 % at one bias point alone, the other two on the budget, is refused, the deck naming the worst,
    5.1 % (the deck's worst is the greatest |error| over the bias points)."""
    assert DECK_PARAMS["idd_tol_pct"] == 5
    shape = budget_shape(errors_pct)
    if refused:
        with pytest.raises(SpiceError, match=r"false operating point: supply current 5\.(09|10)\d* % off"):
            run_stand_in(LOOPS_HAND, runs / "bench", **shape)
    else:
        fig, _ = run_stand_in(LOOPS_HAND, runs / "bench", **shape)
        assert fig["idd_err_pct"] == pytest.approx(errors_pct["1k"], abs=0.01)


# --- 3. margins, least and loop_gain on analytic arrays ---

def signoff_limit(prefix):
    """The one minimum of the signoff rows loop_<prefix>_* (signoff/loglpf_sky130.toml)."""
    specs = tomllib.loads(SIGNOFF_CONFIG.read_text())["spec"]
    limits = {s["min"] for s in specs if s["name"].startswith(f"loop_{prefix}_")}
    assert len([s for s in specs if s["name"].startswith(f"loop_{prefix}_")]) == 3 and len(limits) == 1
    return limits.pop()


@pytest.mark.parametrize("target_deg", [44.9, 45.1])
def test_phase_margin_either_side_of_the_row(target_deg):
    """The hand loop's poles with A0 set by bisection to a phase margin of 44.9 and 45.1 deg (the PM falls
    as A0 rises); sampled on the bench's sweep, margins reads it within 0.02 deg, so the first is under the
    rows' minimum (45, read from the signoff rows) and the second over."""
    limit = signoff_limit("pm")
    assert limit == 45
    a0 = bisect_log(lambda a: analytic_margins(a, HAND_POLES)[1] > target_deg, 1e2, 1e6)
    grid = bench_grid()
    pm = lg.margins(grid, [poles_t(a0, HAND_POLES, f) for f in grid]).pm_deg
    assert pm == pytest.approx(target_deg, abs=0.02)
    assert (pm >= limit) == (target_deg > limit)


@pytest.mark.parametrize("target_db", [9.9, 10.1])
def test_gain_margin_either_side_of_the_row(target_db):
    """The hand loop's poles with A0 = 10^(-GM/20) |den(f180)|: the phase crossover does not move with A0
    (31.625 kHz), so A0 follows in closed form; margins reads the GM within 0.01 dB, under the rows'
    minimum (10 dB, read from the signoff rows) for 9.9 and over it for 10.1."""
    limit = signoff_limit("gm")
    assert limit == 10
    a0 = 10 ** (-target_db / 20) / abs(poles_t(1.0, HAND_POLES, F180_HAND))
    grid = bench_grid()
    m = lg.margins(grid, [poles_t(a0, HAND_POLES, f) for f in grid])
    assert m.gm_db == pytest.approx(target_db, abs=0.01)
    assert m.f180_hz == pytest.approx(F180_HAND, rel=1e-3)
    assert (m.gm_db >= limit) == (target_db > limit)


def made_t(db, deg):
    """A made loop gain from its magnitude in dB and its phase in degrees at each sample."""
    return [10 ** (d / 20) * cmath.exp(1j * math.radians(p)) for d, p in zip(db, deg)]


DECADES = [10.0 ** k for k in range(10)]


@pytest.mark.parametrize("pm_first, pm_last", [(40, 55), (55, 40)])
def test_margins_least_phase_margin_over_crossings_in_both_orders(pm_first, pm_last):
    """|T| falls through 1 between 10 and 100 Hz, rises through it between 1 and 10 kHz and falls again
    between 100 kHz and 1 MHz, each time at the middle of the segment in log f (+10 dB to -10 dB) and with
    the phase flat across it: PMs pm_first, 60 and pm_last deg, at 10^1.5, 10^3.5 and 10^5.5 Hz. The PM is
    40 in both orders, the crossover the highest, 10^5.5 Hz; the phase passes -180 deg between -170 and
    -190 at -20 and -30 dB: GM 25 dB at 10^7.5 Hz."""
    p1, p3 = pm_first - 180, pm_last - 180
    db = [40, 10, -10, -10, 10, 10, -10, -20, -30, -40]
    deg = [-10, p1, p1, -120, -120, p3, p3, -170, -190, -200]
    m = lg.margins(DECADES, made_t(db, deg))
    assert m.pm_deg == pytest.approx(40, abs=1e-9)
    assert m.fx_hz == pytest.approx(10 ** 5.5, rel=1e-9)
    assert m.gm_db == pytest.approx(25, abs=1e-9) and m.f180_hz == pytest.approx(10 ** 7.5, rel=1e-9)
    assert m.t0_db == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize("gms, least_at", [((8, 12, 15), 10 ** 3.5), ((15, 12, 8), 10 ** 7.5)])
def test_margins_least_gain_margin_over_phase_crossings_in_both_orders(gms, least_at):
    """One crossover (10^1.5 Hz, PM 80 deg), then the phase passes -180 deg three times, down, up and down,
    each at the middle of a segment between -170 and -190 deg with |T| flat across it at -gm dB: the GM
    is the least of the three, 8 dB, where it was, in both orders."""
    g1, g2, g3 = (-g for g in gms)
    db = [40, 10, -10, g1, g1, g2, g2, g3, g3, -40]
    deg = [-10, -100, -100, -170, -190, -190, -170, -170, -190, -200]
    m = lg.margins(DECADES, made_t(db, deg))
    assert m.gm_db == pytest.approx(8, abs=1e-9)
    assert m.f180_hz == pytest.approx(least_at, rel=1e-9)
    assert m.pm_deg == pytest.approx(80, abs=1e-9) and m.fx_hz == pytest.approx(10 ** 1.5, rel=1e-9)


def test_margins_conditionally_stable_loop_reads_a_negative_gain_margin():
    """T = 1e10 (1 + s/wz)^2 / ((1 + s/wp1)^3 (1 + s/wp2)^2), fp1 = 1 Hz, fz = 1 kHz, fp2 = 1 MHz: three
    poles take the phase through -180 deg at about tan 60 deg = 1.73 Hz while |T| is about 1e10 / 8; the
    zeros bring it back up through -180 near 1 kHz (|T| about 20) and the crossover comes near 10 kHz;
    the second poles take it down again near 1 MHz (|T| about 0.005). The least GM is the first,
    -20 log10(1e10 / 8) = -181.9 dB by hand (the bisection's exact f and |T| against it within 0.05 dB),
    negative: the loop fails the row."""
    zeros, poles = (1e3, 1e3), (1.0, 1.0, 1.0, 1e6, 1e6)
    grid = [1e-3 * 10 ** (k / 40) for k in range(481)]      # 1 mHz to 1 GHz
    m = lg.margins(grid, [poles_t(1e10, poles, f, zeros) for f in grid])

    def lag(f):
        return pole_phase_deg(f, poles) - pole_phase_deg(f, zeros)
    f_a = bisect_log(lambda f: lag(f) < 180, 1.0, 10.0)
    gm_hand = -20 * math.log10(abs(poles_t(1e10, poles, f_a, zeros)))
    assert f_a == pytest.approx(math.tan(math.radians(60)), rel=0.01)
    assert gm_hand == pytest.approx(-20 * math.log10(1e10 / 8), abs=0.1)
    assert m.gm_db < 0 and m.gm_db == pytest.approx(gm_hand, abs=0.05)
    assert m.f180_hz == pytest.approx(f_a, rel=0.01)
    assert m.pm_deg > 45


def three_pole_samples(a0=A0_HAND, sign=1):
    """The hand loop's poles with gain a0 (times sign) on the bench's sweep: frequencies and T."""
    grid = bench_grid()
    return grid, [sign * poles_t(a0, HAND_POLES, f) for f in grid]


def refused_cases():
    """(id, frequencies, T, the error's words) for every loop gain margins must refuse."""
    grid, t = three_pole_samples()
    nan_t = list(t)
    nan_t[100] = complex(float("nan"), 0)
    zero_t = list(t)
    zero_t[100] = 0j
    falling = list(grid)
    falling[100], falling[101] = falling[101], falling[100]
    two_pole = [poles_t(A0_HAND, (1.0, 1e4), f) for f in grid]
    return [
        ("under_one_at_the_start", grid, [poles_t(0.5, HAND_POLES, f) for f in grid], "no loop gain over 1"),
        ("positive_loop", grid, three_pole_samples(sign=-1)[1], r"undecided \(phase margin -1[0-9.]+ degrees"),
        ("two_poles_no_phase_crossing", grid, two_pole, "gain margin is undecided"),
        ("no_crossover_in_the_sweep", grid[:200], t[:200], "never falls through 1"),
        ("frequencies_not_rising", falling, t, "positive and rise"),
        ("a_zero", grid, zero_t, "a zero or a value that is not finite"),
        ("a_nan", grid, nan_t, "a zero or a value that is not finite"),
        ("lengths_differ", grid, t[:-1], "two or more samples"),
        ("one_sample", grid[:1], t[:1], "two or more samples"),
    ]


@pytest.mark.parametrize("case", refused_cases(), ids=lambda c: c[0])
def test_margins_refuses(case):
    """An undecided margin is never a pass: a loop under 1 at the sweep's start (T0 = 0.5), a positive loop
    (T(0) = -A0, phase 180 deg: its phase margin, referred to the crossover, reads 180 degrees off, negative,
    and its phase never passes -180 in the sweep, so it is refused with that margin named), a two-pole loop (its phase only nears -180 deg), a sweep ending before the
    crossover (at 944 Hz, |T| = 15), and garbled samples each raise ConloopError."""
    _, freq, t, words = case
    with pytest.raises(ConloopError, match=words):
        lg.margins(freq, t)


def test_least_in_both_orders_and_on_a_tie():
    """least picks the smaller of unequal values in either order, the first in order on a tie, and
    refuses an empty table."""
    assert lg.least({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert lg.least({"b": 2.0, "a": 1.0}) == ("a", 1.0)
    assert lg.least({"a": -3.0, "b": 2.0, "c": -3.5}) == ("c", -3.5)
    assert lg.least({"a": 1.0, "b": 1.0}) == ("a", 1.0)
    assert lg.least({"b": 1.0, "a": 1.0}) == ("b", 1.0)
    with pytest.raises(ConloopError):
        lg.least({})


def test_loop_gain_by_hand():
    """Middlebrook's double injection on a driver of gain -A = -10, output impedance Z_o = 1 kohm, into a
    load Z_i = 4 kohm, solved by hand as the bench would see it. Voltage injected (v_y - v_x = 1 V):
    v_x = -(A + r) / (1 + A + r), v_y = 1 / (1 + A + r), r = Z_o / Z_i = 0.25, so T_v = 10.25. Current
    injected (1 A into x, v_x = v_y = v): v = 1 / (1/Z_i + (1 + A)/Z_o) = 88.89 V, i_f = v / Z_i = 0.02222 A
    (ngspice's i(Vprb) = -i_f), T_i = 1/i_f - 1 = 44. T = (10.25 * 44 - 1) / (10.25 + 44 + 2) = 8 =
    A Z_i / (Z_i + Z_o). The same with a capacitive load Z_i = -4j kohm: T = 10 (-4j) / (1 - 4j)."""
    a, z_o = 10.0, 1000.0
    for z_i, t_hand in ((4000.0, 8.0), (-4000j, 10 * -4j / (1 - 4j))):
        r = z_o / z_i
        vx, vy = -(a + r) / (1 + a + r), 1 / (1 + a + r)
        i_f = (1 / (1 / z_i + (1 + a) / z_o)) / z_i
        t = lg.loop_gain([vx], [vy], [-i_f])
        assert t[0] == pytest.approx(t_hand, rel=1e-12)
    with pytest.raises(ConloopError, match="neither side"):
        lg.loop_gain([1.0], [0j], [0.5])
    with pytest.raises(ConloopError, match="neither side"):
        lg.loop_gain([1.0], [1.0], [0j])
    with pytest.raises(ConloopError, match="differ in length"):
        lg.loop_gain([1.0, 1.0], [1.0], [0.5])


# --- 4. the tables, the loops files and the probed netlist ---

def wrdata_row(freq, values):
    """A row as ngspice's wrdata writes an ac plot: for each vector its frequency, real and imaginary part."""
    return "".join(f" {freq: .10e} {z.real: .10e} {z.imag: .10e}" for z in values) + " \n"


def test_read_complex_reads_a_wrdata_table(tmp_path):
    """Three rows of two vectors, written as wrdata writes them, read back to 1e-10."""
    rows = [(0.01, (-0.9999 + 4e-8j, 9.7e-5 + 4e-8j)), (0.0105925, (-0.5 - 1j, 2 + 3j)), (0.0112202, (1e-12j, -7.5))]
    path = tmp_path / "vinj.txt"
    path.write_text("".join(wrdata_row(f, v) for f, v in rows))
    freq, cols = lg.read_complex(path, 2)
    assert freq == pytest.approx([f for f, _ in rows], rel=1e-10)
    for k in range(2):
        assert cols[k] == pytest.approx([v[k] for _, v in rows], rel=1e-10, abs=1e-20)


GOOD_ROWS = [wrdata_row(1.0, (1 + 1j, 2j)), wrdata_row(2.0, (1 - 1j, 3 + 0j))]


@pytest.mark.parametrize("text, words", [
    (None, "no such table"),
    ("", "fewer than two rows"),
    (GOOD_ROWS[0], "fewer than two rows"),
    (GOOD_ROWS[0] + " 2.0 1.0 1.0 2.0 0.5\n", "5 numbers where 6"),
    (GOOD_ROWS[0] + " 2.0 1.0 1.0 2.0 0.5 abc\n", "not a row of numbers"),
    (GOOD_ROWS[0] + " 2.0 1.0 nan 2.0 0.5 0.5\n", "not finite"),
    (GOOD_ROWS[0] + " 2.0 1.0 1.0 2.1 0.5 0.5\n", "frequencies differ"),
    (GOOD_ROWS[0] + " 1.0 1.0 1.0 1.0 0.5 0.5\n", "do not rise"),
    (GOOD_ROWS[1] + GOOD_ROWS[0], "do not rise"),
], ids=["missing", "empty", "one_row", "short_row", "a_word", "nan", "frequencies_differ", "repeated_frequency",
        "falling_frequency"])
def test_read_complex_refuses(tmp_path, text, words):
    """A missing or empty table, a short row, a word, a nan, the columns' frequencies apart, and
    frequencies that repeat or fall each raise SpiceError (the good two-row table reads)."""
    path = tmp_path / "iinj.txt"
    path.write_text("".join(GOOD_ROWS))
    assert lg.read_complex(path, 2)[0] == [1.0, 2.0]
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(SpiceError, match=words):
        lg.read_complex(path, 2)


LOOP_ENTRY = '[[loop]]\nname = "{name}"\ndrain = "sa"\ngate = "da"\nsource = "vss"\n'


@pytest.mark.parametrize("text, words", [
    (None, "no such loops file"),
    ('kit = "sky130"\ncell = "loglpf"\n[[loop]\n', "cannot read"),
    ('kit = "sky130"\ncell = "loglpf"\n[[loop]]\nname = "a"\ndrain = "sa"\nsource = "vss"\n', "garbled"),
    ('kit = "sky130"\ncell = "loglpf"\n' + LOOP_ENTRY.format(name="a") + LOOP_ENTRY.format(name="a"), "named once"),
    ('kit = "sky130"\ncell = "loglpf"\n' + LOOP_ENTRY.format(name="Servo_a"), "lower-case name"),
    ('kit = "sky130"\ncell = "loglpf"\n' + LOOP_ENTRY.format(name="a").replace('"da"', '""'), "lower-case name"),
    ('kit = "sky130"\n' + LOOP_ENTRY.format(name="a"), "garbled"),
    ('kit = "sky130"\ncell = "loglpf"\nloop = []\n', "one or more"),
    ('kit = "sky130"\ncell = "loglpf"\n[loop]\nname = "a"\ndrain = "sa"\ngate = "da"\nsource = "vss"\n', "garbled"),
], ids=["missing", "garbled_toml", "no_gate", "two_of_one_name", "upper_case_name", "empty_gate", "no_cell",
        "no_loops", "a_table_not_a_list"])
def test_read_loops_refuses(tmp_path, text, words):
    """A missing file, garbled TOML, a loop without its gate (or an empty one), two loops of one name, an
    upper-case name, no cell, no loop, or [loop] for [[loop]] each raise ConloopError."""
    path = tmp_path / "loops.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConloopError, match=words):
        lg.read_loops(path)


# found by a test first written as a listed miss (2026-12-21): a name that is not a string raised TypeError
# from LOOP_NAME.match; read_loops now checks the types first
@pytest.mark.parametrize("name", ["5", '["a"]'], ids=["a_number", "a_list"])
def test_read_loops_refuses_a_name_that_is_not_a_string(tmp_path, name):
    """A loop's name that is a TOML number or a list is a garbled loops file: ConloopError, as for the
    other garbled entries."""
    path = tmp_path / "loops.toml"
    path.write_text('kit = "sky130"\ncell = "loglpf"\n' + LOOP_ENTRY.format(name="x").replace('"x"', name))
    with pytest.raises(ConloopError):
        lg.read_loops(path)


def test_read_loops_of_the_committed_files():
    """SKY130's loops file names the rail and servos A, B, C; SG13G2's a second rail, rail_m, as well."""
    for kit, names in (("sky130", ["rail", "servo_a", "servo_b", "servo_c"]),
                       ("sg13g2", ["rail", "rail_m", "servo_a", "servo_b", "servo_c"])):
        kit_name, cell, loops = lg.read_loops(LOOPS[kit])
        assert (kit_name, cell, [lp.name for lp in loops]) == (kit, "loglpf", names)


def spice_lines(text):
    """A netlist's lines with continuation lines joined, each as its words."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + line[1:].split()
        else:
            out.append(line.split())
    return out


def assert_only_the_breaks(before, after, cell, loops):
    """`after` holds the words of `before`, line by line, but for the gate of each loop's device (the
    instance x<device>, found by its drain, gate and source), which is brk_<loop>, and the loops' two probe
    lines each, just before the cell's .ends."""
    old, new = spice_lines(before), spice_lines(after)
    ends = next(i for i, w in enumerate(old) if w and w[0].lower() == ".ends"
                and any(x[:2] and x[0].lower() == ".subckt" and x[1] == cell for x in old[:i]))
    probes = []
    for lp in loops:
        probes += [[f"Vprb_{lp.name}", f"brk_{lp.name}", lp.gate, "dc", "0", "ac", "0"],
                   [f"Iprb_{lp.name}", "0", lp.gate, "dc", "0", "ac", "0"]]
    assert new[ends:ends + len(probes)] == probes
    assert len(new) == len(old) + len(probes)
    rest = new[:ends] + new[ends + len(probes):]
    broken = {}
    for was, now in zip(old, rest):
        if was != now:
            assert was[:2] + was[3:] == now[:2] + now[3:], (was, now)
            broken.setdefault(now[2], []).append(was[0].lower())
            assert [w.lower() for w in was[1:4]] in [[lp.drain, lp.gate, lp.source] for lp in loops]
    return broken


@pytest.mark.parametrize("kit", KITS)
def test_probe_netlist_on_the_committed_cell(kit):
    """The committed cell (continuation lines, .SUBCKT and .ENDS in upper case): each loop's device, and
    nothing else, gets brk_<loop> as its gate, and the probe's two lines a loop go in before .ends."""
    _, cell, loops = lg.read_loops(LOOPS[kit])
    text = CELL[kit].read_text()
    broken = assert_only_the_breaks(text, lg.probe_netlist(text, cell, loops), cell, loops)
    assert broken == {f"brk_{lp.name}": [f"x{lp.device.lower()}"] for lp in loops}


def one_line_netlist(text, cell):
    """The cell as signoff writes it into a run: a comment, `.subckt` and one line an instance, `.ends cell`."""
    lines = [" ".join(w) for w in spice_lines(text) if w and not w[0].startswith("*")]
    body = [ln for ln in lines if not ln.lower().startswith((".subckt", ".ends"))]
    ports = next(ln for ln in lines if ln.lower().startswith(".subckt")).split()[2:]
    return "\n".join([f"* {cell}", f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"]) + "\n"


def test_probe_netlist_on_a_one_line_an_instance_netlist():
    """The committed SKY130 cell written one line an instance, as signoff writes it: every line but the
    loops' devices is unchanged to the character, each device's gate is brk_<loop>, and the probe lines
    come before `.ends loglpf`."""
    _, cell, loops = lg.read_loops(LOOPS["sky130"])
    text = one_line_netlist(CELL["sky130"].read_text(), cell)
    probed = lg.probe_netlist(text, cell, loops)
    broken = assert_only_the_breaks(text, probed, cell, loops)
    assert broken == {f"brk_{lp.name}": [f"x{lp.device.lower()}"] for lp in loops}
    before, after = text.splitlines(), probed.splitlines()
    changed = [(a, b) for a, b in zip(before, after[:len(before) - 1]) if a != b]
    assert len(changed) == len(loops)
    assert after[-1] == ".ends loglpf"


PARALLEL = """* two parallel parts of one sink, and a device that shares only the sink's gate
.subckt loglpf vdd vss ibias iin iout
xNsA_1 sa da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10
MNsA_2 sa da vss vss nch w=0.42 l=10
xMoA da y sa vss sky130_fd_pr__nfet_01v8 w=15.5 l=15.5
xCsA da vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
.ends loglpf
"""


def test_probe_netlist_breaks_every_parallel_part():
    """Two instances (an X and an M line) with the loop's drain, gate and source are both broken; the
    device whose drain is the gate net and the capacitor on it are not."""
    loops = [lg.Loop("servo_a", "sa", "da", "vss", "NsA")]
    broken = assert_only_the_breaks(PARALLEL, lg.probe_netlist(PARALLEL, "loglpf", loops), "loglpf", loops)
    assert broken == {"brk_servo_a": ["xnsa_1", "mnsa_2"]}


@pytest.mark.parametrize("text, cell, loop, words", [
    (PARALLEL, "loglpf", lg.Loop("servo_a", "sa", "db", "vss"), "no transistor with drain sa, gate db"),
    (PARALLEL, "loglpf", lg.Loop("servo_a", "sb", "da", "vss"), "no transistor with drain sb"),
    (PARALLEL, "other", lg.Loop("servo_a", "sa", "da", "vss"), "no subcircuit other"),
    (PARALLEL.replace(".ends loglpf\n", ""), "loglpf", lg.Loop("servo_a", "sa", "da", "vss"), "no .ends"),
    (PARALLEL.replace("y sa vss", "brk_servo_a sa vss"), "loglpf", lg.Loop("servo_a", "sa", "da", "vss"),
     "already has a net brk_servo_a"),
], ids=["gate_absent", "drain_absent", "missing_subcircuit", "no_ends", "break_net_taken"])
def test_probe_netlist_refuses(text, cell, loop, words):
    """A loop whose device is not in the cell, a missing subcircuit or its .ends, and a cell that already
    has the break's net each raise ConloopError."""
    with pytest.raises(ConloopError, match=words):
        lg.probe_netlist(text, cell, [loop])


def test_main_refuses_outside_signoff(monkeypatch, capsys):
    """Without its arguments main prints its usage (exit 2); without signoff's variables it names them
    (exit 1)."""
    for var in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(var, raising=False)
    assert lg.main([]) == 2
    assert lg.main([str(LOOPS_HAND)]) == 1
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set" in capsys.readouterr().err


# --- 5. the real cells at tt ---

def real_cell_run(kit_name, folder):
    """The bench on the committed cell of a kit at tt, composed as the module composes it for signoff with
    the kit's models kept: its figures and rows."""
    kit = get_kit(kit_name)
    corner = kit.corners[0]
    assert corner.name == "tt"
    _, cell, loops = lg.read_loops(LOOPS[kit_name])
    probed = folder.parent / f"{folder.name}_probed.spice"
    probed.write_text(lg.probe_netlist(CELL[kit_name].read_text(), cell, loops))
    deck = compose(lg.deck_text(DECK.read_text(), loops), kit, [probed, PREDICT[kit_name], INCLUDE[kit_name]], corner)
    fig, rows = lg.run_bench(deck, loops, folder, kit_name)
    return loops, fig, rows


def every_figure(loops):
    """The names of every figure the bench gives for these loops: each loop's fx, PM and GM at each bias
    point, the least PM and GM at each bias point, and idd_err_pct."""
    names = [f"{kind}_{lp.name}_{bias}_{unit}" for bias in lg.BIAS_POINTS for lp in loops
             for kind, unit in (("fx", "hz"), ("pm", "deg"), ("gm", "db"))]
    return set(names) | {f"{k}_{b}_{u}" for b in lg.BIAS_POINTS for k, u in (("pm", "deg"), ("gm", "db"))} | {
        "idd_err_pct"}


def test_bench_on_the_sky130_cell_at_tt(runs):
    """The committed SKY130 cell at tt: every figure of every loop (rail, servo_a, servo_b, servo_c) at the
    three bias points is there and finite, each PM in 30..90 deg and GM in 5..40 dB, each bias point's
    least the least of its loops, and the supply within 5 % of its budget."""
    loops, fig, rows = real_cell_run("sky130", runs / "bench")
    print("\n".join(rows))
    assert [lp.name for lp in loops] == ["rail", "servo_a", "servo_b", "servo_c"]
    assert set(fig) == every_figure(loops) and all(math.isfinite(v) for v in fig.values())
    for bias in lg.BIAS_POINTS:
        pms = [fig[f"pm_{lp.name}_{bias}_deg"] for lp in loops]
        gms = [fig[f"gm_{lp.name}_{bias}_db"] for lp in loops]
        assert all(30 <= pm <= 90 for pm in pms), (bias, pms)
        assert all(5 <= gm <= 40 for gm in gms), (bias, gms)
        assert fig[f"pm_{bias}_deg"] == min(pms) and fig[f"gm_{bias}_db"] == min(gms)
    assert abs(fig["idd_err_pct"]) <= 5


@pytest.mark.xfail(strict=True, raises=ConloopError, reason=(
    "listed miss: the committed SG13G2 cell is refused at tt, for two reasons. (1) Its supply is 9.3 % over "
    "its budget at the 300 Hz bias (1k +0.96 %, 3k -4.84 %), so the deck stops at its false-point check; "
    "benches/loglpf_ac.sp refuses the same cell at tt for the same reason (9.28 %). (2) With that check "
    "widened by hand, both rails' loops (rail, rail_m) never pass -180 deg up to 100 MHz (least phase "
    "-174..-178 deg near 4-75 MHz, rising again after), so margins refuses them as 'gain margin is not "
    "measured'. That cell's corners are a later issue's."))
def test_bench_on_the_sg13g2_cell_at_tt(runs):
    """The committed SG13G2 cell at tt (its loops file holds a second rail, rail_m): the bench runs and
    every figure of every loop at the three bias points is there and finite (its margins are reported, not
    held to the rows: that cell's corners are a later issue's)."""
    loops, fig, rows = real_cell_run("sg13g2", runs / "bench")
    print("\n".join(rows))
    assert "rail_m" in [lp.name for lp in loops]
    assert set(fig) == every_figure(loops) and all(math.isfinite(v) for v in fig.values())
