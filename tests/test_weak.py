"""conloop.weak, the dc family of extraction: its picks and limits on made-up inputs, and each kind
of figure held to a hand calculation or a second simulation (reduced mode on sky130 nfet_01v8, plus
single small decks)."""

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conloop import ConloopError
from conloop import weak
from conloop.kits import Kit, get_kit
from conloop.review import mirror_drain
from conloop.spice import Job, SpiceError, run
from conloop.tomlout import dumps

ROOT = Path(__file__).resolve().parents[1]
UT27 = weak.thermal_voltage_v(27.0)


# --- numbers by hand -------------------------------------------------------------------------

def test_thermal_voltage_by_hand():
    # k T / q at 300.15 K; 4 U_T is the diode bound of design review R8 (103 mV)
    assert weak.thermal_voltage_v(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert 4 * weak.thermal_voltage_v(27.0) == pytest.approx(0.10346, abs=1e-5)
    assert weak.thermal_voltage_v(85.0) == pytest.approx(0.0308630, rel=1e-5)


def test_ekv_slope_by_hand():
    assert weak.ekv_slope(0.0) == pytest.approx(1.0)
    assert weak.ekv_slope(1.0) == pytest.approx(2 / (1 + math.sqrt(5)))      # 0.618
    assert weak.ekv_slope(2.0) == pytest.approx(0.5)                        # 2 / (1 + 3)
    assert weak.ekv_slope(0.1) == pytest.approx(0.91608, abs=1e-5)


@pytest.mark.parametrize("n,ok", [(1.0, True), (3.0, True), (0.999, False), (3.001, False), (float("nan"), False)])
def test_n_bounds_just_inside_and_past(n, ok):
    if ok:
        assert weak.check_n(n, "test") == n
    else:
        with pytest.raises(ConloopError, match="outside 1..3"):
            weak.check_n(n, "test")


# --- model bins and stated ranges -------------------------------------------------------------

def card(name, lmin, lmax, wmin, wmax, extra=""):
    return (f".model {name} nmos\n+ level = 54 lmin = {lmin} lmax = {lmax} wmin = {wmin}\n"
            f"+ wmax = {wmax} u0 = 0.03 {extra}\n")


def models_text(cards):
    return (".subckt other d g s b\n" + card("o.1", 1e-9, 1e-3, 1e-9, 1e-3) + ".ends\n"
            ".subckt dev d g s b mult=1\nMdev d g s b m_model l = {l} w = {w}\n\n" + "".join(cards) + ".ends\n")


def test_bins_l_range_picks_least_and_greatest_in_both_orders():
    # unequal bins: the one with the least lmin is not the one with the greatest lmax
    a = card("m.1", 1e-6, 2e-6, 1e-6, 5e-6)
    b = card("m.2", 0.5e-6, 1e-6, 2e-6, 9e-6)
    c = card("m.3", 2e-6, 8e-6, 0.4e-6, 1e-6)
    for order in ([a, b, c], [c, b, a], [b, c, a]):
        bins = weak.parse_bins(models_text(order), "dev")
        assert len(bins) == 3
        assert weak.l_range(bins) == pytest.approx((0.5, 8.0))
        assert weak.w_range(bins) == pytest.approx((0.4, 9.0))
    only = weak.parse_bins(models_text([a]), "dev")
    assert weak.l_range(only) == pytest.approx((1.0, 2.0))


def test_bins_refused():
    with pytest.raises(ConloopError, match="no subcircuit"):
        weak.parse_bins(models_text([card("m.1", 1e-6, 2e-6, 1e-6, 2e-6)]), "nodev")
    with pytest.raises(ConloopError, match="no .model cards"):
        weak.parse_bins(models_text([]), "dev")
    with pytest.raises(ConloopError, match="no plain lmin"):
        weak.parse_bins(models_text([".model m.1 nmos\n+ lmin = 1e-6 wmin = 1e-6 wmax = 2e-6\n"]), "dev")
    with pytest.raises(ConloopError, match="covers no geometry"):
        weak.parse_bins(models_text([card("m.1", 2e-6, 1e-6, 1e-6, 2e-6)]), "dev")
    with pytest.raises(ConloopError, match="no model bins"):
        weak.l_range([])


def test_sky130_bins_from_the_kit(pdk_root):
    kit = get_kit("sky130")
    for short in ("nfet_01v8", "pfet_01v8"):
        info = weak.model_info(kit, kit.device(short))
        assert info.binned and len(info.bins) == 48
        assert (info.lmin_um, info.lmax_um) == pytest.approx((0.15, 20.2))
        assert (info.wmin_um, info.wmax_um) == pytest.approx((0.42, 1010.0))


def test_sg13g2_card_states_its_range(pdk_root):
    kit = get_kit("sg13g2")
    for short in ("sg13_lv_nmos", "sg13_lv_pmos"):
        info = weak.model_info(kit, kit.device(short))
        assert not info.binned and info.bins == ()
        assert (info.lmin_um, info.lmax_um, info.wmin_um, info.wmax_um) == pytest.approx((0.13, 10, 0.15, 10))


def test_stated_range_refused_without_header():
    text = "* no header here\n.model psp_x psp103va type = +1\n+ uo = 0.04\n"
    with pytest.raises(ConloopError, match="states no valid"):
        weak.stated_range(text, "psp_x")
    with pytest.raises(ConloopError, match="no .model"):
        weak.stated_range(text, "psp_y")


def test_bin_geometry_inside_and_capped():
    narrow = weak.Bin("m.48", 0.15, 0.18, 0.42, 0.55)
    w, l = weak.bin_geometry(narrow)
    assert 0.42 <= w < 0.55 and 0.15 <= l < 0.18
    wide = weak.Bin("m.1", 8.0, 20.2, 7.0, 1010.0)
    assert weak.bin_geometry(wide) == (20.0, 12.7)          # W capped at 20 um, L the geometric middle
    with pytest.raises(ConloopError, match="wider than the cap"):
        weak.bin_geometry(weak.Bin("m.x", 1, 2, 30, 40))


def test_geometry_just_inside_and_past_the_bins(pdk_root):
    sky = weak.model_info(get_kit("sky130"), get_kit("sky130").device("nfet_01v8"))
    weak.check_geometry(sky, 10, 20.19)
    weak.check_geometry(sky, 10, 0.15)
    for l in (20.2, 30.0, 0.1499):                          # lmax is outside: ngspice takes L < lmax
        with pytest.raises(ConloopError, match="outside the model bins"):
            weak.check_geometry(sky, 10, l)
    sg = weak.model_info(get_kit("sg13g2"), get_kit("sg13g2").device("sg13_lv_nmos"))
    weak.check_geometry(sg, 10, 10)
    with pytest.raises(ConloopError, match="outside the range the model states"):
        weak.check_geometry(sg, 10, 10.01)


# --- the EKV fit against a curve made by hand ----------------------------------------------------

def ekv_sweep(n, ispec, vt0=0.4, points=800, ut=UT27):
    """An exact EKV transistor (charge-based form): IC = q^2 + q, V_G = VT0 + n U_T (2 q + ln q), so that
    gm n U_T / I_D = 1 / (1 + q) = 2 / (1 + sqrt(1 + 4 IC)) holds exactly, from IC 1e-5 to 300."""
    q = np.exp(np.linspace(math.log(1e-5), math.log(17.0), points))
    vg = vt0 + n * ut * (2 * q + np.log(q))
    current = ispec * (q * q + q)
    gm = current / (n * ut * (1 + q))
    return weak.Sweep(vg, current, gm, 27.0)


@pytest.mark.parametrize("n,ispec", [(1.3, 500e-9), (1.6, 1e-6), (1.3, 1e-6)])
def test_fit_recovers_a_hand_made_ekv_device(n, ispec):
    fit = weak.fit_ekv(ekv_sweep(n, ispec))
    assert fit.ispec_a == pytest.approx(ispec, rel=2e-3)
    assert fit.n == pytest.approx(n, rel=1e-3)
    assert fit.rms < 1e-3
    rec = weak.slope_record(ekv_sweep(n, ispec), 20.0, 10.0, "hand")
    assert rec["ispec_sq_na"] == pytest.approx(ispec * 1e9 / 2, rel=2e-3)   # per square: W/L = 2
    assert rec["n_ekv"] == pytest.approx([n] * 6, rel=1e-3)
    # the slope n_slope = n / f(IC) grows into moderate inversion: 1 / 0.916 at IC 0.1
    assert rec["n_slope"][4] == pytest.approx(n / 0.91608, rel=2e-3)


def test_fit_refuses_a_short_sweep_and_a_bad_shape():
    sw = ekv_sweep(1.3, 500e-9)
    top = sw.id <= 2 * 500e-9                      # a sweep that ends at IC 2
    with pytest.raises(ConloopError, match="too short"):
        weak.fit_ekv(weak.Sweep(sw.vgs[top], sw.id[top], sw.gm[top]))
    rng = np.random.default_rng(1)
    noisy = weak.Sweep(sw.vgs, sw.id, sw.gm * np.exp(rng.normal(0, 0.3, len(sw.gm))))
    with pytest.raises(ConloopError, match="rms"):
        weak.fit_ekv(noisy)


def test_fit_rms_limit_just_inside_and_past(monkeypatch):
    sw = ekv_sweep(1.3, 500e-9)
    bent = weak.Sweep(sw.vgs, sw.id, sw.gm * (1 + 0.05 * np.sin(np.log(sw.id))))
    monkeypatch.setattr(weak, "FIT_RMS_MAX", 1.0)
    rms = weak.fit_ekv(bent).rms
    monkeypatch.setattr(weak, "FIT_RMS_MAX", rms * 1.001)
    weak.fit_ekv(bent)
    monkeypatch.setattr(weak, "FIT_RMS_MAX", rms * 0.999)
    with pytest.raises(ConloopError, match="rms"):
        weak.fit_ekv(bent)


@pytest.mark.parametrize("n,ok", [(2.99, True), (3.01, False), (1.01, True), (0.99, False)])
def test_slope_factor_just_inside_and_past_its_bounds(n, ok):
    sw = ekv_sweep(n, 500e-9)
    if ok:
        assert weak.slope_record(sw, 10, 10, "hand")["n_fit"] == pytest.approx(n, rel=1e-3)
    else:
        with pytest.raises(ConloopError, match="outside 1..3"):
            weak.slope_record(sw, 10, 10, "hand")


# --- sweeps -------------------------------------------------------------------------------------

def test_clean_sweep_drops_the_leakage_floor():
    vgs = np.linspace(-0.6, 0.8, 701)
    current = 1e-14 + 1e-9 * np.exp((vgs - 0.3) / (1.4 * UT27))   # a floor of 10 fA under the channel
    current[:50] = 1e-14                                            # flat at the bottom, as ngspice leaves it
    gm = np.gradient(current, vgs)
    sw = weak.clean_sweep(vgs, current, gm)
    # the foot of the floor is cut where I_D / (gm U_T) passes 10: the floor is 6 times the channel there
    assert 1.1e-14 < sw.id[0] < 1.3e-14 and np.all(np.diff(sw.id) > 0)
    assert sw.vgs[-1] == pytest.approx(vgs[-3])     # two deriv points off the top
    assert sw.n_at(1e-9) == pytest.approx(1.4, rel=1e-3)
    with pytest.raises(ConloopError, match="off the sweep"):
        sw.vgs_at(1.0)


def test_clean_sweep_refused():
    vgs = np.linspace(0, 1, 100)
    current = np.exp(vgs / 0.04) * 1e-12
    gm = current / 0.04
    with pytest.raises(ConloopError, match="not finite"):
        weak.clean_sweep(vgs, np.where(vgs > 0.5, np.nan, current), gm)
    with pytest.raises(ConloopError, match="does not rise"):
        weak.clean_sweep(vgs[::-1], current, gm)
    with pytest.raises(ConloopError, match="too short"):
        weak.clean_sweep(vgs[:10], current[:10], gm[:10])
    with pytest.raises(ConloopError, match="over 20 points"):
        weak.clean_sweep(vgs, current[::-1], gm)


def test_garbled_or_missing_table_refused(tmp_path):
    (tmp_path / "sweep.txt").write_text(" 0.1 1e-9 0.1 1e-8\n 0.2 abc 0.2 2e-8\n")
    with pytest.raises(SpiceError, match="not a row of numbers"):
        weak.read_sweeps(tmp_path, 1, 1, 2)
    rows = "".join(f" {v:.3f} {1e-9 * math.exp(v / 0.04):.6e} {v:.3f} {2.5e-8 * math.exp(v / 0.04):.6e}\n"
                   for v in np.linspace(0, 0.5, 60))
    (tmp_path / "sweep.txt").write_text(rows)
    with pytest.raises(ConloopError, match="holds 60 rows, the run printed 61"):
        weak.read_sweeps(tmp_path, 1, 1, 61)
    assert len(weak.read_sweeps(tmp_path, 1, 1, 60)[0].id) == 56
    (tmp_path / "sweep.txt").unlink()
    with pytest.raises(SpiceError, match="wrote no such table"):
        weak.read_sweeps(tmp_path, 1, 1, 60)


# --- the diode search -----------------------------------------------------------------------------

def diode(v0, slope_v):
    """A diode whose V_GS falls by slope_v per e-fold of W/L from v0 at W/L = 1; and its calls."""
    calls = []

    def vgs_of(ratio):
        calls.append(ratio)
        return v0 - slope_v * math.log(ratio)
    return vgs_of, calls


@pytest.mark.parametrize("v0", [0.057, 0.2, 0.3])   # bound near the bottom, middle and top of the range
def test_search_finds_the_largest_ratio(v0):
    target = 4 * UT27
    vgs_of, calls = diode(v0, 1.2 * UT27)
    exact = math.exp((v0 - target) / (1.2 * UT27))
    found = weak.largest_ratio(vgs_of, 0.02, 2000.0, target, 16)
    assert found.bound == "found" and len(calls) == 18
    assert found.ok <= exact < found.bad and found.bad / found.ok < 1.001
    assert found.v_ok >= target > found.v_bad


def test_search_in_both_orders_and_its_sense():
    vgs_of, _ = diode(0.2, 0.03)
    with pytest.raises(ConloopError, match="smaller to a larger"):
        weak.largest_ratio(vgs_of, 50.0, 0.02, 0.1, 8)
    rising = lambda r: 0.1 + 0.03 * math.log(r)                   # a sense swapped: V_GS rising with W/L
    with pytest.raises(ConloopError, match="does not fall"):
        weak.largest_ratio(rising, 0.02, 50.0, 0.1, 8)
    with pytest.raises(ConloopError, match="at least one step"):
        weak.largest_ratio(vgs_of, 0.02, 50.0, 0.1, 0)


def test_search_beyond_and_below_its_range():
    high, calls = diode(0.398, 0.038)              # SKY130-like: still 0.25 V at W/L = 50
    found = weak.largest_ratio(high, 0.042, 50.0, 4 * UT27, 12)
    assert found.bound == "beyond" and found.ok == 50.0 and len(calls) == 2
    low, _ = diode(0.0, 0.03)                      # below 4 U_T even at the narrowest
    found = weak.largest_ratio(low, 0.5, 50.0, 4 * UT27, 12)
    assert found.bound == "below" and found.ok == 0.5


# --- the leakage split by hand ----------------------------------------------------------------------

def leak_figures(channel, per_area, per_perim, w, edge_excluded, a=(10.0, 410.0), p=(21.0, 121.0)):
    def junction(area, perim):
        return per_area * area + per_perim * (max(perim - w, 0.0) if edge_excluded else perim)
    return {"i_base_pa": channel + junction(a[0], p[0]), "i_area_pa": channel + junction(a[1], p[0]),
            "i_perim_pa": channel + junction(a[0], p[1]), "i_none_pa": channel, "i_default_pa": channel}


@pytest.mark.parametrize("edge_excluded,rule", [(True, "pd - w"), (False, "pd")])
def test_leakage_split_by_hand(edge_excluded, rule):
    fig = leak_figures(5.0, 0.8, 0.2, 20.0, edge_excluded)
    rec = weak.leak_record(fig, 10, 410, 21, 121, 20.0, "hand")
    assert rec["jdrain_area_pa_um2"] == pytest.approx(0.8)
    assert rec["jdrain_perim_pa_um"] == pytest.approx(0.2)
    assert rec["ioff_channel_pa"] == pytest.approx(5.0)
    assert rec["perimeter"] == rule


def test_leakage_split_refused():
    fig = leak_figures(5.0, 0.8, 0.2, 20.0, True)
    with pytest.raises(ConloopError, match="does not split"):
        weak.leak_record({**fig, "i_none_pa": 9.0}, 10, 410, 21, 121, 20.0, "hand")
    with pytest.raises(ConloopError, match="must leak more"):
        weak.leak_record({**fig, "i_area_pa": fig["i_base_pa"] - 1}, 10, 410, 21, 121, 20.0, "hand")
    with pytest.raises(ConloopError, match="must be positive"):
        weak.leak_record({**fig, "i_default_pa": 0.0}, 10, 410, 21, 121, 20.0, "hand")
    hidden = leak_figures(40000.0, 1e-3, 1e-3, 20.0, True)      # a channel that hides the gate edge
    assert weak.leak_record(hidden, 10, 410, 21, 121, 20.0, "hand")["perimeter"].startswith("undetermined")


# --- the reduced extraction of sky130 nfet_01v8, and its hand checks --------------------------------

@pytest.fixture(scope="module")
def sky_nfet():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit models live under it")
    folder = ROOT / "build" / "test-runs" / "test_weak_reduced"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = get_kit("sky130")
    return weak.measure(kit, kit.device("nfet_01v8"), folder, full=False, workers=2)["weak"], folder


def test_reduced_extraction_is_whole(sky_nfet):
    m, _ = sky_nfet
    for key in ("lrange", "reference", "body", "dibl", "leakage", "diode", "slope"):
        assert key in m
    assert tomllib.loads(dumps({"weak": m}))["weak"]["reference"]["ispec_sq_na"] == m["reference"]["ispec_sq_na"]
    lr = m["lrange"]
    assert lr["bins"] == 48 and (lr["lmin_um"], lr["lmax_um"]) == (0.15, 20.2)
    assert lr["inside_min_runs"] and lr["inside_max_runs"]
    assert not lr["outside_min_runs"] and not lr["outside_max_runs"]
    assert lr["outside_message"] == weak.NOT_FOUND
    assert len(m["slope"]) == 8                                  # the reduced set: the bins of W = 10 um
    assert all(s["bin_wmin_um"] <= s["w_um"] < s["bin_wmax_um"] for s in m["slope"])
    assert m["diode"]["bound"] == "beyond"                       # SKY130: 0.25 V still at W/L = 50


def test_n_against_a_two_point_slope(sky_nfet):
    """n = (V_GS2 - V_GS1) / (U_T ln(I2 / I1)) between IC 0.01 and 0.1, read straight off the reference
    device's raw table, against n_wi (the mean of gm-based n over the same window)."""
    m, folder = sky_nfet
    ref = m["reference"]
    rows = np.loadtxt(folder / "body" / "sweep.txt")
    vgs, current = rows[:, 0], rows[:, 1]                         # device 1: V_SB = 0
    ispec = ref["ispec_na"] * 1e-9
    k1, k2 = (int(np.argmin(abs(np.log(current / (ic * ispec))))) for ic in (0.01, 0.1))
    n_two = (vgs[k2] - vgs[k1]) / (UT27 * math.log(current[k2] / current[k1]))
    assert n_two == pytest.approx(ref["n_wi"], rel=0.01)
    assert 1.3 < n_two < 1.9                                     # architecture, section 3: 1.44 .. 1.55


def sky130_bin1():
    kit = get_kit("sky130")
    info = weak.model_info(kit, kit.device("nfet_01v8"))
    (b,) = [b for b in info.bins if b.lmin_um <= 10 < b.lmax_um and b.wmin_um <= 10 < b.wmax_um]
    return b


def test_ispec_against_the_card_sg13g2(runs):
    """I_spec of sg13_lv_nmos (PSP, whose gm/I_D follows the EKV shape within 0.5 %) against
    2 n uo Cox U_T^2 W/L from its card (uo, toxo at tt, epsroxo). The model's mobility at the field of
    moderate inversion is below its zero-field uo (mueo, themuo), so the measure reads about 0.7 of the
    card: within 0.5 .. 1.0, which a factor of 2 either way leaves."""
    kit = get_kit("sg13g2")
    dev = kit.device("sg13_lv_nmos")
    text = weak.sweep_deck(kit, dev, [weak.Bias(10, 10)], weak.VGS_RANGE["sg13g2"])
    fig = run(Job(text, ("points",), runs / "ref", init=tuple(kit.init_lines())))
    rec = weak.slope_record(weak.read_sweeps(runs / "ref", 1, 1, fig["points"])[0], 10, 10, "sg13g2 ref")
    base = weak._model_dir(kit, "cornerMOSlv.lib")
    card_ = weak.psp_card((base / "sg13g2_moslv_parm.lib").read_text(), "sg13g2_lv_nmos_psp")
    corner = (base / "cornerMOSlv.lib").read_text()
    tt = corner[corner.index(".LIB mos_tt"):corner.index(".ENDL mos_tt")]
    assert float(re.search(r"sg13g2_lv_nmos_toxo\s*=\s*(\S+)", tt).group(1)) == 1.0
    toxo = float(card_["toxo"].split("*")[0])
    cox = float(card_["epsroxo"]) * weak.EPS0 / toxo
    hand = 2 * rec["n_fit"] * float(card_["uo"]) * cox * UT27 ** 2
    assert 0.5 < rec["ispec_na"] * 1e-9 / hand < 1.0


def test_ispec_against_the_card_sky130(sky_nfet):
    """The same on sky130 nfet_01v8 (bin 1's u0 and toxe). BSIM4's moderate inversion is wider than EKV's
    (its weak-inversion slope comes from nfactor, its strong-inversion body factor from k1), so the fit
    over IC 0.01 .. 10 lands about twice the card's 2 n u0 Cox U_T^2: held within 1.4 .. 2.9, which a
    factor of 2 either way leaves. Not an agreement: the report says so."""
    m, _ = sky_nfet
    b = sky130_bin1()
    cox = 3.9 * weak.EPS0 / b.param("toxe")
    hand = 2 * m["reference"]["n_fit"] * b.param("u0") * cox * UT27 ** 2
    assert 1.4 < m["reference"]["ispec_na"] * 1e-9 / hand < 2.9


def test_body_coefficient_against_the_card(sky_nfet):
    """dV_T/dV_SB at constant current against BSIM4's K1 / (2 sqrt(phi_s + V_SB)) + K2 from bin 1's card,
    phi_s = 0.4 + U_T(Tnom) ln(NDEP / n_i) (n_i of BSIM4 at Tnom). The model's n - 1 is about twice this:
    its slope factor carries nfactor, its body effect K1 (the report says so)."""
    m, _ = sky_nfet
    b = sky130_bin1()
    tnom = b.param("tnom") + 273.15
    vt = weak.BOLTZMANN * tnom / weak.CHARGE
    eg = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108)
    ni = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg / (2 * vt))
    phi = 0.4 + vt * math.log(b.param("ndep") / ni)
    hand = [b.param("k1") / (2 * math.sqrt(phi + v)) + b.param("k2") for v in m["body"]["vsb_mid_v"]]
    assert m["body"]["dvt_dvsb"] == pytest.approx(hand, rel=0.05)
    assert all(d > 0 for d in m["body"]["dvt_mv"][1:])
    assert all(c < n1 for c, n1 in zip(m["body"]["dvt_dvsb"], m["body"]["n_minus_1"]))


