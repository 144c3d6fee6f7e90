"""The dc family of extraction: what a transistor does in weak inversion, for the sizer.

conloop.extract calls `measure(kit, device, folder)` for each transistor; it returns one section,
[weak], whose tables the parameter file holds (architecture, sections 3 and 5):

- lrange: the model bins (SKY130: the `.model` cards of the device's subcircuit, each with its
  lmin, lmax, wmin, wmax) or the one card (SG13G2: PSP, no bins, with the validity range its header
  states), and the shortest and longest L with a model, each probed by an ngspice run just inside and
  just outside. ngspice picks a bin for lmin <= L < lmax, so SKY130's longest L is just under lmax.
- slope: per bin (SKY130: one geometry inside each bin) or per L (SG13G2, at W/L = 1), a gate sweep
  at VDS = 0.5 V gives I_D and gm = dI_D/dV_GS (ngspice's deriv). The slope factor is the thesis's:
  the inverse slope of V_G against ln I_D, n = I_D / (gm U_T) (the thesis, sections 4.5.2, eq. 4.76,
  and 5.3, Fig. 5.6: only approximately constant, even in weak inversion). The specific current
  comes from a fit of the EKV interpolation gm n U_T / I_D = 2 / (1 + sqrt(1 + 4 IC)), IC = I_D / I_spec
  (Enz, Krummenacher and Vittoz's model; the thesis itself keeps to the exponential law and names
  moderate inversion as its limit, sections 5.3 and 7.1). The fit runs over IC 0.01 to 10, weak
  through moderate inversion, where 0.5 V keeps the device saturated (V_DS,sat is about 4 U_T in weak
  inversion and under 0.35 V at IC = 10). n in weak inversion is the mean of n_slope over IC 0.01 to
  0.1, with its spread there (max - min); a table gives n against IC from 0.001 to 0.3, both as the slope (n_slope) and with the EKV
  factor taken out (n_ekv = n_slope 2 / (1 + sqrt(1 + 4 IC))), so that I_spec and n_ekv give gm/I_D
  back at every IC of the table. IC of a current I in a device W/L is I / (ispec_sq_na W/L).
- temperature: the reference geometry's I_spec a square and n at -40, 27 and 85 C (tt), the corners'
  temperatures, for the sizer's IC_max at the corners (design review R9).
- reference and body: W = L = 10 um at V_SB = 0, 0.2, 0.4, 0.6 V: the V_GS at 10 nA and n there.
  Eq. 4.76 makes the threshold rise by n - 1 per volt of V_SB at a constant current, with n the
  capacitive divider of eq. 5.8, and n itself falls as the gate-bulk voltage grows (eq. 5.9). Both
  the shift and n - 1 are given, because a model whose slope factor carries more than the divider
  (interface traps, BSIM4's nfactor) breaks the identity: the sizer takes the body effect from the
  shift, not from n.
- dibl: the V_GS at 10 nA a square at two drain voltages, for L from 1 um to the longest with a
  model (design review R2), and the copy error it predicts for a mirror, exp(dV_GS / (n U_T)) - 1.
- leakage: the off current at V_GS = 0, V_DS = vdd, 85 C, W = L = 20 um (SG13G2: 10 um, the longest
  its card states) at tt and ff, split into the channel's part (a device given no drain junction) and
  the drain junction's per um2 of area and per um of perimeter (slopes between devices that differ in
  one alone), with the rule the model counts the perimeter by (BSIM4 leaves the gate edge out of pd).
- diode: V_GS of a diode at 10 nA (W = L = 10 um), and the largest W/L at L = 10 um whose diode
  still sits at 4 U_T or more (design review R8), by bisection in ln(W/L) with a fixed count.

Every figure is refused rather than half-given: a failed run, garbled output, a sweep that does not
reach the currents a figure needs, or a result that is not physical (n outside 1..3, a fit worse
than FIT_RMS_MAX, leakage or drain-induced shift of the wrong sign) raises ConloopError.
"""

from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ConloopError
from .kits import Device, Kit
from .review import deck
from .spice import Job, SpiceError, insert_at_marker, read_table, run, run_many, set_params

BOLTZMANN = 1.380649e-23      # J/K
CHARGE = 1.602176634e-19      # C
EPS0 = 8.8541878128e-12       # F/m

TEMP_C = 27.0                 # every figure's temperature unless it says otherwise
HOT_C = 85.0                  # leakage
TEMPS_C = (-40.0, 85.0)       # the corners' temperatures: I_spec and n there, for the sizer's IC_max at the corners
VDS_SWEEP_V = 0.5             # saturated up to IC about 10, below the supply of either kit
VGS_STEP_V = 0.002
FIT_IC = (0.01, 10.0)         # EKV fit window
WI_IC = (0.01, 0.1)           # n in weak inversion: its mean and spread over this window
WI_POINTS = 21                # log-spaced points over WI_IC
TABLE_IC = (0.001, 0.003, 0.01, 0.03, 0.1, 0.3)
N_BOUNDS = (1.0, 3.0)         # a slope factor outside is not physical
FLOOR_N = 10.0                # below the channel's range: I_D / (gm U_T) above this is the leakage floor
FIT_RMS_MAX = 0.10            # rms of ln(gm U_T / I_D) against the fit; worse is not the EKV shape
REF_UM = 10.0                 # reference geometry, W = L
VSB_V = (0.0, 0.2, 0.4, 0.6)
I_REF_A = 10e-9               # the weak-inversion current of body, dibl and diode figures, W/L = 1
W_CAP_UM = 20.0               # widest geometry a bin is measured at
LEAK_UM = 20.0                # W = L of the leakage figures
LEAK_AD_UM2 = (10.0, 410.0)   # drain areas of the leakage devices: a 20 um drain 0.5 um long, and 400 um2 more
LEAK_PD_UM = (21.0, 121.0)    # drain perimeters: the same drain's, and 100 um more
PROBE_STEP = 1e-3             # relative step of the L-range probes, inside and outside
PROBE_W_UM = 10.0
DIODE_L_UM = 10.0
DIODE_WL_CAP = 50.0           # the W/L search's top, unless the model's W range ends lower
DIODE_WL_FLOOR = 0.02
NOT_FOUND = "could not find a valid modelname"   # ngspice, for a geometry outside every bin


# --- physics and numbers ---------------------------------------------------------------------

