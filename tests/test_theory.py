"""The tanh-stage figures (conloop.theory): each against the thesis's tolerance (sections 3.3.1 and 3.3.2),
the series against the FFT and a hand calculation, planted faults that must break the agreement, cases just
past each tolerance, and bad inputs that must be refused."""

import math
import re

import numpy as np
import pytest
import sympy as sp

from conloop import ConloopError, cli
from conloop import theory as th

A = sp.Symbol("a", positive=True)


@pytest.fixture(scope="module")
def series():
    return th.series_harmonics(th.THESIS_AMPLITUDE_UT)


@pytest.fixture(scope="module")
def fft():
    return th.fft_harmonics(th.THESIS_AMPLITUDE_UT)


def agrees(series, fft):
    return all(f.met for f in th.agreement(series, fft))


# --- the series, by hand ---

def test_series_polynomials_by_hand():
    # tanh x = x - x^3/3 + 2 x^5/15 - ...; sin^3 = (3 sin - sin 3)/4, sin^5 = (10 sin - 5 sin 3 + sin 5)/16:
    # b1 = a - a^3/4 + (2/15)(10/16) a^5, b3 = (1/3)(1/4) a^3 - (2/15)(5/16) a^5, b5 = (2/15)(1/16) a^5
    polys = th.harmonic_polynomials()
    low = {n: sp.Poly(polys[n], A).as_dict() for n in (1, 3, 5)}
    assert [low[1].get((k,)) for k in (1, 3, 5)] == [1, sp.Rational(-1, 4), sp.Rational(1, 12)]
    assert [low[3].get((k,)) for k in (1, 3, 5)] == [None, sp.Rational(1, 12), sp.Rational(-1, 24)]
    assert [low[5].get((k,)) for k in (1, 3, 5)] == [None, None, sp.Rational(1, 120)]
    assert all(polys[n] == 0 for n in range(2, th.SERIES_ORDER + 1, 2))     # odd function: no even harmonic


def test_thd_and_fundamental_by_hand(series):
    # a = 0.35 to a^5: b1 = 0.35 - 0.0107188 + 0.0004377 = 0.339719, b3 = 0.0035729 - 0.0002188 = 0.0033541,
    # THD ~ 20 log10(0.0033541 / 0.339719) = -40.11 dB (the 7th-order terms move it by about 0.03 dB)
    a = 0.35
    b1 = a - a**3 / 4 + a**5 / 12
    b3 = a**3 / 12 - a**5 / 24
    assert b1 == pytest.approx(0.339719, abs=1e-6) and b3 == pytest.approx(0.0033541, abs=1e-7)
    assert th.fundamental(series) == pytest.approx(b1, abs=2e-5)
    assert th.thd_db(series) == pytest.approx(20 * math.log10(b3 / b1), abs=0.05)


def test_truncation_is_enough(series):
    # the 3rd harmonic carries all but 6e-4 dB of the THD; harmonics past the 7th change it by under 1e-10 dB
    full = th.thd_db(series)
    only = {n: (b if n <= 3 else 0.0) for n, b in series.items()}
    to_7 = {n: (b if n <= 7 else 0.0) for n, b in series.items()}
    assert 0.0 < full - th.thd_db(only) < 1e-3
    assert abs(full - th.thd_db(to_7)) < 1e-10
    # a longer series changes no harmonic at 0.7 U_T: the x^33 and x^35 terms are some 1e-21 of the kept ones
    longer = {n: float(p.subs(A, 0.35)) for n, p in th.harmonic_polynomials(35).items()}
    assert all(abs(longer[n] - series[n]) < 1e-15 for n in series)


# --- each figure against the thesis ---

def test_thd_within_thesis(series):
    value = th.thd_db(series)
    assert th.within(value, th.THESIS_THD_DB, th.THD_TOL_DB)
    assert value == pytest.approx(-40.08, abs=0.01)


def test_fundamental_within_thesis(series):
    value = th.fundamental(series)
    assert th.within(value, th.THESIS_FUND_IDC, th.FUND_TOL_IDC)
    assert value == pytest.approx(0.3397, abs=1e-4)


