"""Capacitances the filter's synthesis needs, measured per kit by ngspice .ac runs.

    python -m conloop.caps --kit sky130|sg13g2 [--out DIR] [--work DIR] [--workers N]

writes DIR/<kit>/caps.toml (default DIR: kits/). Architecture, section 4: a weak-inversion gate adds
about 3 fF/um2 to its node, so the synthesis takes each capacitor node's total (MIM and gate loads).
Two families of figures:

- gate: C_gg = dQ_G/dV_G of the kit's core nmos and pmos in weak inversion, source, drain and bulk on
  ideal sources (ac ground), fitted C_gg = c_area W L + c_width W. The area term is the channel's share
  of C_ox in weak inversion, about C_ox (n - 1)/n (the gate sees C_ox in series with the depletion
  capacitance, C_ox (n - 1)); the width term is the two overlaps and the fringes. The drain current is
  set by a servo on a replica device (capdecks/gate_cap.sp; as decks/weak_servo.sp does), whose gate
  voltage a unity VCVS copies to the measured device: so the operating point is the drain current
  asked for, not a V_GS found from I_spec. IC = I_D / (I_spec,sq W/L) with the I_spec,sq of the kit
  parameter file ([weak.reference] ispec_sq_na, measured at V_SB = 0 and V_DS = 0.5 V).
  C_gg is not flat in weak inversion on these models: from IC = 0.002 to 0.02 the area term grows by
  about 25 % on SKY130 (BSIM4 capMod 2 enters inversion in its charges sooner than in its current) and
  about 10 % on SG13G2, and falls by 5 to 10 % from V_SB = 0 to 0.3 V. caps.toml keeps the fit over every
  point (its largest residual holds the spread), the fits at each V_SB, at each IC and at each pair
  ([grid]), and every point; gate_cap_f(..., ic=..., vsb_v=...) interpolates them.
- mim: the kit's MIM capacitor (Kit.cap), fitted C = c_area W L + c_perim 2 (W + L), beside the model
  card's parameters as a hand check.
- gate_leak: the nmos's dc gate current at the same operating points (V_SB = 0.3 V, V_DS = 0.3 V) at
  tt 27 C, tt 85 C and ff 85 C, from the same decks' operating point: the capacitor nodes' gates draw
  it from (or feed it into) the node, an error current beside the loops' nA. SG13G2's thin oxide
  tunnels (about 4 pA a 9.6 x 9.6 um unit at ff 85 C and IC 0.0003, mostly at the gate's edges);
  SKY130's models have no gate current.

C_gg = -Im(i_gate source) / (2 pi f) at 1 Hz and 10 Hz, which must agree (FREQ_TOL).

Not measured: the drain-bulk (and source-bulk) junction capacitance of a unit device. The kit map
writes no drain or source area (SKY130: ad = as = 0, so the BSIM4 junction terms are zero; SG13G2's
subcircuit works an area out itself when as = ad = 0), so a figure per device would be the models'
default and not the drawn layout's; the synthesis has to take junction loads from the layout.

The MIM instance lines are written here (mim_instance), since conloop.kits has no helper for them:
SKY130's sky130_fd_pr__cap_mim_m3_1 is a subcircuit with w, l in plain um (the kit's `.option scale`
does not enter: the card computes c = sw_cap_mim_ca (w + dw) (l + dw) itself) and `mult` for its
mismatch, so `mult` is written equal to `m` as for the transistors; SG13G2's cap_cmim takes w, l in
metres (written with a `u` suffix) and `m`.
"""

from __future__ import annotations

import argparse
import bisect
import datetime
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from importlib import resources
from pathlib import Path

from . import ConloopError, __version__
from .files import write_all
from .kits import Device, Kit, get_kit
from .spice import Job, SpiceError, check_output, insert_at_marker, parse_figures, run_many, set_params
from .tomlout import dumps

# --- what is measured ------------------------------------------------------------------------------

PROCESS = "tt"
TEMP_C = 27.0
VDS_V = 0.3                         # drain above source
VSB_V = (0.0, 0.3)                  # source above bulk
IC = (0.0001, 0.0003, 0.001, 0.003, 0.01, 0.03)  # the filter's units from the 300 Hz to the 3 kHz bias (both kits)
# the pmos from 0.0003: its gates load no capacitor node of the filter, and at 0.0001 SG13G2's pmos gate
# leakage (which the servo feeds too) reaches 1 % of its drain current
IC_PMOS = IC[1:]
F_HZ = (1.0, 10.0)                  # the .ac run's two frequencies, as the decks write them
# gate leakage of the nmos (the capacitor nodes' gates) where it is largest: hot, and fast; at the
# filter's source lift and the units' IC from the 300 Hz to the 3 kHz bias
LEAK_CORNERS = (("tt", 27.0), ("tt", 85.0), ("ff", 85.0))
LEAK_IC = (0.0001, 0.001, 0.01)
LEAK_VSB_V = 0.3
FREQ_TOL = 1e-3                     # relative: C at 1 Hz and at 10 Hz agree (the channel follows)
ID_TOL = 0.01                       # relative: the measured device carries the servo's current (SG13G2's
                                    # gate leakage, which the servo also feeds, takes about 0.1 % at 0.4 nA)

