"""A translinear loop as its equation: what the sizer sizes (issue 8, deliver 1).

Physics. Devices in weak inversion follow the exponential law I = A I_s exp(V_GS / (n U_T)) (the
thesis, section 4.5.2, eq. 4.76), with A the device's area scale factor. In a loop of gate-source
voltages, Kirchhoff's voltage law sums the clockwise V_GS to the counter-clockwise ones (eq. 2.11);
with equal slopes n U_T (one current density, one device type, one temperature) and an even loop
(as many clockwise as counter-clockwise devices), U_T and I_s drop out and the loop is a product of
currents (the thesis, section 2.2.1, eqs 2.12 to 2.14):

    prod(I_cw) = lambda * prod(I_ccw),    lambda = prod(A_cw) / prod(A_ccw)

Eq. 2.13 gives this lambda; the line under eq. 2.14 writes the inverse, lambda_eq = A2 A4 / (A1 A3),
which does not follow from eq. 2.13, so the loop file's lambda is prod(A_cw) / prod(A_ccw) (the quad:
(A1 A3)/(A2 A4) = 6*1/(12*2) = 1/4, designs/tlquad.toml). A folded loop, in which each clockwise device
shares its source with a counter-clockwise one, holds equal gate-bulk voltages pairwise and so is free
of the body effect (the thesis, section 5.3, Figs 5.9 and 5.10).

A loop file (loops/<name>.toml) gives the equation as the two lists, each device's drain current as an
expression in named signals or "solve", and the constraints (each = 0) that, with the loop equation,
fix the solved currents (KCL at a tail, say). sympy solves them once, symbolically, and the branches
are lambdified; at every signal point the one positive real branch is the loop's currents. Currents
are magnitudes: a pmos loop's currents are positive too.

Mismatch. A mismatch sample multiplies device k's current at fixed V_GS by 1 + eps_k (architecture,
section 5). The loop error E = prod(I_cw) / (lambda prod(I_ccw)) then moves by
ln E = sum_k s_k eps_k to first order, s_k = d ln E / d ln I_k, taken from sympy: +1 for a clockwise
device, -1 for a counter-clockwise one (the quad: +1, -1, +1, -1).

Refusals (ConloopError, saying what and where; the loader writes nothing): a missing or garbled file
or entry, an unbalanced loop, a device in both lists or in neither, a device with no current, a current
at or below zero anywhere on the check grid of the signal ranges (ends and quiescent point included;
a dip between grid points is not seen), an unknown symbol or function, a "solve" current the equations
don't fix or fix twice, no (or more than one) positive real solution, a signal range upside down or a
quiescent value outside it, a target, IC_max or lambda at or below zero, a device type other than
nmos or pmos, a diode that is not a device of the loop.
"""

from __future__ import annotations

import io
import keyword
import math
import re
import tokenize
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable, Iterable

import numpy as np
import sympy as sp
from sympy.core.function import AppliedUndef
from sympy.parsing.sympy_parser import parse_expr, rationalize, standard_transformations

from . import ConloopError

DEVICE_TYPES = ("nmos", "pmos")
SOLVE = "solve"
# functions an expression may call; anything else is an unknown symbol or function
# (cos and sin carry a sinusoidal signal's phase: the filter's loops, conloop.synth)
FUNCTIONS = {"sqrt": sp.sqrt, "exp": sp.exp, "log": sp.log, "Abs": sp.Abs, "cos": sp.cos, "sin": sp.sin,
             "pi": sp.pi}
# what parse_expr's generated code calls: a device or signal may not take these names
_PARSER_NAMES = {"Integer": sp.Integer, "Float": sp.Float, "Rational": sp.Rational,
                 "Symbol": sp.Symbol, "Function": sp.Function}
_GLOBALS = {"__builtins__": {}, **_PARSER_NAMES, **FUNCTIONS}
_OPERATORS = {"+", "-", "*", "/", "**", "(", ")", ","}
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")         # device and signal names (sympy symbols)
_LOOP_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")  # the loop's name: designs/<name>.toml