def thermal_voltage_v(temp_c: float) -> float:
    """U_T = k T / q at temp_c degrees Celsius."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def ekv_slope(ic):
    """gm n U_T / I_D of the EKV interpolation at inversion coefficient ic: 1 deep in weak inversion,
    2 / (1 + sqrt(5)) = 0.618 at IC = 1, about 1 / sqrt(IC) in strong inversion."""
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float)))


def check_n(value: float, what: str) -> float:
    """A slope factor, refused outside N_BOUNDS (inclusive)."""
    lo, hi = N_BOUNDS
    if not (math.isfinite(value) and lo <= value <= hi):
        raise ConloopError(f"{what}: n = {value:.4g} is outside {lo:g}..{hi:g}, not a weak-inversion slope")
    return value


def sig(value: float, digits: int = 6) -> float:
    """A float rounded to `digits` significant digits, for the parameter file."""
    if value == 0 or not math.isfinite(value):
        return float(value)
    return float(f"{value:.{digits}g}")


# --- model bins and cards ------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    """One `.model` card of a binned device: its name and the geometry it covers, um (lmin <= L < lmax,
    wmin <= W < wmax, as ngspice picks a bin), with the card's parameters as written."""

    name: str
    lmin_um: float
    lmax_um: float
    wmin_um: float
    wmax_um: float
    card: tuple[tuple[str, str], ...] = ()

    def param(self, key: str) -> float:
        """A plain number of the card; an expression or a missing key raises."""
        for name, value in self.card:
            if name.lower() == key.lower():
                try:
                    return float(value)
                except ValueError:
                    raise ConloopError(f"{self.name}: {key} = {value} is not a plain number") from None
        raise ConloopError(f"{self.name}: no {key} on the card")


@dataclass(frozen=True)
class ModelInfo:
    """What the model files say of one device: its bins (SKY130) or its one card (SG13G2), and the L and
    W range with a model. `binned` False means the range is what the card's header states, which the
    simulator does not enforce."""

    binned: bool
    source: str
    bins: tuple[Bin, ...]
    lmin_um: float
    lmax_um: float
    wmin_um: float
    wmax_um: float


CARD_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s]+)")


def _card_params(text: str) -> tuple[tuple[str, str], ...]:
    return tuple((k, v.strip("'")) for k, v in CARD_PARAM.findall(text))