# (W, L) in um, per kit: W = L over the range the kit's models allow, one narrow (W/L = 0.3) and one
# wide (W/L = 2) case. gate_cap_f refuses W, L or W/L outside what was measured.
GEOMETRIES = {
    "sky130": ((4.0, 4.0), (8.0, 8.0), (12.0, 12.0), (16.0, 16.0), (20.0, 20.0), (6.0, 20.0), (40.0, 20.0)),
    "sg13g2": ((2.0, 2.0), (4.0, 4.0), (6.0, 6.0), (8.0, 8.0), (10.0, 10.0), (3.0, 10.0), (10.0, 5.0)),
}
MIM_SIZES = ((10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (10.0, 40.0), (50.0, 50.0))

# The model cards' own figures, for the hand checks: (file under $PDK_ROOT, a pattern of the line the
# parameter follows (its subcircuit, model or section), parameter, value).
# Each line number is found at run time (card_line) and written beside the figure.
CARDS = {
    "sky130": {
        "nfet_01v8": ("sky130A/libs.tech/combined/continuous/models_fet.spice", r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s",
                      "toxe", 4.148e-9),
        "pfet_01v8": ("sky130A/libs.tech/combined/continuous/models_fet.spice", r"^\.subckt\s+sky130_fd_pr__pfet_01v8\s",
                      "toxe", 4.23e-9),
        "mim_area": ("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice", None,
                     "sw_cap_mim_ca", 2e-15),            # F/um2
        "mim_dw": ("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice", None,
                   "sw_cap_mim_dw", 1.5e-7),             # m, added to w and to l
    },
    "sg13g2": {
        "sg13_lv_nmos": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib", r"^\.model\s+sg13g2_lv_nmos_psp\s",
                         "toxo", 2.2404e-9),             # times sg13g2_lv_nmos_toxo = 1 at tt
        "sg13_lv_pmos": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib", r"^\.model\s+sg13g2_lv_pmos_psp\s",
                         "toxo", 1.9704e-9),
        "mim_area": ("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib", r"^\.LIB\s+cap_typ\s*$",
                     "cap_carea", 1.5e-15),              # F/um2 (CJ of cmim_core, w and l in um)
        "mim_perim": ("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib", r"^\.model\s+cmim_core\s",
                      "CJSW", 40e-18),                   # F/um
    },
}
EPS_OX = 3.9 * 8.8541878128e-12    # F/m: both cards write epsrox = 3.9

SOURCES = ("src/conloop/capdecks", "src/conloop/caps.py", "src/conloop/kits.py", "src/conloop/spice.py")
GATE_KEYS = ("c_area_ff_um2", "c_width_ff_um", "w_min_um", "w_max_um", "l_min_um", "l_max_um",
             "wl_min", "wl_max")
MIM_KEYS = ("c_area_ff_um2", "c_perim_ff_um", "side_min_um", "side_max_um")
LIMIT_TOL = 1e-9                    # relative slack on the limits (a figure read back from TOML)


def template(name: str) -> str:
    """A deck template shipped with conloop (src/conloop/capdecks/NAME.sp)."""
    try:
        return resources.files("conloop.capdecks").joinpath(f"{name}.sp").read_text()
    except FileNotFoundError:
        raise ConloopError(f"no deck template capdecks/{name}.sp") from None


def mim_instance(kit: Kit, name: str, plus: str, minus: str, w_um: float, l_um: float, m: int = 1) -> str:
    """One MIM capacitor line as the kit's models take it (conloop.kits has no helper for it):
    SKY130's subcircuit in plain um with `mult` equal to `m` (its mismatch term divides by
    sqrt(w l mult)), SG13G2's cap_cmim in metres with a `u` suffix and `m`."""
    if not (w_um > 0 and l_um > 0 and int(m) == m and m >= 1):
        raise ConloopError(f"MIM {name}: w = {w_um}, l = {l_um}, m = {m}: sizes must be positive, m a count")
    words = [f"X{name}", plus, minus, kit.cap, f"w={kit.format_length(w_um)}", f"l={kit.format_length(l_um)}"]
    words += [f"m={int(m)}", f"mult={int(m)}"] if kit.mult_with_m else [f"m={int(m)}"]
    return " ".join(words)


# --- decks ----------------------------------------------------------------------------------------

def reference(kit: Kit, device: Device, root: Path = Path("kits")) -> tuple[float, float]:
    """(ispec_sq_na, vgs_ic_0p1_v) of the device's kit parameter file ([weak.reference]): the specific
    current per square that defines IC, and a V_GS that starts the servo's operating point."""
    from .extract import load_params

    ref = load_params(kit.name, device.short, root)["weak"].get("reference", {})
    isq, vgs = ref.get("ispec_sq_na"), ref.get("vgs_ic_0p1_v")
    if not isinstance(isq, (int, float)) or not isq > 0 or not isinstance(vgs, (int, float)):
        raise ConloopError(f"{root}/{kit.name}/{device.short}.toml: no positive [weak.reference] ispec_sq_na "
                           "or no vgs_ic_0p1_v")
    return float(isq), float(vgs)


def gate_names(count: int) -> tuple[str, ...]:
    """The figures a gate_cap run with `count` geometries prints."""
    names = ["f_lo_hz", "f_hi_hz"]
    for k in range(1, count + 1):
        names += [f"vgs{k}_v", f"id{k}_na", f"ig{k}_pa", f"cgg{k}_lo_ff", f"cgg{k}_hi_ff"]
    return tuple(names)


def mim_names(count: int) -> tuple[str, ...]:
    """The figures a mim_cap run with `count` sizes prints."""
    return ("f_lo_hz", "f_hi_hz", *(f"c{k}_{f}_ff" for k in range(1, count + 1) for f in ("lo", "hi")))


