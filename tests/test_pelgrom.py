"""The mismatch family (conloop.pelgrom): its functions on fixed numbers, just inside and past each limit,
garbled inputs that must fail, and its figures against hand calculations: a Monte Carlo pair worked by
hand for A_VT, and the model cards' own constants for A_VT and A_beta."""

import math

import numpy as np
import pytest

from conloop import ConloopError
from conloop import pelgrom as pg
from conloop.kits import Device, Kit, get_kit
from conloop.spice import SpiceError, run_many

UT = pg.UT_V


# --- the sigma of samples ---

def test_relative_errors_by_hand():
    # mean 2: errors -0.5, 0, +0.5
    assert pg.relative_errors([1.0, 2.0, 3.0]) == pytest.approx([-0.5, 0.0, 0.5])


@pytest.mark.parametrize("values,msg", [([], "at least two"), ([1.0], "at least two"),
                                        ([1.0, float("nan")], "not finite"),
                                        ([1.0, float("inf")], "not finite"),
                                        ([1.0, -1.0], "zero mean")])
def test_relative_errors_refuse(values, msg):
    with pytest.raises(ConloopError, match=msg):
        pg.relative_errors(values)


def test_sigma_by_hand_and_sample_count():
    # 1..20: mean 10.5, sum of squares about it 665, sample variance 665 / 19 = 35
    values = list(range(1, 21))
    assert pg.sigma(values, min_samples=20) == pytest.approx(math.sqrt(35.0))
    with pytest.raises(ConloopError, match="at least 21 samples, got 20"):
        pg.sigma(values, min_samples=21)
    with pytest.raises(ConloopError, match="not finite"):
        pg.sigma(values[:-1] + [float("nan")], min_samples=20)


# --- gm/I, n, and the split into dVT and dbeta/beta ---

def test_gm_over_i_of_an_exponential():
    # I = exp(V / (n U_T)) with n U_T = 40 mV: central difference sinh(dv/40m)/dv = 25.0 /V at 2 mV
    v = np.array([0.3])
    i = [np.exp((v + s) / 0.040) for s in (-pg.DVG_V, 0.0, pg.DVG_V)]
    assert pg.gm_over_i(*i)[0] == pytest.approx(math.sinh(pg.DVG_V / 0.040) / pg.DVG_V, rel=1e-9)
    assert pg.gm_over_i(*i)[0] == pytest.approx(25.0, rel=1e-3)
    with pytest.raises(ConloopError, match="does not rise"):
        pg.gm_over_i(i[2], i[1], i[0])          # a swapped sweep: falling current


def test_slope_factor_limits():
    assert pg.slope_factor([1 / (1.5 * UT)]) == pytest.approx(1.5)
    assert pg.slope_factor([1 / (1.0 * UT)]) == pytest.approx(1.0)       # the limits themselves pass
    assert pg.slope_factor([1 / (3.0 * UT)]) == pytest.approx(3.0)
    for n in (0.999, 3.001):
        with pytest.raises(ConloopError, match="outside 1..3"):
            pg.slope_factor([1 / (n * UT)])


def test_split_recovers_vt_and_beta_by_hand():
    # dVT = +1 mV, dbeta/beta = +0.5 %, gm/I 25 /V and 2.5 /V:
    # e_wi = -25 * 0.001 + 0.005 = -0.020, e_si = -2.5 * 0.001 + 0.005 = +0.0025
    dvt, beta = pg.split_vt_beta([-0.020], [0.0025], [25.0], [2.5])
    assert dvt[0] == pytest.approx(0.001) and beta[0] == pytest.approx(0.005)
    # the opposite signs: dVT = -1 mV, dbeta/beta = -0.5 %
    dvt, beta = pg.split_vt_beta([0.020], [-0.0025], [25.0], [2.5])
    assert dvt[0] == pytest.approx(-0.001) and beta[0] == pytest.approx(-0.005)