def parse_bins(text: str, subckt: str) -> list[Bin]:
    """The `.model NAME.N` cards inside `.subckt subckt ... .ends`, each with lmin, lmax, wmin, wmax
    (metres in the file, um here). A missing subcircuit, no cards or a card without its range raises."""
    block = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise ConloopError(f"no subcircuit {subckt} in the model file")
    cards = re.findall(r"^\.model\s+(\S+)\s+\w+[^\n]*\n((?:\+[^\n]*\n?)+)", block.group(0), re.MULTILINE | re.IGNORECASE)
    if not cards:
        raise ConloopError(f"{subckt}: no .model cards in its subcircuit")
    bins = []
    for name, body in cards:
        params = _card_params(body)
        found = {k.lower(): v for k, v in params}
        try:
            lmin, lmax, wmin, wmax = (float(found[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError):
            raise ConloopError(f"{subckt}: card {name} has no plain lmin, lmax, wmin and wmax") from None
        if not (0 < lmin < lmax and 0 < wmin < wmax):
            raise ConloopError(f"{subckt}: card {name} covers no geometry (L {lmin}..{lmax}, W {wmin}..{wmax} um)")
        bins.append(Bin(name, lmin, lmax, wmin, wmax, params))
    return bins


def l_range(bins: list[Bin] | tuple[Bin, ...]) -> tuple[float, float]:
    """The least lmin and the greatest lmax over the bins, um."""
    if not bins:
        raise ConloopError("no model bins to take an L range from")
    return min(b.lmin_um for b in bins), max(b.lmax_um for b in bins)


def w_range(bins: list[Bin] | tuple[Bin, ...]) -> tuple[float, float]:
    """The least wmin and the greatest wmax over the bins, um."""
    if not bins:
        raise ConloopError("no model bins to take a W range from")
    return min(b.wmin_um for b in bins), max(b.wmax_um for b in bins)


def _round_inside(value: float, lo: float, hi: float) -> float:
    """value to three significant digits, kept within lo <= x < hi."""
    for digits in (3, 4, 6):
        x = float(f"{value:.{digits}g}")
        if lo <= x < hi:
            return x
    return value


def bin_geometry(b: Bin, w_cap_um: float = W_CAP_UM) -> tuple[float, float]:
    """(W, L) in um inside a bin: the geometric middle of its W and L ranges, W no wider than w_cap_um
    (the widest bin runs to 1 mm), each to three significant digits."""
    w = min(math.sqrt(b.wmin_um * b.wmax_um), w_cap_um)
    if w < b.wmin_um:
        raise ConloopError(f"{b.name}: its narrowest W {b.wmin_um} um is wider than the cap {w_cap_um} um")
    l = math.sqrt(b.lmin_um * b.lmax_um)
    return _round_inside(w, b.wmin_um, b.wmax_um), _round_inside(l, b.lmin_um, b.lmax_um)


STATED_RANGE = re.compile(r"Valid range for model:\s*L\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um\s*\n\*\s*"
                          r"W\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", re.IGNORECASE)


def stated_range(parm_text: str, model: str) -> tuple[float, float, float, float]:
    """(lmin, lmax, wmin, wmax) in um that the header before `.model model` states as its valid range
    (SG13G2's PSP cards say 'Valid range for model: L = (0.13 - 10)um'); none stated raises."""
    at = re.search(rf"^\.model\s+{re.escape(model)}\s", parm_text, re.MULTILINE | re.IGNORECASE)
    if at is None:
        raise ConloopError(f"no .model {model} in the parameter file")
    found = list(STATED_RANGE.finditer(parm_text, 0, at.start()))
    if not found:
        raise ConloopError(f".model {model}: its header states no valid L and W range")
    lmin, lmax, wmin, wmax = (float(x) for x in found[-1].groups())
    if not (0 < lmin < lmax and 0 < wmin < wmax):
        raise ConloopError(f".model {model}: a stated range that covers nothing")
    return lmin, lmax, wmin, wmax


def psp_card(parm_text: str, model: str) -> dict[str, str]:
    """The parameters of one `.model` card (SG13G2's PSP), as written (expressions kept)."""
    at = re.search(rf"^\.model\s+{re.escape(model)}\s[^\n]*\n((?:\+[^\n]*\n?)+)", parm_text, re.MULTILINE | re.IGNORECASE)
    if at is None:
        raise ConloopError(f"no .model {model} in the parameter file")
    return {k.lower(): v for k, v in _card_params(at.group(1))}


def check_geometry(info: ModelInfo, w_um: float, l_um: float, what: str = "geometry") -> None:
    """Refuse a W, L outside the model: outside every bin (lmin <= L < lmax and wmin <= W < wmax, as
    ngspice picks them), or outside the range an unbinned card states (inclusive)."""
    if info.binned:
        if any(b.lmin_um <= l_um < b.lmax_um and b.wmin_um <= w_um < b.wmax_um for b in info.bins):
            return
        raise ConloopError(f"{what}: W = {w_um:g} um, L = {l_um:g} um lies outside the model bins of {info.source} "
                           f"(L {info.lmin_um:g} .. {info.lmax_um:g} um, upper ends excluded)")
    if not (info.lmin_um <= l_um <= info.lmax_um and info.wmin_um <= w_um <= info.wmax_um):
        raise ConloopError(f"{what}: W = {w_um:g} um, L = {l_um:g} um lies outside the range the model states "
                           f"(L {info.lmin_um:g} .. {info.lmax_um:g} um, W {info.wmin_um:g} .. {info.wmax_um:g} um)")


def _model_dir(kit: Kit, marker: str) -> Path:
    """The folder of the model file a kit's model lines name through `marker` (a file name)."""
    for line in kit.model_lines("tt"):
        for word in line.split():
            if word.endswith(marker):
                return Path(word).parent
    raise ConloopError(f"{kit.name}: no model line names {marker}")


def model_info(kit: Kit, device: Device) -> ModelInfo:
    """The bins (SKY130) or the card's stated range (SG13G2) of one device, from the files the kit loads."""
    if kit.name == "sky130":
        path = _model_dir(kit, "models_fet.spice") / "models_fet.spice"
        bins = tuple(parse_bins(path.read_text(), device.model))
        (lmin, lmax), (wmin, wmax) = l_range(bins), w_range(bins)
        return ModelInfo(True, str(path), bins, lmin, lmax, wmin, wmax)
    if kit.name == "sg13g2":
        base = _model_dir(kit, "cornerMOSlv.lib")
        sub = (base / "sg13g2_moslv_mod.lib").read_text()
        block = re.search(rf"^\.subckt\s+{re.escape(device.model)}\s.*?^\.ends", sub, re.MULTILINE | re.DOTALL)
        if block is None:
            raise ConloopError(f"no subcircuit {device.model} in {base / 'sg13g2_moslv_mod.lib'}")
        inst = re.search(r"^\s*N\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", block.group(0), re.MULTILINE)
        if inst is None:
            raise ConloopError(f"{device.model}: its subcircuit instantiates no model")
        path = base / "sg13g2_moslv_parm.lib"
        lmin, lmax, wmin, wmax = stated_range(path.read_text(), inst.group(1))
        return ModelInfo(False, f"{path} (.model {inst.group(1)})", (), lmin, lmax, wmin, wmax)
    raise ConloopError(f"conloop.weak knows the model files of sky130 and sg13g2, not {kit.name}")


# --- sweeps --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """One device of a sweep deck: geometry (um) and its drain and source-bulk voltages (V)."""

    w_um: float
    l_um: float
    vds_v: float = VDS_SWEEP_V
    vsb_v: float = 0.0


@dataclass(frozen=True)
class Sweep:
    """One device's sweep over its clean range: V_GS (V), I_D (A) and gm (A/V), I_D rising throughout,
    and the temperature it ran at."""

    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    temp_c: float = TEMP_C

    @property
    def ut(self) -> float:
        return thermal_voltage_v(self.temp_c)

    @property
    def n_slope(self) -> np.ndarray:
        """n = I_D / (gm U_T), the inverse slope of V_GS against ln I_D in units of U_T (thesis 5.3)."""
        return self.id / (self.gm * self.ut)

    def covers(self, current: float) -> bool:
        return bool(self.id[0] <= current <= self.id[-1])

    def at(self, current: float, values: np.ndarray, what: str) -> float:
        """values at one drain current, interpolated in ln I_D; a current off the sweep raises."""
        if not self.covers(current):
            raise ConloopError(f"{what}: {current:.3g} A is off the sweep's clean range "
                               f"{self.id[0]:.3g} .. {self.id[-1]:.3g} A")
        return float(np.interp(math.log(current), np.log(self.id), values))

    def vgs_at(self, current: float, what: str = "V_GS") -> float:
        return self.at(current, self.vgs, what)

    def n_at(self, current: float, what: str = "n") -> float:
        return self.at(current, self.n_slope, what)


def clean_sweep(vgs, current, gm, temp_c: float = TEMP_C, edge: int = 2, where: str = "sweep") -> Sweep:
    """The top of a sweep over which I_D rises strictly and gm is positive, without `edge` points at
    each end (deriv is one-sided there), and without the foot of the leakage floor below it, where
    I_D barely moves with V_GS (I_D / (gm U_T) above FLOOR_N; the channel's slope stays under 3 in weak
    inversion). Fewer than 20 points, or values that are not finite, raise."""
    vgs, current, gm = (np.asarray(x, dtype=float) for x in (vgs, current, gm))
    if not (len(vgs) == len(current) == len(gm)) or len(vgs) < 2 * edge + 20:
        raise ConloopError(f"{where}: a sweep of {len(vgs)} points is too short or ragged")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current)) and np.all(np.isfinite(gm))):
        raise ConloopError(f"{where}: a sweep value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ConloopError(f"{where}: V_GS does not rise through the sweep")
    hi = len(vgs) - edge
    lo = hi - 1
    while lo - 1 >= edge and current[lo - 1] > 0 and current[lo - 1] < current[lo] and gm[lo - 1] > 0:
        lo -= 1
    ut = thermal_voltage_v(temp_c)
    while lo < hi and current[lo] / (gm[lo] * ut) > FLOOR_N:     # the floor's foot: I_D rising, but barely
        lo += 1
    if not (current[hi - 1] > 0 and gm[hi - 1] > 0) or hi - lo < 20:
        raise ConloopError(f"{where}: drain current does not rise with V_GS over 20 points at the top of the sweep")
    return Sweep(vgs[lo:hi], current[lo:hi], gm[lo:hi], temp_c)


@dataclass(frozen=True)
class Fit:
    """The EKV fit of one sweep: I_spec (A), n, the rms of ln(gm U_T / I_D) about it, points used."""

    ispec_a: float
    n: float
    rms: float
    points: int


def fit_ekv(sw: Sweep, ic_window: tuple[float, float] = FIT_IC, grid: int = 41, rounds: int = 6) -> Fit:
    """Least squares of ln(gm U_T / I_D) = ln(2 / (1 + sqrt(1 + 4 I_D / I_spec))) - ln n over the points
    with IC in ic_window. For each I_spec the best n is closed-form (the mean of the residual), so only
    ln I_spec is searched: a grid over every I_spec whose window lies inside the sweep, then finer
    grids about the best, a fixed count of rounds. A best at the edge of what the sweep covers, or a
    fit worse than FIT_RMS_MAX, raises."""
    lo, hi = ic_window
    ln_i = np.log(sw.id)
    ln_g = np.log(sw.gm * sw.ut / sw.id)
    a, b = ln_i[0] - math.log(lo), ln_i[-1] - math.log(hi)     # the window inside the sweep
    if a >= b:
        raise ConloopError(f"the sweep ({sw.id[0]:.3g} .. {sw.id[-1]:.3g} A) is too short for an EKV fit "
                           f"over IC {lo:g} .. {hi:g}")

    def cost(ln_is: float) -> tuple[float, float, int]:
        ic = np.exp(ln_i - ln_is)
        m = (ic >= lo) & (ic <= hi)
        r = np.log(ekv_slope(ic[m])) - ln_g[m]
        ln_n = float(r.mean())
        return float(np.sqrt(np.mean((r - ln_n) ** 2))), ln_n, int(m.sum())

    left, right = a, b
    best = None
    for _ in range(rounds):
        xs = np.linspace(left, right, grid)
        scores = [cost(x) for x in xs]
        k = int(np.argmin([s[0] for s in scores]))
        best = (xs[k], *scores[k])
        step = xs[1] - xs[0]
        left, right = max(a, xs[k] - step), min(b, xs[k] + step)
    ln_is, rms, ln_n, points = best
    edge = 1e-3 * (b - a)
    if ln_is - a < edge or b - ln_is < edge:
        raise ConloopError(f"EKV fit: the best I_spec {math.exp(ln_is):.3g} A sits at the edge of what the "
                           f"sweep covers; the sweep is too short")
    if points < 10:
        raise ConloopError(f"EKV fit over {points} points: the sweep is too coarse")
    if rms > FIT_RMS_MAX:
        raise ConloopError(f"EKV fit: rms {100 * rms:.1f} % of gm U_T / I_D, worse than {100 * FIT_RMS_MAX:g} %")
    return Fit(math.exp(ln_is), math.exp(ln_n), rms, points)


def slope_record(sw: Sweep, w_um: float, l_um: float, what: str) -> dict:
    """The fit, n in weak inversion and the n-against-IC table of one sweep, with its geometry."""
    fit = fit_ekv(sw)
    check_n(fit.n, f"{what}: EKV fit")
    ratio = w_um / l_um
    wi = np.exp(np.linspace(math.log(WI_IC[0]), math.log(WI_IC[1]), WI_POINTS))
    n_wi = np.array([sw.n_at(ic * fit.ispec_a, what) for ic in wi])
    for ic, n in zip(wi, n_wi):         # the bound is on the slope factor, moderate inversion taken out
        check_n(n * float(ekv_slope(ic)), f"{what}: n at IC {ic:.3g}")
    table_id = [ic * fit.ispec_a for ic in TABLE_IC]
    n_slope = [sw.n_at(i, f"{what}: the n table") for i in table_id]
    n_ekv = [check_n(n * float(ekv_slope(ic)), f"{what}: n_ekv at IC {ic:g}") for n, ic in zip(n_slope, TABLE_IC)]
    return {
        "w_um": w_um, "l_um": l_um,
        "ispec_na": sig(fit.ispec_a * 1e9), "ispec_sq_na": sig(fit.ispec_a * 1e9 / ratio),
        "n_fit": sig(fit.n), "fit_rms_pct": sig(100 * fit.rms, 3), "fit_points": fit.points,
        "n_wi": sig(float(n_wi.mean())), "n_wi_spread": sig(float(n_wi.max() - n_wi.min()), 4),
        "vgs_ic_0p1_v": sig(sw.vgs_at(0.1 * fit.ispec_a, what), 5),
        "id_na": [sig(i * 1e9) for i in table_id],
        "n_slope": [sig(n, 5) for n in n_slope],
        "n_ekv": [sig(n, 5) for n in n_ekv],
    }


# --- decks ---------------------------------------------------------------------------------

def _si(kit: Kit, value_um: str, power: int = 1) -> str:
    """A deck expression of a length (power 1) or area (power 2) given in um, in this kit's unit:
    SKY130 takes plain um (its models set the scale), SG13G2 metres."""
    return f"{{{value_um}}}" if not kit.si_units else f"{{({value_um})*1e-{6 * power}}}"


def _models(kit: Kit, process: str, temp_c: float) -> list[str]:
    return [*kit.model_lines(process), f".temp {temp_c:g}"]


def sweep_deck(kit: Kit, device: Device, biases: list[Bias], vgs_range: tuple[float, float],
               temp_c: float = TEMP_C, process: str = "tt") -> str:
    """weak_sweep with one drain and one bulk source a device, and the table of every device."""
    lines, table = [], []
    for k, b in enumerate(biases, 1):
        lines += [f".param vds_{k} = {b.vds_v:g} vsb_{k} = {b.vsb_v:g}",
                  f"Vd{k} d{k} 0 {{pol*vds_{k}}}",
                  f"Vb{k} b{k} 0 {{-pol*vsb_{k}}}",
                  kit.instance(f"dut{k}", device.model, f"d{k}", "g", "0", f"b{k}", b.w_um, b.l_um)]
        table += [f"let id_{k} = -pol*i(Vd{k})", f"let gm_{k} = -deriv(i(Vd{k}))"]
    table.append("wrdata sweep.txt " + " ".join(f"id_{k} gm_{k}" for k in range(1, len(biases) + 1)))
    text = insert_at_marker(deck("weak_sweep"), "models", _models(kit, process, temp_c))
    text = insert_at_marker(text, "devices", lines)
    text = insert_at_marker(text, "table", table)
    return set_params(text, pol=device.polarity, vgs_lo=vgs_range[0], vgs_hi=vgs_range[1], vgs_step=VGS_STEP_V)


def read_sweeps(folder: Path, count: int, pol: int, points: float, temp_c: float = TEMP_C) -> list[Sweep]:
    """The clean sweeps of a weak_sweep run; a table whose length is not the printed count raises."""
    names = tuple(f"{q}_{k}" for k in range(1, count + 1) for q in ("id", "gm"))
    table = read_table(Path(folder) / "sweep.txt", names)
    if len(table["scale"]) != int(points):
        raise ConloopError(f"{folder}: the table holds {len(table['scale'])} rows, the run printed {points:g}")
    vgs = pol * np.array(table["scale"])
    return [clean_sweep(vgs, table[f"id_{k}"], table[f"gm_{k}"], temp_c, where=f"{folder} device {k}")
            for k in range(1, count + 1)]


def diode_deck(kit: Kit, device: Device, w_um: float, l_um: float, iin_a: float = I_REF_A,
               temp_c: float = TEMP_C) -> str:
    text = insert_at_marker(deck("weak_diode"), "models", _models(kit, "tt", temp_c))
    text = insert_at_marker(text, "devices", [kit.instance("dut", device.model, "d", "a", "0", "0", w_um, l_um)])
    return set_params(text, pol=device.polarity, iin=f"{iin_a:g}")


def servo_deck(kit: Kit, device: Device, w_um: float, l_um: float, vds_v: float, iin_a: float = I_REF_A,
               temp_c: float = TEMP_C) -> str:
    text = insert_at_marker(deck("weak_servo"), "models", _models(kit, "tt", temp_c))
    text = insert_at_marker(text, "devices", [kit.instance("dut", device.model, "d", "g", "0", "0", w_um, l_um)])
    return set_params(text, pol=device.polarity, iin=f"{iin_a:g}", vds=vds_v)


def leak_deck(kit: Kit, device: Device, process: str, w_um: float = LEAK_UM, l_um: float = LEAK_UM,
              temp_c: float = HOT_C) -> str:
    """weak_leak: five devices, four with their drain junction given (area a1, a2 or 0, perimeter p1,
    p2 or 0), one with the kit's default; the source junction is given as the base drain's (it sits at
    0 V, and SG13G2's subcircuit takes ad and pd only when `as` is given too)."""
    def dut(k: int, area: str, perim: str) -> str:
        return kit.instance(f"dut{k}", device.model, f"d{k}", "0", "0", "0", w_um, l_um,
                            ad=_si(kit, area, 2), pd=_si(kit, perim), **{"as": _si(kit, "a1", 2)}, ps=_si(kit, "p1"))
    lines = [dut(1, "a1", "p1"), dut(2, "a2", "p1"), dut(3, "a1", "p2"), dut(4, "0", "0"),
             kit.instance("dut5", device.model, "d5", "0", "0", "0", w_um, l_um)]
    text = insert_at_marker(deck("weak_leak"), "models", _models(kit, process, temp_c))
    text = insert_at_marker(text, "devices", lines)
    (a1, a2), (p1, p2) = LEAK_AD_UM2, LEAK_PD_UM
    return set_params(text, pol=device.polarity, vds=kit.vdd, a1=f"{a1:g}", a2=f"{a2:g}", p1=f"{p1:g}", p2=f"{p2:g}")


LEAK_FIGURES = ("i_base_pa", "i_area_pa", "i_perim_pa", "i_none_pa", "i_default_pa")
LEAK_SPLIT_TOL = (0.02, 0.01)   # the split must give back the junction-free device within 2 % of the base + 0.01 pA


def leak_record(fig: dict[str, float], a1: float, a2: float, p1: float, p2: float, w_um: float, where: str) -> dict:
    """The drain junction's leakage per um2 and per um of perimeter (the slopes between devices that
    differ in one of them alone), and the channel's off current (the device given no drain junction).
    The base device less its junction must give the channel's current back, with the perimeter counted
    whole or less the gate edge W (BSIM4's perMod = 1 leaves the gate edge out of pd): the rule that
    does is reported, and neither doing so raises. A current that is not positive or a slope below zero
    is not physical and raises."""
    for name in LEAK_FIGURES:
        if not fig[name] > 0:
            raise ConloopError(f"{where}: {name} = {fig[name]:.4g} pA: an off current must be positive")
    per_area = (fig["i_area_pa"] - fig["i_base_pa"]) / (a2 - a1)
    per_perim = (fig["i_perim_pa"] - fig["i_base_pa"]) / (p2 - p1)
    if per_area < 0 or per_perim < 0:
        raise ConloopError(f"{where}: junction leakage of {per_area:.4g} pA/um2 and {per_perim:.4g} pA/um: "
                           "a larger junction must leak more")
    rules = {"pd": p1, "pd - w": p1 - w_um}
    rest = {rule: fig["i_base_pa"] - per_area * a1 - per_perim * length for rule, length in rules.items()}
    rule = min(rest, key=lambda r: abs(rest[r] - fig["i_none_pa"]))
    rel, absolute = LEAK_SPLIT_TOL
    tol = rel * fig["i_base_pa"] + absolute
    if abs(rest[rule] - fig["i_none_pa"]) > tol:
        raise ConloopError(f"{where}: the base device less its junction ({rest[rule]:.4g} pA) is not the "
                           f"junction-free device ({fig['i_none_pa']:.4g} pA): the leakage does not split")
    if abs(rest["pd"] - rest["pd - w"]) <= tol:
        rule = "undetermined: the channel's off current hides the gate edge's share"
    return {"ioff_default_pa": sig(fig["i_default_pa"]), "ioff_channel_pa": sig(fig["i_none_pa"]),
            "jdrain_area_pa_um2": sig(per_area), "jdrain_perim_pa_um": sig(per_perim), "perimeter": rule}


# --- searches ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    """A W/L search's answer. bound 'found': ok is the largest W/L known to keep the diode at or above
    the target and bad the smallest known below it, the bracket the last step left; 'beyond': even the
    range's top keeps it above (the bound lies beyond hi); 'below': even the range's bottom is under
    it. v_lo and v_hi are the diode voltages at the range's ends."""

    bound: str
    ok: float
    bad: float
    v_ok: float
    v_bad: float
    v_lo: float
    v_hi: float
    steps: int


def largest_ratio(vgs_of, lo: float, hi: float, target: float, steps: int) -> Search:
    """Bisection in ln(W/L) for the largest W/L at which vgs_of(W/L) >= target, assuming V_GS falls as W/L
    grows (a wider diode needs less gate drive for one current). A range in the wrong order, a V_GS
    that does not fall from lo to hi, or a step count below one raises."""
    if not (0 < lo < hi):
        raise ConloopError(f"W/L search range {lo:g} .. {hi:g}: it must run from a smaller to a larger ratio")
    if steps < 1:
        raise ConloopError("a W/L search needs at least one step")
    v_lo, v_hi = vgs_of(lo), vgs_of(hi)
    if not v_lo > v_hi:
        raise ConloopError(f"diode V_GS does not fall with W/L ({v_lo:.4g} V at {lo:g}, {v_hi:.4g} V at {hi:g})")
    if v_hi >= target:
        return Search("beyond", hi, hi, v_hi, v_hi, v_lo, v_hi, 0)
    if v_lo < target:
        return Search("below", lo, lo, v_lo, v_lo, v_lo, v_hi, 0)
    ok, bad, v_ok, v_bad = lo, hi, v_lo, v_hi
    for _ in range(steps):
        mid = math.sqrt(ok * bad)
        v = vgs_of(mid)
        if v >= target:
            ok, v_ok = mid, v
        else:
            bad, v_bad = mid, v
    return Search("found", ok, bad, v_ok, v_bad, v_lo, v_hi, steps)


# --- the measurement -----------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """What one extraction measures: full, or the reduced set CI runs in a few seconds."""

    all_bins: bool
    sg13g2_l_um: tuple[float, ...]
    dibl_l_um: tuple[float, ...]
    diode_steps: int


FULL = Plan(True, (0.15, 0.3, 0.6, 1.2, 2.5, 5.0, 10.0), (1.0, 2.0, 5.0, 10.0, 20.0), 12)
REDUCED = Plan(False, (0.15, 1.0, 10.0), (1.0, 10.0), 6)

VGS_RANGE = {"sky130": (-0.3, 1.8), "sg13g2": (-0.5, 1.2)}   # V: IC 0.001 to beyond 10 on every geometry
DIBL_VDS = {"sky130": (0.3, 0.9), "sg13g2": (0.3, 0.6)}     # V: a diode's drain, and mid-supply


def slope_geometries(kit: Kit, info: ModelInfo, plan: Plan) -> list[tuple[str, Bin | None, float, float]]:
    """(label, bin, W, L) of each slope geometry: one in each bin (SKY130; reduced: the bins of the
    reference W), or W = L over the L values of the plan within the stated range (SG13G2)."""
    if info.binned:
        bins = [b for b in info.bins if plan.all_bins or b.wmin_um <= REF_UM < b.wmax_um]
        return [(b.name, b, *bin_geometry(b)) for b in sorted(bins, key=lambda b: (b.wmin_um, b.lmin_um))]
    ls = [l for l in plan.sg13g2_l_um if info.lmin_um <= l <= info.lmax_um and l >= info.wmin_um]
    if not ls:
        raise ConloopError(f"{kit.name}: no L of the plan lies within the model's range")
    return [(f"L = {l:g} um", None, l, l) for l in ls]


def l_probes(info: ModelInfo) -> dict[str, float]:
    """The four L-range probes, um: just inside and just outside each end. ngspice takes a bin for
    lmin <= L < lmax, so a binned lmax is itself outside; a stated range is taken as inclusive."""
    step = PROBE_STEP
    return {"l_inside_min_um": info.lmin_um, "l_outside_min_um": sig(info.lmin_um * (1 - step)),
            "l_inside_max_um": sig(info.lmax_um * (1 - step)),
            "l_outside_max_um": info.lmax_um if info.binned else sig(info.lmax_um * (1 + step))}


def probe(job: Job) -> tuple[bool, str]:
    """(ran, why not): one run that may fail; the why is ngspice's own words from its output."""
    try:
        run(job)
        return True, ""
    except SpiceError as err:
        out = Path(job.folder) / "run.out"
        text = out.read_text() if out.is_file() else str(err)
        return False, NOT_FOUND if NOT_FOUND in text else str(err)


def _batch_jobs(kit: Kit, device: Device, info: ModelInfo, plan: Plan, folder: Path) -> tuple[dict, dict]:
    """Every run that must succeed, by name, and the layout of the sweep decks among them: for each
    sweep deck, what its devices are (slope rows, body V_SB values, dibl (L, V_DS) pairs)."""
    init = tuple(kit.init_lines())
    vgs_range = VGS_RANGE[kit.name]
    vds_lo, vds_hi = DIBL_VDS[kit.name]
    jobs: dict[str, Job] = {}
    layout: dict[str, list] = {}

    def add_sweep(name: str, biases: list[Bias], tags: list) -> None:
        for b in biases:
            check_geometry(info, b.w_um, b.l_um, f"{device.short} {name}")
        jobs[name] = Job(sweep_deck(kit, device, biases, vgs_range), ("points",), folder / name, init=init)
        layout[name] = tags

    rows: dict[tuple[float, float], list] = {}
    for g in slope_geometries(kit, info, plan):     # one deck a W row of bins (or one for SG13G2)
        rows.setdefault((g[1].wmin_um, g[1].wmax_um) if g[1] else (0.0, 0.0), []).append(g)
    for k, row in enumerate(rows.values(), 1):
        add_sweep(f"slope_{k}", [Bias(w, l) for _, _, w, l in row], row)
    add_sweep("body", [Bias(REF_UM, REF_UM, VDS_SWEEP_V, v) for v in VSB_V], list(VSB_V))
    for temp_c in TEMPS_C:                          # the reference geometry at the corners' temperatures
        name = f"temp_{temp_c:+g}"
        check_geometry(info, REF_UM, REF_UM, f"{device.short} {name}")
        jobs[name] = Job(sweep_deck(kit, device, [Bias(REF_UM, REF_UM)], vgs_range, temp_c=temp_c), ("points",),
                         folder / name, init=init)
        layout[name] = [temp_c]
    dibl_l = [l for l in plan.dibl_l_um if _inside(info, l, l)]
    add_sweep("dibl", [Bias(l, l, v) for l in dibl_l for v in (vds_lo, vds_hi)],
              [(l, v) for l in dibl_l for v in (vds_lo, vds_hi)])
    leak_um = leak_size(info)
    for process in ("tt", "ff"):
        jobs[f"leak_{process}"] = Job(leak_deck(kit, device, process, leak_um, leak_um), LEAK_FIGURES,
                                      folder / f"leak_{process}", init=init)
    check_geometry(info, REF_UM, REF_UM, f"{device.short} diode")
    jobs["diode_wl1"] = Job(diode_deck(kit, device, REF_UM, REF_UM), ("vgs_v", "id_na"), folder / "diode_wl1", init=init)
    probes = l_probes(info)
    for key in ("l_inside_min_um", "l_inside_max_um"):
        check_geometry(info, PROBE_W_UM, probes[key], f"{device.short} L-range probe")
        jobs[f"probe_{key}"] = Job(diode_deck(kit, device, PROBE_W_UM, probes[key]), ("vgs_v",),
                                   folder / f"probe_{key}", init=init)
    return jobs, layout


def _inside(info: ModelInfo, w_um: float, l_um: float) -> bool:
    try:
        check_geometry(info, w_um, l_um)
        return True
    except ConloopError:
        return False


def leak_size(info: ModelInfo) -> float:
    """W = L of the leakage figures: LEAK_UM, or the longest the model states if that is shorter (SG13G2)."""
    return LEAK_UM if _inside(info, LEAK_UM, LEAK_UM) else min(info.lmax_um, info.wmax_um)


def lrange_record(kit: Kit, device: Device, info: ModelInfo, folder: Path, workers: int | None) -> dict:
    """The L range with its probes: the two inside ran in the batch; the two outside run here, and a
    binned model must refuse both for want of a bin (ngspice: 'could not find a valid modelname')."""
    init = tuple(kit.init_lines())
    probes = l_probes(info)
    outside = {key: Job(diode_deck(kit, device, PROBE_W_UM, probes[key]), ("vgs_v",), folder / f"probe_{key}", init=init)
               for key in ("l_outside_min_um", "l_outside_max_um")}
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers or 2))) as pool:
        outcome = dict(zip(outside, pool.map(probe, outside.values())))
    if info.binned:
        for key, (ran, why) in outcome.items():
            if ran:
                raise ConloopError(f"{device.model}: L = {probes[key]:g} um ran, but lies outside every bin "
                                   f"({info.lmin_um:g} <= L < {info.lmax_um:g} um): the bins and ngspice disagree")
            if why != NOT_FOUND:
                raise ConloopError(f"{device.model}: the probe at L = {probes[key]:g} um failed, not for want of "
                                   f"a bin: {why}")
    # the file as $PDK_ROOT/..., so that the parameter file names no path of this machine
    source = info.source.replace(os.environ.get("PDK_ROOT", "").rstrip("/") or "\0", "$PDK_ROOT", 1)
    return {"binned": info.binned, "source": source, "bins": len(info.bins),
            "lmin_um": sig(info.lmin_um), "lmax_um": sig(info.lmax_um),
            "wmin_um": sig(info.wmin_um), "wmax_um": sig(info.wmax_um),
            "rule": ("ngspice picks a bin for lmin <= L < lmax and wmin <= W < wmax" if info.binned else
                     "one PSP card, no bins: the range is what its header states; the simulator runs outside it"),
            "probe_w_um": PROBE_W_UM, **probes,
            "inside_min_runs": True, "inside_max_runs": True,
            "outside_min_runs": outcome["l_outside_min_um"][0], "outside_max_runs": outcome["l_outside_max_um"][0],
            "outside_message": (NOT_FOUND if info.binned else
                                "; ".join(w for _, w in outcome.values() if w) or "none: both ran")}