@pytest.mark.parametrize("m,thesis", [(0.1, 0.20), (0.9, 2.94)])
def test_capacitor_amplitudes_within_thesis(m, thesis):
    assert th.within(th.tanh_cap_amplitude_ut(m), thesis, th.VCAP_TOL_UT)
    assert th.within(th.log_swing_pp_ut(m), thesis, th.VCAP_TOL_UT)
    assert th.tanh_cap_amplitude_ut(m) == pytest.approx(2 * math.atanh(m), rel=1e-14)


def test_every_judged_figure_met_and_printed(capsys):
    assert cli.main(["theory"]) == 0
    out = capsys.readouterr().out.splitlines()
    lines = [line for line in out if not line.startswith("#")]
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+ \(.+\)", line) for line in lines)
    named = {line.split(" = ")[0]: line for line in lines}
    assert named["thd_db"].startswith("thd_db = -40.08 (thesis -40, within 0.5: met")
    assert named["fund_idc"].startswith("fund_idc = 0.3397 (thesis 0.34, within 0.005: met")
    assert named["vcap_m0p9_ut"].startswith("vcap_m0p9_ut = 2.9444 (thesis 2.94, within 0.005: met")
    assert named["dr_gain_db"].startswith("dr_gain_db = 9.34 (thesis 9.5, not judged")
    assert "MISSED" not in "\n".join(out)


# --- the dynamic-range gain: printed, never judged ---

def test_dr_gain_by_hand_and_never_judged():
    assert th.dr_gain_db(0.34) == pytest.approx(20 * math.log10(1 / 0.34), abs=1e-12)   # 9.370 dB
    assert th.dr_gain_db(1.0) == 0.0
    figs = {f.name: f for f in th.figures()}
    for name in ("dr_gain_db", "dr_gain_0p7ut_db", "amplitude_40db_ut", "vcap_ratio"):
        assert figs[name].tol is None and figs[name].met is None and "not judged" in figs[name].line()
    # the -40 dB amplitude: the series' THD is -40 dB there, and the gain follows from its fundamental
    a40 = figs["amplitude_40db_ut"].value
    assert th.thd_db(th.series_harmonics(a40)) == pytest.approx(-40.0, abs=1e-9)
    assert figs["dr_gain_db"].value == pytest.approx(th.dr_gain_db(th.fundamental(th.series_harmonics(a40))))


# --- the series against the FFT ---

@pytest.mark.parametrize("amplitude_ut", [0.2, th.THESIS_AMPLITUDE_UT, 1.2, th.SERIES_AMPLITUDE_MAX_UT])
def test_series_agrees_with_fft(amplitude_ut):
    series, fft = th.series_harmonics(amplitude_ut), th.fft_harmonics(amplitude_ut)
    assert agrees(series, fft)
    assert max(abs(abs(series[n]) - fft[n]) for n in series) < 1e-10


def test_fft_with_fewer_points_and_one_period(series):
    periods = 1
    fft = th.fft_harmonics(th.THESIS_AMPLITUDE_UT, th.min_fft_points(periods), periods)
    assert agrees(series, fft)


def test_planted_factor_of_2_in_fft_breaks_agreement(series):
    # tanh(V / U_T) instead of tanh(V / 2 U_T): THD -28.8 dB, fundamental 0.626
    planted = th.fft_harmonics(th.THESIS_AMPLITUDE_UT, stage=lambda v_ut: np.tanh(v_ut))
    thd, fund = th.agreement(series, planted)
    assert not thd.met and not fund.met
    assert th.thd_db(planted) == pytest.approx(-28.77, abs=0.01)


def test_planted_factor_of_2_in_series_breaks_agreement(fft):
    planted = th.harmonics_of_argument(th.THESIS_AMPLITUDE_UT)      # a = A / U_T instead of A / 2 U_T
    assert not any(f.met for f in th.agreement(planted, fft))


def test_swapped_harmonic_breaks_agreement(series, fft):
    # the 5th counted as the 3rd: the THD drops to about -75.5 dB, the fundamental alone still agrees
    for good, swapped_side in ((series, dict(fft)), (fft, dict(series))):
        swapped_side[3] = swapped_side[5]
        pair = (series, swapped_side) if good is series else (swapped_side, fft)
        thd, fund = th.agreement(*pair)
        assert not thd.met and fund.met
        assert th.thd_db(swapped_side) == pytest.approx(-75.5, abs=0.1)


# --- the capacitor amplitudes: closed forms, their equality, and bisection ---

