"""Sizing: a translinear loop's unit device and unit counts, from its current-mode equation, to a 3-sigma
target under an inversion-coefficient cap (architecture, section 5).

    conloop size LOOPS/<name>.toml --kit K [--kit K2 | --kit K,K2] [-o designs/<name>.toml] [--no-write]

Physics. In weak inversion a device's drain current at a given V_GS is I_0 exp(V_GS / (n U_T)) (the thesis,
section 4.5.2), so a threshold error dV_T and a current-factor error dbeta/beta change it by
    dI/I = -dV_T / (n U_T) + dbeta/beta,
and for a device of N identical units of area a = W L each (N independent draws)
    sigma_k^2 = ((A_VT / (n U_T))^2 + A_beta^2) / (a N_k)                        (Pelgrom; architecture, section 5)
A translinear loop's error is E = prod(clockwise I) / (lambda prod(counter-clockwise I)) - 1 (the thesis,
chapter 2); a mismatch sample that multiplies device k's current by 1 + eps_k moves it by sum s_k eps_k,
s_k = d ln E / d ln I_k from the loop's equation (conloop.loop, sympy), so
    sigma_loop^2 = sum (s_k sigma_k)^2 = ((A_VT / (n U_T))^2 + A_beta^2) / a * sum s_k^2 / N_k.
Every device is built from one unit device (one W, one L, one model bin), with unit counts in proportion to
the quiescent currents, so every unit runs at one current density and shares one n and one specific
current: the loop's quiescent error is its mismatch alone, and its mean is zero when every drain sits at
one voltage (design review R2, R10; the loop benches hold their drains alike). The area ratio lambda is
then the ratio of the counts, which the sizer checks against the loop file's.

Coefficients from the kit's parameter file (kits/<kit>/<device>.toml, conloop.extract): A_VT and A_beta at
the unit's area, interpolated in ln(W L) between the measured areas (the SKY130 card scales its threshold
draw with geometry, so A_VT at 320 um2 is 3 to 7 % under its value at 4 um2); n at the unit's quiescent
inversion coefficient from the reference geometry's n-against-IC table, times the body table's n at the
loop's source-bulk voltage over n at none (a lifted source lowers n, so a threshold error moves the
current more: 3.7 % at 0.3 V on SKY130's nfet); I_spec a square of the unit's
model bin (SKY130) or interpolated over L (SG13G2), scaled to the corners' temperatures by the reference
geometry's I_spec there.

Constraints, all at once:
- the target with margin: 3 sigma_pred <= (target - |mean_pred|) / 1.35 (architecture, section 5: the
  40-sample spread, 1 + 2 x 0.113, and a 10 % model allowance; design review R1);
- IC = I / (I_spec,sq W/L) <= IC_max for every device at its largest current over the signal range and at
  the coldest and hottest corner (design review R9): a least W/L;
- a diode-connected device keeps V_DS = V_GS >= 4 U_T at its smallest current (design review R8): from the
  extracted largest W/L of a 10 nA diode, which scales with the diode's current (V_GS depends on I / (W/L)
  in weak inversion, V_GS = V_0 + n U_T ln(I / (W/L))); where the extraction's search ended above 4 U_T
  (bound "beyond": V_GS at the search's top W/L still exceeds 4 U_T), the bound is carried past the top by
  the same law, exp((V_GS,top - 4 U_T) / (n U_T)) times the top W/L, with n of the table's weakest point
  in weak inversion): a greatest W/L;
- W and L inside the model's range (SKY130: inside one bin), on the kit's grid.
The least total gate area that meets them: the area per unit is the least a = W L whose sigma meets the
target (a bisection in a; A_VT and n move with a and W/L), at the W/L nearest 1 that the bounds allow (for a
given gate area the square unit has the least perimeter: the least drain junction and, for equal overheads
on its four sides, the least layout area), snapped up to the grid.
"""

from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import ConloopError
from .extract import load_params
from .files import write_all
from .kits import KITS, Device, Kit, get_kit
from .loop import Loop, load_loop
from .tomlout import dumps
from .weak import thermal_voltage_v    # kT/q, the one definition the extraction uses too

MARGIN = 1.35                  # 40-sample spread (1 + 2 x 0.113) and a 10 % model allowance, architecture section 5
TEMP_C = 27.0
MAX_UNITS = 96                 # the most units of the least counts: a ratio beyond is not of small integers
MAX_MULTIPLE = 16              # the most times the least counts are repeated where the model's range caps the unit
RATIO_TOL = 1e-6               # relative: currents in the ratio of the counts
DIODE_UT = 4.0                 # V_DS = V_GS of a diode at least this many U_T (design review R8)


