"""The loop-gain bench against a second way on the real cell: each local loop's closed-loop step overshoot.

The loop-gain bench (conloop.loopgain, benches/loglpf_loop.sp) reads each loop's phase margin off two ac
runs (Middlebrook's double injection). The second way is a transient: the same probed copy of the cell,
its 0 V probe source in series at the broken gate stepped by step_v at t_step, so the loop answers as its
closed loop, the driving node following -T / (1 + T) of the step. A two-pole loop's closed loop is a
second-order system whose step overshoots exp(-pi zeta / sqrt(1 - zeta^2)), and its phase margin is
atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (conloop.loopgain.overshoot_pm_deg). The servos are
two-pole loops (the MIM on the bias device's drain, then the pair's source); the rail has the lead's
zero besides, which adds overshoot that the two-pole relation reads as less margin.

Runs by hand on 2026-12-21 (build/explore/second.py, the committed cell at tt, ff_cold and ss_cold, 1 kHz
bias) put the two ways within 5.4 degrees: servos 0.4 to 5.2 degrees apart, the rail's step 4.4 to 5.4
degrees under the bench. The test steps the rail and servo B (the servos' least margins; A and C are of its
kind) and holds each within AGREE_DEG at tt: a loop gain off by a factor of 2
moves a servo's crossover by about 1.6 times and its phase margin by over 10 degrees, and a sign slip by
180 degrees.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop import loopgain
from conloop.bench import compose
from conloop.kits import get_kit
from conloop.spice import Job, read_table, run

ROOT = Path(__file__).resolve().parents[1]
AGREE_DEG = 6.0
STEP_V = 1e-3            # the probe's step: 1 mV, inside the loops' linear range (U_T is 26 mV)
# the loops stepped, each with its time scale, about a period at its crossover (rail 0.25 MHz, servos 12 kHz
# at the 1 kHz bias): the rail (its zero) and servo B (the servos' least margins; A and C are its like, held
# by the runs by hand above), so that the file keeps within the test suite's time on two cores
PERIOD_S = {"rail": 4e-6, "servo_b": 80e-6}


def step_deck(loop: loopgain.Loop, period: float) -> str:
    """A transient of the probed cell at the 1 kHz bias: the operating point as the other benches find it,
    then the loop's 0 V probe source stepped by STEP_V after five periods, 20 periods in all, 100 points a
    period; the driving node's voltage written out."""
    t_step, t_stop, dt = 5 * period, 20 * period, period / 100
    return f"""loglpf loop step: the closed-loop step of loop {loop.name}, the second way of the loop-gain bench
.param t_step = {t_step:g}
.param t_stop = {t_stop:g}
.param dt = {dt:g}
.param step_v = {STEP_V:g}
.csparam ibias_1k_na = {{ibias_1k_na}}
.option reltol=1e-5 abstol=1e-13 vntol=1e-8 gminsteps=0
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vsel sel 0 {{ibias_1k_na}}
Bib 0 ibias i = v(sel) * 1e-9 * (temper + 273.15) / 300.15
Iin 0 iin 0
Vo iout mid 0
Vmid mid 0 {{vdd/2}}
Xdut vdd vss ibias iin iout loglpf
.control
optran 1 0 1 20u 10m 0
op
alter @v.xdut.{loopgain.PROBE_V.format(loop.name)}[pulse] = [ 0 {STEP_V:g} {t_step:g} {dt:g} {dt:g} 1 2 ]
tran {dt:g} {t_stop:g} 0 {dt:g}
wrdata step.txt v(xdut.{loop.gate})
echo step_done = 1
.endc
.end
"""


def test_overshoot_pm_by_hand():
    """zeta = 0.5: overshoot exp(-pi 0.5 / sqrt(0.75)) = 16.30 %, and sqrt(1 + 4 / 16) = 1.1180, less 0.5 is
    0.6180, its root 0.7862, atan(1 / 0.7862) = 51.83 degrees; zeta = 1 / sqrt 2: exp(-pi) = 4.32 %, sqrt 2 - 1
    = 0.4142, root 0.6436, atan(1.4142 / 0.6436) = 65.53 degrees. Less overshoot is more margin."""
    assert loopgain.overshoot_pm_deg(0.1630) == pytest.approx(51.83, abs=0.02)
    assert loopgain.overshoot_pm_deg(0.0432) == pytest.approx(65.53, abs=0.02)
    assert loopgain.overshoot_pm_deg(0.05) > loopgain.overshoot_pm_deg(0.10)
    for bad in (0.0, 1.0, -0.1, 1.5):
        with pytest.raises(ConloopError):
            loopgain.overshoot_pm_deg(bad)


