"""The loglpf bench decks (benches/loglpf_op.sp, loglpf_ac.sp, loglpf_thd.sp).

The op bench reads the operating point through the probe nodes p_* of the per-kit include that the
generator writes (cells/<kit>/loglpf_bench.spice, conloop.loglpf.bench_text). Its check is run on a fake
include (tests/fixtures/loglpf_fake/loglpf_fake_bench.spice) that drives each probe from .params, at each
bias point apart, and a fake cell of ideal elements for the supply current and the offset; each test
places one quantity just past and just within its limit. The ac bench's sign and supply rules are run on
a fake first-order cell, its cutoffs and attenuations at ten times them against hand values on the same
fake with its pole following the bias and a second pole that stays put; the THD bench's own computation,
cut from the deck, is run on a made signal with known harmonics. What the fakes cannot show, that the
generator's probes read the right nets of the real netlists, is shown by one op run a kit at tt that
prints each probe beside the nets it should read; and the op bench runs on each kit's real cell at tt.

The fake cells have no transistor, so their decks are composed as signoff composes them (conloop.bench)
and then the kit's model lines are taken out again, which makes each run several times quicker;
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
FIXTURES = ROOT / "tests/fixtures/loglpf_fake"
FAKE_OP = FIXTURES / "loglpf_fake_op.spice"
FAKE_AC = FIXTURES / "loglpf_fake_ac.spice"
FAKE_BENCH = FIXTURES / "loglpf_fake_bench.spice"
KITS = ("sky130", "sg13g2")
CELL = {kit: ROOT / f"cells/{kit}/loglpf.spice" for kit in KITS}
PREDICT = {kit: ROOT / f"predict/loglpf_{kit}.spice" for kit in KITS}
INCLUDE = {kit: ROOT / f"cells/{kit}/loglpf_bench.spice" for kit in KITS}
PORTS = ("vdd", "vss", "ibias", "iin", "iout")

K_B = 1.380649e-23       # J/K, exact in the SI
Q_E = 1.602176634e-19    # C, exact in the SI
T_TT = 273.15 + 27       # the tt corner, K
UT = K_B * T_TT / Q_E
VT4 = 4 * UT
VDD = {"sky130": 1.8, "sg13g2": 1.2}   # each kit's tt supply
NODE_TOL_V = 1e-3        # the op bench's node_tol_v
IDD_TOL_PCT = 5.0        # the benches' idd_tol_pct

# the op deck's bias points in its order, each by its figures' suffix: 1 kHz, 3 kHz, 300 Hz
BIAS_POINTS = ("1k", "3k", "300")
# the headroom at each bias point alone: the margins and the least node, each with its bias point's suffix
HEADROOM_FIGURES = tuple(f"{q}_{b}_v" for q in ("vds_margin", "cascode_margin", "servo_margin", "node_min")
                         for b in BIAS_POINTS)
OP_FIGURES = ("offset_pct", "idd_ua", "idd_3k_ua", "idd_300_ua", "idd_err_pct", "idd_err_3k_pct",
              "idd_err_300_pct", "vds_margin_v", "cascode_margin_v", "node_min_v", "node_max_v",
              "servo_margin_v") + HEADROOM_FIGURES
# doc/synthesis.md, the table of dc sensitivities: the offset's +1 and -1 devices (design review R15)
OFFSET_SIGN = {"mout": 1, "mb1": 1, "moc": 1, "np": 1, "min": -1, "mob": -1, "mb2": -1, "nq": -1,
               "pob": 1, "pb1c": 1, "pout": 1, "pq": 1, "poc": -1, "pb1d": -1, "pod": -1, "pd": -1}
R15_FIGURES = tuple(f"vds_{dev}_v" for dev in OFFSET_SIGN) + ("vds_sum_n_mv", "vds_sum_p_mv")
AC_FIGURES = ("gain_db", "fc_hz", "fc_300_hz", "fc_3k_hz", "peak_db", "atten_10fc_db", "atten_10fc_300_db",
              "atten_10fc_3k_db", "re_20hz", "idd_err_pct")
# every matched device of benches/loglpf_op.sp, and the op bench's probe nodes (without their p_ prefix)
NMOS = ("min", "mout", "ma", "moa", "mb1", "mob", "mb2", "moc", "nd", "np", "nq", "n2o")
PMOS = ("pd", "poa", "pob", "poc", "pq", "pad", "pac", "pb1d", "pb1c", "pod", "pout")
PROBES = tuple(f"vds_{dev}" for dev in NMOS + PMOS) + ("held_min", "node_min", "node_max", "servo_min")


def spice_params(path):
    """The `.param name = value` lines of a parameter file that hold plain numbers (SPICE suffixes m, p,
    meg and the like); a line whose value is an expression in braces is left out."""
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M):
        m = re.fullmatch(r"([-+0-9.eE]+)(meg|k|m|u|n|p)?", value.lower())
        if m:
            found[name.lower()] = float(m.group(1)) * scale.get(m.group(2), 1.0)
    return found


def param_names(path):
    """Every `.param` name of a file, numbers and expressions alike."""
    return {n.lower() for n in re.findall(r"^\.param\s+(\w+)\s*=", Path(path).read_text(), re.M)}


PRED = spice_params(PREDICT["sky130"])
# the fake tests run SKY130's tt corner with its bias and its supply budget
IDD_OVER_IO = spice_params(INCLUDE["sky130"])["idd_over_io"]
I_1K = PRED["ibias_1k_na"] * 1e-9    # the bias at 27 C is the prediction's value (T / 300.15 K = 1)
I_3K = PRED["ibias_3k_na"] * 1e-9
I_300 = PRED["ibias_300_na"] * 1e-9
FAKE = spice_params(FAKE_BENCH)      # the fake include's defaults: the nominal operating point
FAKE_BENCH_PARAMS = param_names(FAKE_BENCH)


def tt(name="sky130"):
    """A kit and its first corner, tt: 27 C, where T / 300.15 K = 1, at the kit's supply."""
    kit = get_kit(name)
    corner = kit.corners[0]
    assert (corner.name, corner.temp, corner.vdd) == ("tt", 27, VDD[name])
    return kit, corner


def fake_job(bench, cells, folder, figures, models=False):
    """A bench composed for SKY130 at tt with the cells given; the kit's model lines are dropped unless
    `models` (the fake cells hold no transistor). The kit's init lines (HSPICE mode) stay in either case."""
    kit, corner = tt()
    deck = compose((BENCHES / bench).read_text(), kit, cells, corner)
    if not models:
        lines = deck.splitlines()
        drop = kit.model_lines(corner.process)
        assert all(line in lines for line in drop)
        deck = "\n".join(line for line in lines if line not in drop) + "\n"
    return Job(deck, tuple(figures), folder, init=tuple(kit.init_lines()))


def fake_file(fixture, path, **values):
    """The fixture with its `.param` defaults overridden, written beside the run folders (run() empties
    a run's own folder)."""
    path.write_text(set_params(fixture.read_text(), **values))
    return path