# --- the device's parameters, as the sizer reads them ---------------------------------------------------

@dataclass(frozen=True)
class DeviceParams:
    """What the sizer takes from a kit parameter file (conloop.extract)."""

    kit: str
    short: str
    source: str                            # the file, and the run that made it
    areas_um2: tuple[float, ...]
    a_vt_mv_um: tuple[float, ...]          # sigma(V_T) sqrt(W L) at each area
    a_beta_pct_um: tuple[float, ...]
    table_ic: tuple[float, ...]
    table_n: tuple[float, ...]             # n = I_D / (gm U_T) of the reference geometry at table_ic
    ispec_ref_sq_na: float                 # I_spec a square of the reference geometry, 27 C
    temps_c: tuple[float, ...]
    temp_ispec_sq_na: tuple[float, ...]    # the reference geometry's I_spec a square at temps_c
    bins: tuple[tuple[float, float, float, float, float], ...]   # (lmin, lmax, wmin, wmax, ispec_sq_na); () if none
    l_ispec: tuple[tuple[float, float], ...]                      # (L, ispec_sq_na) where there are no bins
    l_range_um: tuple[float, float]        # shortest and longest L inside the model's range
    w_range_um: tuple[float, float]
    w_inclusive: bool                      # True: W may equal the greatest W (a stated range); False: a bin's wmax is out
    diode_id_na: float                     # the extracted diode bound: at this current,
    diode_wl_max: float                    # every W/L up to this keeps the diode at 4 U_T or more
    diode_bound: str                       # found, beyond (the search's top: a safe bound), below
    diode_vgs_v: float = 0.0               # V_GS of the diode at diode_wl_max, and the 4 U_T it is held to
    diode_target_v: float = 0.0
    body_vsb_v: tuple[float, ...] = (0.0,)
    body_n: tuple[float, ...] = (1.0,)     # n of the reference geometry at 10 nA against V_SB

    def body_factor(self, vsb_v: float) -> float:
        """n at a source-bulk voltage over n at none (the body table, linear in V_SB, held at its ends)."""
        return float(np.interp(vsb_v, self.body_vsb_v, self.body_n)) / self.body_n[0]

    def diode_headroom(self) -> float:
        """How far past the extracted W/L a diode stays at 4 U_T: 1 where the bound was found; where the
        search's top still sat above 4 U_T ("beyond"), exp((V_GS,top - 4 U_T) / (n U_T)), the weak-inversion
        law V_GS = V_0 + n U_T ln(I / (W/L)) carried past the top, with n of the table's weakest point."""
        if self.diode_bound != "beyond" or self.diode_vgs_v <= self.diode_target_v:
            return 1.0
        return math.exp((self.diode_vgs_v - self.diode_target_v) / (self.table_n[0] * thermal_voltage_v(TEMP_C)))

    def coefficient(self, values: tuple[float, ...], area_um2: float) -> float:
        """A Pelgrom coefficient at an area, interpolated in ln(area), held at the ends."""
        return float(np.interp(math.log(area_um2), np.log(self.areas_um2), values))

    def n_at(self, ic: float) -> float:
        """n at an inversion coefficient, interpolated in ln(IC) over the table, held at its ends."""
        return float(np.interp(math.log(ic), np.log(self.table_ic), self.table_n))

    def ispec_sq_na(self, w_um: float, l_um: float, temp_c: float = TEMP_C) -> float:
        """I_spec a square of the geometry's model bin (or over L), at a temperature."""
        if self.bins:
            found = [b for b in self.bins if b[0] <= l_um < b[1] and b[2] <= w_um < b[3]]
            if not found:
                raise ConloopError(f"{self.short}: W = {w_um:g}, L = {l_um:g} um lies in no model bin")
            base = found[0][4]
        else:
            ls, values = zip(*self.l_ispec)
            base = float(np.interp(math.log(l_um), np.log(ls), values))
        scale = float(np.interp(temp_c, self.temps_c, self.temp_ispec_sq_na)) / self.ispec_ref_sq_na
        return base * scale


