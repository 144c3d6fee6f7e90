"""The loglpf bench decks (benches/loglpf_op.sp, loglpf_ac.sp, loglpf_thd.sp).

The op bench's operating-point check and the ac bench's sign and supply rules are run on fake `loglpf`
cells of ideal elements (tests/fixtures/loglpf_fake/), whose inner nodes and currents each test places
just past and just within a limit; the THD bench's own computation, cut from the deck, is run on a
made signal with known harmonics; and the op bench runs once on the real cell at tt.

The fake cells have no transistor, so their decks are composed as signoff composes them (conloop.bench)
and then the kit's model lines are taken out again: a run takes about 0.06 s instead of 0.6 s, and
`test_op_fake_alike_with_and_without_the_kit_models` shows that the figures do not change.
U_T = k T / q is computed here from the SI constants, not read from the decks.
"""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conloop.bench import compose
from conloop.kits import get_kit
from conloop.spice import Job, SpiceError, run, set_params

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FAKE_OP = ROOT / "tests/fixtures/loglpf_fake/loglpf_fake_op.spice"
FAKE_AC = ROOT / "tests/fixtures/loglpf_fake/loglpf_fake_ac.spice"
CELL = ROOT / "cells/sky130/loglpf.spice"
PREDICT = ROOT / "predict/loglpf_sky130.spice"
BUDGET = ROOT / "cells/sky130/loglpf_budget.spice"

K_B = 1.380649e-23       # J/K, exact in the SI
Q_E = 1.602176634e-19    # C, exact in the SI
T_TT = 273.15 + 27       # the tt corner, K
UT = K_B * T_TT / Q_E
VT4 = 4 * UT
VDD = 1.8                # the tt corner's supply
NODE_TOL_V = 1e-3        # the op bench's node_tol_v
IDD_TOL_PCT = 5.0        # the benches' idd_tol_pct

OP_FIGURES = ("offset_pct", "idd_ua", "idd_3k_ua", "idd_err_pct", "vds_margin_v", "cascode_margin_v",
              "node_min_v", "node_max_v", "servo_margin_v")
# doc/synthesis.md, the table of dc sensitivities: the offset's +1 and -1 devices (design review R15)
OFFSET_SIGN = {"mout": 1, "mb1": 1, "moc": 1, "np": 1, "min": -1, "mob": -1, "mb2": -1, "nq": -1,
               "pob": 1, "pb1c": 1, "pout": 1, "pq": 1, "poc": -1, "pb1d": -1, "pod": -1, "pd": -1}
R15_FIGURES = tuple(f"vds_{dev}_v" for dev in OFFSET_SIGN) + ("vds_sum_n_mv", "vds_sum_p_mv")
AC_FIGURES = ("gain_db", "fc_hz", "fc_300_hz", "fc_3k_hz", "peak_db", "atten_10fc_db", "re_20hz",
              "idd_err_pct")
# every matched device of benches/loglpf_op.sp and the fake's parameter that sets its V_DS (V_SD)
NMOS = ("min", "mout", "ma", "moa", "mb1", "mob", "mb2", "moc", "nd", "np", "nq", "n2o")
PMOS = ("pd", "poa", "pob", "poc", "pq", "pad", "pac", "pb1d", "pb1c", "pod", "pout")
VDS_PARAM = {**{d: f"f_vds_{d}" for d in NMOS}, **{d: f"f_vsd_{d}" for d in PMOS}}


def spice_params(path):
    """The `.param name = value` lines of a parameter file (plain numbers; SPICE suffixes m, p, meg)."""
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M):
        m = re.fullmatch(r"([-+0-9.eE]+)(meg|k|m|u|n|p)?", value.lower())
        found[name.lower()] = float(m.group(1)) * scale.get(m.group(2), 1.0)
    return found


PRED = spice_params(PREDICT)
IDD_OVER_IO = spice_params(BUDGET)["idd_over_io"]
I_1K = PRED["ibias_1k_na"] * 1e-9    # the bias at 27 C is the prediction's value (T / 300.15 K = 1)
I_3K = PRED["ibias_3k_na"] * 1e-9
I_300 = PRED["ibias_300_na"] * 1e-9
FAKE = spice_params(FAKE_OP)         # the op fake's defaults: its nominal operating point


def tt():
    """SKY130 and its first corner, tt: 27 C, where T / 300.15 K = 1, and 1.8 V."""
    kit = get_kit("sky130")
    corner = kit.corners[0]
    assert (corner.name, corner.temp, corner.vdd) == ("tt", 27, VDD)
    return kit, corner


