"""Synthesis of the log-domain Butterworth low-pass: state equations, translinear loops, sizes, bias.

    conloop synth filters/loglpf.toml --kit K [--kit K2 | --kit K,K2] [--no-write]

Several kits in one command are synthesised first and their files written together (conloop.files):
a refusal for any kit writes nothing (make synth).

Physics (the thesis, chapter 4 and appendix A.3.1; architecture, section 4). The prototype
H(s) = 1 / (2 s^2 tau^2 + 2 s tau + 1) is written as two first-order state equations in the currents
I_out and I_x (thesis, eqs A.19):

    2 C n U_T dI_out/dt = I_o (I_x - 2 I_out),        C n U_T dI_x/dt = I_o (I_in - I_out).

Each state is the drain current of a weak-inversion device whose gate holds a grounded capacitor; with
a capacitor on a gate the exponential's voltage is n U_T (thesis, section 4.5.2), so the capacitor
current is I_C = C n U_T dI/dt / I (thesis, section 4.3.2, the log-domain definition of eq. 4.11).
Substituting (thesis, section 4.3.2) gives the translinear loops (thesis, section 4.4):

    loop A:  I_out (I_C1 + 2 I_o) = I_o I_x       I_C1 = I_A - 2 I_o: a dc sink across C1 damps
                                                  (linear damping, thesis section 3.3.1)
    loop B:  I_x I_b1 = I_o I_in                  I_C2 = I_b1 - I_b2: a mirror subtracts
    loop C:  I_x I_b2 = I_o I_out

Each loop is folded (thesis, section 5.3): the state devices' gates are the capacitor nodes X (C2) and
Y (C1), and each loop's other pair shares a source that a servo sets so that its bias device carries
I_o; the pair's gates sit on X, Y or the input diode's gate. So the gates on X are MA, MoB and MoC, the
gates on Y are Mout, MoA and Mb2: their gate capacitance loads the nodes (design review R4), and the
node totals, not the MIM, set tau: C1_total = 2 C2_total, tau = C2_total n U_T / I_o and
f_c = I_o / (2 pi sqrt(2) C2_total n U_T). n is the kit's slope factor at the units' inversion
coefficient and source-bulk voltage (kits/<kit>/<nmos>.toml, conloop.size).

Every loop and mirror is built from one unit a polarity, at one current density (architecture,
section 5): with Iq = k I_o (k whole) the smallest current, I_b = I_o / 2 at dc, is one unit and every
device a whole number of units (loop B at k = 3: Min 6, Mx 12, MoB 2, Mb1 1, as the quad).

Mismatch (architecture, section 5). Each device's current carries a log error e_k (the unit's sigma
over sqrt(units)); the dc solution of the loop, node and mirror equations is linear in the logs, so
sympy solves it exactly and the dc gain and output offset are sums s_k e_k. Loop A drops out of both
(its x/y ratio cancels); the state I_x is a voltage on X shared by all three loops, so it has no device
and cancels too. sigma(gain) and sigma(offset) follow from the sizes; each loop file is sized by
conloop.size to its share of the offset row (the tighter of the two) with the margin of section 5, and
the filter takes the largest NMOS unit of its loops for all NMOS devices.

Not modelled here (named in doc/synthesis.md): the systematic mean from drain-voltage differences
(the generator matches drains, design review R2), junction leakage, and the drains' junction
capacitance on X and Y (fF against pF).
"""

from __future__ import annotations

import hashlib
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import sympy as sp

from . import ConloopError
from .files import read_toml, write_all
from .kits import KITS, get_kit
from .loop import Loop, load_loop, pick_largest
from .size import (MARGIN, Sizer, TEMP_C, check, device_params, evaluate, kit_names, size_loop, unit_counts)
from .tomlout import dumps
from .weak import thermal_voltage_v

T0_K = 273.15
DB_PER_NEPER = 20 / math.log(10)
FILTER_KEYS = {"name", "prototype", "cutoff", "bias", "signal", "temperature"}
KIT_KEYS = ("iq_na", "capacitor", "mim_unit_um", "mim_share_min", "vsb_v", "lifted_diodes", "ic_max",
            "leak_share_max_pct")          # a kit's section: every one, in the filter file's order
U_MAX = 4.0                  # the loop files' frequency signal u = f / f_c runs 0 .. U_MAX
CLASS_A_POINTS = 4001        # the frequency grid of the class-A sweep, 0 .. U_MAX
LOOP_A_FC_PCT = 5.0          # loop A's error moves f_c by half of it: sized so that 3 sigma(f_c) stays within
                             # the prediction bound of architecture section 6 (5 %), with margin
RESERVE = 1e-3               # the sizing's reserve on the offset row, as a share of it
ITERATIONS = 8               # the fixed count of the sizing's outer iterations (targets, tuning range)


# --- the filter file ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class KitChoice:
    iq_a: float                          # the quiescent current at the 1 kHz bias, 27 C
    capacitor: str
    mim_unit_um: float                   # the side of the square MIM unit
    mim_share_min: float
    vsb_v: float
    lifted_diodes: bool
    ic_max: float
    leak_share_max_pct: float            # the gates' leakage on C2's node over I_b, ff 85 C, 1 kHz bias


@dataclass(frozen=True)
class Filter:
    name: str
    path: str
    fc_hz: float
    tuning_hz: tuple[float, float]
    k: int                               # Iq = k I_o
    amplitude: float
    temp_c: tuple[float, float]
    kits: dict[str, KitChoice]


def load_filter(path: str | Path, as_path: str | None = None) -> Filter:
    """Read and check the hand-written filter file; any fault is a ConloopError naming it. The outputs
    name it as `as_path` (its path from the project's root) where given."""
    path = Path(path)
    data = read_toml(path, "filter file")
    src = str(path)
    extra = sorted(set(data) - FILTER_KEYS - set(KITS))
    if extra:
        raise ConloopError(f"{src}: unknown entries {extra} (a filter file has {sorted(FILTER_KEYS)} and a "
                           f"section for each kit it is synthesised for: {', '.join(KITS)})")
    missing = sorted(FILTER_KEYS - set(data))
    if missing:
        raise ConloopError(f"{src}: lacks {', '.join(missing)} (a filter file has {', '.join(sorted(FILTER_KEYS))})")
    proto = _table(data, "prototype", src)
    if proto.get("family") != "butterworth" or proto.get("response") != "lowpass":
        raise ConloopError(f"{src}: [prototype] must be a butterworth lowpass (the state equations of the thesis, "
                           f"appendix A.3.1), got {proto.get('family')!r} {proto.get('response')!r}")
    order = proto.get("order")
    if order != 2 or isinstance(order, bool):
        raise ConloopError(f"{src}: [prototype] order must be 2 (the two states I_out and I_x), got {order!r}")
    cut = _table(data, "cutoff", src)
    fc = _positive(cut.get("fc_hz"), "[cutoff] fc_hz", src)
    tuning = cut.get("tuning_hz")
    if not (isinstance(tuning, list) and len(tuning) == 2):
        raise ConloopError(f"{src}: [cutoff] tuning_hz must be [lowest, highest], got {tuning!r}")
    lo, hi = (_positive(v, "[cutoff] tuning_hz", src) for v in tuning)
    if not lo <= fc <= hi:
        raise ConloopError(f"{src}: [cutoff] the tuning range {lo:g} .. {hi:g} Hz must hold fc_hz = {fc:g}")
    bias = _table(data, "bias", src)
    if set(bias) != {"iq_over_io"}:
        raise ConloopError(f"{src}: [bias] holds iq_over_io alone (each kit's section its iq_na), got {sorted(bias)}")
    k = bias.get("iq_over_io")
    if isinstance(k, bool) or not isinstance(k, int) or k < 1:
        raise ConloopError(f"{src}: [bias] iq_over_io must be a whole number of at least 1 (every device a whole "
                           f"number of units), got {k!r}")
    amp = _positive(_table(data, "signal", src).get("amplitude"), "[signal] amplitude", src)
    temp = _table(data, "temperature", src)
    t_min = _number(temp.get("min_c"), "[temperature] min_c", src)
    t_max = _number(temp.get("max_c"), "[temperature] max_c", src)
    if t_min > t_max:
        raise ConloopError(f"{src}: [temperature] min_c is above max_c")
    kits = {}
    for kit in KITS:
        if kit not in data:
            continue
        table = _table(data, kit, src)
        missing = [key for key in KIT_KEYS if key not in table]
        extra = sorted(set(table) - set(KIT_KEYS))
        if missing or extra:
            faults = ([f"lacks {', '.join(missing)}"] if missing else []) + (
                [f"has the unknown {'key' if len(extra) == 1 else 'keys'} {', '.join(extra)}"] if extra else [])
            raise ConloopError(f"{src}: [{kit}] {' and '.join(faults)} (a kit's section holds each of "
                               f"{', '.join(KIT_KEYS)})")
        if table["capacitor"] not in ("gates", "sources"):
            raise ConloopError(f"{src}: [{kit}] capacitor must be gates or sources, got {table['capacitor']!r}")
        if table["capacitor"] != "gates":
            raise ConloopError(f"{src}: [{kit}] capacitor = {table['capacitor']!r}: conloop synth builds the "
                               f"filter with its capacitors on gates (the design study, doc/synthesis.md)")
        share = _number(table["mim_share_min"], f"[{kit}] mim_share_min", src)
        if not 0 < share <= 1:
            raise ConloopError(f"{src}: [{kit}] mim_share_min must lie in (0, 1], got {share:g}")
        if not isinstance(table["lifted_diodes"], bool):
            raise ConloopError(f"{src}: [{kit}] lifted_diodes must be true or false")
        vsb = _number(table["vsb_v"], f"[{kit}] vsb_v", src)
        if vsb < 0:
            raise ConloopError(f"{src}: [{kit}] vsb_v must be zero or above")
        kits[kit] = KitChoice(_positive(table["iq_na"], f"[{kit}] iq_na", src) * 1e-9, table["capacitor"],
                              _positive(table["mim_unit_um"], f"[{kit}] mim_unit_um", src), share, vsb, table["lifted_diodes"],
                              _positive(table["ic_max"], f"[{kit}] ic_max", src),
                              _positive(table["leak_share_max_pct"], f"[{kit}] leak_share_max_pct", src))
    return Filter(str(data["name"]), as_path or src, fc, (lo, hi), k, amp, (t_min, t_max), kits)