def gate_deck(kit: Kit, device: Device, geometries, currents_na, vsb_v: float, vgs_start_v: float,
              process: str = PROCESS, temp_c: float = TEMP_C) -> str:
    """The gate_cap deck for one device at one V_SB: geometry k at drain current currents_na[k]. Each
    servo's gate starts (.nodeset) at V_GS = vgs_start_v: without it, SG13G2's nmos at V_SB = 0.3 V
    settled with its gate near -5 V, where gate tunnelling feeds the servo (the measured device's
    drain current then differs from the servo's, which measure() refuses)."""
    if len(geometries) != len(currents_na) or not geometries:
        raise ConloopError("gate_deck: one current a geometry")
    devices, op_lines, ac_lines = [], [], []
    for k, ((w, l), i_na) in enumerate(zip(geometries, currents_na), 1):
        devices += [
            f"* geometry {k}: W = {w:g} um, L = {l:g} um, I_D = {i_na:.6g} nA",
            f"Igr{k} 0 gr{k} {{pol*{i_na * 1e-9:.6e}}}",
            f"Fgr{k} gr{k} 0 Vmr{k} 1",
            f".nodeset v(gr{k})={{pol*(vsb+{vgs_start_v:.6g})}}",
            f"Vmr{k} dd dr{k} 0",
            kit.instance(f"r{k}", device.model, f"dr{k}", f"gr{k}", "s", "0", w, l),
            f"Eg{k} gx{k} 0 gr{k} 0 1",
            f"Vgac{k} g{k} gx{k} dc 0 ac 1",
            f"Vm{k} dd d{k} 0",
            kit.instance(f"d{k}", device.model, f"d{k}", f"g{k}", "s", "0", w, l),
        ]
        # the gate's dc current, into the gate: Vgac's + node is the gate, so it is -i(Vgac)
        op_lines += [f"let vgs{k}_v = pol*(v(g{k})-v(s))", f"let id{k}_na = pol*i(Vm{k})*1e9",
                     f"let ig{k}_pa = -pol*i(Vgac{k})*1e12",
                     f"print vgs{k}_v", f"print id{k}_na", f"print ig{k}_pa"]
        ac_lines += [f"let cgg{k} = -imag(i(Vgac{k}))/(2*pi*real(frequency))*1e15",
                     f"let cgg{k}_lo_ff = cgg{k}[0]", f"let cgg{k}_hi_ff = cgg{k}[1]",
                     f"print cgg{k}_lo_ff", f"print cgg{k}_hi_ff"]
    text = insert_at_marker(template("gate_cap"), "models", kit.model_lines(process) + [f".temp {temp_c:g}"])
    text = insert_at_marker(text, "devices", devices)
    text = insert_at_marker(text, "op_figures", op_lines)
    text = insert_at_marker(text, "ac_figures", ac_lines)
    return set_params(text, pol=device.polarity, vds=VDS_V, vsb=vsb_v)


def mim_deck(kit: Kit, sizes) -> str:
    """The mim_cap deck: one capacitor a size, each on its own ac source."""
    devices, ac_lines = [], []
    for k, (w, l) in enumerate(sizes, 1):
        devices += [f"Vc{k} t{k} 0 dc 0 ac 1", mim_instance(kit, f"c{k}", f"t{k}", "0", w, l)]
        ac_lines += [f"let c{k} = -imag(i(Vc{k}))/(2*pi*real(frequency))*1e15",
                     f"let c{k}_lo_ff = c{k}[0]", f"let c{k}_hi_ff = c{k}[1]",
                     f"print c{k}_lo_ff", f"print c{k}_hi_ff"]
    text = insert_at_marker(template("mim_cap"), "models", kit.model_lines(PROCESS) + [f".temp {TEMP_C:g}"])
    text = insert_at_marker(text, "devices", devices)
    return insert_at_marker(text, "ac_figures", ac_lines)


def read_output(stdout: str, names, where: str = "run", stderr: str = "", returncode: int = 0) -> dict[str, float]:
    """The figures of one run's output, as conloop.spice reads them: an error line, a failed measure or
    a missing or garbled figure raises SpiceError, so a truncated output is refused."""
    check_output(stdout, stderr, returncode, where)
    figures = parse_figures(stdout, tuple(names), where)
    if not (math.isclose(figures["f_lo_hz"], F_HZ[0], rel_tol=1e-9)
            and math.isclose(figures["f_hi_hz"], F_HZ[1], rel_tol=1e-9)):
        raise SpiceError(f"{where}: ran at {figures['f_lo_hz']} and {figures['f_hi_hz']} Hz, not {F_HZ}")
    return figures


def _agreed(lo: float, hi: float, what: str) -> float:
    """The 1 Hz figure, once it agrees with the 10 Hz one within FREQ_TOL and is positive."""
    if not (lo > 0 and hi > 0):
        raise SpiceError(f"{what}: a capacitance that is not positive ({lo}, {hi} fF)")
    if abs(hi - lo) > FREQ_TOL * lo:
        raise SpiceError(f"{what}: {lo:.6g} fF at {F_HZ[0]:g} Hz, {hi:.6g} fF at {F_HZ[1]:g} Hz: they differ "
                         f"by more than {FREQ_TOL:g}; the charge does not follow")
    return lo


# --- fits -----------------------------------------------------------------------------------------

