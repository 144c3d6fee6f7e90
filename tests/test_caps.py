"""conloop.caps: the gate and MIM capacitances the synthesis needs, against hand figures of the model
cards, the architecture's measured gate load, and the committed kits/<kit>/caps.toml.

One fresh measurement a kit (measure(), 2 workers: 13 small .ac runs, about 6 CPU seconds of ngspice a
kit) feeds the hand checks; the rest needs no ngspice."""

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from conloop import ConloopError, caps
from conloop.extract import load_params
from conloop.kits import get_kit
from conloop.spice import SpiceError

KITS = ("sky130", "sg13g2")
ROOT = Path(__file__).resolve().parents[1]   # as conftest.py's `root`


@pytest.fixture(scope="module")
def fresh():
    """The sections of a fresh measurement per kit, and the run folders it used (kept for the parser test)."""
    found = {}
    for name in KITS:
        folder = ROOT / "build" / "test-runs" / f"caps-{name}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        found[name] = (caps.measure(get_kit(name), folder, workers=2, params_root=ROOT / "kits"), folder)
    return found


def nearest(values, x):
    return min(range(len(values)), key=lambda i: abs(math.log(values[i] / x)))


# --- hand checks -----------------------------------------------------------------------------------

# measured c_area over C_ox (n - 1)/n, with C_ox from the card's oxide thickness and n the kit file's
# slope factor at the IC nearest the middle of the measured range; the window (0.75 to 1.6 of the hand
# figure) fails a factor of 2. SKY130 (BSIM4) reads about 1.15. SG13G2 (PSP) reads about 0.52 and misses.
# A likely reading, not shown by any test here: PSP's dc slope factor holds interface states (cto = 0.055,
# ctl in sg13g2_moslv_parm.lib) that add no gate charge, and its oxide capacitance is cut by poly depletion
# and the quantum correction (one strong-inversion run while caps.py was written, not committed, read
# 12.5 fF/um2 against 15.4 from toxo). That case runs on as a listed miss (xfail, strict: it must keep
# missing, or the mark goes; doc/synthesis.md names it); SG13G2's figure is held by the transient run below.
AREA_WINDOW = (0.75, 1.6)
AREA_MISSES = {"sg13g2": "the hand formula C_ox (n - 1)/n reads 0.52 of PSP's weak-inversion C_gg (see above)"}


@pytest.mark.parametrize("kit_name", [pytest.param(k, marks=pytest.mark.xfail(reason=AREA_MISSES[k], strict=True))
                                      if k in AREA_MISSES else k for k in KITS])
def test_nmos_area_term_against_cox(fresh, root, kit_name):
    sections, _ = fresh[kit_name]
    kit = get_kit(kit_name)
    short = kit.nmos.removeprefix("sky130_fd_pr__")
    ref = load_params(kit_name, short, root / "kits")["weak"]["reference"]
    table_ic = [i / ref["ispec_na"] for i in ref["id_na"]]
    mid = math.sqrt(caps.IC[0] * caps.IC[-1])
    n = ref["n_slope"][nearest(table_ic, mid)]
    card = sections["card"][short]
    assert card["param"] in ("toxe", "toxo") and card["line"] > 0
    cox = 3.9 * 8.8541878128e-12 / card["value"] * 1e3          # fF/um2
    hand = cox * (n - 1) / n
    ratio = sections["gate"][short]["c_area_ff_um2"] / hand
    lo, hi = AREA_WINDOW
    assert lo <= ratio <= hi, f"{kit_name} {short}: c_area / (C_ox (n-1)/n) = {ratio:.3f} (n = {n}, C_ox = {cox:.2f})"


