"""Missed stretch rows against the pending list: `make check-pending`, after every `signoff run`.

A stretch row of the specification gates nothing in signoff, which only prints it in a note of its
spec check ("stretch row NAME, missed: ..."). A figure not met still stands on `signoff/pending`, as its
own row `conloop:stretch:<config>:<row>` whose reason gives the figure, the limit and the run that made
it, for example

    conloop:stretch:tlquad_sky130:area   11747 um2 (at most 10000) at the bounding box of tlquad; signoff run signoff/tlquad_sky130.toml, 2026-12-20

This check reads `build/signoff/<config>/report.json` of each configuration named, and the stretch rows
of the specification that the configuration includes, and fails when
- a report is missing, unreadable, or lacks the spec check or a note for one of its stretch rows;
- a stretch row is missed (or not measured, or measured only on the schematic) and has no pending row;
- a pending `conloop:stretch:` row names a row that is met, a row that is not a stretch row of that
  configuration, a configuration with no report here, or a wildcard in place of a row;
- a pending row's reason does not start with the report's figure (to the digits it gives), or lacks the
  limit as signoff writes it or the `signoff run` that made it.
It judges nothing itself: met or missed is signoff's word, read from its note.
"""

from __future__ import annotations

import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError

PREFIX = "conloop:stretch:"
NOTE = re.compile(r"^stretch row (?P<row>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                  r"(?P<schematic> on the schematic)?: (?P<text>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(?P<value>{NUMBER})(?: \S+)? \((?P<limits>[^)]*)\) at ")


class PendingError(ConloopError):
    """The pending list does not match the stretch rows that a sign-off run missed or met."""


@dataclass(frozen=True)
class Stretch:
    """One stretch row as a report's note gives it."""

    config: str
    row: str
    status: str          # met, missed, measured, not measured; '... on the schematic' where signoff says so
    text: str            # signoff's words after the status

    @property
    def key(self) -> str:
        return f"{PREFIX}{self.config}:{self.row}"

    @property
    def open(self) -> bool:
        """True when the row is not met after extraction: it must stand on the pending list."""
        return self.status not in ("met", "measured")


def stretch_rows(root: Path, config: str) -> list[str]:
    """The names of the stretch rows of signoff/<config>.toml and the specification it includes."""
    config = Path(root) / "signoff" / f"{config}.toml"
    try:
        conf = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise PendingError(f"{config}: can't read the configuration: {err}") from None
    includes = conf.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = list(conf.get("spec", []))
    for name in includes:
        try:
            rows += tomllib.loads((root / name).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise PendingError(f"{config}: can't read its specification {name}: {err}") from None
    return [spec["name"] for spec in rows if spec.get("stretch")]


def read_report(report: Path, config: str) -> dict[str, Stretch]:
    """{row: Stretch} from the notes of a report's spec check; a missing or garbled report raises."""
    report = Path(report)
    if not report.is_file():
        raise PendingError(f"{report}: no report; run `signoff run signoff/{config}.toml` first")
    try:
        data = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise PendingError(f"{report}: unreadable report: {err}") from None
    spec = data.get("checks", {}).get("spec") if isinstance(data, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("notes"), list):
        raise PendingError(f"{report}: the report has no spec check with notes")
    found: dict[str, Stretch] = {}
    for note in spec["notes"]:
        if not isinstance(note, str) or not note.startswith("stretch row "):
            continue
        m = NOTE.match(note)
        if not m:
            raise PendingError(f"{report}: can't read the note {note!r}")
        found[m["row"]] = Stretch(config, m["row"], m["status"] + (m["schematic"] or ""), m["text"])
    return found


def read_pending(text: str) -> dict[str, str]:
    """{key: reason} of the pending list's `conloop:stretch:` rows ('#' starts a comment line)."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PREFIX):
            if key in rows:
                raise PendingError(f"{key}: listed twice")
            rows[key] = reason.strip()
    return rows


def digits_tolerance(number: str) -> float:
    """Half a unit of the last digit that a written number gives (for 11747: 0.5; for -4.89: 0.005)."""
    mantissa, _, exponent = number.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (-decimals + (int(exponent) if exponent else 0))


def check_reason(stretch: Stretch, reason: str) -> list[str]:
    """What a pending row's reason lacks: the report's figure, its limit, the run."""
    faults = []
    run = f"signoff run signoff/{stretch.config}.toml"
    if run not in reason:
        faults.append(f"{stretch.key}: the reason does not name the run ({run!r})")
    if stretch.status.startswith("not measured"):
        if "not measured" not in reason:
            faults.append(f"{stretch.key}: signoff did not measure it, and the reason does not say so")
        return faults
    measured, written = FIGURE.match(stretch.text), re.match(rf"^({NUMBER})\b", reason)
    if not measured:
        return faults + [f"{stretch.key}: can't read the figure in signoff's note {stretch.text!r}"]
    if not written:
        return faults + [f"{stretch.key}: the reason does not start with the figure {measured['value']}"]
    if abs(float(written[1]) - float(measured["value"])) > digits_tolerance(written[1]):
        faults.append(f"{stretch.key}: the reason gives {written[1]}, the report {measured['value']}")
    if f"({measured['limits']})" not in reason:
        faults.append(f"{stretch.key}: the reason lacks the limit '({measured['limits']})'")
    return faults


def check(root: Path, configs: list[str]) -> list[str]:
    """Every fault of the project's pending list against the reports of the configurations, from the
    project's root; empty when it holds."""
    pending_file = Path(root) / "signoff/pending"
    if not pending_file.is_file():
        raise PendingError(f"{pending_file}: no pending list")
    pending = read_pending(pending_file.read_text())
    faults = []
    if not configs:
        raise PendingError("no configuration to check")
    seen: dict[str, Stretch] = {}
    for config in configs:
        notes = read_report(Path(root) / "build/signoff" / config / "report.json", config)
        for row in stretch_rows(root, config):
            if row not in notes:
                faults.append(f"{config}: the report's spec check has no note on stretch row {row}")
                continue
            seen[notes[row].key] = notes[row]
    for key, stretch in seen.items():
        if stretch.open and key not in pending:
            faults.append(f"{key}: stretch row {stretch.status} ({stretch.text.split(';')[0]}), "
                          f"and not on the pending list")
        elif not stretch.open and key in pending:
            faults.append(f"{key}: the row is {stretch.status} now; drop it from the pending list")
        elif stretch.open:
            faults += check_reason(stretch, pending[key])
    for key in pending:
        config, _, row = key.removeprefix(PREFIX).partition(":")
        if "*" in key:
            faults.append(f"{key}: a missed stretch row stands by its own name, not a wildcard")
        elif config not in configs:
            faults.append(f"{key}: no report of {config} was checked here")
        elif key not in seen:
            faults.append(f"{key}: {row} is not a stretch row of {config}")
    return faults


def main(argv: list[str] | None = None) -> int:
    """`python -m conloop.pending CONFIG...` from the project's root."""
    configs = list(sys.argv[1:] if argv is None else argv)
    try:
        faults = check(Path.cwd(), configs)
    except ConloopError as err:
        print(f"check-pending: {err}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"check-pending: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"check-pending: the pending list holds every missed stretch row of {', '.join(configs)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