# a branch's value is real if its imaginary part is this small against its real part
IMAG_REL_TOL = 1e-9
# the check grid at load: points a signal, the first whose grid stays within MAX_GRID_POINTS (121 and
# 41 hold the default 41-point grid of largest_currents, so what load accepted, the sizer can evaluate)
CHECK_POINTS = (121, 41, 21, 11, 5, 3, 2)
MAX_GRID_POINTS = 200_000
# a signal point may lie outside its range by this share of the range (rounding), no more
RANGE_REL_TOL = 1e-12

TOP_KEYS = {"name", "device", "lambda", "equation", "currents", "constraints", "signals",
            "temperature", "target", "diodes", "bias", "layout"}
REQUIRED_KEYS = ("name", "device", "lambda", "equation", "currents", "temperature", "target")


def pick_largest(values: Iterable[tuple[float, dict]]) -> tuple[float, dict]:
    """The (value, where) with the largest value; on a tie, the first. Empty or non-finite is refused."""
    return _pick(values, larger=True)


def pick_smallest(values: Iterable[tuple[float, dict]]) -> tuple[float, dict]:
    """The (value, where) with the smallest value; on a tie, the first. Empty or non-finite is refused."""
    return _pick(values, larger=False)


def _pick(values, larger: bool) -> tuple[float, dict]:
    best = None
    for value, where in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ConloopError(f"cannot pick the {'largest' if larger else 'smallest'} of a value "
                               f"that is not a finite number: {value!r} at {where}")
        if best is None or (value > best[0] if larger else value < best[0]):
            best = (float(value), where)
    if best is None:
        raise ConloopError(f"no values to pick the {'largest' if larger else 'smallest'} of")
    return best


def where(point: dict[str, float]) -> str:
    """A signal point as words, 'm = -0.5', for the messages."""
    if not point:
        return "the loop's one point (it has no signals)"
    return ", ".join(f"{name} = {value:g}" for name, value in point.items())


@dataclass(frozen=True)
class _Model:
    """The loop's equations, solved and lambdified (private: load_loop builds it)."""

    signal_names: tuple[str, ...]
    given: tuple[str, ...]                        # devices with a current expression
    solved: tuple[str, ...]                       # devices with "solve"
    given_fns: dict[str, Callable]                # device -> f(*signals)
    branches: tuple[Callable, ...]                # each f(*signals, *given) -> tuple over solved
    sensitivities: dict[str, float]