def device_params(kit: Kit, device: Device, root: Path = Path("kits")) -> DeviceParams:
    """The sizer's view of kits/<kit>/<device>.toml; a missing or garbled file is a clear error."""
    data = load_params(kit.name, device.short, root)
    path = Path(root) / kit.name / f"{device.short}.toml"
    try:
        weak, mc = data["weak"], data["pelgrom"]
        areas = mc["areas"]
        area = [w * l for w, l in zip(areas["w_um"], areas["l_um"])]
        a_vt = [s * math.sqrt(a) for s, a in zip(areas["sigma_vt_mv"], area)]
        a_beta = [s * math.sqrt(a) for s, a in zip(areas["sigma_beta_pct"], area)]
        ref = weak["reference"]
        bins, l_ispec = [], []
        for entry in weak["slope"]:
            if "bin_lmin_um" in entry:
                bins.append((entry["bin_lmin_um"], entry["bin_lmax_um"], entry["bin_wmin_um"], entry["bin_wmax_um"],
                             entry["ispec_sq_na"]))
            else:
                l_ispec.append((entry["l_um"], entry["ispec_sq_na"]))
        lr, diode, temp = weak["lrange"], weak["diode"], weak["temperature"]
        params = DeviceParams(
            kit=kit.name, short=device.short,
            source=f"{path} ({data['run']['command']}, {data['run']['date']}, sources {data['run']['sources_commit'][:10]})",
            areas_um2=tuple(area), a_vt_mv_um=tuple(a_vt), a_beta_pct_um=tuple(a_beta),
            table_ic=tuple(weak["table_ic"]), table_n=tuple(ref["n_slope"]), ispec_ref_sq_na=ref["ispec_sq_na"],
            temps_c=tuple(temp["temp_c"]), temp_ispec_sq_na=tuple(temp["ispec_sq_na"]),
            bins=tuple(bins), l_ispec=tuple(sorted(l_ispec)),
            # a binned range is ngspice's lmin <= L < lmax (the longest L that ran); a stated one is inclusive
            l_range_um=(lr["lmin_um"], lr["l_inside_max_um"] if lr["binned"] else lr["lmax_um"]),
            w_range_um=(lr["wmin_um"], lr["wmax_um"]), w_inclusive=not lr["binned"],
            diode_id_na=diode["id_na"], diode_wl_max=diode.get("wl_max", 0.0), diode_bound=diode["bound"],
            diode_vgs_v=diode.get("vgs_at_wl_max_v", 0.0), diode_target_v=diode.get("target_v", 0.0),
            body_vsb_v=tuple(weak["body"]["vsb_v"]), body_n=tuple(weak["body"]["n_slope"]))
    except (KeyError, TypeError, ValueError) as err:
        raise ConloopError(f"{path}: garbled parameter file: no usable {err}") from None
    if len(params.areas_um2) < 2 or sorted(params.areas_um2) != list(params.areas_um2):
        raise ConloopError(f"{path}: the Pelgrom areas must be two or more, rising")
    if not (params.bins or params.l_ispec):
        raise ConloopError(f"{path}: no specific current over the bins or L")
    return params


# --- unit counts ----------------------------------------------------------------------------------------

def unit_counts(currents: dict[str, float], max_units: int = MAX_UNITS) -> dict[str, int]:
    """The least integer counts in proportion to the quiescent currents (every unit at one density)."""
    if not currents or min(currents.values()) <= 0:
        raise ConloopError("unit counts need positive quiescent currents")
    least = min(currents.values())
    ratios = {k: v / least for k, v in currents.items()}
    for base in range(1, max_units + 1):
        counts = {k: round(r * base) for k, r in ratios.items()}
        if sum(counts.values()) > max_units:
            break
        if all(c >= 1 and abs(c - r * base) <= RATIO_TOL * r * base for (k, r), c in zip(ratios.items(), counts.values())):
            return counts
    raise ConloopError(f"the quiescent currents {', '.join(f'{k} = {v * 1e9:.4g} nA' for k, v in currents.items())} "
                       f"are not in a ratio of integers with at most {max_units} units in all")


# --- the sizing ------------------------------------------------------------------------------------------

@dataclass
class DeviceRow:
    name: str
    count: int
    sensitivity: float
    i_max_a: float
    ic_worst: float
    ic_where: str
    sigma_pct: float = 0.0
    share_pct: float = 0.0
    area_um2: float = 0.0


@dataclass
class Sizing:
    loop: str
    kit: str
    device: str
    model: str
    w_um: float
    l_um: float
    counts: dict[str, int]
    rows: list[DeviceRow]
    n: float
    ic_quiescent: float
    a_vt_mv_um: float
    a_beta_pct_um: float
    sigma_unit_pct: float
    sigma_pred_pct: float
    mean_pred_pct: float
    target_3sigma_pct: float
    ic_max: float
    wl_bounds: tuple[float, float]
    binds: dict[str, str]
    params_source: str
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)

    @property
    def judged_pct(self) -> float:
        """What the target is held to: |mean| + 1.35 x 3 sigma_pred."""
        return abs(self.mean_pred_pct) + MARGIN * 3 * self.sigma_pred_pct

    @property
    def gate_area_um2(self) -> float:
        return sum(self.counts.values()) * self.w_um * self.l_um