def test_junction_leakage_against_the_card(sky_nfet):
    """Drain junction leakage at 85 C per um2 and per um against bin 1's jss and jsws at Tnom, scaled as
    BSIM4 does: exp((Eg(Tnom)/U_T(Tnom) - Eg(T)/U_T(T) + xtis ln(T/Tnom)) / njs)."""
    m, _ = sky_nfet
    b = sky130_bin1()
    tnom, t = b.param("tnom") + 273.15, 85 + 273.15

    def eg(temp):
        return 1.16 - 7.02e-4 * temp ** 2 / (temp + 1108)
    vt_nom, vt = (weak.BOLTZMANN * x / weak.CHARGE for x in (tnom, t))
    scale = math.exp((eg(tnom) / vt_nom - eg(t) / vt + b.param("xtis") * math.log(t / tnom)) / b.param("njs"))
    for process in ("tt", "ff"):
        leak = m["leakage"][process]
        assert leak["jdrain_area_pa_um2"] == pytest.approx(b.param("jss") * scale, rel=0.02)   # A/m2 = pA/um2
        assert leak["jdrain_perim_pa_um"] == pytest.approx(b.param("jsws") * scale * 1e6, rel=0.02)
        assert leak["perimeter"] == "pd - w"                    # BSIM4 perMod = 1: pd less the gate edge
        assert 0 < leak["ioff_channel_pa"] < 30                 # architecture, section 3: 19 pA at ff


