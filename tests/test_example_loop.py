"""The README's own-loop example (loops/example_geomean.toml): a geometric-mean cell sizes on both kits,
its solved output is sqrt(I_x I_y) by hand, and its predicted sigma is the unit's by hand. No ngspice."""

import math
from pathlib import Path

import pytest

from conloop.kits import get_kit
from conloop.loop import load_loop
from conloop.size import check, device_params, size_loop

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "loops" / "example_geomean.toml"


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_example_sizes_on_both_kits(kit_name):
    kit = get_kit(kit_name)
    loop = load_loop(EXAMPLE)
    params = device_params(kit, kit.device(next(iter(kit.devices))), ROOT / "kits")
    s = size_loop(loop, kit, params)
    assert check(s, loop) == []
    assert s.judged_pct <= 3.0
    # four devices of sensitivity +-1 at one count N: sigma_loop = sigma_unit * sqrt(4 / N) (doc/sizing.md)
    counts = set(s.counts.values())
    assert len(counts) == 1
    assert s.sigma_pred_pct == pytest.approx(s.sigma_unit_pct * math.sqrt(4 / counts.pop()), rel=1e-4)


def test_the_example_solves_the_geometric_mean_by_hand():
    """I_x = 20 nA (x = +1), I_y = 5 nA (y = -0.5): each output carries sqrt(20 x 5) = 10 nA."""
    loop = load_loop(EXAMPLE)
    currents = loop.currents({"x": 1.0, "y": -0.5})
    assert currents["MO1"] == pytest.approx(10e-9, rel=1e-9)
    assert currents["MO2"] == pytest.approx(10e-9, rel=1e-9)