def body_record(body_sw: list[Sweep], ispec_ref_a: float, what: str) -> dict:
    """n and the threshold shift against V_SB at I_REF_A (W = L = REF_UM): the shift between successive
    V_SB (dvt_dvsb) beside n - 1 at the same points, which eq. 4.76 of the thesis makes equal."""
    vgs = [sw.vgs_at(I_REF_A, f"{what} V_SB = {v:g} V") for sw, v in zip(body_sw, VSB_V)]
    n_ref = [check_n(sw.n_at(I_REF_A, what), f"{what} at V_SB = {v:g} V") for sw, v in zip(body_sw, VSB_V)]
    wi = np.exp(np.linspace(math.log(WI_IC[0]), math.log(WI_IC[1]), WI_POINTS))
    n_wi = [float(np.mean([sw.n_at(ic * ispec_ref_a, what) for ic in wi])) for sw in body_sw]
    coeff = [(vgs[i + 1] - vgs[i]) / (VSB_V[i + 1] - VSB_V[i]) for i in range(len(VSB_V) - 1)]
    if any(not 0 < c < N_BOUNDS[1] - 1 for c in coeff):
        raise ConloopError(f"{what}: threshold shift per volt of V_SB {[round(c, 4) for c in coeff]} is outside "
                           f"0..{N_BOUNDS[1] - 1:g}: the threshold must rise as the source rises above the bulk")
    return {"w_um": REF_UM, "l_um": REF_UM, "vds_v": VDS_SWEEP_V, "temp_c": TEMP_C,
            "id_na": sig(I_REF_A * 1e9), "ic": sig(I_REF_A / ispec_ref_a, 4),
            "vsb_v": list(VSB_V), "vgs_v": [sig(v, 6) for v in vgs], "dvt_mv": [sig(1e3 * (v - vgs[0]), 5) for v in vgs],
            "n_slope": [sig(n, 5) for n in n_ref], "n_wi": [sig(n, 5) for n in n_wi],
            "vsb_mid_v": [sig((VSB_V[i] + VSB_V[i + 1]) / 2, 4) for i in range(len(coeff))],
            "dvt_dvsb": [sig(c, 4) for c in coeff],
            "n_minus_1": [sig((n_ref[i] + n_ref[i + 1]) / 2 - 1, 4) for i in range(len(coeff))]}