class Sizer:
    """One loop on one kit: the constraints as functions of the unit's W and L."""

    def __init__(self, loop: Loop, kit: Kit, params: DeviceParams, multiple: int = 1):
        self.loop, self.kit, self.params = loop, kit, params
        self.quiescent = loop.quiescent()
        self.multiple = multiple
        self.counts = {d: c * multiple for d, c in unit_counts(self.quiescent).items()}
        lam = Fraction(math.prod(self.counts[d] for d in loop.clockwise),
                       math.prod(self.counts[d] for d in loop.counterclockwise))
        if abs(float(lam) - float(loop.lam)) > RATIO_TOL * float(loop.lam):
            raise ConloopError(f"{loop.name}: the counts {self.counts} make lambda = {lam}, "
                               f"and the loop's equation has {loop.lam}")
        self.sens = loop.sensitivities()
        self.unit_q_a = self.quiescent[loop.devices[0]] / self.counts[loop.devices[0]]
        self.largest = loop.largest_currents()
        self.smallest = loop.smallest_currents()
        self.sum_s2_n = sum(self.sens[d] ** 2 / self.counts[d] for d in loop.devices)

    def n(self, w_um: float, l_um: float) -> tuple[float, float]:
        """(n, IC) at the units' quiescent density and the loop's source-bulk voltage."""
        ic = self.unit_q_a / (self.params.ispec_sq_na(w_um, l_um) * 1e-9 * w_um / l_um)
        return self.params.n_at(ic) * self.params.body_factor(self.loop.vsb_v), ic

    def sigma_unit_pct(self, w_um: float, l_um: float) -> tuple[float, float, float, float]:
        """(sigma of one unit %, n, A_VT, A_beta) at a geometry."""
        area = w_um * l_um
        n, _ = self.n(w_um, l_um)
        a_vt = self.params.coefficient(self.params.a_vt_mv_um, area)
        a_beta = self.params.coefficient(self.params.a_beta_pct_um, area)
        a_i_pct = 100 * a_vt / (n * thermal_voltage_v(TEMP_C) * 1e3)
        return math.hypot(a_i_pct, a_beta) / math.sqrt(area), n, a_vt, a_beta

    def sigma_loop_pct(self, w_um: float, l_um: float) -> float:
        return self.sigma_unit_pct(w_um, l_um)[0] * math.sqrt(self.sum_s2_n)

    def ic_worst(self, w_um: float, l_um: float) -> list[tuple[str, float, str]]:
        """Each device's largest IC over the signal range and the corners' temperatures, and where."""
        out = []
        temps = (self.loop.temp_c[0], TEMP_C, self.loop.temp_c[1])
        for d in self.loop.devices:
            i_max, point = self.largest[d]
            unit = i_max / self.counts[d]
            ics = [(unit / (self.params.ispec_sq_na(w_um, l_um, t) * 1e-9 * w_um / l_um), t) for t in temps]
            ic, t = max(ics)
            out.append((d, ic, f"{_where(point)}, {t:g} C"))
        return out

    def wl_bounds(self, w_um: float, l_um: float) -> tuple[float, float]:
        """(least, greatest) W/L: IC_max at the largest currents, the diodes' 4 U_T at their smallest."""
        least = max(ic for _, ic, _ in self.ic_worst(w_um, l_um)) * (w_um / l_um) / self.loop.ic_max
        greatest = math.inf
        for d in self.loop.diodes:
            i_min = self.smallest[d][0] / self.counts[d]
            if self.params.diode_bound == "below":
                raise ConloopError(f"{self.params.short}: no W/L of the extraction's search keeps a 10 nA diode at 4 U_T")
            greatest = min(greatest, self.params.diode_wl_max * i_min / (self.params.diode_id_na * 1e-9)
                           * self.params.diode_headroom())
        return least, greatest


def _where(point: dict[str, float]) -> str:
    return ", ".join(f"{k} = {v:+.3g}" for k, v in point.items()) or "quiescent"


def _snap_up(value: float, grid: float) -> float:
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


class OutOfRange(ConloopError):
    """The target can't be met with units inside the model's range, at these counts."""


