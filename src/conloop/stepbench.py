"""The loglpf's step, power-up and supply benches at the SKY130 corners, their second way, and their picture.

Each servo of the filter is a feedback loop at nA: its step response is shown, not assumed (architecture,
section 4.1). A servo is a flipped voltage follower: the bias device's drain (da, db, dc) drives the gate
of a sink that holds its pair's common source (sa, sb, sc), with a 2 pF MIM on the drain as the dominant
pole; the rail vl is a follower of the same kind. Their loop gain is set by transconductances of
I / (n U_T) at I of a few nA, so their speed and damping move with the bias and the corner, and a step
of the input or of the bias is where a slow or ringing servo shows.

The filter itself is a second-order Butterworth low-pass in the log domain, externally linear for any
input above -Iq: its step response overshoots exp(-pi zeta / sqrt(1 - zeta^2)) = exp(-pi) = 4.3 %
(zeta = 1 / sqrt 2) and settles in a few 1 / (zeta w_c). More overshoot means peaking in its ac response
(the ac bench's peak_db), from poles the loops add. A step of ibias moves the cutoff with it, and the
output's replica of Iq (Nq, on the ibias node) steps at once while the states follow at the filter's
pace: the output dips until they catch up. At power-up the block must reach its one true state; it once
latched there (a low-voltage cascode's capacity), so the power-up run fails on a false state.

The rail V_L is a follower of the same kind, and the supply reaches the loops' sources through it: a
ripple on vdd moves V_L by the rail's closed-loop transfer, which peaks at its resonance when its phase
margin is low, and every loop device on V_L turns that into output current (I / (n U_T) per volt). Above
the resonance a capacitance from vdd to the output port (the output pmos's drain to its n-well) adds a
coupling that rises at 20 dB/decade. The supply bench shows both as |i(iout)| per 10 mV of ripple.

benches/loglpf_step.sp runs both steps from the operating point, benches/loglpf_powerup.sp the ramp of
the supply and the bias from 0 V, benches/loglpf_supply.sp an ac sweep with the ripple on the supply;
each prints its figures as `name = value` and writes its waveforms (wrdata). This module runs the three
at the five corners in parallel (one run folder a run: build/step/<corner>/step, .../powerup and
.../supply), recomputes the settling times, crossings and tail swings, and the supply's coupling figures,
from the waveforms (a second way of the decks' own figures: the runs are refused when the two disagree),
prints each corner's figures and draws doc/img/loglpf_step.png. The decks are composed as sign-off
composes them: the cell, then the includes of signoff/loglpf_sky130.toml, or a cell and includes named
by --cells (another design, such as the one before a change).
matplotlib is the project's optional `plot` dependency (pip install '.[plot]').
"""

from __future__ import annotations

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ConloopError
from .bench import compose
from .kits import Corner, get_kit
from .spice import Job, read_table, run_many

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130"
CELL = "loglpf"
STEP_DECK = Path("benches/loglpf_step.sp")
POWERUP_DECK = Path("benches/loglpf_powerup.sp")
SUPPLY_DECK = Path("benches/loglpf_supply.sp")
SIGNOFF = Path("signoff/loglpf_sky130.toml")
RUNS = Path("build/step")
PICTURE = Path("doc/img/loglpf_step.png")
T0_K = 273.15
T_REF_K = 300.15     # the prediction's 27 C: ibias(T) = ibias_1k_na T / 300.15 K

STEP_FIGURES = (
    "settle_iin_us", "overshoot_iin_pct",
    "excursion_sa_iin_mv", "excursion_sb_iin_mv", "excursion_sc_iin_mv", "excursion_vl_iin_mv",
    "servo_settle_us", "ring_crossings_iin",
    "settle_bias_us", "out_excursion_bias_pct",
    "excursion_sa_bias_mv", "excursion_sb_bias_mv", "excursion_sc_bias_mv", "excursion_vl_bias_mv",
    "servo_settle_bias_us", "ring_crossings_bias",
    "tail_pp_mv", "idd_err_pct")
POWERUP_FIGURES = ("startup_us", "startup_offset_pct", "startup_xy_mv", "startup_tail_pp_mv",
                   "startup_idd_err_pct")
SUPPLY_FIGURES = ("coupling_100k_pct", "coupling_280k_pct", "coupling_peak_pct", "coupling_peak_hz",
                  "coupling_res_pct", "coupling_res_hz", "idd_err_pct")
