"""The loop bench against the design and the locked limits; the demo's composition of a bench."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop.bench import bench_job, compose
from conloop.design import load_quad
from conloop.kits import get_kit
from conloop.spice import Job, SpiceError, run, set_params

FIGURES = ("err_pct", "swing_err_pct", "swing_full_err_pct")
CHECK_FIGURES = ("i1_na", "i2_na", "force_err_pct", "node_min_v", "node_max_v")


def bench_text(root):
    return (root / "benches/tlquad_loop.sp").read_text()


def test_bench_counts_are_the_designs(root):
    m = re.search(r"^\.param n1 = (\d+) n2 = (\d+) n3 = (\d+) n4 = (\d+)", bench_text(root), re.M)
    assert tuple(int(x) for x in m.groups()) == load_quad(root / "designs/tlquad.toml", "sky130").counts


def test_bench_prints_every_figure_of_the_limits(root):
    limits = tomllib.loads((root / "signoff/tlquad_sky130.limits.toml").read_text())
    wanted = {s["figure"].split(".", 1)[1] for s in limits["spec"] if s["figure"].startswith("loop.")}
    printed = set(re.findall(r'echo "(\w+) = ', bench_text(root)))
    assert wanted == {"err_pct", "swing_err_pct", "swing_full_err_pct"}
    # the specification's figures, and the operating-point check's own
    assert printed == wanted | set(CHECK_FIGURES)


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
    sky = design[design.index("[sky130.counts]"):]
    for name, count in (("M1", 6), ("M2", 12), ("M4", 2)):
        sky = sky.replace(f"{name} = {count}\n", f"{name} = 1\n", 1)
    design = design[:design.index("[sky130.counts]")] + sky
    design = design.replace("rows = 3", "rows = 1")
    (tmp_path / "equal.toml").write_text(design)
    cell = write_netlist(tmp_path / "equal.toml", "sky130", tmp_path / "equal.spice")
    kit = get_kit("sky130")
    bench = runs / "bench.sp"
    bench.write_text(set_params(bench_text(root).replace(
        ".param n1 = 6 n2 = 12 n3 = 1 n4 = 2", ".param n1 = 1 n2 = 1 n3 = 1 n4 = 1"), lam=1))
    fig = run(bench_job(bench, kit, [cell], kit.corners[0], runs / "tt", ("err_pct",)))
    assert fig["err_pct"] > 2.0 or fig["err_pct"] < -2.0, fig


def worst_define(text):
    """The bench's one `define worst(x) ...` line, which picks the error of largest magnitude."""
    found = re.findall(r"^define worst\(x\) .*$", text, re.M)
    assert len(found) == 1, "the bench defines worst(x) once"
    return found[0]


def test_both_swing_figures_use_the_one_worst_function(root):
    """Issue 7, item 5: the two swing figures come from one defined function, so that the test below
    covers both (the bench once held two copies of the pick, and only the first was tested)."""
    text = bench_text(root)
    worst_define(text)
    assert len(re.findall(r"^let w = worst\(err_sweep\)$", text, re.M)) == 2
    assert "vecmax(err_sweep)" not in text and "vecmin(err_sweep)" not in text


@pytest.mark.parametrize("values,worst", [
    ("-0.3 0.5", 0.5),     # the positive end is larger
    ("0.5 -0.3", 0.5),     # same values, other order
    ("-0.5 0.3", -0.5),    # the negative end is larger, kept with its sign
    ("0.3 -0.5", -0.5),
    ("-0.2 -0.7 -0.4", -0.7),
    ("0.2 0.9 0.4", 0.9),
])
def test_bench_picks_the_error_of_largest_magnitude(root, runs, values, worst):
    define = worst_define(bench_text(root))
    # each value in parentheses: ngspice would read "0.5 -0.3" as one difference
    deck = "\n".join(["worst of a vector, the function taken from benches/tlquad_loop.sp", "V1 a 0 1",
                      "R1 a 0 1", ".control", "op", define,
                      "compose err_sweep values " + " ".join(f"({v})" for v in values.split()),
                      "let w = worst(err_sweep)", 'echo "worst = $&w"', ".endc", ".end", ""])
    fig = run(Job(deck, ("worst",), runs / "w"))
    assert fig["worst"] == pytest.approx(worst)


def corner(kit, name):
    return next(c for c in kit.corners if c.name == name)