@dataclass(frozen=True)
class Loop:
    """A translinear loop read from its file by load_loop: the equation
    prod(I_cw) = lam * prod(I_ccw) (the thesis, section 2.2.1, eq. 2.14), each device's current over
    the signal ranges, and what the sizer sizes it to."""

    name: str
    device: str                                   # "nmos" or "pmos": the kit's core device
    about: str                                    # the file's leading comment block, one paragraph
    lam: sp.Rational | float                      # prod(A_cw) / prod(A_ccw)
    devices: tuple[str, ...]                      # clockwise then counter-clockwise, in file order
    clockwise: tuple[str, ...]
    counterclockwise: tuple[str, ...]
    diodes: tuple[str, ...]
    signals: dict[str, tuple[float, float, float]]  # name -> (min, quiescent, max)
    temp_c: tuple[float, float]                   # (min, max), C
    target_3sigma_pct: float
    ic_max: float
    vsb_v: float                                  # every device's source above its bulk, V
    layout: dict
    _model: _Model = field(repr=False, compare=False)

    def currents(self, point: dict[str, float] | None = None) -> dict[str, float]:
        """Every device's drain current (A) at a signal point, the quiescent point by default; signals
        the point leaves out stay at their quiescent values. The solved currents are the one positive
        real root of the loop equation and the constraints. A point outside the ranges is refused."""
        full = {name: q for name, (_, q, _) in self.signals.items()}
        for name, value in (point or {}).items():
            if name not in self.signals:
                raise ConloopError(f"loop {self.name}: unknown signal {name!r} (it has "
                                   f"{', '.join(self.signals) or 'no signals'})")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ConloopError(f"loop {self.name}: signal {name} = {value!r} is not a finite number")
            lo, _, hi = self.signals[name]
            slack = RANGE_REL_TOL * max(hi - lo, abs(lo), abs(hi), 1.0)
            if not lo - slack <= value <= hi + slack:
                raise ConloopError(f"loop {self.name}: signal {name} = {value:g} is outside its range "
                                   f"{lo:g} to {hi:g}")
            full[name] = float(value)
        columns = {name: np.array([value]) for name, value in full.items()}
        values = _solve_columns(self._model, columns, f"loop {self.name}")
        return {dev: float(values[dev][0]) for dev in self.devices}

    def quiescent(self) -> dict[str, float]:
        """Every device's current (A) at the quiescent point: what the unit counts follow."""
        return self.currents()

    def sensitivities(self) -> dict[str, float]:
        """s_k = d ln(E) / d ln(I_k), E = prod(I_cw) / (lam prod(I_ccw)): the loop error's first-order
        response to a relative error eps_k of device k's current at fixed V_GS, so that a mismatch
        sample's loop error is ln E = sum_k s_k eps_k (architecture, section 5). From sympy."""
        return dict(self._model.sensitivities)

    def largest_currents(self, points: int = 41) -> dict[str, tuple[float, dict[str, float]]]:
        """Each device's largest current (A) over a grid of `points` a signal (ends included), and
        the signal point where it is (the first such point on a tie): what IC_max is held at."""
        return self._extreme(points, pick_largest)

    def smallest_currents(self, points: int = 41) -> dict[str, tuple[float, dict[str, float]]]:
        """Each device's smallest current (A) over the same grid, and where."""
        return self._extreme(points, pick_smallest)

    def _extreme(self, points, pick) -> dict[str, tuple[float, dict[str, float]]]:
        if isinstance(points, bool) or not isinstance(points, int) or points < 2:
            raise ConloopError(f"loop {self.name}: the grid needs a whole number of at least 2 points "
                               f"a signal (both ends), got {points!r}")
        columns = _grid(self.signals, points, f"loop {self.name}")
        values = _solve_columns(self._model, columns, f"loop {self.name}")
        count = len(next(iter(values.values())))
        if pick in (pick_largest, pick_smallest):
            # the same pick, by numpy over the whole grid: argmax/argmin take the first on a tie, and a
            # value that is not finite is refused as _pick refuses it (the filter's grids are 41^3 points)
            out = {}
            for dev in self.devices:
                column = np.asarray(values[dev], dtype=float)
                bad = ~np.isfinite(column)
                if bad.any():
                    i = int(np.argmax(bad))
                    raise ConloopError(f"cannot pick the {'largest' if pick is pick_largest else 'smallest'} of a "
                                       f"value that is not a finite number: {column[i]!r} at {_point(columns, i)}")
                i = int(np.argmax(column) if pick is pick_largest else np.argmin(column))
                out[dev] = (float(column[i]), {name: float(columns[name][i]) for name in self.signals})
            return out
        at = [{name: float(columns[name][i]) for name in self.signals} for i in range(count)]
        return {dev: pick(zip(values[dev].tolist(), at)) for dev in self.devices}


# --- evaluation on a grid of signal points ---

def _grid(signals: dict[str, tuple[float, float, float]], points: int, what: str) -> dict[str, np.ndarray]:
    """Every combination of `points` values a signal, from min to max (one value for a signal whose
    min equals its max), as one column a signal."""
    axes = [np.linspace(lo, hi, points) if hi > lo else np.array([lo]) for lo, _, hi in signals.values()]
    total = math.prod(len(axis) for axis in axes)
    if total > MAX_GRID_POINTS:
        raise ConloopError(f"{what}: a grid of {points} points a signal over {len(axes)} signals is "
                           f"{total} points, more than {MAX_GRID_POINTS}")
    if not axes:
        return {}
    mesh = np.meshgrid(*axes, indexing="ij")
    return {name: column.ravel() for name, column in zip(signals, mesh)}