def fake_include(folder, **values):
    """The fake include for a run, with SKY130's idd_over_io and the probe parameters `values`."""
    return fake_file(FAKE_BENCH, folder.parent / f"{folder.name}_bench.spice", idd_over_io=IDD_OVER_IO, **values)


def op_job(folder, figures=OP_FIGURES, models=False, **values):
    """The op bench on the op fake and the fake include, each `values` entry going to whichever of the
    two has that parameter (f_<probe>, f_<probe>_3k, f_<probe>_300: the include; f_idd_*, f_iout: the
    cell)."""
    probes = {k: v for k, v in values.items() if k in FAKE_BENCH_PARAMS}
    # the fake's supply on the include's budget unless a test puts it off (the generated budget moves)
    cell_values = {"f_idd_gain": IDD_OVER_IO, **{k: v for k, v in values.items() if k not in probes}}
    cell = fake_file(FAKE_OP, folder.parent / f"{folder.name}_cell.spice", **cell_values)
    return fake_job("loglpf_op.sp", [cell, PREDICT["sky130"], fake_include(folder, **probes)],
                    folder, figures, models)


# Where a test places a value: at every bias point, or at one alone with the other two at the nominal
# default. The op deck holds the check's code three times, once for each bias point.
WHERE = ("every", "1k_alone", "3k_alone", "300_alone")


def placed(where, **values):
    """op_job's keyword arguments that put each named probe (vds_min, held_min, ...) at its value where
    asked: f_<probe> sets every bias point (f_<probe>_3k and f_<probe>_300 follow it), f_<probe>_3k or
    f_<probe>_300 the 3 kHz or the 300 Hz one alone; the 1 kHz one alone sets f_<probe> and holds the
    other two at the nominal default."""
    out = {}
    for probe, value in values.items():
        if where == "every":
            out[f"f_{probe}"] = value
        elif where == "1k_alone":
            out.update({f"f_{probe}": value, f"f_{probe}_3k": FAKE[f"f_{probe}"],
                        f"f_{probe}_300": FAKE[f"f_{probe}"]})
        else:
            out[f"f_{probe}_{where.removesuffix('_alone')}"] = value
    return out


def ac_job(folder, figures=AC_FIGURES, **values):
    """The ac bench on the ac fake with its parameters `values`, and the fake include for idd_over_io; the
    fake's supply is on that budget unless `values` put it off."""
    cell = fake_file(FAKE_AC, folder.parent / f"{folder.name}_cell.spice",
                     **{"f_idd_gain": IDD_OVER_IO, **values})
    return fake_job("loglpf_ac.sp", [cell, PREDICT["sky130"], fake_include(folder)], folder, figures)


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
                      r"\(supply 0 to (\S+) V\), servo margin (\S+) V, supply current (\S+) % \(1 kHz bias\), "
                      r"(\S+) % \(3 kHz bias\) and (\S+) % \(300 Hz bias\) off")


def op_failure(result):
    """The op bench's Error line, read back: its quantities, and which of them are past their limits."""
    assert isinstance(result, SpiceError), f"the run passed: {result}"
    m = OP_ERROR.search(str(result))
    assert m, f"not the op bench's operating-point error: {result}"
    q = dict(zip(("vds", "cascode", "lo", "hi", "top", "servo", "idd_err", "idd_err_3k", "idd_err_300"),
                 map(float, m.groups())))
    idd_worst = max(abs(q["idd_err"]), abs(q["idd_err_3k"]), abs(q["idd_err_300"]))
    past = {name for name, bad in (("vds", q["vds"] < 0), ("cascode", q["cascode"] < 0),
                                   ("node_low", q["lo"] < -NODE_TOL_V),
                                   ("node_high", q["hi"] > q["top"] + NODE_TOL_V),
                                   ("servo", q["servo"] < 0),
                                   ("supply", idd_worst > IDD_TOL_PCT)) if bad}
    return q, past


# --- the decks' and the includes' texts ---

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", ["loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"])
def test_bench_instantiates_the_cell_by_its_ports(bench, kit):
    """The fakes stand in for the cell through its pins alone: each deck must instantiate `loglpf` with
    the port order of each kit's netlist and read the composer's {vdd}."""
    text = (BENCHES / bench).read_text()
    assert re.search(r"^Xdut vdd vss ibias iin iout loglpf$", text, re.M)
    assert re.search(r"^\.SUBCKT loglpf\n\+ vdd vss ibias iin iout\s*$", CELL[kit].read_text(), re.M)
    assert re.search(r"^Vdd vdd 0 \{vdd\}$", text, re.M)


def test_bench_tolerances_are_the_ones_tested_here():
    """The limits below are placed about node_tol_v = 1 mV and idd_tol_pct = 5; if a deck changes them,
    the cases just past and just within must move with them."""
    op, ac, thd = ((BENCHES / b).read_text() for b in ("loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"))
    assert re.search(r"^\.param node_tol_v = 1m\b", op, re.M)
    for text in (op, ac, thd):
        assert re.search(r"^\.param idd_tol_pct = 5$", text, re.M)


@pytest.mark.parametrize("kit", KITS)
def test_every_limits_figure_is_printed_by_its_deck(kit):
    """Every op., ac. and thd. figure that signoff/loglpf_<kit>.limits.toml judges is echoed by the
    deck of that name as `NAME = value` (a text check; signoff reads those lines)."""
    limits = tomllib.loads((ROOT / f"signoff/loglpf_{kit}.limits.toml").read_text())
    wanted = {s["figure"] for s in limits["spec"] if s["figure"].split(".")[0] in ("op", "ac", "thd")}
    assert {f.split(".")[0] for f in wanted} == {"op", "ac", "thd"}
    for figure in sorted(wanted):
        deck, name = figure.split(".")
        assert f'echo "{name} = ' in (BENCHES / f"loglpf_{deck}.sp").read_text(), figure


def test_op_deck_echoes_the_figures_its_comment_lists():
    """The op deck prints exactly the figures its comment block lists: the check's figures over the three
    bias points and at each alone, the R15 V_DS of the sixteen devices of offset sensitivity +-1
    (doc/synthesis.md) and their two sums; each is named in the comment block (the R15 devices' as
    vds_<device>_v)."""
    text = (BENCHES / "loglpf_op.sp").read_text()
    printed = re.findall(r'echo "(\w+) = ', text)
    assert len(printed) == len(set(printed))
    assert set(printed) == set(OP_FIGURES + R15_FIGURES)
    comment = text[:text.index("\n.param ")]
    for name in OP_FIGURES + ("vds_sum_n_mv", "vds_sum_p_mv"):
        assert re.search(rf"\b{name}\b", comment), name
    assert "vds_<device>_v" in comment


def op_deck_bias_parts():
    """The op deck's control split at its `alter vsel` lines: one part a bias point, in the deck's order."""
    control = (BENCHES / "loglpf_op.sp").read_text().split("\n.control\n")[1]
    parts = control.split("alter vsel dc = ")
    assert len(parts) == len(BIAS_POINTS)
    return parts


