"""The tanh-stage figures of the thesis, sections 3.3.1 and 3.3.2, worked in sympy and held against a
second computation of each kind.

Physics. A tanh filter's output stage is a differential pair on the capacitor voltage (the thesis,
section 3.3.2, fig. 3.19): its tail current I_dc splits as exp(+-V_cap / 2 U_T), so the output, the
difference of the two collector currents, is
    I_out = I_dc tanh(V_cap / (2 U_T))                                   (the thesis, eqn 3.57)
and is confined to the class-A range -I_dc < I_out < I_dc. Used as a plain OTA (a sinusoidal
V_cap = A sin(wt) in, I_out out) the pair distorts: the thesis finds -40 dB THD at A = 0.7 U_T with a
fundamental of 0.34 I_dc, and from it a 9.5 dB dynamic-range gain for a tanh filter, which linearises
the pair globally and so may swing its output over the whole class-A range, up to I_dc. Read the other
way, a sinusoidal output I_out = m I_dc sin(wt) (eqn 3.55) needs a capacitor amplitude
    V_cap,amp = 2 U_T atanh(m),
0.20 and 2.94 U_T at m = 0.1 and 0.9 (section 3.3.2). The log-domain stage (section 3.3.1, eqn 3.53) is
one transistor, I_dc + I_out = I_s exp(V_cap / U_T); the same output needs a peak-to-peak swing
    V_cap,pp = U_T ln((1 + m) / (1 - m)),
the same number, since 2 atanh(m) = ln((1 + m) / (1 - m)); the thesis gives 0.20 and 2.94 U_T there too.

The series. With a = A / (2 U_T), I_out / I_dc = tanh(a sin(wt)). The Taylor series of tanh x to x^31 is
taken in sympy, x = a (z - 1/z) / 2i substituted (z = exp(i wt)) and expanded; the coefficient of z^n
times 2i is b_n(a), the n-th sine coefficient, a polynomial in a with rational coefficients (b_1 = a -
a^3/4 + a^5/12 ..., b_3 = a^3/12 - a^5/24 ..., b_5 = a^5/120 ...). Even harmonics are zero: tanh is odd
and a sine is half-wave symmetric. The polynomials are then evaluated at a = A / 2.

THD = sqrt(b_2^2 + ... + b_31^2) / b_1, in dB as 20 log10. It sums harmonics 2 to 31 (the even ones are
zero in the series; the FFT includes them, so an even-order fault would show). Why that is enough: tanh
has its nearest poles at x = +-i pi/2, so (1) its Taylor terms fall by (2a/pi)^2 an order, 0.050 at
a = 0.35, and the terms past x^31 are some 1e-21 of the kept ones, and (2) the Fourier coefficients of
tanh(a sin wt) fall as exp(-n asinh(pi/(2a))), about 0.11 a harmonic at a = 0.35: the 3rd gives all but
6e-4 dB of the THD and everything past the 31st is below 1e-30. The series is refused above
A = 1.5 U_T (a = 0.75: the terms past x^31 some 5e-11 of the kept ones), where it still agrees with the
FFT to 1e-11 I_dc; at 3 U_T its THD is off by 2.6 dB.

Second computations. The THD and fundamental again from a numpy FFT of I_dc tanh(V / 2 U_T) sampled over
whole periods (harmonic n in bin n * periods, amplitude 2 |X| / N), held to the series within 0.1 dB
and 1e-4 I_dc: a factor of 2 in the argument (tanh(V / U_T)) moves the THD by some 11 dB and the
fundamental by 0.29 I_dc, and a swapped harmonic (the 5th read as the 3rd) moves the THD by some
35 dB. The capacitor amplitudes and the log stage's swing again by bisection on tanh and on exp (a fixed
count of steps), held to the closed forms within 1e-9 U_T.

The dynamic-range gain. 20 log10(I_dc / I_fund): the tanh filter swings to I_dc, the OTA only to its
fundamental at -40 dB THD. It is worked at the amplitude where the series' THD is exactly -40 dB (about
0.703 U_T) and at the thesis's 0.7 U_T; both come out near 9.4 dB against the thesis's 9.5 dB (which
20 log10(1 / 0.335) would give). It is printed beside the thesis's figure and never judged, as are the
-40 dB amplitude and the ratio of the two capacitor swings (the thesis rounds it to 14.6 in 3.3.2 and
14.7 in 3.3.1).

Figures with a tolerance are judged (met or missed). U_T and I_dc are the units: amplitudes in U_T,
currents in I_dc.
"""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from typing import Callable

