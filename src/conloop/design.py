"""Design records: a loop cell's unit device, unit counts and array shape, read from TOML.

A translinear loop is built from identical unit devices in counts proportional to the devices'
quiescent currents, so that every unit runs at one current density and shares one slope factor and
specific current (the thesis, section 2.2 on the translinear principle with matched devices; the
architecture, sections 3 and 5). The loop's area ratio lambda = (A1 A3)/(A2 A4) is then a ratio of
integers.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import ConloopError

DEVICE_NAMES = ("M1", "M2", "M3", "M4")


@dataclass(frozen=True)
class QuadDesign:
    """The loop quad: four devices M1..M4, each `counts[i]` units of W x L."""

    w_um: float
    l_um: float
    counts: tuple[int, int, int, int]
    rows: int
    dummies_per_row_end: int
    device: str = "nmos"

    @property
    def lam(self) -> Fraction:
        """Drawn area ratio (A1 A3)/(A2 A4), exact."""
        a1, a2, a3, a4 = self.counts
        return Fraction(a1 * a3, a2 * a4)

    @property
    def units(self) -> int:
        return sum(self.counts)

    @property
    def unit_area_um2(self) -> float:
        return self.w_um * self.l_um


def _positive(value, what: str, path: Path, kind=float):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConloopError(f"{path}: {what} must be a number, got {value!r}")
    if kind is int and int(value) != value:
        raise ConloopError(f"{path}: {what} must be a whole number, got {value!r}")
    if value <= 0:
        raise ConloopError(f"{path}: {what} must be positive, got {value!r}")
    return kind(value)


def load_quad(path: str | Path, kit: str) -> QuadDesign:
    """Read one kit's quad from a design file (the sizer's: [layout], and [<kit>] with its unit device and
    [<kit>.counts]); any missing or garbled entry raises ConloopError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConloopError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as err:
        raise ConloopError(f"{path}: not TOML: {err}") from None
    if kit not in data:
        raise ConloopError(f"{path}: no [{kit}] section: size the loop for {kit} "
                           f"(conloop size LOOP --kit {kit})")
    try:
        unit, layout = data[kit], data["layout"]
        counts = unit["counts"]
        w = _positive(unit["w_um"], f"{kit}.w_um", path)
        l = _positive(unit["l_um"], f"{kit}.l_um", path)
        n = tuple(_positive(counts[name], f"{kit}.counts.{name}", path, int) for name in DEVICE_NAMES)
        rows = _positive(layout["rows"], "layout.rows", path, int)
        dummies = layout["dummies_per_row_end"]
        device = unit.get("device", "nmos")
    except KeyError as err:
        raise ConloopError(f"{path}: missing entry {err}") from None
    except TypeError as err:
        raise ConloopError(f"{path}: garbled entry: {err}") from None
    if extra := set(counts) - set(DEVICE_NAMES):
        raise ConloopError(f"{path}: unknown devices in [{kit}.counts]: {sorted(extra)}")
    dummies = int(_positive(dummies + 1, "layout.dummies_per_row_end + 1", path, int)) - 1
    if device not in ("nmos", "pmos"):
        raise ConloopError(f"{path}: {kit}.device must be nmos or pmos, got {device!r}")
    return QuadDesign(w, l, n, rows, dummies, device)
