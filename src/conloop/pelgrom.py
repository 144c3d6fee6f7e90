"""Mismatch family of the extraction: Pelgrom coefficients from fixed-seed Monte Carlo of single devices.

Physics. A MOS transistor's mismatch is a threshold error dVT and a current-factor error dbeta/beta,
almost uncorrelated, and in weak inversion both act as an error of its zero-bias current (the thesis,
section 5.6). With the exponential law I = I_0 exp(VGS / (n U_T)) (the thesis, section 4.5.2, eqn 4.76)
    dI/I = -dVT / (n U_T) + dbeta/beta,
and each sigma scales as 1/sqrt(W L) (Pelgrom), so the sizer's relative current error of one device is
    sigma(dI/I)^2 = (A_VT / (n U_T))^2 / (W L) + A_beta^2 / (W L) = (A_I^2 + A_beta^2) / (W L)
(architecture, section 5). In strong inversion the same two errors enter with dVT weighted by gm/I, some
ten times less, so one sample's current errors at a weak- and a strong-inversion bias separate them. With
g = gm/I at each bias (the device's own, by a central difference over +-dvg) and e = I / mean(I) - 1:
    e_wi = -g_wi dVT + b,   e_si = -g_si dVT + b
    dVT = (e_si - e_wi) / (g_wi - g_si),   b = dbeta/beta = (g_wi e_si - g_si e_wi) / (g_wi - g_si).

Samples. One ngspice run a seed (seeds 1..N, fixed), every run holding `instances` single devices of
each area, each instance its own mismatch draw on the kit's mismatch model set (SKY130: MC_MM_SWITCH = 1,
threshold drawn per instance with sigma ~ 1/sqrt(W L mult); SG13G2: mos_tt_mismatch, delvto and factuo
~ 1/sqrt(m W L), and W and L drawn with absolute sigmas). Areas are W = L squares, changed by W and L,
never by m (architecture, section 3). Full: 40 seeds x 4 areas x 16 instances = 640 samples an area;
reduced (CI): 8 seeds x 2 areas x 16 instances = 128 samples an area.

n and A_I. n = I / (gm U_T) at the weak-inversion bias, from each area's mean gm/I; A_I = A_VT / (n U_T)
with n the mean over the areas (the sizer may refer A_VT with its own n at its own density, from
conloop.weak). The weak-inversion current error is also fitted directly (A_Iwi), and the sizer's
sqrt(A_I^2 + A_beta^2) is held to it.

Fit. Over the areas, sigma_i = A / sqrt(W_i L_i), with A^2 the mean of sigma_i^2 W_i L_i weighted by each
area's degrees of freedom: the maximum-likelihood A when each area's samples are normal with that sigma.
Each area's own coefficient sigma_i sqrt(W_i L_i) is reported with its deviation from A, in %.

Checks (any failure raises, no partial result): every run and its table (runner), the applied gate and
drain voltages read back, positive currents and gm/I, at least MIN_SAMPLES samples an area, a sample
spread (the mismatch set loaded), n at the weak-inversion bias within N_RANGE, gm/I at the strong bias at
most GM_RATIO_MAX of the weak one's, each area within FIT_TOL_PCT of the fit for A_VT and for the weak-
inversion current error, and the sizer's sqrt(A_I^2 + A_beta^2) within COMPOSE_TOL_PCT of the weak-
inversion current coefficient measured directly.
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ConloopError
from .kits import Device, Kit
from .review import deck
from .spice import Job, SpiceError, insert_at_marker, read_table, run_many, set_params

TEMP_C = 27.0
UT_V = 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19   # thermal voltage kT/q at 27 C, 25.865 mV

FULL = {"seeds": 40, "areas_um": (2.0, 5.0, 10.0, 20.0), "instances": 16}
REDUCED = {"seeds": 8, "areas_um": (5.0, 20.0), "instances": 16}
DVG_V = 0.002                  # half step of the central difference for gm/I
POINTS = 6                     # sweep points of the deck: three at each bias

# acceptance limits
MIN_SAMPLES = 20               # samples an area: with 20 the sigma's own standard error is about 16 %
MIN_SPREAD = 1e-6              # relative current spread below which the samples did not scatter
N_RANGE = (1.0, 3.0)           # slope factor at the weak-inversion bias
GM_RATIO_MAX = 0.5             # gm/I at the strong bias over gm/I at the weak one
FIT_TOL_PCT = 30.0             # an area's coefficient against the fit: a sigma's standard error is
                               # 2.8 % at 640 samples and 6.3 % at 128, and the SKY130 nfet card's own
                               # geometry factor moves its threshold sigma from 0.97 to 1.13 times the
                               # constant over 2..20 um; a 1/(W L) scaling strays by a factor of 2 or more
COMPOSE_TOL_PCT = 10.0         # sqrt(A_I^2 + A_beta^2) against the directly measured weak-inversion one
VOLT_TOL_V = 1e-6              # applied voltages read back


@dataclass(frozen=True)
class Bias:
    """The two bias points, as magnitudes (a pmos gets them times -1): weak inversion at about IC 0.01
    to 0.05 (W/L = 1: SKY130 nfet about 20 nA, pfet about 5 nA; SG13G2 nmos about 20 nA, pmos about
    5 nA), strong inversion at IC about 50 to 100, drains saturated."""

    vgs_wi_v: float
    vds_wi_v: float
    vgs_si_v: float
    vds_si_v: float


# Chosen from one VGS sweep of W = L = 10 um at tt: the weak-inversion VGS gives about IC 0.02 to 0.03
# with I_spec,sq about 800 nA (SKY130 nfet, SG13G2 nmos) and 200 nA (the pmos), a rough EKV reading of
# that sweep (conloop.weak extracts I_spec); drains at vdd/2 in weak inversion (as a mirror's output)
# and at vdd in strong inversion. Other areas fall in other bins and run at other densities: each
# area's current is reported.
BIAS = {
    "sky130_fd_pr__nfet_01v8": Bias(0.42, 0.9, 1.2, 1.8),
    "sky130_fd_pr__pfet_01v8": Bias(0.87, 0.9, 1.8, 1.8),
    "sg13_lv_nmos": Bias(0.06, 0.6, 0.8, 1.2),
    "sg13_lv_pmos": Bias(0.24, 0.6, 1.0, 1.2),
}


def bias_for(device: Device) -> Bias:
    """The bias points of a device; one without them is a clear error."""
    try:
        return BIAS[device.model]
    except KeyError:
        raise ConloopError(f"no Monte Carlo bias for {device.model}: "
                           f"pelgrom knows {', '.join(BIAS)}") from None


# --- the deck and its runs ---

def instance_names(areas_um: tuple[float, ...], instances: int) -> list[str]:
    """One name an instance, area by area: a<i>k<k> (area index, instance index)."""
    return [f"a{i}k{k}" for i in range(len(areas_um)) for k in range(instances)]


def mc_deck(kit: Kit, device: Device, areas_um: tuple[float, ...], instances: int, bias: Bias) -> str:
    """The pelgrom_mc deck for one device: mismatch models, `instances` single devices of each W = L
    area, each with its own 0 V drain source, and the wrdata line of their currents."""
    if not areas_um or instances < 1:
        raise ConloopError("a Monte Carlo deck needs one area and one instance at least")
    text = insert_at_marker(deck("pelgrom_mc"), "models",
                            kit.model_lines("tt", mismatch=True) + [f".temp {TEMP_C:g}"])
    lines = []
    names = instance_names(areas_um, instances)
    for index, name in enumerate(names):
        side = areas_um[index // instances]
        lines.append(f"Vm_{name} d d_{name} 0")
        lines.append(kit.instance(name, device.model, f"d_{name}", "g", "0", "0", side, side))
    text = insert_at_marker(text, "devices", lines)
    vectors = " ".join(f"i(Vm_{name})" for name in names)
    text = insert_at_marker(text, "table", [f"wrdata currents.txt v(g) v(d) {vectors}"])
    return set_params(text, pol=device.polarity, vgs_wi=bias.vgs_wi_v, vgs_si=bias.vgs_si_v,
                      dvg=DVG_V, vds_wi=bias.vds_wi_v, vds_si=bias.vds_si_v)


def mc_jobs(kit: Kit, device: Device, folder: Path, seeds: int, areas_um: tuple[float, ...],
            instances: int, bias: Bias) -> list[Job]:
    """One job a seed, seeds 1..N, each in its own run folder."""
    if seeds < 2:
        raise ConloopError(f"a Monte Carlo needs two seeds at least, not {seeds}")
    text = mc_deck(kit, device, areas_um, instances, bias)
    return [Job(text, ("points",), Path(folder) / f"seed{s}", seed=s, init=tuple(kit.init_lines()))
            for s in range(1, seeds + 1)]


def read_currents(folder: Path, names: list[str], polarity: int, bias: Bias) -> np.ndarray:
    """One run's currents, an array [instance, point] in A, turned positive for a pmos. The sweep's
    index, gate and drain voltages are read back and must be the deck's; a current that is not positive
    (a dead device, a wrong sign) raises."""
    table = read_table(Path(folder) / "currents.txt", ("vg", "vd", *names))
    if table["scale"] != [float(p) for p in range(POINTS)]:
        raise SpiceError(f"{folder}: the sweep's points are {table['scale']}, not 0..{POINTS - 1}")
    steps = (-DVG_V, 0.0, DVG_V)
    want_g = [polarity * (b + s) for b in (bias.vgs_wi_v, bias.vgs_si_v) for s in steps]
    want_d = [polarity * v for v in (bias.vds_wi_v,) * 3 + (bias.vds_si_v,) * 3]
    for label, got, want in (("gate", table["vg"], want_g), ("drain", table["vd"], want_d)):
        if any(abs(a - b) > VOLT_TOL_V for a, b in zip(got, want)):
            raise SpiceError(f"{folder}: the {label} voltages read back as {got}, not {want}")
    currents = polarity * np.array([table[name] for name in names])
    if not np.all(currents > 0):
        raise SpiceError(f"{folder}: a drain current that is not positive (min {currents.min():.3g} A)")
    return currents


# --- the measurement functions ---

def gm_over_i(i_lo: np.ndarray, i_mid: np.ndarray, i_hi: np.ndarray, dvg: float = DVG_V) -> np.ndarray:
    """gm/I in 1/V by a central difference over +-dvg around the middle point; each must be positive."""
    g = (np.asarray(i_hi, float) - np.asarray(i_lo, float)) / (2 * dvg * np.asarray(i_mid, float))
    if not np.all(np.isfinite(g)) or not np.all(g > 0):
        raise ConloopError("gm/I that is not a positive finite number: the current does not rise with VGS")
    return g


def relative_errors(currents) -> np.ndarray:
    """Each sample's current error I / mean(I) - 1. Needs two or more finite samples and a mean that is
    not zero."""
    values = np.asarray(currents, float)
    if values.ndim != 1 or values.size < 2:
        raise ConloopError(f"current errors need at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ConloopError("current errors of a sample set with a value that is not finite")
    mean = values.mean()
    if mean == 0:
        raise ConloopError("current errors of samples with a zero mean")
    return values / mean - 1.0


def sigma(values, min_samples: int = MIN_SAMPLES) -> float:
    """Sample standard deviation (N - 1) of at least min_samples finite values."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < max(2, min_samples):
        raise ConloopError(f"a sigma needs at least {max(2, min_samples)} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ConloopError("a sigma of samples with a value that is not finite")
    return float(values.std(ddof=1))


def split_vt_beta(e_wi, e_si, g_wi, g_si) -> tuple[np.ndarray, np.ndarray]:
    """(dVT in V, dbeta/beta) of each sample from its current errors and gm/I at the two biases:
    e = -g dVT + dbeta/beta at each (the thesis, section 5.6). The strong bias must have the smaller
    gm/I, by GM_RATIO_MAX at least, or the two equations do not separate the errors."""
    e_wi, e_si, g_wi, g_si = (np.asarray(x, float) for x in (e_wi, e_si, g_wi, g_si))
    ratio = float(np.mean(g_si) / np.mean(g_wi))
    if not ratio <= GM_RATIO_MAX:
        raise ConloopError(f"gm/I at the strong-inversion bias is {ratio:.3f} of the weak one's, above "
                           f"{GM_RATIO_MAX}: the two biases do not separate VT from beta")
    dvt = (e_si - e_wi) / (g_wi - g_si)
    beta = (g_wi * e_si - g_si * e_wi) / (g_wi - g_si)
    return dvt, beta


def slope_factor(g_wi) -> float:
    """n = I / (gm U_T) at the weak-inversion bias, from the mean gm/I; outside N_RANGE raises."""
    n = 1.0 / (float(np.mean(g_wi)) * UT_V)
    lo, hi = N_RANGE
    if not lo <= n <= hi:
        raise ConloopError(f"slope factor n = {n:.3f} at the weak-inversion bias, outside {lo:g}..{hi:g}: "
                           "not weak inversion, or a garbled sweep")
    return n


def pelgrom_fit(sigmas, areas_um2, samples) -> tuple[float, list[float]]:
    """(A, deviations in %): the Pelgrom coefficient over the areas, A^2 the mean of sigma_i^2 W_i L_i
    weighted by each area's N_i - 1, and each area's own coefficient sigma_i sqrt(W_i L_i) against it.
    A in the unit of sigma times um. Needs one area or more, positive finite sigmas and areas, and two
    or more samples an area."""
    s, a, n = (np.asarray(x, float) for x in (sigmas, areas_um2, samples))
    if s.ndim != 1 or s.size < 1 or not (s.size == a.size == n.size):
        raise ConloopError(f"a Pelgrom fit needs one sigma, area and sample count an area "
                           f"(got {s.size}, {a.size}, {n.size})")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(a))):
        raise ConloopError("a Pelgrom fit of a sigma or area that is not finite")
    if not np.all(s > 0):
        raise ConloopError(f"a Pelgrom fit of a sigma that is not positive: {s.tolist()}")
    if not np.all(a > 0) or not np.all(n >= 2):
        raise ConloopError("a Pelgrom fit needs positive areas and two samples an area at least")
    own = s * np.sqrt(a)
    coefficient = float(np.sqrt(np.sum((n - 1) * own ** 2) / np.sum(n - 1)))
    return coefficient, [float(100.0 * (c / coefficient - 1.0)) for c in own]