import numpy as np
import sympy as sp

from . import ConloopError

# --- the thesis's figures (section 3.3.2, with 3.3.1 for the log stage) and their tolerances ---
THESIS_AMPLITUDE_UT = 0.7          # OTA input amplitude giving the typical -40 dB THD
THESIS_THD_DB = -40.0
THD_TOL_DB = 0.5
THESIS_FUND_IDC = 0.34             # fundamental of I_out at that amplitude
FUND_TOL_IDC = 0.005
THESIS_VCAP_UT = {0.1: 0.20, 0.9: 2.94}    # capacitor amplitude (tanh), peak-to-peak swing (log)
VCAP_TOL_UT = 0.005
THESIS_DR_GAIN_DB = 9.5            # printed beside the project's, never judged
THESIS_SWING_RATIO = (14.6, 14.7)  # 3.3.2 and 3.3.1 round 2.944 / 0.2007 differently; never judged

# --- the series and the FFT ---
SERIES_ORDER = 31                  # highest power of x kept of tanh x; also the highest harmonic
HARMONIC_MAX = SERIES_ORDER        # THD sums harmonics 2..HARMONIC_MAX
SERIES_AMPLITUDE_MAX_UT = 1.5      # a = 0.75: terms past x^31 some 5e-11 of the kept ones
FFT_POINTS = 4096
FFT_PERIODS = 4
THD_AGREE_DB = 0.1                 # FFT against series
FUND_AGREE_IDC = 1e-4

# --- the numeric inversions ---
BRACKET_STEPS = 64                 # doublings allowed to bracket the root
BISECT_STEPS = 200                 # halvings: past double precision long before the last
INVERSION_TOL_UT = 1e-9            # bisection against the closed form
THD_SEARCH_UT = (0.05, SERIES_AMPLITUDE_MAX_UT)   # where the -40 dB amplitude is searched


def tanh_stage(v_ut: np.ndarray | float) -> np.ndarray | float:
    """I_out / I_dc of the differential pair for V_cap in U_T (the thesis, eqn 3.57)."""
    return np.tanh(np.asarray(v_ut, dtype=float) / 2.0)


# ----------------------------------------------------------------------------------------------------
# inputs