def fake_job(bench, cells, folder, figures, models=False):
    """A bench composed for tt with the cells given; the kit's model lines are dropped unless `models`
    (the fake cells hold no transistor). The kit's init lines (HSPICE mode) stay in either case."""
    kit, corner = tt()
    deck = compose((BENCHES / bench).read_text(), kit, cells, corner)
    if not models:
        lines = deck.splitlines()
        drop = kit.model_lines(corner.process)
        assert all(line in lines for line in drop)
        deck = "\n".join(line for line in lines if line not in drop) + "\n"
    return Job(deck, tuple(figures), folder, init=tuple(kit.init_lines()))


def fake_cell(fixture, path, **values):
    """The fixture with its `.param` defaults overridden, written beside the run folders (run() empties
    a run's own folder)."""
    path.write_text(set_params(fixture.read_text(), **values))
    return path


def at_3k(text, values):
    """The fake's text with each named source's value moved at the 3 kHz bias: its voltage source
    `V... {param}` becomes a B source worth {param} at the 1 kHz bias and the value given at the 3 kHz
    one (through the fake's node sel, 0 and 1 at those bias points)."""
    for param, value in values.items():
        pattern = re.compile(rf"^V(\w+) (\w+) (\w+) \{{{param}\}}$", re.M)
        text, n = pattern.subn(
            lambda m: f"B{m[1]} {m[2]} {m[3]} v = {{{param}}} + ({value!r} - {{{param}}}) * v(sel)", text)
        assert n == 1, param
    return text


def op_job(folder, figures=OP_FIGURES, models=False, shift_3k=None, **values):
    """The op bench on the op fake with its parameters `values` (at both bias points) and `shift_3k`
    (parameter: value at the 3 kHz bias alone)."""
    cell = fake_cell(FAKE_OP, folder.parent / f"{folder.name}_cell.spice", f_i_1k=I_1K, f_i_3k=I_3K, **values)
    cell.write_text(at_3k(cell.read_text(), shift_3k or {}))
    return fake_job("loglpf_op.sp", [cell, PREDICT, BUDGET], folder, figures, models)


# Where a test places a value: at both bias points, or at one alone with the other at the nominal
# default. The op deck holds the check's code twice, once for each bias point (lines 70-138, 153-215).
WHERE = ("both", "1k_alone", "3k_alone")


def placed(where, **values):
    """op_job's keyword arguments that put each named parameter at its value where asked."""
    if where == "both":
        return dict(values)
    if where == "1k_alone":
        return {**values, "shift_3k": {p: FAKE[p] for p in values}}
    return {"shift_3k": dict(values)}


def ac_job(folder, figures=AC_FIGURES, **values):
    """The ac bench on the ac fake with its parameters `values`."""
    cell = fake_cell(FAKE_AC, folder.parent / f"{folder.name}_cell.spice", **values)
    return fake_job("loglpf_ac.sp", [cell, PREDICT, BUDGET], folder, figures)


def outcome(job):
    """The figures of a run, or the SpiceError that refused it."""
    try:
        return run(job)
    except SpiceError as err:
        return err


def run_all(jobs):
    """Independent runs, two at a time (one ngspice a worker)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(outcome, jobs))


OP_ERROR = re.compile(r"least V_DS - 4 U_T (\S+) V \(cascodes (\S+) V\), nodes (\S+) to (\S+) V "
                      r"\(supply 0 to (\S+) V\), servo margin (\S+) V, supply current (\S+) % \(1 kHz bias\) "
                      r"and (\S+) % \(3 kHz bias\) off")


def op_failure(result):
    """The op bench's Error line, read back: its quantities, and which of them are past their limits."""
    assert isinstance(result, SpiceError), f"the run passed: {result}"
    m = OP_ERROR.search(str(result))
    assert m, f"not the op bench's operating-point error: {result}"
    q = dict(zip(("vds", "cascode", "lo", "hi", "top", "servo", "idd_err", "idd_err_3k"), map(float, m.groups())))
    past = {name for name, bad in (("vds", q["vds"] < 0), ("cascode", q["cascode"] < 0),
                                   ("node_low", q["lo"] < -NODE_TOL_V),
                                   ("node_high", q["hi"] > q["top"] + NODE_TOL_V),
                                   ("servo", q["servo"] < 0),
                                   ("supply", max(abs(q["idd_err"]), abs(q["idd_err_3k"])) > IDD_TOL_PCT)) if bad}
    return q, past