def test_tanh_amplitude_equals_log_swing_symbolically():
    m, ut = th.M_SYM, th.UT_SYM
    assert sp.simplify(sp.tanh(th.TANH_AMPLITUDE / (2 * ut)) - m) == 0       # the inverse of eqn 3.57
    assert sp.simplify(th.LOG_SWING_PP - ut * (sp.log(1 + m) - sp.log(1 - m))) == 0
    assert sp.simplify(sp.expand_log(th.TANH_AMPLITUDE.rewrite(sp.log), force=True) - th.LOG_SWING_PP) == 0


@pytest.mark.parametrize("m", [1e-6, 0.1, 0.5, 0.9, 0.999])
def test_tanh_amplitude_equals_log_swing_numerically(m):
    assert th.tanh_cap_amplitude_ut(m) == pytest.approx(th.log_swing_pp_ut(m), rel=1e-12)
    assert th.within(th.tanh_cap_amplitude_bisect_ut(m), th.tanh_cap_amplitude_ut(m), th.INVERSION_TOL_UT)
    assert th.within(th.log_swing_pp_bisect_ut(m), th.log_swing_pp_ut(m), th.INVERSION_TOL_UT)


def test_planted_factor_of_2_in_bisection_is_caught():
    planted = th.tanh_cap_amplitude_bisect_ut(0.1, stage=lambda v_ut: math.tanh(v_ut))
    assert planted == pytest.approx(math.atanh(0.1), rel=1e-9)
    assert not th.within(planted, th.tanh_cap_amplitude_ut(0.1), th.INVERSION_TOL_UT)


def test_invert_by_hand_and_unreachable():
    assert th.invert(lambda v: 3.0 * v + 1.0, 7.0) == pytest.approx(2.0, abs=1e-12)
    assert th.invert(math.exp, 1e-6) == pytest.approx(math.log(1e-6), abs=1e-12)     # bracket grows down
    with pytest.raises(ConloopError, match="no bracket"):
        th.invert(math.tanh, 2.0)                                                       # tanh never reaches 2


# --- just inside and just past each tolerance ---

@pytest.mark.parametrize("value,target,tol,met", [
    (-40.49, -40.0, th.THD_TOL_DB, True), (-39.51, -40.0, th.THD_TOL_DB, True),
    (-40.51, -40.0, th.THD_TOL_DB, False), (-39.49, -40.0, th.THD_TOL_DB, False),
    (0.3449, 0.34, th.FUND_TOL_IDC, True), (0.3351, 0.34, th.FUND_TOL_IDC, True),
    (0.3451, 0.34, th.FUND_TOL_IDC, False), (0.3349, 0.34, th.FUND_TOL_IDC, False),
    (2.9449, 2.94, th.VCAP_TOL_UT, True), (2.9351, 2.94, th.VCAP_TOL_UT, True),
    (2.9451, 2.94, th.VCAP_TOL_UT, False), (2.9349, 2.94, th.VCAP_TOL_UT, False),
    (-40.09, -40.0, th.THD_AGREE_DB, True), (-40.11, -40.0, th.THD_AGREE_DB, False),
    (-39.89, -40.0, th.THD_AGREE_DB, False),
    (0.33979, 0.3397, th.FUND_AGREE_IDC, True), (0.33981, 0.3397, th.FUND_AGREE_IDC, False),
    (0.33959, 0.3397, th.FUND_AGREE_IDC, False),
    (1.0 + 0.9e-9, 1.0, th.INVERSION_TOL_UT, True), (1.0 + 1.1e-9, 1.0, th.INVERSION_TOL_UT, False),
])
def test_just_inside_and_past_each_tolerance(value, target, tol, met):
    assert th.within(value, target, tol) is met
    fig = th.Figure("x", value, target, "thesis", f"{target}", 5, tol)
    assert fig.met is met and (": met" in fig.line()) is met and ("MISSED" in fig.line()) is not met


def test_within_refuses_garbled():
    for args in ((float("nan"), -40.0, 0.5), (-40.0, float("inf"), 0.5), (-40.0, -40.0, None)):
        with pytest.raises(ConloopError, match="must be"):
            th.within(*args)
    with pytest.raises(ConloopError, match="must not be negative"):
        th.within(-40.0, -40.0, -0.5)


# --- the exit code: any judged miss, in either place, fails ---