def _table(data, key, src) -> dict:
    table = data.get(key)
    if not isinstance(table, dict):
        raise ConloopError(f"{src}: [{key}] must be a table, got {table!r}")
    return table


def _number(value, what, src) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConloopError(f"{src}: {what} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, what, src) -> float:
    number = _number(value, what, src)
    if number <= 0:
        raise ConloopError(f"{src}: {what} must be above zero, got {number:g}")
    return number


# --- the state equations, H(s), the class-A bound -------------------------------------------------------

s = sp.Symbol("s")


def transfer(c1, c2, io_a, io_b, phi, sink=None, lam: dict | None = None) -> sp.Expr:
    """H(s) = i_out / i_in of the loops, linearised by sympy about their dc point (numbers or symbols).

    The large-signal equations: C1 phi dI_out/dt = I_out (I_A - sink), C2 phi dI_x/dt = I_x (I_b1 - I_b2),
    with loop A: I_A = lam_A I_oA I_x / I_out, loop B: I_b1 = lam_B I_oB I_in / I_x, loop C:
    I_b2 = lam_C I_oB I_out / I_x (the loops' area ratios lam, 1 nominally; sink = 2 I_oA nominally).
    Output: i_out = +I_out (the block delivers I_out - Iq at its port: the sign of design review case 1)."""
    lam = {"A": 1, "B": 1, "C": 1, **(lam or {})}
    general = _transfer_symbolic()
    values = dict(zip(_SYMBOLS, (c1, c2, io_a, io_b, phi, 2 * io_a if sink is None else sink,
                                 lam["A"], lam["B"], lam["C"])))
    return sp.cancel(general.subs(values))


_SYMBOLS = sp.symbols("C_1 C_2 I_oA I_oB phi I_sink lambda_A lambda_B lambda_C", positive=True)
_CACHE: dict = {}


def _transfer_symbolic() -> sp.Expr:
    """H(s) in symbols, solved once: the dc point of the state equations, their Jacobian, (sI - J)^-1 b."""
    if "h" in _CACHE:
        return _CACHE["h"]
    c1, c2, io_a, io_b, phi, sink, lam_a, lam_b, lam_c = _SYMBOLS
    i_in, i_out, i_x = sp.symbols("I_in I_out I_x", positive=True)
    i_a = lam_a * io_a * i_x / i_out
    i_b1 = lam_b * io_b * i_in / i_x
    i_b2 = lam_c * io_b * i_out / i_x
    f_out = i_out * (i_a - sink) / (c1 * phi)           # dI_out/dt
    f_x = i_x * (i_b1 - i_b2) / (c2 * phi)              # dI_x/dt
    q = sp.Symbol("Q", positive=True)                   # the dc input
    dc = sp.solve([f_out.subs(i_in, q), f_x.subs(i_in, q)], [i_out, i_x], dict=True)
    if len(dc) != 1:
        raise ConloopError(f"the loops have {len(dc)} positive dc points, not one")
    point = {i_in: q, **dc[0]}
    jac = sp.Matrix([[sp.diff(f, v).subs(point) for v in (i_out, i_x)] for f in (f_out, f_x)])
    b = sp.Matrix([sp.diff(f, i_in).subs(point) for f in (f_out, f_x)])
    state = (s * sp.eye(2) - jac).LUsolve(b)
    _CACHE["h"] = sp.factor(sp.cancel(state[0]))
    if _CACHE["h"].has(q):
        raise ConloopError(f"H(s) depends on the dc input: {_CACHE['h']}")
    return _CACHE["h"]


def butterworth(tau: sp.Expr) -> sp.Expr:
    """The prototype: the second-order Butterworth low-pass with f_c = 1 / (2 pi sqrt(2) tau)."""
    return 1 / (2 * s ** 2 * tau ** 2 + 2 * s * tau + 1)


def cutoff_of(h: sp.Expr) -> float:
    """The -3 dB frequency (Hz) of a second-order low-pass H(s) = b0 / (a2 s^2 + a1 s + a0) with numbers:
    |H(j w)|^2 = b0^2 / ((a0 - a2 w^2)^2 + a1^2 w^2) = |H(0)|^2 / 2, a quadratic in w^2 with one positive root."""
    num, den = (sp.Poly(x, s) for x in sp.fraction(sp.together(h)))
    if num.degree() != 0 or den.degree() != 2:
        raise ConloopError(f"not a second-order low-pass: {h}")
    a2, a1, a0 = (float(c) for c in den.all_coeffs())
    roots = [r.real for r in np.roots([a2 ** 2, a1 ** 2 - 2 * a0 * a2, -a0 ** 2]) if abs(r.imag) < 1e-12 * abs(r) and r.real > 0]
    if len(roots) != 1:
        raise ConloopError(f"the response has {len(roots)} -3 dB frequencies, not one")
    return math.sqrt(roots[0]) / (2 * math.pi)


def q_of(h: sp.Expr) -> float:
    """The quality factor of a second-order H(s) = b / (a2 s^2 + a1 s + a0): sqrt(a2 a0) / a1."""
    den = sp.Poly(sp.fraction(sp.together(h))[1], s)
    if den.degree() != 2:
        raise ConloopError(f"H(s) is not of the second order: {den.as_expr()}")
    a2, a1, a0 = (float(c) for c in den.all_coeffs())
    return math.sqrt(a2 * a0) / a1


def ix_gain(u: np.ndarray) -> np.ndarray:
    """|I_x / I_in| of the small signal at f / f_c = u: 2 (1 + j w tau) H(j w), w tau = u / sqrt(2)."""
    jx = 1j * u / math.sqrt(2)
    return np.abs(2 * (1 + jx) / (2 * jx ** 2 + 2 * jx + 1))


def largest_ix(samples) -> tuple[float, dict]:
    """The largest |I_x / I_in| over (value, where) samples of the sweep, and where (loop.pick_largest)."""
    return pick_largest(samples)


def class_a_bound(points: int = CLASS_A_POINTS) -> dict:
    """I_x = 2 Iq + |I_x / I_in| a Iq at its peak: it falls to zero, and the filter leaves class A, at an
    input amplitude a of 2 / peak (architecture, section 4: 2.06 near 0.49 f_c, so 0.97 Iq)."""
    u = np.linspace(0.0, U_MAX, points)
    peak, where = largest_ix(zip(ix_gain(u).tolist(), ({"u": float(x)} for x in u)))
    return {"ix_peak_over_input": peak, "ix_peak_f_over_fc": where["u"], "amplitude_max_over_iq": 2 / peak}


# --- the block's devices and its dc solution ----------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name: str
    polarity: str          # n or p
    units: int             # at one current density: the unit carries I_o / 2 at dc
    role: str
    gate: str = ""         # the capacitor node its gate loads: X, Y or none


def parts(k: int) -> list[Part]:
    """Every device of the block (the netlist's devices; the state I_x has none), with its units."""
    q = 2 * k                                            # Iq = k I_o in units of I_o / 2
    return [
        Part("Min", "n", q, "loop B: the input diode, carries Iq + i_in"),
        Part("Mout", "n", q, "loops A, C: the output state device (gate on C1)", "Y"),
        Part("MA", "n", 4, "loop A: carries I_A = I_C1 + 2 I_o", "X"),
        Part("MoA", "n", 2, "loop A: the bias device, I_o", "Y"),
        Part("Mb1", "n", 1, "loop B: carries I_b1 = I_o I_in / I_x"),
        Part("MoB", "n", 2, "loop B: the bias device, I_o", "X"),
        Part("Mb2", "n", 1, "loop C: carries I_b2 = I_o I_out / I_x", "Y"),
        Part("MoC", "n", 2, "loop C: the bias device, I_o", "X"),
        Part("Nd", "n", 2, "bias: the diode of ibias = I_o"),
        Part("N2o", "n", 4, "bias: the dc sink 2 I_o across C1"),
        Part("Nq", "n", q, "bias: the Iq replica subtracted at the output"),
        Part("Np", "n", 2, "bias: feeds the pmos bias diode"),
        Part("Pd", "p", 2, "bias: the pmos diode, I_o"),
        Part("PoA", "p", 2, "bias: I_o into MoA"),
        Part("PoB", "p", 2, "bias: I_o into MoB"),
        Part("PoC", "p", 2, "bias: I_o into MoC"),
        Part("Pq", "p", q, "bias: Iq into the input node"),
        Part("PAd", "p", 4, "mirror: the diode on MA's drain"),
        Part("PAc", "p", 4, "mirror: I_A into C1"),
        Part("Pb1d", "p", 1, "mirror: the diode on Mb1's drain"),
        Part("Pb1c", "p", 1, "mirror: I_b1 into C2"),
        Part("Pod", "p", q, "mirror: the diode on Mout's drain"),
        Part("Pout", "p", q, "mirror: I_out to the output port (restores the sign)"),
    ]


def dc_solution(k: int) -> dict:
    """The dc solution in logs (sympy, exact): ln G and the offset as sums over each device's log error.

    Equations (each a log of a product: linear), with e_X the log error of device X and c the counts:
      copies:  I_p = ibias (Np/Nd); I_oY = I_p (PoY/Pd); I_inj = I_p (Pq/Pd); I_sink = ibias (N2o/Nd);
               I_rep = ibias (Nq/Nd)                                       (each with its e's)
      Min:     I_inj = c_in I_s g                  loop A: I_A = I_oA (c_A/c_oA) x / y
      node Y:  I_A (PAc/PAd) = I_sink              loop B: I_b1 = I_oB (c_b1/c_oB) g / x
      loop C:  I_b2 = I_oC (c_b2/c_oC) y / x       node X: I_b1 (Pb1c/Pb1d) = I_b2
      Mout:    I_out = c_out I_s y;   delivered I_del = I_out (Pout/Pod)
    Gain G = I_del / I_in (the block is linear in I_in at dc); offset = ln(I_del / I_rep)."""
    table = {p.name: p for p in parts(k)}
    e = {name: sp.Symbol(f"e_{name}") for name in table}
    c = {name: sp.log(p.units) for name, p in table.items()}
    lib, lis = sp.symbols("L_ibias L_Is")
    lg, lx, ly, l_a, l_b1, l_b2, l_out = unknowns = sp.symbols("Lg Lx Ly LA Lb1 Lb2 Lout")

    def copy(ref, out, diode):
        return ref + c[out] - c[diode] + e[out] - e[diode]
    l_p = copy(lib, "Np", "Nd")
    l_oa, l_ob, l_oc = (copy(l_p, x, "Pd") for x in ("PoA", "PoB", "PoC"))
    l_inj = copy(l_p, "Pq", "Pd")
    l_sink = copy(lib, "N2o", "Nd")
    l_rep = copy(lib, "Nq", "Nd")
    equations = [
        sp.Eq(l_inj, c["Min"] + lis + lg + e["Min"]),
        sp.Eq(l_a, l_oa + c["MA"] - c["MoA"] + e["MA"] - e["MoA"] + lx - ly),
        sp.Eq(copy(l_a, "PAc", "PAd"), l_sink),
        sp.Eq(l_b1, l_ob + c["Mb1"] - c["MoB"] + e["Mb1"] - e["MoB"] + lg - lx),
        sp.Eq(l_b2, l_oc + c["Mb2"] - c["MoC"] + e["Mb2"] - e["MoC"] + ly - lx),
        sp.Eq(copy(l_b1, "Pb1c", "Pb1d"), l_b2),
        sp.Eq(l_out, c["Mout"] + lis + ly + e["Mout"]),
    ]
    solved = sp.solve(equations, unknowns, dict=True)
    if len(solved) != 1:
        raise ConloopError("the dc equations of the block have no single solution")
    sol = solved[0]
    l_del = copy(sol[l_out], "Pout", "Pod")
    ln_gain = sp.expand(l_del - l_inj)
    offset = sp.expand(l_del - l_rep)
    zero = {sym: 0 for sym in e.values()}
    gain0, offset0 = ln_gain.subs(zero), offset.subs(zero)
    if sp.simplify(gain0) != 0 or sp.simplify(offset0) != 0:
        raise ConloopError(f"the nominal block has ln G = {gain0}, offset {offset0}: the counts do not balance")
    sens_gain = {name: float(sp.diff(ln_gain, e[name])) for name in table}
    sens_offset = {name: float(sp.diff(offset, e[name])) for name in table}
    lx_dc = sp.expand(sol[lx] - lis - lib)
    return {"gain": sens_gain, "offset": sens_offset, "h0": float(sp.exp(gain0)), "ln_gain": ln_gain,
            "lx_dc": lx_dc}


def sigma_of(sens: dict[str, float], table: list[Part], sigma_unit: dict[str, float]) -> float:
    """sqrt(sum (s_k sigma_unit / sqrt(units_k))^2): a first-order sum's sigma, in the units' unit."""
    return math.sqrt(sum((sens[p.name] * sigma_unit[p.polarity]) ** 2 / p.units for p in table))


def sum_s2_n(sens: dict[str, float], table: list[Part], polarity: str) -> float:
    return sum(sens[p.name] ** 2 / p.units for p in table if p.polarity == polarity)


# --- the loop files -------------------------------------------------------------------------------------

def _currents(io_a: float, k: int, amp: float) -> dict[str, str]:
    """The filter's currents as expressions in the loop files' signals: t (the bias over its 1 kHz value,
    PTAT included), u = f / f_c and phi, the input's phase; the input Iq t (1 + a cos phi). At u = 0 and
    phi = pi/2 (the quiescent point) every current is at its dc value."""
    io = repr(io_a)
    a = repr(amp)
    d = "(1 + u**4)"
    return {
        "in": f"{k}*{io}*t*(1 + {a}*cos(phi))",
        "out": f"{k}*{io}*t*(1 + {a}*((1 - u**2)*cos(phi) + sqrt(2)*u*sin(phi))/{d})",
        "x": f"{2 * k}*{io}*t*(1 + {a}*(cos(phi) + u/sqrt(2)*(1 + u**2)*sin(phi))/{d})",
        "o": f"{io}*t",
    }


def loop_texts(flt: Filter, kit: str, io_a: float, t_range: tuple[float, float], targets: dict[str, float],
               choice: KitChoice, command: str, points: dict | None = None) -> dict[str, str]:
    """The loop files of loops A, B, C and the pmos mirror, for conloop size; `points` (bias key -> t, and
    the node totals there) adds each device's quiescent current at 300 Hz, 1 kHz and 3 kHz to the header."""
    cur = _currents(io_a, flt.k, flt.amplitude)
    t_lo, t_hi = t_range
    signals = ("[signals]                           # t: the bias over its 1 kHz value; u = f / f_c; phi: the phase\n"
               f"t = {{ min = {t_lo!r}, max = {t_hi!r}, quiescent = 1.0 }}\n"
               f"u = {{ min = 0.0, max = {U_MAX!r}, quiescent = 0.0 }}\n"
               f"phi = {{ min = 0.0, max = {2 * math.pi!r}, quiescent = {math.pi / 2!r} }}\n")
    common = (f"[temperature]\nmin_c = {flt.temp_c[0]!r}\nmax_c = {flt.temp_c[1]!r}\n")
    head = [f"generated by conloop synth (src/conloop/synth.py), do not edit; remake with",
            f"  {command}",
            f"from {flt.path}: I_o = {io_a * 1e9:.6g} nA at 1 kHz and 27 C, Iq = {flt.k} I_o, input amplitude "
            f"{flt.amplitude:g} Iq; the quiescent currents at 300 Hz, 1 kHz and 3 kHz are t = "
            f"{t_range[0]:.4g} .. {t_range[1]:.4g} times these (PTAT over the corners' temperatures included)."]

    def text(name, about, device, cw, ccw, currents, constraints, target, diodes):
        quiescent = []
        if points:
            dc = {"Mout": flt.k, "MA": 2, "MoA": 1, "Mx": 2 * flt.k, "Mb1": 0.5, "MoB": 1, "Min": flt.k,
                  "Mb2": 0.5, "MoC": 1, "P1": 0.5, "P2": 0.5}          # over I_o, at dc
            quiescent = ["quiescent currents at the predicted bias, 27 C (nA), 300 Hz / 1 kHz / 3 kHz:"] + [
                f"  {dev} " + " / ".join(f"{dc[dev] * io_a * points[key][0] * 1e9:.4g}" for key in ("300", "1k", "3k"))
                for dev in (*cw, *ccw)]
        lines = [f"# {name}: {about}"] + [f"# {h}" for h in head + quiescent] + [
            f'name = "{name}"', f'device = "{device}"', "lambda = 1", "[equation]",
            f"clockwise = {list(cw)!r}".replace("'", '"'),
            f"counterclockwise = {list(ccw)!r}".replace("'", '"'), "[currents]"]
        lines += [f'{dev} = "{expr}"' for dev, expr in currents.items()]
        if constraints:
            lines += ["[constraints]"] + [f'{key} = "{expr}"' for key, expr in constraints.items()]
        lines += [signals.rstrip(), common.rstrip(), "[target]", f"sigma3_pct = {target!r}",
                  f"ic_max = {choice.ic_max!r}", "[diodes]", f"names = {list(diodes)!r}".replace("'", '"'),
                  "[bias]", f"vsb_v = {choice.vsb_v!r}"]
        return "\n".join(lines) + "\n"
    diode_b = [] if choice.lifted_diodes else ["Min"]
    return {
        "a": text(f"{flt.name}_a_{kit}", "loop A of the filter, I_out (I_C1 + 2 I_o) = I_o I_x, folded: Mout and the "
                  "state device Mx share the common source, MA and MoA a servoed one (the thesis, section 5.3)",
                  "nmos", ("Mout", "MA"), ("MoA", "Mx"),
                  {"Mout": cur["out"], "MA": "solve", "MoA": cur["o"], "Mx": cur["x"]}, {}, targets["a"], []),
        "b": text(f"{flt.name}_b_{kit}", "loop B of the filter, I_x I_b1 = I_o I_in: Min (the input diode) beside the "
                  "state device Mx, Mb1 and MoB on a servoed source", "nmos", ("Mx", "Mb1"), ("MoB", "Min"),
                  {"Mx": cur["x"], "Mb1": "solve", "MoB": cur["o"], "Min": cur["in"]}, {}, targets["b"], diode_b),
        "c": text(f"{flt.name}_c_{kit}", "loop C of the filter, I_x I_b2 = I_o I_out: Mout beside the state device "
                  "Mx, Mb2 and MoC on a servoed source", "nmos", ("Mx", "Mb2"), ("MoC", "Mout"),
                  {"Mx": cur["x"], "Mb2": "solve", "MoC": cur["o"], "Mout": cur["out"]}, {}, targets["c"], []),
        "pmirror": text(f"{flt.name}_pmirror_{kit}", "the pmos mirror that copies I_b1 into C2 (the subtraction "
                        "I_C2 = I_b1 - I_b2), the smallest of the block's mirrors: one unit each side",
                        "pmos", ("P2",), ("P1",),
                        {"P1": f"{cur['o']}*({cur['in']})/({cur['x']})", "P2": "solve"}, {}, targets["pmirror"],
                        [] if choice.lifted_diodes else ["P1"]),
    }


# --- the synthesis --------------------------------------------------------------------------------------

@dataclass
class Result:
    kit: str
    flt: Filter
    table: list[Part]                      # every device and its units in the filter
    io_a: dict[str, float]                 # predicted I_o at 300 Hz, 1 kHz, 3 kHz, 27 C
    n: dict[str, float]
    ic: dict[str, float]
    totals_f: dict[str, tuple[float, float]]   # (C1_total, C2_total) at each bias point
    loads_f: dict[str, float]              # the gates on X and Y at the 1 kHz bias
    mim_f: dict[str, float]
    mim_units: dict[str, int]
    units: dict[str, tuple[float, float]]   # n, p -> (W, L)
    sigma_unit_pct: dict[str, float]
    sizings: dict                          # loop -> Sizing
    loop_texts: dict[str, str]
    sens: dict
    sigma_gain_db: float
    sigma_offset_pct: float
    gain_limit_db: float
    offset_limit_pct: float
    h: sp.Expr
    fc_pred_hz: float
    q_pred: float
    class_a: dict
    faults: dict
    supply_a: dict[str, float]
    area_um2: dict[str, float]             # gate area of each polarity, and the MIM's
    leak_pct: dict = field(default_factory=dict)   # the gates on X's leakage over I_b, %, by corner and bias
    sim: dict | None = None                # the second simulation (second_simulation), when run
    params_root: Path = Path("kits")       # where the kit files were read (the study reads them again)


def spec_limits(kit: str, root: Path = Path("signoff")) -> tuple[float, float]:
    """The gain row's limit (dB) and the offset row's (%) from the locked specification."""
    path = Path(root) / f"loglpf_{kit}.limits.toml"
    try:
        rows = {r["name"]: r for r in tomllib.loads(path.read_text())["spec"]}
        gain, offset = rows["gain"], rows["offset"]
        gain_db = min(abs(gain["min"]), abs(gain["max"]))
        offset_pct = min(abs(offset["min"]), abs(offset["max"]))
    except FileNotFoundError:
        raise ConloopError(f"{path}: no such specification") from None
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as err:
        raise ConloopError(f"{path}: garbled specification: no usable {err}") from None
    return gain_db, offset_pct


def synthesize(flt: Filter, kit_name: str, params_root: Path = Path("kits"), spec_root: Path = Path("signoff"),
               loops_root: Path = Path("loops"), bias_ratio: dict[str, float] | None = None) -> Result:
    """Everything `conloop synth` prints and writes, for one kit; writes nothing.

    The loops are sized over the bias range first taken as the cutoffs' ratios; n and the gate loads move
    with the bias, so the predicted I_o at 300 Hz and 3 kHz differ from those ratios by a few %: a second
    pass sizes over the predicted range (bias_ratio), and a range still short of it is an error."""
    from .caps import gate_cap_f, gate_leak_a, load_caps, mim_cap_f

    kit = get_kit(kit_name)                       # an unknown kit is named as such first, with the kits there are
    if kit_name not in flt.kits:
        raise ConloopError(f"{flt.path}: no [{kit_name}] section: {kit_name} is a kit conloop knows, but the filter "
                           f"file holds no choices for it (it has sections for "
                           f"{', '.join(flt.kits) or 'no kit'}); add a [{kit_name}] section with "
                           f"{', '.join(KIT_KEYS)}, or synthesise for a kit it has")
    choice = flt.kits[kit_name]
    nmos, pmos = (next(d for d in kit.devices.values() if d.polarity == pol) for pol in (+1, -1))
    params = {"n": device_params(kit, nmos, params_root), "p": device_params(kit, pmos, params_root)}
    caps = load_caps(kit_name, params_root)
    gain_db, offset_pct = spec_limits(kit_name, spec_root)
    base = parts(flt.k)                           # the units at I_o / 2 each; the filter's are a multiple of these
    table = base
    dc = dc_solution(flt.k)
    ut = thermal_voltage_v(TEMP_C)
    command = f"conloop synth {flt.path} --kit {kit_name}"

    # the offset row binds tighter than the gain row when its sigma, in logs, is the smaller
    sigma_off_max = offset_pct / 100 / (3 * MARGIN)
    sigma_gain_max = gain_db / DB_PER_NEPER / (3 * MARGIN)
    s_off = {pol: sum_s2_n(dc["offset"], base, pol) for pol in "np"}
    s_gain = {pol: sum_s2_n(dc["gain"], base, pol) for pol in "np"}
    units_total = {pol: sum(p.units for p in base if p.polarity == pol) for pol in "np"}

    io_1k = float(f"{choice.iq_a / flt.k:.9g}")
    ratio = bias_ratio or {"300": flt.tuning_hz[0] / flt.fc_hz, "3k": flt.tuning_hz[1] / flt.fc_hz}
    scale = 1.0                                   # the unit sigmas' targets, tightened until the rows are met
    for _ in range(ITERATIONS):
        # the unit sigmas that split the offset budget for least gate area (Lagrange: a_pol ~ sqrt(K S / N))
        k_pol = {pol: _k_of(params[pol], choice) for pol in "np"}
        weights = {pol: math.sqrt(k_pol[pol] * s_off[pol] * units_total[pol]) for pol in "np"}
        total = sum(weights.values())
        var = {pol: sigma_off_max ** 2 * weights[pol] / total for pol in "np"}
        sig_unit = {pol: scale * math.sqrt(var[pol] / s_off[pol]) * 100 for pol in "np"}      # %
        for pol in "np":
            if s_gain[pol] and sig_unit[pol] / 100 * math.sqrt(s_gain[pol]) > sigma_gain_max:
                sig_unit[pol] = scale * sigma_gain_max / math.sqrt(s_gain[pol]) * 100
        t_lo = ratio["300"] * (T0_K + flt.temp_c[0]) / (T0_K + TEMP_C)
        t_hi = ratio["3k"] * (T0_K + flt.temp_c[1]) / (T0_K + TEMP_C)
        targets = {}
        texts = loop_texts(flt, kit_name, io_1k, (t_lo, t_hi), {x: 1.0 for x in ("a", "b", "c", "pmirror")},
                           choice, command)
        loops = {name: _loop_from_text(text, loops_root / f"{flt.name}_{name}_{kit_name}.toml")
                 for name, text in texts.items()}
        for name, loop in loops.items():
            pol = "p" if loop.device == "pmos" else "n"
            least = unit_counts(loop.quiescent())
            s2n = sum(loop.sensitivities()[d] ** 2 / least[d] for d in loop.devices)
            unit = 2 * LOOP_A_FC_PCT / (3 * MARGIN) if name == "a" else sig_unit[pol]
            targets[name] = round(3 * MARGIN * unit * math.sqrt(s2n), 6)
        texts = loop_texts(flt, kit_name, io_1k, (t_lo, t_hi), targets, choice, command)
        loops = {name: _loop_from_text(text, loops_root / f"{flt.name}_{name}_{kit_name}.toml")
                 for name, text in texts.items()}
        sizings = {name: size_loop(loop, kit, params["p" if loop.device == "pmos" else "n"])
                   for name, loop in loops.items()}

        # one unit a polarity: the largest of its loops' units, at the least density of its loops (a loop
        # that the model's range made repeat its counts, conloop.size, runs its units at a lower density)
        units, mult = {}, {}
        for pol, names in (("n", ("a", "b", "c")), ("p", ("pmirror",))):
            best = max(names, key=lambda x: sizings[x].w_um * sizings[x].l_um)
            units[pol] = (sizings[best].w_um, sizings[best].l_um)
            mult[pol] = max(max(1, round(io_1k / 2 / _unit_current(loops[x], sizings[x]))) for x in names)
        table = [replace(p, units=p.units * mult[p.polarity]) for p in parts(flt.k)]
        sig_eval, n_eval, ic_eval, sizers = {}, {}, {}, {}
        for name, loop in loops.items():
            pol = "p" if loop.device == "pmos" else "n"
            least = unit_counts(loop.quiescent())
            multiple = max(1, round(mult[pol] * (io_1k / 2) / (loop.quiescent()[loop.devices[0]] / least[loop.devices[0]])))
            sz = sizers[name] = Sizer(loop, kit, params[pol], multiple)
            faults = check(evaluate(sz, *units[pol]), replace_target(loop, 1e9))
            if faults:
                raise ConloopError(f"{kit_name}: loop {name} at the filter's unit W = {units[pol][0]:g}, "
                                   f"L = {units[pol][1]:g} um, {multiple} x its least counts: {'; '.join(faults)}")
            sig_eval[pol], _, _, _ = sz.sigma_unit_pct(*units[pol])
            n_eval[pol], ic_eval[pol] = sz.n(*units[pol])
        sigma_offset = sigma_of(dc["offset"], table, sig_eval)            # % (the units' sigmas are in %)
        sigma_gain = sigma_of(dc["gain"], table, sig_eval) / 100          # nepers
        # the offset's systematic mean at tt 27 C, where the sampled row is judged: the gates on X draw
        # their leakage from C2's node, so I_b2 = I_b1 -+ I_G at dc and the gain moves by I_G / I_b
        leak = _leak_share_pct(gate_leak_a, caps, nmos.short, units["n"], table, ic_eval["n"], io_1k / 2, "tt_27c")
        judged_offset = leak + MARGIN * 3 * sigma_offset
        judged_gain = MARGIN * 3 * sigma_gain * DB_PER_NEPER
        # a reserve of 0.1 % of the row: the whole MIM units move the bias, and the leakage's share with it
        if judged_offset <= offset_pct * (1 - RESERVE) and judged_gain <= gain_db:
            break
        scale *= min((offset_pct * (1 - RESERVE) - leak) / (judged_offset - leak), gain_db / judged_gain) * 0.999
    else:
        raise ConloopError(f"{kit_name}: the sizing did not meet the offset and gain rows in {ITERATIONS} rounds")

    # node totals (design review R4): the gates on each capacitor node at the units' operating point, and
    # MIM units for the rest, so that C1_total = 2 C2_total at the 1 kHz bias; the MIM is whole units
    n_1k, ic_1k = n_eval["n"], ic_eval["n"]
    sz_b = sizers["b"]                            # loop B at the filter's counts: the nmos units' density

    def loads_at(ic: float) -> dict[str, float]:
        cg = gate_cap_f(caps, nmos.short, *units["n"], ic=ic, vsb_v=choice.vsb_v)
        return {node: cg * sum(p.units for p in table if p.gate == node) for node in ("X", "Y")}
    loads = loads_at(ic_1k)
    c2_want = io_1k / (2 * math.pi * math.sqrt(2) * flt.fc_hz * n_1k * ut)
    mim_unit_f = mim_cap_f(caps, choice.mim_unit_um, choice.mim_unit_um)
    mim_units = {"C2": round((c2_want - loads["X"]) / mim_unit_f), "C1": round((2 * c2_want - loads["Y"]) / mim_unit_f)}
    mim = {cap: count * mim_unit_f for cap, count in mim_units.items()}
    for node, cap in (("X", "C2"), ("Y", "C1")):
        total = mim[cap] + loads[node]
        if mim[cap] < choice.mim_share_min * total:
            want = c2_want * (1 if cap == "C2" else 2)
            least_iq = choice.iq_a * loads[node] / ((1 - choice.mim_share_min) * want)
            raise ConloopError(
                f"{kit_name}: node {node} holds {loads[node] * 1e12:.3g} pF of gates against a total of "
                f"{total * 1e12:.3g} pF: the MIM would be {100 * mim[cap] / total:.1f} % of it, under "
                f"{100 * choice.mim_share_min:.1f} %; raise [{kit_name}] iq_na to at least {least_iq * 1e9:.4g} nA "
                f"(C scales with Iq at a fixed f_c)")

    # the bias at each cutoff, 27 C: the I_o whose H(s), with the node totals and n at the units' density
    # there, has its -3 dB point at the cutoff (I_o = 2 pi sqrt(2) f C2_total n U_T where C1 = 2 C2)
    io, n_at, ic_at, totals, h_at = {}, {}, {}, {}, {}
    for key, f_hz in (("300", flt.tuning_hz[0]), ("1k", flt.fc_hz), ("3k", flt.tuning_hz[1])):
        current = io_1k * f_hz / flt.fc_hz
        for _ in range(30):                      # a fixed count: n and the gate loads move slowly with I_o
            n_f, ic_f = _n_at_current(sz_b, units["n"], current / io_1k)
            load = loads_at(ic_f)
            c1, c2 = mim["C1"] + load["Y"], mim["C2"] + load["X"]
            h = transfer(c1, c2, current, current, n_f * ut)
            current *= f_hz / cutoff_of(h)
        io[key], n_at[key], ic_at[key], totals[key], h_at[key] = current, n_f, ic_f, (c1, c2), h
    loads = loads_at(ic_at["1k"])
    # the gates' leakage at the hottest fast corner, against I_b at the 1 kHz and 300 Hz biases there
    # (PTAT), at the units' 27 C IC: a share of the offset_corners row the filter file allows
    hot = (T0_K + flt.temp_c[1]) / (T0_K + TEMP_C)
    leaks = {"tt_27c_1k": _leak_share_pct(gate_leak_a, caps, nmos.short, units["n"], table, ic_at["1k"], io["1k"] / 2, "tt_27c"),
             "ff_85c_1k": _leak_share_pct(gate_leak_a, caps, nmos.short, units["n"], table, ic_at["1k"],
                                          hot * io["1k"] / 2, "ff_85c"),
             "ff_85c_300": _leak_share_pct(gate_leak_a, caps, nmos.short, units["n"], table, ic_at["300"],
                                           hot * io["300"] / 2, "ff_85c")}
    judged_final = leaks["tt_27c_1k"] + MARGIN * 3 * sigma_offset
    if judged_final > offset_pct:
        raise ConloopError(f"{kit_name}: at the predicted bias the offset is judged {judged_final:.4f} %, over the "
                           f"row's {offset_pct:g} %")
    if leaks["ff_85c_1k"] > choice.leak_share_max_pct:
        least_iq = choice.iq_a * leaks["ff_85c_1k"] / choice.leak_share_max_pct
        raise ConloopError(f"{kit_name}: the gates on X leak {leaks['ff_85c_1k']:.3g} % of I_b at ff 85 C and the "
                           f"1 kHz bias, over the {choice.leak_share_max_pct:g} % the filter file allows; raise "
                           f"[{kit_name}] iq_na to about {least_iq * 1e9:.4g} nA (the gates' area stays)")
    needed = {"300": io["300"] / io["1k"], "3k": io["3k"] / io["1k"]}
    if needed["300"] < ratio["300"] * (1 - 1e-9) or needed["3k"] > ratio["3k"] * (1 + 1e-9):
        if bias_ratio is not None:
            raise ConloopError(f"{kit_name}: the predicted bias range {needed} is still outside the sized one {ratio}")
        # 1 % outward: the second pass's own n and loads move the range a little again
        return synthesize(flt, kit_name, params_root, spec_root, loops_root,
                          {"300": needed["300"] * 0.99, "3k": needed["3k"] * 1.01})
    texts = loop_texts(flt, kit_name, io_1k, (t_lo, t_hi), targets, choice, command,
                       {key: (io[key] / io_1k, totals[key]) for key in io})

    # H(s) at 1 kHz, its cutoff and Q; the class-A bound; the faults of architecture section 6
    h = h_at["1k"]
    fc_pred = cutoff_of(h)
    q_pred = q_of(h)
    c1_total, c2_total = totals["1k"]
    faults = fault_predictions(dc, c1_total, c2_total, mim["C2"], io["1k"], n_at["1k"] * ut)
    supply = {key: sum(p.units for p in base if p.polarity == "p") * io[key] / 2 for key in io}
    supply["3k_hot"] = supply["3k"] * (T0_K + flt.temp_c[1]) / (T0_K + TEMP_C)
    area = {pol: sum(p.units for p in table if p.polarity == pol) * units[pol][0] * units[pol][1] for pol in "np"}
    area["mim"] = (mim_units["C1"] + mim_units["C2"]) * choice.mim_unit_um ** 2
    result = Result(kit_name, flt, table, io, n_at, ic_at, totals, loads, mim, mim_units, units, sig_eval, sizings,
                  texts, dc, sigma_gain * DB_PER_NEPER, sigma_offset, gain_db, offset_pct, h, fc_pred, q_pred,
                  class_a_bound(), faults, supply, area)
    result.leak_pct = leaks
    result.params_root = Path(params_root)
    return result


def _leak_share_pct(gate_leak_a, caps: dict, short: str, unit: tuple[float, float], table: list[Part],
                    ic: float, i_b_a: float, corner: str) -> float:
    """The gate current of the nmos gates on X (C2's node) over I_b, in %: the dc gain's shift it makes
    (node X balances I_b1 against I_b2 and the gates' current)."""
    units_x = sum(p.units for p in table if p.gate == "X")
    return 100 * units_x * gate_leak_a(caps, short, unit[0], unit[1], ic, corner) / i_b_a


def replace_target(loop: Loop, target: float) -> Loop:
    """The loop with another target (to hold a unit to the loop's IC and diode bounds alone)."""
    return replace(loop, target_3sigma_pct=target)


def _unit_current(loop: Loop, sizing) -> float:
    """The current of one unit of a sized loop at its quiescent point (A)."""
    first = loop.devices[0]
    return loop.quiescent()[first] / sizing.counts[first]


def _k_of(params, choice: KitChoice) -> float:
    """sigma_unit^2 x area (%^2 um2) at a 300 um2 unit: the weight of a polarity in the area split."""
    a = 300.0
    a_vt = params.coefficient(params.a_vt_mv_um, a)
    a_beta = params.coefficient(params.a_beta_pct_um, a)
    n = params.table_n[0] * params.body_factor(choice.vsb_v)
    return (100 * a_vt / (n * thermal_voltage_v(TEMP_C) * 1e3)) ** 2 + a_beta ** 2


def _n_at_current(sz: Sizer, unit: tuple[float, float], factor: float) -> tuple[float, float]:
    """n and IC of the units at `factor` times their 1 kHz density (conloop.size's n(IC) and body factor)."""
    w, l = unit
    ic = factor * sz.unit_q_a / (sz.params.ispec_sq_na(w, l) * 1e-9 * w / l)
    return sz.params.n_at(ic) * sz.params.body_factor(sz.loop.vsb_v), ic


def _loop_from_text(text: str, path: Path) -> Loop:
    """Load a loop file's text through conloop.loop's own loader (a temporary file beside nothing)."""
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        p = Path(tmp) / path.name
        p.write_text(text)
        loop = load_loop(p)
    return loop


def fault_predictions(dc: dict, c1_total: float, c2_total: float, mim_c2: float, io_a: float, phi: float) -> dict:
    """Architecture section 6's faults, from the sympy sensitivities and H(s) with the node totals.

    Half width: a device at half its units is a log error of ln(1/2) on it (the dc solution is exactly
    linear in the logs), so its gain moves by s_k ln(1/2). Half area: C2's MIM halved, its gates kept;
    the bias stays (the benches read the clean design's bias file)."""
    half = math.log(0.5)
    out = {f"half_width_{name}_gain_db": dc["gain"][name] * half * DB_PER_NEPER for name in ("Min", "Mb1", "MA")}
    h0 = cutoff_of(transfer(c1_total, c2_total, io_a, io_a, phi))
    h = transfer(c1_total, c2_total - mim_c2 / 2, io_a, io_a, phi)
    out["half_area_c2_fc_hz"] = cutoff_of(h)
    out["half_area_c2_fc_ratio"] = cutoff_of(h) / h0
    out["half_area_c2_q"] = q_of(h)
    out["half_area_c2_ideal_fc_ratio"] = cutoff_of(transfer(c1_total, c2_total / 2, io_a, io_a, phi)) / h0
    return out


SIM_TOL = {"fc": 0.01, "gain_db": 0.01, "peak_db": 0.01, "thd_pct": 0.01, "ix": 0.01}   # issue 9, item 3


def second_simulation(r: Result) -> dict:
    """The synthesis held against a second simulation (conloop.synthsim: the large-signal loops with ideal
    exponential devices, integrated by scipy, sharing no algebra with this module), at the 1 kHz bias with
    the node totals: the cutoff within 1 %, the 20 Hz gain within 0.01 dB of 0 dB, no peaking, THD under
    0.01 % at 100 Hz for an output of Iq / 2, I_x's peak against 2 + 2.0582 a at the sized amplitude a;
    and the faults: the gain with Min, then Mb1, at half area, and the cutoff with C2's MIM halved."""
    from . import synthsim

    c1, c2 = r.totals_f["1k"]
    io = r.io_a["1k"]
    nums = synthsim.FilterNumbers(io_a=io, iq_a=r.flt.k * io, c1_f=c1, c2_f=c2, n=r.n["1k"],
                                  ut_v=thermal_voltage_v(TEMP_C))
    figs = {k: v.value for k, v in synthsim.figures(nums, r.flt.amplitude * nums.iq_a).items()}
    ix_bound = 2 + r.class_a["ix_peak_over_input"] * r.flt.amplitude
    faults = {
        "half_width_Min_gain_db": 20 * math.log10(abs(synthsim.gain(replace(nums, area={"Min": 0.5}), 20.0))),
        "half_width_Mb1_gain_db": 20 * math.log10(abs(synthsim.gain(replace(nums, area={"Mb1": 0.5}), 20.0))),
        "half_area_c2_fc_hz": synthsim.cutoff_hz(replace(nums, c2_f=c2 - r.mim_f["C2"] / 2)),
    }
    checks = {
        "fc": abs(figs["fc_hz"] / r.fc_pred_hz - 1) <= SIM_TOL["fc"],
        "gain_db": abs(figs["gain_20hz_db"]) <= SIM_TOL["gain_db"],
        "peak_db": figs["peak_db"] <= SIM_TOL["peak_db"],
        "thd_pct": figs["thd_pct"] < SIM_TOL["thd_pct"],
        "ix": abs(figs["ix_peak_over_iq"] / ix_bound - 1) <= SIM_TOL["ix"],
        "faults": (abs(faults["half_width_Min_gain_db"] - r.faults["half_width_Min_gain_db"]) <= 0.01
                   and abs(faults["half_width_Mb1_gain_db"] - r.faults["half_width_Mb1_gain_db"]) <= 0.01
                   and abs(faults["half_area_c2_fc_hz"] / r.faults["half_area_c2_fc_hz"] - 1) <= SIM_TOL["fc"]),
    }
    return {"figures": figs, "ix_bound_over_iq": ix_bound, "faults": faults, "checks": checks}


def capacitor_study(r: Result, params_root: Path = Path("kits")) -> dict:
    """The design study's figures: capacitors on gates (this design) against capacitors on sources.

    On a gate the state's exponent is V_G / (n U_T) (thesis, section 4.5.2), and the node carries the gates
    of the loops' devices. On a source with the bulk held, the ideal EKV exponent is V_S / U_T; these models
    give (1 + dV_T/dV_SB) V_S / (n U_T) instead (the extraction's body table: dV_T/dV_SB is not n - 1), so
    the source's thermal voltage is U_T n / (1 + dV_T/dV_SB). A source node carries no gate load, so all of
    its total may be MIM. Figures: the MIM each asks at this design's Iq, and the Iq each asks at this
    design's MIM (supply scales with Iq); the swing of a source node over the sized signal range.

    The decider is the loops' topology (the thesis, section 5.3): a folded pair shares its source, so a
    state on a source cancels in it; a state on a source needs stacked loops, whose devices sit at gate-bulk
    voltages one V_GS apart, where n differs (n depends on V_GB). Over the sized signal's current ratio R a
    stacked loop then errs by R^(dn/n) - 1; dn from the body table at one diode's V_GS (10 nA, W/L = 1)."""
    from .extract import load_params

    kit = get_kit(r.kit)
    nmos = next(d for d in kit.devices.values() if d.polarity > 0)
    body = load_params(r.kit, nmos.short, params_root)["weak"]["body"]
    vsb = r.flt.kits[r.kit].vsb_v
    dvt_dvsb = float(np.interp(vsb, body["vsb_mid_v"], body["dvt_dvsb"]))
    ut = thermal_voltage_v(TEMP_C)
    n = r.n["1k"]
    ut_source = ut * n / (1 + dvt_dvsb)
    c1, c2 = r.totals_f["1k"]
    mim_gates = r.mim_f["C1"] + r.mim_f["C2"]
    c2_sources = r.io_a["1k"] / (2 * math.pi * math.sqrt(2) * r.flt.fc_hz * ut_source)
    mim_sources = 3 * c2_sources
    iq_gates = r.flt.k * r.io_a["1k"]
    amp = r.flt.amplitude
    ratio = (2 + 2.0582 * amp) / (2 - 2.0582 * amp)          # I_x's largest over its least, class-A peak
    step_v = float(load_params(r.kit, nmos.short, params_root)["weak"]["diode"]["vgs_wl1_v"])
    n0 = float(body["n_slope"][0])
    n_step = float(np.interp(step_v, body["vsb_v"], body["n_slope"]))
    dn_over_n = (n0 - n_step) / n0
    return {
        "stacked_step_v": step_v, "stacked_dn_over_n": dn_over_n, "signal_current_ratio": ratio,
        "stacked_loop_err_pct": 100 * (ratio ** dn_over_n - 1),
        "n_1k": n, "dvt_dvsb": dvt_dvsb, "ut_source_over_ut": ut_source / ut,
        "gates_mim_pf": mim_gates * 1e12, "gates_total_pf": (c1 + c2) * 1e12, "gates_iq_na": iq_gates * 1e9,
        "gates_idd_3k_85c_ua": r.supply_a["3k_hot"] * 1e6,
        "sources_mim_pf_same_iq": mim_sources * 1e12, "sources_mim_over_gates": mim_sources / mim_gates,
        "sources_iq_na_same_mim": iq_gates * mim_gates / mim_sources * 1e9,
        "sources_idd_3k_85c_ua_same_mim": r.supply_a["3k_hot"] * mim_gates / mim_sources * 1e6,
        # I_x from (2 - 2.06 a) Iq to (2 + 2.06 a) Iq: the state's source moves by U_T' ln of their ratio
        "sources_swing_mv": ut_source * math.log((2 + 2.0582 * amp) / (2 - 2.0582 * amp)) * 1e3,
    }


# --- output ---------------------------------------------------------------------------------------------

def report(r: Result) -> str:
    """What `conloop synth` prints: each figure as name = value in its unit."""
    f = r.flt
    c1, c2 = r.totals_f["1k"]
    lines = [f"{f.name} on {r.kit}: H(s) = {_normalised(r.h)}   (1 kHz bias, 27 C)",
             f"fc_pred_hz = {r.fc_pred_hz:.6g}   q_pred = {r.q_pred:.6g}   h0 = {r.sens['h0']:.6g}",
             f"c1_total_pf = {c1 * 1e12:.5g}   c2_total_pf = {c2 * 1e12:.5g}   c1_over_c2 = {c1 / c2:.5f}   "
             f"gates_y_pf = {r.loads_f['Y'] * 1e12:.4g}   gates_x_pf = {r.loads_f['X'] * 1e12:.4g}",
             f"mim_c1_pf = {r.mim_f['C1'] * 1e12:.5g} ({r.mim_units['C1']} units, {100 * r.mim_f['C1'] / c1:.1f} % of "
             f"the node)   mim_c2_pf = {r.mim_f['C2'] * 1e12:.5g} ({r.mim_units['C2']} units, "
             f"{100 * r.mim_f['C2'] / c2:.1f} %)   unit {f.kits[r.kit].mim_unit_um:g} x {f.kits[r.kit].mim_unit_um:g} um"]
    for key in ("300", "1k", "3k"):
        c1k, c2k = r.totals_f[key]
        lines.append(f"ibias_{key}_na = {r.io_a[key] * 1e9:.6g}   iq_{key}_na = {f.k * r.io_a[key] * 1e9:.6g}   "
                     f"n_{key} = {r.n[key]:.5g}   ic_{key} = {r.ic[key]:.4g}   c1_over_c2_{key} = {c1k / c2k:.5f}   "
                     f"(27 C; ibias = I_o)")
    lines.append(f"idd_1k_ua = {r.supply_a['1k'] * 1e6:.4g}   idd_3k_ua = {r.supply_a['3k'] * 1e6:.4g}   "
                 f"idd_3k_85c_ua = {r.supply_a['3k_hot'] * 1e6:.4g}   (the pmos branches; ibias not counted)")
    ca = r.class_a
    lines.append(f"class_a_amplitude_max = {ca['amplitude_max_over_iq']:.4f}   (over Iq: I_x peaks at "
                 f"{ca['ix_peak_over_input']:.4f} times the input at {ca['ix_peak_f_over_fc']:.3f} f_c; sized for "
                 f"{f.amplitude:g})")
    for pol, name in (("n", "nmos"), ("p", "pmos")):
        w, l = r.units[pol]
        lines.append(f"unit_{name}: W = {w:g} um, L = {l:g} um, sigma_unit_pct = {r.sigma_unit_pct[pol]:.4f}, "
                     f"units = {sum(p.units for p in r.table if p.polarity == pol)}, "
                     f"gate_area_um2 = {r.area_um2[pol]:.0f}")
    lines.append(f"mim_area_um2 = {r.area_um2['mim']:.0f}")
    lines.append(f"sigma_gain_db = {r.sigma_gain_db:.4f}   judged {MARGIN} x 3 sigma = "
                 f"{MARGIN * 3 * r.sigma_gain_db:.4f} dB against {r.gain_limit_db:g} dB")
    lines.append(f"sigma_offset_pct = {r.sigma_offset_pct:.4f}   judged {MARGIN} x 3 sigma = "
                 f"{r.leak_pct['tt_27c_1k'] + MARGIN * 3 * r.sigma_offset_pct:.4f} % against {r.offset_limit_pct:g} %   "
                 f"(|mean_pred| = {r.leak_pct['tt_27c_1k']:.4f} %: the gates' leakage on X at tt 27 C; drains matched)")
    lines.append(f"gate_leak_x_share_pct: tt 27 C 1 kHz {r.leak_pct['tt_27c_1k']:.4f}, ff 85 C 1 kHz "
                 f"{r.leak_pct['ff_85c_1k']:.4f} (allowed {r.flt.kits[r.kit].leak_share_max_pct:g}), ff 85 C 300 Hz "
                 f"{r.leak_pct['ff_85c_300']:.4f}")
    for name, sz in r.sizings.items():
        lines.append(f"loop {name}: own unit W = {sz.w_um:g}, L = {sz.l_um:g} um, counts {sz.counts}, sigma_pred "
                     f"{sz.sigma_pred_pct:.4f} %, target {sz.target_3sigma_pct:g} %, binds {sz.binds}")
    fl = r.faults
    lines.append(f"fault_half_width_min_gain_db = {fl['half_width_Min_gain_db']:+.3f}   (loop B's input diode; "
                 f"Mb1, loop B's output: {fl['half_width_Mb1_gain_db']:+.3f} dB; MA, loop A: "
                 f"{fl['half_width_MA_gain_db']:+.3f} dB)")
    lines.append(f"fault_half_area_c2_fc_hz = {fl['half_area_c2_fc_hz']:.5g}   ({fl['half_area_c2_fc_ratio']:.4f} "
                 f"times; without gate loads {fl['half_area_c2_ideal_fc_ratio']:.4f}; Q {fl['half_area_c2_q']:.4f})")
    sens = ", ".join(f"{k} {v:+g}" for k, v in r.sens["offset"].items() if v)
    lines.append(f"offset sensitivities: {sens}")
    if r.sim:
        sim, fg = r.sim, r.sim["figures"]
        lines.append(f"second simulation (conloop.synthsim, scipy): fc_hz = {fg['fc_hz']:.6g}   gain_20hz_db = "
                     f"{fg['gain_20hz_db']:.3g}   peak_db = {fg['peak_db']:.3g}   q = {fg['q']:.5g}   thd_pct = "
                     f"{fg['thd_pct']:.3g}   ix_peak_over_iq = {fg['ix_peak_over_iq']:.5g} at {fg['ix_amp_over_iq']:g} Iq "
                     f"(bound {sim['ix_bound_over_iq']:.5g}), at {fg['ix_peak_f_over_fc']:.3f} f_c")
        fs = sim["faults"]
        lines.append(f"second simulation, faults: Min half {fs['half_width_Min_gain_db']:+.3f} dB, Mb1 half "
                     f"{fs['half_width_Mb1_gain_db']:+.3f} dB, C2's MIM half fc {fs['half_area_c2_fc_hz']:.5g} Hz")
        lines.append("second simulation agrees: " + ", ".join(f"{k} {'yes' if v else 'NO'}"
                                                             for k, v in sim["checks"].items()))
    st = capacitor_study(r, r.params_root)
    lines.append(f"study: capacitors on sources (bulk held): U_T' = {st['ut_source_over_ut']:.4f} U_T (dV_T/dV_SB = "
                 f"{st['dvt_dvsb']:.4f}, n = {st['n_1k']:.4f}); at Iq = {st['gates_iq_na']:.4g} nA "
                 f"mim_pf = {st['sources_mim_pf_same_iq']:.4g} against {st['gates_mim_pf']:.4g} on gates "
                 f"({st['sources_mim_over_gates']:.3f} times); at the same MIM iq_na = {st['sources_iq_na_same_mim']:.4g}, "
                 f"idd_3k_85c_ua = {st['sources_idd_3k_85c_ua_same_mim']:.4g} against {st['gates_idd_3k_85c_ua']:.4g}; "
                 f"a state's source swings {st['sources_swing_mv']:.1f} mV over the sized input; stacked loops one "
                 f"V_GS ({st['stacked_step_v']:.3f} V) apart: dn/n = {st['stacked_dn_over_n']:.4f}, loop error up to "
                 f"{st['stacked_loop_err_pct']:.2f} % over a current ratio of {st['signal_current_ratio']:.1f}")
    return "\n".join(lines)


def _normalised(h: sp.Expr) -> str:
    """H(s) as b0/a0 / ((a2/a0) s^2 + (a1/a0) s + 1), its numbers to 6 digits."""
    num, den = (sp.Poly(x, s) for x in sp.fraction(sp.together(h)))
    a2, a1, a0 = (float(c) for c in den.all_coeffs())
    return f"{float(num.all_coeffs()[0]) / a0:.6g} / ({a2 / a0:.6g} s^2 + {a1 / a0:.6g} s + 1)"


def digest(r: Result) -> str:
    """A short digest of the sizes and counts, that the netlist's title and the prediction both carry."""
    text = repr(sorted(r.units.items())) + repr([(p.name, p.units) for p in r.table]) + repr(sorted(r.mim_units.items()))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def prediction_record(r: Result) -> dict:
    f = r.flt
    c1, c2 = r.totals_f["1k"]
    return {
        "filter": {"file": f.path, "kit": r.kit, "sizes_digest": digest(r), "temp_c": TEMP_C,
                   "bias_rule": "every bench feeds ibias at its temperature T as the 27 C value times T / 300.15 K"},
        "bias": {"ibias_300_na": round(r.io_a["300"] * 1e9, 6), "ibias_1k_na": round(r.io_a["1k"] * 1e9, 6),
                 "ibias_3k_na": round(r.io_a["3k"] * 1e9, 6), "iq_over_io": f.k},
        "predict": {"fc_1k_hz": round(r.fc_pred_hz, 4), "q": round(r.q_pred, 6), "h0": r.sens["h0"],
                    "c1_total_pf": round(c1 * 1e12, 6), "c2_total_pf": round(c2 * 1e12, 6),
                    "gates_y_pf": round(r.loads_f["Y"] * 1e12, 6), "gates_x_pf": round(r.loads_f["X"] * 1e12, 6),
                    "mim_c1_pf": round(r.mim_f["C1"] * 1e12, 6), "mim_c2_pf": round(r.mim_f["C2"] * 1e12, 6),
                    "n_1k": round(r.n["1k"], 6), "sigma_gain_db": round(r.sigma_gain_db, 6),
                    "sigma_offset_pct": round(r.sigma_offset_pct, 6),
                    "mean_offset_abs_pct": round(r.leak_pct["tt_27c_1k"], 6),
                    "gate_leak_x_share_ff_85c_1k_pct": round(r.leak_pct["ff_85c_1k"], 6),
                    "gate_leak_x_share_ff_85c_300_pct": round(r.leak_pct["ff_85c_300"], 6),
                    "idd_1k_ua": round(r.supply_a["1k"] * 1e6, 6), "idd_3k_ua": round(r.supply_a["3k"] * 1e6, 6),
                    "idd_3k_85c_ua": round(r.supply_a["3k_hot"] * 1e6, 6),
                    "class_a_amplitude_max": round(r.class_a["amplitude_max_over_iq"], 6)},
        "faults": {k: round(v, 6) for k, v in r.faults.items()},
        **({"second_simulation": {
            "by": "conloop.synthsim: the loops' large-signal equations, ideal exponential devices, scipy LSODA",
            **{k: float(f"{v:.6g}") for k, v in r.sim["figures"].items()},
            **{f"fault_{k}": float(f"{v:.6g}") for k, v in r.sim["faults"].items()}}} if r.sim else {}),
    }


def design_record(r: Result) -> dict:
    return {
        "unit_nmos": {"w_um": r.units["n"][0], "l_um": r.units["n"][1]},
        "unit_pmos": {"w_um": r.units["p"][0], "l_um": r.units["p"][1]},
        "counts": {p.name: p.units for p in r.table},
        "gates": {"X": [p.name for p in r.table if p.gate == "X"], "Y": [p.name for p in r.table if p.gate == "Y"]},
        "mim": {"unit_um": r.flt.kits[r.kit].mim_unit_um, "c1_units": r.mim_units["C1"], "c2_units": r.mim_units["C2"]},
        "loops": {name: {"file": f"loops/{r.flt.name}_{name}_{r.kit}.toml", "w_um": sz.w_um, "l_um": sz.l_um,
                         "counts": dict(sz.counts), "sigma_pred_pct": round(sz.sigma_pred_pct, 6),
                         "target_3sigma_pct": sz.target_3sigma_pct}
                  for name, sz in r.sizings.items()},
        "sizes_digest": digest(r),
    }


def texts(results: "Result | list[Result]", root: Path = Path(".")) -> dict[Path, str]:
    """Every file the results make, by path (under root): each kit's loop files, prediction and bias, and
    the design file with each kit's section. Another kit's section already in the design file is kept; a
    garbled design file is refused unless every kit conloop knows is remade."""
    results = [results] if isinstance(results, Result) else list(results)
    if not results:
        raise ConloopError("nothing synthesised to write")
    out: dict[Path, str] = {}
    f = results[0].flt
    for r in results:
        command = f"conloop synth {r.flt.path} --kit {r.kit}"
        for name, text in r.loop_texts.items():
            out[root / "loops" / f"{r.flt.name}_{name}_{r.kit}.toml"] = text
        record = prediction_record(r)
        out[root / "predict" / f"{r.flt.name}_{r.kit}.toml"] = dumps(record, header=[
            f"{r.flt.name} on {r.kit}: the synthesis's prediction, generated, do not edit; remake with", f"  {command}",
            "The benches read the bias from here (architecture, section 6); fault builds never remake it."])
        out[root / "predict" / f"{r.flt.name}_{r.kit}.spice"] = bench_params(
            record, f"predict/{r.flt.name}_{r.kit}.toml", command)
    design = root / "designs" / f"{f.name}.toml"
    remade = {r.kit for r in results}
    data = {}
    if design.is_file():
        try:
            data = tomllib.loads(design.read_text(encoding="utf-8"))
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
            if not set(KITS) <= remade:
                raise ConloopError(
                    f"{design}: garbled design file: {err}. To go on: remake every kit in one command (conloop "
                    f"synth {f.path} {' '.join(f'--kit {k}' for k in KITS)}), or print without writing "
                    f"(--no-write)") from None
    data = {k: v for k, v in data.items() if k in KITS}
    for r in results:
        data[r.kit] = design_record(r)
    kits = sorted(data)
    out[design] = dumps(dict(sorted(data.items())), header=[
        f"{f.name}: generated by conloop synth (src/conloop/synth.py), do not edit; remake with",
        *[f"  conloop synth {f.path} --kit {k}" for k in kits],
        "Each kit's section: one nmos and one pmos unit, every device's units (each at I_o / 2 at dc), the",
        "devices whose gates load the capacitor nodes, the MIM, and each loop's own sizing by conloop size."])
    return out


def write(results: "Result | list[Result]", root: Path = Path(".")) -> list[Path]:
    """The loop files, the design's kit sections and the prediction files of one or more kits (texts),
    whole or not at all (conloop.files): nothing is written unless every text was made and written."""
    return write_all(texts(results, root))


def bench_params(record: dict, source: str, command: str) -> str:
    """The prediction's bias as SPICE parameters, the benches' copy of [bias] (a deck can't read TOML):
    ibias at 27 C for each cutoff (nA) and Iq / I_o. Every bench scales ibias by T / 300.15 K itself."""
    b = record["bias"]
    lines = [f"* {record['filter']['kit']}: the predicted bias of {source}, as .param lines for the benches; generated by",
             f"* {command}; do not edit. sizes_digest = {record['filter']['sizes_digest']}"]
    for key in ("ibias_300_na", "ibias_1k_na", "ibias_3k_na"):
        lines.append(f".param {key} = {b[key]!r}")
    lines.append(f".param iq_over_io = {b['iq_over_io']!r}")
    return "\n".join(lines) + "\n"


def run_kits(path: Path, kits: "list[str] | str", write_files: bool = True,
             root: Path = Path(".")) -> list[Result]:
    """`conloop synth`: the filter file (a path from root) synthesised for each kit asked (size.kit_names:
    repeated or comma-listed, each known), then every kit's files written together when asked; a refusal
    for any kit writes nothing."""
    names = kit_names(kits)
    flt = load_filter(root / path, as_path=str(path))
    results = []
    for kit in names:
        result = synthesize(flt, kit, params_root=root / "kits", spec_root=root / "signoff", loops_root=root / "loops")
        result.sim = second_simulation(result)
        failed = [name for name, ok in result.sim["checks"].items() if not ok]
        if failed:
            raise ConloopError(f"{kit}: the second simulation (conloop.synthsim) disagrees with the synthesis on "
                               f"{', '.join(failed)}:\n{report(result)}")
        results.append(result)
    if write_files:
        write(results, root)
    return results


def run(path: Path, kit: str, write_files: bool = True, root: Path = Path(".")) -> Result:
    """`conloop synth` for one kit (run_kits)."""
    return run_kits(path, [kit], write_files, root)[0]


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(
        prog="conloop synth",
        description="Synthesise the log-domain Butterworth low-pass from its filter file for one or more kits: "
                    "its loops, unit sizes, MIM, bias and predictions. Prints each kit's figures and writes, "
                    "under the folder it runs in (the project's root), loops/<name>_<loop>_<kit>.toml, each "
                    "kit's section of designs/<name>.toml, predict/<name>_<kit>.toml and "
                    "predict/<name>_<kit>.spice (<name> the filter's name, e.g. loglpf).",
        epilog="Several kits in one command are synthesised first and written together: a refusal for any kit "
               "writes nothing. Example (make synth): conloop synth filters/loglpf.toml --kit sky130 --kit sg13g2")
    parser.add_argument("filter", help="the filter file (e.g. filters/loglpf.toml)")
    parser.add_argument("--kit", action="append", required=True, metavar="KIT",
                        help=f"a kit to synthesise for: {', '.join(KITS)}; repeat it (or give a comma list, "
                             f"--kit {','.join(KITS)}) for several kits in one command")
    parser.add_argument("--no-write", action="store_true", help="synthesise and print; write no file")
    args = parser.parse_args(argv)
    try:
        results = run_kits(Path(args.filter), args.kit, write_files=not args.no_write)
    except ConloopError as err:
        print(f"conloop synth: {err}", file=sys.stderr)
        return 1
    print("\n".join(report(result) for result in results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