# the supply deck's idd_err_pct is reported under this name, beside the step deck's own idd_err_pct
SUPPLY_RENAMED = {"idd_err_pct": "supply_idd_err_pct"}
SUPPLY_ROWS = tuple(SUPPLY_RENAMED.get(n, n) for n in SUPPLY_FIGURES)
FIGURES = (*STEP_FIGURES, *POWERUP_FIGURES, *SUPPLY_ROWS)
# the columns of each deck's wrdata file, in the order of its command
STEP_COLUMNS = ("iout", "sa", "sb", "sc", "vl", "x", "y")
POWERUP_COLUMNS = ("vdd", "iout", "sa", "sb", "sc", "vl", "x", "y")
SUPPLY_COLUMNS = ("iout_mag",)
SERVOS = ("sa", "sb", "sc", "vl")
# the decks print six significant digits: the second way agrees within that, or within AGREE_ABS
AGREE_REL = 2e-5
AGREE_ABS = {"us": 1e-3, "mv": 1e-7, "pct": 1e-5, "hz": 1e-6}

SPICE_SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# --- the measurements of the second way ---

def _window(t: np.ndarray, start: float, end: float, edge_tol: float = 0.0) -> tuple[int, int]:
    """The first and last sample index of start - edge_tol <= t <= end + edge_tol (the time point that
    ngspice puts at a breakpoint may land a rounding error either side of it); time must rise strictly."""
    if t.ndim != 1 or t.size < 2:
        raise ConloopError("a waveform needs at least two samples")
    if not np.all(np.diff(t) > 0):
        raise ConloopError("the time samples are not in rising order")
    inside = np.flatnonzero((t >= start - edge_tol) & (t <= end + edge_tol))
    if inside.size < 2:
        raise ConloopError(f"fewer than two samples between {start:g} and {end:g} s")
    return int(inside[0]), int(inside[-1])


def _arrays(t, y) -> tuple[np.ndarray, np.ndarray]:
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.shape != y.shape:
        raise ConloopError(f"{t.size} time samples against {y.size} values")
    return t, y


def settling_time(t, y, start: float, end: float, band: float, edge_tol: float = 0.0) -> float:
    """The time after `start` at which y last leaves the band of +-`band` about its final value (its value
    at the last sample up to `end`), s: 0 when it never leaves it. The crossing is interpolated linearly
    between the last sample outside the band and the next one, as the decks do."""
    t, y = _arrays(t, y)
    if not band > 0:
        raise ConloopError(f"a settling band must be positive, not {band!r}")
    first, last = _window(t, start, end, edge_tol)
    err = np.abs(y[first:last + 1] - y[last]) - band
    outside = np.flatnonzero(err > 0)
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])     # never the window's last sample: there err = -band
    tk, tk1 = t[first + k], t[first + k + 1]
    return float(tk + (tk1 - tk) * err[k] / (err[k] - err[k + 1]) - start)


def crossings(t, y, start: float, end: float, hysteresis: float, edge_tol: float = 0.0) -> int:
    """How often y crosses its final value (its value at the last sample up to `end`) from `start` on,
    with a hysteresis: a crossing counts when y - final goes from below -hysteresis to above +hysteresis
    or back, so that the solver's noise about the final value counts nothing."""
    t, y = _arrays(t, y)
    if not hysteresis > 0:
        raise ConloopError(f"a hysteresis must be positive, not {hysteresis!r}")
    first, last = _window(t, start, end, edge_tol)
    dev = y[first:last + 1] - y[last]
    side = np.where(dev > hysteresis, 1, np.where(dev < -hysteresis, -1, 0))
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))


def peak_to_peak(t, y, start: float, end: float, edge_tol: float = 0.0) -> float:
    """max - min of y over start <= t <= end."""
    t, y = _arrays(t, y)
    first, last = _window(t, start, end, edge_tol)
    return float(np.ptp(y[first:last + 1]))


def _spectrum(f, y) -> tuple[np.ndarray, np.ndarray]:
    """A sweep's frequencies (rising strictly) and values, as arrays."""
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=float)
    if f.ndim != 1 or f.size < 3:
        raise ConloopError("a sweep needs at least three points")
    if f.shape != y.shape:
        raise ConloopError(f"{f.size} frequencies against {y.size} values")
    if not np.all(np.diff(f) > 0):
        raise ConloopError("the frequencies are not in rising order")
    return f, y