def dibl_record(pairs: list[tuple[float, Sweep, Sweep]], vds_lo: float, vds_hi: float, what: str) -> dict:
    """V_GS at I_REF_A (W = L) at two drain voltages for each L, the shift per volt, and the copy error
    exp(dV_GS / (n U_T)) - 1 of a mirror whose output drain sits vds_hi - vds_lo above its input's."""
    out = {k: [] for k in ("l_um", "vgs_lo_v", "vgs_hi_v", "shift_mv_per_v", "n_slope", "copy_pct")}
    for l, s_lo, s_hi in pairs:
        v_lo = s_lo.vgs_at(I_REF_A, f"{what} L = {l:g} um, V_DS = {vds_lo:g} V")
        v_hi = s_hi.vgs_at(I_REF_A, f"{what} L = {l:g} um, V_DS = {vds_hi:g} V")
        n = check_n(s_lo.n_at(I_REF_A), f"{what} L = {l:g} um")
        if v_hi > v_lo:
            raise ConloopError(f"{what} L = {l:g} um: V_GS at {vds_hi:g} V ({v_hi:.5g} V) is above V_GS at "
                               f"{vds_lo:g} V ({v_lo:.5g} V): a higher drain must not need more gate drive")
        out["l_um"].append(l)
        out["vgs_lo_v"].append(sig(v_lo, 6))
        out["vgs_hi_v"].append(sig(v_hi, 6))
        out["shift_mv_per_v"].append(sig(1e3 * (v_lo - v_hi) / (vds_hi - vds_lo), 4))
        out["n_slope"].append(sig(n, 5))
        out["copy_pct"].append(sig(100 * (math.exp((v_lo - v_hi) / (n * s_lo.ut)) - 1), 4))
    return {"id_na": sig(I_REF_A * 1e9), "w_over_l": 1.0, "temp_c": TEMP_C, "vds_lo_v": vds_lo, "vds_hi_v": vds_hi, **out}


