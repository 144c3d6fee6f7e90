"""tools/pick_python.sh, the choice of the interpreter that .venv is made on, on stand-in PATHs.

Hdl21 7.0.0 installs on Python 3.11 and 3.12 only. The stand-ins are shell scripts in tmp_path that answer
the chooser's one question (major.minor and base executable) as a real interpreter would; the PATH of each
run holds them alone, so the machine's own pythons take no part. No venv is made here (that takes a minute).
"""

import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PICK = ROOT / "tools" / "pick_python.sh"


def fake(folder: Path, name: str, version: str | None, rc: int = 0) -> Path:
    """A stand-in interpreter `folder/name` answering `version` and its own path; `None` answers like a
    failing pyenv shim (a line on stderr, exit `rc`)."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    if version is None:
        body = f'echo "pyenv: {name}: command not found" >&2\nexit {rc}\n'
    else:
        body = f'echo "{version} {path}"\n'
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


def pick(*dirs: Path, boot: str | None = None, args: tuple[str, ...] = ()) -> subprocess.CompletedProcess:
    env = {"PATH": os.pathsep.join(str(d) for d in dirs)}
    if boot is not None:
        env["PYTHON_BOOT"] = boot
    return subprocess.run([str(PICK), *args], env=env, capture_output=True, text=True, timeout=10)


def refused(run: subprocess.CompletedProcess, *words: str) -> None:
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    for word in words:
        assert word in lines[0]


def test_pyproject_asks_the_range_the_chooser_takes(root):
    project = tomllib.loads((root / "pyproject.toml").read_text())["project"]
    assert project["requires-python"] == ">=3.11,<3.13"


def test_only_a_313_on_path_is_refused_in_one_line(tmp_path):
    a = tmp_path / "a"
    fake(a, "python3", "3.13")
    fake(a, "python3.13", "3.13")
    refused(pick(a), "3.11", "3.12", "PYTHON_BOOT", f"{a}/python3 is 3.13")


def test_nothing_on_path_is_refused_in_one_line(tmp_path):
    (tmp_path / "empty").mkdir()
    refused(pick(tmp_path / "empty"), "3.11", "3.12", "PYTHON_BOOT", "none of python3.12, python3.11, python3")


def test_a_311_behind_a_313_is_chosen(tmp_path):
    first, later = tmp_path / "first", tmp_path / "later"
    fake(first, "python3", "3.13")
    fake(first, "python3.13", "3.13")
    good = fake(later, "python3.11", "3.11")
    run = pick(first, later)
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"{good}\n"


def test_a_failing_312_shim_before_a_good_311_gives_the_311(tmp_path):
    shims, bin_ = tmp_path / "shims", tmp_path / "bin"
    fake(shims, "python3.12", None, rc=127)
    good = fake(bin_, "python3.11", "3.11")
    fake(bin_, "python3", "3.13")
    run = pick(shims, bin_)
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"{good}\n"


def test_a_failing_shim_does_not_hide_a_working_312_further_on(tmp_path):
    shims, bin_ = tmp_path / "shims", tmp_path / "bin"
    fake(shims, "python3.12", None, rc=127)
    fake(shims, "python3.11", "3.11")
    good = fake(bin_, "python3.12", "3.12")
    assert pick(shims, bin_).stdout == f"{good}\n"


def test_python3_counts_when_it_is_in_range(tmp_path):
    good = fake(tmp_path / "a", "python3", "3.12")
    assert pick(tmp_path / "a").stdout == f"{good}\n"


@pytest.mark.parametrize("version", ["3.10", "3.13", "2.7"])
def test_a_python3_just_outside_the_range_is_refused(tmp_path, version):
    fake(tmp_path / "a", "python3", version)
    refused(pick(tmp_path / "a"), f"is {version}", "PYTHON_BOOT")


def test_a_garbled_answer_does_not_count(tmp_path):
    a = tmp_path / "a"
    a.mkdir()
    garbled = a / "python3.11"
    garbled.write_text("#!/bin/sh\necho 'Python 3.11.2'\n")
    garbled.chmod(0o755)
    refused(pick(a), f"{garbled} fails", "PYTHON_BOOT")


def test_python_boot_on_a_313_is_refused(tmp_path):
    a = tmp_path / "a"
    fake(a, "python3.11", "3.11")
    bad = fake(tmp_path / "b", "python3.13", "3.13")
    refused(pick(a, boot=str(bad)), f"PYTHON_BOOT={bad} is Python 3.13", "3.11")


def test_python_boot_that_does_not_run_is_refused(tmp_path):
    a = tmp_path / "a"
    fake(a, "python3.11", "3.11")
    refused(pick(a, boot=str(tmp_path / "nokit" / "python3.12")), "does not run", "PYTHON_BOOT=")
    shim = fake(tmp_path / "shims", "python3.12", None, rc=127)
    refused(pick(a, boot=str(shim)), "does not run")


def test_python_boot_on_a_good_312_is_chosen_before_path(tmp_path):
    a = tmp_path / "a"
    fake(a, "python3.11", "3.11")
    good = fake(tmp_path / "b", "python3.12", "3.12")
    run = pick(a, boot=str(good))
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"{good}\n"
    # a name is looked up on PATH
    assert pick(a, boot="python3.11").stdout == f"{a / 'python3.11'}\n"


def venv_standin(folder: Path, version: str, base: Path, cfg_version: str | None) -> Path:
    """A .venv stand-in: bin/python answering `version` and `base`, a pyvenv.cfg naming `cfg_version`."""
    python = fake(folder / "bin", "python", version)
    python.write_text(f'#!/bin/sh\necho "{version} {base}"\n')
    if cfg_version is not None:
        (folder / "pyvenv.cfg").write_text(
            f"home = {base.parent}\ninclude-system-site-packages = false\nversion = {cfg_version}\n")
    return folder


@pytest.fixture
def boot311(tmp_path) -> Path:
    return fake(tmp_path / "base", "python3.11", "3.11")


def check(venv: Path, boot: Path) -> subprocess.CompletedProcess:
    return pick(boot.parent, args=("--check", str(venv), str(boot)))


def test_a_venv_on_the_chosen_interpreter_is_kept(tmp_path, boot311):
    run = check(venv_standin(tmp_path / "venv", "3.11", boot311, "3.11.2"), boot311)
    assert (run.returncode, run.stderr) == (0, "")


@pytest.mark.parametrize("version, base, cfg, why", [
    # the half-made venv: its python 3.13, its pyvenv.cfg 3.11
    ("3.13", "/usr/bin/python3.13", "3.11.2", "its python is 3.13"),
    # the same version on another interpreter (a pyenv build against Debian's)
    ("3.11", "/opt/nokit/bin/python3.11", "3.11.7", "at /opt/nokit/bin/python3.11"),
    # python3.13 -m venv over a 3.11 venv: pyvenv.cfg rewritten, bin/python kept
    ("3.11", None, "3.13.5", "pyvenv.cfg names Python 3.13"),
    ("3.11", None, None, "no pyvenv.cfg"),
])
def test_a_venv_on_another_interpreter_is_remade(tmp_path, boot311, version, base, cfg, why):
    venv = venv_standin(tmp_path / "venv", version, Path(base) if base else boot311, cfg)
    refused(check(venv, boot311), why)


def test_a_venv_whose_python_fails_is_remade(tmp_path, boot311):
    venv = venv_standin(tmp_path / "venv", "3.11", boot311, "3.11.2")
    (venv / "bin" / "python").write_text("#!/bin/sh\nexit 1\n")
    refused(check(venv, boot311), "does not run")
    (venv / "bin" / "python").unlink()
    refused(check(venv, boot311), "does not run")