def size_loop(loop: Loop, kit: Kit, params: DeviceParams) -> Sizing:
    """The unit device and counts of least gate area that meet every constraint (module docstring). Where
    the model's range caps the unit below the area the target asks (SG13G2's card: W and L up to 10 um),
    the least counts are repeated, k times each: the same total gate area in more units."""
    start = time.perf_counter()
    if loop.target_3sigma_pct <= 0 or loop.ic_max <= 0:
        raise ConloopError(f"{loop.name}: the target and IC_max must be above zero")
    for multiple in range(1, MAX_MULTIPLE + 1):
        try:
            sizing = _size(Sizer(loop, kit, params, multiple))
        except OutOfRange as err:
            last = err
            continue
        if multiple > 1:
            sizing.binds["counts"] = f"the least counts x {multiple}: the model's range caps the unit's area"
        sizing.seconds = time.perf_counter() - start
        return sizing
    raise ConloopError(f"{last} (with the least counts repeated up to {MAX_MULTIPLE} times)")


def _size(sz: "Sizer") -> Sizing:
    """One sizing at the Sizer's counts; OutOfRange where the largest unit can't meet the target."""
    loop, kit, params = sz.loop, sz.kit, sz.params
    mean_pct = 0.0
    sigma_max = (loop.target_3sigma_pct - abs(mean_pct)) / MARGIN / 3
    (lmin, lmax), (wmin, wmax) = params.l_range_um, params.w_range_um
    if not params.w_inclusive:
        wmax *= 1 - 1e-3                  # a bin's wmax is outside it
    grid = kit.grid_um

    ratio, area = 1.0, None
    binds = {}
    for _ in range(20):                  # W/L and the area move each other (n, I_spec, A_VT): iterate to rest
        w0, l0 = (math.sqrt(area * ratio), math.sqrt(area / ratio)) if area else (10.0, 10.0)
        w0, l0 = min(max(w0, wmin), wmax), min(max(l0, lmin), lmax)
        least, greatest = sz.wl_bounds(w0, l0)
        if least > greatest:
            raise ConloopError(f"{loop.name}: IC_max asks W/L >= {least:.4g} and the diodes' 4 U_T ask W/L <= "
                               f"{greatest:.4g}: no unit meets both")
        new_ratio = min(max(1.0, least), greatest)
        a_lo, a_hi = max(lmin ** 2 * new_ratio, wmin ** 2 / new_ratio), min(lmax ** 2 * new_ratio, (wmax) ** 2 / new_ratio)

        def sigma_at(a):
            return sz.sigma_loop_pct(math.sqrt(a * new_ratio), math.sqrt(a / new_ratio))
        if sigma_at(a_hi) > sigma_max:
            best = sigma_at(a_hi)
            raise OutOfRange(
                f"{loop.name}: the target can't be met inside the model's range: the largest unit "
                f"(W = {math.sqrt(a_hi * new_ratio):.4g}, L = {math.sqrt(a_hi / new_ratio):.4g} um) gives "
                f"|mean| + {MARGIN} x 3 sigma = {abs(mean_pct) + MARGIN * 3 * best:.4g} % against the target "
                f"{loop.target_3sigma_pct:g} %, {100 * (MARGIN * 3 * best / loop.target_3sigma_pct - 1):.3g} % over")
        if sigma_at(a_lo) <= sigma_max:
            new_area, binds["area"] = a_lo, "model range (the least W or L)"
        else:
            lo, hi = a_lo, a_hi
            for _ in range(60):          # a fixed count: the area to 1e-15 of its range
                mid = math.sqrt(lo * hi)
                lo, hi = (lo, mid) if sigma_at(mid) <= sigma_max else (mid, hi)
            new_area, binds["area"] = hi, "target"
        if area is not None and abs(new_area / area - 1) < 1e-9 and new_ratio == ratio:
            break
        area, ratio = new_area, new_ratio
    binds["W/L"] = ("IC_max" if ratio == least and least > 1 else
                    "diode V_DS >= 4 U_T" if ratio == greatest and greatest < 1 else "square (W/L = 1)")

    # the grid: L snapped up, then the W on the grid that keeps the area and W/L within its bounds;
    # where none does, the next L (a fixed count of steps)
    l_um = _snap_up(math.sqrt(area / ratio), grid)
    for _ in range(1000):
        least, greatest = sz.wl_bounds(math.sqrt(area * ratio), l_um)
        w_lo = _snap_up(least * l_um, grid)
        w_hi = math.floor(greatest * l_um / grid + 1e-9) * grid if math.isfinite(greatest) else math.inf
        w_um = max(w_lo, _snap_up(area / l_um, grid), wmin)
        if w_um <= w_hi and w_um <= wmax and l_um <= lmax and sz.sigma_loop_pct(w_um, l_um) <= sigma_max:
            break
        l_um = round(l_um + grid, 6)
    else:
        raise OutOfRange(f"{loop.name}: no unit on the {grid:g} um grid meets the bounds near W/L = {ratio:.4g}")
    w_um = round(w_um, 6)
    sizing = evaluate(sz, w_um, l_um, mean_pct, binds)
    faults = check(sizing, loop)
    if faults:
        raise ConloopError(f"{loop.name}: the snapped unit fails: {'; '.join(faults)}")
    return sizing