def test_op_deck_reads_every_probe_once_at_each_bias_point():
    """The op deck reads each of the 27 probe nodes once in the check at each bias point (split at the
    deck's `alter vsel`: the 1 kHz bias, then the 3 kHz and the 300 Hz), and no other node: a probe
    skipped at one bias point would leave that point's check blind to it. Each point's check, from its
    `op` to the line that keeps its supply current, is the same lines but for the bias's name and the
    suffix, so that the runs which place a value at one device at the 300 Hz bias alone (a few devices,
    not all 23: the suite's time) stand for the others."""
    parts = op_deck_bias_parts()
    checks = []
    for part, bias in zip(parts, BIAS_POINTS):
        read = re.findall(r"v\((p_\w+)\)", part)
        assert sorted(read) == sorted(f"p_{p}" for p in PROBES), bias
        if bias != "1k":
            assert part.startswith(f"ibias_{bias}_na\n"), bias
        start = part.index("\nop\n")
        stop = part.index("\n", part.index(f"\nset idd_{bias} = ") + 1)
        check = part[start:stop].replace(f"ibias_{bias}_na", "ibias_BIAS_na")
        checks.append(re.sub(rf"(\w)_{bias} = ", r"\1_BIAS = ", check))
    assert checks[0] == checks[1] == checks[2]


@pytest.mark.parametrize("include", [*INCLUDE.values(), FAKE_BENCH], ids=[*KITS, "fake"])
def test_include_drives_each_probe_and_the_budget(include):
    """Each real include (generated) and the fake one define idd_over_io and the benches' time scale
    t_start_ms_na once and drive the same 27 probe nodes, each by one B source between the probe and
    ground: the fake tests of the deck's logic hold for the real includes only if the two agree on the
    nodes."""
    text = include.read_text()
    assert len(re.findall(r"^\.param idd_over_io = \S+$", text, re.M)) == 1
    assert len(re.findall(r"^\.param t_start_ms_na = [0-9.]+$", text, re.M)) == 1
    driven = re.findall(r"^B\w+ (p_\w+) 0 v = ", text, re.M)
    assert sorted(driven) == sorted(f"p_{p}" for p in PROBES)


def test_fake_include_tells_the_bias_points_apart():
    """The fake include takes a probe's 300 Hz value while the bench's node sel (ibias at 27 C, nA) is
    under f_sel_low_na, its 1 kHz value from there to f_sel_mid_na and its 3 kHz value above: the
    thresholds must lie between the prediction's 300 Hz and 1 kHz bias and between its 1 kHz and 3 kHz
    bias, the three values the op bench gives sel (Vsel's own, then each `alter vsel`)."""
    assert PRED["ibias_300_na"] < FAKE["f_sel_low_na"] < PRED["ibias_1k_na"]
    assert PRED["ibias_1k_na"] < FAKE["f_sel_mid_na"] < PRED["ibias_3k_na"]
    assert re.search(r"^Vsel sel 0 \{ibias_1k_na\}$", (BENCHES / "loglpf_op.sp").read_text(), re.M)
    assert [part.split("\n")[0] for part in op_deck_bias_parts()[1:]] == ["ibias_3k_na", "ibias_300_na"]


# --- the op bench's logic, on the fake cell and the fake include ---

def test_op_fake_nominal_passes_with_hand_figures(runs):
    """The nominal fake (every matched V_DS 0.3 V, the held devices' least 0.4 V, nodes 0.3 to 1.5 V,
    servo margin 0.3 V, supply on its budget) passes and prints every figure: the margins are the
    least V_DS and the held least less 4 U_T, the servo's probe less 4 U_T, the node extremes as
    placed, over the three bias points and at each alone, and the supply is idd_over_io ibias at each
    bias point, with no offset."""
    fig = run(op_job(runs / "nominal", OP_FIGURES + R15_FIGURES))
    for suffix in ("", *(f"_{b}" for b in BIAS_POINTS)):
        assert fig[f"vds_margin{suffix}_v"] == pytest.approx(0.3 - VT4, abs=1e-6), suffix
        assert fig[f"cascode_margin{suffix}_v"] == pytest.approx(0.4 - VT4, abs=1e-6), suffix
        assert fig[f"node_min{suffix}_v"] == pytest.approx(0.3, abs=1e-9), suffix
        assert fig[f"servo_margin{suffix}_v"] == pytest.approx(0.3 - VT4, abs=1e-6), suffix
    assert fig["node_max_v"] == pytest.approx(1.5, abs=1e-9)
    assert fig["idd_ua"] == pytest.approx(IDD_OVER_IO * I_1K * 1e6, rel=1e-5)
    assert fig["idd_3k_ua"] == pytest.approx(IDD_OVER_IO * I_3K * 1e6, rel=1e-5)
    assert fig["idd_300_ua"] == pytest.approx(IDD_OVER_IO * I_300 * 1e6, rel=1e-5)
    for name in ("idd_err_pct", "idd_err_3k_pct", "idd_err_300_pct"):
        assert abs(fig[name]) < 1e-6, name
    assert fig["offset_pct"] == 0
    assert all(fig[f"vds_{dev}_v"] == pytest.approx(0.3, abs=1e-9) for dev in OFFSET_SIGN)


def test_op_fake_alike_with_and_without_the_kit_models(runs):
    """The kit's model lines change nothing in a deck of ideal elements: the nominal fake's figures are
    the same with them (as signoff composes the deck) and without them (as the other fake tests run)."""
    with_models, without = run_all([op_job(runs / "models", OP_FIGURES + R15_FIGURES, models=True),
                                    op_job(runs / "plain", OP_FIGURES + R15_FIGURES)])
    assert with_models == without


def test_op_offset_and_supply_by_hand(runs):
    """offset_pct = 100 I / (iq_over_io ibias) for a current I pushed out of iout, positive out of the
    port and negative into it; idd_ua, idd_3k_ua and idd_300_ua are the fake's supply current
    idd_over_io (1 + e) ibias at each bias point (it follows the bias current, as the block's pmos
    branches do), and idd_err_pct, idd_err_3k_pct and idd_err_300_pct are e."""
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
        assert fig["idd_300_ua"] == pytest.approx(IDD_OVER_IO * (1 + sign * e) * I_300 * 1e6, rel=1e-5)
        for name in ("idd_err_pct", "idd_err_3k_pct", "idd_err_300_pct"):
            assert fig[name] == pytest.approx(100 * sign * e, abs=1e-4), name