def test_split_needs_separated_biases():
    assert pg.split_vt_beta([0.0], [0.0], [10.0], [5.0])             # ratio 0.5, the limit, passes
    with pytest.raises(ConloopError, match="do not separate"):
        pg.split_vt_beta([0.0], [0.0], [10.0], [5.001])
    with pytest.raises(ConloopError, match="do not separate"):      # the biases swapped
        pg.split_vt_beta([0.0], [0.0], [2.5], [25.0])


# --- the Pelgrom fit, its worst area, and its limits ---

def test_fit_on_fixed_numbers():
    # sigma 4, 2, 1 at 1, 4, 16 um2: every area's own coefficient is 4, so A = 4, deviations 0
    a, dev = pg.pelgrom_fit([4.0, 2.0, 1.0], [1.0, 4.0, 16.0], [20, 20, 20])
    assert a == pytest.approx(4.0) and dev == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    # 4.4 at 1 um2 with 11 samples, the others 21: A^2 = (10 * 19.36 + 20 * 16 + 20 * 16) / 50 = 16.672
    a, dev = pg.pelgrom_fit([4.4, 2.0, 1.0], [1.0, 4.0, 16.0], [11, 21, 21])
    assert a == pytest.approx(math.sqrt(16.672))
    assert dev == pytest.approx([100 * (4.4 / a - 1), 100 * (4 / a - 1), 100 * (4 / a - 1)])


@pytest.mark.parametrize("sigmas,areas,samples,msg", [
    ([1.0, -1.0], [1.0, 4.0], [20, 20], "not positive"),
    ([1.0, 0.0], [1.0, 4.0], [20, 20], "not positive"),
    ([1.0, float("nan")], [1.0, 4.0], [20, 20], "not finite"),
    ([1.0, 0.5], [1.0, 4.0], [20], "one sigma, area and sample count"),
    ([], [], [], "one sigma, area and sample count"),
    ([1.0, 0.5], [1.0, 4.0], [20, 1], "two samples"),
    ([1.0, 0.5], [1.0, 0.0], [20, 20], "positive areas")])
def test_fit_refuses(sigmas, areas, samples, msg):
    with pytest.raises(ConloopError, match=msg):
        pg.pelgrom_fit(sigmas, areas, samples)


def test_worst_deviation_in_both_orders():
    assert pg.worst_deviation({"a_vt_mv_um": [1.0, -5.0], "a_iwi_pct_um": [3.0]}) == ("a_vt_mv_um", 1, -5.0)
    assert pg.worst_deviation({"a_vt_mv_um": [-5.0, 1.0], "a_iwi_pct_um": [3.0]}) == ("a_vt_mv_um", 0, -5.0)
    assert pg.worst_deviation({"a_iwi_pct_um": [3.0], "a_vt_mv_um": [1.0, -5.0]}) == ("a_vt_mv_um", 1, -5.0)
    assert pg.worst_deviation({"a_vt_mv_um": [1.0, 2.0], "a_iwi_pct_um": [-3.0]}) == ("a_iwi_pct_um", 0, -3.0)
    with pytest.raises(ConloopError, match="not finite"):
        pg.worst_deviation({"a_vt_mv_um": [1.0, float("nan")]})
    with pytest.raises(ConloopError, match="no deviations"):
        pg.worst_deviation({})


def test_fit_tolerance_just_inside_and_past():
    tol = pg.FIT_TOL_PCT
    assert pg.check_fit({"a_vt_mv_um": [tol, -tol]}) == ("a_vt_mv_um", 0, tol)
    for dev in (tol + 0.01, -tol - 0.01):
        with pytest.raises(ConloopError, match="from the Pelgrom fit"):
            pg.check_fit({"a_vt_mv_um": [0.0, dev]})


def test_fit_of_areas_that_stray():
    # sigma ~ 1/(W L) instead of 1/sqrt(W L): 4, 1, 0.25 at 1, 4, 16 um2 lie far from any Pelgrom fit
    _, dev = pg.pelgrom_fit([4.0, 1.0, 0.25], [1.0, 4.0, 16.0], [20, 20, 20])
    with pytest.raises(ConloopError, match="does not scale as 1/sqrt"):
        pg.check_fit({"a_vt_mv_um": dev})