# --- the decks' texts ---

@pytest.mark.parametrize("bench", ["loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"])
def test_bench_instantiates_the_cell_by_its_ports(bench):
    """The fakes stand in for the cell through its pins alone: each deck must instantiate `loglpf` with
    the port order of cells/sky130/loglpf.spice and read the composer's {vdd}."""
    text = (BENCHES / bench).read_text()
    assert re.search(r"^Xdut vdd vss ibias iin iout loglpf$", text, re.M)
    assert re.search(r"^\.SUBCKT loglpf\n\+ vdd vss ibias iin iout\s*$", CELL.read_text(), re.M)
    assert re.search(r"^Vdd vdd 0 \{vdd\}$", text, re.M)


def test_bench_tolerances_are_the_ones_tested_here():
    """The limits below are placed about node_tol_v = 1 mV and idd_tol_pct = 5; if a deck changes them,
    the cases just past and just within must move with them."""
    op, ac, thd = ((BENCHES / b).read_text() for b in ("loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"))
    assert re.search(r"^\.param node_tol_v = 1m\b", op, re.M)
    for text in (op, ac, thd):
        assert re.search(r"^\.param idd_tol_pct = 5$", text, re.M)


def test_every_limits_figure_is_printed_by_its_deck():
    """Every op., ac. and thd. figure that signoff/loglpf_sky130.limits.toml judges is echoed by the
    deck of that name as `NAME = value` (a text check; signoff reads those lines)."""
    limits = tomllib.loads((ROOT / "signoff/loglpf_sky130.limits.toml").read_text())
    wanted = {s["figure"] for s in limits["spec"] if s["figure"].split(".")[0] in ("op", "ac", "thd")}
    assert {f.split(".")[0] for f in wanted} == {"op", "ac", "thd"}
    for figure in sorted(wanted):
        deck, name = figure.split(".")
        assert f'echo "{name} = ' in (BENCHES / f"loglpf_{deck}.sp").read_text(), figure


def test_op_deck_echoes_the_figures_its_comment_lists():
    """The op deck prints exactly the figures its comment block lists: the check's figures, the R15
    V_DS of the sixteen devices of offset sensitivity +-1 (doc/synthesis.md) and their two sums."""
    printed = re.findall(r'echo "(\w+) = ', (BENCHES / "loglpf_op.sp").read_text())
    assert len(printed) == len(set(printed))
    assert set(printed) == set(OP_FIGURES + R15_FIGURES)


# --- the op bench on the fake cell ---

def test_op_fake_nominal_passes_with_hand_figures(runs):
    """The nominal fake (every V_DS 0.3 V, gates 1 V, supply on its budget) passes and prints every
    figure: the margins are the least V_DS (0.3 V) and the least cascode V_DS (0.4 V) less 4 U_T, the
    nodes span 0.3 to 1.5 V, the servo's least distance is MoA's 0.3 V, and the supply is the budget's
    idd_over_io ibias at both bias points, with no offset."""
    fig = run(op_job(runs / "nominal", OP_FIGURES + R15_FIGURES))
    assert fig["vds_margin_v"] == pytest.approx(0.3 - VT4, abs=1e-6)
    assert fig["cascode_margin_v"] == pytest.approx(0.4 - VT4, abs=1e-6)
    assert fig["node_min_v"] == pytest.approx(0.3, abs=1e-9)
    assert fig["node_max_v"] == pytest.approx(1.5, abs=1e-9)
    assert fig["servo_margin_v"] == pytest.approx(0.3 - VT4, abs=1e-6)
    assert fig["idd_ua"] == pytest.approx(IDD_OVER_IO * I_1K * 1e6, rel=1e-5)
    assert fig["idd_3k_ua"] == pytest.approx(IDD_OVER_IO * I_3K * 1e6, rel=1e-5)
    assert abs(fig["idd_err_pct"]) < 1e-6 and fig["offset_pct"] == 0
    assert all(fig[f"vds_{dev}_v"] == pytest.approx(0.3, abs=1e-9) for dev in OFFSET_SIGN)


def test_op_fake_alike_with_and_without_the_kit_models(runs):
    """The kit's model lines change nothing in a deck of ideal elements: the nominal fake's figures are
    the same with them (as signoff composes the deck) and without them (as the other fake tests run)."""
    with_models, without = run_all([op_job(runs / "models", OP_FIGURES + R15_FIGURES, models=True),
                                    op_job(runs / "plain", OP_FIGURES + R15_FIGURES)])
    assert with_models == without