def _point(columns: dict[str, np.ndarray], index: int) -> dict[str, float]:
    return {name: float(column[index]) for name, column in columns.items()}


def _solve_columns(model: _Model, columns: dict[str, np.ndarray], what: str) -> dict[str, np.ndarray]:
    """Every device's current at every point of the columns; refuses a given current at or below zero
    (or not a real number) and a point without exactly one positive real solution, saying where."""
    count = len(next(iter(columns.values()))) if columns else 1
    args = [columns[name] for name in model.signal_names]
    values: dict[str, np.ndarray] = {}
    with np.errstate(all="ignore"):
        for dev in model.given:
            current = np.broadcast_to(np.asarray(model.given_fns[dev](*args), dtype=float), (count,))
            bad = ~(np.isfinite(current) & (current > 0))
            if bad.any():
                # say the lowest current and where; a current that is not a number, where it first is
                nan = ~np.isfinite(current)
                i = int(np.argmax(nan)) if nan.any() else int(np.argmin(current))
                value = "not a real number" if nan.any() else f"{current[i]:.6g} A"
                raise ConloopError(f"{what}: the current of {dev} reaches zero or below: {value} "
                                   f"at {where(_point(columns, i))}")
            values[dev] = np.array(current, dtype=float)
        if not model.solved:
            return values
        cargs = [np.asarray(a, dtype=complex) for a in args] + \
                [values[dev].astype(complex) for dev in model.given]
        candidates, ok = [], []
        for branch in model.branches:
            roots = [np.broadcast_to(np.asarray(r, dtype=complex), (count,)) for r in branch(*cargs)]
            good = np.ones(count, dtype=bool)
            for root in roots:
                good &= (np.isfinite(root) & (np.abs(root.imag) <= IMAG_REL_TOL * np.abs(root.real))
                         & (root.real > 0))
            candidates.append([root.real for root in roots])
            ok.append(good)
    ok = np.array(ok)
    found = ok.sum(axis=0)
    solved = ", ".join(model.solved)
    if (found == 0).any():
        i = int(np.argmax(found == 0))
        raise ConloopError(f"{what}: no positive real solution for {solved} at {where(_point(columns, i))}")
    if (found > 1).any():
        i = int(np.argmax(found > 1))
        raise ConloopError(f"{what}: {int(found[i])} positive real solutions for {solved} at "
                           f"{where(_point(columns, i))}: the equations do not pick one")
    pick = np.argmax(ok, axis=0)
    for j, dev in enumerate(model.solved):
        values[dev] = np.choose(pick, [branch[j] for branch in candidates]).astype(float)
    return values


# --- the loader ---

def load_loop(path: str | Path) -> Loop:
    """Read, check and solve a loop file (loops/<name>.toml); any fault is a ConloopError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ConloopError(f"{path}: no such loop file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise ConloopError(f"{path}: cannot read the loop file: {err}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise ConloopError(f"{path}: not TOML: {err}") from None
    return _build(data, _about(text), str(path))


def _about(text: str) -> str:
    """The file's leading comment block as one paragraph."""
    lines = []
    for line in text.splitlines():
        if not line.strip().startswith("#"):
            break
        lines.append(line.strip().lstrip("#").strip())
    return " ".join(" ".join(lines).split())


