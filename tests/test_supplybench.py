"""The loglpf supply bench (benches/loglpf_supply.sp) and its second way in conloop.stepbench.

The deck's coupling figures are held to hand cases on a stand-in cell of ideal elements, written here:
the output current is a known transconductance times v(vdd) (flat: the % of Iq follows by hand), or the
sum of series RLC branches from vdd copied to iout (resonances whose |i| = ripple / R at f0 = 1 / (2 pi
sqrt(L C)), computed here as complex numbers on the deck's own grid), with the greater resonance placed
below and above 280 kHz, and with a capacitor's coupling rising to the sweep's end. The supply's false
operating point is placed just past and just within its limit, both ways; a deck without its includes
fails. The second way's picks (value_at, greatest, greatest_local_max) are held to made sweeps in both
orders. The real cell's run at tt is tests/test_stepbench.py's (tt_result). As in
tests/test_stepbench.py, the stand-in's deck is composed as sign-off composes it and the kit's model
lines then taken out (it has no transistor).
"""

import math
from pathlib import Path

import numpy as np
import pytest

from conloop import ConloopError
from conloop import stepbench
from conloop.bench import compose
from conloop.kits import get_kit
from conloop.spice import Job, SpiceError, read_table, run, set_params

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / stepbench.SUPPLY_DECK
SUPPLY_PARAMS = stepbench.spice_params(DECK.read_text())
PREDICT_FILE = ROOT / "predict/loglpf_sky130.spice"
PREDICT = stepbench.spice_params(PREDICT_FILE.read_text())
IQ_TT = PREDICT["iq_over_io"] * PREDICT["ibias_1k_na"] * 1e-9   # at 27 C, T / 300.15 K = 1
IDD_OVER_IO = 19.0       # the stand-in include's budget, any value: the check compares like with like
RIPPLE = SUPPLY_PARAMS["ripple"]
IDD_TOL_PCT = SUPPLY_PARAMS["idd_tol_pct"]
FIGURES = stepbench.SUPPLY_FIGURES

FAKE = """* loglpf stand-in for tests/test_supplybench.py only: ideal elements, never a product cell. iin and
* ibias are held at f_v_iin and f_v_ibias; the supply draws f_idd_gain times the bias current (the
* include's idd_over_io: on budget). The output current is f_gm v(vdd) (Gout) plus copies by f_k1, f_k2
* and f_k3 of the currents from vdd through two series RLC branches (R L C to vss) and a capacitor f_c3;
* none of them carries a dc current except Gout, so the supply's budget is Bdd's alone.
.param f_v_iin = 0.6
.param f_v_ibias = 0.5
.param f_idd_gain = 19
.param f_gm = 0
.param f_k1 = 0
.param f_r1 = 1meg
.param f_l1 = 1
.param f_c1 = 1p
.param f_k2 = 0
.param f_r2 = 1meg
.param f_l2 = 1
.param f_c2 = 1p
.param f_k3 = 0
.param f_c3 = 1f
.subckt loglpf vdd vss ibias iin iout
Viin iin iin_h 0
Viinh iin_h vss {f_v_iin}
Vib ibias ib_h 0
Vibh ib_h vss {f_v_ibias}
Bdd vdd vss i = {f_idd_gain} * i(Vib)
Gout iout vss vdd vss {f_gm}
Va1 vdd a1 0
R1 a1 b1 {f_r1}
L1 b1 c1 {f_l1}
C1 c1 vss {f_c1}
F1 iout vss Va1 {f_k1}
Va2 vdd a2 0
R2 a2 b2 {f_r2}
L2 b2 c2 {f_l2}
C2 c2 vss {f_c2}
F2 iout vss Va2 {f_k2}
Va3 vdd a3 0
C3 a3 vss {f_c3}
F3 iout vss Va3 {f_k3}
.ends loglpf
"""