def test_op_offset_and_supply_by_hand(runs):
    """offset_pct = 100 I / (iq_over_io ibias) for a current I pushed out of iout, positive out of the
    port and negative into it; idd_ua and idd_3k_ua are the fake's supply current idd_over_io (1 + e)
    ibias at each bias point (it follows the bias current, as the block's pmos branches do), and
    idd_err_pct is e."""
    i_out, e = 0.5e-9, 0.02
    out, into = run_all([op_job(runs / "out", f_iout=i_out, f_idd_gain=IDD_OVER_IO * (1 + e)),
                         op_job(runs / "into", f_iout=-i_out, f_idd_gain=IDD_OVER_IO * (1 - e))])
    offset = 100 * i_out / (PRED["iq_over_io"] * I_1K)
    assert offset == pytest.approx(1.3818, abs=1e-4)     # the hand value
    assert out["offset_pct"] == pytest.approx(offset, rel=1e-5)
    assert into["offset_pct"] == pytest.approx(-offset, rel=1e-5)
    for fig, sign in ((out, 1), (into, -1)):
        assert fig["idd_ua"] == pytest.approx(IDD_OVER_IO * (1 + sign * e) * I_1K * 1e6, rel=1e-5)
        assert fig["idd_3k_ua"] == pytest.approx(IDD_OVER_IO * (1 + sign * e) * I_3K * 1e6, rel=1e-5)
        assert fig["idd_err_pct"] == pytest.approx(100 * sign * e, abs=1e-4)


def test_op_r15_figures_and_their_signed_sums(runs):
    """Each vds_<dev>_v is its own device's V_DS at the 1 kHz bias (each set to a different value, and
    all moved by 50 mV at the 3 kHz bias), and the sums are 1000 sum s_k V_DS,k in mV with the offset's
    signs of doc/synthesis.md, over nmos and pmos apart."""
    values = {dev: round(0.20 + 0.01 * i, 3) for i, dev in enumerate(OFFSET_SIGN)}
    fig = run(op_job(runs / "r15", OP_FIGURES + R15_FIGURES,
                     shift_3k={VDS_PARAM[d]: v + 0.05 for d, v in values.items()},
                     **{VDS_PARAM[d]: v for d, v in values.items()}))
    for dev, v in values.items():
        assert fig[f"vds_{dev}_v"] == pytest.approx(v, abs=1e-9), dev
    for figure, pmos in (("vds_sum_n_mv", False), ("vds_sum_p_mv", True)):
        devs = [d for d in OFFSET_SIGN if (d in PMOS) == pmos]
        assert len(devs) == 8
        assert fig[figure] == pytest.approx(1000 * sum(OFFSET_SIGN[d] * values[d] for d in devs), abs=1e-6)


# MoA, MoB and MoC drain into the servo nodes da, db, dc: their V_DS is also the servo's lower margin
SERVO_DRAIN = {"moa", "mob", "moc"}


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("dev", NMOS + PMOS)
def test_op_matched_vds_just_under_4ut_fails(runs, dev, where):
    """Architecture 4.1: a matched device under 4 U_T is out of saturation and the run must fail. Each
    device in turn sits 0.5 mV under 4 U_T (every other at 0.3 V), at both bias points or at one alone:
    the run fails by the V_DS margin alone (read back from its Error line, -0.5 mV); 0.5 mV over, it
    passes with vds_margin_v = +0.5 mV, which shows the device is in the bench's pick of the least V_DS
    at that bias point."""
    under, over = run_all([op_job(runs / "under", **placed(where, **{VDS_PARAM[dev]: VT4 - 5e-4})),
                           op_job(runs / "over", **placed(where, **{VDS_PARAM[dev]: VT4 + 5e-4}))])
    q, past = op_failure(under)
    assert past == ({"vds", "servo"} if dev in SERVO_DRAIN else {"vds"})
    assert q["vds"] == pytest.approx(-5e-4, abs=1e-6)
    assert isinstance(over, dict), over
    assert over["vds_margin_v"] == pytest.approx(5e-4, abs=1e-6)


@pytest.mark.parametrize("least,other,value,pick", [
    ("mb2", "pac", (0.150, 0.170), 0.150),     # an nmos device the least
    ("mb2", "pac", (0.170, 0.140), 0.140),     # a pmos device the least, another value
])
def test_op_least_vds_in_both_orders(runs, least, other, value, pick):
    """vds_margin_v is the least V_DS over nmos and pmos alike, less 4 U_T, whichever polarity holds it."""
    fig = run(op_job(runs / "pick", **{VDS_PARAM[least]: value[0], VDS_PARAM[other]: value[1]}))
    assert fig["vds_margin_v"] == pytest.approx(pick - VT4, abs=1e-6)