def _build(data: dict, about: str, src: str) -> Loop:
    extra = set(data) - TOP_KEYS
    if extra:
        raise ConloopError(f"{src}: unknown entries {sorted(extra)} (a loop file has {sorted(TOP_KEYS)})")
    for key in REQUIRED_KEYS:
        if key not in data:
            raise ConloopError(f"{src}: missing entry {key!r}")

    name = data["name"]
    if not isinstance(name, str) or not _LOOP_NAME.fullmatch(name):
        raise ConloopError(f"{src}: name must be letters, digits, '_', '-' or '.' (it names "
                           f"designs/<name>.toml), got {name!r}")
    device = data["device"]
    if device not in DEVICE_TYPES:
        raise ConloopError(f"{src}: device must be nmos or pmos (the kit's core devices), got {device!r}")
    lam = _lambda(data["lambda"], src)

    equation = _table(data, "equation", src, keys={"clockwise", "counterclockwise"}, required=True)
    clockwise = _names(equation.get("clockwise"), "[equation] clockwise", src)
    counter = _names(equation.get("counterclockwise"), "[equation] counterclockwise", src)
    if len(clockwise) != len(counter):
        raise ConloopError(f"{src}: unbalanced loop: {len(clockwise)} clockwise device(s) "
                           f"{list(clockwise)} against {len(counter)} counter-clockwise {list(counter)}; "
                           f"a translinear loop has as many of each (the thesis, section 2.2.1)")
    both = sorted(set(clockwise) & set(counter))
    if both:
        raise ConloopError(f"{src}: device(s) {both} in both clockwise and counterclockwise")
    devices = clockwise + counter

    signals = _signals(_table(data, "signals", src), src)
    clash = sorted(set(signals) & set(devices))
    if clash:
        raise ConloopError(f"{src}: {clash} named both a device and a signal")

    currents = _table(data, "currents", src, required=True)
    neither = [dev for dev in currents if dev not in devices]
    # the equation's names are checked first: a typo there (M33 for M3) leaves M3's current unplaced too,
    # and the message names the typo where it stands
    unplaced = [dev for dev in devices if dev not in currents]
    if unplaced and neither:
        raise ConloopError(f"{src}: [equation] names {unplaced}, which [currents] does not have, and "
                           f"[currents] names {neither}, in neither clockwise nor counterclockwise: name each "
                           f"device alike in both tables")
    if neither:
        raise ConloopError(f"{src}: [currents] names {neither}, in neither clockwise nor counterclockwise: "
                           f"add it to [equation] or remove its current")
    for dev in devices:
        value = currents.get(dev)
        if value is None or (isinstance(value, str) and not value.strip()):
            raise ConloopError(f"{src}: device {dev} has no current in [currents] (an expression in "
                               f"the signals, or \"solve\")")

    dev_syms = {dev: sp.Symbol(dev) for dev in devices}
    sig_syms = {name: sp.Symbol(name) for name in signals}
    given, solved, given_exprs = [], [], {}
    for dev in devices:
        value = currents[dev]
        if isinstance(value, str) and value.strip() == SOLVE:
            solved.append(dev)
            continue
        given.append(dev)
        given_exprs[dev] = _expression(value, f"[currents] {dev}", src, sig_syms, dev_syms,
                                       allow_devices=False)

    constraints = _table(data, "constraints", src)
    constraint_exprs = {}
    for key, value in constraints.items():
        expr = _expression(value, f"[constraints] {key}", src, sig_syms, dev_syms, allow_devices=True,
                           numbers=False)
        if not expr.free_symbols & {dev_syms[dev] for dev in solved}:
            raise ConloopError(f"{src}: [constraints] {key} = {value!r} holds no \"solve\" current, so "
                               f"it fixes none: it would fix given currents twice")
        constraint_exprs[key] = expr

    temperature = _table(data, "temperature", src, keys={"min_c", "max_c"}, required=True)
    t_min = _number(temperature.get("min_c"), "[temperature] min_c", src)
    t_max = _number(temperature.get("max_c"), "[temperature] max_c", src)
    if t_min > t_max:
        raise ConloopError(f"{src}: [temperature] min_c {t_min:g} C is above max_c {t_max:g} C")
    if t_min <= -273.15:
        raise ConloopError(f"{src}: [temperature] min_c {t_min:g} C is at or below absolute zero")

    target = _table(data, "target", src, keys={"sigma3_pct", "ic_max"}, required=True)
    sigma3_pct = _number(target.get("sigma3_pct"), "[target] sigma3_pct", src)
    ic_max = _number(target.get("ic_max"), "[target] ic_max", src)
    if sigma3_pct <= 0:
        raise ConloopError(f"{src}: [target] sigma3_pct must be above zero, got {sigma3_pct:g}")
    if ic_max <= 0:
        raise ConloopError(f"{src}: [target] ic_max must be above zero, got {ic_max:g}")

    diode_table = _table(data, "diodes", src, keys={"names"})
    diodes = _names(diode_table.get("names", []), "[diodes] names", src, empty_ok=True)
    strangers = [d for d in diodes if d not in devices]
    if strangers:
        raise ConloopError(f"{src}: diode(s) {strangers} are not devices of the loop ({list(devices)})")

    # the devices' source above their bulk (V): it moves n, and with it the current error of a threshold
    # error (the thesis, section 4.5.2); the loop benches lift their sources (benches/tlquad_loop.sp)
    bias = _table(data, "bias", src, keys={"vsb_v"})
    vsb_v = _number(bias.get("vsb_v", 0.0), "[bias] vsb_v", src)
    if vsb_v < 0:
        raise ConloopError(f"{src}: [bias] vsb_v must be zero or above (a source below its bulk), got {vsb_v:g}")

    layout = dict(_table(data, "layout", src))

    model = _model(src, lam, clockwise, counter, signals, given, solved, given_exprs, constraint_exprs,
                   dev_syms, sig_syms)
    loop = Loop(name=name, device=device, about=about, lam=lam, devices=devices, clockwise=clockwise,
                counterclockwise=counter, diodes=diodes, signals=signals, temp_c=(t_min, t_max),
                target_3sigma_pct=sigma3_pct, ic_max=ic_max, vsb_v=vsb_v, layout=layout, _model=model)
    _check_range(loop, src)
    return loop


