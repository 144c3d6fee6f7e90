"""A second simulation of the synthesis: the log-domain Butterworth low-pass integrated as large-signal state
equations of ideal exponential loops (scipy), sharing no algebra with conloop.synth.

conloop.synth derives the filter in sympy (the thesis, appendix A.3.1, eqns A.19 to A.22, in the form of the
architecture, section 4) and predicts its cutoff, gain and bias. This module checks those figures another way:
it writes each device's exponential law, integrates the two gate-node voltages in time with scipy's
solve_ivp, and measures the response the way a bench would (sine in, fundamental out, by projection on whole
periods). Nothing here solves the transfer function; the closed forms appear only in the tests.

Physics. phi = n U_T: with a capacitor on a gate the equivalent thermal voltage is n U_T (the thesis, section
4.5.2). A device of area factor a at gate voltage V above its source carries a I_s exp(V / phi) in weak
inversion; I_s is one unit current that cancels from every loop, taken here as Iq so that the node voltages
sit near 0 V. Two grounded capacitors on gates hold the states: Y (C1, the output) and X (C2).
    I_out = a_out I_s exp(V_Y / phi)                     Mout, source at ground
    I_x   = I_s exp(V_X / phi)                           what a unit device at X would carry
    V_in  = phi ln(I_in / (a_in I_s))                    Min, a diode carrying I_in = Iq + i_in(t)
    loop A: I_A  = I_oA (a_A / a_oA)  exp((V_X - V_Y) / phi)     MA, MoA share a source, MoA forced to I_oA
    loop B: I_b1 = I_oB (a_b1 / a_oB) exp((V_in - V_X) / phi)    Mb1, MoB share a source, MoB forced to I_oB
    loop C: I_b2 = I_oC (a_b2 / a_oC) exp((V_Y - V_X) / phi)     Mb2, MoC share a source, MoC forced to I_oC
    C1 dV_Y/dt = I_A - I_sink     I_sink = 2 I_o, a dc sink across C1: linear damping (the thesis, section 3.3.1)
    C2 dV_X/dt = I_b1 - I_b2      a mirror subtracts I_b2 from I_b1
    i_out = I_out - Iq            the block subtracts a replica of Iq
Nominally every loop is biased at I_o, every area factor is 1 and C1 = 2 C2; the exponentials then make the
state currents obey the thesis's eqns A.19 with n U_T for U_T (log-domain companding, the thesis, section
3.3.1), a Butterworth low-pass, linear in the currents however large the signal, so long as I_in and I_x stay
positive (class A). The integration never uses that: it runs on the voltages, so the exponentials, a wrong
area factor or a wrong capacitor show up as the circuit would show them.

Measurements (every limit is a count: periods, points, evaluations, bisection steps, grid points):
- dc_point: a root finder (scipy.optimize.root, hybr) on the two nodes' current balances, taken as log ratios;
  refused if the current residual is not negligible, if the linearised loops are not stable, or if a small
  kick, integrated (LSODA), does not die away within a fixed count of the slowest C phi / I.
- sine_response: solve_ivp's LSODA (stiff-safe: it switches to BDF where the problem is stiff), rtol 1e-10,
  from the dc point, in the node voltages less their dc values (so that the tolerance bears on the signal),
  a count of settling periods, then a count of measured periods sampled evenly; harmonics by projection on
  whole periods. A run that needs more than MAX_EVALS evaluations is refused: that is what a current driven
  to zero past class A looks like (the voltages run away to minus infinity).
- gain: the fundamental of i_out over i_in at 1e-4 Iq (any amplitude would do in the ideal loops; a small one
  is the bench's convention), refused if it moves between the first and the last measured period.
- cutoff_hz: |H| = |H(20 Hz)| / sqrt 2 by bisection in log f, a fixed count of steps, bracketed at 0.3 and
  3 times fc_formula_hz; a bracket without a crossing is refused.
- natural_hz and q_factor: the frequency where the phase is -90 degrees (bisection, the same bracket) and
  Q = |H(f0)| / |H(20 Hz)| there: for a second-order low-pass the phase is -90 degrees at the natural
  frequency, where |H| = Q H(0).
- peaking_db: the largest |H| over a log grid of a fixed count from 20 Hz to 3 fc_formula_hz, refined by a
  golden-section search of a fixed count between the largest's neighbours, over |H(20 Hz)|, in dB.
- thd_pct: harmonics 2 to 10 of i_out over its fundamental, the input sized by the small-signal gain for an
  output amplitude of Iq/2.
- peak_ix: the largest I_x over a steady-state period (a parabola through the largest sample and its
  neighbours); with no frequency given, over a log grid from 20 Hz to 2 fc_formula_hz, refined as peaking_db.
fc_formula_hz = I_o / (2 pi sqrt(2) C2 n U_T) is used only to centre brackets and grids.
"""