def test_dibl_against_two_operating_points(sky_nfet, runs):
    """The shift per volt at L = 10 um from the sweeps against two servo runs that hold the drain at
    0.3 and 0.9 V and find the V_GS for 10 nA."""
    m, _ = sky_nfet
    kit = get_kit("sky130")
    dev = kit.device("nfet_01v8")
    d = m["dibl"]
    j = d["l_um"].index(10.0)
    vgs = {}
    for vds in (d["vds_lo_v"], d["vds_hi_v"]):
        fig = run(Job(weak.servo_deck(kit, dev, 10, 10, vds), ("vgs_v", "id_na"), runs / f"servo_{vds:g}",
                      init=tuple(kit.init_lines())))
        assert fig["id_na"] == pytest.approx(10.0, rel=1e-4)
        vgs[vds] = fig["vgs_v"]
    assert d["vgs_lo_v"][j] == pytest.approx(vgs[d["vds_lo_v"]], abs=20e-6)
    assert d["vgs_hi_v"][j] == pytest.approx(vgs[d["vds_hi_v"]], abs=20e-6)
    shift = 1e3 * (vgs[d["vds_lo_v"]] - vgs[d["vds_hi_v"]]) / (d["vds_hi_v"] - d["vds_lo_v"])
    assert shift > 0 and d["shift_mv_per_v"][j] == pytest.approx(shift, rel=0.02)


