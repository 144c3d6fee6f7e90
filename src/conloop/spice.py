"""The ngspice runner: one run folder a run, one thread a run, a fixed seed, `name = value` figures.

Every deck conloop writes prints its figures as `name = value` lines (the signoff convention). A run
is refused, never half-read: an ngspice error line, a failed measure, a missing figure or one that is
not a finite number raises SpiceError. Runs are independent folders, so a batch runs them in parallel
processes, each ngspice on one thread (`set num_threads=1` in the folder's .spiceinit).
Limits are by count (ngspice's own iteration limits), never by seconds.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|\b(Error|ERROR):")  # ngspice writes errors so; titles may say "error"
FAILED_MEASURE = re.compile(r"^\s*meas(ure)?\b.*\bfailed!?\s*$", re.IGNORECASE)
# A line that says why a run failed: ngspice prints the cause ("Undefined parameter [ibias_300_na]",
# "could not find a valid modelname", "unknown subckt") before its closing "ERROR: fatal error in ngspice",
# which names none. The deck's title (echoed as "Circuit: ...") and warnings may say "error" and are not it.
CAUSE_LINE = re.compile(r"error|undefined|not found|fatal|unknown|could not|cannot", re.IGNORECASE)
GENERIC_FATAL = re.compile(r"fatal error in ngspice", re.IGNORECASE)
NOT_A_CAUSE = re.compile(r"^(Circuit:|Warning\b|Note:|--- stderr ---$)", re.IGNORECASE)


# The start-up lines of every run, as signoff writes them before a kit's own (init_lines); signoff's
# `setcs sourcepath` line, which names its project's folder, is left out: conloop's decks name whole paths.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")


class SpiceError(ConloopError):
    """An ngspice run that can't be read as a result."""


@dataclass(frozen=True)
class Job:
    """One deck to run: its text, the figures it must print, its folder and seed."""

    deck: str
    figures: tuple[str, ...]
    folder: Path
    seed: int = 1
    init: tuple[str, ...] = ()   # extra .spiceinit lines (a kit's OSDI models)


def parse_figures(text: str, names: tuple[str, ...] | list[str], where: str = "run") -> dict[str, float]:
    """The requested `name = value` figures of a run's output; the last print of a name counts."""
    found: dict[str, str] = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"{where}: no line '{name} = number' was printed")
        raw = found[name]
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{where}: {name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {name} = {raw} is not finite")
        figures[name] = value
    return figures


def first_error_line(text: str) -> str | None:
    """The first line of a run's output that names why it failed (CAUSE_LINE), other than ngspice's generic
    "fatal error in ngspice"; None when there is none."""
    for line in text.splitlines():
        line = line.strip()
        if line and CAUSE_LINE.search(line) and not GENERIC_FATAL.search(line) and not NOT_A_CAUSE.match(line):
            return line
    return None


def check_output(stdout: str, stderr: str, returncode: int, where: str) -> None:
    """Raise on any ngspice error line, failed measure or non-zero exit; where ngspice's line is only its
    generic fatal error, the message gives the first line that names the cause."""
    text = stderr + "\n" + stdout
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            cause = first_error_line(text) if GENERIC_FATAL.search(line) else None
            said = f"{cause} (the first error line; ngspice ended with '{line.strip()}')" if cause else line.strip()
            raise SpiceError(f"{where}: ngspice: {said}")
        if FAILED_MEASURE.search(line):
            raise SpiceError(f"{where}: failed measure: {line.strip()}")
    if returncode != 0:
        cause = first_error_line(text)
        raise SpiceError(f"{where}: ngspice exited with {returncode}" + (f": {cause}" if cause else ""))


def with_seed(deck: str, seed: int) -> str:
    """The deck with `.option seed=N` after its title line (the first line is always the title)."""
    if not deck.strip():
        raise SpiceError("empty deck")
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={int(seed)}\n{rest}"


def spiceinit_lines(init: tuple[str, ...] | list[str] = ()) -> list[str]:
    """A run folder's .spiceinit: one thread, the runner's lines, then the kit's (`init`)."""
    return [*SPICEINIT, *init]


def run(job: Job, ngspice: str = "ngspice") -> dict[str, float]:
    """Run one deck in its own fresh folder and return its figures."""
    exe = shutil.which(ngspice)
    if exe is None:
        raise SpiceError(f"{ngspice}: not found on PATH")
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines(job.init)) + "\n")
    (folder / "run.sp").write_text(with_seed(job.deck, job.seed))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.out").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    check_output(proc.stdout, proc.stderr, proc.returncode, str(folder))
    return parse_figures(proc.stdout, job.figures, str(folder))


def run_many(jobs: list[Job], workers: int | None = None) -> list[dict[str, float]]:
    """Run independent decks in parallel, one ngspice process a worker; any failure raises."""
    if not jobs:
        return []
    folders = [Path(j.folder).resolve() for j in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two runs share a folder: one run folder a run")
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


PARAM_LINE = r"^(\.param\s+{name}\s*=\s*)(\S+)"


def set_params(deck: str, **values: float | str) -> str:
    """The deck with each named `.param name = value` line given a new value; an absent name raises."""
    for name, value in values.items():
        pattern = re.compile(PARAM_LINE.format(name=re.escape(name)), re.MULTILINE | re.IGNORECASE)
        deck, n = pattern.subn(lambda m: m.group(1) + str(value), deck, count=1)
        if n == 0:
            raise SpiceError(f"the deck has no line '.param {name} = ...'")
    return deck


def insert_at_marker(deck: str, marker: str, lines: list[str]) -> str:
    """Replace the comment line `* @marker` of a deck template by `lines`; a missing marker raises."""
    tag = re.compile(rf"^\*\s*@{re.escape(marker)}\s*$", re.MULTILINE)
    if not tag.search(deck):
        raise SpiceError(f"the deck has no '* @{marker}' line")
    return tag.sub(lambda _: "\n".join(lines), deck, count=1)


def read_table(path: Path, columns: tuple[str, ...]) -> dict[str, list[float]]:
    """The columns of a file that ngspice's `wrdata FILE v1 v2 ...` wrote, by the names given in the
    order of the command. wrdata writes, for each vector, its scale and its value, so a row holds
    2 x len(columns) numbers; the scale of every pair must agree. A missing, empty or garbled file,
    a short row or a value that is not finite raises SpiceError."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no such table")
    table: dict[str, list[float]] = {"scale": [], **{name: [] for name in columns}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if len(values) != 2 * len(columns):
            raise SpiceError(f"{path}:{number}: {len(values)} numbers where {2 * len(columns)} were written")
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: a value that is not finite")
        scales = values[0::2]
        if any(abs(s - scales[0]) > 1e-12 * max(1.0, abs(scales[0])) for s in scales):
            raise SpiceError(f"{path}:{number}: the columns' scales differ")
        table["scale"].append(scales[0])
        for name, value in zip(columns, values[1::2]):
            table[name].append(value)
    if not table["scale"]:
        raise SpiceError(f"{path}: an empty table")
    return table