def fit_two(x1: list[float], x2: list[float], y: list[float]) -> tuple[float, float, float]:
    """(a, b, largest relative residual) of y = a x1 + b x2 fitted by least squares of the relative
    error (each point weighted 1/y, so small and large devices count alike)."""
    if len(y) < 3 or not (len(x1) == len(x2) == len(y)):
        raise ConloopError("a two-term fit needs three or more points")
    if any(not v > 0 for v in y):
        raise ConloopError("a fit of values that are not positive")
    u = [a / c for a, c in zip(x1, y)]
    v = [b / c for b, c in zip(x2, y)]
    suu, svv, suv = sum(p * p for p in u), sum(p * p for p in v), sum(p * q for p, q in zip(u, v))
    su, sv = sum(u), sum(v)
    det = suu * svv - suv * suv
    if not abs(det) > 1e-12 * suu * svv:
        raise ConloopError("a two-term fit whose terms can't be told apart (vary W/L)")
    a = (su * svv - sv * suv) / det
    b = (sv * suu - su * suv) / det
    resid = max(abs(a * p + b * q - c) / c for p, q, c in zip(x1, x2, y))
    return a, b, resid


def fit_gate(points: list[dict]) -> dict:
    """c_area, c_width and the largest relative residual over the points given."""
    a, b, r = fit_two([p["w_um"] * p["l_um"] for p in points], [p["w_um"] for p in points],
                      [p["cgg_ff"] for p in points])
    return {"c_area_ff_um2": round(a, 6), "c_width_ff_um": round(b, 6), "fit_max_residual_pct": round(100 * r, 3),
            "fit_points": len(points)}


def fit_mim(sizes, values_ff) -> dict:
    a, b, r = fit_two([w * l for w, l in sizes], [2 * (w + l) for w, l in sizes], list(values_ff))
    return {"c_area_ff_um2": round(a, 6), "c_perim_ff_um": round(b, 6), "fit_max_residual_pct": round(100 * r, 4),
            "fit_points": len(values_ff)}


# --- the model cards (hand checks) -----------------------------------------------------------------

