"""The extraction's orchestrator: a parameter file a device, written only when every measurement of every
device succeeded; clear errors for an unknown kit or device, a missing PDK_ROOT, a failed or garbled
run and a failed measure; the run record; the committed files read back. The measurement families are
stubs here (their own tests run ngspice: tests/test_weak.py, tests/test_pelgrom.py)."""

import sys
import tomllib
import types

import pytest

from conloop import ConloopError, extract as ex
from conloop.spice import SpiceError, read_table


def stub(sections=None, error=None, fail_on=None):
    """A measurement family that returns `sections`, or raises `error` for the device `fail_on`."""
    def measure(kit, device, folder, *, full=True, workers=None):
        assert folder.is_dir() and not any(folder.iterdir())       # a fresh, empty folder of its own
        if error and (fail_on is None or device.short == fail_on):
            raise error
        return {name: dict(values, seen_full=full) for name, values in (sections or {}).items()}
    return types.SimpleNamespace(measure=measure)


@pytest.fixture
def families(monkeypatch):
    """Put stub families in place of conloop.weak and conloop.pelgrom."""
    def use(**modules):
        monkeypatch.setattr(ex, "FAMILIES", tuple(modules))
        for name, module in modules.items():
            monkeypatch.setitem(sys.modules, f"conloop.{name}", module)
    return use


def run_extract(tmp_path, **kw):
    return ex.extract(kw.pop("kit", "sky130"), kw.pop("device", None), out=tmp_path / "kits",
                      work=tmp_path / "work", command="conloop extract --kit sky130", root=tmp_path, **kw)


def test_writes_a_file_a_device_with_its_run(pdk_root, tmp_path, families):
    families(fa=stub({"weak": {"n_wi": 1.4}}), fb=stub({"pelgrom": {"avt_mv_um": 3.6}}))
    written = run_extract(tmp_path)
    assert [p.name for p in written] == ["nfet_01v8.toml", "pfet_01v8.toml"]
    data = tomllib.loads(written[0].read_text())
    assert data["weak"]["n_wi"] == 1.4 and data["pelgrom"]["avt_mv_um"] == 3.6
    assert data["device"] == {"kit": "sky130", "short": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8",
                              "polarity": "nmos"}
    run = data["run"]
    assert run["command"] == "conloop extract --kit sky130" and run["seed"] == ex.SEED and run["mode"] == "full"
    assert run["ngspice"].startswith("ngspice-") and run["sources_commit"] == "not a git checkout"
    assert written[0].read_text().startswith("# Weak-inversion parameters of sky130_fd_pr__nfet_01v8")
    assert tomllib.loads(written[1].read_text())["device"]["polarity"] == "pmos"


def test_reduced_run_is_recorded(pdk_root, tmp_path, families):
    families(fa=stub({"weak": {"n_wi": 1.4}}))
    path, = run_extract(tmp_path, device="nfet_01v8", full=False)
    data = tomllib.loads(path.read_text())
    assert data["run"]["mode"] == "reduced" and data["weak"]["seen_full"] is False


@pytest.mark.parametrize("error", [
    SpiceError("build/x: ngspice: Error: unknown subckt"),              # a failed run
    SpiceError("build/x: vgs_v = '1.0.0' is not a number"),             # a garbled run
    SpiceError("build/x: failed measure: meas dc vt when ... failed"),  # a failed measure
])
def test_a_failed_run_writes_no_file(pdk_root, tmp_path, families, error):
    # the nfet succeeds, the pfet's run fails: neither file is written
    families(fa=stub({"weak": {"n_wi": 1.4}}, error=error, fail_on="pfet_01v8"))
    with pytest.raises(SpiceError, match=str(error).split(": ", 1)[1][:20]):
        run_extract(tmp_path)
    assert not (tmp_path / "kits").exists()


def test_unknown_kit_and_device(tmp_path, families):
    families(fa=stub({"weak": {"n_wi": 1.4}}))
    with pytest.raises(ConloopError, match="unknown kit 'nokit'"):
        run_extract(tmp_path, kit="nokit")
    with pytest.raises(ConloopError, match="unknown device 'nofet' on sky130"):
        run_extract(tmp_path, device="nofet")
    assert not (tmp_path / "kits").exists()


def test_missing_pdk_root(tmp_path, families, monkeypatch):
    families(fa=stub({"weak": {"n_wi": 1.4}}))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ConloopError, match="PDK_ROOT is not set"):
        run_extract(tmp_path)
    assert not (tmp_path / "kits").exists()


def test_missing_ngspice(pdk_root, tmp_path, families, monkeypatch):
    families(fa=stub({"weak": {"n_wi": 1.4}}))
    monkeypatch.setattr(ex.shutil, "which", lambda name: None)
    with pytest.raises(ConloopError, match="ngspice: not found"):
        run_extract(tmp_path)


def test_a_section_given_twice_or_none(pdk_root, tmp_path, families):
    families(fa=stub({"weak": {"n_wi": 1.4}}), fb=stub({"weak": {"n_wi": 1.5}}))
    with pytest.raises(ConloopError, match="section 'weak' is given twice"):
        run_extract(tmp_path)
    families(fa=stub({}))
    with pytest.raises(ConloopError, match="gave no sections"):
        run_extract(tmp_path)
    assert not (tmp_path / "kits").exists()


