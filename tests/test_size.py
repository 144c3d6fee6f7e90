"""The sizer (conloop size): the design study's cases, a sizing worked by hand, the picks in both orders,
the limits just past, and the refusals. No ngspice: the kit parameter files are the committed ones."""

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop.kits import get_kit
from conloop.loop import load_loop
from conloop.size import (MARGIN, DeviceParams, Sizer, check, device_params, evaluate, run, size_loop,
                          thermal_voltage_v, unit_counts, write_design)
from conloop import checksize

ROOT = Path(__file__).resolve().parents[1]


def sized(loop_name, kit_name):
    kit = get_kit(kit_name)
    loop = load_loop(ROOT / "loops" / f"{loop_name}.toml")
    params = device_params(kit, kit.device(next(iter(kit.devices))), ROOT / "kits")
    return loop, kit, params, size_loop(loop, kit, params)


# --- the design study (doc/sizing.md), a case a test ---

def test_target_binds_the_quad():
    loop, kit, params, s = sized("tlquad", "sky130")
    assert s.binds == {"area": "target", "W/L": "square (W/L = 1)"}
    assert s.counts == {"M1": 6, "M2": 12, "M3": 1, "M4": 2}
    assert s.judged_pct == pytest.approx(3.0, abs=0.01) and s.judged_pct <= 3.0
    assert check(s, loop) == []


def test_the_committed_design_is_the_sizers():
    design = tomllib.loads((ROOT / "designs/tlquad.toml").read_text())
    for kit_name in ("sky130", "sg13g2"):
        _, _, _, s = sized("tlquad", kit_name)
        assert (design[kit_name]["w_um"], design[kit_name]["l_um"]) == (s.w_um, s.l_um)
        assert design[kit_name]["counts"] == s.counts


def test_ic_max_binds_at_100_times_the_currents():
    loop, kit, params, s = sized("tlquad_x100", "sky130")
    assert s.binds["W/L"] == "IC_max"
    assert max(r.ic_worst for r in s.rows) == pytest.approx(loop.ic_max, rel=0.01)
    assert "-40 C" in max(s.rows, key=lambda r: r.ic_worst).ic_where      # I_spec is least at the cold corner


def test_sg13g2_diode_binds():
    """Design review R8: a 10 nA diode on SG13G2 keeps V_DS = V_GS >= 4 U_T only at W/L <= 0.381 (L = 10 um,
    the extraction's bound); the sizer holds the unit there."""
    loop, kit, params, s = sized("diode_sg13g2", "sg13g2")
    assert s.binds["W/L"] == "diode V_DS >= 4 U_T"
    assert params.diode_wl_max == pytest.approx(0.381, rel=0.01)
    assert s.w_um / s.l_um <= params.diode_wl_max
    assert s.w_um / s.l_um >= params.diode_wl_max * 0.98            # at the bound, less the grid


def test_sg13g2_diode_at_3pct_cannot_be_met_and_says_by_how_much(tmp_path):
    text = (ROOT / "loops/diode_sg13g2.toml").read_text().replace("sigma3_pct = 15.0", "sigma3_pct = 3.0")
    (tmp_path / "d.toml").write_text(text)
    kit = get_kit("sg13g2")
    with pytest.raises(ConloopError, match=r"can't be met inside the model's range.* % over"):
        size_loop(load_loop(tmp_path / "d.toml"), kit, device_params(kit, kit.device("sg13_lv_nmos"), ROOT / "kits"))


def test_a_target_one_percent_under_what_a_size_meets_fails():
    loop, kit, params, s = sized("tlquad", "sky130")
    sz = Sizer(loop, kit, params)
    given = evaluate(sz, 16.0, 20.0)                                   # the hand-sized quad's unit
    meets = given.judged_pct
    assert check(given, replace(loop, target_3sigma_pct=meets * 1.001)) == []
    faults = check(given, replace(loop, target_3sigma_pct=meets * 0.99))
    assert len(faults) == 1 and "exceeds the target" in faults[0]


def test_ic_max_just_under_a_devices_worst_fails():
    loop, kit, params, s = sized("tlquad_x100", "sky130")
    worst = max(r.ic_worst for r in s.rows)
    assert check(s, replace(loop, ic_max=worst * 1.001)) == []
    faults = check(s, replace(loop, ic_max=worst * 0.999))
    assert faults and all("exceeds IC_max" in f for f in faults)


def test_ic_worst_picks_the_temperature_in_both_orders():
    """The worst IC is at whichever corner has the least I_spec: the cold one on the kits, the hot one if
    the table ran the other way."""
    loop, kit, params, _ = sized("tlquad", "sky130")
    cold_low = params
    hot_low = replace(params, temp_ispec_sq_na=tuple(reversed(params.temp_ispec_sq_na)))
    for p, corner in ((cold_low, "-40 C"), (hot_low, "85 C")):
        worst = Sizer(loop, kit, p).ic_worst(16.0, 20.0)
        assert all(where.endswith(corner) for _, _, where in worst), worst