def evaluate(sz: Sizer, w_um: float, l_um: float, mean_pct: float = 0.0, binds: dict | None = None) -> Sizing:
    """Every figure of a loop built from a given unit (W, L) and the sizer's counts."""
    loop, params = sz.loop, sz.params
    sigma_unit, n, a_vt, a_beta = sz.sigma_unit_pct(w_um, l_um)
    _, ic_q = sz.n(w_um, l_um)
    rows = []
    ics = {d: (ic, where) for d, ic, where in sz.ic_worst(w_um, l_um)}
    order = sorted(loop.devices)
    variances = {d: (sz.sens[d] * sigma_unit) ** 2 / sz.counts[d] for d in loop.devices}
    total = sum(variances.values())
    for d in order:
        rows.append(DeviceRow(d, sz.counts[d], sz.sens[d], sz.largest[d][0], ics[d][0], ics[d][1],
                              sigma_unit / math.sqrt(sz.counts[d]), 100 * variances[d] / total,
                              sz.counts[d] * w_um * l_um))
    device = next(dev for dev in sz.kit.devices.values() if (dev.polarity > 0) == (loop.device == "nmos"))
    return Sizing(loop.name, sz.kit.name, device.short, device.model, w_um, l_um, {d: sz.counts[d] for d in order},
                  rows, n, ic_q,
                  a_vt, a_beta, sigma_unit, math.sqrt(total), mean_pct, loop.target_3sigma_pct, loop.ic_max,
                  sz.wl_bounds(w_um, l_um), dict(binds or {}), params.source)


def check(sizing: Sizing, loop: Loop) -> list[str]:
    """What a sized (or given) unit fails: the target with margin, IC_max, the diodes, the model range."""
    faults = []
    if sizing.judged_pct > loop.target_3sigma_pct * (1 + 1e-12):
        faults.append(f"|mean| + {MARGIN} x 3 sigma_pred = {sizing.judged_pct:.4g} % exceeds the target "
                      f"{loop.target_3sigma_pct:g} %")
    for row in sizing.rows:
        if row.ic_worst > loop.ic_max * (1 + 1e-12):
            faults.append(f"{row.name}: IC = {row.ic_worst:.4g} at {row.ic_where} exceeds IC_max = {loop.ic_max:g}")
    least, greatest = sizing.wl_bounds
    if sizing.w_um / sizing.l_um > greatest * (1 + 1e-12):
        faults.append(f"W/L = {sizing.w_um / sizing.l_um:.4g} exceeds {greatest:.4g}, where a diode falls under 4 U_T")
    return faults


def check_unit(loop: Loop, kit: Kit, params: DeviceParams, w_um: float, l_um: float) -> list[str]:
    """A given unit (a committed design, say) held to the loop's target and constraints."""
    sz = Sizer(loop, kit, params)
    return check(evaluate(sz, w_um, l_um), loop)


# --- output ----------------------------------------------------------------------------------------------

def table(sizing: Sizing) -> str:
    """The sizer's printed report."""
    lines = [f"{sizing.loop} on {sizing.kit} ({sizing.model}): unit W = {sizing.w_um:g} um, L = {sizing.l_um:g} um, "
             f"n = {sizing.n:.4g} at IC = {sizing.ic_quiescent:.3g}, A_VT = {sizing.a_vt_mv_um:.4g} mV um, "
             f"A_beta = {sizing.a_beta_pct_um:.3g} % um at the unit's area",
             f"{'device':>6} {'W um':>7} {'L um':>7} {'count':>5} {'IC worst':>9}  {'where':<26} {'sigma %':>8} "
             f"{'share %':>7} {'area um2':>9}"]
    for r in sizing.rows:
        lines.append(f"{r.name:>6} {sizing.w_um:>7g} {sizing.l_um:>7g} {r.count:>5d} {r.ic_worst:>9.4f}  "
                     f"{r.ic_where:<26} {r.sigma_pct:>8.4f} {r.share_pct:>7.1f} {r.area_um2:>9.1f}")
    lines += [f"sigma_pred = {sizing.sigma_pred_pct:.4f} %, mean_pred = {sizing.mean_pred_pct:.4f} %, "
              f"|mean| + {MARGIN} x 3 sigma = {sizing.judged_pct:.4f} % against the target {sizing.target_3sigma_pct:g} % "
              f"(margin {sizing.target_3sigma_pct - sizing.judged_pct:.4f} points)",
              f"gate area = {sizing.gate_area_um2:.1f} um2; W/L bounds {sizing.wl_bounds[0]:.4g} .. "
              f"{sizing.wl_bounds[1]:.4g}; binds: " + "; ".join(f"{k}: {v}" for k, v in sizing.binds.items()),
              f"parameters: {sizing.params_source}"]
    return "\n".join(lines)