def test_dibl_predicts_the_mirror(sky_nfet, runs):
    """The copy error a W = L = 10 um mirror at 10 nA makes with its output at 0.9 V, predicted from the
    shift per volt and n (exp(shift (0.9 - V_diode) / (n U_T)) - 1), against the mirror deck itself."""
    m, _ = sky_nfet
    d = m["dibl"]
    j = d["l_um"].index(10.0)
    fig = mirror_drain(get_kit("sky130"), runs / "mirror")
    step = 0.9 - fig["vdiode_short_v"]
    predicted = 100 * (math.exp(d["shift_mv_per_v"][j] * 1e-3 * step / (d["n_slope"][j] * UT27)) - 1)
    assert predicted == pytest.approx(fig["copy_short_pct"], abs=0.5)


def test_diode_against_the_sweep(sky_nfet):
    """The diode's V_GS at 10 nA (V_DS = V_GS, about 0.4 V) against the reference sweep's V_GS at 10 nA
    with V_DS = 0.5 V: equal but for the drain-induced shift over 0.1 V, well under 2 mV."""
    m, _ = sky_nfet
    diff = m["diode"]["vgs_wl1_v"] - m["body"]["vgs_v"][0]
    assert 0 <= diff < 2e-3
    assert m["diode"]["vgs_wl1_v"] == pytest.approx(0.4, abs=0.06)      # architecture: about 0.35 V