def test_op_r15_figures_and_their_signed_sums(runs):
    """Each vds_<dev>_v is its own device's probe at the 1 kHz bias (every matched device set to a
    different value, and all moved by 50 mV at the 3 kHz bias and by 100 mV at the 300 Hz bias), and the
    sums are 1000 sum s_k V_DS,k in mV with the offset's signs of doc/synthesis.md, over nmos and pmos
    apart; the seven devices outside the R15 list carry values of their own too, so a sum that took one
    of them in would show."""
    values = {dev: round(0.20 + 0.01 * i, 3) for i, dev in enumerate(NMOS + PMOS)}
    params = {}
    for dev, v in values.items():
        params[f"f_vds_{dev}"] = v
        params[f"f_vds_{dev}_3k"] = round(v + 0.05, 3)
        params[f"f_vds_{dev}_300"] = round(v + 0.1, 3)
    fig = run(op_job(runs / "r15", OP_FIGURES + R15_FIGURES, **params))
    for dev in OFFSET_SIGN:
        assert fig[f"vds_{dev}_v"] == pytest.approx(values[dev], abs=1e-9), dev
    for figure, pmos in (("vds_sum_n_mv", False), ("vds_sum_p_mv", True)):
        devs = [d for d in OFFSET_SIGN if (d in PMOS) == pmos]
        assert len(devs) == 8
        assert fig[figure] == pytest.approx(1000 * sum(OFFSET_SIGN[d] * values[d] for d in devs), abs=1e-6)


# every matched device at every bias point, at the 1 kHz and at the 3 kHz bias alone; at the 300 Hz bias
# alone a few (the suite's time): Min, Mb2 and one pmos, Pout
VDS_300_ALONE = ("min", "mb2", "pout")
VDS_CASES = [(dev, where) for where in WHERE if where != "300_alone" for dev in NMOS + PMOS] + \
            [(dev, "300_alone") for dev in VDS_300_ALONE]


@pytest.mark.parametrize("dev,where", VDS_CASES)
def test_op_matched_vds_just_under_4ut_fails(runs, dev, where):
    """Architecture 4.1: a matched device under 4 U_T is out of saturation and the run must fail. Each
    device's probe in turn sits 0.5 mV under 4 U_T (every other at 0.3 V), at every bias point or at one
    alone: the run fails by the V_DS margin alone (read back from its Error line, -0.5 mV); 0.5 mV over,
    it passes with vds_margin_v = +0.5 mV, which shows the device is in the bench's pick of the least
    V_DS at that bias point. At the 300 Hz bias alone only VDS_300_ALONE's three devices are run, not
    all 23 (the suite's time): that point's check is the same lines as the other two's
    (test_op_deck_reads_every_probe_once_at_each_bias_point)."""
    under, over = run_all([op_job(runs / "under", **placed(where, **{f"vds_{dev}": VT4 - 5e-4})),
                           op_job(runs / "over", **placed(where, **{f"vds_{dev}": VT4 + 5e-4}))])
    q, past = op_failure(under)
    assert past == {"vds"}
    assert q["vds"] == pytest.approx(-5e-4, abs=1e-6)
    assert isinstance(over, dict), over
    assert over["vds_margin_v"] == pytest.approx(5e-4, abs=1e-6)


@pytest.mark.parametrize("least,other,value,pick", [
    ("mb2", "pac", (0.150, 0.170), 0.150),     # an nmos device the least
    ("mb2", "pac", (0.170, 0.140), 0.140),     # a pmos device the least, another value
])
def test_op_least_vds_in_both_orders(runs, least, other, value, pick):
    """vds_margin_v is the least V_DS over nmos and pmos alike, less 4 U_T, whichever polarity holds it."""
    fig = run(op_job(runs / "pick", **{f"f_vds_{least}": value[0], f"f_vds_{other}": value[1]}))
    assert fig["vds_margin_v"] == pytest.approx(pick - VT4, abs=1e-6)


# three values a quantity, one a bias point, each set of them apart from every other quantity's so that a
# figure read off another quantity or another bias point shows; rotated over the bias points so that each
# holds the least, the middle and the greatest value once, and each pair of bias points meets in both orders
PER_BIAS = {"vds_nd": (0.20, 0.22, 0.24), "held_min": (0.25, 0.27, 0.29), "servo_min": (0.15, 0.17, 0.19),
            "node_min": (0.05, 0.07, 0.09), "node_max": (1.55, 1.60, 1.65), "idd_err": (1.0, -2.0, 3.0)}


@pytest.mark.parametrize("least", BIAS_POINTS)
def test_op_per_bias_figures_are_each_their_own_bias_points(runs, least):
    """Each per-bias figure is its own bias point's: with a different value of each probe at the 1 kHz,
    the 3 kHz and the 300 Hz bias (one matched device's V_DS, Nd's, the held least, the servo margin, the
    least and greatest node) and a different supply error at each, vds_margin_<b>_v, cascode_margin_<b>_v
    and servo_margin_<b>_v are that bias point's value less 4 U_T, node_min_<b>_v its least node, idd_*
    and idd_err_* its supply; vds_margin_v, cascode_margin_v, servo_margin_v and node_min_v are the least
    of the three and node_max_v the greatest, whichever bias point holds it (the values rotated)."""
    turn = -BIAS_POINTS.index(least) % 3        # the rotation that puts each set's first value at `least`
    at = {q: dict(zip(BIAS_POINTS, v[turn:] + v[:turn])) for q, v in PER_BIAS.items()}
    params = {}
    for probe in ("vds_nd", "held_min", "servo_min", "node_min", "node_max"):
        params.update({f"f_{probe}": at[probe]["1k"], f"f_{probe}_3k": at[probe]["3k"],
                       f"f_{probe}_300": at[probe]["300"]})
    e = at["idd_err"]
    fig = run(op_job(runs / "per_bias", **params, **idd_shape(e["1k"], e["3k"], e["300"])))
    assert min(at["vds_nd"], key=at["vds_nd"].get) == least
    for figure, probe, less in (("vds_margin", "vds_nd", VT4), ("cascode_margin", "held_min", VT4),
                                ("servo_margin", "servo_min", VT4), ("node_min", "node_min", 0.0)):
        for b in BIAS_POINTS:
            assert fig[f"{figure}_{b}_v"] == pytest.approx(at[probe][b] - less, abs=1e-6), (figure, b)
        assert fig[f"{figure}_v"] == pytest.approx(min(at[probe].values()) - less, abs=1e-6), figure
    assert fig["node_max_v"] == pytest.approx(max(at["node_max"].values()), abs=1e-9)
    for b, i, err, idd in (("1k", I_1K, "idd_err_pct", "idd_ua"), ("3k", I_3K, "idd_err_3k_pct", "idd_3k_ua"),
                           ("300", I_300, "idd_err_300_pct", "idd_300_ua")):
        assert fig[err] == pytest.approx(e[b], abs=1e-4), err
        assert fig[idd] == pytest.approx(IDD_OVER_IO * i * (1 + e[b] / 100) * 1e6, rel=1e-5), idd