def design_record(sizing: Sizing, loop: Loop) -> dict:
    """The kit's section of a design file."""
    return {
        "device": loop.device, "model": sizing.model, "w_um": sizing.w_um, "l_um": sizing.l_um,
        "counts": dict(sizing.counts),
        "sizing": {"sigma_pred_pct": round(sizing.sigma_pred_pct, 6), "mean_pred_pct": sizing.mean_pred_pct,
                   "judged_pct": round(sizing.judged_pct, 6), "target_3sigma_pct": sizing.target_3sigma_pct,
                   "margin": MARGIN, "ic_max": sizing.ic_max, "n": round(sizing.n, 6),
                   "ic_quiescent": round(sizing.ic_quiescent, 6), "a_vt_mv_um": round(sizing.a_vt_mv_um, 6),
                   "a_beta_pct_um": round(sizing.a_beta_pct_um, 6), "sigma_unit_pct": round(sizing.sigma_unit_pct, 6),
                   "gate_area_um2": round(sizing.gate_area_um2, 3),
                   "ic_worst": {r.name: round(r.ic_worst, 6) for r in sizing.rows},
                   "sensitivity": {r.name: r.sensitivity for r in sizing.rows},
                   "binds": sizing.binds, "parameters": sizing.params_source},
    }


def _kits_command(loop_path, kits, out=None) -> str:
    """The one command that sizes `kits` together (every section written at once)."""
    return (f"conloop size {loop_path} " + " ".join(f"--kit {k}" for k in kits)
            + (f" -o {out}" if out is not None else ""))


def design_text(sizings: list[Sizing], loop: Loop, loop_path: Path, out: Path) -> str:
    """The design file's text: the loop and its layout hints, and each sized kit's unit and counts.

    A kit's section already in `out` that is not remade here is kept if it was made from the same loop
    file and layout. A file made from another loop or layout (a changed lambda, say) is refused, unless
    this command remakes every kit section it holds: then nothing of it is kept. A garbled file is
    refused unless every kit conloop knows is remade. Each refusal says how to go on."""
    import tomllib

    out = Path(out)
    remade = {sz.kit for sz in sizings}
    every = _kits_command(loop_path, list(KITS), out)
    data: dict = {}
    if out.is_file():
        try:
            data = tomllib.loads(out.read_text(encoding="utf-8"))
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
            if not set(KITS) <= remade:
                raise ConloopError(f"{out}: garbled design file: {err}. To go on: remake every kit's section in "
                                   f"one command ({every}), or size into another file (-o NEW.toml), or "
                                   f"print without writing (--no-write)") from None
    loop_record = {"name": loop.name, "file": str(loop_path), "lambda": str(loop.lam)}
    held = [k for k in data if k not in ("loop", "layout")]
    if data and (data.get("loop") != loop_record or data.get("layout") != dict(loop.layout)):
        if not set(held) <= remade:
            kits = [k for k in KITS if k in remade or k in held] + sorted(set(held) - set(KITS))
            old = {**{f"loop.{k}": v for k, v in dict(data.get("loop") or {}).items()},
                   **{f"layout.{k}": v for k, v in dict(data.get("layout") or {}).items()}}
            now = {**{f"loop.{k}": v for k, v in loop_record.items()},
                   **{f"layout.{k}": v for k, v in dict(loop.layout).items()}}
            differ = "; ".join(f"{k} = {old.get(k, '(none)')} there, {now.get(k, '(none)')} from {loop_path}"
                               for k in dict.fromkeys([*old, *now]) if old.get(k) != now.get(k))
            raise ConloopError(
                f"{out}: made from another loop or layout ({differ}); it holds the sections {', '.join(held)} "
                f"and this command remakes only {', '.join(sorted(remade))}, so the file would mix two loops. "
                f"To go on: remake every section in one command ({_kits_command(loop_path, kits, out)}), or size into "
                f"another file (-o NEW.toml), or print without writing (--no-write), or remove {out} first")
        data = {}                           # every section it holds is remade: nothing of it is kept
    kits = {k: v for k, v in data.items() if k not in ("loop", "layout")}
    for sizing in sizings:
        kits[sizing.kit] = design_record(sizing, loop)
    record = {"loop": loop_record, "layout": dict(loop.layout), **dict(sorted(kits.items()))}
    commands = [f"conloop size {loop_path} --kit {k}" for k in sorted(kits)]
    return dumps(record, header=[
        f"{loop.name}: generated by the sizer (src/conloop/size.py), do not edit; remake with",
        *[f"  {c}" for c in commands],
        f"from {loop_path} and each kit's parameter file (named in its [<kit>.sizing]).",
        "Each kit's section holds its unit device and unit counts; the layout hints are the loop file's."])


