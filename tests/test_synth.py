"""The synthesis of the log-domain Butterworth low-pass (src/conloop/synth.py; issue 9, items 2, 4, 5).

Hand calculations held here: the class-A peak (a closed-form maximum), the cutoff of a second-order
low-pass at Q = 1 and with the node totals, the dc sensitivities of the block read off its equations,
sigma(offset) from the committed sizes (doc/synthesis.md works the same numbers), and I_o for 1 kHz
on SKY130 from its formula.
"""

from __future__ import annotations

import math
import shutil
import tomllib
from pathlib import Path

import pytest
import sympy as sp

from conloop import ConloopError, synth
from conloop.loop import load_loop
from conloop.size import device_params, size_loop
from conloop.kits import get_kit
from conloop.weak import thermal_voltage_v

ROOT = Path(__file__).resolve().parents[1]
FILTER = ROOT / "filters" / "loglpf.toml"


@pytest.fixture(scope="module")
def results():
    """Both kits' synthesis from the committed filter file, parameters and specification (no writing)."""
    flt = synth.load_filter(FILTER, as_path="filters/loglpf.toml")
    out = {kit: synth.synthesize(flt, kit, ROOT / "kits", ROOT / "signoff", ROOT / "loops")
           for kit in ("sky130", "sg13g2")}
    for r in out.values():
        r.sim = synth.second_simulation(r)
    return out