def diode_record(kit: Kit, device: Device, info: ModelInfo, folder: Path, vgs_wl1: dict, steps: int) -> tuple[dict, int]:
    """V_GS of the W = L = REF_UM diode at I_REF_A, and the bisection for the largest W/L at L = DIODE_L_UM
    whose diode sits at 4 U_T or more, over W/L from DIODE_WL_FLOOR (or the narrowest W with a model) to
    DIODE_WL_CAP (or the widest). Returns the record and the count of runs the search made."""
    init = tuple(kit.init_lines())
    ut = thermal_voltage_v(TEMP_C)
    target = 4 * ut
    wl_lo = max(DIODE_WL_FLOOR, info.wmin_um / DIODE_L_UM)
    wl_hi = min(DIODE_WL_CAP, info.wmax_um / DIODE_L_UM)
    calls = [0]

    def vgs_of(ratio: float) -> float:
        calls[0] += 1
        w = sig(ratio * DIODE_L_UM, 6)
        check_geometry(info, w, DIODE_L_UM, f"{device.short} diode search")
        fig = run(Job(diode_deck(kit, device, w, DIODE_L_UM), ("vgs_v", "id_na"),
                      folder / f"diode_step{calls[0]:02d}", init=init))
        _check_current(fig["id_na"], I_REF_A, f"diode at W/L = {ratio:.4g}")
        return fig["vgs_v"]

    _check_current(vgs_wl1["id_na"], I_REF_A, "diode at W/L = 1")
    found = largest_ratio(vgs_of, wl_lo, wl_hi, target, steps)
    note = {"found": "wl_max: the largest W/L (at L = 10 um) whose diode at 10 nA sits at or above 4 U_T",
            "beyond": "every W/L of the search keeps the diode above 4 U_T: the bound lies beyond wl_max, "
                      "the top of the search", 
            "below": "no W/L of the search keeps the diode at 4 U_T: the bound lies below wl_max, "
                     "the bottom of the search"}[found.bound]
    return {"id_na": sig(I_REF_A * 1e9), "temp_c": TEMP_C, "l_um": DIODE_L_UM,
            "vgs_wl1_v": sig(vgs_wl1["vgs_v"], 6), "vgs_wl1_ut": sig(vgs_wl1["vgs_v"] / ut, 4),
            "target_v": sig(target, 6), "search_wl": [sig(wl_lo, 4), sig(wl_hi, 4)],
            "vgs_at_search_v": [sig(found.v_lo, 6), sig(found.v_hi, 6)], "steps": found.steps,
            "bound": found.bound, "wl_max": sig(found.ok, 4), "wl_bracket": [sig(found.ok, 4), sig(found.bad, 4)],
            "vgs_at_wl_max_v": sig(found.v_ok, 6), "note": note}, calls[0]