def test_composite_limits():
    tol = pg.COMPOSE_TOL_PCT / 100
    # A_I = 3, A_beta = 4: sqrt(9 + 16) = 5
    assert pg.check_composite(3.0, 4.0, 5.0) == pytest.approx(1.0)
    assert pg.check_composite(3.0, 4.0, 5.0 / (1 + tol - 1e-9)) == pytest.approx(1 + tol)
    for a_iwi in (5.0 / (1 + tol + 1e-3), 5.0 / (1 - tol - 1e-3)):
        with pytest.raises(ConloopError, match="past 1"):
            pg.check_composite(3.0, 4.0, a_iwi)
    with pytest.raises(ConloopError, match="not positive"):
        pg.check_composite(3.0, 4.0, 0.0)


# --- an area's statistics on synthetic samples of known dVT and dbeta/beta ---

def synthetic_area(count: int, sigma_vt: float, sigma_beta: float, seed: int = 7) -> np.ndarray:
    """Currents [sample, 6] of devices with known errors: I = I0 (1 + b) exp((V - dVT)/(n U_T)) in weak
    inversion (n = 1.5), I = K (1 + b) (V - VT0 - dVT)^2 in strong inversion (VT0 = 0.5 V)."""
    rng = np.random.default_rng(seed)
    dvt, b = rng.normal(0, sigma_vt, count), rng.normal(0, sigma_beta, count)
    points = []
    for v in (0.3 - pg.DVG_V, 0.3, 0.3 + pg.DVG_V):
        points.append(1e-9 * (1 + b) * np.exp((v - 0.3 - dvt) / (1.5 * UT)))
    for v in (1.2 - pg.DVG_V, 1.2, 1.2 + pg.DVG_V):
        points.append(1e-4 * (1 + b) * (v - 0.5 - dvt) ** 2)
    return np.array(points).T, dvt, b


def test_area_stats_recover_known_errors():
    currents, dvt, b = synthetic_area(2000, 2e-3, 5e-3)
    st = pg.area_stats(2.0, 2.0, currents)
    assert st.samples == 2000
    assert st.sigma_vt_mv == pytest.approx(1e3 * dvt.std(ddof=1), rel=0.02)
    assert st.sigma_beta_pct == pytest.approx(100 * b.std(ddof=1), rel=0.05)
    assert st.n_wi == pytest.approx(1.5, rel=1e-3)
    # the direct weak-inversion error: sqrt((2 mV / (1.5 U_T))^2 + 0.5 %^2) = 5.18 %
    assert st.sigma_iwi_pct == pytest.approx(100 * math.hypot(2e-3 / (1.5 * UT), 5e-3), rel=0.05)
    assert st.gm_ratio == pytest.approx((2 / 0.7) * 1.5 * UT, rel=1e-3)   # 2/(V - VT0) over 1/(n U_T)


def test_area_stats_refuse_few_samples_and_no_scatter():
    currents, _, _ = synthetic_area(pg.MIN_SAMPLES, 2e-3, 5e-3)
    assert pg.area_stats(2.0, 2.0, currents).samples == pg.MIN_SAMPLES
    with pytest.raises(ConloopError, match="fewer than"):
        pg.area_stats(2.0, 2.0, currents[:-1])
    same, _, _ = synthetic_area(pg.MIN_SAMPLES, 0.0, 0.0)
    with pytest.raises(ConloopError, match="do not scatter"):
        pg.area_stats(2.0, 2.0, same)
    with pytest.raises(ConloopError, match="must be"):
        pg.area_stats(2.0, 2.0, currents[:, :5])