INCLUDE = (f"* the stand-in's benches' include: the supply budget and the benches' time scale\n"
           f".param idd_over_io = {IDD_OVER_IO}\n.param t_start_ms_na = 200\n")


def fake_job(folder, deck_values=None, include=True, predict=True, **values):
    """The supply deck on the stand-in cell with its parameters `values` (and the deck's own `deck_values`),
    at tt, the kit's model lines dropped; `include` and `predict` leave out the budget or the bias."""
    kit = get_kit("sky130")
    corner = kit.corners[0]
    assert (corner.name, corner.temp) == ("tt", 27)
    cell = folder.parent / f"{folder.name}_cell.spice"
    cell.write_text(set_params(FAKE, **{"f_idd_gain": IDD_OVER_IO, **values}))
    bench = folder.parent / f"{folder.name}_bench.spice"
    bench.write_text(INCLUDE)
    cells = [cell, *([PREDICT_FILE] if predict else []), *([bench] if include else [])]
    deck = set_params(DECK.read_text(), **(deck_values or {}))
    text = compose(deck, kit, cells, corner)
    models = set(kit.model_lines(corner.process))
    text = "\n".join(line for line in text.splitlines() if line not in models) + "\n"
    return Job(text, FIGURES, folder, init=tuple(kit.init_lines()))


def outcome(job):
    try:
        return run(job)
    except SpiceError as err:
        return err


def grid():
    """The deck's sweep: points_per_decade from f_start to f_stop (ngspice's `ac dec`)."""
    p = SUPPLY_PARAMS
    n = round(p["points_per_decade"] * math.log10(p["f_stop"] / p["f_start"]))
    return p["f_start"] * 10 ** (np.arange(n + 1) / p["points_per_decade"])


def rlc(r, f0, q):
    """A series RLC of resistance r, resonant at f0 with quality factor q = w0 L / r: (r, L, C)."""
    w0 = 2 * math.pi * f0
    ell = q * r / w0
    return r, ell, 1 / (w0 * w0 * ell)


def branch_current(f, r, ell, c):
    """The current of a series RLC under 1 V at f, complex: 1 / (r + j w L + 1 / (j w C))."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (r + 1j * w * ell + 1 / (1j * w * c))


def r_for(pct):
    """The series resistance whose resonance carries pct % of Iq per ripple: ripple / r = pct / 100 Iq."""
    return RIPPLE / (pct / 100 * IQ_TT)


# --- the hand cases on the stand-in ---

def test_flat_transconductance_by_hand(runs):
    """i(iout) = g v(vdd): the coupling is 100 g ripple / Iq at every frequency. g = 1.5 Iq / V gives
    1.5 % per 10 mV (a factor 2 in the deck, a lost ripple scale or an Iq of Io would show)."""
    g = 1.5 * IQ_TT
    assert 100 * g * 10e-3 / IQ_TT == pytest.approx(1.5)
    fig = run(fake_job(runs / "flat", f_gm=g))
    for name in ("coupling_100k_pct", "coupling_280k_pct", "coupling_peak_pct"):
        assert fig[name] == pytest.approx(1.5, rel=1e-5), name
    assert fig["idd_err_pct"] == pytest.approx(0, abs=1e-6)


def test_figures_are_per_10_mv_whatever_the_ripple(runs):
    """Twice the ripple in the deck, the same figures: each is scaled to ripple_ref (10 mV)."""
    g = 1.5 * IQ_TT
    fig = run(fake_job(runs / "ripple", deck_values={"ripple": 2 * RIPPLE}, f_gm=g))
    assert fig["coupling_100k_pct"] == pytest.approx(1.5, rel=1e-5)


# resonances of Q = 4 as (% of Iq per 10 mV at resonance, f0): 3 % and 2 % at 150 kHz and 500 kHz, either
# one the greater; and the 150 kHz one alone under a capacitor's coupling that reaches 6 % of Iq at 1 MHz
F_LOW, F_HIGH, Q = 150e3, 500e3, 4.0
C_RISE = 0.06 * IQ_TT / (2 * math.pi * 1e6 * RIPPLE)
CASES = {
    "greater_below_280k": (((3.0, F_LOW), (2.0, F_HIGH)), 0.0),
    "greater_above_280k": (((2.0, F_LOW), (3.0, F_HIGH)), 0.0),
    "rising_to_the_end": (((3.0, F_LOW),), C_RISE),
}


def hand_coupling(branches, c_rise, f):
    """The stand-in's coupling by hand at f, % of Iq per 10 mV: |sum of the branch currents| ripple / Iq."""
    i = 2j * np.pi * np.asarray(f, dtype=float) * c_rise
    for pct, f0 in branches:
        i = i + branch_current(f, *rlc(r_for(pct), f0, Q))
    return 100 * np.abs(i) * RIPPLE / IQ_TT