def value_at(f, y, f0: float) -> float:
    """y at f0, interpolated linearly in frequency between the sweep's points (as ngspice's
    `meas ac ... find ... at=` does); f0 outside the sweep is refused."""
    f, y = _spectrum(f, y)
    if not f[0] <= f0 <= f[-1]:
        raise ConloopError(f"{f0:g} Hz lies outside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(f0, f, y))


def greatest(f, y) -> tuple[float, float]:
    """The greatest value of a sweep and the frequency of its first point that holds it."""
    f, y = _spectrum(f, y)
    k = int(np.argmax(y))
    return float(y[k]), float(f[k])


def greatest_local_max(f, y) -> tuple[float, float]:
    """The greatest local maximum inside a sweep (a point above the one before it and not under the one
    after it: a resonance, where the sweep's greatest value may lie at its end) and the frequency of its
    first point; (0, 0) when there is none. The values must not be negative (a magnitude)."""
    f, y = _spectrum(f, y)
    if np.any(y < 0):
        raise ConloopError("a local maximum of a magnitude: the values must not be negative")
    inner = y[1:-1]
    is_max = (inner > y[:-2]) & (inner >= y[2:])
    if not np.any(is_max):
        return 0.0, 0.0
    best = np.max(inner[is_max])
    k = int(np.flatnonzero(is_max & (inner == best))[0]) + 1
    return float(y[k]), float(f[k])


# --- the decks and their parameters ---

def spice_params(text: str) -> dict[str, float]:
    """The `.param name = value` lines of a deck or an include whose value is a plain number (with a SPICE
    suffix: meg, k, m, u, n, p, f); lower-case names, as ngspice reads them."""
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?", value.lower())
        if m:
            found[name.lower()] = float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)
    return found


def bench_cells(root: Path = ROOT) -> list[Path]:
    """The cell and the includes the loglpf benches are composed with, as sign-off composes them: the
    schematic of signoff/loglpf_sky130.toml's [library], then its [spice] includes (the prediction's bias,
    the generator's supply budget)."""
    path = root / SIGNOFF
    if not path.is_file():
        raise ConloopError(f"{path}: no sign-off configuration")
    config = tomllib.loads(path.read_text())
    try:
        schematic = config["library"]["schematic"].format(cell=CELL)
        includes = list(config["spice"]["include"])
    except (KeyError, TypeError) as err:
        raise ConloopError(f"{path}: no [library] schematic or [spice] include ({err})") from None
    cells = [root / schematic, *(root / name for name in includes)]
    for cell in cells:
        if not cell.is_file():
            raise ConloopError(f"{cell}: named by {path} but not there")
    return cells


def given_cells(paths: list[Path | str]) -> list[Path]:
    """A cell netlist and its includes named by hand (--cells), in the order sign-off would put them: the
    cell first, then the prediction's bias and the benches' include of that same design."""
    if not paths:
        raise ConloopError("--cells needs the cell netlist and its includes")
    cells = [Path(p).resolve() for p in paths]
    for cell in cells:
        if not cell.is_file():
            raise ConloopError(f"{cell}: no such cell netlist or include")
    return cells


@dataclass(frozen=True)
class CornerRun:
    """One corner's three jobs."""

    corner: Corner
    step: Job
    powerup: Job
    supply: Job


def corner_runs(root: Path = ROOT, corners: list[str] | None = None, runs: Path | None = None,
                cells: list[Path] | None = None) -> list[CornerRun]:
    """The three benches at each corner asked (every corner of the kit by default), each in its own folder
    under `runs` (build/step by default): <corner>/step, <corner>/powerup and <corner>/supply. `cells`
    (the cell, then its includes) replaces sign-off's cell and includes."""
    kit = get_kit(KIT)
    known = {c.name: c for c in kit.corners}
    names = corners or list(known)
    unknown = [n for n in names if n not in known]
    if unknown:
        raise ConloopError(f"unknown corner {', '.join(unknown)}: {KIT} has {', '.join(known)}")
    cells = bench_cells(root) if cells is None else given_cells(cells)
    step_text = (root / STEP_DECK).read_text()
    powerup_text = (root / POWERUP_DECK).read_text()
    supply_text = (root / SUPPLY_DECK).read_text()
    base = runs if runs is not None else root / RUNS
    init = tuple(kit.init_lines())
    out = []
    for name in names:
        corner = known[name]
        out.append(CornerRun(
            corner,
            Job(compose(step_text, kit, cells, corner), STEP_FIGURES, base / name / "step", init=init),
            Job(compose(powerup_text, kit, cells, corner), POWERUP_FIGURES, base / name / "powerup", init=init),
            Job(compose(supply_text, kit, cells, corner), SUPPLY_FIGURES, base / name / "supply", init=init)))
    return out