def worst_deviation(deviations: dict[str, list[float]]) -> tuple[str, int, float]:
    """(figure, area index, deviation %) of the largest |deviation| over the judged figures; the first
    met wins a tie."""
    if not deviations or not all(deviations.values()):
        raise ConloopError("no deviations to judge")
    best = None
    for figure, devs in deviations.items():
        for index, dev in enumerate(devs):
            if not math.isfinite(dev):
                raise ConloopError(f"{figure}: a deviation that is not finite")
            if best is None or abs(dev) > abs(best[2]):
                best = (figure, index, float(dev))
    return best


def check_fit(deviations: dict[str, list[float]], tol_pct: float = FIT_TOL_PCT) -> tuple[str, int, float]:
    """The worst deviation, which must lie within tol_pct (inclusive) of the fit; past it raises."""
    figure, index, dev = worst_deviation(deviations)
    if abs(dev) > tol_pct:
        raise ConloopError(f"{figure}: area {index} lies {dev:+.1f} % from the Pelgrom fit, past "
                           f"+-{tol_pct:g} %: sigma does not scale as 1/sqrt(W L)")
    return figure, index, dev


def check_composite(a_i: float, a_beta: float, a_iwi: float, tol_pct: float = COMPOSE_TOL_PCT) -> float:
    """sqrt(A_I^2 + A_beta^2) / A_Iwi, the sizer's weak-inversion coefficient over the one measured
    directly on the currents; outside 1 +- tol_pct/100 raises (a correlation or a slip of n U_T)."""
    if not (a_iwi > 0 and a_i > 0 and a_beta >= 0):
        raise ConloopError(f"coefficients that are not positive: A_I {a_i}, A_beta {a_beta}, A_Iwi {a_iwi}")
    ratio = math.hypot(a_i, a_beta) / a_iwi
    if abs(ratio - 1.0) > tol_pct / 100.0:
        raise ConloopError(f"sqrt(A_I^2 + A_beta^2) is {ratio:.3f} times the weak-inversion current's own "
                           f"coefficient, past 1 +- {tol_pct / 100:g}")
    return ratio


