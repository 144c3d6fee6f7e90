"""The second simulation of the synthesis (conloop.synthsim): its figures against the Butterworth in closed form,
written here and not taken from conloop.synth (the thesis, appendix A.3.1, eqns A.19 with n U_T for U_T, section
4.5.2), planted faults (swapped and halved capacitors, half-area devices) that must move the figures as the
algebra says, cases just past each limit, and bad inputs that must be refused."""

import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conloop import ConloopError
from conloop import synthsim as ss

UT_V = 0.02585
# rough numbers of the two kits: SKY130 n = 1.5, I_o = 3.33 nA, Iq = 10 nA; SG13G2 n = 1.2, I_o = 2.67 nA, Iq = 8 nA
SKY = ss.FilterNumbers(3.33e-9, 10e-9, 20e-12, 10e-12, 1.5, UT_V)
SG = ss.FilterNumbers(2.67e-9, 8e-9, 20e-12, 10e-12, 1.2, UT_V)


# --- the closed form, by hand ---
# Linearising C1 n U_T dI_out/dt = g I_o I_x - 2 I_o I_out and C2 n U_T dI_x/dt = I_o (k I_in - I_out)
# (g: loop A's area gain a_A / a_oA, k: the dc gain) gives H(s) = k g / (t1 t2 s^2 + 2 t2 s + g), t = C n U_T / I_o;
# at C1 = 2 C2 = 2 C, g = k = 1 it is the Butterworth 1 / (2 s^2 tau^2 + 2 s tau + 1), f_c = 1 / (2 pi sqrt(2) tau).

def h_closed(nums, f_hz, g=1.0, k=1.0):
    phi = nums.n * nums.ut_v
    t1, t2 = nums.c1_f * phi / nums.io_a, nums.c2_f * phi / nums.io_a
    s = 2j * math.pi * f_hz
    return k * g / (t1 * t2 * s * s + 2.0 * t2 * s + g)


def fc_closed(nums):
    return nums.io_a / (2.0 * math.pi * math.sqrt(2.0) * nums.c2_f * nums.n * nums.ut_v)


def cutoff_closed(nums, g=1.0):
    """|H(f)| = |H(20 Hz)| / sqrt 2 of the closed form (brentq), the same reference the simulation uses."""
    target = abs(h_closed(nums, 20.0, g)) / math.sqrt(2.0)
    return brentq(lambda f: abs(h_closed(nums, f, g)) - target, 20.0, 100.0 * fc_closed(nums), xtol=1e-9)


def db(x):
    return 20.0 * math.log10(x)


def with_area(nums, **area):
    return dataclasses.replace(nums, area=area)


# --- the nominal filter, both kits ---

@pytest.mark.parametrize("nums", [SKY, SG], ids=["sky130", "sg13g2"])
def test_gain_is_the_closed_form(nums):
    # magnitude and phase at four frequencies: a factor of 2 in tau or a reversed phase sense fails by far
    for ratio in (20.0 / fc_closed(nums), 0.3, 1.0, 3.0):
        f = ratio * fc_closed(nums)
        assert abs(ss.gain(nums, f) - h_closed(nums, f)) < 1e-6
    assert math.degrees(np.angle(ss.gain(nums, fc_closed(nums)))) == pytest.approx(-90.0, abs=1e-4)


@pytest.mark.parametrize("nums", [SKY, SG], ids=["sky130", "sg13g2"])
def test_butterworth_figures(nums):
    fc = fc_closed(nums)
    assert 960.0 < fc < 975.0                       # both kits' numbers make about 1 kHz
    assert ss.cutoff_hz(nums) == pytest.approx(fc, rel=0.01)
    assert abs(db(abs(ss.gain(nums, 20.0)))) < 0.01
    assert abs(ss.peaking_db(nums)) < 0.05          # |H| only falls: the grid's largest is its 20 Hz end
    assert ss.q_factor(nums) == pytest.approx(1.0 / math.sqrt(2.0), rel=0.01)
    assert ss.natural_hz(nums) == pytest.approx(fc, rel=0.01)
    assert ss.thd_pct(nums) < 0.01                  # log-domain companding is linear in the currents