# --- the second way ---

def recompute(step_table: dict, powerup_table: dict, step_params: dict, powerup_params: dict,
              iq_a: float) -> dict[str, float]:
    """The decks' settling times, overshoot, crossings and tail swings, recomputed from their waveforms
    with the same windows and bands. `iq_a` is Iq at the 1 kHz bias and the corner's temperature, A."""
    p = step_params
    t = np.array(step_table["scale"])
    out = np.array(step_table["iout"])
    # each step's window (its edge to the next event) and the names of its figures
    windows = {"iin": (p["t_iin"], p["t_bias"], "settle_iin_us", "servo_settle_us"),
               "bias": (p["t_bias"], p["t_end"], "settle_bias_us", "servo_settle_bias_us")}
    band_v = p["settle_band_mv"] * 1e-3
    eps = p["t_eps"]
    a, b = p["t_iin"], p["t_bias"]
    first, last = _window(t, a, b, eps)
    out_step = out[last] - out[first]
    out_band = p["settle_pct"] / 100 * abs(out_step)
    up = 1.0 if out_step > 0 else -1.0
    fig = {"overshoot_iin_pct": 100 * max(0.0, float(np.max((out[first:last + 1] - out[last]) * up))) / abs(out_step)}
    tail_pp = 0.0
    for name, (a, b, settle, servo_settle) in windows.items():
        # the bias step's output band is the input step's: the output returns to the input it carries
        fig[settle] = settling_time(t, out, a, b, out_band, eps) * 1e6
        fig[servo_settle] = max(settling_time(t, step_table[n], a, b, band_v, eps) for n in SERVOS) * 1e6
        fig[f"ring_crossings_{name}"] = crossings(t, step_table["vl"], a + p["ring_skip"], b,
                                                  p["ring_hyst_mv"] * 1e-3, eps)
        tail_start = b - p["tail_frac"] * (b - a)
        tail_pp = max(tail_pp, *(peak_to_peak(t, step_table[n], tail_start, b, eps) * 1e3 for n in SERVOS))
    fig["tail_pp_mv"] = tail_pp

    q = powerup_params
    t = np.array(powerup_table["scale"])
    end = q["t_end"]
    eps = q["t_eps"]
    fig["startup_us"] = settling_time(t, powerup_table["iout"], 0.0, end, q["startup_band_pct"] / 100 * iq_a,
                                      eps) * 1e6
    tail_start = (1 - q["tail_frac"]) * end
    fig["startup_tail_pp_mv"] = max(peak_to_peak(t, powerup_table[n], tail_start, end, eps) * 1e3 for n in SERVOS)
    return fig


def recompute_supply(supply_table: dict, supply_params: dict, iq_a: float) -> dict[str, float]:
    """The supply deck's coupling figures recomputed from its sweep of |i(vo)| with Iq given here (`iq_a`,
    A, at the 1 kHz bias and the corner's temperature): 100 |i(vo)| / Iq, scaled from the deck's ripple
    to ripple_ref, at f_under and f_old_res, its greatest point and its greatest local maximum."""
    p = supply_params
    if not iq_a > 0:
        raise ConloopError(f"Iq must be positive, not {iq_a!r}")
    f = np.asarray(supply_table["scale"], dtype=float)
    coupling = 100 * np.asarray(supply_table["iout_mag"], dtype=float) / iq_a * p["ripple_ref"] / p["ripple"]
    peak, peak_hz = greatest(f, coupling)
    res, res_hz = greatest_local_max(f, coupling)
    return {"coupling_100k_pct": value_at(f, coupling, p["f_under"]),
            "coupling_280k_pct": value_at(f, coupling, p["f_old_res"]),
            "coupling_peak_pct": peak, "coupling_peak_hz": peak_hz,
            "coupling_res_pct": res, "coupling_res_hz": res_hz}


def _unit(name: str) -> str:
    for unit in AGREE_ABS:
        if name.endswith("_" + unit):
            return unit
    return ""