# Each cascode and each pmos self-cascode's top (cells/sky130/loglpf.spice), and the fake's parameter
# that sets its V_DS to m: a gate or drain node moved, every matched V_DS kept at 0.3 V.
N_DRAIN = FAKE["f_vl"] + FAKE["f_vds_min"]        # min_d, mout_d, ma_d, mb1_d, mb2_d: 0.6 V
P_DRAIN = VDD - FAKE["f_vsd_pd"]                  # every pmos drain <dev>_x: 1.5 V
V_IOUT = VDD / 2                                  # the bench holds iout at mid-supply
CASCODES = {
    "min_c": ("f_v_iin", lambda m: N_DRAIN + m),
    "mout_c": ("f_v_pod_g", lambda m: N_DRAIN + m),
    "ma_c": ("f_v_pad_g", lambda m: N_DRAIN + m),
    "mb1_c": ("f_v_pb1d_g", lambda m: N_DRAIN + m),
    "mb2_c": ("f_v_x", lambda m: N_DRAIN + m),
    "np_c": ("f_v_pd_g", lambda m: FAKE["f_vds_np"] + m),
    "nq_c": ("f_vds_nq", lambda m: V_IOUT - m),
    "n2o_c": ("f_v_y", lambda m: FAKE["f_vds_n2o"] + m),
    "pd_t": ("f_v_pd_g", lambda m: P_DRAIN - m),
    "poa_t": ("f_vsd_poa", lambda m: VDD - (FAKE["f_sa"] + FAKE["f_vds_moa"]) - m),    # drain da
    "pob_t": ("f_vsd_pob", lambda m: VDD - (FAKE["f_sb"] + FAKE["f_vds_mob"]) - m),    # drain db
    "poc_t": ("f_vsd_poc", lambda m: VDD - (FAKE["f_sc"] + FAKE["f_vds_moc"]) - m),    # drain dc
    "pq_t": ("f_v_iin", lambda m: P_DRAIN - m),
    "pad_t": ("f_v_pad_g", lambda m: P_DRAIN - m),
    "pac_t": ("f_v_y", lambda m: P_DRAIN - m),
    "pb1d_t": ("f_v_pb1d_g", lambda m: P_DRAIN - m),
    "pb1c_t": ("f_v_x", lambda m: P_DRAIN - m),
    "pod_t": ("f_v_pod_g", lambda m: P_DRAIN - m),
    "pout_t": ("f_vsd_pout", lambda m: VDD - V_IOUT - m),
}
@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("name", list(CASCODES))
def test_op_cascode_vds_just_under_4ut_fails(runs, name, where):
    """A cascode or a self-cascode's top under 4 U_T no longer holds its matched drain, so the run must
    fail. Each in turn sits 0.5 mV under 4 U_T, at both bias points or at one alone: the run fails by
    cascode_margin_v alone (-0.5 mV in its Error line); 0.5 mV over, it passes with
    cascode_margin_v = +0.5 mV."""
    param, value = CASCODES[name]
    under, over = run_all([op_job(runs / "under", **placed(where, **{param: value(VT4 - 5e-4)})),
                           op_job(runs / "over", **placed(where, **{param: value(VT4 + 5e-4)}))])
    q, past = op_failure(under)
    assert past == {"cascode"}
    assert q["cascode"] == pytest.approx(-5e-4, abs=1e-6)
    assert isinstance(over, dict), over
    assert over["cascode_margin_v"] == pytest.approx(5e-4, abs=1e-6)


# ibias is the one listed node that no V_DS binds (in both node lists); vl is a pair's source, free below
@pytest.mark.parametrize("param,value,past,figure", [
    ("f_v_ibias", VDD + 2e-3, "node_high", None),
    ("f_v_ibias", VDD + 5e-4, None, ("node_max_v", VDD + 5e-4)),
    ("f_v_ibias", -2e-3, "node_low", None),
    ("f_v_ibias", -5e-4, None, ("node_min_v", -5e-4)),
    ("f_vl", -2e-3, "node_low", None),
    ("f_vl", -5e-4, None, ("node_min_v", -5e-4)),
], ids=["ibias_2mv_over_vdd", "ibias_0p5mv_over_vdd", "ibias_2mv_under_0", "ibias_0p5mv_under_0",
        "vl_2mv_under_0", "vl_0p5mv_under_0"])
