"""Runs for design-review findings R2 and R3 (doc/review.md), and the checks they make."""

import dataclasses

import pytest

from conloop import ConloopError
from conloop.kits import get_kit
from conloop.review import (R3_RATIO_BOUNDS, MScalingResult, MultResult, deck, m_scaling, mirror_drain,
                            mult_mismatch, ratio_within, relative_sigma_pct)
from conloop.spice import Job, insert_at_marker, run, set_params


# --- the measurement functions, against hand calculations and just past each limit ---

def test_relative_sigma_by_hand():
    # mean 2, sample standard deviation 1: 50 %
    assert relative_sigma_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)
    # negative mean: the spread is still given as a positive share
    assert relative_sigma_pct([-1.0, -2.0, -3.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("values,msg", [([], "at least two"), ([1.0], "at least two"),
                                        ([1.0, float("nan")], "not finite"),
                                        ([1.0, -1.0], "zero mean")])
def test_relative_sigma_refuses(values, msg):
    with pytest.raises(ConloopError, match=msg):
        relative_sigma_pct(values)


def test_ratio_bounds_just_inside_and_past():
    lo, hi = R3_RATIO_BOUNDS
    assert ratio_within(lo, 1.0) and ratio_within(hi, 1.0)
    assert not ratio_within(lo - 1e-3, 1.0)
    assert not ratio_within(hi + 1e-3, 1.0)


def test_ratio_in_both_orders():
    # unequal sigmas in both orders: 1.2 passes, its inverse 0.83 passes; 2 and 0.5 fail
    assert ratio_within(1.2, 1.0) and ratio_within(1.0, 1.2)
    assert not ratio_within(2.0, 1.0) and not ratio_within(1.0, 2.0)


def test_ratio_refuses_garbage():
    with pytest.raises(ConloopError):
        ratio_within(1.0, 0.0)
    with pytest.raises(ConloopError):
        ratio_within(-1.0, 1.0)


def test_wrong_kit_and_deck_refused(tmp_path):
    with pytest.raises(ConloopError, match="written for sky130"):
        mult_mismatch(get_kit("sg13g2"), tmp_path)
    with pytest.raises(ConloopError, match="no deck template"):
        deck("nosuch")


# --- R3: 40 seeds of one m = 4 mult = 4 device against four separate units ---

@pytest.fixture(scope="module")
def r3(tmp_path_factory):
    return mult_mismatch(get_kit("sky130"), tmp_path_factory.mktemp("r3"), seeds=40)


def test_r3_mult_scatters_like_four_units(r3: MultResult):
    assert ratio_within(r3.sigma_mult_pct, r3.sigma_units_pct), r3


def test_r3_m_alone_keeps_one_units_sigma(r3: MultResult):
    # the check can fail: m = 4 alone is about twice as wide (architecture, section 3: 1.35 % vs 0.64 %)
    assert not ratio_within(r3.sigma_m_only_pct, r3.sigma_units_pct), r3
    assert 1.6 <= r3.ratio_m_only <= 2.6


# --- R3 on SG13G2: 40 seeds of one m = 4 instance, as the kit map writes it, against four units ---

@pytest.fixture(scope="module")
def r3_sg13g2(tmp_path_factory):
    return m_scaling(get_kit("sg13g2"), tmp_path_factory.mktemp("r3_sg13g2"), seeds=40)


def test_r3_sg13g2_m_scatters_like_four_units(r3_sg13g2: MScalingResult):
    assert ratio_within(r3_sg13g2.sigma_m4_pct, r3_sg13g2.sigma_units_pct), r3_sg13g2
    # and m multiplies the current: one m = 4 instance carries four units' current
    assert r3_sg13g2.mean_m4_na == pytest.approx(r3_sg13g2.mean_units_na, rel=0.02)
    assert r3_sg13g2.mean_m4_na == pytest.approx(4 * r3_sg13g2.mean_one_unit_na, rel=0.02)


def test_r3_sg13g2_check_can_fail(r3_sg13g2: MScalingResult):
    # one unit scatters as an m = 4 instance would if SG13G2 did not scale its draw with m:
    # about twice as wide as four units, outside the bound
    assert not ratio_within(r3_sg13g2.sigma_one_unit_pct, r3_sg13g2.sigma_units_pct), r3_sg13g2
    assert 1.6 <= r3_sg13g2.ratio_one_unit <= 2.6


def test_m_scaling_refusals(tmp_path):
    with pytest.raises(ConloopError, match="no m_scaling bias for nokit"):
        m_scaling(dataclasses.replace(get_kit("sg13g2"), name="nokit"), tmp_path)
    with pytest.raises(ConloopError, match="two seeds"):
        m_scaling(get_kit("sg13g2"), tmp_path, seeds=1)


# --- R2: drain-induced shift in a weak-inversion mirror ---

def test_r2_mirror_copies_high(runs):
    fig = mirror_drain(get_kit("sky130"), runs / "mirror")
    # architecture, section 3 measured +6.3 % (L = 10 um) and +5.7 % (L = 20 um)
    assert 4.5 <= fig["copy_short_pct"] <= 7.5
    assert 4.5 <= fig["copy_long_pct"] <= 7.5
    assert 0.25 <= fig["vdiode_short_v"] <= 0.45


def test_r2_equal_drains_copy_true(runs):
    kit = get_kit("sky130")
    vdiode = mirror_drain(kit, runs / "first")["vdiode_short_v"]
    fig = mirror_drain(kit, runs / "equal", vout=vdiode)
    assert abs(fig["copy_short_pct"]) < 0.1


def test_r2_against_a_second_simulation(runs):
    """The mirror's copy error equals the lone device's current step between the diode voltage and
    0.9 V at the same gate voltage: a second circuit, tight enough to catch a factor of 2 or a sign."""
    kit = get_kit("sky130")
    fig = mirror_drain(kit, runs / "mirror")
    text = insert_at_marker(deck("drain_step"), "models", kit.model_lines("tt"))
    v = fig["vdiode_short_v"]
    text = set_params(text, vg=v, vd_lo=v, vd_hi=0.9, l_dev=10)
    step = run(Job(text, ("step_pct",), runs / "step", init=tuple(kit.init_lines())))["step_pct"]
    assert step == pytest.approx(fig["copy_short_pct"], rel=0.1)