@dataclass(frozen=True)
class AreaStats:
    """One area's figures over its samples."""

    w_um: float
    l_um: float
    samples: int
    sigma_vt_mv: float
    sigma_beta_pct: float
    sigma_iwi_pct: float        # relative current error at the weak-inversion bias, directly
    sigma_isi_pct: float        # and at the strong one
    n_wi: float
    i_wi_na: float
    i_si_ua: float
    gm_ratio: float             # gm/I strong over weak
    corr_vt_beta: float


def area_stats(w_um: float, l_um: float, currents: np.ndarray) -> AreaStats:
    """An area's statistics from its currents [sample, point] (points as the deck's sweep)."""
    currents = np.asarray(currents, float)
    if currents.ndim != 2 or currents.shape[1] != POINTS:
        raise ConloopError(f"an area's currents must be [sample, {POINTS}], not {list(currents.shape)}")
    if currents.shape[0] < MIN_SAMPLES:
        raise ConloopError(f"{currents.shape[0]} samples at W = {w_um:g}, L = {l_um:g} um: "
                           f"fewer than {MIN_SAMPLES}")
    g_wi = gm_over_i(*currents[:, 0:3].T)
    g_si = gm_over_i(*currents[:, 3:6].T)
    e_wi, e_si = relative_errors(currents[:, 1]), relative_errors(currents[:, 4])
    if sigma(e_wi) < MIN_SPREAD:
        raise ConloopError(f"W = {w_um:g}, L = {l_um:g} um: the samples do not scatter (relative sigma "
                           f"{sigma(e_wi):.2g}): is the mismatch model set loaded?")
    dvt, beta = split_vt_beta(e_wi, e_si, g_wi, g_si)
    return AreaStats(w_um=w_um, l_um=l_um, samples=int(currents.shape[0]),
                     sigma_vt_mv=1e3 * sigma(dvt), sigma_beta_pct=100 * sigma(beta),
                     sigma_iwi_pct=100 * sigma(e_wi), sigma_isi_pct=100 * sigma(e_si),
                     n_wi=slope_factor(g_wi), i_wi_na=1e9 * float(currents[:, 1].mean()),
                     i_si_ua=1e6 * float(currents[:, 4].mean()),
                     gm_ratio=float(np.mean(g_si) / np.mean(g_wi)),
                     corr_vt_beta=float(np.corrcoef(dvt, beta)[0, 1]))