@pytest.mark.parametrize("where", WHERE)
def test_op_listed_node_outside_the_supply(runs, param, value, past, figure, where):
    """A listed node more than node_tol_v = 1 mV outside [0, vdd], at either bias point, is a false
    point: 2 mV outside fails by that node alone, 0.5 mV outside passes and is printed as the extreme
    node."""
    result = outcome(op_job(runs / "node", **placed(where, **{param: value})))
    if past:
        assert op_failure(result)[1] == {past}
    else:
        assert isinstance(result, dict), result
        # 1 uV: at the 3 kHz bias a B source's value rests on the solved bias current
        assert result[figure[0]] == pytest.approx(figure[1], abs=1e-6)


@pytest.mark.parametrize("param,value,past", [
    ("f_vds_moa", VT4 - 5e-4, {"servo", "vds"}),                       # da against sa
    ("f_vds_mob", VT4 - 5e-4, {"servo", "vds"}),                       # db against sb
    ("f_vds_moc", VT4 - 5e-4, {"servo", "vds"}),                       # dc against sc
    ("f_v_dl", FAKE["f_vl"] + VT4 - 5e-4, {"servo"}),                  # the rail's dl against vl
    ("f_v_dl", VDD - VT4 + 5e-4, {"servo"}),                           # dl against vdd
], ids=["da_low", "db_low", "dc_low", "dl_low", "dl_high"])
@pytest.mark.parametrize("where", WHERE)
def test_op_servo_node_within_4ut_of_its_limit_fails(runs, param, value, past, where):
    """A servo node within 4 U_T of its pair's source (or of vdd), at either bias point, has run out of
    range: the run fails, with the servo margin at -0.5 mV in its Error line (da, db, dc are MoA's,
    MoB's and MoC's drains, so their V_DS margin goes with it)."""
    q, found = op_failure(outcome(op_job(runs / "servo", **placed(where, **{param: value}))))
    assert found == past
    assert q["servo"] == pytest.approx(-5e-4, abs=1e-6)


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("value", [FAKE["f_vl"] + VT4 + 5e-4, VDD - VT4 - 5e-4], ids=["dl_low", "dl_high"])
def test_op_servo_node_just_within_passes(runs, value, where):
    """The rail's servo node 0.5 mV inside either of its limits passes, with servo_margin_v = 0.5 mV."""
    fig = run(op_job(runs / "servo", **placed(where, f_v_dl=value)))
    assert fig["servo_margin_v"] == pytest.approx(5e-4, abs=1e-6)


@pytest.mark.parametrize("e_pct,fails", [(5.1, True), (-5.1, True), (4.9, False), (-4.9, False)])
def test_op_supply_current_against_its_budget(runs, e_pct, fails):
    """The supply current idd_over_io ibias (1 + e) with |e| past idd_tol_pct = 5 % marks a false point
    and the run fails by it alone; at 4.9 % it passes with idd_err_pct = e."""
    result = outcome(op_job(runs / "idd", f_idd_gain=IDD_OVER_IO * (1 + e_pct / 100)))
    if fails:
        q, past = op_failure(result)
        assert past == {"supply"} and q["idd_err"] == pytest.approx(e_pct, abs=1e-4)
    else:
        assert isinstance(result, dict), result
        assert result["idd_err_pct"] == pytest.approx(e_pct, abs=1e-4)


def test_op_supply_current_off_its_budget_at_the_3k_bias_alone_fails(runs):
    """The check holds at either bias point (the deck's comment): a supply current 2 % over budget at
    the 1 kHz bias and 6.5 % over at the 3 kHz bias (idd = idd_over_io I (1 + c I)) must fail."""
    c = 0.02 / I_1K
    assert c * I_3K * 100 > 6.4
    with pytest.raises(SpiceError, match="false operating point"):
        run(op_job(runs / "idd3k", f_idd_sq=c))


@pytest.mark.parametrize("bench", ["loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"])
@pytest.mark.parametrize("missing", ["budget", "predict"])
def test_deck_without_an_input_file_fails(runs, bench, missing):
    """A deck composed without the budget (idd_over_io) or the prediction (the bias) fails: ngspice
    names the undefined parameter and no figure is printed; nothing defaults it to zero."""
    cells = [FAKE_OP, BUDGET] if missing == "predict" else [FAKE_OP, PREDICT]
    with pytest.raises(SpiceError):
        run(fake_job(bench, cells, runs / "missing", ("idd_err_pct",)))
    out = (runs / "missing/run.out").read_text()
    name = "idd_over_io" if missing == "budget" else r"ibias_\w+_na"
    assert re.search(rf"Undefined parameter \[{name}\]", out)
    assert not re.search(r"^\s*idd_err_pct = ", out, re.M)