def test_area_stats_spread_just_inside_and_past():
    # a dbeta/beta spread alone, just above and just below MIN_SPREAD (relative)
    tiny, _, _ = synthetic_area(200, 0.0, 2 * pg.MIN_SPREAD)
    assert pg.area_stats(2.0, 2.0, tiny).sigma_iwi_pct > 100 * pg.MIN_SPREAD
    tiny, _, _ = synthetic_area(200, 0.0, 0.5 * pg.MIN_SPREAD)
    with pytest.raises(ConloopError, match="do not scatter"):
        pg.area_stats(2.0, 2.0, tiny)


# --- one run's table: read back, and refused when garbled ---

def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def good_rows(bias, pol=1, current=1e-9):
    rows = []
    for p in range(pg.POINTS):
        vg = pol * ((bias.vgs_wi_v if p < 3 else bias.vgs_si_v) + (p % 3 - 1) * pg.DVG_V)
        vd = pol * (bias.vds_wi_v if p < 3 else bias.vds_si_v)
        rows.append([p, vg, p, vd, p, pol * current])
    return rows


def test_read_currents_and_garbled_tables(tmp_path):
    bias = pg.Bias(0.4, 0.9, 1.2, 1.8)
    write_table(tmp_path / "currents.txt", good_rows(bias, pol=-1))
    got = pg.read_currents(tmp_path, ["a0k0"], -1, bias)
    assert got.shape == (1, 6) and np.all(got == pytest.approx(1e-9))
    # a pmos read as an nmos: negative currents and voltages of the wrong sign
    with pytest.raises(SpiceError, match="gate voltages"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)
    rows = good_rows(bias)
    rows[4][5] = -1e-12
    write_table(tmp_path / "currents.txt", rows)
    with pytest.raises(SpiceError, match="not positive"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)
    write_table(tmp_path / "currents.txt", good_rows(bias)[:5])
    with pytest.raises(SpiceError, match="sweep's points"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)
    rows = good_rows(bias)
    rows[3][3] += 0.5 * pg.VOLT_TOL_V                  # a drain voltage just inside the read-back tolerance
    write_table(tmp_path / "currents.txt", rows)
    assert pg.read_currents(tmp_path, ["a0k0"], +1, bias).shape == (1, 6)
    rows[3][3] += 2 * pg.VOLT_TOL_V                    # and just past it
    write_table(tmp_path / "currents.txt", rows)
    with pytest.raises(SpiceError, match="drain voltages"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)
    (tmp_path / "currents.txt").write_text("0 0.398 0 0.9 0 nan\n")
    with pytest.raises(SpiceError, match="not finite"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)
    (tmp_path / "currents.txt").unlink()
    with pytest.raises(SpiceError, match="no such table"):
        pg.read_currents(tmp_path, ["a0k0"], +1, bias)


# --- the deck as written, and what the plan refuses ---

def test_deck_lines_per_kit(pdk_root):
    sky = get_kit("sky130")
    text = pg.mc_deck(sky, sky.device("pfet_01v8"), (2.0, 20.0), 3, pg.bias_for(sky.device("pfet_01v8")))
    assert ".param MC_MM_SWITCH=1" in text and ".temp 27" in text
    assert "Xa1k2 d_a1k2 g 0 0 sky130_fd_pr__pfet_01v8 w=20 l=20 m=1 mult=1" in text
    assert text.count("sky130_fd_pr__pfet_01v8 w=") == 6
    assert ".param pol = -1" in text and ".param vgs_wi = 0.87" in text
    ihp = get_kit("sg13g2")
    text = pg.mc_deck(ihp, ihp.device("sg13_lv_nmos"), (5.0,), 2, pg.bias_for(ihp.device("sg13_lv_nmos")))
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "Xa0k1 d_a0k1 g 0 0 sg13_lv_nmos w=5u l=5u ng=1 m=1" in text
    assert "wrdata currents.txt v(g) v(d) i(Vm_a0k0) i(Vm_a0k1)" in text