def test_dc_point_by_hand():
    dc = ss.dc_point(SKY)
    assert dc.i_out_a == pytest.approx(SKY.iq_a, rel=1e-9)
    assert dc.i_x_a == pytest.approx(2.0 * SKY.iq_a, rel=1e-9)       # the thesis, A.3.1: I_x = 2 I_in,dc
    # I_s = Iq is the unit: V_Y = phi ln(Iq / Iq) = 0, V_X = phi ln 2
    assert dc.v_y_v == pytest.approx(0.0, abs=1e-12)
    assert dc.v_x_v == pytest.approx(1.5 * UT_V * math.log(2.0), rel=1e-9)
    assert ss.dc_point(with_area(SKY, Min=0.5)).i_out_a == pytest.approx(2.0 * SKY.iq_a, rel=1e-9)


def test_dc_point_refused_before_rest():
    # 10 of the slowest C phi / I leave the state 3e-5 phi from the root, 20 bring it within 1e-7 phi
    with pytest.raises(ConloopError, match="not settled"):
        ss.dc_point(SKY, rest_taus=10)
    assert ss.dc_point(SKY, rest_taus=20).i_x_a == pytest.approx(2.0 * SKY.iq_a, rel=1e-9)
    with pytest.raises(ConloopError):
        ss.dc_point(SKY, rest_taus=0)


# --- planted faults: capacitors ---

def test_swapped_capacitors_give_the_wrong_q():
    # C1 = C, C2 = 2C: Q = sqrt(C1 / C2) / 2 = 1 / (2 sqrt 2) = 0.354, f0 unchanged (C1 C2 unchanged)
    swapped = dataclasses.replace(SKY, c1_f=10e-12, c2_f=20e-12)
    q = ss.q_factor(swapped)
    assert q == pytest.approx(1.0 / (2.0 * math.sqrt(2.0)), rel=0.02)
    assert abs(q - 1.0 / math.sqrt(2.0)) > 0.05 / math.sqrt(2.0)
    assert ss.natural_hz(swapped) == pytest.approx(fc_closed(SKY), rel=0.01)
    # -3 dB at 0.403 f0 for Q = 0.354 (x^2 = (2 - 1/Q^2 + sqrt((2 - 1/Q^2)^2 + 4)) / 2 = 0.162)
    assert ss.cutoff_hz(swapped) == pytest.approx(cutoff_closed(swapped), rel=0.01)
    assert ss.cutoff_hz(swapped) == pytest.approx(0.403 * fc_closed(SKY), rel=0.01)


def test_half_c2_raises_f0_and_q_by_sqrt2():
    half = dataclasses.replace(SKY, c2_f=5e-12)
    assert ss.natural_hz(half) / ss.natural_hz(SKY) == pytest.approx(math.sqrt(2.0), rel=0.01)
    assert ss.q_factor(half) / ss.q_factor(SKY) == pytest.approx(math.sqrt(2.0), rel=0.01)
    # the -3 dB frequency moves further: Q = 1 puts it at 1.272 f0 = 1.799 f_c (architecture, section 6: about 1.8x)
    assert ss.cutoff_hz(half) / fc_closed(SKY) == pytest.approx(1.799, rel=0.01)
    # peaking at Q = 1: Q / sqrt(1 - 1/(4 Q^2)) = 1.155, 1.249 dB, inside the grid (Butterworth: at its 20 Hz end)
    assert ss.peaking_db(half) == pytest.approx(1.249, abs=0.01)


def test_peaking_above_the_grid_is_refused():
    # MoA at 1/50 area: loop A's gain 50, f0 = 5 / tau = 7 f_c and Q = 5: |H| still rises at the grid's top, 3 f_c
    with pytest.raises(ConloopError, match="grid's top"):
        ss.peaking_db(with_area(SKY, MoA=0.02), points=5)


# --- planted faults: areas ---

def test_half_area_devices():
    assert db(abs(ss.gain(with_area(SKY, Min=0.5), 20.0))) == pytest.approx(6.02, abs=0.01)
    assert db(abs(ss.gain(with_area(SKY, Mb1=0.5), 20.0))) == pytest.approx(-6.02, abs=0.01)
    # MA at half area: loop A's gain g = 1/2, H = g / (2 tau^2 s^2 + 2 tau s + g): dc gain 1 (20 Hz: -0.007 dB),
    # f0 = sqrt(g) f_c = 0.707 f_c, Q = sqrt(g / 2) = 0.5, -3 dB at 0.644 f0 = 0.455 f_c
    ma = with_area(SKY, MA=0.5)
    assert abs(db(abs(ss.gain(ma, 20.0)))) < 0.01
    assert ss.cutoff_hz(ma) / fc_closed(SKY) == pytest.approx(0.455, rel=0.01)
    assert ss.cutoff_hz(ma) == pytest.approx(cutoff_closed(SKY, g=0.5), rel=0.001)
    assert ss.q_factor(ma) == pytest.approx(0.5, rel=0.01)