@pytest.mark.parametrize("kit_name", KITS)
def test_gate_capacitance_against_a_transient(fresh, runs, kit_name):
    """A second simulation of C_gg: the nmos's largest square at V_SB = 0 and the middle IC, its gate held
    at the V_GS the servo found, then ramped by 10 mV in 1 ms; C = the gate current's step over dV/dt
    (the dc gate current, SG13G2's tunnelling, taken off). Must agree with the .ac figure within 3 %."""
    from conloop.spice import Job, run
    sections, _ = fresh[kit_name]
    kit = get_kit(kit_name)
    short = kit.nmos.removeprefix("sky130_fd_pr__")
    pts = sections["gate"][short]["points"]
    side = max(w for w, l in zip(pts["w_um"], pts["l_um"]) if w == l)
    mid = caps.IC[len(caps.IC) // 2]
    k = next(i for i in range(len(pts["w_um"])) if pts["w_um"][i] == side and pts["l_um"][i] == side
             and pts["ic"][i] == mid and pts["vsb_v"][i] == 0.0)
    vgs, cgg_ff = pts["vgs_v"][k], pts["cgg_ff"][k]
    deck = "\n".join([
        "gate capacitance by a slow ramp", *kit.model_lines("tt"), ".temp 27", ".option gmin=1e-15",
        ".param vgs = %.9g" % vgs, ".param dv = 0.01", ".param t0 = 1m", ".param tr = 1m", ".param vds = 0.3",
        "Vd d 0 {vds}", "Vg g 0 pwl(0 {vgs} {t0} {vgs} {t0+tr} {vgs+dv})",
        kit.instance("1", kit.nmos, "d", "g", "0", "0", side, side),
        ".control", "tran 5u 1.8m", "meas tran i_flat find i(Vg) at=0.9m", "meas tran i_ramp find i(Vg) at=1.5m",
        "let cgg_ff = -(i_ramp - i_flat) / (0.01 / 1e-3) * 1e15", "print cgg_ff", ".endc", ".end"]) + "\n"
    got = run(Job(deck, ("cgg_ff",), runs / f"cgg_tran_{kit_name}", init=tuple(kit.init_lines())))["cgg_ff"]
    assert got == pytest.approx(cgg_ff, rel=0.03), f"{kit_name}: transient {got:.5g} fF, .ac {cgg_ff:.5g} fF"


@pytest.mark.parametrize("kit_name", KITS)
def test_mim_against_card(fresh, kit_name):
    sections, _ = fresh[kit_name]
    mim, expected = sections["mim"], sections["card"]["mim_expected"]
    assert abs(mim["c_area_ff_um2"] / expected["c_area_ff_um2"] - 1) <= 0.10
    # the card's perimeter term (SKY130: sw_cap_mim_ca sw_cap_mim_dw / 2; SG13G2: CJSW) within 10 % too
    assert abs(mim["c_perim_ff_um"] / expected["c_perim_ff_um"] - 1) <= 0.10
    assert mim["fit_max_residual_pct"] < 0.1


def test_architecture_gate_load(fresh):
    """Architecture, section 3: 1.26 pF for a 400 um2 gate (20 x 20 um nfet_01v8 at 10 nA, SKY130), against
    gate_cap_f at that operating point: IC = 10 nA / (I_spec,sq W/L) from the kit file, V_SB = 0, V_DS = 0.3 V
    (the architecture's V_DS and V_SB are not written). The model gives about 1.48 pF there, 17 % above the
    architecture's figure (C_gg grows with current on this model, 1.19 pF at 1 nA): the bound, 25 %, holds
    that difference and fails a factor of 2; the difference itself is named in doc/synthesis.md."""
    sections, _ = fresh["sky130"]
    ispec_sq_na, _ = caps.reference(get_kit("sky130"), get_kit("sky130").device("nfet_01v8"), ROOT / "kits")
    ic = 10.0 / ispec_sq_na
    c = caps.gate_cap_f(sections, "nfet_01v8", 20.0, 20.0, ic=ic, vsb_v=0.0)
    assert abs(c / 1.26e-12 - 1) <= 0.25, f"{c * 1e12:.3f} pF"
    assert c > 1.26e-12 * 1.10, f"{c * 1e12:.3f} pF: the model's figure sat 17 % above the architecture's"


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_file_is_current(fresh, root, kit_name):
    """kits/<kit>/caps.toml holds what a fresh run measures (same decks, same models)."""
    kept = caps.load_caps(kit_name, root / "kits")
    sections, _ = fresh[kit_name]
    for short, gate in sections["gate"].items():
        for key in ("c_area_ff_um2", "c_width_ff_um"):
            assert kept["gate"][short][key] == pytest.approx(gate[key], rel=1e-4), (short, key)
        assert kept["gate"][short]["by_ic"]["c_area_ff_um2"] == pytest.approx(gate["by_ic"]["c_area_ff_um2"], rel=1e-4)
    for key in ("c_area_ff_um2", "c_perim_ff_um"):
        assert kept["mim"][key] == pytest.approx(sections["mim"][key], rel=1e-4)
    assert kept["run"]["command"].startswith("python -m conloop.caps --kit")


def test_truncated_output_fails(fresh):
    """A run whose output lacks a figure is refused: the real output of a gate run, cut before its
    capacitances."""
    _, folder = fresh["sky130"]
    out = next(folder.glob("nfet_01v8_*")) / "run.out"
    text = out.read_text().split("--- stderr ---")[0]
    names = caps.gate_names(len(caps.GEOMETRIES["sky130"]))
    figures = caps.read_output(text, names, str(out))          # the whole output reads
    assert figures["cgg5_lo_ff"] > 0
    cut = text[: text.index("cgg3_lo_ff")]
    with pytest.raises(SpiceError, match="cgg3_lo_ff"):
        caps.read_output(cut, names, str(out))
    with pytest.raises(SpiceError):
        caps.read_output(text.replace("f_hi_hz = 1.0000000000e+01", "f_hi_hz = 1.0000000000e+02"), names)


def test_frequencies_must_agree():
    assert caps._agreed(100.0, 100.05, "x") == 100.0
    with pytest.raises(SpiceError, match="differ"):
        caps._agreed(100.0, 101.0, "x")
    with pytest.raises(SpiceError, match="not positive"):
        caps._agreed(-1.0, -1.0, "x")


# --- the formulas on a hand-written dict -----------------------------------------------------------

HAND = {
    "gate": {"dev": {"c_area_ff_um2": 3.0, "c_width_ff_um": 0.5, "w_min_um": 4.0, "w_max_um": 40.0,
                     "l_min_um": 4.0, "l_max_um": 20.0, "wl_min": 0.3, "wl_max": 2.0,
                     "by_ic": {"ic": [0.002, 0.02], "c_area_ff_um2": [2.0, 4.0], "c_width_ff_um": [0.4, 0.6]},
                     "grid": {"ic": [0.002, 0.02], "vsb_v": [0.0, 0.3],
                              "c_area_ff_um2": [[2.0, 1.0], [4.0, 3.0]],
                              "c_width_ff_um": [[0.4, 0.2], [0.6, 0.4]]}}},
    "mim": {"c_area_ff_um2": 2.0, "c_perim_ff_um": 0.15, "side_min_um": 10.0, "side_max_um": 50.0},
}


def test_gate_formula_and_limits():
    assert caps.gate_cap_f(HAND, "dev", 20.0, 10.0) == pytest.approx((3.0 * 200 + 0.5 * 20) * 1e-15)
    assert caps.gate_cap_f(HAND, "dev", 20.0, 20.0, ic=0.002) == pytest.approx((2.0 * 400 + 0.4 * 20) * 1e-15)
    mid = math.sqrt(0.002 * 0.02)                                 # halfway in log IC
    assert caps.gate_cap_f(HAND, "dev", 20.0, 20.0, ic=mid) == pytest.approx((3.0 * 400 + 0.5 * 20) * 1e-15)
    assert caps.gate_cap_f(HAND, "dev", 20.0, 20.0, ic=0.02, vsb_v=0.3) == pytest.approx((3.0 * 400 + 0.4 * 20) * 1e-15)
    assert caps.gate_cap_f(HAND, "dev", 20.0, 20.0, ic=mid, vsb_v=0.15) == pytest.approx((2.5 * 400 + 0.4 * 20) * 1e-15)
    for ic, vsb in ((None, 0.1), (0.01, 0.31), (0.01, -0.01), (0.021, 0.1)):
        with pytest.raises(ConloopError):
            caps.gate_cap_f(HAND, "dev", 20.0, 20.0, ic=ic, vsb_v=vsb)
    for w, l, ic in ((40.5, 20.0, None), (3.9, 4.0, None), (20.0, 20.5, None), (20.0, 3.9, None),
                     (5.9, 20.0, None),          # W/L = 0.295 < 0.3
                     (20.0, 9.9, None),          # W/L = 2.02 > 2
                     (20.0, 20.0, 0.0201), (20.0, 20.0, 0.00199), (0.0, 10.0, None)):
        with pytest.raises(ConloopError):
            caps.gate_cap_f(HAND, "dev", w, l, ic=ic)
    with pytest.raises(ConloopError, match="no complete gate section"):
        caps.gate_cap_f(HAND, "other", 10.0, 10.0)


def test_mim_formula_and_limits():
    assert caps.mim_cap_f(HAND, 10.0, 40.0) == pytest.approx((2.0 * 400 + 0.15 * 100) * 1e-15)
    assert caps.mim_cap_f(HAND, 50.0, 50.0) == pytest.approx((2.0 * 2500 + 0.15 * 200) * 1e-15)
    for w, l in ((50.5, 10.0), (10.0, 9.9), (-10.0, 10.0)):
        with pytest.raises(ConloopError):
            caps.mim_cap_f(HAND, w, l)
    with pytest.raises(ConloopError, match=r"\[mim\]"):
        caps.mim_cap_f({"gate": {}}, 10.0, 10.0)


def test_mim_instance_lines():
    assert caps.mim_instance(get_kit("sky130"), "c1", "a", "b", 10.0, 20.0, m=2) == \
        "Xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=2 mult=2"
    assert caps.mim_instance(get_kit("sg13g2"), "c1", "a", "b", 10.0, 20.0) == "Xc1 a b cap_cmim w=10u l=20u m=1"
    with pytest.raises(ConloopError):
        caps.mim_instance(get_kit("sg13g2"), "c1", "a", "b", 10.0, 20.0, m=1.5)


# --- load_caps ---------------------------------------------------------------------------------------

def test_load_caps_missing(tmp_path):
    with pytest.raises(ConloopError, match="caps.toml"):
        caps.load_caps("sky130", tmp_path)


def test_load_caps_garbled(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "caps.toml").write_text('kit = "sky130"\n[gate\nc_area = 1\n')
    with pytest.raises(ConloopError, match="caps.toml: garbled"):
        caps.load_caps("sky130", tmp_path)


def test_load_caps_missing_key(tmp_path, root):
    text = (root / "kits" / "sky130" / "caps.toml").read_text()
    data = tomllib.loads(text)
    assert "c_width_ff_um" in data["gate"]["pfet_01v8"]
    lines = text.splitlines()
    start = lines.index("[gate.pfet_01v8]")
    k = next(i for i in range(start, len(lines)) if lines[i].startswith("c_width_ff_um ="))
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "caps.toml").write_text("\n".join(lines[:k] + lines[k + 1:]) + "\n")
    with pytest.raises(ConloopError, match=r"caps.toml.*gate.pfet_01v8.*c_width_ff_um"):
        caps.load_caps("sky130", tmp_path)