@pytest.mark.parametrize("case", list(CASES))
def test_resonances_by_hand_and_the_peak_in_both_orders(runs, case):
    """Resonant branches: the deck's figures against the same sums computed here. The greatest point and
    the greatest local maximum lie at the grid point nearest the greater resonance, below 280 kHz in one
    case and above it in the other; with a capacitor's coupling rising at 20 dB/decade the greatest point
    is the sweep's end (1 MHz: 6 % of Iq from the capacitor, less a little from the branch, inductive
    there) while the greatest local maximum stays at the resonance. The hand local maxima are found here with a loop of their own."""
    branches, c_rise = CASES[case]
    values = {}
    for k, (pct, f0) in enumerate(branches, 1):
        r, ell, c = rlc(r_for(pct), f0, Q)
        values.update({f"f_k{k}": 1, f"f_r{k}": r, f"f_l{k}": ell, f"f_c{k}": c})
    if c_rise:
        values.update(f_k3=1, f_c3=c_rise)
    fig = run(fake_job(runs / case, **values))

    f = grid()
    hand = hand_coupling(branches, c_rise, f)
    k_peak = int(np.argmax(hand))
    local = [k for k in range(1, f.size - 1) if hand[k] > hand[k - 1] and hand[k] >= hand[k + 1]]
    k_res = max(local, key=lambda k: hand[k])
    pct, greater = max(branches)
    # the greater resonance is near its branch's own peak (the other branch or the capacitor adds a little)
    assert f[k_res] == pytest.approx(greater, rel=0.05)   # within 4 grid steps
    assert hand[k_res] == pytest.approx(pct, rel=0.1)
    if c_rise:
        assert k_peak == f.size - 1 and hand[k_peak] > hand[k_res]
    else:
        assert k_peak == k_res
    assert fig["coupling_peak_hz"] == pytest.approx(f[k_peak], rel=1e-5)
    assert fig["coupling_peak_pct"] == pytest.approx(hand[k_peak], rel=1e-5)
    assert fig["coupling_res_hz"] == pytest.approx(f[k_res], rel=1e-5)
    assert fig["coupling_res_pct"] == pytest.approx(hand[k_res], rel=1e-5)
    # 100 kHz is a grid point; 280 kHz lies between two, where the deck interpolates linearly
    assert fig["coupling_100k_pct"] == pytest.approx(hand_coupling(branches, c_rise, 100e3), rel=1e-5)
    assert fig["coupling_280k_pct"] == pytest.approx(hand_coupling(branches, c_rise, 280e3), rel=2e-3)
    # and the second way reads the deck's sweep to the same figures
    table = read_table(runs / case / "supply.txt", stepbench.SUPPLY_COLUMNS)
    second = stepbench.recompute_supply(table, SUPPLY_PARAMS, IQ_TT)
    assert stepbench.disagreements(fig, second) == []