def disagreements(printed: dict[str, float], recomputed: dict[str, float]) -> list[str]:
    """The figures whose two ways differ beyond the decks' printed digits (counts must be equal)."""
    bad = []
    for name, value in recomputed.items():
        deck = printed[name]
        unit = _unit(name)
        tol = AGREE_REL * abs(value) + AGREE_ABS[unit] if unit else 0.0
        if abs(deck - value) > tol:
            bad.append(f"{name}: the deck {deck:g}, the waveform {value:g}")
    return bad


def iq_at(cells: list[Path], corner: Corner) -> float:
    """Iq at the 1 kHz bias and the corner's temperature, A: iq_over_io ibias_1k_na T / 300.15 K."""
    params = {}
    for cell in cells:
        params.update(spice_params(Path(cell).read_text()))
    try:
        return params["iq_over_io"] * params["ibias_1k_na"] * 1e-9 * (corner.temp + T0_K) / T_REF_K
    except KeyError as err:
        raise ConloopError(f"no .param {err} in {', '.join(str(c) for c in cells)}") from None


@dataclass
class CornerResult:
    corner: Corner
    figures: dict[str, float]   # every figure, the supply deck's idd_err_pct as supply_idd_err_pct
    step: dict          # the step deck's waveforms (read_table)
    powerup: dict       # the power-up deck's
    supply: dict        # the supply deck's sweep of |i(vo)|
    iq_a: float


def run_all(root: Path = ROOT, corners: list[str] | None = None, runs: Path | None = None,
            cells: list[Path] | None = None) -> list[CornerResult]:
    """Run the three benches at the corners in parallel, check the second way, and return every corner's
    figures and waveforms. A run that fails, or whose two ways disagree, raises. `cells` as corner_runs."""
    plan = corner_runs(root, corners, runs, cells)
    jobs = [job for cr in plan for job in (cr.step, cr.powerup, cr.supply)]
    figures = run_many(jobs)
    cells = bench_cells(root) if cells is None else given_cells(cells)
    step_params = spice_params((root / STEP_DECK).read_text())
    powerup_params = spice_params((root / POWERUP_DECK).read_text())
    supply_params = spice_params((root / SUPPLY_DECK).read_text())
    results = []
    for i, cr in enumerate(plan):
        supply_printed = {SUPPLY_RENAMED.get(n, n): v for n, v in figures[3 * i + 2].items()}
        printed = {**figures[3 * i], **figures[3 * i + 1], **supply_printed}
        step = read_table(cr.step.folder / "step.txt", STEP_COLUMNS)
        powerup = read_table(cr.powerup.folder / "powerup.txt", POWERUP_COLUMNS)
        supply = read_table(cr.supply.folder / "supply.txt", SUPPLY_COLUMNS)
        iq_a = iq_at(cells, cr.corner)
        second = {**recompute(step, powerup, step_params, powerup_params, iq_a),
                  **recompute_supply(supply, supply_params, iq_a)}
        bad = disagreements(printed, second)
        if bad:
            raise ConloopError(f"{cr.corner.name}: the decks' figures and their waveforms disagree: " + "; ".join(bad))
        results.append(CornerResult(cr.corner, printed, step, powerup, supply, iq_a))
    return results


def report(results: list[CornerResult]) -> str:
    """Every figure a row, every corner a column."""
    names = list(FIGURES)
    width = max(len(n) for n in names)
    head = " " * width + "".join(f"{r.corner.name:>12}" for r in results)
    rows = [head]
    for name in names:
        rows.append(f"{name:<{width}}" + "".join(f"{r.figures[name]:>12.5g}" for r in results))
    return "\n".join(rows)


# --- the picture ---