def test_load_params_refuses_missing_garbled_and_wrong_files(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "FAMILIES", ("weak",))
    with pytest.raises(ConloopError, match="no parameter file"):
        ex.load_params("sky130", "nfet_01v8", tmp_path)
    path = tmp_path / "sky130" / "nfet_01v8.toml"
    path.parent.mkdir()
    path.write_text("[run\n")
    with pytest.raises(ConloopError, match="garbled parameter file"):
        ex.load_params("sky130", "nfet_01v8", tmp_path)
    path.write_text('[run]\n[device]\nkit = "sky130"\nshort = "nfet_01v8"\n')
    with pytest.raises(ConloopError, match=r"no \[weak\] section"):
        ex.load_params("sky130", "nfet_01v8", tmp_path)
    path.write_text('[run]\n[weak]\n[device]\nkit = "sky130"\nshort = "pfet_01v8"\n')
    with pytest.raises(ConloopError, match="holds sky130/pfet_01v8, not sky130/nfet_01v8"):
        ex.load_params("sky130", "nfet_01v8", tmp_path)
    path.write_text('[run]\n[weak]\n[device]\nkit = "sky130"\nshort = "nfet_01v8"\n')
    assert ex.load_params("sky130", "nfet_01v8", tmp_path)["device"]["short"] == "nfet_01v8"


# --- spice.read_table: the runner's reader of wrdata files ---

def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0.0 1.0 0.0 -2e-9\n 0.5 1.5 0.5 -3e-9\n")
    assert read_table(path, ("vg", "id")) == {"scale": [0.0, 0.5], "vg": [1.0, 1.5], "id": [-2e-9, -3e-9]}


@pytest.mark.parametrize("text,words", [
    ("", "an empty table"),
    ("0.0 1.0 0.0\n", "3 numbers where 4 were written"),
    ("0.0 1.0 0.0 x\n", "not a row of numbers"),
    ("0.0 1.0 0.0 nan\n", "not finite"),
    ("0.0 1.0 0.1 2.0\n", "scales differ"),
])
def test_read_table_refuses_garbled_files(tmp_path, text, words):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=words):
        read_table(path, ("vg", "id"))
    with pytest.raises(SpiceError, match="wrote no such table"):
        read_table(tmp_path / "none.txt", ("vg",))


# --- compare: the committed file against a fresh reduced extraction (make check-extract) ---

import copy  # noqa: E402

COMMITTED = tomllib.loads((ex.Path(__file__).resolve().parents[1] / "kits/sky130/nfet_01v8.toml").read_text())


def fresh_copy():
    """A stand-in for a fresh reduced run: the committed figures, two bins and two L of the shift."""
    fresh = copy.deepcopy(COMMITTED)
    fresh["run"]["mode"] = "reduced"
    fresh["weak"]["slope"] = fresh["weak"]["slope"][:2]
    return fresh


def test_compare_agrees_with_itself():
    assert ex.compare(COMMITTED, fresh_copy(), COMMITTED["run"]["sources_commit"]) == []


@pytest.mark.parametrize("path,factor,fails", [
    (("weak", "reference", "ispec_sq_na"), 1 + 0.9e-4, False),
    (("weak", "reference", "ispec_sq_na"), 1 + 1.1e-4, True),
    (("weak", "reference", "n_wi"), 1 - 1.1e-4, True),
    (("weak", "diode", "vgs_wl1_v"), 1 + 1.1e-4, True),
    (("pelgrom", "a_vt_mv_um"), 1.19, False),
    (("pelgrom", "a_vt_mv_um"), 1.21, True),
    (("pelgrom", "a_vt_mv_um"), 0.79, True),
    (("pelgrom", "a_i_pct_um"), 1.21, True),
])
def test_compare_tolerances(path, factor, fails):
    fresh = fresh_copy()
    *head, last = path
    table = fresh
    for key in head:
        table = table[key]
    table[last] *= factor
    faults = ex.compare(COMMITTED, fresh)
    assert bool(faults) == fails, faults


def test_compare_each_bin_and_each_length():
    fresh = fresh_copy()
    fresh["weak"]["slope"][1]["n_wi"] *= 1.001
    fresh["weak"]["dibl"]["shift_mv_per_v"][-1] *= 1.001
    faults = ex.compare(COMMITTED, fresh)
    assert len(faults) == 2 and "weak.slope" in faults[0] and "weak.dibl at L = " in faults[1]
    fresh = fresh_copy()
    fresh["weak"]["slope"][0]["geometry"] = "nshort_model.999"
    fresh["weak"]["dibl"]["l_um"][0] = 3.5
    faults = ex.compare(COMMITTED, fresh)
    assert any("no geometry nshort_model.999" in f for f in faults) and any("no L = 3.5" in f for f in faults)


def test_compare_the_committed_run():
    stale = copy.deepcopy(COMMITTED)
    stale["run"]["sources_dirty"] = True
    stale["run"]["mode"] = "reduced"
    faults = ex.compare(stale, fresh_copy(), "0" * 40)
    assert any("uncommitted changes" in f for f in faults)
    assert any("'reduced' run" in f for f in faults)
    assert any("changed since" in f for f in faults)


def test_compare_missing_figures():
    fresh = fresh_copy()
    del fresh["pelgrom"]["a_vt_mv_um"]
    assert ex.compare(COMMITTED, fresh) == ["no pelgrom.a_vt_mv_um in one of the files"]
    fresh = fresh_copy()
    del fresh["weak"]["slope"]
    assert ex.compare(COMMITTED, fresh) == ["no weak.slope in one of the files"]
    fresh = fresh_copy()
    fresh["weak"]["dibl"]["l_um"] = []
    assert "measured no bin or no L" in ex.compare(COMMITTED, fresh)[0]