def ma_area_for_cutoff(ratio):
    """Loop A's area gain g whose -3 dB frequency (20 Hz reference) is ratio times f_c, from the closed form."""
    return brentq(lambda g: cutoff_closed(SKY, g) / fc_closed(SKY) - ratio, 1e-3, 1e3, xtol=1e-12)


def test_cutoff_bracket_edges():
    g_low = ma_area_for_cutoff(0.3)                 # about 0.2: MA at a fifth of its area
    assert ss.cutoff_hz(with_area(SKY, MA=1.03 * g_low)) == pytest.approx(
        cutoff_closed(SKY, 1.03 * g_low), rel=0.001)
    with pytest.raises(ConloopError, match="no crossing"):
        ss.cutoff_hz(with_area(SKY, MA=0.97 * g_low))
    g_high = ma_area_for_cutoff(3.0)                # about 4.6: MoA at a fifth of its area
    assert ss.cutoff_hz(with_area(SKY, MoA=1.0 / (0.97 * g_high))) == pytest.approx(
        cutoff_closed(SKY, 0.97 * g_high), rel=0.001)
    with pytest.raises(ConloopError, match="no crossing"):
        ss.cutoff_hz(with_area(SKY, MoA=1.0 / (1.03 * g_high)))


# --- I_x, class A ---

def ix_gain_closed(x):
    """|I_x / I_in| of the Butterworth at w tau = x: (2 + 2 j x) / (1 - 2 x^2 + 2 j x)."""
    return abs((2.0 + 2.0j * x) / (1.0 - 2.0 * x * x + 2.0j * x))


def test_ix_peak():
    a = 0.5
    peak = ss.peak_ix(SKY, a * SKY.iq_a)
    assert not peak.at_grid_edge
    assert peak.ix_peak_a / SKY.iq_a == pytest.approx(2.0 + 2.06 * a, rel=0.01)    # architecture, section 4
    assert peak.f_hz / fc_closed(SKY) == pytest.approx(0.49, rel=0.01)
    x = np.linspace(0.01, 2.0, 200001)
    g = ix_gain_closed(x)
    i = int(np.argmax(g))                            # 2.0582 at w tau = 0.3436, 0.4859 f_c
    assert peak.ix_peak_a / SKY.iq_a == pytest.approx(2.0 + a * g[i], rel=1e-4)
    assert peak.f_hz / fc_closed(SKY) == pytest.approx(x[i] * math.sqrt(2.0), rel=0.005)


def test_ix_peak_at_the_grid_low_end():
    # MA at half area: I_x / I_in = 2 (1 + s tau) / (2 tau^2 s^2 + 2 tau s + 1/2) falls from 4 at dc, and the
    # dc I_x is 2 Iq / g = 4 Iq: the largest is at the grid's 20 Hz end, 4 + 4 a
    peak = ss.peak_ix(with_area(SKY, MA=0.5), 0.5 * SKY.iq_a)
    assert peak.at_grid_edge and peak.f_hz == pytest.approx(20.0)
    assert peak.ix_peak_a / SKY.iq_a == pytest.approx(6.0, rel=0.001)


def test_class_a_limits():
    f = 0.4859 * fc_closed(SKY)
    # 0.97 Iq in: I_x swings from 2 - 0.97 x 2.058 = 0.004 Iq to 3.996 Iq
    assert ss.peak_ix(SKY, 0.97 * SKY.iq_a, f).ix_peak_a / SKY.iq_a == pytest.approx(3.9964, rel=1e-4)
    with pytest.raises(ConloopError, match="class A"):
        ss.peak_ix(SKY, SKY.iq_a, f)
    # C2 halved (Q = 1): I_x would swing below zero at 0.9 Iq; the run exceeds its count of evaluations
    with pytest.raises(ConloopError, match="evaluations"):
        ss.peak_ix(dataclasses.replace(SKY, c2_f=5e-12), 0.9 * SKY.iq_a, 2.0 * f)
    # an output of Iq/2 needs Iq in at half the gain (Mb1 at half area): refused
    with pytest.raises(ConloopError, match="class A"):
        ss.thd_pct(with_area(SKY, Mb1=0.5))


# --- measurement helpers ---