def _finite(value: float, what: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ConloopError(f"{what} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ConloopError(f"{what} must be finite, got {value}")
    return value


def check_amplitude(amplitude_ut: float, limit_ut: float | None = None) -> float:
    """An input amplitude in U_T: finite, above zero, and at most limit_ut when one is given."""
    amplitude_ut = _finite(amplitude_ut, "the amplitude")
    if amplitude_ut <= 0.0:
        raise ConloopError(f"the amplitude must be above zero, got {amplitude_ut} U_T")
    if limit_ut is not None and amplitude_ut > limit_ut:
        raise ConloopError(f"the tanh series to x^{SERIES_ORDER} holds only up to {limit_ut} U_T, "
                           f"got {amplitude_ut} U_T (use the FFT)")
    return amplitude_ut


def check_modulation(m: float) -> float:
    """A modulation depth: the class-A range of both stages needs 0 < m < 1 (the thesis, 3.3.1, 3.3.2)."""
    m = _finite(m, "the modulation depth m")
    if not 0.0 < m < 1.0:
        raise ConloopError(f"the modulation depth m must lie in (0, 1), got {m}")
    return m


def min_fft_points(periods: int) -> int:
    """The fewest samples for `periods` periods that keep harmonic HARMONIC_MAX below Nyquist."""
    return 2 * HARMONIC_MAX * periods + 1


def _check_fft(points: int, periods: int) -> None:
    for value, what in ((points, "FFT points"), (periods, "FFT periods")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ConloopError(f"{what} must be a whole number, got {value!r}")
    if periods < 1:
        raise ConloopError(f"the FFT needs at least one whole period, got {periods}")
    if points < min_fft_points(periods):
        raise ConloopError(f"too few FFT points: {points} over {periods} periods puts harmonic "
                           f"{HARMONIC_MAX} at or past Nyquist; need at least {min_fft_points(periods)}")


# ----------------------------------------------------------------------------------------------------
# the series, in sympy

A_SYM = sp.Symbol("a", positive=True)      # a = A / (2 U_T), the argument's amplitude


@functools.lru_cache(maxsize=None)
def harmonic_polynomials(order: int = SERIES_ORDER) -> dict[int, sp.Expr]:
    """b_n(a), n = 1..order: the sine coefficients of tanh(a sin wt) from its Taylor series to x^order.

    With z = exp(i wt), sin wt = (z - 1/z) / 2i, and a sum of b_n sin(n wt) has b_n / 2i as its
    coefficient of z^n; so b_n = 2i [z^n] tanh-series(a (z - 1/z) / 2i)."""
    if order < 3 or order % 2 == 0:
        raise ConloopError(f"the series order must be odd and at least 3, got {order}")
    x, z = sp.symbols("x z")
    taylor = sp.series(sp.tanh(x), x, 0, order + 2).removeO()
    laurent = sp.expand(taylor.subs(x, A_SYM * (z - 1 / z) / (2 * sp.I)))
    polys = {n: sp.expand(2 * sp.I * laurent.coeff(z, n)) for n in range(1, order + 1)}
    for n, poly in polys.items():      # a sine series of a real odd function: real, odd-only
        if poly.has(sp.I) or (n % 2 == 0 and poly != 0):
            raise ConloopError(f"the series gave a complex or even-order b_{n} = {poly}")
    return polys


@functools.lru_cache(maxsize=None)
def _harmonic_functions(order: int = SERIES_ORDER) -> dict[int, Callable[[float], float]]:
    return {n: sp.lambdify(A_SYM, poly, "math") for n, poly in harmonic_polynomials(order).items()}


def harmonics_of_argument(a: float) -> dict[int, float]:
    """b_n, n = 1..HARMONIC_MAX, of tanh(a sin wt), evaluated from the series (a is the argument's
    amplitude, A / (2 U_T) for the thesis's stage)."""
    a = _finite(a, "the argument's amplitude a")
    if not 0.0 < a <= SERIES_AMPLITUDE_MAX_UT / 2.0:
        raise ConloopError(f"the argument's amplitude a must lie in (0, {SERIES_AMPLITUDE_MAX_UT / 2.0}] for "
                           f"the tanh series to x^{SERIES_ORDER}, got {a}")
    return {n: float(f(a)) for n, f in _harmonic_functions().items()}


def series_harmonics(amplitude_ut: float) -> dict[int, float]:
    """b_n in I_dc of I_dc tanh(V / 2 U_T) for V = amplitude_ut U_T sin wt, from the series."""
    amplitude_ut = check_amplitude(amplitude_ut, SERIES_AMPLITUDE_MAX_UT)
    return harmonics_of_argument(amplitude_ut / 2.0)


# ----------------------------------------------------------------------------------------------------
# the FFT, in numpy

def fft_harmonics(amplitude_ut: float, points: int = FFT_POINTS, periods: int = FFT_PERIODS,
                  stage: Callable = tanh_stage) -> dict[int, float]:
    """Harmonic amplitudes |b_n| in I_dc, n = 1..HARMONIC_MAX, of stage(V) for V = amplitude_ut sin wt,
    sampled at `points` equal steps over `periods` whole periods: harmonic n is bin n * periods."""
    amplitude_ut = check_amplitude(amplitude_ut)
    _check_fft(points, periods)
    phase = 2.0 * np.pi * periods * np.arange(points) / points
    samples = np.asarray(stage(amplitude_ut * np.sin(phase)), dtype=float)
    if samples.shape != (points,) or not np.all(np.isfinite(samples)):
        raise ConloopError("the stage gave no finite sample for each point")
    spectrum = 2.0 * np.abs(np.fft.rfft(samples)) / points
    return {n: float(spectrum[n * periods]) for n in range(1, HARMONIC_MAX + 1)}


# ----------------------------------------------------------------------------------------------------
# figures of the spectrum

def fundamental(harmonics: dict[int, float]) -> float:
    """|b_1|, the fundamental's amplitude."""
    if 1 not in harmonics:
        raise ConloopError("no fundamental among the harmonics")
    b1 = abs(_finite(harmonics[1], "the fundamental"))
    if b1 == 0.0:
        raise ConloopError("the fundamental is zero: no THD")
    return b1


def thd_db(harmonics: dict[int, float]) -> float:
    """20 log10(sqrt(b_2^2 + ... + b_HARMONIC_MAX^2) / |b_1|); every one of them must be given."""
    missing = [n for n in range(2, HARMONIC_MAX + 1) if n not in harmonics]
    if missing:
        raise ConloopError(f"THD needs harmonics 2..{HARMONIC_MAX}; missing {missing}")
    b1 = fundamental(harmonics)
    power = sum(_finite(harmonics[n], f"harmonic {n}") ** 2 for n in range(2, HARMONIC_MAX + 1))
    if power == 0.0:
        raise ConloopError("every harmonic is zero: THD is minus infinity dB")
    return 20.0 * math.log10(math.sqrt(power) / b1)


def amplitude_at_thd(target_db: float = THESIS_THD_DB) -> float:
    """The input amplitude in U_T at which the series' THD is target_db (THD rises with amplitude),
    by bisection over THD_SEARCH_UT."""
    target_db = _finite(target_db, "the THD target")
    lo, hi = THD_SEARCH_UT
    if not thd_db(series_harmonics(lo)) <= target_db <= thd_db(series_harmonics(hi)):
        raise ConloopError(f"a THD of {target_db} dB lies outside {lo}..{hi} U_T")
    for _ in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        if mid in (lo, hi):
            break
        lo, hi = (mid, hi) if thd_db(series_harmonics(mid)) < target_db else (lo, mid)
    return 0.5 * (lo + hi)


def dr_gain_db(fund_idc: float) -> float:
    """20 log10(I_dc / I_fund): the tanh filter swings to I_dc, the OTA only to its fundamental at the
    distortion level (the thesis, section 3.3.2)."""
    fund_idc = _finite(fund_idc, "the fundamental")
    if not 0.0 < fund_idc <= 1.0:
        raise ConloopError(f"the fundamental must lie in (0, 1] I_dc, got {fund_idc}")
    return 20.0 * math.log10(1.0 / fund_idc)


# ----------------------------------------------------------------------------------------------------
# capacitor amplitudes: closed forms (sympy) and bisection

M_SYM = sp.Symbol("m", positive=True)
UT_SYM = sp.Symbol("U_T", positive=True)
IDC_SYM, IS_SYM = sp.symbols("I_dc I_s", positive=True)
# tanh stage (eqn 3.57): I_dc tanh(V / 2 U_T) = m I_dc at the peak
TANH_AMPLITUDE = 2 * UT_SYM * sp.atanh(M_SYM)
# log stage (eqn 3.53): V = U_T ln((I_dc + I_out) / I_s), from I_out = -m I_dc to +m I_dc
LOG_SWING_PP = sp.expand_log(UT_SYM * sp.log(IDC_SYM * (1 + M_SYM) / IS_SYM)
                             - UT_SYM * sp.log(IDC_SYM * (1 - M_SYM) / IS_SYM), force=True)


def tanh_cap_amplitude_ut(m: float) -> float:
    """2 atanh(m): the tanh stage's capacitor amplitude in U_T for I_out = m I_dc sin wt."""
    m = check_modulation(m)
    return float(TANH_AMPLITUDE.subs({M_SYM: m, UT_SYM: 1}))


def log_swing_pp_ut(m: float) -> float:
    """ln((1 + m) / (1 - m)): the log stage's peak-to-peak capacitor swing in U_T for the same output."""
    m = check_modulation(m)
    return float(LOG_SWING_PP.subs({M_SYM: m, UT_SYM: 1}))


def invert(f: Callable[[float], float], target: float, start: float = 0.0) -> float:
    """The v with f(v) = target, for an increasing f, by bisection: the bracket grows by doubling from
    start +- 1 (at most BRACKET_STEPS times), then is halved BRACKET_STEPS times."""
    lo, hi, width = start - 1.0, start + 1.0, 1.0
    for _ in range(BRACKET_STEPS):
        if f(lo) <= target <= f(hi):
            break
        width *= 2.0
        lo, hi = (lo - width, hi) if f(lo) > target else (lo, hi + width)
    else:
        raise ConloopError(f"no bracket of {target} within {BRACKET_STEPS} doublings")
    for _ in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        if mid in (lo, hi):
            break
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return 0.5 * (lo + hi)


def tanh_cap_amplitude_bisect_ut(m: float, stage: Callable = tanh_stage) -> float:
    """The tanh stage's capacitor amplitude by bisection on stage(V) = m."""
    m = check_modulation(m)
    return invert(lambda v: float(stage(v)), m)


def log_swing_pp_bisect_ut(m: float) -> float:
    """The log stage's peak-to-peak swing by bisection on exp(V) = 1 +- m (I_s = I_dc: it cancels)."""
    m = check_modulation(m)
    return invert(math.exp, 1.0 + m) - invert(math.exp, 1.0 - m)


# ----------------------------------------------------------------------------------------------------
# judging and printing

def within(value: float, target: float, tol: float) -> bool:
    """|value - target| <= tol, with all three finite."""
    value, target, tol = (_finite(x, what) for x, what in ((value, "a figure"), (target, "its target"),
                                                             (tol, "its tolerance")))
    if tol < 0.0:
        raise ConloopError(f"a tolerance must not be negative, got {tol}")
    return abs(value - target) <= tol


@dataclass(frozen=True)
class Figure:
    """One printed figure: its value, the figure it stands beside (the thesis's or the other
    computation's) and, when judged, the tolerance."""
    name: str
    value: float
    reference: float
    label: str                  # "thesis", "series", "atanh", ...
    ref_text: str               # the reference as printed (the thesis's own digits)
    digits: int
    tol: float | None = None    # None: printed, not judged
    note: str = ""

    @property
    def met(self) -> bool | None:
        return None if self.tol is None else within(self.value, self.reference, self.tol)

    def line(self) -> str:
        tol = f"{self.tol:g}".replace("e-0", "e-") if self.tol is not None else ""
        verdict = "not judged" if self.tol is None else f"within {tol}: {'met' if self.met else 'MISSED'}"
        note = f"; {self.note}" if self.note else ""
        return f"{self.name} = {self.value:.{self.digits}f} ({self.label} {self.ref_text}, {verdict}{note})"


def agreement(series: dict[int, float], fft: dict[int, float]) -> list[Figure]:
    """The FFT's THD and fundamental beside the series': within THD_AGREE_DB and FUND_AGREE_IDC."""
    thd_s, fund_s = thd_db(series), fundamental(series)
    return [Figure("thd_fft_db", thd_db(fft), thd_s, "series", f"{thd_s:.4f}", 4, THD_AGREE_DB),
            Figure("fund_fft_idc", fundamental(fft), fund_s, "series", f"{fund_s:.6f}", 6, FUND_AGREE_IDC)]


def _m_tag(m: float) -> str:
    return f"m{m:g}".replace(".", "p")


def figures(points: int = FFT_POINTS, periods: int = FFT_PERIODS) -> list[Figure]:
    """Every figure, in print order."""
    series = series_harmonics(THESIS_AMPLITUDE_UT)
    fund = fundamental(series)
    out = [Figure("thd_db", thd_db(series), THESIS_THD_DB, "thesis", "-40", 2, THD_TOL_DB,
                  f"series, harmonics 2..{HARMONIC_MAX} at {THESIS_AMPLITUDE_UT} U_T"),
           Figure("fund_idc", fund, THESIS_FUND_IDC, "thesis", "0.34", 4, FUND_TOL_IDC)]
    out += agreement(series, fft_harmonics(THESIS_AMPLITUDE_UT, points, periods))
    for m, thesis in THESIS_VCAP_UT.items():
        tag, closed = _m_tag(m), tanh_cap_amplitude_ut(m)
        out.append(Figure(f"vcap_{tag}_ut", closed, thesis, "thesis", f"{thesis:.2f}", 4, VCAP_TOL_UT,
                          "tanh stage, 2 atanh(m)"))
        out.append(Figure(f"vcap_bisect_{tag}_ut", tanh_cap_amplitude_bisect_ut(m), closed, "atanh",
                          f"{closed:.10f}", 10, INVERSION_TOL_UT))
    for m, thesis in THESIS_VCAP_UT.items():
        tag, closed = _m_tag(m), log_swing_pp_ut(m)
        out.append(Figure(f"log_swing_pp_{tag}_ut", closed, thesis, "thesis", f"{thesis:.2f}", 4, VCAP_TOL_UT,
                          "log stage, ln((1+m)/(1-m))"))
        out.append(Figure(f"log_swing_pp_bisect_{tag}_ut", log_swing_pp_bisect_ut(m), closed, "closed form",
                          f"{closed:.10f}", 10, INVERSION_TOL_UT))
    ratio = tanh_cap_amplitude_ut(0.9) / tanh_cap_amplitude_ut(0.1)
    out.append(Figure("vcap_ratio", ratio, THESIS_SWING_RATIO[0], "thesis", "14.6 (3.3.2), 14.7 (3.3.1)", 2,
                      note="swing at m = 0.9 over m = 0.1"))
    a40 = amplitude_at_thd(THESIS_THD_DB)
    fund40 = fundamental(series_harmonics(a40))
    out.append(Figure("amplitude_40db_ut", a40, THESIS_AMPLITUDE_UT, "thesis", "0.7", 4,
                      note=f"where the series' THD is -40 dB; fundamental {fund40:.4f} I_dc"))
    out.append(Figure("dr_gain_db", dr_gain_db(fund40), THESIS_DR_GAIN_DB, "thesis", "9.5", 2,
                      note="20 log10(I_dc / I_fund) at the -40 dB amplitude"))
    out.append(Figure("dr_gain_0p7ut_db", dr_gain_db(fund), THESIS_DR_GAIN_DB, "thesis", "9.5", 2,
                      note=f"the same at {THESIS_AMPLITUDE_UT} U_T"))
    return out


def exit_code(figs: list[Figure]) -> int:
    """1 when any judged figure missed its tolerance, else 0."""
    return 1 if any(f.met is False for f in figs) else 0


def main(points: int = FFT_POINTS, periods: int = FFT_PERIODS) -> int:
    """`conloop theory`: every figure as `name = value`, the thesis's or the other computation's beside it."""
    figs = figures(points, periods)
    print("# tanh-stage figures (the thesis, sections 3.3.1 and 3.3.2): amplitudes in U_T, currents in I_dc")
    for fig in figs:
        print(fig.line())
    missed = [f.name for f in figs if f.met is False]
    print(f"# {len(figs) - sum(f.tol is None for f in figs)} judged, "
          + (f"missed: {', '.join(missed)}" if missed else "all met")
          + f"; {sum(f.tol is None for f in figs)} printed, not judged")
    return exit_code(figs)