# --- the ac bench on the fake cell ---

R_AC, C_AC = 1e6, 150e-12
FC_HAND = 1 / (2 * math.pi * R_AC * C_AC)     # the fake's current divider: 1061.03 Hz


def db_first_order(f):
    """|H| in dB of the ac fake's first-order response at f."""
    return -10 * math.log10(1 + (f / FC_HAND) ** 2)


def test_ac_fake_non_inverting_passes_at_the_hand_cutoff(runs):
    """A non-inverting first-order fake, i_out / i_in = 1 / (1 + s R C), passes the sign rule and prints
    every figure: fc_hz (and the two other cutoffs, the fake not depending on the bias) within 1 % of
    1 / (2 pi R C), gain_db within 0.01 dB of 0, re_20hz = 1 / (1 + (20 / f_c)^2), atten_10fc_db the
    first-order fall from 20 Hz to ten times fc_hz."""
    assert FC_HAND == pytest.approx(1061.03, abs=0.01)
    fig = run(ac_job(runs / "plus", f_sign=1, f_r=R_AC, f_c=C_AC))
    for name in ("fc_hz", "fc_300_hz", "fc_3k_hz"):
        assert fig[name] == pytest.approx(FC_HAND, rel=0.01), name
    assert abs(fig["gain_db"]) < 0.01
    assert fig["re_20hz"] == pytest.approx(1 / (1 + (20 / FC_HAND) ** 2), rel=1e-5)
    assert fig["atten_10fc_db"] == pytest.approx(db_first_order(20) - db_first_order(10 * fig["fc_hz"]), abs=0.01)
    assert abs(fig["idd_err_pct"]) < 1e-6


def test_ac_fake_inverting_fails_the_sign_rule(runs):
    """The sign rule (doc/loglpf.md, "Ports and sign"): H(0) = -1 must fail, with the sign's Error line."""
    with pytest.raises(SpiceError, match="sign is wrong"):
        run(ac_job(runs / "minus", f_sign=-1, f_r=R_AC, f_c=C_AC))


@pytest.mark.parametrize("values,fails", [
    ({"f_idd_gain": IDD_OVER_IO * 1.06}, True),                    # 6 % over at every bias point
    ({"f_idd_gain": IDD_OVER_IO * 0.94}, True),                    # 6 % under
    ({"f_idd_gain": IDD_OVER_IO * 1.049}, False),                  # 4.9 % over: within
    ({"f_idd_sq": 0.02 / I_1K}, True),                             # 2 % at 1 kHz, 6.5 % at the 3 kHz bias
    ({"f_idd_const": 0.06 * IDD_OVER_IO * I_300}, True),           # 1.7 % at 1 kHz, 6 % at the 300 Hz bias
], ids=["6pct_over", "6pct_under", "4p9pct_over", "off_at_3k_alone", "off_at_300_alone"])
def test_ac_supply_current_off_its_budget_fails(runs, values, fails):
    """The ac bench fails a run whose supply current is more than idd_tol_pct off idd_over_io ibias at
    any of its three bias points (a false operating point), and passes one 4.9 % off."""
    result = outcome(ac_job(runs / "idd", **values))
    if fails:
        assert isinstance(result, SpiceError) and "false operating point" in str(result), result
    else:
        assert isinstance(result, dict), result
        assert result["idd_err_pct"] == pytest.approx(4.9, abs=1e-4)


# --- the THD computation's hand case ---

THD_MARKS = ("* >>> thd computation", "* <<< thd computation")
THD_PARAMS = ("f_thd", "settle_periods", "measure_periods", "samples_per_period", "n_harm")