@pytest.mark.parametrize("where", WHERE)
def test_op_held_vds_just_under_4ut_fails(runs, where):
    """A device the circuit adds to hold a drain (a cascode, a self-cascode's top, a follower, a mirror)
    under 4 U_T no longer holds it, so the run must fail. The held least (p_held_min) sits 0.5 mV under
    4 U_T, at every bias point or at one alone: the run fails by cascode_margin_v alone (-0.5 mV in its
    Error line); 0.5 mV over, it passes with cascode_margin_v = +0.5 mV."""
    under, over = run_all([op_job(runs / "under", **placed(where, held_min=VT4 - 5e-4)),
                           op_job(runs / "over", **placed(where, held_min=VT4 + 5e-4))])
    q, past = op_failure(under)
    assert past == {"cascode"}
    assert q["cascode"] == pytest.approx(-5e-4, abs=1e-6)
    assert isinstance(over, dict), over
    assert over["cascode_margin_v"] == pytest.approx(5e-4, abs=1e-6)


@pytest.mark.parametrize("probe,value,past,figure", [
    ("node_max", VDD["sky130"] + 2e-3, "node_high", None),
    ("node_max", VDD["sky130"] + 5e-4, None, ("node_max_v", VDD["sky130"] + 5e-4)),
    ("node_min", -2e-3, "node_low", None),
    ("node_min", -5e-4, None, ("node_min_v", -5e-4)),
], ids=["2mv_over_vdd", "0p5mv_over_vdd", "2mv_under_0", "0p5mv_under_0"])
@pytest.mark.parametrize("where", WHERE)
def test_op_inner_node_outside_the_supply(runs, probe, value, past, figure, where):
    """An inner node more than node_tol_v = 1 mV outside [0, vdd], at any bias point, is a false
    point: the greatest node 2 mV over vdd or the least 2 mV under 0 fails by that alone; 0.5 mV outside
    passes and is printed as the extreme node."""
    result = outcome(op_job(runs / "node", **placed(where, **{probe: value})))
    if past:
        assert op_failure(result)[1] == {past}
    else:
        assert isinstance(result, dict), result
        assert result[figure[0]] == pytest.approx(figure[1], abs=1e-9)


@pytest.mark.parametrize("where", WHERE)
def test_op_servo_margin_just_under_4ut_fails(runs, where):
    """A servo node within 4 U_T of its pair's source or of vdd (each rail's alike), at any bias
    point, has run out of range, so its bias device no longer carries I_o: with the least servo margin
    (p_servo_min) 0.5 mV under 4 U_T the run fails by it alone (-0.5 mV in its Error line); 0.5 mV over,
    it passes with servo_margin_v = +0.5 mV."""
    under, over = run_all([op_job(runs / "under", **placed(where, servo_min=VT4 - 5e-4)),
                           op_job(runs / "over", **placed(where, servo_min=VT4 + 5e-4))])
    q, past = op_failure(under)
    assert past == {"servo"}
    assert q["servo"] == pytest.approx(-5e-4, abs=1e-6)
    assert isinstance(over, dict), over
    assert over["servo_margin_v"] == pytest.approx(5e-4, abs=1e-6)


def idd_shape(e1_pct, e3_pct, e300_pct):
    """The op fake's supply parameters that put its current e1 %, e3 % and e300 % off idd_over_io I at
    the 1 kHz, the 3 kHz and the 300 Hz bias: idd = c + g I (1 + s I), a quadratic in I through the three
    points idd_over_io I_k (1 + e_k). In x = I / I_1k and in units of idd_over_io I_1k it is
    c' + a x + b x^2 through (x_k, x_k (1 + e_k)), by Lagrange's form; then c = c' idd_over_io I_1k,
    g = a idd_over_io, s = b / (a I_1k). All three e zero give g = idd_over_io, s = c = 0."""
    points = [(i / I_1K, i / I_1K * (1 + e / 100))
              for i, e in ((I_1K, e1_pct), (I_3K, e3_pct), (I_300, e300_pct))]
    c0 = a = b = 0.0
    for k, (xk, yk) in enumerate(points):
        xi, xj = (x for m, (x, _) in enumerate(points) if m != k)
        w = yk / ((xk - xi) * (xk - xj))        # y_k l_k(x), l_k = (x - x_i)(x - x_j) / ((x_k - x_i)(x_k - x_j))
        c0 += w * xi * xj
        a -= w * (xi + xj)
        b += w
    return {"f_idd_gain": IDD_OVER_IO * a, "f_idd_sq": b / (a * I_1K), "f_idd_const": IDD_OVER_IO * I_1K * c0}


def test_idd_shape_by_hand():
    """idd_shape's quadratic meets idd_over_io I_k (1 + e_k) at each bias point (the shape the fake's Bdd
    computes, here in Python), and on budget it is the plain idd_over_io I."""
    for e in ((0.0, 0.0, 0.0), (5.1, 0.0, 0.0), (0.0, -5.1, 0.0), (0.0, 0.0, 4.9), (1.0, -2.0, 3.0)):
        p = idd_shape(*e)
        for i, ek in zip((I_1K, I_3K, I_300), e):
            idd = p["f_idd_gain"] * i * (1 + p["f_idd_sq"] * i) + p["f_idd_const"]
            assert idd == pytest.approx(IDD_OVER_IO * i * (1 + ek / 100), rel=1e-12), e
    assert idd_shape(0, 0, 0)["f_idd_gain"] == pytest.approx(IDD_OVER_IO, rel=1e-12)
    assert abs(idd_shape(0, 0, 0)["f_idd_sq"]) * I_3K < 1e-12


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("e_pct,fails", [(5.1, True), (-5.1, True), (4.9, False), (-4.9, False)])
def test_op_supply_current_against_its_budget(runs, e_pct, fails, where):
    """The supply current off idd_over_io ibias by |e| past idd_tol_pct = 5 %, at every bias point or at
    one alone (the other two on budget), marks a false point and the run fails by it alone, with each bias
    point's e in its Error line; at 4.9 % it passes, with idd_err_pct, idd_err_3k_pct and idd_err_300_pct
    each bias point's e and idd_ua, idd_3k_ua, idd_300_ua the placed currents."""
    e = {b: e_pct if where in ("every", f"{b}_alone") else 0.0 for b in BIAS_POINTS}
    result = outcome(op_job(runs / "idd", **idd_shape(e["1k"], e["3k"], e["300"])))
    if fails:
        q, past = op_failure(result)
        assert past == {"supply"}
        assert q["idd_err"] == pytest.approx(e["1k"], abs=1e-4)
        assert q["idd_err_3k"] == pytest.approx(e["3k"], abs=1e-4)
        assert q["idd_err_300"] == pytest.approx(e["300"], abs=1e-4)
    else:
        assert isinstance(result, dict), result
        for b, i, err, idd in (("1k", I_1K, "idd_err_pct", "idd_ua"), ("3k", I_3K, "idd_err_3k_pct", "idd_3k_ua"),
                               ("300", I_300, "idd_err_300_pct", "idd_300_ua")):
            assert result[err] == pytest.approx(e[b], abs=1e-4), err
            assert result[idd] == pytest.approx(IDD_OVER_IO * i * (1 + e[b] / 100) * 1e6, rel=1e-5), idd


