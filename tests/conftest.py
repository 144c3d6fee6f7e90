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


def _op_bench_jobs():
    """The op bench's shared runs (op_bench_runs), as conloop runner jobs by key."""
    import re

    from conloop.bench import bench_job
    from conloop.kits import get_kit
    from conloop.loglpf import read_bias

    bench = ROOT / "benches/loglpf_op.sp"
    figures = tuple(dict.fromkeys(re.findall(r'echo "(\w+) = ', bench.read_text())))
    base = ROOT / "build" / "test-runs" / "op_bench_runs"
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)

    def cells(kit, predict=None):
        return [ROOT / f"cells/{kit}/loglpf.spice", predict or ROOT / f"predict/loglpf_{kit}.spice",
                ROOT / f"cells/{kit}/loglpf_bench.spice"]

    jobs = {}
    sky130, sg13g2 = get_kit("sky130"), get_kit("sg13g2")
    bias = read_bias("sky130", ROOT)
    iq = re.search(r"^\.param\s+iq_over_io\s*=\s*(\S+)", (ROOT / "predict/loglpf_sky130.spice").read_text(), re.M)
    pred = base / "pred_srcstep.spice"
    pred.write_text("* the prediction's bias scaled for the source-stepping test\n"
                    + "".join(f".param ibias_{k}_na = {bias[k] * SRCSTEP_FAIL_SCALE:.6f}\n" for k in ("300", "1k", "3k"))
                    + f".param iq_over_io = {iq.group(1)}\n")
    ss_cold = next(c for c in sky130.corners if c.name == "ss_cold")
    # the longest first, so that the one background worker ends soonest
    jobs["sky130", "srcstep"] = bench_job(bench, sky130, cells("sky130", pred), ss_cold, base / "sky130_srcstep",
                                          figures, seed=1)
    tt = next(c for c in sg13g2.corners if c.name == "tt")
    jobs["sg13g2", "tt"] = bench_job(bench, sg13g2, cells("sg13g2"), tt, base / "sg13g2_tt", figures, seed=1)
    for corner in sky130.corners:
        jobs["sky130", corner.name] = bench_job(bench, sky130, cells("sky130"), corner, base / f"sky130_{corner.name}",
                                                figures, seed=1)
    return jobs


def _outcome(job):
    """A run's figures, or the SpiceError that refused it."""
    from conloop.spice import SpiceError, run

    try:
        return run(job)
    except SpiceError as err:
        return err


@pytest.fixture(scope="session", autouse=True)
def _op_bench_runs_started(request):
    """Starts op_bench_runs's runs on one background worker at the session's start when a collected test
    asks for them, so that they take a core the tests leave idle (most tests run one ngspice at a time)
    rather than a stretch of the session's time of their own; None when no collected test asks."""
    from concurrent.futures import ThreadPoolExecutor

    if not any("op_bench_runs" in getattr(item, "fixturenames", ()) for item in request.session.items):
        yield None
        return
    pool = ThreadPoolExecutor(max_workers=1)
    futures = {key: pool.submit(_outcome, job) for key, job in _op_bench_jobs().items()}
    yield futures
    pool.shutdown(wait=True, cancel_futures=True)


@pytest.fixture(scope="session")
def op_bench_runs(_op_bench_runs_started):
    """The op bench (benches/loglpf_op.sp) on the committed cells, composed as signoff composes it, in the
    runs several tests read (one ngspice a worker, started with the session: _op_bench_runs_started): SKY130
    at each of its five corners (key ("sky130", corner)), SG13G2 at tt (("sg13g2", "tt")), and SKY130 at
    ss_cold with the prediction's bias times SRCSTEP_FAIL_SCALE (("sky130", "srcstep"), its prediction
    written beside its run). Each value is the run's figures (every name the deck echoes) or the SpiceError
    that refused it; each test raises the error itself, so each stays a test of its own."""
    assert _op_bench_runs_started is not None, "op_bench_runs asked for by a test the session did not collect"
    return {key: future.result() for key, future in _op_bench_runs_started.items()}