@pytest.mark.parametrize("currents,counts", [
    ({"A": 10e-9, "B": 20e-9, "C": 5e-9 / 3, "D": 10e-9 / 3}, {"A": 6, "B": 12, "C": 1, "D": 2}),
    ({"D": 10e-9 / 3, "C": 5e-9 / 3, "B": 20e-9, "A": 10e-9}, {"D": 2, "C": 1, "B": 12, "A": 6}),
    ({"A": 1e-9, "B": 1e-9}, {"A": 1, "B": 1}),
    ({"A": 3e-9, "B": 2e-9}, {"A": 3, "B": 2}),
])
def test_unit_counts_in_both_orders(currents, counts):
    assert unit_counts(currents) == counts


def test_unit_counts_refused():
    with pytest.raises(ConloopError, match="not in a ratio of integers"):
        unit_counts({"A": 1e-9, "B": math.sqrt(2) * 1e-9})
    with pytest.raises(ConloopError, match="positive"):
        unit_counts({"A": 1e-9, "B": 0.0})
    assert unit_counts({"A": 1e-9, "B": 95e-9}) == {"A": 1, "B": 95}
    with pytest.raises(ConloopError, match="not in a ratio of integers"):
        unit_counts({"A": 1e-9, "B": 96e-9})                        # 97 units: one past the most


# --- a sizing worked by hand (doc/sizing.md, "By hand") ---

def test_the_quad_by_hand():
    """sigma_loop^2 = (A_I^2 + A_beta^2) / a * sum s^2 / N, with A_I = A_VT / (n U_T); the target with margin
    gives sigma_max = 3 % / 1.35 / 3 = 0.7407 %, so a = 1.75 (A_I^2 + A_beta^2) / sigma_max^2. The
    figures at the unit's area and density, read off the parameter file as doc/sizing.md does: A_VT =
    3.240 mV um, A_beta = 0.114 % um, n = 1.423 (1.477 at IC 0.0015 times the body factor 0.9635 at 0.3 V)."""
    ut_mv = 1e3 * thermal_voltage_v(27.0)                    # 25.865 mV
    a_i = 100 * 3.240 / (1.423 * ut_mv)                       # 8.803 % um
    sigma_max = 3.0 / MARGIN / 3                              # 0.7407 %
    area = 1.75 * (a_i ** 2 + 0.114 ** 2) / sigma_max ** 2    # 247.1 um2
    _, _, _, s = sized("tlquad", "sky130")
    assert s.w_um * s.l_um == pytest.approx(area, rel=0.01)
    assert s.sigma_pred_pct == pytest.approx(sigma_max, rel=0.01)


# --- refusals: nothing written ---

