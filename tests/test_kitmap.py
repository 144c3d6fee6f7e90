"""The kit map against signoff's model set: for both kits, every process of the specification and mismatch
on and off, the model lines and the .spiceinit that conloop runs with equal those of signoff's decks
(fixtures from `make kitmap-fixtures`); a missing or garbled fixture fails; and the two planted kit-map
bugs in tests/faults/ make the comparison fail."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop.kitmap import GENERATED, fixture_name, read_fixture
from conloop.kits import KITS, get_kit
from conloop.spice import spiceinit_lines

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures/kitmap"


@pytest.mark.parametrize("mismatch", [False, True], ids=["nominal", "mismatch"])
@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("kit", sorted(KITS))
def test_model_lines_equal_signoff(pdk_root, kit, process, mismatch):
    expected = read_fixture(FIXTURES / fixture_name(kit, process, mismatch))
    assert get_kit(kit).model_lines(process, mismatch=mismatch) == expected


@pytest.mark.parametrize("kit", sorted(KITS))
def test_spiceinit_lines_equal_signoff(pdk_root, kit):
    expected = read_fixture(FIXTURES / f"{kit}.spiceinit")
    assert spiceinit_lines(get_kit(kit).init_lines()) == expected


def test_missing_fixture_is_a_clear_error(tmp_path):
    with pytest.raises(ConloopError, match="no such fixture; `make kitmap-fixtures` writes it"):
        read_fixture(tmp_path / "sky130_tt.lines")


@pytest.mark.parametrize("text, message", [
    ("", "not a generated fixture"),
    (".include $PDK_ROOT/a.spice\n", "not a generated fixture"),          # hand-made: no header
    (GENERATED + "\n# From: nothing\n", "holds no lines"),
    (GENERATED + "\n.include $PDK_ROOT/a.spice\n<<<<<<< HEAD\n", "'<<<<<<< HEAD' is not a line"),
    (GENERATED + "\n.include $PDK_ROOT/a.spice\n\n", "'' is not a line"),
])
def test_garbled_fixture_is_a_clear_error(pdk_root, tmp_path, text, message):
    path = tmp_path / "sky130_tt.lines"
    path.write_text(text)
    with pytest.raises(ConloopError, match=message):
        read_fixture(path)


def test_garbled_spiceinit_fixture_is_a_clear_error(pdk_root, tmp_path):
    path = tmp_path / "sky130.spiceinit"
    path.write_text(GENERATED + "\nset num_threads=1\n.include x\n")
    with pytest.raises(ConloopError, match=r"'.include x' is not a line of a .spiceinit fixture"):
        read_fixture(path)


def test_fixture_without_pdk_root_is_a_clear_error(monkeypatch, tmp_path):
    path = tmp_path / "sky130_tt.lines"
    path.write_text(GENERATED + "\n.include $PDK_ROOT/a.spice\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ConloopError, match="PDK_ROOT is not set"):
        read_fixture(path)


def test_process_outside_the_specification_is_refused(pdk_root):
    # sf and fs have no passive pairing in the specification, so the kit map writes no lines for them
    with pytest.raises(ConloopError, match="unknown process corner 'sf'.*tt, ss, ff"):
        get_kit("sg13g2").model_lines("sf")


# Each planted bug and the comparison test it must fail; None: the copy as it is, which must pass.
FAULTS = {
    None: None,
    "kitmap_ss_reads_ff.patch": "test_model_lines_equal_signoff[sky130-ss-",
    "kitmap_drop_hsa.patch": "test_spiceinit_lines_equal_signoff[sky130]",
}


@pytest.mark.parametrize("patch", list(FAULTS), ids=["clean", "ss_reads_ff", "drop_hsa"])
def test_planted_bug_fails_the_comparison(pdk_root, tmp_path, patch):
    """Copy src/ and tests/, plant the bug with `patch -p1`, and run the copy's comparison tests."""
    patcher = shutil.which("patch")
    assert patcher, "patch: not found on PATH (the planted-bug tests need it)"
    copy = tmp_path / "copy"
    skip = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT / "src", copy / "src", ignore=skip)
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=skip)
    shutil.copy(ROOT / "pyproject.toml", copy / "pyproject.toml")     # the same pytest settings
    if patch:
        done = subprocess.run([patcher, "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults" / patch)],
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch} does not apply:\n{done.stdout}{done.stderr}"
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    where = subprocess.run([sys.executable, "-c", "import conloop; print(conloop.__file__)"],
                           cwd=copy, env=env, capture_output=True, text=True)
    assert where.stdout.startswith(str(copy / "src")), f"the copy imports another conloop: {where.stdout}{where.stderr}"
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf",
                           "tests/test_kitmap.py", "-k", "equal_signoff"],
                          cwd=copy, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if patch is None:
        assert done.returncode == 0 and "14 passed" in log, f"the unpatched copy fails:\n{log}"
    else:
        # exit code 1: tests ran and failed (not a collection or usage error)
        assert done.returncode == 1, f"{patch}: the comparison did not fail as a test:\n{log}"
        assert f"FAILED tests/test_kitmap.py::{FAULTS[patch]}" in log, f"{patch}: not caught where expected:\n{log}"