def card_line(kit_name: str, key: str) -> dict:
    """Where the model card writes one of CARDS' parameters: file (under $PDK_ROOT), line, its text, and
    the value read there (which must be the one CARDS expects: a kit update must be looked at)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ConloopError("PDK_ROOT is not set: the kit models live under it")
    rel, after, param, value = CARDS[kit_name][key]
    path = Path(pdk_root) / rel
    if not path.is_file():
        raise ConloopError(f"{path}: no such model file")
    lines = path.read_text(errors="replace").splitlines()
    start = 0
    if after is not None:
        start = next((i for i, line in enumerate(lines) if re.search(after, line, re.IGNORECASE)), None)
        if start is None:
            raise ConloopError(f"{path}: no {after}")
    pattern = re.compile(rf"\b{re.escape(param)}\s*=\s*'?\{{?([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", re.IGNORECASE)
    for number in range(start, len(lines)):
        m = pattern.search(lines[number])
        if m:
            found = float(m.group(1))
            if not math.isclose(found, value, rel_tol=1e-6):
                raise ConloopError(f"{path}:{number + 1}: {param} = {found}, not the {value} conloop.caps expects")
            return {"file": f"$PDK_ROOT/{rel}", "line": number + 1, "text": lines[number].strip()[:160],
                    "param": param, "value": value}
    raise ConloopError(f"{path}: no {param} after {after}")


def cox_ff_um2(tox_m: float) -> float:
    """C_ox = eps_ox / t_ox, in fF/um2."""
    return EPS_OX / tox_m * 1e3


# --- the measurement ------------------------------------------------------------------------------

def _ics(dev: Device) -> tuple[float, ...]:
    """The inversion coefficients a device is measured at."""
    return IC if dev.polarity > 0 else IC_PMOS


def measure(kit: Kit, folder: Path, workers: int | None = None, params_root: Path = Path("kits")) -> dict:
    """Every section of caps.toml but [run]: [conditions], [gate.<device>] for the nmos and the pmos,
    [mim], and the model cards' figures [card]. Runs: one gate_cap deck a device, IC and V_SB (all
    geometries in one deck) and one mim_cap deck; any failed or garbled run raises."""
    folder = Path(folder)
    geometries = GEOMETRIES[kit.name]
    jobs, keys = [], []
    init = tuple(kit.init_lines())
    refs = {}
    for dev in kit.devices.values():
        isq, vgs0 = refs[dev.short] = reference(kit, dev, params_root)
        for ic in _ics(dev):
            currents = [ic * isq * w / l for w, l in geometries]
            for vsb in VSB_V:
                tag = f"{dev.short}_ic{ic:g}_vsb{vsb:g}"
                jobs.append(Job(gate_deck(kit, dev, geometries, currents, vsb, vgs0), gate_names(len(geometries)),
                                folder / tag, init=init))
                keys.append(("gate", dev, ic, vsb, currents))
    nmos = next(d for d in kit.devices.values() if d.polarity > 0)
    square = [(w, l) for w, l in geometries if w == l]
    for process, temp in LEAK_CORNERS:
        isq, vgs0 = refs[nmos.short]
        for ic in LEAK_IC:
            currents = [ic * isq * w / l for w, l in square]
            tag = f"leak_{nmos.short}_{process}_{temp:g}c_ic{ic:g}"
            jobs.append(Job(gate_deck(kit, nmos, square, currents, LEAK_VSB_V, vgs0, process, temp),
                            gate_names(len(square)), folder / tag, init=init))
            keys.append(("leak", nmos, (process, temp), ic, currents))
    jobs.append(Job(mim_deck(kit, MIM_SIZES), mim_names(len(MIM_SIZES)), folder / "mim", init=init))
    keys.append(("mim",))
    results = run_many(jobs, workers)
    for job, figures in zip(jobs, results):   # run_many parsed them; the frequencies are checked here
        if not (math.isclose(figures["f_lo_hz"], F_HZ[0]) and math.isclose(figures["f_hi_hz"], F_HZ[1])):
            raise SpiceError(f"{job.folder}: ran at {figures['f_lo_hz']}, {figures['f_hi_hz']} Hz, not {F_HZ}")

    gate: dict = {}
    freq_dev = 0.0
    for key, figures, job in zip(keys, results, jobs):
        if key[0] != "gate":
            continue
        _, dev, ic, vsb, currents = key
        points = gate.setdefault(dev.short, [])
        for k, ((w, l), i_na) in enumerate(zip(geometries, currents), 1):
            where = f"{job.folder}: {dev.short} W = {w:g} L = {l:g}"
            cgg = _agreed(figures[f"cgg{k}_lo_ff"], figures[f"cgg{k}_hi_ff"], where)
            freq_dev = max(freq_dev, abs(figures[f"cgg{k}_hi_ff"] / cgg - 1))
            if abs(figures[f"id{k}_na"] - i_na) > ID_TOL * i_na:
                raise SpiceError(f"{where}: drain current {figures[f'id{k}_na']} nA, not the servo's {i_na:.6g}")
            points.append({"w_um": w, "l_um": l, "ic": ic, "vsb_v": vsb, "id_na": figures[f"id{k}_na"],
                           "vgs_v": figures[f"vgs{k}_v"], "cgg_ff": cgg})

    leak: dict = {}
    for key, figures, job in zip(keys, results, jobs):
        if key[0] != "leak":
            continue
        _, dev, corner, ic, currents = key
        for k, ((w, l), i_na) in enumerate(zip(square, currents), 1):
            # the servo feeds the replica's gate current too: its drain carries i_na less that current,
            # which the measured twin (same voltages) shows as ig
            expected = i_na - figures[f"ig{k}_pa"] * 1e-3
            if abs(figures[f"id{k}_na"] - expected) > ID_TOL * i_na:
                raise SpiceError(f"{job.folder}: {dev.short} W = {w:g} L = {l:g}: drain current "
                                 f"{figures[f'id{k}_na']} nA, not the servo's {i_na:.6g} less the gate's "
                                 f"{figures[f'ig{k}_pa']:.4g} pA")
            leak.setdefault(corner, []).append({"w_um": w, "l_um": l, "ic": ic, "ig_pa": figures[f"ig{k}_pa"],
                                                "vgs_v": figures[f"vgs{k}_v"]})

    mim_fig = results[-1]
    mim_ff = [_agreed(mim_fig[f"c{k}_lo_ff"], mim_fig[f"c{k}_hi_ff"], f"{jobs[-1].folder}: MIM {w:g} x {l:g}")
              for k, (w, l) in enumerate(MIM_SIZES, 1)]
    freq_dev = max([freq_dev] + [abs(mim_fig[f"c{k}_hi_ff"] / c - 1) for k, c in enumerate(mim_ff, 1)])

    sections: dict = {
        "conditions": {
            "process": PROCESS, "temp_c": TEMP_C, "vds_v": VDS_V, "vsb_v": list(VSB_V), "ic_nmos": list(IC), "ic_pmos": list(IC_PMOS),
            "ic_definition": "I_D / (ispec_sq_na W/L), ispec_sq_na of kits/<kit>/<device>.toml [weak.reference]",
            "bias": "drain current set by a servo on a replica device; a unity VCVS copies its gate voltage "
                    "to the measured device (capdecks/gate_cap.sp)",
            "method": "C = -Im(i) / (2 pi f) of a 1 V ac source on the gate (MIM: on its top plate); "
                      "source, drain and bulk on ideal sources (ac ground)",
            "f_hz": list(F_HZ),
            "freq_agreement_tol": FREQ_TOL,
            "freq_max_deviation": float(f"{freq_dev:.3g}"),
            "geometries_w_l_um": [[w, l] for w, l in geometries],
            "mim_sizes_w_l_um": [[w, l] for w, l in MIM_SIZES],
            "not_measured": "drain-bulk and source-bulk junction capacitance: the kit map writes no drain or "
                            "source area, so the synthesis takes junction loads from the layout",
        },
        "gate": {},
        "mim": {},
        "card": {},
    }
    ws = [w for w, _ in geometries]
    ls = [l for _, l in geometries]
    ratios = [w / l for w, l in geometries]
    for dev in kit.devices.values():
        points = gate[dev.short]
        pooled = fit_gate(points)
        by_vsb = {f"vsb_{vsb:g}".replace(".", "p"): fit_gate([p for p in points if p["vsb_v"] == vsb])
                  for vsb in VSB_V}
        ics = _ics(dev)
        by_ic = [fit_gate([p for p in points if p["ic"] == ic]) for ic in ics]
        grid = [[fit_gate([p for p in points if p["ic"] == ic and p["vsb_v"] == vsb]) for vsb in VSB_V]
                for ic in ics]
        card = card_line(kit.name, dev.short)
        cox = cox_ff_um2(card["value"])
        sections["gate"][dev.short] = {
            "model": dev.model,
            "polarity": "nmos" if dev.polarity > 0 else "pmos",
            "ispec_sq_na": refs[dev.short][0],
            **pooled,
            "fit": "C_gg = c_area_ff_um2 W L + c_width_ff_um W, over every geometry, IC and V_SB measured",
            "w_min_um": min(ws), "w_max_um": max(ws), "l_min_um": min(ls), "l_max_um": max(ls),
            "wl_min": round(min(ratios), 6), "wl_max": round(max(ratios), 6),
            "cox_ff_um2": round(cox, 4),
            "c_area_over_cox": round(pooled["c_area_ff_um2"] / cox, 4),
            **by_vsb,
            "by_ic": {"ic": list(ics), "c_area_ff_um2": [f["c_area_ff_um2"] for f in by_ic],
                      "c_width_ff_um": [f["c_width_ff_um"] for f in by_ic],
                      "fit_max_residual_pct": [f["fit_max_residual_pct"] for f in by_ic]},
            "grid": {"ic": list(ics), "vsb_v": list(VSB_V),
                     "note": "one fit each IC (rows) and V_SB (columns)",
                     "c_area_ff_um2": [[f["c_area_ff_um2"] for f in row] for row in grid],
                     "c_width_ff_um": [[f["c_width_ff_um"] for f in row] for row in grid],
                     "fit_max_residual_pct": [[f["fit_max_residual_pct"] for f in row] for row in grid]},
            "points": {name: [p[name] if name not in ("vgs_v", "cgg_ff", "id_na") else
                              float(f"{p[name]:.6g}") for p in points]
                       for name in ("w_um", "l_um", "ic", "vsb_v", "id_na", "vgs_v", "cgg_ff")},
        }
        sections["card"][dev.short] = {**card, "cox_ff_um2": round(cox, 4)}

    sections["mim"] = {
        "device": kit.cap,
        **fit_mim(MIM_SIZES, mim_ff),
        "fit": "C = c_area_ff_um2 W L + c_perim_ff_um 2 (W + L)",
        "side_min_um": min(min(s) for s in MIM_SIZES), "side_max_um": max(max(s) for s in MIM_SIZES),
        "instance": mim_instance(kit, "c1", "top", "bottom", 10.0, 10.0),
        "note": ("the model holds the capacitor alone: its bottom-plate (and top-plate) parasitics to the "
                 "substrate come from layout extraction"),
        "w_um": [w for w, _ in MIM_SIZES], "l_um": [l for _, l in MIM_SIZES],
        "c_ff": [float(f"{c:.8g}") for c in mim_ff],
    }
    sections["card"]["mim_area"] = card_line(kit.name, "mim_area")
    other = "mim_dw" if kit.name == "sky130" else "mim_perim"
    sections["card"][other] = card_line(kit.name, other)
    if kit.name == "sky130":
        ca, dw = CARDS["sky130"]["mim_area"][3] * 1e15, CARDS["sky130"]["mim_dw"][3] * 1e6
        # c = ca (w + dw) (l + dw) = ca w l + (ca dw / 2) 2 (w + l) + ca dw^2
        sections["card"]["mim_expected"] = {"c_area_ff_um2": ca, "c_perim_ff_um": round(ca * dw / 2, 9),
                                            "c_const_ff": round(ca * dw * dw, 9),
                                            "formula": "c = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw)"}
    else:
        sections["card"]["mim_expected"] = {"c_area_ff_um2": CARDS["sg13g2"]["mim_area"][3] * 1e15,
                                            "c_perim_ff_um": CARDS["sg13g2"]["mim_perim"][3] * 1e15,
                                            "formula": "C = CJ w l + CJSW 2 (w + l), w and l in um (cmim_core)"}
    sections["gate_leak"] = {nmos.short: leak_section(leak)}
    return sections


def leak_section(leak: dict) -> dict:
    """[gate_leak.<nmos>]: the gate's dc current at each corner and IC, and its magnitude fitted as
    |I_G| = j_area W L + j_width W (the channel's tunnelling, and the overlaps' at the gate's edges), which
    the synthesis takes for a node's gates. SKY130's models give no gate current: zero fits."""
    out = {"vsb_v": LEAK_VSB_V, "vds_v": VDS_V, "ic": list(LEAK_IC),
           "sign": "ig_pa is the current into the gate; the fits are of its magnitude",
           "corners": [f"{p}_{t:g}c" for p, t in LEAK_CORNERS]}
    for (process, temp), points in leak.items():
        fits = []
        for ic in LEAK_IC:
            at = [p for p in points if p["ic"] == ic]
            mags = [abs(p["ig_pa"]) for p in at]
            if max(mags) == 0.0:
                fits.append((0.0, 0.0, 0.0))
            else:
                fits.append(fit_two([p["w_um"] * p["l_um"] for p in at], [p["w_um"] for p in at],
                                    [max(m, 1e-9 * max(mags)) for m in mags]))
        out[f"{process}_{temp:g}c"] = {
            "process": process, "temp_c": temp,
            "j_area_pa_um2": [float(f"{a:.6g}") for a, _, _ in fits],
            "j_width_pa_um": [float(f"{b:.6g}") for _, b, _ in fits],
            "fit_max_residual_pct": [round(100 * r, 3) for _, _, r in fits],
            "w_um": [p["w_um"] for p in points], "l_um": [p["l_um"] for p in points],
            "ic": [p["ic"] for p in points], "ig_pa": [float(f"{p['ig_pa']:.6g}") for p in points],
            "vgs_v": [float(f"{p['vgs_v']:.6g}") for p in points]}
    return out


def gate_leak_a(caps: dict, device_short: str, w_um: float, l_um: float, ic: float, corner: str) -> float:
    """The magnitude of one device's gate current (A) at a corner ("tt_27c", "tt_85c", "ff_85c") and IC:
    j_area W L + j_width W, the fits interpolated in log IC; an IC outside those measured is refused."""
    try:
        sec = caps["gate_leak"][device_short]
        ics = [float(x) for x in sec["ic"]]
        ja = [float(x) for x in sec[corner]["j_area_pa_um2"]]
        jw = [float(x) for x in sec[corner]["j_width_pa_um"]]
    except (KeyError, TypeError, ValueError):
        raise ConloopError(f"the capacitance figures hold no gate leakage of {device_short!r} at {corner!r}") from None
    if not (len(ics) == len(ja) == len(jw) >= 2 and all(p < q for p, q in zip(ics, ics[1:]))):
        raise ConloopError(f"[gate_leak.{device_short}.{corner}]: one fit a rising IC")
    if not (w_um > 0 and l_um > 0):
        raise ConloopError(f"{device_short}: W = {w_um}, L = {l_um} um: sizes must be positive")
    if not (ic > 0 and _within(ic, ics[0], ics[-1])):
        raise ConloopError(f"{device_short}: IC = {ic:g} lies outside the measured {ics[0]:g} .. {ics[-1]:g}")
    k, f = _log_interp(ics, ic)
    a = ja[k] + f * (ja[k + 1] - ja[k])
    b = jw[k] + f * (jw[k + 1] - jw[k])
    # near the IC where the gate current changes sign a fitted term may come out a little negative
    return max(0.0, (a * w_um * l_um + b * w_um) * 1e-12)


def load_caps(kit_name: str, root: Path = Path("kits")) -> dict:
    """kits/<kit>/caps.toml, read back; a missing or garbled file, or one without a figure the synthesis
    needs, is a ConloopError naming it."""
    import tomllib

    kit = get_kit(kit_name)
    path = Path(root) / kit_name / "caps.toml"
    if not path.is_file():
        raise ConloopError(f"{path}: no capacitance file; run `python -m conloop.caps --kit {kit_name}`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ConloopError(f"{path}: garbled capacitance file: {err}") from None
    if data.get("kit") != kit_name:
        raise ConloopError(f"{path}: holds kit {data.get('kit')!r}, not {kit_name!r}")
    for short in kit.devices:
        section = data.get("gate", {}).get(short) if isinstance(data.get("gate"), dict) else None
        _check_keys(path, f"gate.{short}", section, GATE_KEYS)
    _check_keys(path, "mim", data.get("mim"), MIM_KEYS)
    return data


def _check_keys(path: Path, name: str, section, keys) -> None:
    if not isinstance(section, dict):
        raise ConloopError(f"{path}: no [{name}] section")
    for key in keys:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConloopError(f"{path}: [{name}] has no number {key}")


def _within(value: float, lo: float, hi: float) -> bool:
    return lo * (1 - LIMIT_TOL) <= value <= hi * (1 + LIMIT_TOL)


def _log_interp(ics: list[float], ic: float) -> tuple[int, float]:
    """(k, f): ic lies a fraction f of the way from ics[k] to ics[k + 1] in log IC."""
    x = min(max(math.log(ic), math.log(ics[0])), math.log(ics[-1]))
    k = min(bisect.bisect_right(ics, math.exp(x)) - 1, len(ics) - 2)
    return k, (x - math.log(ics[k])) / (math.log(ics[k + 1]) - math.log(ics[k]))


def gate_cap_f(caps: dict, device_short: str, w_um: float, l_um: float, ic: float | None = None,
               vsb_v: float | None = None) -> float:
    """C_gg in farads of one device W x L in weak inversion (caps as load_caps reads it):
    c_area W L + c_width W, with
    - neither `ic` nor `vsb_v`: the fit over every IC and V_SB measured (its fit_max_residual_pct says
      how far one operating point may lie from it: C_gg grows with IC and falls with V_SB);
    - `ic` alone: the fits at each measured IC ([by_ic], V_SB pooled), interpolated in log IC;
    - `ic` and `vsb_v`: the fits at each IC and V_SB ([grid]), interpolated in log IC and in V_SB.
    A W, L, W/L, IC or V_SB outside what was measured is refused: the fit is not extrapolated."""
    try:
        g = caps["gate"][device_short]
        a, b = float(g["c_area_ff_um2"]), float(g["c_width_ff_um"])
        limits = {key: float(g[key]) for key in GATE_KEYS[2:]}
    except (KeyError, TypeError, ValueError):
        raise ConloopError(f"the capacitance figures hold no complete gate section for {device_short!r}") from None
    if not (w_um > 0 and l_um > 0):
        raise ConloopError(f"{device_short}: W = {w_um} um, L = {l_um} um: sizes must be positive")
    for what, value, lo, hi in (("W", w_um, limits["w_min_um"], limits["w_max_um"]),
                                ("L", l_um, limits["l_min_um"], limits["l_max_um"]),
                                ("W/L", w_um / l_um, limits["wl_min"], limits["wl_max"])):
        if not _within(value, lo, hi):
            raise ConloopError(f"{device_short}: {what} = {value:g} lies outside the measured {lo:g} .. {hi:g}; "
                               "the gate-capacitance fit is not extrapolated")
    if vsb_v is not None and ic is None:
        raise ConloopError(f"{device_short}: V_SB given without IC; give both, or neither")
    if ic is not None:
        table = "by_ic" if vsb_v is None else "grid"
        try:
            by = g[table]
            ics = [float(x) for x in by["ic"]]
            areas, widths = by["c_area_ff_um2"], by["c_width_ff_um"]
            if vsb_v is None:
                rows = [[float(p)] for p in areas], [[float(q)] for q in widths]
                vsbs = [0.0]
            else:
                vsbs = [float(x) for x in by["vsb_v"]]
                rows = [[float(p) for p in r] for r in areas], [[float(q) for q in r] for r in widths]
        except (KeyError, TypeError, ValueError):
            raise ConloopError(f"the capacitance figures hold no complete [gate.{device_short}.{table}] table") from None
        if not (len(ics) >= 2 and all(x > 0 for x in ics) and all(p < q for p, q in zip(ics, ics[1:]))
                and all(len(r) == len(ics) and all(len(c) == len(vsbs) for c in r) for r in rows)
                and all(p < q for p, q in zip(vsbs, vsbs[1:]))):
            raise ConloopError(f"[gate.{device_short}.{table}]: IC (and V_SB) must rise, one fit each")
        if not (ic > 0 and _within(ic, ics[0], ics[-1])):
            raise ConloopError(f"{device_short}: IC = {ic:g} lies outside the measured {ics[0]:g} .. {ics[-1]:g}")
        k, f = _log_interp(ics, ic)
        if vsb_v is None:
            j, h = 0, 0.0
        else:
            if not (vsbs[0] - 1e-9 <= vsb_v <= vsbs[-1] + 1e-9):
                raise ConloopError(f"{device_short}: V_SB = {vsb_v:g} V lies outside the measured "
                                   f"{vsbs[0]:g} .. {vsbs[-1]:g} V")
            v = min(max(vsb_v, vsbs[0]), vsbs[-1])
            j = min(bisect.bisect_right(vsbs, v) - 1, max(len(vsbs) - 2, 0))
            h = (v - vsbs[j]) / (vsbs[j + 1] - vsbs[j]) if len(vsbs) > 1 else 0.0

        def at(table_rows):
            def row(r):
                return r[j] + h * (r[j + 1] - r[j]) if len(r) > 1 else r[0]
            return row(table_rows[k]) + f * (row(table_rows[k + 1]) - row(table_rows[k]))
        a, b = at(rows[0]), at(rows[1])
    return (a * w_um * l_um + b * w_um) * 1e-15


def mim_cap_f(caps: dict, w_um: float, l_um: float) -> float:
    """The MIM capacitor's capacitance in farads, W x L um (caps as load_caps reads it): c_area W L +
    c_perim 2 (W + L). A side outside the measured sizes is refused (build larger ones from units)."""
    try:
        m = caps["mim"]
        a, p = float(m["c_area_ff_um2"]), float(m["c_perim_ff_um"])
        lo, hi = float(m["side_min_um"]), float(m["side_max_um"])
    except (KeyError, TypeError, ValueError):
        raise ConloopError("the capacitance figures hold no complete [mim] section") from None
    for what, value in (("W", w_um), ("L", l_um)):
        if not (value > 0):
            raise ConloopError(f"MIM: {what} = {value} um: sizes must be positive")
        if not _within(value, lo, hi):
            raise ConloopError(f"MIM: {what} = {value:g} um lies outside the measured {lo:g} .. {hi:g} um")
    return (a * w_um * l_um + p * 2 * (w_um + l_um)) * 1e-15


# --- the command ----------------------------------------------------------------------------------

def sources_commit(root: Path) -> tuple[str, bool]:
    """(commit, dirty) of the sources the figures depend on (SOURCES), as conloop.extract forms [run]."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if shutil.which("git") is None or git("rev-parse", "--git-dir").returncode != 0:
        return "not a git checkout", True
    commit = git("log", "-1", "--format=%H", "--", *SOURCES).stdout.strip() or "none"
    dirty = bool(git("status", "--porcelain", "--", *SOURCES).stdout.strip())
    return commit, dirty


def write_caps(kit_name: str, out: Path = Path("kits"), work: Path = Path("build/caps"),
               workers: int | None = None, command: str | None = None, root: Path = Path(".")) -> Path:
    """Measure and write <out>/<kit>/caps.toml; nothing is written unless every run succeeded."""
    from .extract import ngspice_version

    kit = get_kit(kit_name)
    kit.model_lines(PROCESS)
    command = command or f"python -m conloop.caps --kit {kit_name}"
    version = ngspice_version()
    commit, dirty = sources_commit(root)
    folder = Path(work) / kit.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    start, cpu0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    sections = measure(kit, folder, workers, params_root=Path(root) / "kits")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {
        "kit": kit.name,
        "run": {"command": command,
                "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                "ngspice": version, "conloop": __version__, "sources_commit": commit, "sources_dirty": dirty,
                "sources": list(SOURCES), "cores": len(os.sched_getaffinity(0)),
                "workers": workers or (os.cpu_count() or 1),
                "ngspice_cpu_s": round((cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime), 1),
                "wall_s": round(time.monotonic() - start, 1)},
        **sections,
    }
    path = Path(out) / kit.name / "caps.toml"
    text = dumps(record, header=[
        f"Capacitances of {kit.name} for the filter's synthesis: generated by `{command}`",
        "(src/conloop/caps.py, decks in src/conloop/capdecks/); do not edit, remake.",
        "Units are in the keys' names; [conditions] holds the operating points, [run] the run that made",
        "the figures, [card] the model cards' own parameters (file and line) for the hand checks."])
    return write_all({path: text})[0]          # a temporary beside it, moved into place once written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m conloop.caps", description=__doc__.split("\n\n")[0])
    parser.add_argument("--kit", required=True, choices=sorted(("sky130", "sg13g2")))
    parser.add_argument("--out", type=Path, default=Path("kits"))
    parser.add_argument("--work", type=Path, default=Path("build/caps"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    command = f"python -m conloop.caps --kit {args.kit}"
    if args.out != Path("kits"):
        command += f" --out {args.out}"
    try:
        path = write_caps(args.kit, args.out, args.work, args.workers, command)
    except ConloopError as err:
        print(f"caps: {err}", file=sys.stderr)
        return 1
    print(f"caps: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