def test_exit_code_both_orders():
    met = th.Figure("a", 1.0, 1.0, "thesis", "1", 2, 0.1)
    missed = th.Figure("b", 2.0, 1.0, "thesis", "1", 2, 0.1)
    unjudged = th.Figure("c", 9.0, 1.0, "thesis", "1", 2)
    assert th.exit_code([met, unjudged]) == 0
    assert th.exit_code([met, missed]) == 1 and th.exit_code([missed, met]) == 1
    assert th.exit_code([unjudged, missed]) == 1 and th.exit_code([missed, unjudged]) == 1


def test_cli_exits_nonzero_on_a_miss(monkeypatch, capsys):
    missed = th.Figure("thd_db", -40.51, -40.0, "thesis", "-40", 2, th.THD_TOL_DB)
    monkeypatch.setattr(th, "figures", lambda *args: [missed])
    assert cli.main(["theory"]) == 1
    out = capsys.readouterr().out
    assert "thd_db = -40.51 (thesis -40, within 0.5: MISSED)" in out and "missed: thd_db" in out


# --- bad inputs are refused ---

@pytest.mark.parametrize("amplitude", [0.0, -0.1, float("nan"), float("inf"), "x", None])
def test_bad_amplitude_refused(amplitude):
    with pytest.raises(ConloopError, match="amplitude"):
        th.series_harmonics(amplitude)
    with pytest.raises(ConloopError, match="amplitude"):
        th.fft_harmonics(amplitude)


def test_series_past_its_range_refused():
    th.series_harmonics(th.SERIES_AMPLITUDE_MAX_UT)
    with pytest.raises(ConloopError, match="holds only up to 1.5 U_T"):
        th.series_harmonics(th.SERIES_AMPLITUDE_MAX_UT * 1.0001)
    with pytest.raises(ConloopError, match="must lie in"):
        th.harmonics_of_argument(th.SERIES_AMPLITUDE_MAX_UT / 2 * 1.0001)


@pytest.mark.parametrize("m", [0.0, 1.0, -0.1, 1.5, float("nan"), "x"])
def test_bad_modulation_refused(m):
    for f in (th.tanh_cap_amplitude_ut, th.log_swing_pp_ut, th.tanh_cap_amplitude_bisect_ut,
              th.log_swing_pp_bisect_ut):
        with pytest.raises(ConloopError, match="modulation depth m"):
            f(m)


def test_too_few_fft_points_refused():
    for periods in (1, 4):
        fewest = th.min_fft_points(periods)
        th.fft_harmonics(0.7, fewest, periods)
        with pytest.raises(ConloopError, match="too few FFT points"):
            th.fft_harmonics(0.7, fewest - 1, periods)
    with pytest.raises(ConloopError, match="at least one whole period"):
        th.fft_harmonics(0.7, 4096, 0)
    for points, periods in ((4096.0, 4), (4096, 2.5), (True, 4)):
        with pytest.raises(ConloopError, match="whole number"):
            th.fft_harmonics(0.7, points, periods)


def test_garbled_spectra_refused(series):
    short = {n: b for n, b in series.items() if n != 17}
    with pytest.raises(ConloopError, match=r"missing \[17\]"):
        th.thd_db(short)
    with pytest.raises(ConloopError, match="fundamental is zero"):
        th.thd_db({**series, 1: 0.0})
    with pytest.raises(ConloopError, match="no fundamental"):
        th.fundamental({3: 0.1})
    with pytest.raises(ConloopError, match="not finite|must be finite"):
        th.thd_db({**series, 3: float("nan")})
    with pytest.raises(ConloopError, match="every harmonic is zero"):
        th.thd_db({n: (b if n == 1 else 0.0) for n, b in series.items()})
    with pytest.raises(ConloopError, match="no finite sample"):
        th.fft_harmonics(0.7, stage=lambda v_ut: np.full_like(v_ut, np.nan))


def test_bad_targets_refused():
    with pytest.raises(ConloopError, match="outside"):
        th.amplitude_at_thd(-5.0)
    for fund in (0.0, -0.3, 1.2, float("nan")):
        with pytest.raises(ConloopError, match="fundamental"):
            th.dr_gain_db(fund)
    with pytest.raises(ConloopError, match="odd and at least 3"):
        th.harmonic_polynomials(30)