def test_plan_refusals(tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(ConloopError, match="two seeds"):
        pg.mc_jobs(kit, kit.device("nfet_01v8"), tmp_path, 1, (5.0,), 2, pg.bias_for(kit.device("nfet_01v8")))
    with pytest.raises(ConloopError, match="no Monte Carlo bias"):
        pg.bias_for(Device("nokit_nfet", "nokit_nfet", 1))


def test_model_cards(pdk_root):
    sky = get_kit("sky130")
    assert pg.model_coefficients(sky, sky.device("nfet_01v8"))["a_vt_mv_um"] == pytest.approx(3.356)
    assert pg.model_coefficients(sky, sky.device("pfet_01v8"))["a_vt_mv_um"] == pytest.approx(5.856)
    ihp = get_kit("sg13g2")
    card = pg.model_coefficients(ihp, ihp.device("sg13_lv_nmos"))
    # delvto 3.9 mV um; factuo 0.5 % um; W, L drawn 4 and 2 nm: on a square sqrt(0.5^2 + 0.4^2 + 0.2^2)
    assert card["a_vt_mv_um"] == pytest.approx(3.9) and card["a_beta_pct_um"] == pytest.approx(0.5)
    assert card["a_beta_square_pct_um"] == pytest.approx(math.sqrt(0.25 + 0.16 + 0.04))


# --- runs: the reduced extraction against hand calculations ---

@pytest.fixture(scope="module")
def nfet(tmp_path_factory):
    kit = get_kit("sky130")
    return pg.measure(kit, kit.device("nfet_01v8"), tmp_path_factory.mktemp("nfet"), full=False)["pelgrom"]


def test_reduced_run_record(nfet):
    assert nfet["mode"] == "reduced" and (nfet["seed_first"], nfet["seed_last"]) == (1, 8)
    assert nfet["samples_per_area"] == 8 * 16
    assert nfet["areas"]["w_um"] == [5.0, 20.0] and nfet["areas"]["samples"] == [128, 128]
    assert nfet["vgs_wi_v"] == 0.42 and nfet["temp_c"] == 27.0
    assert abs(nfet["fit_worst_dev_pct"]) <= pg.FIT_TOL_PCT


def test_nfet_a_vt_against_the_model_card(nfet):
    # the card's constant 3.356 mV um times its geometry factor (0.97 to 1.02 over 5 to 20 um): within 15 %
    assert nfet["a_vt_mv_um"] == pytest.approx(nfet["model"]["a_vt_mv_um"], rel=0.15)
    # no beta term in the card: A_beta stays a small share of the weak-inversion error
    assert nfet["a_beta_pct_um"] < 0.05 * nfet["a_iwi_pct_um"]


def test_a_vt_against_a_pair_by_hand(nfet, runs):
    """Two 10 x 10 um nfets over seeds 1..40, worked by hand: sigma of their current difference at the
    weak-inversion bias, sigma_single = sigma_pair / sqrt(2), dVT = n U_T dI/I, A_VT = sigma_VT sqrt(W L)."""
    kit = get_kit("sky130")
    dev = kit.device("nfet_01v8")
    bias = pg.bias_for(dev)
    jobs = pg.mc_jobs(kit, dev, runs, 40, (10.0,), 2, bias)
    run_many(jobs)
    pairs = [pg.read_currents(j.folder, ["a0k0", "a0k1"], +1, bias) for j in jobs]
    i1 = np.array([p[0, 1] for p in pairs])
    i2 = np.array([p[1, 1] for p in pairs])
    diff = (i1 - i2) / ((i1 + i2) / 2)                    # dI/I of the pair, one a seed
    sigma_pair = diff.std(ddof=1)
    sigma_single = sigma_pair / math.sqrt(2)
    # n U_T from the three weak-inversion points of the pair's first device, mean over the seeds:
    # n U_T = 2 dvg / ln(I(+dvg) / I(-dvg))
    nut = np.mean([2 * pg.DVG_V / math.log(p[0, 2] / p[0, 0]) for p in pairs])
    assert 1.4 * UT < nut < 1.7 * UT
    a_vt_hand = 1e3 * nut * sigma_single * math.sqrt(10.0 * 10.0)       # mV um
    assert a_vt_hand == pytest.approx(nfet["a_vt_mv_um"], rel=0.25), (a_vt_hand, sigma_pair)
    # and the current-referred one, directly: sigma_single sqrt(W L) against A_Iwi
    assert 100 * sigma_single * 10.0 == pytest.approx(nfet["a_iwi_pct_um"], rel=0.25)


def test_pmos_in_the_same_deck(tmp_path):
    kit = get_kit("sky130")
    p = pg.measure(kit, kit.device("pfet_01v8"), tmp_path, full=False)["pelgrom"]
    assert p["vgs_wi_v"] == -0.87 and all(i > 0 for i in p["areas"]["i_wi_na"])
    assert p["a_vt_mv_um"] == pytest.approx(p["model"]["a_vt_mv_um"], rel=0.15)     # card: 5.856 mV um


def test_sg13g2_a_beta_against_the_model_card(tmp_path):
    kit = get_kit("sg13g2")
    p = pg.measure(kit, kit.device("sg13_lv_nmos"), tmp_path, full=False)["pelgrom"]
    assert p["a_vt_mv_um"] == pytest.approx(p["model"]["a_vt_mv_um"], rel=0.15)     # card: 3.9 mV um
    # factuo 0.5 % um with the W, L draws on a square: 0.67 % um by hand (test_model_cards)
    assert p["a_beta_pct_um"] == pytest.approx(p["model"]["a_beta_square_pct_um"], rel=0.25)
    # and not the factuo term alone: the W, L draws are counted (0.5 would be 25 % low)
    assert p["a_beta_pct_um"] > 1.1 * p["model"]["a_beta_pct_um"]


# --- runs that must fail ---

SMALL = {"seeds": 2, "areas_um": (5.0,), "instances": 10}    # 20 samples: MIN_SAMPLES


def test_mismatch_off_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pg, "REDUCED", SMALL)
    lines = Kit.model_lines
    monkeypatch.setattr(Kit, "model_lines",
                        lambda self, process="tt", mismatch=False: lines(self, process, False))
    kit = get_kit("sky130")
    with pytest.raises(ConloopError, match="do not scatter"):
        pg.measure(kit, kit.device("nfet_01v8"), tmp_path, full=False)