@pytest.mark.parametrize("e_pct, passes", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_false_operating_point_fails_the_run(runs, e_pct, passes):
    """The supply current e_pct % off idd_over_io ibias(T): within idd_tol_pct (5 %) the run prints
    idd_err_pct = e_pct; just past it, either way, it exits 1 with the false-point Error and no figure."""
    result = outcome(fake_job(runs / "idd", f_idd_gain=IDD_OVER_IO * (1 + e_pct / 100), f_gm=IQ_TT))
    if passes:
        assert isinstance(result, dict), result
        assert result["idd_err_pct"] == pytest.approx(e_pct, abs=1e-4)
    else:
        assert isinstance(result, SpiceError) and "false operating point" in str(result), result
        assert "coupling_100k_pct =" not in (runs / "idd/run.out").read_text()


@pytest.mark.parametrize("missing", ["include", "predict"])
def test_deck_without_an_input_file_fails(runs, missing):
    """Without the benches' include (idd_over_io) or the prediction (the bias, iq_over_io) ngspice names
    the undefined parameter and the run fails; nothing defaults it to zero."""
    job = fake_job(runs / "missing", include=missing != "include", predict=missing != "predict", f_gm=IQ_TT)
    with pytest.raises(SpiceError):
        run(job)
    out = (runs / "missing/run.out").read_text()
    assert "Undefined parameter" in out
    assert "coupling_100k_pct =" not in out


def test_deck_sets_every_number_by_param():
    """The sweep, the two frequencies, the ripple and the tolerance are .param lines the second way reads."""
    for name in ("f_start", "f_stop", "points_per_decade", "f_under", "f_old_res", "ripple", "ripple_ref",
                 "idd_tol_pct"):
        assert name in SUPPLY_PARAMS, name
    assert (SUPPLY_PARAMS["f_start"], SUPPLY_PARAMS["f_stop"]) == (10e3, 1e6)
    assert (SUPPLY_PARAMS["f_under"], SUPPLY_PARAMS["f_old_res"]) == (100e3, 280e3)
    assert SUPPLY_PARAMS["ripple"] == SUPPLY_PARAMS["ripple_ref"] == pytest.approx(10e-3)


# --- the second way's picks on made sweeps ---

F5 = [1.0, 2.0, 3.0, 4.0, 5.0]


@pytest.mark.parametrize("y, value, at", [
    ([0, 2, 1, 3, 2], 3, 4.0),     # the greater local maximum second
    ([0, 3, 1, 2, 1], 3, 2.0),     # the greater first
    ([0, 2, 1, 2, 1], 2, 2.0),     # a tie: the first
    ([0, 2, 2, 1, 0], 2, 2.0),     # a plateau: its first point
])
def test_greatest_local_max_in_both_orders(y, value, at):
    assert stepbench.greatest_local_max(F5, y) == (value, at)


def test_greatest_local_max_is_not_the_sweeps_end():
    """A sweep rising to its end: the greatest point is the end, the greatest local maximum the hump;
    a sweep that only rises or only falls has none (0, 0)."""
    y = [1, 2, 1, 4, 5]
    assert stepbench.greatest(F5, y) == (5, 5.0)
    assert stepbench.greatest_local_max(F5, y) == (2, 2.0)
    assert stepbench.greatest_local_max(F5, [1, 2, 3, 4, 5]) == (0.0, 0.0)
    assert stepbench.greatest_local_max(F5, [5, 4, 3, 2, 1]) == (0.0, 0.0)


@pytest.mark.parametrize("y, value, at", [([1, 5, 2, 4, 3], 5, 2.0), ([1, 4, 2, 5, 3], 5, 4.0),
                                          ([5, 1, 5, 1, 1], 5, 1.0)])
def test_greatest_in_both_orders(y, value, at):
    assert stepbench.greatest(F5, y) == (value, at)


def test_value_at_interpolates_in_frequency_and_refuses_outside():
    f, y = [1.0, 2.0, 4.0], [0.0, 10.0, 30.0]
    assert stepbench.value_at(f, y, 3.0) == pytest.approx(20.0)
    assert stepbench.value_at(f, y, 4.0) == pytest.approx(30.0)      # at the sweep's end
    with pytest.raises(ConloopError, match="outside the sweep"):
        stepbench.value_at(f, y, 4.0 * (1 + 1e-9))                   # just past it
    with pytest.raises(ConloopError, match="outside the sweep"):
        stepbench.value_at(f, y, 1.0 * (1 - 1e-9))


@pytest.mark.parametrize("f, y, why", [
    ([1.0, 3.0, 2.0], [0, 1, 2], "rising order"),
    ([1.0, 2.0, 2.0], [0, 1, 2], "rising order"),
    ([1.0, 2.0, 3.0], [0, 1], "frequencies against"),
    ([1.0, 2.0], [0, 1], "at least three"),
])
def test_garbled_sweeps_are_refused(f, y, why):
    with pytest.raises(ConloopError, match=why):
        stepbench.greatest(f, y)
    with pytest.raises(ConloopError, match=why):
        stepbench.greatest_local_max(f, y)


def test_negative_magnitude_is_refused():
    with pytest.raises(ConloopError, match="negative"):
        stepbench.greatest_local_max(F5, [0, 2, -1, 3, 2])


def test_recompute_supply_by_hand():
    """|i(vo)| of 0.01 Iq at 100 kHz, 0.02 Iq and 0.04 Iq either side of 280 kHz, 0.05 Iq at a hump at
    200 kHz and 0.06 Iq at the end: 1 % at 100 kHz, 2 + 2 x 60/180 % at 280 kHz, peak 6 % at 1 MHz, the
    hump 5 % at 200 kHz; with twice the ripple in the deck each is halved (per 10 mV)."""
    table = {"scale": [10e3, 100e3, 200e3, 220e3, 400e3, 1e6],
             "iout_mag": [x * IQ_TT for x in (0.005, 0.01, 0.05, 0.02, 0.04, 0.06)]}
    fig = stepbench.recompute_supply(table, SUPPLY_PARAMS, IQ_TT)
    assert fig == pytest.approx({"coupling_100k_pct": 1.0, "coupling_280k_pct": 2 + 2 * 60 / 180,
                                 "coupling_peak_pct": 6.0, "coupling_peak_hz": 1e6,
                                 "coupling_res_pct": 5.0, "coupling_res_hz": 200e3})
    half = stepbench.recompute_supply(table, {**SUPPLY_PARAMS, "ripple": 2 * RIPPLE}, IQ_TT)
    assert half["coupling_100k_pct"] == pytest.approx(0.5)
    with pytest.raises(ConloopError, match="positive"):
        stepbench.recompute_supply(table, SUPPLY_PARAMS, 0.0)
    with pytest.raises(KeyError):
        stepbench.recompute_supply({"scale": table["scale"]}, SUPPLY_PARAMS, IQ_TT)


def test_a_peak_frequency_one_step_off_disagrees():
    """The second way's tolerance for a frequency: one grid step (1.2 %) off is a disagreement, the
    deck's six printed digits are not."""
    step = 10 ** (1 / SUPPLY_PARAMS["points_per_decade"])
    assert stepbench.disagreements({"coupling_peak_hz": 275423.0}, {"coupling_peak_hz": 275422.87}) == []
    assert stepbench.disagreements({"coupling_peak_hz": 275423.0}, {"coupling_peak_hz": 275422.87 * step})


def test_garbled_supply_table_is_refused(runs):
    """supply.txt with a row of three numbers where two were written, or missing: read_table refuses it."""
    path = runs / "supply.txt"
    path.write_text(" 1.0e+04  8.0e-11 \n 1.01e+04  8.1e-11  3.0 \n")
    with pytest.raises(SpiceError, match="numbers where 2"):
        read_table(path, stepbench.SUPPLY_COLUMNS)
    with pytest.raises(SpiceError, match="no such table"):
        read_table(runs / "none.txt", stepbench.SUPPLY_COLUMNS)