def _model(src, lam, clockwise, counter, signals, given, solved, given_exprs, constraint_exprs,
           dev_syms, sig_syms) -> _Model:
    """Solve the loop equation and the constraints for the "solve" currents, once, symbolically."""
    lam_exact = lam if isinstance(lam, sp.Rational) else sp.Rational(repr(lam))
    loop_eq = sp.Mul(*[dev_syms[d] for d in clockwise]) - lam_exact * sp.Mul(*[dev_syms[d] for d in counter])
    equations = [loop_eq, *constraint_exprs.values()]
    if len(equations) != len(solved):
        fault = ("don't fix them all" if len(equations) < len(solved) else "fix them twice")
        raise ConloopError(f"{src}: {len(equations)} equation(s) (the loop and {len(constraint_exprs)} "
                           f"constraint(s)) for {len(solved)} \"solve\" current(s) {solved}: the equations "
                           f"{fault}; give one constraint fewer than the \"solve\" currents")
    unknowns = [dev_syms[d] for d in solved]
    try:
        solutions = sp.solve(equations, unknowns, dict=True)
    except NotImplementedError as err:
        raise ConloopError(f"{src}: sympy cannot solve the loop for {solved}: {err}") from None
    if not solutions:
        raise ConloopError(f"{src}: the loop equation and constraints have no solution for {solved}")
    for solution in solutions:
        unfixed = [d for d in solved if dev_syms[d] not in solution
                   or solution[dev_syms[d]].free_symbols & set(unknowns)]
        if unfixed:
            raise ConloopError(f"{src}: the equations don't fix {unfixed} (they are dependent)")

    sig_args = [sig_syms[s] for s in signals]
    given_args = [dev_syms[d] for d in given]
    given_fns = {dev: sp.lambdify(sig_args, given_exprs[dev], modules="numpy") for dev in given}
    branches = tuple(sp.lambdify(sig_args + given_args, [sol[u] for u in unknowns], modules="numpy")
                     for sol in solutions)

    # s_k = d ln E / d ln I_k, with positive currents so that ln of the product splits
    positive = {d: sp.Symbol(d, positive=True) for d in clockwise + counter}
    error = sp.Mul(*[positive[d] for d in clockwise]) / (lam_exact * sp.Mul(*[positive[d] for d in counter]))
    sensitivities = {}
    for dev, sym in positive.items():
        s_k = sp.simplify(sp.diff(sp.log(error), sym) * sym)
        if s_k.free_symbols:
            raise ConloopError(f"{src}: the sensitivity of {dev} depends on the currents: {s_k}")
        sensitivities[dev] = float(s_k)
    return _Model(signal_names=tuple(signals), given=tuple(given), solved=tuple(solved),
                  given_fns=given_fns, branches=branches, sensitivities=sensitivities)