def test_nokit_and_missing_or_garbled_parameters(tmp_path):
    out = tmp_path / "d.toml"
    with pytest.raises(ConloopError, match="unknown kit 'nokit'"):
        run(ROOT / "loops/tlquad.toml", "nokit", out)
    with pytest.raises(ConloopError, match="no parameter file"):
        run(ROOT / "loops/tlquad.toml", "sky130", out, params_root=tmp_path)
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130/nfet_01v8.toml").write_text("[run\n")
    with pytest.raises(ConloopError, match="garbled parameter file"):
        run(ROOT / "loops/tlquad.toml", "sky130", out, params_root=tmp_path)
    kept = tomllib.loads((ROOT / "kits/sky130/nfet_01v8.toml").read_text())
    del kept["weak"]["temperature"]
    from conloop.tomlout import dumps
    (tmp_path / "sky130/nfet_01v8.toml").write_text(dumps(kept))
    with pytest.raises(ConloopError, match="garbled parameter file: no usable 'temperature'"):
        run(ROOT / "loops/tlquad.toml", "sky130", out, params_root=tmp_path)
    assert not out.exists()


def test_write_design_keeps_the_other_kit_and_refuses_another_loop(tmp_path):
    out = tmp_path / "d.toml"
    for kit_name in ("sky130", "sg13g2"):
        run(ROOT / "loops/tlquad.toml", kit_name, out)
    data = tomllib.loads(out.read_text())
    assert set(data) == {"loop", "layout", "sky130", "sg13g2"}
    assert out.read_text().startswith("# tlquad: generated by the sizer")
    before = out.read_text()
    with pytest.raises(ConloopError, match="made from another loop"):
        run(ROOT / "loops/tlquad_x100.toml", "sky130", out)
    assert out.read_text() == before
    out.write_text("[loop\n")
    with pytest.raises(ConloopError, match="garbled design file"):
        run(ROOT / "loops/tlquad.toml", "sky130", out)


# --- check-size: the prediction against Monte Carlo (make check-size) ---

def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return path


def test_sigma_from_signoffs_values(tmp_path):
    where = '"tt, 3sigma of 300 samples"'
    path = values_csv(tmp_path, [f"loop_error,{where},-2.4,%,layout", f"loop_error,{where},2.2,%,layout",
                                 "loop_swing,tt,-0.6,%,layout"])
    s, mean = checksize.sigma_from_values(path)
    assert s == pytest.approx(4.6 / 6) and mean == pytest.approx(-0.1)
    # the same two values in the other order
    path = values_csv(tmp_path, [f"loop_error,{where},2.2,%,layout", f"loop_error,{where},-2.4,%,layout"])
    assert checksize.sigma_from_values(path)[0] == pytest.approx(4.6 / 6)


@pytest.mark.parametrize("rows,words", [
    (["loop_error,\"tt, 3sigma of 300 samples\",-2.4,%,layout"], "has 1 values"),
    (["loop_error,\"tt, 3sigma of 40 samples\",-2.4,%,layout",
      "loop_error,\"tt, 3sigma of 40 samples\",2.4,%,layout"], "not 'tt, 3sigma of 300 samples'"),
    (["loop_error,\"tt, 3sigma of 300 samples\",x,%,layout",
      "loop_error,\"tt, 3sigma of 300 samples\",2.4,%,layout"], "garbled values"),
    (["loop_error,\"tt, 3sigma of 300 samples\",nan,%,layout",
      "loop_error,\"tt, 3sigma of 300 samples\",2.4,%,layout"], "not finite"),
])
def test_garbled_values_fail(tmp_path, rows, words):
    with pytest.raises(ConloopError, match=words):
        checksize.sigma_from_values(values_csv(tmp_path, rows))
    with pytest.raises(ConloopError, match="no values"):
        checksize.sigma_from_values(tmp_path / "none.csv")


@pytest.mark.parametrize("pred,ok", [(0.8499, False), (0.8501, True), (1.1499, True), (1.1501, False)])
def test_ratio_just_inside_and_past(pred, ok):
    assert checksize.judge(pred, 1.0)[1] == ok
    with pytest.raises(ConloopError):
        checksize.judge(pred, 0.0)


def test_sample_sigma_by_hand():
    assert checksize.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx((math.sqrt(5 / 3), 2.5))
    with pytest.raises(ConloopError):
        checksize.sample_sigma([1.0])
    with pytest.raises(ConloopError):
        checksize.sample_sigma([1.0, float("nan")])


def test_predicted_reads_the_design(tmp_path):
    assert checksize.predicted(ROOT / "designs/tlquad.toml", "sky130") > 0
    with pytest.raises(ConloopError, match="no such design file"):
        checksize.predicted(tmp_path / "none.toml", "sky130")
    (tmp_path / "d.toml").write_text("[sky130]\nw_um = 1\n")
    with pytest.raises(ConloopError, match=r"no \[sky130.sizing\]"):
        checksize.predicted(tmp_path / "d.toml", "sky130")


def test_diode_bound_beyond_the_search_is_carried_by_the_weak_inversion_law():
    """SKY130's nfet diode sat at 0.2485 V at the search's top (W/L = 50, 10 nA), far above 4 U_T
    (0.1035 V): the bound is carried past the top by exp((V_GS,top - 4 U_T) / (n U_T)); where the bound
    was found (SG13G2's nmos, 0.381) it is not moved. A diode just past the carried bound fails."""
    import math
    from conloop.weak import thermal_voltage_v
    sky = device_params(get_kit("sky130"), get_kit("sky130").device("nfet_01v8"), ROOT / "kits")
    hand = math.exp((0.248507 - 0.10346) / (1.4654 * thermal_voltage_v(27.0)))
    assert sky.diode_bound == "beyond"
    assert sky.diode_headroom() == pytest.approx(hand, rel=1e-4)
    sg = device_params(get_kit("sg13g2"), get_kit("sg13g2").device("sg13_lv_nmos"), ROOT / "kits")
    assert sg.diode_bound == "found" and sg.diode_headroom() == 1.0
    loop, kit, params, s = sized("diode_sg13g2", "sg13g2")
    least, greatest = s.wl_bounds
    sz = Sizer(loop, kit, params)

    def diode_faults(w_um):
        return [f for f in check(evaluate(sz, w_um, s.l_um), loop) if "diode" in f]
    assert diode_faults(greatest * s.l_um * 0.999) == []
    assert diode_faults(greatest * s.l_um * 1.002) != []