@pytest.mark.parametrize("bench", ["loglpf_op.sp", "loglpf_ac.sp", "loglpf_thd.sp"])
@pytest.mark.parametrize("missing", ["include", "predict"])
def test_deck_without_an_input_file_fails(runs, bench, missing):
    """A deck composed without the per-kit include (idd_over_io, the time scale t_start_ms_na of the op
    fallback, and the op bench's probes) or without the prediction (the bias) fails: ngspice names the
    undefined parameters and no figure is printed; nothing defaults them to zero."""
    include = fake_include(runs / "missing")
    cells = [FAKE_OP, include] if missing == "predict" else [FAKE_OP, PREDICT["sky130"]]
    with pytest.raises(SpiceError):
        run(fake_job(bench, cells, runs / "missing", ("idd_err_pct",)))
    out = (runs / "missing/run.out").read_text()
    names = ["idd_over_io", "t_start_ms_na"] if missing == "include" else [r"ibias_\w+_na"]
    for name in names:
        assert re.search(rf"Undefined parameter \[{name}\]", out), name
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
    1 / (2 pi R C), gain_db within 0.01 dB of 0, re_20hz = 1 / (1 + (20 / f_c)^2), atten_10fc_db (and
    atten_10fc_300_db, atten_10fc_3k_db at the other bias points) the first-order fall from 20 Hz to ten
    times that bias point's cutoff."""
    assert FC_HAND == pytest.approx(1061.03, abs=0.01)
    fig = run(ac_job(runs / "plus", f_sign=1, f_r=R_AC, f_c=C_AC))
    for name in ("fc_hz", "fc_300_hz", "fc_3k_hz"):
        assert fig[name] == pytest.approx(FC_HAND, rel=0.01), name
    assert abs(fig["gain_db"]) < 0.01
    assert fig["re_20hz"] == pytest.approx(1 / (1 + (20 / FC_HAND) ** 2), rel=1e-5)
    for atten, fc in (("atten_10fc_db", "fc_hz"), ("atten_10fc_300_db", "fc_300_hz"),
                      ("atten_10fc_3k_db", "fc_3k_hz")):
        assert fig[atten] == pytest.approx(db_first_order(20) - db_first_order(10 * fig[fc]), abs=0.01), atten
    assert abs(fig["idd_err_pct"]) < 1e-6


# The ac fake with its first pole following the bias, f_1 = FC_HAND (I / I_1K)^track (f_track), and a
# second pole that stays put, F2_AC = 1 / (2 pi R C2): a first-order fake's attenuation at ten times
# its own cutoff is about 20.04 dB whatever the cutoff, so only the fixed pole lets a figure taken at the
# wrong bias point show (the three bias points' attenuations then lie 0.39 dB or more apart).
C2_AC = 5e-12
F2_AC = 1 / (2 * math.pi * R_AC * C2_AC)     # 31.83 kHz
BIAS = {"1k": I_1K, "300": I_300, "3k": I_3K}
AC_AT = {"1k": ("fc_hz", "atten_10fc_db"), "300": ("fc_300_hz", "atten_10fc_300_db"),
         "3k": ("fc_3k_hz", "atten_10fc_3k_db")}
ATTEN_TOL_DB = 0.01


def db_two_poles(f, f1, f2=None):
    """|H| in dB of 1 / ((1 + j f / f1)(1 + j f / f2)); f2 None: the first pole alone."""
    second = 1 + (f / f2) ** 2 if f2 else 1.0
    return -10 * math.log10((1 + (f / f1) ** 2) * second)


def hand_cutoff(f1, f2=None):
    """By hand, the frequency where |H| of db_two_poles falls 3.0103 dB (a factor 2 in |H|^2, the deck's
    db_3) under its 20 Hz value: with x = f^2, (1 + x / f1^2)(1 + x / f2^2) = K, K = 2 (1 + 20^2 / f1^2)
    (1 + 20^2 / f2^2), a quadratic in x (linear with no second pole)."""
    k = 10 ** (3.0103 / 10) * 10 ** (-db_two_poles(20, f1, f2) / 10)
    a = f1 ** 2
    if f2 is None:
        return math.sqrt(a * (k - 1))
    b = f2 ** 2
    u, v = 1 / a + 1 / b, 1 / (a * b)
    return math.sqrt((-u + math.sqrt(u * u + 4 * v * (k - 1))) / (2 * v))


def hand_atten(f1, f2=None, ratio=10):
    """By hand, the 20 Hz gain less |H| at `ratio` times the hand cutoff, dB."""
    return db_two_poles(20, f1, f2) - db_two_poles(ratio * hand_cutoff(f1, f2), f1, f2)


def test_hand_cutoff_of_a_first_order_low_pass():
    """The hand cutoff's own check: with no second pole, (1 + x / f1^2) = 2 (1 + 20^2 / f1^2) gives
    sqrt(f1^2 + 2 20^2), 1061.41 Hz for the fake's f1 = 1061.03 Hz; its attenuation at ten times that is
    10 lg(1 + (10614.1 / 1061.03)^2) - 10 lg(1 + (20 / 1061.03)^2) = 20.0462 - 0.0015 = 20.0447 dB."""
    assert hand_cutoff(FC_HAND) == pytest.approx(math.sqrt(FC_HAND ** 2 + 800), rel=1e-5)
    assert hand_cutoff(FC_HAND) == pytest.approx(1061.41, abs=0.01)
    assert hand_atten(FC_HAND) == pytest.approx(20.0447, abs=1e-4)


@pytest.mark.parametrize("track", [1, -1], ids=["cutoff_rises_with_bias", "cutoff_falls_with_bias"])
def test_ac_attenuation_at_each_bias_point_by_hand(runs, track):
    """At each bias point the deck's cutoff and its attenuation at ten times that cutoff equal the hand
    values of the two-pole fake at that bias point (fc within 0.01 %, the attenuation within 0.01 dB).
    The first pole follows the bias (track 1) or falls with it (track -1), so the 300 Hz and the 3 kHz
    bias points trade places between the two cases: a figure taken at another bias point, at another
    bias point's cutoff, or at 5 or 20 times the cutoff is more than 30 times the tolerance off, which
    the test shows on the hand values first."""
    fig = run(ac_job(runs / "track", f_track=track, f_i_ref=I_1K, f_c2=C2_AC))
    f1 = {b: FC_HAND * (i / I_1K) ** track for b, i in BIAS.items()}
    want = {b: hand_atten(f1[b], F2_AC) for b in BIAS}
    for b, (fc, atten) in AC_AT.items():
        for other in BIAS:
            if other != b:
                assert abs(want[other] - want[b]) > 30 * ATTEN_TOL_DB, (b, other)
                # |H| read at ten times another bias point's cutoff
                f_wrong = 10 * hand_cutoff(f1[other], F2_AC)
                wrong = db_two_poles(20, f1[b], F2_AC) - db_two_poles(f_wrong, f1[b], F2_AC)
                assert abs(wrong - want[b]) > 30 * ATTEN_TOL_DB, (b, other)
        for ratio in (5, 20):
            assert abs(hand_atten(f1[b], F2_AC, ratio) - want[b]) > 30 * ATTEN_TOL_DB
        assert fig[fc] == pytest.approx(hand_cutoff(f1[b], F2_AC), rel=1e-4), fc
        assert fig[atten] == pytest.approx(want[b], abs=ATTEN_TOL_DB), atten