def draw(results: list[CornerResult], root: Path = ROOT, out: Path | None = None) -> Path:
    """doc/img/loglpf_step.png: at tt, the output current and the servos' sources after each step; at
    every corner, the power-up's output current and capacitor nodes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_name = {r.corner.name: r for r in results}
    if "tt" not in by_name:
        raise ConloopError("the picture shows the steps at tt: run tt")
    tt = by_name["tt"]
    p = spice_params((root / STEP_DECK).read_text())
    q = spice_params((root / POWERUP_DECK).read_text())
    fig, axes = plt.subplots(3, 2, figsize=(11, 11))
    t = np.array(tt.step["scale"])
    steps = [("input step", p["t_iin"], p["t_bias"], "settle_iin_us", "servo_settle_us",
              f"iin 0 to {p['step_iin_over_iq']:g} Iq"),
             ("bias step", p["t_bias"], p["t_end"], "settle_bias_us", "servo_settle_bias_us",
              f"ibias x {p['bias_step']:g}")]
    for col, (what, a, b, settle, servo, how) in enumerate(steps):
        m = (t >= a - 0.05 * (b - a)) & (t <= b)
        ms = (t[m] - a) * 1e3
        ax = axes[0, col]
        ax.plot(ms, np.array(tt.step["iout"])[m] * 1e9, color="k")
        ax.axvline(tt.figures[settle] / 1e3, color="C3", ls="--",
                   label=f"settled to {p['settle_pct']:g} % at {tt.figures[settle]:.0f} us")
        ax.set_title(f"tt, {what} ({how}): output current")
        ax.set_xlabel(f"time after the step at {a * 1e3:g} ms (ms)")
        ax.set_ylabel("I(iout) (nA)")
        ax.legend(loc="best", fontsize=8)
        ax.grid(alpha=0.3)
        ax = axes[1, col]
        after = (t > a) & (t <= b)
        for n in SERVOS:
            ax.semilogx((t[after] - a) * 1e3, np.array(tt.step[n])[after] * 1e3, label=f"v({n})")
        ax.axvline(tt.figures[servo] / 1e3, color="C3", ls="--",
                   label=f"all within {p['settle_band_mv']:g} mV after {tt.figures[servo]:.0f} us")
        ax.set_title(f"tt, {what}: the servos' sources and the rail")
        ax.set_xlabel("time after the step (ms, log scale)")
        ax.set_ylabel("node voltage (mV)")
        ax.legend(loc="best", fontsize=8)
        ax.grid(alpha=0.3, which="both")
    for r in results:
        tp = np.array(r.powerup["scale"]) * 1e3
        label = f"{r.corner.name}: steady after {r.figures['startup_us'] / 1e3:.2f} ms"
        axes[2, 0].plot(tp, np.array(r.powerup["iout"]) / r.iq_a * 100, label=label)
        line, = axes[2, 1].plot(tp, np.array(r.powerup["x"]) * 1e3, label=f"{r.corner.name} v(x)")
        axes[2, 1].plot(tp, np.array(r.powerup["y"]) * 1e3, ls="--", color=line.get_color())
    ax = axes[2, 0]
    ax.set_ylim(-150, 150)
    ax.set_title(f"power-up (vdd and ibias from 0 in {q['t_ramp'] * 1e6:g} us): output current")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("I(iout) / Iq (%), clipped to +-150")
    ax.legend(loc="best", fontsize=8)
    ax.grid(alpha=0.3)
    ax = axes[2, 1]
    ax.set_title("power-up: the capacitor nodes (x solid, y dashed)")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("node voltage (mV)")
    ax.legend(loc="best", fontsize=8)
    ax.grid(alpha=0.3)
    fig.suptitle("loglpf on SKY130 at the 1 kHz bias: step responses (benches/loglpf_step.sp) "
                 "and power-up (benches/loglpf_powerup.sp)", fontsize=11)
    fig.tight_layout()
    path = out or root / PICTURE
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def main(argv: list[str] | None = None) -> int:
    import argparse
    parser = argparse.ArgumentParser(prog="python -m conloop.stepbench", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", help="comma-separated corners (default: all five)")
    parser.add_argument("--no-picture", action="store_true", help="print the figures only")
    parser.add_argument("--cells", nargs="+", metavar=("CELL", "INCLUDE"), type=Path,
                        help="the cell netlist and its includes (the prediction's bias, the benches' include) "
                             "to run instead of signoff/loglpf_sky130.toml's, e.g. a design before a change")
    parser.add_argument("--runs", type=Path, help=f"the folder of the run folders (default: {RUNS})")
    args = parser.parse_args(argv)
    try:
        cells = given_cells(args.cells) if args.cells else None
        runs = args.runs.resolve() if args.runs else None
        results = run_all(ROOT, args.corners.split(",") if args.corners else None, runs, cells)
        if cells:
            print("cells: " + " ".join(str(c) for c in cells))
        print(report(results))
        if not args.no_picture:
            print(draw(results).relative_to(ROOT))
    except ConloopError as err:
        print(f"stepbench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
