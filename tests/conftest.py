"""Shared fixtures: the project root, and a fresh run folder under build/ for each test."""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def runs(request) -> Path:
    """A run folder for this test alone (one run folder a worker)."""
    folder = ROOT / "build" / "test-runs" / request.node.name.replace("/", "_").replace("[", "_").replace("]", "")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def pdk_root() -> str:
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set: the kit models live under it")
    return value


# the bias at which ngspice's source stepping fails at SKY130's ss_cold, as a fraction of the prediction's:
# 1000 / 1448.3 (the cutoff's ratio at tt) times sqrt(60 / 73) (C1 at 60 units), a bias the prediction's
# repair may land near (doc/loglpf.md, "Attempts on the cutoff and peaking rows"); the run is
# tests/test_loglpf.py::test_op_bench_finds_the_point_where_source_stepping_fails's
SRCSTEP_FAIL_SCALE = 0.62597


@pytest.fixture(scope="session")
def op_bench_runs():
    """The op bench (benches/loglpf_op.sp) on the committed cells, composed as signoff composes it, in the
    runs several tests read, run together so that they share the cores (one ngspice a worker): SKY130 at
    each of its five corners (key ("sky130", corner)), SG13G2 at tt (("sg13g2", "tt")), and SKY130 at
    ss_cold with the prediction's bias times SRCSTEP_FAIL_SCALE (("sky130", "srcstep"), its prediction
    written beside its run). Each value is the run's figures (every name the deck echoes) or the SpiceError
    that refused it; each test raises the error itself, so each stays a test of its own."""
    import re
    from concurrent.futures import ThreadPoolExecutor

    from conloop.bench import bench_job
    from conloop.kits import get_kit
    from conloop.loglpf import read_bias
    from conloop.spice import SpiceError, run
    from conloop.stepbench import spice_params

    bench = ROOT / "benches/loglpf_op.sp"
    figures = tuple(dict.fromkeys(re.findall(r'echo "(\w+) = ', bench.read_text())))
    base = ROOT / "build" / "test-runs" / "op_bench_runs"
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)

    def cells(kit, predict=None):
        return [ROOT / f"cells/{kit}/loglpf.spice", predict or ROOT / f"predict/loglpf_{kit}.spice",
                ROOT / f"cells/{kit}/loglpf_bench.spice"]

    sky130, sg13g2 = get_kit("sky130"), get_kit("sg13g2")
    bias = read_bias("sky130", ROOT)
    iq_over_io = spice_params((ROOT / "predict/loglpf_sky130.spice").read_text())["iq_over_io"]
    pred = base / "pred_srcstep.spice"
    pred.write_text("* the prediction's bias scaled for the source-stepping test\n"
                    + "".join(f".param ibias_{k}_na = {bias[k] * SRCSTEP_FAIL_SCALE:.6f}\n" for k in ("300", "1k", "3k"))
                    + f".param iq_over_io = {iq_over_io:g}\n")
    ss_cold = next(c for c in sky130.corners if c.name == "ss_cold")
    tt = next(c for c in sg13g2.corners if c.name == "tt")
    jobs = {("sky130", "srcstep"): bench_job(bench, sky130, cells("sky130", pred), ss_cold, base / "sky130_srcstep",
                                             figures, seed=1),
            ("sg13g2", "tt"): bench_job(bench, sg13g2, cells("sg13g2"), tt, base / "sg13g2_tt", figures, seed=1)}
    for corner in sky130.corners:
        jobs["sky130", corner.name] = bench_job(bench, sky130, cells("sky130"), corner, base / f"sky130_{corner.name}",
                                                figures, seed=1)

    def outcome(job):
        try:
            return run(job)
        except SpiceError as err:
            return err

    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(jobs, pool.map(outcome, jobs.values())))