def test_thd_by_hand():
    ppp = 64
    w = 2.0 * math.pi * np.arange(2 * ppp) / ppp
    wave = 5.0 + np.sin(w) + 0.01 * np.cos(2 * w) + 0.02 * np.sin(3 * w + 0.3) + 0.5 * np.sin(11 * w)
    # the 11th lies outside 2 to 10: sqrt(0.01^2 + 0.02^2) = 2.236 %
    assert ss.thd_of(wave, ppp) == pytest.approx(100.0 * math.hypot(0.01, 0.02), rel=1e-9)
    for bad in ([], wave[:-1], np.full(2 * ppp, np.nan)):
        with pytest.raises(ConloopError):
            ss.thd_of(bad, ppp)
    with pytest.raises(ConloopError):
        ss.thd_of(np.ones(2 * ppp), ppp)               # no fundamental
    with pytest.raises(ConloopError):
        ss.thd_of(wave[:40], 20)                       # 20 points cannot hold the 10th harmonic


def test_settling_check():
    f = fc_closed(SKY)
    cold = ss.sine_response(SKY, f, 1e-4 * SKY.iq_a, 0, 2)
    assert cold.settle_change > 1e-3                 # the start-up transient is still in the first period
    with pytest.raises(ConloopError, match="not settled"):
        ss.check_settled(cold, "gain")
    warm = ss.sine_response(SKY, f, 1e-4 * SKY.iq_a, 9, 2, 21)
    assert ss.check_settled(warm, "gain").settle_change < 1e-6
    assert warm.t_s.size == warm.i_out_a.size == warm.ix_a.size == 42


def test_sine_response_refuses_bad_counts():
    f = fc_closed(SKY)
    for args in ((f, 1e-12, 0, 0, 64), (f, 1e-12, -1, 1, 64), (f, 1e-12, 1, 1, 20), (0.0, 1e-12, 1, 1, 64),
                 (math.nan, 1e-12, 1, 1, 64), (f, -1e-12, 1, 1, 64), (f, 1e-12, 1.5, 1, 64)):
        with pytest.raises(ConloopError):
            ss.sine_response(SKY, *args)


# --- FilterNumbers ---

def test_filter_numbers_defaults():
    assert SKY.sink_a == pytest.approx(2.0 * SKY.io_a)
    assert dict(SKY.io_a_loop) == {"A": SKY.io_a, "B": SKY.io_a, "C": SKY.io_a}
    assert dict(SKY.area) == {name: 1.0 for name in ss.AREA_NAMES}
    assert with_area(SKY, Min=0.5).area["Min"] == 0.5 and with_area(SKY, Min=0.5).area["Mout"] == 1.0


@pytest.mark.parametrize("change", [
    {"io_a": 0.0}, {"iq_a": -1e-9}, {"c1_f": math.nan}, {"c2_f": math.inf}, {"n": "1.5"}, {"ut_v": True},
    {"sink_a": 0.0}, {"area": {"Mfoo": 1.0}}, {"area": {"Min": 0.0}}, {"area": [("Min", 1.0)]},
    {"io_a_loop": {"A": 1e-9, "B": 1e-9}}, {"io_a_loop": {"A": 1e-9, "B": 1e-9, "C": 1e-9, "D": 1e-9}},
    {"io_a_loop": {"A": 1e-9, "B": 1e-9, "C": None}},
])
def test_bad_filter_numbers_refused(change):
    with pytest.raises(ConloopError):
        dataclasses.replace(SKY, **change)


def test_not_filter_numbers_refused():
    garbled = {"io_a": 3.33e-9, "iq_a": 10e-9}
    for call in (lambda: ss.dc_point(garbled), lambda: ss.gain(garbled, 100.0), lambda: ss.cutoff_hz(garbled),
                 lambda: ss.sine_response(garbled, 100.0, 1e-12, 1, 1), lambda: ss.figures(None)):
        with pytest.raises(ConloopError, match="not a FilterNumbers"):
            call()


# --- the figures the synthesis prints ---

def test_figures():
    figs = ss.figures(SKY)
    assert set(figs) == {"fc_hz", "f0_hz", "gain_20hz_db", "peak_db", "q", "thd_pct", "ix_amp_over_iq",
                         "ix_peak_over_iq", "ix_peak_f_over_fc"}
    assert figs["fc_hz"].unit == "Hz" and figs["fc_hz"].value == pytest.approx(fc_closed(SKY), rel=0.01)
    assert figs["ix_peak_over_iq"].value == pytest.approx(2.0 + 2.0582 * 0.9, rel=1e-3)
    lines = ss.format_figures(figs).splitlines()
    assert len(lines) == len(figs) and all(" = " in line for line in lines)