# --- failures through the runs ---------------------------------------------------------------------

def test_l_past_the_longest_bin_fails_for_want_of_a_model(runs):
    kit = get_kit("sky130")
    dev = kit.device("nfet_01v8")
    init = tuple(kit.init_lines())
    ran, why = weak.probe(Job(weak.diode_deck(kit, dev, 10, 30), ("vgs_v",), runs / "l30", init=init))
    assert not ran and why == weak.NOT_FOUND                     # architecture, section 3: L = 30 um
    with pytest.raises(SpiceError):
        run(Job(weak.diode_deck(kit, dev, 10, 20.2), ("vgs_v",), runs / "l20p2", init=init))
    assert weak.probe(Job(weak.diode_deck(kit, dev, 10, 20.19), ("vgs_v",), runs / "l20p19", init=init))[0]


def test_measure_refuses_a_sweep_that_stops_short(monkeypatch, runs):
    monkeypatch.setitem(weak.VGS_RANGE, "sky130", (-0.3, 0.45))     # never reaches IC 10
    kit = get_kit("sky130")
    with pytest.raises(ConloopError, match="too short|edge|off the sweep|rms"):
        weak.measure(kit, kit.device("nfet_01v8"), runs, full=False, workers=2)


def test_measure_refuses_garbled_output(monkeypatch, runs):
    real = weak.run_many

    def garbling(jobs, workers=None):
        out = real(jobs, workers)
        table = runs / "body" / "sweep.txt"
        table.write_text(table.read_text().replace("e-0", "e-O", 3))
        return out
    monkeypatch.setattr(weak, "run_many", garbling)
    kit = get_kit("sky130")
    with pytest.raises(SpiceError, match="not a row of numbers"):
        weak.measure(kit, kit.device("nfet_01v8"), runs, full=False, workers=2)


