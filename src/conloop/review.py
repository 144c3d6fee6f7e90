"""Runs that answer findings of the design review (architecture, section 3; doc/review.md).

R2, drain-induced shift: a weak-inversion mirror copies high when its output drain sits above its
diode, because the threshold falls with drain voltage; every copy on the dc path therefore matches
drain voltages, and the loop bench holds all four drains at one voltage.
R3, `m` and `mult`: on SKY130 each instance draws one mismatch sample, scaled by 1/sqrt(mult); `m`
only multiplies the current. Four units written `m = 4 mult = 4` must scatter like four separate
units (relative sigma halved against one unit, Pelgrom: sigma ~ 1/sqrt(W L mult)), while `m = 4`
alone keeps one unit's sigma.
R3 on SG13G2: the kit's mismatch section draws delvto and factuo with sigma ~ 1/sqrt(m W L)
(sg13g2_moslv_mod_mismatch.lib), so one instance written m = 4 (the kit map writes `ng = 1 m = 4`)
must scatter like four separate units; one unit's sigma, twice as large, is what an m = 4 instance
would keep if the model did not scale its draw with m, and shows that the check can fail.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import ConloopError
from .kits import Kit
from .spice import Job, insert_at_marker, run, run_many, set_params

R3_RATIO_BOUNDS = (0.7, 1.4)   # sigma(m = 4 mult = 4) / sigma(four units), design review R3


def deck(name: str) -> str:
    """A deck template shipped with conloop (src/conloop/decks/NAME.sp)."""
    try:
        return resources.files("conloop.decks").joinpath(f"{name}.sp").read_text()
    except FileNotFoundError:
        raise ConloopError(f"no deck template {name!r}") from None


def relative_sigma_pct(values: list[float]) -> float:
    """Sample standard deviation over mean, in %; needs two or more finite values and a non-zero mean."""
    if len(values) < 2:
        raise ConloopError(f"relative sigma needs at least two samples, got {len(values)}")
    if not all(math.isfinite(v) for v in values):
        raise ConloopError("relative sigma of a sample set with a value that is not finite")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ConloopError("relative sigma of samples with a zero mean")
    var = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return 100.0 * math.sqrt(var) / abs(mean)


def ratio_within(num: float, den: float, bounds: tuple[float, float] = R3_RATIO_BOUNDS) -> bool:
    """True when num/den lies within bounds (inclusive); a non-positive denominator raises."""
    if not (den > 0 and num >= 0):
        raise ConloopError(f"sigma ratio of {num} over {den}: both must be positive")
    lo, hi = bounds
    return lo <= num / den <= hi


@dataclass(frozen=True)
class MultResult:
    """Relative sigma (%) of the three four-unit nfets over the seeds, and the ratios R3 judges."""

    seeds: int
    sigma_mult_pct: float     # m = 4 mult = 4
    sigma_units_pct: float    # four separate units
    sigma_m_only_pct: float   # m = 4 alone

    @property
    def ratio_mult(self) -> float:
        return self.sigma_mult_pct / self.sigma_units_pct

    @property
    def ratio_m_only(self) -> float:
        return self.sigma_m_only_pct / self.sigma_units_pct


def mult_mismatch(kit: Kit, folder: Path, seeds: int = 40, workers: int | None = None) -> MultResult:
    """R3: seeds 1..N of the mult_mismatch deck at tt with mismatch on."""
    if kit.name != "sky130":
        raise ConloopError(f"the mult_mismatch deck is written for sky130, not {kit.name}")
    if seeds < 2:
        raise ConloopError("R3 needs at least two seeds")
    text = insert_at_marker(deck("mult_mismatch"), "models", kit.model_lines("tt", mismatch=True))
    names = ("ia_na", "ib_na", "ic_na")
    jobs = [Job(text, names, Path(folder) / f"seed{s}", seed=s, init=tuple(kit.init_lines()))
            for s in range(1, seeds + 1)]
    results = run_many(jobs, workers)
    sig = [relative_sigma_pct([r[n] for r in results]) for n in names]
    return MultResult(seeds, *sig)


@dataclass(frozen=True)
class MScalingResult:
    """Relative sigma (%) over the seeds of one m = 4 instance, four separate units and one unit."""

    kit: str
    seeds: int
    sigma_m4_pct: float        # one instance written m = 4 by the kit map
    sigma_units_pct: float     # four separate one-unit instances
    sigma_one_unit_pct: float  # one unit: an m = 4 instance whose draw did not scale with m
    mean_m4_na: float          # mean currents: m = 4 must carry four units' current
    mean_units_na: float
    mean_one_unit_na: float

    @property
    def ratio_m4(self) -> float:
        return self.sigma_m4_pct / self.sigma_units_pct

    @property
    def ratio_one_unit(self) -> float:
        return self.sigma_one_unit_pct / self.sigma_units_pct


# weak-inversion gate and drain voltages of the m_scaling deck's 16 x 20 um nmos unit, per kit
M_SCALING_BIAS = {"sky130": (0.35, 0.9), "sg13g2": (0.06, 0.6)}


def m_scaling(kit: Kit, folder: Path, seeds: int = 40, workers: int | None = None) -> MScalingResult:
    """R3 on any kit: seeds 1..N of the m_scaling deck at tt with mismatch on, its device lines written
    by the kit map (Kit.instance), so that `m` is written as the generator writes it."""
    if kit.name not in M_SCALING_BIAS:
        raise ConloopError(f"no m_scaling bias for {kit.name}")
    if seeds < 2:
        raise ConloopError("R3 needs at least two seeds")
    vgs, vds = M_SCALING_BIAS[kit.name]
    w, l = "{unit_w}", "{unit_l}"
    lines = [kit.instance("a", kit.nmos, "da", "g", "0", "0", w, l, m=4)]
    lines += [kit.instance(f"b{k}", kit.nmos, "db", "g", "0", "0", w, l) for k in range(1, 5)]
    lines += [kit.instance("c", kit.nmos, "dc", "g", "0", "0", w, l)]
    text = insert_at_marker(deck("m_scaling"), "models", kit.model_lines("tt", mismatch=True) + [".temp 27"])
    text = set_params(insert_at_marker(text, "devices", lines), vgs=vgs, vds=vds)
    names = ("ia_na", "ib_na", "ic_na")
    jobs = [Job(text, names, Path(folder) / f"seed{s}", seed=s, init=tuple(kit.init_lines()))
            for s in range(1, seeds + 1)]
    results = run_many(jobs, workers)
    sig = [relative_sigma_pct([r[n] for r in results]) for n in names]
    mean = [sum(r[n] for r in results) / len(results) for n in names]
    return MScalingResult(kit.name, seeds, *sig, *mean)


def mirror_drain(kit: Kit, folder: Path, vout: float | None = None) -> dict[str, float]:
    """R2: copy error of the two W = L mirrors, output drain at vout (default the deck's 0.9 V)."""
    if kit.name != "sky130":
        raise ConloopError(f"the mirror_drain deck is written for sky130, not {kit.name}")
    text = insert_at_marker(deck("mirror_drain"), "models", kit.model_lines("tt"))
    if vout is not None:
        text = set_params(text, vout=vout)
    return run(Job(text, ("copy_short_pct", "copy_long_pct", "vdiode_short_v"), Path(folder),
                   init=tuple(kit.init_lines())))