F_STOP = 1e6    # the deck's sweep end, f_stop


@pytest.mark.parametrize("where,track", [("300", -1), ("3k", 1), ("every", 0)])
@pytest.mark.parametrize("tenfold,fails", [(1.005, True), (0.995, False)], ids=["past_f_stop", "within"])
def test_ac_tenfold_cutoff_past_the_sweep_fails(runs, where, track, tenfold, fails):
    """A cutoff whose tenfold lies past the sweep's end has no |H| to read there: the run fails by that
    measure (h10 out of interval) and that bias point's attenuation is printed with no value, nothing is
    extrapolated and no other bias point's value stands in for it. The first-order fake's cutoff is
    placed so that ten times it is 0.5 % past f_stop at the 300 Hz bias alone (its cutoff falling with
    the bias), at the 3 kHz bias alone (rising), or at every bias point (not moving); 0.5 % within, the
    run passes and that bias point's attenuation is the first-order hand value."""
    ref = {"300": I_300, "3k": I_3K, "every": I_1K}[where]
    f1 = tenfold * F_STOP / 10
    c = 1 / (2 * math.pi * R_AC * f1)      # the fake's first pole f1 at the reference bias
    assert spice_params(BENCHES / "loglpf_ac.sp")["f_stop"] == F_STOP
    result = outcome(ac_job(runs / "edge", f_track=track, f_i_ref=ref, f_c=c))
    if fails:
        assert isinstance(result, SpiceError) and re.search(r"h10.*out of interval", str(result)), result
        out = (runs / "edge/run.out").read_text()
        for b in BIAS:
            past = where in ("every", b)
            assert bool(re.search(rf"^{AC_AT[b][1]} = \S", out, re.M)) != past, b
    else:
        assert isinstance(result, dict), result
        for b in (BIAS if where == "every" else [where]):
            assert result[AC_AT[b][1]] == pytest.approx(hand_atten(f1), abs=ATTEN_TOL_DB), b


def test_ac_no_cutoff_in_the_sweep_at_one_bias_point_fails(runs):
    """With no -3 dB point in the sweep at the 3 kHz bias (its first pole at 1.2 MHz, following the bias
    cubed so that the 1 kHz and 300 Hz cutoffs, 35.7 kHz and 0.80 kHz, keep their tenfolds in the sweep),
    the cutoff's measure fails and so does the run: fc_3k_hz and atten_10fc_3k_db are printed with no
    value, not with another bias point's, and the other bias points' figures are printed."""
    result = outcome(ac_job(runs / "nocut", f_track=3, f_i_ref=I_3K, f_c=1 / (2 * math.pi * R_AC * 1.2e6)))
    assert isinstance(result, SpiceError), result
    out = (runs / "nocut/run.out").read_text()
    assert re.search(r"meas ac fc when .* failed", out)
    for b, names in AC_AT.items():
        for name in names:
            assert bool(re.search(rf"^{name} = \S", out, re.M)) == (b != "3k"), name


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


# --- the generator's probes and the op bench on the real cells ---

def netlist_devices(kit):
    """Each transistor of a kit's netlist: lower-case instance name (without the x) -> (nmos or pmos,
    drain, gate, source) as the netlist's instance lines give them (MIMs are left out)."""
    text = CELL[kit].read_text()
    out = {}
    for name, nets, model in re.findall(r"^x(\w+)\n\+ ([^\n]+)\n\+ (\S+)", text, re.M):
        if re.search(r"nfet|nmos", model):
            kind = "nmos"
        elif re.search(r"pfet|pmos", model):
            kind = "pmos"
        else:
            assert "cap" in model, model
            continue
        d, g, s, _ = nets.split()
        out[name.lower()] = (kind, d, g, s)
    return out


def inner_nets(kit):
    """The nets the netlist's transistors touch, less vdd, vss and iout (iout the bench holds)."""
    return {n for _, *nets in netlist_devices(kit).values() for n in nets} - {"vdd", "vss", "iout"}


# the devices the circuit adds to hold drains (conloop.loglpf's module docstring and device roles):
# SKY130's cascodes (_c) and self-cascode tops (_t); SG13G2's followers (Fd, Fin), bias cascodes, I_b2's
# mirror (Pb2d, Pb2c, Nb2d, Nb2c) and the pmos feeds of its two rails (Pv, Pr, Pvm, Prm)
HELD = {
    "sky130": lambda name: name.endswith(("_c", "_t")),
    "sg13g2": lambda name: name in {"fd", "fin", "np_c", "nq_c", "pb2d", "pb2c", "nb2d", "nb2c",
                                    "pv", "pr", "pvm", "prm"},
}
HELD_COUNT = {"sky130": 22, "sg13g2": 12}
# each servo's (pair's source, servo node), and each rail's (rail, its shunt's gate)
SERVO_NODES = {
    "sky130": [("sa", "da"), ("sb", "db"), ("sc", "dc"), ("vl", "dl")],
    "sg13g2": [("sa", "da"), ("sb", "db"), ("sc", "dc"), ("vl", "dl"), ("vm", "dlm")],
}
# a few probes against the nets written out by hand (the netlist parse above is checked with them):
# SKY130's cascoded drains, SG13G2's lifted diodes (conloop.loglpf.MATCHED_BY_STYLE)
BY_HAND = {
    "sky130": {"vds_min": ("xdut.min_d", "xdut.vl"), "vds_pd": ("vdd", "xdut.pd_x"),
               "vds_nd": ("xdut.nb", "vss")},
    "sg13g2": {"vds_min": ("iin", "xdut.vl"), "vds_nd": ("ibias", "xdut.vm"), "vds_pd": ("vdd", "xdut.pd_g"),
               "vds_mout": ("xdut.pod_g", "xdut.vl")},
}
# one held device a kit, by hand: SKY130's input cascode (drain iin, source min_d), SG13G2's follower
# Fd (drain vdd, source nb)
HELD_BY_HAND = {"sky130": ("iin", "xdut.min_d"), "sg13g2": ("vdd", "xdut.nb")}