# --- the model cards' own coefficients ---

# Read off models_fet.spice: the nfet_01v8 subcircuit draws its threshold inside swx_vth, which its
# delvto multiplies by a geometry factor; the pfet_01v8 adds its draw outside its factor.
GEOMETRY_NOTES = {
    "sky130_fd_pr__nfet_01v8": "the subcircuit multiplies its threshold draw by the geometry factor "
                               "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999): 1.128 at "
                               "W = L = 2 um, 1.020 at 5, 0.987 at 10, 0.972 at 20",
}

def _param(path: Path, name: str) -> float:
    """A `name = value` of a model file; a missing file or parameter is a clear error."""
    if not path.is_file():
        raise ConloopError(f"{path}: no such model file")
    m = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not m:
        raise ConloopError(f"{path}: no parameter {name}")
    return float(m.group(1))


def model_coefficients(kit: Kit, device: Device) -> dict:
    """The model card's own mismatch constants, in the units of the extraction, with their source."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ConloopError("PDK_ROOT is not set: the kit models live under it")
    if kit.name == "sky130":
        path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
        name = f"sw_mm_vth0_{device.model}"
        card = {"source": f"$PDK_ROOT/{path.relative_to(pdk_root)}: {name} (V um, one device), "
                          "threshold only: the cards' mobility and oxide mismatch terms (mulu0, deltox) "
                          "are commented out",
                "a_vt_mv_um": 1e3 * _param(path, name), "a_beta_pct_um": 0.0}
        if device.model in GEOMETRY_NOTES:
            card["note"] = GEOMETRY_NOTES[device.model]
        return card
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    stem = device.model.replace("sg13_", "sg13g2_", 1)
    dw, dl = _param(path, f"{stem}_dw_mm"), _param(path, f"{stem}_dl_mm")
    factuo = 100 * _param(path, f"{stem}_factuo_mm")
    # W and L are drawn with absolute sigmas dw, dl: dbeta/beta = dW/W - dL/L, which on a W = L square
    # scales as 1/sqrt(W L) like Pelgrom's, with coefficient sqrt(dw^2 + dl^2) (in % um).
    size = 100 * math.hypot(dw, dl) * 1e6
    return {"source": f"$PDK_ROOT/{path.relative_to(pdk_root)}: {stem}_delvto_mm (V um), _factuo_mm "
                      "(mobility factor, per um), _dw_mm and _dl_mm (m, absolute, not scaled by area)",
            "a_vt_mv_um": 1e3 * _param(path, f"{stem}_delvto_mm"), "a_beta_pct_um": factuo,
            "dw_nm": dw * 1e9, "dl_nm": dl * 1e9,
            "a_beta_square_pct_um": math.hypot(factuo, size)}


# --- the entry point ---

def measure(kit: Kit, device: Device, folder: Path, *, full: bool = True, workers: int | None = None) -> dict:
    """The [pelgrom] section of a device's parameter file: A_VT, A_beta and A_I from fixed-seed Monte
    Carlo (module docstring), the conditions, each area's sigmas for a plot against 1/sqrt(W L), and the
    model card's own constants. Any failed run or check raises; nothing partial is returned."""
    if device not in kit.devices.values():
        raise ConloopError(f"{device.model} is not a device of {kit.name}")
    plan = FULL if full else REDUCED
    bias = bias_for(device)
    areas, instances, seeds = plan["areas_um"], plan["instances"], plan["seeds"]
    names = instance_names(areas, instances)
    jobs = mc_jobs(kit, device, folder, seeds, areas, instances, bias)
    for job, figures in zip(jobs, run_many(jobs, workers)):
        if figures["points"] != POINTS:
            raise SpiceError(f"{job.folder}: the sweep ran {figures['points']:g} points, not {POINTS}")
    runs = np.stack([read_currents(job.folder, names, device.polarity, bias) for job in jobs])
    # runs: [seed, instance, point] -> per area [seed x instance, point]
    stats = []
    for i, side in enumerate(areas):
        block = runs[:, i * instances:(i + 1) * instances, :].reshape(-1, POINTS)
        stats.append(area_stats(side, side, block))
    wl = [s.w_um * s.l_um for s in stats]
    count = [s.samples for s in stats]
    a_vt, dev_vt = pelgrom_fit([s.sigma_vt_mv for s in stats], wl, count)
    a_beta, dev_beta = pelgrom_fit([s.sigma_beta_pct for s in stats], wl, count)
    a_iwi, dev_iwi = pelgrom_fit([s.sigma_iwi_pct for s in stats], wl, count)
    a_isi, dev_isi = pelgrom_fit([s.sigma_isi_pct for s in stats], wl, count)
    figure, worst, dev = check_fit({"a_vt_mv_um": dev_vt, "a_iwi_pct_um": dev_iwi})
    n_wi = float(np.mean([s.n_wi for s in stats]))
    a_i = 100 * (a_vt * 1e-3) / (n_wi * UT_V)       # % um: A_VT / (n U_T)
    ratio = check_composite(a_i, a_beta, a_iwi)
    model = model_coefficients(kit, device)
    pol = device.polarity
    return {"pelgrom": {
        "method": "fixed-seed Monte Carlo of single W = L devices on the mismatch model set; each sample's "
                  "current errors at a weak- and a strong-inversion bias split into dVT and dbeta/beta by "
                  "its own gm/I at each; sigma_i = A / sqrt(W_i L_i) fitted over the areas "
                  "(conloop.pelgrom, deck pelgrom_mc)",
        "mode": "full" if full else "reduced",
        "model_set": "tt, mismatch", "temp_c": TEMP_C,
        "seed_first": 1, "seed_last": seeds, "seeds": seeds,
        "instances_per_area": instances, "samples_per_area": seeds * instances,
        "vgs_wi_v": pol * bias.vgs_wi_v, "vds_wi_v": pol * bias.vds_wi_v,
        "vgs_si_v": pol * bias.vgs_si_v, "vds_si_v": pol * bias.vds_si_v,
        "vsb_v": 0.0, "dvg_v": DVG_V, "ut_mv": 1e3 * UT_V,
        "a_vt_mv_um": a_vt,
        "a_beta_pct_um": a_beta,
        "n_wi": n_wi,
        "a_i_pct_um": a_i,
        "a_iwi_pct_um": a_iwi,
        "a_isi_pct_um": a_isi,
        "a_sizer_pct_um": math.hypot(a_i, a_beta),
        "sizer_over_measured": ratio,
        "fit_tol_pct": FIT_TOL_PCT,
        "fit_worst_figure": figure, "fit_worst_w_um": stats[worst].w_um, "fit_worst_dev_pct": dev,
        "areas": {
            "w_um": [s.w_um for s in stats], "l_um": [s.l_um for s in stats],
            "inv_sqrt_wl_per_um": [1 / math.sqrt(a) for a in wl],
            "samples": count,
            "sigma_vt_mv": [s.sigma_vt_mv for s in stats], "dev_vt_pct": dev_vt,
            "sigma_beta_pct": [s.sigma_beta_pct for s in stats], "dev_beta_pct": dev_beta,
            "sigma_iwi_pct": [s.sigma_iwi_pct for s in stats], "dev_iwi_pct": dev_iwi,
            "sigma_isi_pct": [s.sigma_isi_pct for s in stats], "dev_isi_pct": dev_isi,
            "n_wi": [s.n_wi for s in stats],
            "i_wi_na": [s.i_wi_na for s in stats], "i_si_ua": [s.i_si_ua for s in stats],
            "gm_ratio": [s.gm_ratio for s in stats],
            "corr_vt_beta": [s.corr_vt_beta for s in stats],
        },
        "model": model,
    }}