def _check_range(loop: Loop, src: str) -> None:
    """Every current positive and every point solved on the check grid and at the quiescent point."""
    count = len(loop.signals)
    points = next((n for n in CHECK_POINTS if n ** count <= MAX_GRID_POINTS), 2)
    columns = _grid(loop.signals, points, src)
    for name, (_, q, _) in loop.signals.items():
        columns[name] = np.append(columns[name], q)
    _solve_columns(loop._model, columns, src)


# --- the parts of the file ---

def _table(data: dict, key: str, src: str, keys: set[str] | None = None, required: bool = False) -> dict:
    if key not in data:
        if required:
            raise ConloopError(f"{src}: missing table [{key}]")
        return {}
    table = data[key]
    if not isinstance(table, dict):
        raise ConloopError(f"{src}: {key} must be a table, got {table!r}")
    if keys is not None:
        extra = set(table) - keys
        if extra:
            raise ConloopError(f"{src}: unknown entries {sorted(extra)} in [{key}] (it has {sorted(keys)})")
        missing = sorted(keys - set(table)) if required else []
        if missing:
            raise ConloopError(f"{src}: [{key}] is missing {missing}")
    return table


def _number(value, what: str, src: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConloopError(f"{src}: {what} must be a finite number, got {value!r}")
    return float(value)


def _lambda(value, src: str) -> sp.Rational | float:
    """lambda as a number or a fraction string ("1/4"), above zero."""
    if isinstance(value, bool):
        raise ConloopError(f"{src}: lambda must be a number or a fraction, got {value!r}")
    if isinstance(value, int):
        lam = sp.Rational(value)
    elif isinstance(value, float):
        if not math.isfinite(value):
            raise ConloopError(f"{src}: lambda must be a finite number, got {value!r}")
        lam = value
    elif isinstance(value, str) and re.fullmatch(r"\s*[-+]?[0-9.eE+-]+(\s*/\s*[-+]?[0-9.eE+-]+)?\s*", value):
        try:
            lam = sp.Rational(value.replace(" ", ""))
        except (TypeError, ValueError, ZeroDivisionError):
            raise ConloopError(f"{src}: lambda {value!r} is not a number or fraction") from None
        if not lam.is_finite:
            raise ConloopError(f"{src}: lambda {value!r} is not a finite number")
    else:
        raise ConloopError(f"{src}: lambda must be a number or a fraction such as \"1/4\", got {value!r}")
    if lam <= 0:
        raise ConloopError(f"{src}: lambda (the area ratio) must be above zero, got {value!r}")
    return lam


def _names(value, what: str, src: str, empty_ok: bool = False) -> tuple[str, ...]:
    if not isinstance(value, list) or (not value and not empty_ok):
        raise ConloopError(f"{src}: {what} must be a {'' if empty_ok else 'non-empty '}list of device "
                           f"names, got {value!r}")
    seen = []
    for item in value:
        if not isinstance(item, str) or not _NAME.fullmatch(item) or item in _GLOBALS or keyword.iskeyword(item):
            raise ConloopError(f"{src}: {what}: {item!r} is not a device name (a letter, then letters, "
                               f"digits or '_'; not one of {sorted(_GLOBALS)})")
        if item in seen:
            raise ConloopError(f"{src}: {what} names {item} twice")
        seen.append(item)
    return tuple(seen)


def _signals(table: dict, src: str) -> dict[str, tuple[float, float, float]]:
    signals = {}
    for name, spec in table.items():
        if not _NAME.fullmatch(name) or name in _GLOBALS or keyword.iskeyword(name):
            raise ConloopError(f"{src}: [signals] {name!r} is not a signal name (a letter, then letters, "
                               f"digits or '_'; not one of {sorted(_GLOBALS)})")
        if not isinstance(spec, dict) or set(spec) != {"min", "max", "quiescent"}:
            raise ConloopError(f"{src}: [signals] {name} must be {{ min = .., max = .., quiescent = .. }}, "
                               f"got {spec!r}")
        lo = _number(spec["min"], f"[signals] {name} min", src)
        hi = _number(spec["max"], f"[signals] {name} max", src)
        q = _number(spec["quiescent"], f"[signals] {name} quiescent", src)
        if lo > hi:
            raise ConloopError(f"{src}: [signals] {name}: min {lo:g} is above max {hi:g}")
        if not lo <= q <= hi:
            raise ConloopError(f"{src}: [signals] {name}: quiescent {q:g} is outside its range "
                               f"{lo:g} to {hi:g}")
        signals[name] = (lo, q, hi)
    return signals


def _expression(value, what: str, src: str, sig_syms: dict, dev_syms: dict, allow_devices: bool,
                numbers: bool = True) -> sp.Expr:
    """An expression of the file, parsed by sympy with its numbers exact (10e-9 is 1/10**8); only
    numbers, the named signals (and devices, where allowed), + - * / ** ( ) and FUNCTIONS may appear."""
    if numbers and isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise ConloopError(f"{src}: {what} = {value!r} is not a finite number")
        return sp.Rational(repr(value))
    if not isinstance(value, str):
        raise ConloopError(f"{src}: {what} must be an expression (a string), got {value!r}")
    try:
        tokens = list(tokenize.generate_tokens(io.StringIO(value).readline))
    except (tokenize.TokenError, IndentationError, SyntaxError) as err:
        raise ConloopError(f"{src}: {what} = {value!r} is not an expression: {err}") from None
    for tok in tokens:
        if tok.type in (tokenize.NEWLINE, tokenize.NL, tokenize.ENDMARKER, tokenize.INDENT, tokenize.DEDENT):
            continue
        bad = ((tok.type == tokenize.OP and tok.string not in _OPERATORS)
               or (tok.type == tokenize.NUMBER and tok.string[-1] in "jJ")
               or (tok.type == tokenize.NAME and keyword.iskeyword(tok.string))
               or tok.type not in (tokenize.OP, tokenize.NUMBER, tokenize.NAME))
        if bad:
            hint = " (use ** for a power)" if tok.string == "^" else ""
            raise ConloopError(f"{src}: {what} = {value!r}: {tok.string!r} is not allowed in an "
                               f"expression{hint}")
    known = dict(sig_syms)
    if allow_devices:
        known.update(dev_syms)
    try:
        expr = parse_expr(value, local_dict=dict(known), global_dict=dict(_GLOBALS),
                          transformations=standard_transformations + (rationalize,))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError) as err:
        raise ConloopError(f"{src}: {what} = {value!r} is not an expression: {err}") from None
    if not isinstance(expr, sp.Expr):
        raise ConloopError(f"{src}: {what} = {value!r} is not an expression")
    unknown_fns = sorted(str(f.func) for f in expr.atoms(AppliedUndef))
    if unknown_fns:
        raise ConloopError(f"{src}: {what} = {value!r}: unknown function(s) {unknown_fns} (known: "
                           f"{', '.join(n for n in FUNCTIONS if n != 'pi')})")
    unknown = sorted(str(s) for s in expr.free_symbols - set(known.values()))
    if unknown:
        if not allow_devices and set(unknown) & set(dev_syms):
            raise ConloopError(f"{src}: {what} = {value!r} uses device current(s) "
                               f"{sorted(set(unknown) & set(dev_syms))}: a current is an expression in "
                               f"the signals; relations between devices go in [constraints]")
        raise ConloopError(f"{src}: {what} = {value!r}: unknown symbol(s) {unknown} (the signals are "
                           f"{sorted(sig_syms) or 'none'}"
                           f"{', the devices ' + str(sorted(dev_syms)) if allow_devices else ''})")
    if expr.has(sp.I, sp.zoo, sp.oo, -sp.oo, sp.nan):
        raise ConloopError(f"{src}: {what} = {value!r} is not a real finite expression")
    return expr