LEAK = {"gate_leak": {"dev": {"ic": [0.001, 0.01], "ff_85c": {"j_area_pa_um2": [0.02, 0.01],
                                                               "j_width_pa_um": [0.2, 0.1]}}}}


def test_gate_leak_formula_and_limits():
    """|I_G| = j_area W L + j_width W, interpolated in log IC; outside the measured IC, or with no
    section, refused."""
    assert caps.gate_leak_a(LEAK, "dev", 10.0, 10.0, 0.001, "ff_85c") == pytest.approx((0.02 * 100 + 0.2 * 10) * 1e-12)
    mid = math.sqrt(0.001 * 0.01)
    assert caps.gate_leak_a(LEAK, "dev", 10.0, 10.0, mid, "ff_85c") == pytest.approx((0.015 * 100 + 0.15 * 10) * 1e-12)
    for ic in (0.00099, 0.0101):
        with pytest.raises(ConloopError, match="outside the measured"):
            caps.gate_leak_a(LEAK, "dev", 10.0, 10.0, ic, "ff_85c")
    with pytest.raises(ConloopError, match="no gate leakage"):
        caps.gate_leak_a(LEAK, "dev", 10.0, 10.0, 0.001, "tt_27c")
    with pytest.raises(ConloopError, match="no gate leakage"):
        caps.gate_leak_a({"gate_leak": {}}, "dev", 10.0, 10.0, 0.001, "ff_85c")


