"""Reading the project's input files with one clear refusal, and whole-or-nothing writes of generated files
(designs, predictions, loop files, netlists, kit files).

`read_text` and `read_toml` turn a missing, unreadable or garbled file into one ConloopError that names the
file and what it is ("no such design file").

A command that makes several files renders every text first, then hands them all to `write_all`, which
writes each to a temporary file beside its target (same folder, so the move is a rename on one file
system) and moves them into place only when every temporary was written. A refused input, a failed
rendering or a failed write therefore leaves every target as it was, byte for byte, and no temporary
behind. Each move is atomic (os.replace); the set of moves is not one operation, so only a crash between
two renames (not a refusal, which comes before them) could leave some targets new and some old.
"""

from __future__ import annotations

import itertools
import os
import tomllib
from pathlib import Path
from typing import Iterable, Mapping

from . import ConloopError

_COUNT = itertools.count()


def read_text(path: str | Path, what: str) -> str:
    """The text of an input file (UTF-8); a missing or unreadable one is a ConloopError naming `what`."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ConloopError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as err:
        raise ConloopError(f"{path}: cannot read the {what}: {err}") from None


def read_toml(path: str | Path, what: str) -> dict:
    """An input TOML file as a dict (read_text); garbled TOML is a ConloopError naming `what` too."""
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as err:
        raise ConloopError(f"{path}: cannot read the {what}: {err}") from None


def _temporary(path: Path) -> Path:
    """A name beside `path` that no other writer (process or thread) picks."""
    return path.with_name(f".{path.name}.{os.getpid()}.{next(_COUNT)}.tmp")


def write_all(texts: Mapping[str | Path, str] | Iterable[tuple[str | Path, str]]) -> list[Path]:
    """Write every (path, text) pair, all or none (module docstring); the paths written, in order.

    Texts are written as UTF-8 with the newlines they hold. A path given twice is refused before
    anything is written; a failed write removes every temporary and any folder made for it, and is a
    ConloopError naming the path."""
    pairs = [(Path(p), t) for p, t in (texts.items() if isinstance(texts, Mapping) else texts)]
    seen: set[Path] = set()
    for path, text in pairs:
        if not isinstance(text, str):
            raise ConloopError(f"{path}: nothing to write (got {type(text).__name__})")
        key = Path(os.path.abspath(path))
        if key in seen:
            raise ConloopError(f"{path}: given twice in one write")
        seen.add(key)
    made_dirs: list[Path] = []
    temps: list[tuple[Path, Path]] = []
    current = None
    try:
        for path, text in pairs:
            current = path
            missing = [d for d in (path.parent, *path.parent.parents) if not d.exists()]
            for folder in reversed(missing):
                folder.mkdir()
                made_dirs.append(folder)
            tmp = _temporary(path)
            # O_EXCL: a name already there is another writer's; 0o666 less the umask, as open() gives
            fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            temps.append((tmp, path))
            with os.fdopen(fd, "wb") as out:
                out.write(text.encode("utf-8"))
    except BaseException as err:
        for tmp, _ in temps:
            tmp.unlink(missing_ok=True)
        for folder in reversed(made_dirs):
            try:
                folder.rmdir()
            except OSError:
                pass
        if isinstance(err, OSError):
            raise ConloopError(f"{current}: cannot write: {err}; nothing was written") from None
        raise
    for tmp, path in temps:
        os.replace(tmp, path)
    return [path for _, path in temps]