def test_measure_refuses_a_kit_it_does_not_know(tmp_path):
    sky = get_kit("sky130")
    nokit = Kit(name="nokit", signoff_kit="nokit", nmos="n", pmos="p", cap="c", vdd=1.0, si_units=True,
                mult_with_m=False)
    with pytest.raises(ConloopError, match="no sweep range for nokit"):
        weak.measure(nokit, sky.device("nfet_01v8"), tmp_path, full=False)


def test_temperature_table(sky_nfet):
    """I_spec and n of the reference geometry at the corners' temperatures (design review R9): the 27 C
    entry is the reference's own, and I_spec stays within a factor of 1.5 of it (BSIM4's mobility
    exponent ute lies between -1.1 and 0 on this card: I_spec ~ T^(2 + ute) moves under 30 % over the range)."""
    m, _ = sky_nfet
    t = m["temperature"]
    assert t["temp_c"] == [-40.0, 27.0, 85.0]
    assert t["ispec_sq_na"][1] == m["reference"]["ispec_sq_na"] and t["n_wi"][1] == m["reference"]["n_wi"]
    for value in t["ispec_sq_na"]:
        assert value / t["ispec_sq_na"][1] == pytest.approx(1, abs=0.5)
    assert t["ispec_sq_na"][0] < t["ispec_sq_na"][1] < t["ispec_sq_na"][2]     # worst IC at the cold corner