def test_gate_leak_against_a_fixed_gate_voltage(fresh, runs):
    """A second simulation of one measured point: SG13G2's 10 x 10 um nmos at ff 85 C, its gate held by
    a plain source at the V_GS the servo found; the gate current must agree within 2 % and in sign."""
    from conloop.spice import Job, run
    sections, _ = fresh["sg13g2"]
    corner = sections["gate_leak"]["sg13_lv_nmos"]["ff_85c"]
    k = next(i for i, (w, ic) in enumerate(zip(corner["w_um"], corner["ic"])) if w == 10.0 and ic == 0.0001)
    vgs, ig_pa = corner["vgs_v"][k], corner["ig_pa"][k]
    kit = get_kit("sg13g2")
    deck = "\n".join(["gate current at a fixed gate voltage", *kit.model_lines("ff"), ".temp 85",
                      ".option gmin=1e-15", "Vs s 0 0.3", "Vd d 0 0.6", f"Vg g 0 {0.3 + vgs:.9g}",
                      kit.instance("1", "sg13_lv_nmos", "d", "g", "s", "0", 10.0, 10.0),
                      ".control", "op", "let ig_pa = -i(Vg)*1e12", "print ig_pa", ".endc", ".end"]) + "\n"
    got = run(Job(deck, ("ig_pa",), runs / "leak_check", init=tuple(kit.init_lines())))["ig_pa"]
    assert ig_pa != 0.0
    assert got == pytest.approx(ig_pa, rel=0.02)