def _copy_project(tmp_path: Path) -> Path:
    """A scratch root with what `synth.run` reads: the filter, the kit files, the specification."""
    for folder in ("filters", "kits", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


# --- the filter file: bad prototypes are clear errors, and nothing is written ---

BAD_FILTERS = [
    ("order = 2", "order = 3", "order must be 2"),
    ("order = 2", "order = 1", "order must be 2"),
    ('family = "butterworth"', 'family = "chebyshev"', "butterworth lowpass"),
    ('response = "lowpass"', 'response = "highpass"', "butterworth lowpass"),
    ("fc_hz = 1000.0", "fc_hz = 0.0", "fc_hz must be above zero"),
    ("fc_hz = 1000.0", "fc_hz = -1000.0", "fc_hz must be above zero"),
    ("tuning_hz = [300.0, 3000.0]", "tuning_hz = [1100.0, 3000.0]", "must hold fc_hz"),
    ("tuning_hz = [300.0, 3000.0]", "tuning_hz = [300.0, 999.0]", "must hold fc_hz"),
    ("tuning_hz = [300.0, 3000.0]", "tuning_hz = [0.0, 3000.0]", "tuning_hz must be above zero"),
    ("iq_over_io = 3", "iq_over_io = 2.5", "whole number"),
    ('capacitor = "gates"', 'capacitor = "plates"', "gates or sources"),
]


@pytest.mark.parametrize("old,new,message", BAD_FILTERS)
def test_bad_filter_is_refused_and_nothing_written(tmp_path, old, new, message):
    root = _copy_project(tmp_path)
    text = FILTER.read_text()
    assert old in text
    (root / "filters" / "loglpf.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(ConloopError, match=message):
        synth.run(Path("filters/loglpf.toml"), "sky130", root=root)
    assert not (root / "loops").exists() and not (root / "designs").exists() and not (root / "predict").exists()


def test_missing_and_garbled_filter_files(tmp_path):
    with pytest.raises(ConloopError, match="no such filter file"):
        synth.load_filter(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("name = [\n")
    with pytest.raises(ConloopError, match="cannot read"):
        synth.load_filter(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text(FILTER.read_text().replace("[signal]", "[signalx]"))
    with pytest.raises(ConloopError, match="unknown entries"):
        synth.load_filter(tmp_path / "short.toml")


def test_tuning_range_past_ic_max_is_refused_and_nothing_written(tmp_path):
    """A tuning range up to 300 kHz asks loop B's units for W/L of about 68 at IC_max; the input diode's
    4 U_T allows about 32: no unit meets both, and synth writes nothing."""
    root = _copy_project(tmp_path)
    text = FILTER.read_text().replace("tuning_hz = [300.0, 3000.0]", "tuning_hz = [300.0, 300000.0]")
    (root / "filters" / "loglpf.toml").write_text(text)
    with pytest.raises(ConloopError, match="IC_max asks W/L"):
        synth.run(Path("filters/loglpf.toml"), "sky130", root=root)
    assert not (root / "loops").exists() and not (root / "designs").exists() and not (root / "predict").exists()


def test_the_mim_share_just_past_its_limit(tmp_path):
    """SKY130 at iq_na = 36 puts C2's MIM at 66.9 % of its node (the filter file's choice, just over two
    thirds); at 35 the gates take more than a third and synth names the least Iq that would do."""
    root = _copy_project(tmp_path)
    text = FILTER.read_text()
    assert "iq_na = 36.0" in text
    (root / "filters" / "loglpf.toml").write_text(text.replace("iq_na = 36.0", "iq_na = 35.0", 1))
    with pytest.raises(ConloopError, match=r"node X .* under 66.7 %; raise \[sky130\] iq_na to at least"):
        synth.run(Path("filters/loglpf.toml"), "sky130", root=root)
    assert not (root / "predict").exists()


def test_the_specification_is_read_and_a_garbled_one_refused(tmp_path):
    assert synth.spec_limits("sky130", ROOT / "signoff") == (1.5, 5.0)
    with pytest.raises(ConloopError, match="no such specification"):
        synth.spec_limits("nokit", ROOT / "signoff")
    (tmp_path / "loglpf_sky130.limits.toml").write_text('[[spec]]\nname = "gain"\nmin = -1.5\nmax = 1.5\n')
    with pytest.raises(ConloopError, match="garbled specification"):
        synth.spec_limits("sky130", tmp_path)


# --- the state equations and H(s) ---

def test_loops_give_the_butterworth_prototype_and_h0_is_plus_one():
    """The loops' small-signal solution (sympy) is the prototype 1 / (2 s^2 tau^2 + 2 s tau + 1) with
    tau = C n U_T / I_o, and H(0) = +1: the sign rule of the review (doc/design_review.rst, case 1)."""
    c, io, phi = sp.symbols("C I_o phi", positive=True)
    h = synth.transfer(2 * c, c, io, io, phi)
    assert sp.simplify(h - synth.butterworth(c * phi / io)) == 0
    assert h.subs(synth.s, 0) == 1


def test_cutoff_and_q_by_hand():
    """f_c = I_o / (2 pi sqrt(2) C n U_T) and Q = 1/sqrt(2) with C1 = 2 C2; the swapped pair C1 = C,
    C2 = 2 C gives Q = sqrt(C1/C2)/2 = 1/(2 sqrt 2) = 0.354 and a -3 dB point of
    w0 sqrt(1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1)) = 0.6436 w0 (w0 = I_o / (n U_T sqrt(C1 C2)))."""
    c, io, phi = 10e-12, 3.33e-9, 1.5 * 0.025852
    fc = io / (2 * math.pi * math.sqrt(2) * c * phi)
    h = synth.transfer(2 * c, c, io, io, phi)
    assert synth.cutoff_of(h) == pytest.approx(fc, rel=1e-9)
    assert synth.q_of(h) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    swapped = synth.transfer(c, 2 * c, io, io, phi)
    q = 1 / (2 * math.sqrt(2))
    assert synth.q_of(swapped) == pytest.approx(q, rel=1e-12)
    a = 1 - 1 / (2 * q * q)
    w0 = io / (phi * math.sqrt(2) * c)
    assert synth.cutoff_of(swapped) == pytest.approx(w0 * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi), rel=1e-9)
    with pytest.raises(ConloopError, match="second-order low-pass"):
        synth.cutoff_of(synth.s / (synth.s ** 2 + synth.s + 1))


def test_class_a_peak_by_hand():
    """|I_x / I_in|^2 = 4 (1 + y) / (1 + 4 y^2), y = (w tau)^2, is largest where 1 - 8 y - 4 y^2 = 0:
    y = (sqrt(80) - 8) / 8, u = f / f_c = sqrt(2 y); the input may reach 2 / peak of Iq."""
    y = (math.sqrt(80) - 8) / 8
    peak = 2 * math.sqrt((1 + y) / (1 + 4 * y * y))
    bound = synth.class_a_bound()
    assert bound["ix_peak_over_input"] == pytest.approx(peak, rel=1e-6)
    assert bound["ix_peak_f_over_fc"] == pytest.approx(math.sqrt(2 * y), abs=synth.U_MAX / (synth.CLASS_A_POINTS - 1))
    assert bound["amplitude_max_over_iq"] == pytest.approx(2 / peak, rel=1e-6)
    assert 2.05 < peak < 2.07 and 0.96 < 2 / peak < 0.98          # architecture, section 4: 2.06, 0.97 Iq


def test_largest_ix_in_both_orders():
    samples = [(1.98, {"u": 0.2}), (2.0582, {"u": 0.486}), (2.0, {"u": 0.0}), (1.2, {"u": 1.5})]
    assert synth.largest_ix(samples) == (2.0582, {"u": 0.486})
    assert synth.largest_ix(list(reversed(samples))) == (2.0582, {"u": 0.486})
    # a tie keeps the first in the sweep's order
    tie = [(2.0, {"u": 0.4}), (2.0, {"u": 0.6})]
    assert synth.largest_ix(tie)[1] == {"u": 0.4} and synth.largest_ix(tie[::-1])[1] == {"u": 0.6}
    with pytest.raises(ConloopError):
        synth.largest_ix([])
    with pytest.raises(ConloopError):
        synth.largest_ix([(float("nan"), {"u": 0.1})])


# --- the dc solution: sensitivities, faults ---

def test_dc_sensitivities_read_off_the_equations():
    """Gain: the output's copy chain (Mout, Pout/Pod), the input diode (-1), loop B's and C's pairs (their
    ratio sets y / g), the b1 mirror and the bias copies into loops B and C. Loop A, its mirror, the sink
    and the bias diodes drop out. Offset: the same, and the Iq injection against its replica."""
    dc = synth.dc_solution(3)
    gain = {k: v for k, v in dc["gain"].items() if v}
    assert gain == {"Min": -1, "Mout": 1, "Mb1": 1, "MoB": -1, "Mb2": -1, "MoC": 1, "PoB": 1, "PoC": -1,
                    "Pb1d": -1, "Pb1c": 1, "Pod": -1, "Pout": 1}
    offset = {k: v for k, v in dc["offset"].items() if v}
    assert offset == {**gain, "Pq": 1, "Pd": -1, "Np": 1, "Nq": -1}
    assert dc["h0"] == 1.0
    assert dc["gain"]["MA"] == 0 and dc["gain"]["MoA"] == 0 and dc["gain"]["N2o"] == 0


def test_unbalanced_counts_are_refused(monkeypatch):
    """A device table whose copies do not balance (the replica at 5 units against Iq's 6) is an error."""
    original = synth.parts

    def parts(k):
        return [synth.Part(p.name, p.polarity, 5 if p.name == "Nq" else p.units, p.role, p.gate) for p in original(k)]
    monkeypatch.setattr(synth, "parts", parts)
    with pytest.raises(ConloopError, match="do not balance"):
        synth.dc_solution(3)


def test_sigma_of_by_hand():
    table = [synth.Part("A", "n", 4, ""), synth.Part("B", "p", 1, ""), synth.Part("C", "n", 2, "")]
    sens = {"A": 1.0, "B": -1.0, "C": 0.0}
    assert synth.sigma_of(sens, table, {"n": 2.0, "p": 0.5}) == pytest.approx(math.sqrt(4 / 4 + 0.25 / 1))


def test_fault_predictions(results):
    """Half width on loop B's input diode: +6.02 dB (its gain sensitivity is -1: a narrower diode raises
    the input's gate voltage); on Mb1, loop B's output: -6.02 dB; on loop A: 0 dB. Half of C2's MIM:
    without gate loads Q goes to 1 and f_3dB to sqrt(2) x 1.2720 = 1.799 times; with the gates kept the
    hand formula below, from the node totals."""
    for r in results.values():
        f = r.faults
        assert f["half_width_Min_gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
        assert f["half_width_Mb1_gain_db"] == pytest.approx(-20 * math.log10(2), abs=1e-9)
        assert f["half_width_MA_gain_db"] == pytest.approx(0.0, abs=1e-12)
        c1, c2 = r.totals_f["1k"]
        c2_half = c2 - r.mim_f["C2"] / 2

        def f3db_over_w0(q):
            a = 1 - 1 / (2 * q * q)
            return math.sqrt(a + math.sqrt(a * a + 1))
        def ratio(c1_, c2_):
            q = 0.5 * math.sqrt(c1_ / c2_)
            return f3db_over_w0(q) / math.sqrt(c1_ * c2_)
        assert f["half_area_c2_fc_ratio"] == pytest.approx(ratio(c1, c2_half) / ratio(c1, c2), rel=1e-9)
        assert f["half_area_c2_ideal_fc_ratio"] == pytest.approx(ratio(c1, c2 / 2) / ratio(c1, c2), rel=1e-9)
        assert 1.79 < f["half_area_c2_ideal_fc_ratio"] < 1.81
        assert 1.3 < f["half_area_c2_fc_ratio"] < f["half_area_c2_ideal_fc_ratio"]


# --- the synthesis on both kits ---

def test_predicted_bias_meets_the_cutoffs_and_the_rows(results):
    for kit, r in results.items():
        assert r.fc_pred_hz == pytest.approx(1000.0, rel=1e-6)
        assert r.q_pred == pytest.approx(1 / math.sqrt(2), rel=0.01)           # MIM in whole units
        assert r.sens["h0"] == 1.0
        judged = r.leak_pct["tt_27c_1k"] + 3 * synth.MARGIN * r.sigma_offset_pct   # |mean| + 1.35 x 3 sigma
        assert judged <= r.offset_limit_pct
        assert 3 * synth.MARGIN * r.sigma_gain_db <= r.gain_limit_db
        assert judged > 0.98 * r.offset_limit_pct                                    # the offset row binds
        for key, f_hz in (("300", 300.0), ("3k", 3000.0)):
            c1, c2 = r.totals_f[key]
            h = synth.transfer(c1, c2, r.io_a[key], r.io_a[key], r.n[key] * thermal_voltage_v(27.0))
            assert synth.cutoff_of(h) == pytest.approx(f_hz, rel=1e-6), (kit, key)
        for node, cap in (("X", "C2"), ("Y", "C1")):
            assert r.mim_f[cap] >= 0.6667 * (r.mim_f[cap] + r.loads_f[node]) * (1 - 1e-9)


def test_io_for_1khz_on_sky130_by_hand(results):
    """doc/synthesis.md: I_o = 2 pi sqrt(2) f_c C2_total n U_T, with SKY130's C2_total and n printed."""
    r = results["sky130"]
    c1, c2 = r.totals_f["1k"]
    io = 2 * math.pi * math.sqrt(2) * 1000.0 * c2 * r.n["1k"] * thermal_voltage_v(27.0)
    # C1 is 2 C2 to the MIM's whole units, so the formula holds to the Q it leaves (0.01 %)
    assert r.io_a["1k"] == pytest.approx(io, rel=2e-3)
    assert 11e-9 < r.io_a["1k"] < 13e-9


def test_sigma_offset_from_the_sizes_by_hand(results):
    """doc/synthesis.md works this: 8 nmos and 8 pmos devices carry the offset's +-1 sensitivities;
    sigma^2 = sigma_n^2 sum(1/N) + sigma_p^2 sum(1/N) over them."""
    for r in results.values():
        n_units = [p.units for p in r.table if p.polarity == "n" and r.sens["offset"][p.name]]
        p_units = [p.units for p in r.table if p.polarity == "p" and r.sens["offset"][p.name]]
        assert len(n_units) == 8 and len(p_units) == 8
        hand = math.sqrt(r.sigma_unit_pct["n"] ** 2 * sum(1 / u for u in n_units)
                         + r.sigma_unit_pct["p"] ** 2 * sum(1 / u for u in p_units))
        assert r.sigma_offset_pct == pytest.approx(hand, rel=1e-12)


def test_each_loop_file_sizes_as_recorded_by_conloop_size(results):
    """The committed loop files, sized by conloop size itself, give the units the design records."""
    design = tomllib.loads((ROOT / "designs" / "loglpf.toml").read_text())
    for kit in ("sky130", "sg13g2"):
        k = get_kit(kit)
        for name, rec in design[kit]["loops"].items():
            loop = load_loop(ROOT / rec["file"])
            dev = next(d for d in k.devices.values() if (d.polarity > 0) == (loop.device == "nmos"))
            sizing = size_loop(loop, k, device_params(k, dev, ROOT / "kits"))
            assert (sizing.w_um, sizing.l_um) == (rec["w_um"], rec["l_um"]), (kit, name)


# The second simulation's figures come from LSODA integrations (rtol 1e-10). Their last printed digits, and
# the 20 Hz gain and the THD, which sit at the integration's floor (doc/synthesis.md, "The second
# simulation (issue 9, item 3)"), move with the host's floating point: on 2026-12-21 this machine made
# thd_pct 1.89677e-08 % where the committed SKY130 file holds 1.4818e-08 %, and gain_20hz_db -2.19743e-06
# for -2.19756e-06 dB, every other figure the same to its six digits. So that section's numbers are held to
# SIM_ABS in their own unit or SIM_REL of themselves, and every other line of the file byte for byte.
SIM_SECTION = "[second_simulation]"
SIM_ABS = 1e-6
SIM_REL = 1e-6


def prediction_differences(made: str, kept: str) -> list[str]:
    """What differs between a prediction file that synth makes now (`made`) and the committed one
    (`kept`): the text before [second_simulation] byte for byte; in that section the same keys, the same
    strings, and each number within SIM_ABS or SIM_REL of the other. A file without the section, or whose
    section TOML can't read, is a difference."""
    parts = {}
    for name, text in (("made", made), ("kept", kept)):
        head, mark, tail = text.partition(SIM_SECTION + "\n")
        if not mark:
            return [f"{name}: no {SIM_SECTION} section"]
        try:
            parts[name] = (head, tomllib.loads(mark + tail)["second_simulation"])
        except (tomllib.TOMLDecodeError, KeyError) as err:
            return [f"{name}: {SIM_SECTION} unreadable ({err})"]
    (head_m, sim_m), (head_k, sim_k) = parts["made"], parts["kept"]
    out = [] if head_m == head_k else ["the text before " + SIM_SECTION]
    if sim_m.keys() != sim_k.keys():
        out.append(f"{SIM_SECTION} keys: {sorted(sim_m.keys() ^ sim_k.keys())}")
    for key in sorted(sim_m.keys() & sim_k.keys()):
        a, b = sim_m[key], sim_k[key]
        numbers = all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (a, b))
        if not (math.isclose(a, b, rel_tol=SIM_REL, abs_tol=SIM_ABS) if numbers else a == b):
            out.append(f"{SIM_SECTION} {key}: {a!r} made, {b!r} kept")
    return out


SIM_KEPT = ("[bias]\nibias_1k_na = 12.061159\n\n[second_simulation]\nby = \"conloop.synthsim\"\n"
            "f0_hz = 1000.22\nthd_pct = 1.4818e-08\n")


def test_prediction_differences_holds_the_floor_and_the_digits():
    """The helper above: the case seen (THD at its floor), each limit just past and just within, in both
    orders, and a change elsewhere, a key lost, a string changed, a section missing or garbled."""
    assert prediction_differences(SIM_KEPT, SIM_KEPT) == []
    floor = SIM_KEPT.replace("1.4818e-08", "1.89677e-08")
    assert prediction_differences(floor, SIM_KEPT) == prediction_differences(SIM_KEPT, floor) == []
    # SIM_ABS binds at the floor: 0.9e-6 within, 1.1e-6 past
    for step, n in ((0.9e-6, 0), (1.1e-6, 1)):
        other = SIM_KEPT.replace("1.4818e-08", repr(1.4818e-08 + step))
        assert len(prediction_differences(other, SIM_KEPT)) == len(prediction_differences(SIM_KEPT, other)) == n
    # SIM_REL binds at 1000.22 Hz: 0.9e-6 of it within, 1.1e-6 past
    for rel, n in ((0.9e-6, 0), (1.1e-6, 1)):
        other = SIM_KEPT.replace("1000.22", repr(1000.22 * (1 + rel)))
        found = prediction_differences(other, SIM_KEPT)
        assert len(found) == len(prediction_differences(SIM_KEPT, other)) == n
        assert all("f0_hz" in line for line in found)
    assert prediction_differences(SIM_KEPT.replace("12.061159", "12.061158"), SIM_KEPT) == \
        ["the text before " + SIM_SECTION]
    assert "keys" in prediction_differences(SIM_KEPT.replace("f0_hz = 1000.22\n", ""), SIM_KEPT)[0]
    assert "by" in prediction_differences(SIM_KEPT.replace("synthsim", "synth"), SIM_KEPT)[0]
    assert "no [second_simulation]" in prediction_differences(SIM_KEPT.split(SIM_SECTION)[0], SIM_KEPT)[0]
    assert "unreadable" in prediction_differences(SIM_KEPT.replace("f0_hz = 1000.22", "f0_hz = 1000.22.1"),
                                                  SIM_KEPT)[0]
    assert "made" in prediction_differences(SIM_KEPT.replace("f0_hz = 1000.22", "f0_hz = \"1000.22\""),
                                            SIM_KEPT)[0]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_outputs_are_current(results, tmp_path, kit):
    """predict/, designs/ and loops/ hold what synth makes now from the committed inputs: every file byte
    for byte, but the second simulation's numbers, held to SIM_ABS or SIM_REL (above)."""
    r = results[kit]
    synth.write(r, tmp_path)
    rel = f"predict/loglpf_{kit}.toml"
    assert prediction_differences((tmp_path / rel).read_text(), (ROOT / rel).read_text()) == [], rel
    for rel in (f"predict/loglpf_{kit}.spice",
                *(f"loops/loglpf_{n}_{kit}.toml" for n in ("a", "b", "c", "pmirror"))):
        assert (tmp_path / rel).read_text() == (ROOT / rel).read_text(), rel
    made = tomllib.loads((tmp_path / "designs" / "loglpf.toml").read_text())[kit]
    kept = tomllib.loads((ROOT / "designs" / "loglpf.toml").read_text())[kit]
    assert made == kept


def test_capacitor_study_by_hand(results):
    """The design study's figures from their formulas, with SKY130's body table read here: the source's
    thermal voltage U_T n / (1 + dV_T/dV_SB), the MIM all of 3 C2 on sources, and a stacked loop's error
    R^(dn/n) - 1 one diode V_GS apart (doc/synthesis.md, "Capacitors on gates or on sources")."""
    r = results["sky130"]
    st = synth.capacitor_study(r, ROOT / "kits")
    kit_file = tomllib.loads((ROOT / "kits/sky130/nfet_01v8.toml").read_text())["weak"]
    body, diode = kit_file["body"], kit_file["diode"]
    dvt = body["dvt_dvsb"][1]                                   # at V_SB = 0.3 V, the filter's lift
    assert body["vsb_mid_v"][1] == 0.3
    ut = thermal_voltage_v(27.0)
    ut_source = ut * r.n["1k"] / (1 + dvt)
    assert st["ut_source_over_ut"] == pytest.approx(ut_source / ut, rel=1e-9)
    mim_sources = 3 * r.io_a["1k"] / (2 * math.pi * math.sqrt(2) * 1000.0 * ut_source)
    assert st["sources_mim_pf_same_iq"] == pytest.approx(mim_sources * 1e12, rel=1e-9)
    # n at one V_GS up the stack, linear between the body table's points
    v = diode["vgs_wl1_v"]
    i = max(k for k, x in enumerate(body["vsb_v"]) if x <= v)
    n_v = body["n_slope"][i] + (body["n_slope"][i + 1] - body["n_slope"][i]) * (v - body["vsb_v"][i]) / (
        body["vsb_v"][i + 1] - body["vsb_v"][i])
    dn = (body["n_slope"][0] - n_v) / body["n_slope"][0]
    ratio = (2 + 2.0582 * 0.9) / (2 - 2.0582 * 0.9)
    assert st["stacked_loop_err_pct"] == pytest.approx(100 * (ratio ** dn - 1), rel=1e-6)
    assert st["stacked_loop_err_pct"] > 3.0            # past the loops' 3 % budget: the study's decider
    assert st["sources_mim_over_gates"] > 1.0


# --- the second simulation (conloop.synthsim) with both kits' numbers (issue 9, item 3) ---

def test_second_simulation_agrees_on_both_kits(results):
    """The large-signal loops integrated by scipy, at the predicted bias and node totals: the cutoff
    within 1 %, the 20 Hz gain within 0.01 dB, no peaking, THD under 0.01 % (the log-domain filter is
    linear from input to output), I_x's peak at 2 + 2.0582 a within 1 %, and the faults' figures."""
    for kit, r in results.items():
        figs = r.sim["figures"]
        assert abs(figs["fc_hz"] / r.fc_pred_hz - 1) <= 0.01, kit
        assert abs(figs["gain_20hz_db"]) <= 0.01 and figs["peak_db"] <= 0.01 and figs["thd_pct"] < 0.01, kit
        assert figs["ix_peak_over_iq"] == pytest.approx(2 + 2.0582 * 0.9, rel=0.01), kit
        assert all(r.sim["checks"].values()), (kit, r.sim["checks"])


def test_second_simulation_catches_a_wrong_prediction(results):
    """A cutoff predicted 2 % off, and a fault figure of the wrong sign, are caught."""
    import copy
    r = copy.copy(results["sky130"])
    r.fc_pred_hz = results["sky130"].fc_pred_hz * 1.02
    r.faults = {**r.faults, "half_width_Min_gain_db": -r.faults["half_width_Min_gain_db"]}
    checks = synth.second_simulation(r)["checks"]
    assert checks["fc"] is False and checks["faults"] is False
    assert checks["thd_pct"] is True


def test_swapped_capacitors_give_the_wrong_q_in_the_simulation(results):
    """C1 and C2's totals swapped (C1 = C, C2 = 2 C): Q = sqrt(C1/C2) / 2 = 0.354, not 0.707."""
    from conloop import synthsim
    r = results["sky130"]
    c1, c2 = r.totals_f["1k"]
    nums = synthsim.FilterNumbers(io_a=r.io_a["1k"], iq_a=3 * r.io_a["1k"], c1_f=c2, c2_f=c1, n=r.n["1k"],
                                  ut_v=thermal_voltage_v(27.0))
    q = synthsim.q_factor(nums)
    assert q == pytest.approx(0.5 * math.sqrt(c2 / c1), rel=0.01)
    assert abs(q / (1 / math.sqrt(2)) - 1) > 0.05


# --- gate leakage on C2's node (SG13G2's thin oxide; kits/<kit>/caps.toml [gate_leak]) ---

def test_gate_leakage_share_by_hand(results):
    """The gates on X (MA, MoB, MoC) at the unit's size and IC: their current, from the caps file's fits
    interpolated here by hand in log IC, over I_b = I_o / 2 (PTAT at 85 C)."""
    r = results["sg13g2"]
    leak = tomllib.loads((ROOT / "kits/sg13g2/caps.toml").read_text())["gate_leak"]["sg13_lv_nmos"]
    w, l = r.units["n"]
    ic = r.ic["1k"]
    ics = leak["ic"]
    k = max(i for i, x in enumerate(ics) if x <= ic)
    f = math.log(ic / ics[k]) / math.log(ics[k + 1] / ics[k])
    fit = leak["ff_85c"]
    ja = fit["j_area_pa_um2"][k] + f * (fit["j_area_pa_um2"][k + 1] - fit["j_area_pa_um2"][k])
    jw = fit["j_width_pa_um"][k] + f * (fit["j_width_pa_um"][k + 1] - fit["j_width_pa_um"][k])
    units_x = sum(p.units for p in r.table if p.gate == "X")
    assert units_x == 56
    i_b = r.io_a["1k"] / 2 * (273.15 + 85) / (273.15 + 27)
    hand = 100 * units_x * (ja * w * l + jw * w) * 1e-12 / i_b
    assert r.leak_pct["ff_85c_1k"] == pytest.approx(hand, rel=1e-9)
    assert 2.0 < r.leak_pct["ff_85c_1k"] <= 2.5
    assert results["sky130"].leak_pct == {"tt_27c_1k": 0.0, "ff_85c_1k": 0.0, "ff_85c_300": 0.0}


def test_gate_leakage_just_past_its_share(tmp_path):
    """SG13G2 at iq_na = 38 keeps the gates' leakage at ff 85 C under 2.5 % of I_b (2.41 %); at 36.5 it is
    2.54 %, over, and synth names the Iq that would do (about 37.0 nA) and writes nothing."""
    root = _copy_project(tmp_path)
    text = FILTER.read_text()
    assert "iq_na = 38.0" in text
    (root / "filters" / "loglpf.toml").write_text(text.replace("iq_na = 38.0", "iq_na = 36.5", 1))
    with pytest.raises(ConloopError, match=r"gates on X leak 2\.\d+ % of I_b at ff 85 C .* raise \[sg13g2\] iq_na"):
        synth.run(Path("filters/loglpf.toml"), "sg13g2", root=root)
    assert not (root / "predict").exists() and not (root / "loops").exists()
