"""The loop bench against the design and the locked limits; the demo's composition of a bench."""

import re
import tomllib
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop.bench import bench_job, compose
from conloop.design import load_quad
from conloop.kits import get_kit
from conloop.spice import Job, run


def bench_text(root):
    return (root / "benches/tlquad_loop.sp").read_text()


def test_bench_counts_are_the_designs(root):
    m = re.search(r"^\.param n1 = (\d+) n2 = (\d+) n3 = (\d+) n4 = (\d+)", bench_text(root), re.M)
    assert tuple(int(x) for x in m.groups()) == load_quad(root / "designs/tlquad.toml").counts


def test_bench_prints_every_figure_of_the_limits(root):
    limits = tomllib.loads((root / "signoff/tlquad_sky130.limits.toml").read_text())
    wanted = {s["figure"].split(".", 1)[1] for s in limits["spec"] if s["figure"].startswith("loop.")}
    printed = set(re.findall(r'echo "(\w+) = ', bench_text(root)))
    assert wanted == printed == {"err_pct", "swing_err_pct", "swing_full_err_pct"}


def test_bench_reads_vdd_and_holds_drains_alike(root):
    text = bench_text(root)
    assert "{vdd}" in text
    # all four drains tied to the one node nd through 0 V sources
    for i in range(1, 5):
        assert re.search(rf"^V{i} nd d{i} 0$", text, re.M)


def test_compose_refuses_missing_cell(root, tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(ConloopError, match="no such cell netlist"):
        compose(bench_text(root), kit, [tmp_path / "none.spice"], kit.corners[0])
    with pytest.raises(ConloopError, match="empty bench"):
        compose("", kit, [], kit.corners[0])
    with pytest.raises(ConloopError, match="no such bench"):
        bench_job(tmp_path / "none.sp", kit, [], kit.corners[0], tmp_path, ("err_pct",))


def test_loop_bench_quiescent_point_at_tt(root, runs):
    """At the density-matched quiescent point the schematic's loop error is zero (architecture,
    section 3: 0.00% at all corners), and the swing error lies in the -0.3 to -0.9% found there."""
    kit = get_kit("sky130")
    job = bench_job(root / "benches/tlquad_loop.sp", kit, [root / "cells/sky130/tlquad.spice"],
                    kit.corners[0], runs / "tt", ("err_pct", "swing_err_pct"))
    fig = run(job)
    assert abs(fig["err_pct"]) < 0.01
    assert -0.9 <= fig["swing_err_pct"] <= -0.3


def test_bench_can_fail_with_equal_devices(root, runs, tmp_path):
    """Design review R10: the bench at loop B's currents is not passed by symmetry. Four equal
    devices (counts 1:1:1:1, lambda = 1) run at unequal densities and err by about 3.8 %
    (architecture, section 3), well past the 1 % corner row."""
    from conloop.generate import write_netlist
    from conloop.spice import set_params

    design = (root / "designs/tlquad.toml").read_text()
    for name, count in (("M1", 6), ("M2", 12), ("M4", 2)):
        design = design.replace(f"{name} = {count}", f"{name} = 1")
    design = design.replace("rows = 3", "rows = 1")
    (tmp_path / "equal.toml").write_text(design)
    cell = write_netlist(tmp_path / "equal.toml", "sky130", tmp_path / "equal.spice")
    kit = get_kit("sky130")
    bench = runs / "bench.sp"
    bench.write_text(set_params(bench_text(root).replace(
        ".param n1 = 6 n2 = 12 n3 = 1 n4 = 2", ".param n1 = 1 n2 = 1 n3 = 1 n4 = 1"), lam=1))
    fig = run(bench_job(bench, kit, [cell], kit.corners[0], runs / "tt", ("err_pct",)))
    assert fig["err_pct"] > 2.0 or fig["err_pct"] < -2.0, fig


def worst_block(text):
    """The bench's own lines that pick the error of largest magnitude from the vector e."""
    m = re.search(r"^let emax = vecmax\(e\)\n.*?^end$", text, re.M | re.S)
    assert m, "the bench has no worst-of-e block"
    return m.group(0)


@pytest.mark.parametrize("values,worst", [
    ("-0.3 0.5", 0.5),     # the positive end is larger
    ("0.5 -0.3", 0.5),     # same values, other order
    ("-0.5 0.3", -0.5),    # the negative end is larger, kept with its sign
    ("0.3 -0.5", -0.5),
    ("-0.2 -0.7 -0.4", -0.7),
    ("0.2 0.9 0.4", 0.9),
])
def test_bench_picks_the_error_of_largest_magnitude(root, runs, values, worst):
    block = worst_block(bench_text(root))
    # each value in parentheses: ngspice would read "0.5 -0.3" as one difference
    deck = "\n".join(["worst of e, lines taken from benches/tlquad_loop.sp", "V1 a 0 1", "R1 a 0 1",
                      ".control", "op", "compose e values " + " ".join(f"({v})" for v in values.split()), block,
                      'echo "worst = $&worst"', ".endc", ".end", ""])
    fig = run(Job(deck, ("worst",), runs / "w"))
    assert fig["worst"] == pytest.approx(worst)