def write_design(sizings: Sizing | list[Sizing], loop: Loop, loop_path: Path, out: Path) -> Path:
    """Write (or update) the design file with one or more kits' sections (design_text), whole or not at
    all (conloop.files)."""
    sizings = [sizings] if isinstance(sizings, Sizing) else list(sizings)
    text = design_text(sizings, loop, Path(loop_path), Path(out))
    return write_all({Path(out): text})[0]


def kit_names(words: list[str] | str) -> list[str]:
    """The kits a command asks (conloop size, conloop synth): each --kit word, a comma list allowed, in
    order, once each; an unknown name is refused naming the kits conloop knows (conloop.kits.KITS)."""
    words = [words] if isinstance(words, str) else list(words)
    names = [name.strip() for word in words for name in word.split(",")]
    if not names or any(not name for name in names):
        raise ConloopError(f"no kit named in {','.join(words)!r}: conloop knows {', '.join(sorted(KITS))}")
    for name in names:
        get_kit(name)
    return list(dict.fromkeys(names))


def run_kits(loop_path: Path, kits: list[str] | str, out: Path | None = None, params_root: Path = Path("kits"),
             write: bool = True) -> list[Sizing]:
    """`conloop size` for one or more kits: load, size every kit, then write every section together. Any
    refusal raises before anything is written."""
    names = kit_names(kits)
    loop = load_loop(loop_path)
    if loop.device not in ("nmos", "pmos"):
        raise ConloopError(f"{loop_path}: device {loop.device!r} is neither nmos nor pmos")
    sizings = []
    for name in names:
        kit = get_kit(name)
        device = next((d for d in kit.devices.values() if (d.polarity > 0) == (loop.device == "nmos")), None)
        if device is None:
            raise ConloopError(f"{loop_path}: {name} has no {loop.device} in conloop's kit map")
        sizings.append(size_loop(loop, kit, device_params(kit, device, params_root)))
    if write:
        write_design(sizings, loop, Path(loop_path), out or Path("designs") / f"{loop.name}.toml")
    return sizings


def run(loop_path: Path, kit_name: str, out: Path | None = None, params_root: Path = Path("kits"),
        write: bool = True) -> Sizing:
    """`conloop size` for one kit (run_kits)."""
    return run_kits(loop_path, [kit_name], out, params_root, write)[0]


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(
        prog="conloop size",
        description="Size a translinear loop's unit device and unit counts from its current-mode equation, "
                    "to its 3-sigma target under its IC cap, for one or more kits; print the sizing and "
                    "write each kit's section of the design file.",
        epilog="Several kits in one command are sized first and written together: a refusal writes nothing. "
               "A design file made from another loop or layout is only replaced when the command remakes "
               "every kit section it holds. Example: conloop size loops/tlquad.toml --kit sky130 --kit sg13g2")
    parser.add_argument("loop", help="the loop file (e.g. loops/tlquad.toml)")
    parser.add_argument("--kit", action="append", required=True, metavar="KIT",
                        help=f"a kit to size for: {', '.join(KITS)}; repeat it (or give a comma list, "
                             f"--kit {','.join(KITS)}) for several kits in one command")
    parser.add_argument("-o", "--out", metavar="DESIGN.toml",
                        help="the design file to write or update (default: designs/<the loop's name>.toml, "
                             "e.g. designs/tlquad.toml); its other kits' sections are kept")
    parser.add_argument("--no-write", action="store_true", help="size and print; write no file")
    args = parser.parse_args(argv)
    try:
        sizings = run_kits(Path(args.loop), args.kit, Path(args.out) if args.out else None,
                           write=not args.no_write)
    except ConloopError as err:
        print(f"conloop size: {err}", file=sys.stderr)
        return 1
    for sizing in sizings:
        print(table(sizing))
        print(f"sized in {sizing.seconds * 1e3:.0f} ms")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