@pytest.mark.parametrize("kit_name,vdd", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_bench_forces_its_currents_at_tt(root, runs, kit_name, vdd):
    """Issue 7, item 1: at tt the bench finds the true operating point on both kits: I1 and I2 within
    0.1 % of 10 and 20 nA, every gate and source inside the supply, all figures printed."""
    kit = get_kit(kit_name)
    job = bench_job(root / "benches/tlquad_loop.sp", kit, [root / f"cells/{kit_name}/tlquad.spice"],
                    kit.corners[0], runs / "tt", FIGURES + CHECK_FIGURES)
    fig = run(job)
    assert fig["i1_na"] == pytest.approx(10, rel=1e-3)
    assert fig["i2_na"] == pytest.approx(20, rel=1e-3)
    assert 0 <= fig["force_err_pct"] < 0.1
    assert 0 < fig["node_min_v"] <= fig["node_max_v"] < vdd
    assert abs(fig["err_pct"]) < 0.01


def patched_bench(root, folder, patch):
    """A copy of the bench with a planted bug applied by `patch -p1` (tests/faults/)."""
    patcher = shutil.which("patch")
    assert patcher, "patch: not found on PATH (the planted-bug tests need it)"
    (folder / "benches").mkdir(parents=True)
    shutil.copy(root / "benches/tlquad_loop.sp", folder / "benches/tlquad_loop.sp")
    done = subprocess.run([patcher, "-p1", "--batch", "--forward", "-i", str(root / "tests/faults" / patch)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply:\n{done.stdout}{done.stderr}"
    return folder / "benches/tlquad_loop.sp"


def test_false_operating_point_prints_no_figure(root, runs, tmp_path):
    """Issue 7, item 1: the bench planted to settle at the false point of SG13G2 (gates near -6.5 V,
    drain currents of tens of uA) fails, with an Error line and no figure."""
    bench = patched_bench(root, tmp_path, "tlquad_bench_false_point.patch")
    kit = get_kit("sg13g2")
    job = bench_job(bench, kit, [root / "cells/sg13g2/tlquad.spice"], kit.corners[0], runs / "tt", FIGURES)
    with pytest.raises(SpiceError, match="false operating point") as caught:
        run(job)
    nodes = re.search(r"gate and source nodes from (\S+) to", str(caught.value))
    assert float(nodes.group(1)) < -6.0, caught.value          # the false point of the issue
    out = (runs / "tt/run.out").read_text()
    assert not re.search(r"^\s*(err_pct|swing_err_pct|swing_full_err_pct) = ", out, re.M)


def planted(text, old, new):
    """A deliberate test bug planted in a copy of the bench: one exact line replaced."""
    assert text.count(old) == 1, f"the bench has no single line {old!r}"
    return text.replace(old, new)


# Each operating-point limit, just past and just within, on SKY130 at tt. The node limits are placed
# about the unplanted run's own extremes (node_min_v, node_max_v), so they follow the design's sizes.
# Deliberate test bugs, each in a copy of the bench:
# - the servo's mirror gain off by 0.11 % (past the 0.1 % limit) or 0.09 % (within);
# - the input pair's source lowered so that the lowest node ends about 2 mV below or above vss;
# - the supply node Vdd, against which the nodes are held, set 1 mV under or over the highest node.
@pytest.fixture(scope="module")
def clean_nodes(tmp_path_factory):
    kit = get_kit("sky130")
    root = Path(__file__).resolve().parents[1]
    job = bench_job(root / "benches/tlquad_loop.sp", kit, [root / "cells/sky130/tlquad.spice"], kit.corners[0],
                    tmp_path_factory.mktemp("clean"), FIGURES + CHECK_FIGURES)
    fig = run(job)
    return fig["node_min_v"], fig["node_max_v"]


LIMIT_CASES = [
    ("F1 g1 vss V1 1\n", lambda lo, hi: "F1 g1 vss V1 1.0011\n", True),
    ("F1 g1 vss V1 1\n", lambda lo, hi: "F1 g1 vss V1 1.0009\n", False),
    (".param vs12 = 0.3 ", lambda lo, hi: f".param vs12 = {0.3 - lo - 0.002:.4f} ", True),
    (".param vs12 = 0.3 ", lambda lo, hi: f".param vs12 = {0.3 - lo + 0.002:.4f} ", False),
    ("Vdd vdd 0 {vdd}\n", lambda lo, hi: f"Vdd vdd 0 {hi - 0.001:.4f}\n", True),
    ("Vdd vdd 0 {vdd}\n", lambda lo, hi: f"Vdd vdd 0 {hi + 0.001:.4f}\n", False),
]


@pytest.mark.parametrize("old,new,fails", LIMIT_CASES,
                         ids=["force_0p11", "force_0p09", "node_below_vss", "node_above_vss",
                              "node_above_vdd", "node_below_vdd"])
def test_operating_point_limits(root, runs, clean_nodes, old, new, fails):
    lo, hi = clean_nodes
    bench = runs / "bench.sp"
    bench.write_text(planted(bench_text(root), old, new(lo, hi)))
    kit = get_kit("sky130")
    job = bench_job(bench, kit, [root / "cells/sky130/tlquad.spice"], kit.corners[0], runs / "tt",
                    FIGURES + CHECK_FIGURES)
    if fails:
        with pytest.raises(SpiceError, match="false operating point"):
            run(job)
    else:
        fig = run(job)
        assert fig["force_err_pct"] <= 0.1 and 0 <= fig["node_min_v"] and fig["node_max_v"] <= hi + 0.001


@pytest.mark.parametrize("kit_name,corner_name", [("sky130", "ss_hot"), ("sg13g2", "tt")])
def test_swing_figures_hold_against_a_finer_sweep(root, runs, kit_name, corner_name):
    """Issue 7, item 5: each swing figure at the bench's 40 steps agrees with a sweep ten times finer
    within 0.01 points. At SKY130's ss_hot the full swing's largest error lies inside the sweep, so a
    coarse sweep misses it (4 steps: by about 0.15 points)."""
    kit = get_kit(kit_name)
    cell = root / f"cells/{kit_name}/tlquad.spice"
    fine = runs / "fine.sp"
    fine.write_text(set_params(bench_text(root), sweep_points=400))
    figures = ("swing_err_pct", "swing_full_err_pct")
    coarse_fig, fine_fig = (run(bench_job(b, kit, [cell], corner(kit, corner_name), runs / name, figures))
                            for b, name in ((root / "benches/tlquad_loop.sp", "coarse"), (fine, "fine")))
    for name in figures:
        assert coarse_fig[name] == pytest.approx(fine_fig[name], abs=0.01), name