def test_swapped_biases_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(pg, "REDUCED", SMALL)
    kit = get_kit("sky130")
    dev = kit.device("nfet_01v8")
    monkeypatch.setitem(pg.BIAS, dev.model, pg.Bias(1.2, 1.8, 0.42, 0.9))
    with pytest.raises(ConloopError, match="slope factor|do not separate"):
        pg.measure(kit, dev, tmp_path, full=False)


def test_short_sweep_fails(tmp_path, monkeypatch):
    # a run that printed a point count other than the deck's six is refused before its table is read
    monkeypatch.setattr(pg, "REDUCED", SMALL)
    monkeypatch.setattr(pg, "run_many", lambda jobs, workers=None: [{"points": 5.0} for _ in jobs])
    kit = get_kit("sky130")
    with pytest.raises(SpiceError, match="ran 5 points, not 6"):
        pg.measure(kit, kit.device("nfet_01v8"), tmp_path, full=False)


def test_device_of_another_kit_fails(tmp_path):
    with pytest.raises(ConloopError, match="not a device of sky130"):
        pg.measure(get_kit("sky130"), get_kit("sg13g2").device("sg13_lv_nmos"), tmp_path, full=False)


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pg, "REDUCED", SMALL)
    monkeypatch.setattr(pg, "deck", lambda name: "pelgrom_mc broken\n* @models\n* @devices\n* @table\n"
                        ".param pol = 1\n.param vgs_wi = 0\n.param vgs_si = 0\n.param dvg = 0\n"
                        ".param vds_wi = 0\n.param vds_si = 0\nXbad 1 2 nosuchmodel\n.end\n")
    kit = get_kit("sky130")
    with pytest.raises(SpiceError):
        pg.measure(kit, kit.device("nfet_01v8"), tmp_path, full=False)