from __future__ import annotations

import functools
import math
import numbers
import types
from dataclasses import dataclass, field
from typing import Mapping, NamedTuple

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import root

from . import ConloopError

AREA_NAMES = ("Mout", "Min", "MA", "MoA", "Mb1", "MoB", "Mb2", "MoC")
LOOP_NAMES = ("A", "B", "C")

RTOL = 1e-10                  # solve_ivp's relative tolerance
ATOL_SWING = 1e-10            # absolute tolerance, as a share of the node voltages' swing phi amp/Iq
REST_TAUS = 100               # dc point: a kick must die within this many of the slowest C phi / I ...
KICK_PHI = 0.01               # ... a kick of this many phi on each node ...
REST_SHARE = 1e-6             # ... to this share of itself
DC_RESIDUAL_REL = 1e-9        # root residual, as a share of the least loop bias, in each node's current
REF_HZ = 20.0                 # the low-frequency reference of gain, cutoff, Q and peaking
AMP_SMALL_REL = 1e-4          # small-signal amplitude, as a share of Iq
SETTLE_BASE = 3               # settling periods at any frequency ...
SETTLE_PER_FC = 6             # ... plus this many per f / fc_formula_hz; check_settled refuses a run still moving
MEASURE_PERIODS = 2
POINTS_PER_PERIOD = 64        # above twice the 10th harmonic, the highest THD reads
SETTLE_TOL = 1e-6             # largest relative change of the fundamental between the measured periods
HARMONICS_MAX = 10
MAX_EVALS = 50_000            # right-hand-side evaluations a run: the solver's limit by count
BRACKET = (0.3, 3.0)          # cutoff and natural frequency, in fc_formula_hz
BISECT_STEPS = 16             # 10x bracket / 2^16: 3.5e-5 relative in f
PEAK_POINTS = 25              # peaking grid, 20 Hz to PEAK_TOP fc_formula_hz, step 1.23x at 1 kHz
GOLDEN_STEPS = 12             # refinement of a grid's largest: 0.618^12 = 3e-3 of two grid steps
PEAK_TOP = 3.0
THD_HZ = 100.0
IX_GRID_POINTS = 13           # I_x peak grid, 20 Hz to IX_TOP fc_formula_hz
IX_TOP = 2.0
IX_POINTS_PER_PERIOD = 256    # I_x's top: a parabola through the largest sample and its neighbours
IX_AMP_REL = 0.9              # figures(): the I_x peak at this input amplitude, as a share of Iq


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ConloopError(f"synthsim: {name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ConloopError(f"synthsim: {name} = {value!r} must be finite and positive")
    return value


def _count(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ConloopError(f"synthsim: {name} = {value!r} must be a whole number of at least {least}")
    return int(value)


def _named(what: str, given, names: tuple[str, ...], default: float, complete: bool) -> types.MappingProxyType:
    if given is None:
        return types.MappingProxyType({k: default for k in names})
    if not isinstance(given, Mapping):
        raise ConloopError(f"synthsim: {what} must be a dict keyed by {', '.join(names)}, not {given!r}")
    unknown = [k for k in given if k not in names]
    if unknown:
        raise ConloopError(f"synthsim: {what} names {unknown}, not among {', '.join(names)}")
    missing = [k for k in names if k not in given]
    if complete and missing:
        raise ConloopError(f"synthsim: {what} lacks {missing}: give all of {', '.join(names)}")
    return types.MappingProxyType({k: _positive(f"{what}[{k}]", given.get(k, default)) for k in names})


@dataclass(frozen=True)
class FilterNumbers:
    """The filter's numbers in SI units: I_o, Iq, C1 and C2 node totals, slope factor n and U_T.

    io_a_loop: per-loop bias {"A", "B", "C"} (all three, or None for io_a each); sink_a: the dc sink across
    C1 (None: 2 io_a); area: area factors by device name (AREA_NAMES; any left out are 1)."""

    io_a: float
    iq_a: float
    c1_f: float
    c2_f: float
    n: float
    ut_v: float
    io_a_loop: Mapping[str, float] | None = None
    sink_a: float | None = None
    area: Mapping[str, float] | None = None

    def __post_init__(self):
        for name in ("io_a", "iq_a", "c1_f", "c2_f", "n", "ut_v"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        object.__setattr__(self, "io_a_loop", _named("io_a_loop", self.io_a_loop, LOOP_NAMES, self.io_a, True))
        sink = 2.0 * self.io_a if self.sink_a is None else self.sink_a
        object.__setattr__(self, "sink_a", _positive("sink_a", sink))
        object.__setattr__(self, "area", _named("area", self.area, AREA_NAMES, 1.0, False))

    def __hash__(self):
        return hash((self.io_a, self.iq_a, self.c1_f, self.c2_f, self.n, self.ut_v,
                     tuple(self.io_a_loop.items()), self.sink_a, tuple(self.area.items())))

    @property
    def phi_v(self) -> float:
        """n U_T: the thermal voltage of a gate that holds a capacitor (the thesis, section 4.5.2)."""
        return self.n * self.ut_v


def _nums(nums) -> FilterNumbers:
    if not isinstance(nums, FilterNumbers):
        raise ConloopError(f"synthsim: {nums!r} is not a FilterNumbers")
    return nums


def fc_formula_hz(nums: FilterNumbers) -> float:
    """I_o / (2 pi sqrt(2) C2 n U_T): the nominal design's cutoff, here only the centre of brackets and grids."""
    _nums(nums)
    return nums.io_a / (2.0 * math.pi * math.sqrt(2.0) * nums.c2_f * nums.phi_v)


class _Loops:
    """The exponential laws of section 'Physics' above, with their constants gathered once."""

    def __init__(self, nums: FilterNumbers):
        a, io = nums.area, nums.io_a_loop
        self.phi = nums.phi_v
        self.i_s = nums.iq_a                 # the unit current; it cancels
        self.k_a = io["A"] * a["MA"] / a["MoA"]
        self.k_b = io["B"] * a["Mb1"] / a["MoB"]
        self.k_c = io["C"] * a["Mb2"] / a["MoC"]
        self.sink = nums.sink_a
        self.c1, self.c2 = nums.c1_f, nums.c2_f
        self.a_in, self.a_out = a["Min"], a["Mout"]
        self.tau_slow_s = max(self.c1, self.c2) * self.phi / min(self.k_a, self.k_b, self.k_c, self.sink)

    def v_in(self, i_in):
        return self.phi * np.log(i_in / (self.a_in * self.i_s))

    def i_out(self, v_y):
        return self.a_out * self.i_s * np.exp(v_y / self.phi)

    def i_x(self, v_x):
        return self.i_s * np.exp(v_x / self.phi)

    def currents(self, v_x, v_y, v_in):
        i_a = self.k_a * math.exp((v_x - v_y) / self.phi)
        i_b1 = self.k_b * math.exp((v_in - v_x) / self.phi)
        i_b2 = self.k_c * math.exp((v_y - v_x) / self.phi)
        return i_a, i_b1, i_b2

    def rates(self, v, v_in):
        """(dV_X/dt, dV_Y/dt)."""
        i_a, i_b1, i_b2 = self.currents(v[0], v[1], v_in)
        return np.array([(i_b1 - i_b2) / self.c2, (i_a - self.sink) / self.c1])

    def jacobian(self, v, v_in):
        i_a, i_b1, i_b2 = self.currents(v[0], v[1], v_in)
        p = self.phi
        return np.array([[(-i_b1 + i_b2) / (p * self.c2), -i_b2 / (p * self.c2)],
                         [i_a / (p * self.c1), -i_a / (p * self.c1)]])


class DcPoint(NamedTuple):
    """The quiescent state: the two node voltages (I_s = Iq as the unit) and the state currents."""

    v_x_v: float
    v_y_v: float
    i_out_a: float
    i_x_a: float


def dc_point(nums: FilterNumbers, rest_taus: int = REST_TAUS) -> DcPoint:
    """The steady state at the quiescent input Iq, by a root finder: scipy.optimize.root (hybr) on each node's
    current balance as a log ratio, ln(I_A / I_sink) and ln(I_b1 / I_b2), from every node at the input's gate
    voltage. (The log keeps Newton's steps sane where a current is decades off; integrating to rest from that
    start is no good: at a high Q the start-up swing takes I_x through zero, past class A.) Then it must settle:
    a kick of KICK_PHI on each node, integrated (LSODA) over rest_taus of the slowest C phi / I, must die to
    REST_SHARE of itself, and the linearised loops' eigenvalues must have negative real parts; else refused,
    as is a root whose current residual exceeds DC_RESIDUAL_REL of the least bias."""
    _nums(nums)
    return _dc_point(nums, _count("rest_taus", rest_taus, 1))


@functools.lru_cache(maxsize=256)
def _dc_point(nums: FilterNumbers, rest_taus: int) -> DcPoint:
    m = _Loops(nums)
    v_in = float(m.v_in(nums.iq_a))

    def log_balance(v):
        i_a, i_b1, i_b2 = m.currents(v[0], v[1], v_in)
        return [math.log(i_a / m.sink), math.log(i_b1 / i_b2)]

    def log_jacobian(v):
        # d ln(I_A) = (dV_X - dV_Y) / phi; d ln(I_b1 / I_b2) = (-dV_Y) / phi (V_X cancels)
        return np.array([[1.0, -1.0], [0.0, -1.0]]) / m.phi

    found = root(log_balance, [v_in, v_in], jac=log_jacobian, method="hybr")
    v_dc = found.x
    i_a, i_b1, i_b2 = m.currents(v_dc[0], v_dc[1], v_in)
    residual = max(abs(i_a - m.sink), abs(i_b1 - i_b2))
    # the residual judges the root, not hybr's flag (which judges its last step's size)
    if not residual <= DC_RESIDUAL_REL * min(m.k_a, m.k_b, m.k_c, m.sink):
        raise ConloopError(f"synthsim: dc point: no root ({found.message}; residual {residual:.3g} A)")
    eig = np.linalg.eigvals(m.jacobian(v_dc, v_in))
    if np.max(eig.real) >= 0.0:
        raise ConloopError(f"synthsim: dc point: unstable (eigenvalues {eig})")
    evals = [0]

    def rhs(t, u):
        evals[0] += 1
        if evals[0] > MAX_EVALS:
            raise _TooManyEvals
        return m.rates(v_dc + u, v_in)

    kick = KICK_PHI * m.phi
    try:
        sol = solve_ivp(rhs, (0.0, rest_taus * m.tau_slow_s), [kick, kick], method="LSODA",
                        jac=lambda t, u: m.jacobian(v_dc + u, v_in), rtol=RTOL, atol=RTOL * kick)
    except _TooManyEvals:
        raise ConloopError(f"synthsim: dc point: more than {MAX_EVALS} evaluations to rest") from None
    left = float(np.max(np.abs(sol.y[:, -1]))) / kick
    if sol.status != 0:
        raise ConloopError(f"synthsim: dc point: integration failed: {sol.message}")
    if not left <= REST_SHARE:
        raise ConloopError(f"synthsim: dc point: not settled after {rest_taus} time constants "
                           f"(a kick of {KICK_PHI} phi is still {left:.3g} of itself)")
    v_x, v_y = (float(x) for x in v_dc)
    return DcPoint(v_x, v_y, float(m.i_out(v_y)), float(m.i_x(v_x)))


@dataclass(frozen=True)
class SineResponse:
    """The last periods of a sine run, sampled evenly (t_s from the start of the run), and the projections:
    h the fundamental of i_out over that of i_in (complex, phase in the sense of exp(j w t)), out_harm_a[k]
    the complex amplitude of i_out's k-th harmonic (k = 0 .. HARMONICS_MAX; [0] the mean), settle_change the
    relative change of h between the first and the last measured period (0 with one period)."""

    f_hz: float
    amp_a: float
    t_s: np.ndarray = field(repr=False)
    i_in_a: np.ndarray = field(repr=False)
    i_out_a: np.ndarray = field(repr=False)
    ix_a: np.ndarray = field(repr=False)
    h: complex
    out_harm_a: np.ndarray = field(repr=False)
    settle_change: float


class _TooManyEvals(Exception):
    """The solver asked for more than MAX_EVALS evaluations."""


def _project(x: np.ndarray, points_per_period: int, k: int) -> complex:
    """Complex amplitude of harmonic k of x, sampled evenly over whole periods."""
    phase = np.exp(-2j * math.pi * k * np.arange(x.size) / points_per_period)
    return complex((2.0 if k else 1.0) * np.mean(x * phase))


def sine_response(nums: FilterNumbers, f_hz: float, amp_a: float, periods_settle: int, periods_measure: int,
                  points_per_period: int = POINTS_PER_PERIOD) -> SineResponse:
    """Integrate with I_in = Iq + amp_a sin(2 pi f t) from the dc point; see the module's docstring."""
    _nums(nums)
    f_hz = _positive("f_hz", f_hz)
    amp_a = _positive("amp_a", amp_a)
    if amp_a >= nums.iq_a:
        raise ConloopError(f"synthsim: amp_a = {amp_a:.4g} A reaches Iq = {nums.iq_a:.4g} A: "
                           "I_in must stay positive (class A, the thesis, section 3.3.1)")
    periods_settle = _count("periods_settle", periods_settle, 0)
    periods_measure = _count("periods_measure", periods_measure, 1)
    points_per_period = _count("points_per_period", points_per_period, 2 * HARMONICS_MAX + 1)
    m = _Loops(nums)
    dc = dc_point(nums)
    w = 2.0 * math.pi * f_hz
    iq = nums.iq_a

    evals = [0]
    # the states are the node voltages less their dc values, so that rtol bears on the signal, not on V_dc
    v_dc = np.array([dc.v_x_v, dc.v_y_v])

    def rhs(t, u):
        evals[0] += 1
        if evals[0] > MAX_EVALS:
            raise _TooManyEvals
        return m.rates(v_dc + u, m.phi * math.log((iq + amp_a * math.sin(w * t)) / (m.a_in * m.i_s)))

    def jac(t, u):
        return m.jacobian(v_dc + u, m.phi * math.log((iq + amp_a * math.sin(w * t)) / (m.a_in * m.i_s)))

    n_meas = periods_measure * points_per_period
    t_eval = (periods_settle + np.arange(n_meas) / points_per_period) / f_hz
    t_end = (periods_settle + periods_measure) / f_hz
    try:
        sol = solve_ivp(rhs, (0.0, t_end), [0.0, 0.0], method="LSODA", jac=jac, t_eval=t_eval,
                        rtol=RTOL, atol=ATOL_SWING * m.phi * amp_a / iq)
    except _TooManyEvals:
        raise ConloopError(f"synthsim: sine at {f_hz:.4g} Hz, {amp_a:.4g} A: more than {MAX_EVALS} evaluations; "
                           "a loop current near zero (I_x clipping past class A?)") from None
    if sol.status != 0:
        raise ConloopError(f"synthsim: sine at {f_hz:.4g} Hz: integration failed: {sol.message}")
    i_in = iq + amp_a * np.sin(w * t_eval)
    i_out = m.i_out(v_dc[1] + sol.y[1]) - iq
    ix = m.i_x(v_dc[0] + sol.y[0])

    def h_of(sl):
        return _project(i_out[sl], points_per_period, 1) / _project(i_in[sl] - iq, points_per_period, 1)

    h = h_of(slice(None))
    first = h_of(slice(0, points_per_period))
    last = h_of(slice(n_meas - points_per_period, n_meas))
    harm = np.array([_project(i_out, points_per_period, k) for k in range(HARMONICS_MAX + 1)])
    return SineResponse(f_hz, amp_a, sol.t, i_in, i_out, ix, complex(h), harm, float(abs(last - first) / abs(last)))


def _settle_periods(nums: FilterNumbers, f_hz: float) -> int:
    return SETTLE_BASE + math.ceil(SETTLE_PER_FC * f_hz / fc_formula_hz(nums))


def check_settled(r: SineResponse, what: str) -> SineResponse:
    """r itself, or refused if its fundamental moved by more than SETTLE_TOL between measured periods."""
    if r.settle_change > SETTLE_TOL:
        raise ConloopError(f"synthsim: {what} at {r.f_hz:.4g} Hz not settled: the fundamental moves by "
                           f"{r.settle_change:.3g} between measured periods")
    return r


def gain(nums: FilterNumbers, f_hz: float) -> complex:
    """Small-signal complex gain i_out / i_in at f_hz (input amplitude AMP_SMALL_REL Iq)."""
    _nums(nums)
    return _gain(nums, _positive("f_hz", f_hz))


@functools.lru_cache(maxsize=4096)   # cutoff, Q and peaking ask for the same points again
def _gain(nums: FilterNumbers, f_hz: float) -> complex:
    r = sine_response(nums, f_hz, AMP_SMALL_REL * nums.iq_a, _settle_periods(nums, f_hz), MEASURE_PERIODS)
    return check_settled(r, "gain").h


def _bracket(nums: FilterNumbers) -> tuple[float, float]:
    fc = fc_formula_hz(nums)
    return BRACKET[0] * fc, BRACKET[1] * fc


def _bisect_log(g, lo: float, hi: float, what: str, steps: int) -> float:
    """The f in [lo, hi] where g(f) changes sign (g(lo) > 0 > g(hi)), by bisection in log f, a fixed count."""
    if not (g(lo) > 0.0 > g(hi)):
        raise ConloopError(f"synthsim: {what}: no crossing between {lo:.4g} and {hi:.4g} Hz "
                           f"({BRACKET[0]} to {BRACKET[1]} times fc_formula_hz)")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if g(mid) > 0.0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def cutoff_hz(nums: FilterNumbers, steps: int = BISECT_STEPS) -> float:
    """The -3 dB frequency: |H(f)| = |H(20 Hz)| / sqrt 2, by bisection in log f (a fixed count of steps)."""
    _nums(nums)
    steps = _count("steps", steps, 1)
    target = abs(gain(nums, REF_HZ)) / math.sqrt(2.0)
    return _bisect_log(lambda f: abs(gain(nums, f)) - target, *_bracket(nums), "cutoff", steps)


def natural_hz(nums: FilterNumbers, steps: int = BISECT_STEPS) -> float:
    """The frequency where the phase of H is -90 degrees, by bisection in log f (a fixed count of steps)."""
    _nums(nums)
    steps = _count("steps", steps, 1)
    # the phase falls from 0 through -90 to -180 degrees: Re(H) > 0 below f0, < 0 above
    return _bisect_log(lambda f: gain(nums, f).real, *_bracket(nums), "phase -90 degrees", steps)


def q_factor(nums: FilterNumbers) -> float:
    """Q = |H(f0)| / |H(20 Hz)| at the -90 degree frequency f0 (for a second-order low-pass, |H(j w0)| = Q H(0))."""
    _nums(nums)
    return abs(gain(nums, natural_hz(nums))) / abs(gain(nums, REF_HZ))


def _grid_max(fn, lo_hz: float, hi_hz: float, points: int, what: str) -> tuple[float, float, bool]:
    """The largest fn(f) over a log grid (points, lo to hi), refined by golden-section search in log f (a fixed
    count, GOLDEN_STEPS) between the largest's neighbours: (value, f, at the grid's low end). A largest value at
    the grid's low end is returned as it is (the greatest lies at or below lo); at its top end it is refused."""
    grid = np.geomspace(lo_hz, hi_hz, points)
    vals = [fn(float(f)) for f in grid]
    i = int(np.argmax(vals))
    if i == 0:
        return vals[0], float(grid[0]), True
    if i == points - 1:
        raise ConloopError(f"synthsim: {what}: the largest is at the grid's top, {grid[-1]:.4g} Hz")
    best_v, best_f = vals[i], float(grid[i])
    a, b = math.log(grid[i - 1]), math.log(grid[i + 1])
    r = (math.sqrt(5.0) - 1.0) / 2.0
    c, d = b - r * (b - a), a + r * (b - a)
    fc_, fd_ = fn(math.exp(c)), fn(math.exp(d))
    for _ in range(GOLDEN_STEPS):
        if fc_ > fd_:
            b, d, fd_ = d, c, fc_
            c = b - r * (b - a)
            fc_ = fn(math.exp(c))
        else:
            a, c, fc_ = c, d, fd_
            d = a + r * (b - a)
            fd_ = fn(math.exp(d))
    for v, x in ((fc_, c), (fd_, d)):
        if v > best_v:
            best_v, best_f = v, math.exp(x)
    return best_v, best_f, False


def peaking_db(nums: FilterNumbers, points: int = PEAK_POINTS) -> float:
    """The largest |H| over a log grid (points, 20 Hz to 3 fc_formula_hz), refined between the largest's
    neighbours, over |H(20 Hz)|, in dB: 0 when |H| only falls (a Butterworth)."""
    _nums(nums)
    points = _count("points", points, 3)
    top, _, _ = _grid_max(lambda f: abs(gain(nums, f)), REF_HZ, PEAK_TOP * fc_formula_hz(nums), points, "peaking")
    return 20.0 * math.log10(top / abs(gain(nums, REF_HZ)))


def thd_pct(nums: FilterNumbers, f_hz: float = THD_HZ, out_amp_a: float | None = None) -> float:
    """THD of i_out, harmonics 2 to 10 over the fundamental, in %, with the input sized by the small-signal
    gain so that the output amplitude is out_amp_a (default Iq/2)."""
    _nums(nums)
    f_hz = _positive("f_hz", f_hz)
    out_amp_a = _positive("out_amp_a", nums.iq_a / 2.0 if out_amp_a is None else out_amp_a)
    amp_in = out_amp_a / abs(gain(nums, f_hz))
    r = check_settled(sine_response(nums, f_hz, amp_in, _settle_periods(nums, f_hz), MEASURE_PERIODS), "thd")
    return thd_of(r.i_out_a, POINTS_PER_PERIOD)


def thd_of(samples, points_per_period: int) -> float:
    """THD in % of a waveform sampled evenly over whole periods: harmonics 2 to HARMONICS_MAX over the
    fundamental, each by projection."""
    x = np.asarray(samples, dtype=float)
    points_per_period = _count("points_per_period", points_per_period, 2 * HARMONICS_MAX + 1)
    if x.size == 0 or x.size % points_per_period or not np.all(np.isfinite(x)):
        raise ConloopError(f"synthsim: THD needs finite samples over whole periods of {points_per_period}, "
                           f"not {x.size}")
    mags = np.abs([_project(x, points_per_period, k) for k in range(HARMONICS_MAX + 1)])
    if not mags[1] > 1e-9 * float(np.max(np.abs(x))):
        raise ConloopError("synthsim: THD of a waveform without a fundamental")
    return float(100.0 * math.sqrt(float(np.sum(mags[2:] ** 2))) / mags[1])


@dataclass(frozen=True)
class IxPeak:
    """The largest I_x (A) over a steady-state period, the frequency it was found at, and whether that is the
    low end of the grid (then the peak lies at or below 20 Hz, towards dc)."""

    ix_peak_a: float
    f_hz: float
    at_grid_edge: bool = False


def _ix_max(nums: FilterNumbers, amp_a: float, f_hz: float) -> float:
    """The largest I_x over the last measured period: the largest sample, refined by a parabola through it and
    its two neighbours (the sampled top alone would read low by up to 1 - cos(pi / points) of the swing)."""
    r = sine_response(nums, f_hz, amp_a, _settle_periods(nums, f_hz), MEASURE_PERIODS, IX_POINTS_PER_PERIOD)
    last = check_settled(r, "I_x peak").ix_a[-IX_POINTS_PER_PERIOD:]
    i = int(np.argmax(last))
    lo, mid, hi = last[i - 1], last[i], last[(i + 1) % last.size]   # the period wraps round
    curve = lo - 2.0 * mid + hi
    return float(mid - (hi - lo) ** 2 / (8.0 * curve)) if curve < 0.0 else float(mid)


def peak_ix(nums: FilterNumbers, amp_a: float, f_hz: float | None = None, points: int = IX_GRID_POINTS) -> IxPeak:
    """The largest I_x over a steady-state period at f_hz (sampled at IX_POINTS_PER_PERIOD); with f_hz None, the
    largest over a log grid (points, 20 Hz to 2 fc_formula_hz), refined between the largest's neighbours."""
    _nums(nums)
    amp_a = _positive("amp_a", amp_a)
    if f_hz is not None:
        f_hz = _positive("f_hz", f_hz)
        return IxPeak(_ix_max(nums, amp_a, f_hz), f_hz)
    points = _count("points", points, 3)
    top, f_top, edge = _grid_max(lambda f: _ix_max(nums, amp_a, f), REF_HZ, IX_TOP * fc_formula_hz(nums), points,
                                 "I_x peak")
    return IxPeak(top, f_top, edge)


@dataclass(frozen=True)
class SimFigure:
    value: float
    unit: str
    what: str


def figures(nums: FilterNumbers, ix_amp_a: float | None = None) -> dict[str, SimFigure]:
    """Every figure of this simulation, by name, for conloop.synth to print beside its predictions."""
    _nums(nums)
    ix_amp_a = _positive("ix_amp_a", IX_AMP_REL * nums.iq_a if ix_amp_a is None else ix_amp_a)
    fc = cutoff_hz(nums)
    ix = peak_ix(nums, ix_amp_a)
    out = {
        "fc_hz": SimFigure(fc, "Hz", "-3 dB frequency, |H| = |H(20 Hz)| / sqrt 2"),
        "f0_hz": SimFigure(natural_hz(nums), "Hz", "frequency of -90 degrees phase"),
        "gain_20hz_db": SimFigure(20.0 * math.log10(abs(gain(nums, REF_HZ))), "dB", "|H(20 Hz)|"),
        "peak_db": SimFigure(peaking_db(nums), "dB", "largest |H| from 20 Hz to 3 fc_formula over |H(20 Hz)|"),
        "q": SimFigure(q_factor(nums), "", "|H(f0)| / |H(20 Hz)|"),
        "thd_pct": SimFigure(thd_pct(nums), "%", "THD at 100 Hz, output amplitude Iq/2, harmonics 2 to 10"),
        "ix_amp_over_iq": SimFigure(ix_amp_a / nums.iq_a, "", "input amplitude of the I_x peak figures"),
        "ix_peak_over_iq": SimFigure(ix.ix_peak_a / nums.iq_a, "", "largest I_x over frequency, over Iq"),
        "ix_peak_f_over_fc": SimFigure(ix.f_hz / fc, "", "frequency of the largest I_x, over fc_hz"),
    }
    return out


def format_figures(figs: Mapping[str, SimFigure]) -> str:
    """One `name = value` line a figure (the name carries the unit)."""
    return "\n".join(f"{name} = {fig.value:.6g}" for name, fig in figs.items())