def probe_run(kit, folder):
    """The op bench's own lines before its .control (parameters, tolerances, bias at the 1 kHz point,
    the cell's instance) with a control that runs `op` and prints every vector, composed for the kit at
    tt with its real cell, prediction and include; returns every printed value by its name."""
    kit_obj, corner = tt(kit)
    bench = (BENCHES / "loglpf_op.sp").read_text()
    _, _, rest = bench.partition("\n")
    prelude = rest[:rest.index("\n.control\n")]
    deck = (f"loglpf probe check: the include's probes beside the nets, {kit} at tt, 1 kHz bias\n"
            + prelude + "\n.control\nop\nprint all\n.endc\n.end\n")
    deck = compose(deck, kit_obj, [CELL[kit], PREDICT[kit], INCLUDE[kit]], corner)
    run(Job(deck, (), folder, init=tuple(kit_obj.init_lines())))
    values = dict(re.findall(r"^(\S+) = (\S+)$", (folder / "run.out").read_text(), re.M))
    return {name: float(v) for name, v in values.items()}


def at(values, net):
    """A netlist net's voltage in the probe run: ports by name, inner nets through Xdut."""
    return values[net if net in PORTS else f"xdut.{net}"]


def device_vds(values, kind, d, s):
    """V_DS of an nmos, V_SD of a pmos."""
    return at(values, d) - at(values, s) if kind == "nmos" else at(values, s) - at(values, d)


@pytest.mark.parametrize("kit", KITS)
def test_node_probes_list_every_inner_net(kit):
    """p_node_min and p_node_max take in every net the netlist's transistors touch but vdd, vss and
    iout, and no other: a net left out could leave the supply unseen (a text check of the include)."""
    text = INCLUDE[kit].read_text()
    for probe in ("p_node_min", "p_node_max"):
        line = re.search(rf"^B{probe} {probe} 0 v = (.*)$", text, re.M).group(1)
        nets = {m[0] or m[1] for m in re.findall(r"v\(xdut\.(\w+)\)|v\((\w+)\)", line)}
        assert nets == inner_nets(kit), probe


@pytest.mark.parametrize("kit", KITS)
def test_generator_probes_read_the_real_netlist(runs, kit):
    """On each kit's real cell at tt and the 1 kHz bias, every probe of the generated include equals,
    within 1 uV, what it stands for, computed here from the same run's node voltages: each matched
    device's V_DS (V_SD for a pmos) from its own instance's drain and source in the netlist (and a few
    of them from nets written by hand); p_held_min the least over the devices that hold drains (and not
    above one written by hand); p_node_min and p_node_max the least and greatest of the cell's own nets
    (the device models' inner nodes are not the cell's); p_servo_min the least distance of each servo
    node from its pair's source and from vdd (each rail's alike), which is never above the bias devices'
    V_DS, their drains being the servo nodes."""
    values = probe_run(kit, runs / "probe")
    probe = {p: values[f"p_{p}"] for p in PROBES}
    devs = netlist_devices(kit)
    for dev in NMOS + PMOS:
        kind, d, _, s = devs[dev]
        assert kind == ("nmos" if dev in NMOS else "pmos"), dev
        assert probe[f"vds_{dev}"] == pytest.approx(device_vds(values, kind, d, s), abs=1e-6), dev
    for name, (hi, lo) in BY_HAND[kit].items():
        assert probe[name] == pytest.approx(values[hi] - values[lo], abs=1e-6), name
    held = [device_vds(values, kind, d, s) for name, (kind, d, _, s) in devs.items() if HELD[kit](name)]
    assert len(held) == HELD_COUNT[kit]
    assert probe["held_min"] == pytest.approx(min(held), abs=1e-6)
    hi, lo = HELD_BY_HAND[kit]
    assert probe["held_min"] <= values[hi] - values[lo] + 1e-6
    nodes = {name: v for name, v in values.items() if name in ("ibias", "iin") or re.fullmatch(r"xdut\.\w+", name)}
    assert set(nodes) == {n if n in PORTS else f"xdut.{n}" for n in inner_nets(kit)}
    assert probe["node_min"] == pytest.approx(min(nodes.values()), abs=1e-6)
    assert probe["node_max"] == pytest.approx(max(nodes.values()), abs=1e-6)
    servo = [min(at(values, node) - at(values, src), values["vdd"] - at(values, node))
             for src, node in SERVO_NODES[kit]]
    assert probe["servo_min"] == pytest.approx(min(servo), abs=1e-6)
    assert probe["servo_min"] <= min(probe["vds_moa"], probe["vds_mob"], probe["vds_moc"]) + 1e-6


def real_op_job(kit, folder):
    """The op bench on a kit's real cell at tt, composed as signoff composes it."""
    kit_obj, corner = tt(kit)
    deck = compose((BENCHES / "loglpf_op.sp").read_text(), kit_obj, [CELL[kit], PREDICT[kit], INCLUDE[kit]],
                   corner)
    return Job(deck, OP_FIGURES + R15_FIGURES, folder, init=tuple(kit_obj.init_lines()))


def test_real_op_bench_passes_at_tt_with_matched_drains(runs):
    """The op bench on cells/sky130/loglpf.spice at tt finds a true operating point (it passes) and the
    drains of the offset's +-1 devices are matched (design review R15): the signed V_DS sums over the
    nmos and over the pmos each within +-20 mV."""
    fig = run(real_op_job("sky130", runs / "tt"))
    assert abs(fig["vds_sum_n_mv"]) <= 20
    assert abs(fig["vds_sum_p_mv"]) <= 20
    assert fig["vds_margin_v"] >= 0 and fig["cascode_margin_v"] >= 0 and fig["servo_margin_v"] >= 0


@pytest.mark.xfail(strict=True, raises=SpiceError, reason=(
    "listed miss: the committed SG13G2 cell at tt and the 300 Hz bias, which the op bench now judges: "
    "Newton fails from the include's nodeset, source stepping fails, and the point the transient fallback "
    "reaches draws 2.2 to 16.8 % more than the budget for fallbacks of 10 to 53 ms (runs of 2026-12-21; the "
    "ac and loop benches read 9.3 %), past the 5 % check. That cell's operating range is the SG13G2 "
    "schematic issue's"))
def test_real_op_bench_passes_at_tt_on_sg13g2(op_bench_runs):
    """The op bench on cells/sg13g2/loglpf.spice at tt (with its include's nodeset) finds a true
    operating point: the run passes its check and prints every figure, the R15 list among them. The
    SG13G2 drains are not matched yet (its lifted style leaves each device's drain where its load puts
    it), so the signed V_DS sums are printed but not bounded here. The run is the session's one
    (conftest's op_bench_runs), which tests/test_loglpf.py's budget test reads too."""
    got = op_bench_runs["sg13g2", "tt"]
    if isinstance(got, SpiceError):
        raise got
    fig = {name: got[name] for name in OP_FIGURES + R15_FIGURES}
    assert set(fig) == set(OP_FIGURES + R15_FIGURES)
    assert fig["vds_margin_v"] >= 0 and fig["cascode_margin_v"] >= 0 and fig["servo_margin_v"] >= 0
    assert -NODE_TOL_V <= fig["node_min_v"] and fig["node_max_v"] <= VDD["sg13g2"] + NODE_TOL_V
    assert abs(fig["idd_err_pct"]) <= IDD_TOL_PCT