def measure(kit: Kit, device: Device, folder: Path, *, full: bool = True, workers: int | None = None) -> dict:
    """Every dc figure of one device (module docstring), as the [weak] section of its parameter file."""
    if device.polarity not in (1, -1):
        raise ConloopError(f"{device.short}: polarity {device.polarity} is neither +1 nor -1")
    if kit.name not in VGS_RANGE:
        raise ConloopError(f"conloop.weak has no sweep range for {kit.name}")
    folder = Path(folder)
    plan = FULL if full else REDUCED
    info = model_info(kit, device)
    pol = device.polarity
    vds_lo, vds_hi = DIBL_VDS[kit.name]

    jobs, layout = _batch_jobs(kit, device, info, plan, folder)
    names = list(jobs)
    results = dict(zip(names, run_many([jobs[n] for n in names], workers)))

    def sweeps_of(name: str) -> list[Sweep]:
        return read_sweeps(folder / name, len(layout[name]), pol, results[name]["points"])

    lrange = lrange_record(kit, device, info, folder, workers)

    slope = []
    for name in (n for n in names if n.startswith("slope_")):
        for (label, b, w, l), sw in zip(layout[name], sweeps_of(name)):
            rec = {"geometry": label, "vds_v": VDS_SWEEP_V, "vsb_v": 0.0}
            if b is not None:
                rec.update(bin=b.name, bin_lmin_um=sig(b.lmin_um), bin_lmax_um=sig(b.lmax_um),
                           bin_wmin_um=sig(b.wmin_um), bin_wmax_um=sig(b.wmax_um))
            rec.update(slope_record(sw, w, l, f"{device.short} {label} (W {w:g}, L {l:g} um)"))
            slope.append(rec)

    body_sw = sweeps_of("body")
    reference = {"vds_v": VDS_SWEEP_V, "vsb_v": 0.0,
                 **slope_record(body_sw[0], REF_UM, REF_UM, f"{device.short} reference W = L = {REF_UM:g} um")}
    body = body_record(body_sw, reference["ispec_na"] * 1e-9, f"{device.short} body")

    # I_spec and n of the reference geometry at the corners' temperatures, beside 27 C: the sizer holds
    # IC_max at the largest current and the coldest or hottest corner (design review R9)
    temps = [(t, slope_record(read_sweeps(folder / f"temp_{t:+g}", 1, pol, results[f"temp_{t:+g}"]["points"], t)[0],
                              REF_UM, REF_UM, f"{device.short} reference at {t:g} C")) for t in TEMPS_C]
    temps = sorted([*temps, (TEMP_C, reference)])
    temperature = {"w_um": REF_UM, "l_um": REF_UM, "vds_v": VDS_SWEEP_V, "process": "tt",
                   "temp_c": [t for t, _ in temps], "ispec_sq_na": [r["ispec_sq_na"] for _, r in temps],
                   "n_wi": [r["n_wi"] for _, r in temps], "n_fit": [r["n_fit"] for _, r in temps]}

    dibl_sw = sweeps_of("dibl")
    pairs = [(layout["dibl"][2 * j][0], dibl_sw[2 * j], dibl_sw[2 * j + 1]) for j in range(len(dibl_sw) // 2)]
    dibl = dibl_record(pairs, vds_lo, vds_hi, f"{device.short} dibl")

    (a1, a2), (p1, p2) = LEAK_AD_UM2, LEAK_PD_UM
    leak_um = leak_size(info)
    leakage = {"temp_c": HOT_C, "w_um": leak_um, "l_um": leak_um, "vgs_v": 0.0, "vds_v": kit.vdd,
               "ad_um2": [a1, a2], "pd_um": [p1, p2],
               "perimeter_rule": "jdrain_perim_pa_um multiplies pd, or pd less the gate edge W where 'perimeter' says so",
               **{p: leak_record(results[f"leak_{p}"], a1, a2, p1, p2, leak_um, f"{device.short} leakage at {p}")
                  for p in ("tt", "ff")}}

    diode, search_runs = diode_record(kit, device, info, folder, results["diode_wl1"], plan.diode_steps)

    return {"weak": {"process": "tt", "temp_c": TEMP_C, "ut_mv": sig(1e3 * thermal_voltage_v(TEMP_C), 6),
                     "mode": "full" if full else "reduced",
                     "gm": "ngspice deriv of the swept drain current", "fit_ic": list(FIT_IC), "wi_ic": list(WI_IC),
                     "table_ic": list(TABLE_IC), "n_bounds": list(N_BOUNDS), "runs": len(jobs) + 2 + search_runs,
                     "lrange": lrange, "reference": reference, "temperature": temperature, "body": body, "dibl": dibl,
                     "leakage": leakage,
                     "diode": diode, "slope": slope}}


def _check_current(id_na: float, want_a: float, what: str) -> None:
    """A forced current read back: within 1 % of what was forced, or the run did not settle."""
    if not abs(id_na * 1e-9 - want_a) <= 0.01 * want_a:
        raise ConloopError(f"{what}: the drain carries {id_na:.4g} nA, not the {want_a * 1e9:g} nA forced")