def test_step_overshoot_of_made_waveforms_both_senses():
    """A step from 0 to 1 at t = 1 that peaks at 1.2 and settles at 1: 20 %; the same falling (0 to -1,
    trough -1.2): 20 %; one that never passes its final value: 0; a flat one, a step outside the run and
    times that do not rise are refused."""
    t = [0, 1, 2, 3, 4, 5]
    assert loopgain.step_overshoot(t, [0, 0, 1.2, 0.95, 1.0, 1.0], 1.0) == pytest.approx(0.2)
    assert loopgain.step_overshoot(t, [0, 0, -1.2, -0.95, -1.0, -1.0], 1.0) == pytest.approx(0.2)
    assert loopgain.step_overshoot(t, [0, 0, 0.5, 0.9, 0.99, 1.0], 1.0) == 0.0
    with pytest.raises(ConloopError):
        loopgain.step_overshoot(t, [1] * 6, 1.0)
    with pytest.raises(ConloopError):
        loopgain.step_overshoot(t, [0, 0, 1, 1, 1, 1], 7.0)
    with pytest.raises(ConloopError):
        loopgain.step_overshoot([0, 2, 1, 3, 4, 5], [0, 0, 1, 1, 1, 1], 1.5)


@pytest.fixture(scope="module")
def sky130_two_ways(tmp_path_factory):
    """The committed SKY130 cell at tt: the loop-gain bench's margins, and each loop's step overshoot, two
    ngspice runs at a time."""
    runs = tmp_path_factory.mktemp("loopstep")
    kit = get_kit("sky130")
    corner = kit.corners[0]
    assert corner.name == "tt"
    _, cell, loops = loopgain.read_loops(ROOT / "cells/sky130/loglpf_loops.toml")
    probed = runs / "probed.spice"
    probed.write_text(loopgain.probe_netlist((ROOT / "cells/sky130/loglpf.spice").read_text(), cell, loops))
    includes = [probed, ROOT / "predict/loglpf_sky130.spice", ROOT / "cells/sky130/loglpf_bench.spice"]
    init = tuple(kit.init_lines())
    bench = Job(compose(loopgain.deck_text((ROOT / loopgain.DECK).read_text(), loops), kit, includes, corner),
                ("idd_err_pct", "loop_runs_done"), runs / "bench", init=init)
    steps = {lp.name: Job(compose(step_deck(lp, PERIOD_S[lp.name]), kit, includes, corner), ("step_done",),
                          runs / f"step_{lp.name}", init=init) for lp in loops if lp.name in PERIOD_S}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, [bench, *steps.values()]))
    figures, _ = loopgain.loop_figures(runs / "bench", loops)
    overshoot = {}
    for lp in loops:
        if lp.name not in PERIOD_S:
            continue
        table = read_table(runs / f"step_{lp.name}" / "step.txt", ("x",))
        overshoot[lp.name] = loopgain.step_overshoot(table["scale"], table["x"], 5 * PERIOD_S[lp.name])
    return loops, figures, overshoot, runs


def test_every_loop_steps_as_its_margin_says(sky130_two_ways):
    """The rail's and servo B's phase margin at the 1 kHz bias from the bench and from the closed loop's
    step overshoot agree within AGREE_DEG."""
    loops, figures, overshoot, _ = sky130_two_ways
    assert set(PERIOD_S) <= {lp.name for lp in loops}
    for lp in (lp for lp in loops if lp.name in PERIOD_S):
        bench_pm = figures[f"pm_{lp.name}_1k_deg"]
        step_pm = loopgain.overshoot_pm_deg(overshoot[lp.name])
        assert abs(bench_pm - step_pm) <= AGREE_DEG, (lp.name, bench_pm, step_pm, overshoot[lp.name])


def test_a_slip_in_the_loop_gain_would_show(sky130_two_ways):
    """What the tolerance catches, on servo B's own loop gain at tt and the 1 kHz bias, recomputed from the
    bench's tables: the same T gives the bench's figure; T doubled moves the phase margin by more than
    AGREE_DEG; -T reads a phase margin 180 degrees off (negative), or is refused as undecided."""
    _, figures, _, runs = sky130_two_ways
    freq, (vx, vy) = loopgain.read_complex(runs / "bench" / "vinj_servo_b_1k.txt", 2)
    _, (ip,) = loopgain.read_complex(runs / "bench" / "iinj_servo_b_1k.txt", 1)
    t = loopgain.loop_gain(vx, vy, ip)
    assert loopgain.margins(freq, t).pm_deg == pytest.approx(figures["pm_servo_b_1k_deg"], abs=1e-9)
    doubled = loopgain.margins(freq, [2 * z for z in t]).pm_deg
    assert abs(doubled - figures["pm_servo_b_1k_deg"]) > AGREE_DEG
    try:
        flipped = loopgain.margins(freq, [-z for z in t]).pm_deg
    except ConloopError as err:
        assert "undecided (phase margin -" in str(err)
    else:
        assert flipped == pytest.approx(figures["pm_servo_b_1k_deg"] - 180, abs=1e-6)