def thd_deck(harmonics, offset):
    """A plain deck whose current through Vo is sum_k a_k sin(2 pi k f_thd t + phi_k) + offset (a
    B-source voltage across 1 ohm), sampled by the THD bench's own lines (from `let period` to
    `let t = time`: its tran, linearize, y and t) and taken apart by its own computation between the
    markers, with the bench's parameters; the shell variables are echoed as figures."""
    text = (BENCHES / "loglpf_thd.sp").read_text()
    # the bench's own .param and .csparam lines
    params = [re.search(rf"^\.{kind} {n} = .*$", text, re.M).group(0)
              for kind in ("param", "csparam") for n in THD_PARAMS]
    start, stop = text.index(THD_MARKS[0]), text.index(THD_MARKS[1])
    computation = text[start:text.index("\n", stop)]
    sampling = text[text.index("let period = 1/f_thd"):text.index("let t = time\n") + len("let t = time")]
    w = "2*3.141592653589793*{f_thd}*time"
    signal = " + ".join(f"{a!r}*sin({k}*{w} + {phi!r})" for k, a, phi in harmonics) + f" + {offset!r}"
    return "\n".join([
        "thd hand case: the computation of benches/loglpf_thd.sp on a made signal", *params,
        f"Bsyn syn 0 v = {signal}", "Rsyn syn so 1", "Vo so 0 0",
        ".control", sampling, "let ns_made = length(y)", 'set ns_s = "$&ns_made"', computation,
        'echo "ns = $ns_s"', 'echo "thd_dft = $thd_dft_s"', 'echo "thd_fft = $thd_fft_s"',
        'echo "h2 = $h2_s"', 'echo "h3 = $h3_s"', 'echo "a1 = $a1_s"', ".endc", ".end", ""])


THD_CASES = {
    # (harmonic, amplitude, phase): the fundamental A = 1, a dc offset D = 0.2 throughout
    "second_and_third": [(1, 1.0, 0.0), (2, 0.01, 0.7), (3, 0.005, 0.0)],
    "second_alone": [(1, 1.0, 0.0), (2, 0.01, 0.7)],
    "third_twice_the_second": [(1, 1.0, 0.0), (2, 0.005, 1.3), (3, 0.01, 0.0)],
    # the last harmonic counted, n_harm = 9, and the first not counted, 10
    "ninth_counted_tenth_not": [(1, 1.0, 0.0), (2, 0.01, 0.7), (9, 0.004, 2.1), (10, 0.02, 0.4)],
}


@pytest.mark.parametrize("case", THD_CASES)
def test_thd_computation_hand_case(runs, case):
    """The bench's THD, 100 sqrt(sum_{k=2..n_harm} A_k^2) / A_1, by both of its ways (projections and
    fft) within 1e-3 relative of the made signal's, h2 = 100 A_2 / A_1 and h3 = 100 A_3 / A_1 alike,
    on a uniform grid of measure_periods samples_per_period points; a factor of 2 on a harmonic, a
    missed harmonic or a wrong fft bin would show. The dc offset must not count."""
    n_harm = int(spice_params(BENCHES / "loglpf_thd.sp")["n_harm"])
    harmonics = THD_CASES[case]
    fig = run(Job(thd_deck(harmonics, 0.2), ("ns", "thd_dft", "thd_fft", "h2", "h3", "a1"), runs / "thd"))
    amp = {k: a for k, a, _ in harmonics}
    thd = 100 * math.sqrt(sum(a ** 2 for k, a in amp.items() if 2 <= k <= n_harm)) / amp[1]
    p = spice_params(BENCHES / "loglpf_thd.sp")
    assert fig["ns"] == p["measure_periods"] * p["samples_per_period"]
    assert fig["thd_dft"] == pytest.approx(thd, rel=1e-3)
    assert fig["thd_fft"] == pytest.approx(thd, rel=1e-3)
    assert fig["h2"] == pytest.approx(100 * amp.get(2, 0) / amp[1], rel=1e-3, abs=1e-3)
    assert fig["h3"] == pytest.approx(100 * amp.get(3, 0) / amp[1], rel=1e-3, abs=1e-3)
    assert fig["a1"] == pytest.approx(amp[1], rel=1e-3)


# --- the op bench on the real cell ---

def test_real_op_bench_passes_at_tt_with_matched_drains(runs):
    """The op bench on cells/sky130/loglpf.spice at tt finds a true operating point (it passes) and the
    drains of the offset's +-1 devices are matched (design review R15): the signed V_DS sums over the
    nmos and over the pmos each within +-20 mV."""
    kit, corner = tt()
    deck = compose((BENCHES / "loglpf_op.sp").read_text(), kit, [CELL, PREDICT, BUDGET], corner)
    fig = run(Job(deck, OP_FIGURES + R15_FIGURES, runs / "tt", init=tuple(kit.init_lines())))
    assert abs(fig["vds_sum_n_mv"]) <= 20
    assert abs(fig["vds_sum_p_mv"]) <= 20
    assert fig["vds_margin_v"] >= 0 and fig["cascode_margin_v"] >= 0 and fig["servo_margin_v"] >= 0
