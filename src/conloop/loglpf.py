"""The log-domain Butterworth low-pass (loglpf) as a transistor circuit, netlisted for either kit.

Its matched devices and capacitors come from `conloop synth` (designs/loglpf.toml: one nmos and one pmos
unit a kit, every device's units, the MIM units); what makes them a circuit comes from the hand-written
circuit file (filters/loglpf_circuit.toml). Architecture, section 4.1; doc/loglpf.md, "The circuit".

The loops are folded (the thesis, section 5.3). The state devices Min (the input diode) and Mout (gate on
the C1 node Y) have their sources on one rail V_L; the state I_x is the current a unit at the C2 node X
would carry and has no device. Each loop's other pair shares a source (S_A, S_B, S_C) that a servo sets so
that its bias device (MoA, MoB, MoC) carries I_o: the bias device's drain drives the gate of a sink whose
drain is the pair's source (a flipped voltage follower), and a MIM on that node is the servo's dominant
pole. Loop A: I_A = I_o I_x / I_out into Y through a pmos mirror, against the dc sink 2 I_o (N2o): the
linear damping of thesis section 3.3.1. Loops B and C: I_b1 = I_o I_in / I_x into X through a pmos mirror,
I_b2 = I_o I_out / I_x out of X. The output mirror (Pod, Pout) restores the sign: a current into `iin`
comes out of `iout`, against the nmos replica Nq of Iq.

The rail V_L is a flipped voltage follower: its sense device has the gate of the ibias node, one V_GS of
the reference device above Nd's gate, so V_L sits at Nd's gate voltage; its shunt takes the state devices'
currents to vss. ibias, sunk into the block, flows down that reference device and Nd.

Drains (design review R2, R15): the nmos loop devices' drains sit at V_L + dV under common-gate cascodes
(gate vcn, made by a cascode-unit diode over a long device standing on the rail), the input diode is a
low-voltage-cascode diode; the bias mirror's outputs (Np, Nq, N2o) sit at Nd's drain under cascodes on the
ibias node; every pmos unit is the lower half of a self-cascode, so every pmos V_SD is U_T ln(1 + S_top /
S_unit), a few U_T, at every current (no fixed bias: no capacity limit, no start-up latch).

Hdl21 7.0.0 pitfalls (architecture, section 3, and generate.py): each kit's own primitive with its own
parameter class; and (e), found here: sky130_hdl21's MIM writes its multiplier as `mf`, which the kit's
subcircuit does not have, so ngspice takes one unit and says nothing. The SKY130 MIM is therefore this
module's own external module with `m` and `mult` (mismatch follows `mult`, as for the fets).
"""

from __future__ import annotations

import io
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError
from .kits import Kit, get_kit
from .tomlout import dumps

PORTS = ("vdd", "vss", "ibias", "iin", "iout")
T0_K = 273.15

# the matched devices, as conloop synth names them (designs/loglpf.toml), with their terminals:
#   name: (polarity, drain net, gate net, source net) -- the drain is the net below its cascode or top
MATCHED = {
    "Min": ("n", "min_d", "iin", "vl"),
    "Mout": ("n", "mout_d", "y", "vl"),
    "MA": ("n", "ma_d", "x", "sa"),
    "MoA": ("n", "da", "y", "sa"),
    "Mb1": ("n", "mb1_d", "iin", "sb"),
    "MoB": ("n", "db", "x", "sb"),
    "Mb2": ("n", "mb2_d", "y", "sc"),
    "MoC": ("n", "dc", "x", "sc"),
    "Nd": ("n", "nb", "nb", "vss"),
    "N2o": ("n", "n2o_d", "nb", "vss"),
    "Nq": ("n", "nq_d", "nb", "vss"),
    "Np": ("n", "np_d", "nb", "vss"),
    "Pd": ("p", "pd_x", "pd_g", "vdd"),
    "PoA": ("p", "poa_x", "pd_g", "vdd"),
    "PoB": ("p", "pob_x", "pd_g", "vdd"),
    "PoC": ("p", "poc_x", "pd_g", "vdd"),
    "Pq": ("p", "pq_x", "pd_g", "vdd"),
    "PAd": ("p", "pad_x", "pad_g", "vdd"),
    "PAc": ("p", "pac_x", "pad_g", "vdd"),
    "Pb1d": ("p", "pb1d_x", "pb1d_g", "vdd"),
    "Pb1c": ("p", "pb1c_x", "pb1d_g", "vdd"),
    "Pod": ("p", "pod_x", "pod_g", "vdd"),
    "Pout": ("p", "pout_x", "pod_g", "vdd"),
}
# the nmos loop devices' cascodes (gate vcn): device -> the net the cascode's drain goes to
LOOP_CASCODES = {"Min": "iin", "Mout": "pod_g", "MA": "pad_g", "Mb1": "pb1d_g", "Mb2": "x"}
# the bias mirror's cascodes (gate on the ibias node): device -> the cascode's drain net
BIAS_CASCODES = {"Np": "pd_g", "Nq": "iout", "N2o": "y"}
# each pmos unit's self-cascode top: device -> the top's drain net (a diode's is its own gate)
PMOS_TOPS = {"Pd": "pd_g", "PoA": "da", "PoB": "db", "PoC": "dc", "Pq": "iin", "PAd": "pad_g", "PAc": "y",
             "Pb1d": "pb1d_g", "Pb1c": "x", "Pod": "pod_g", "Pout": "iout",
             "Pr": "dl", "Pn": "vcn"}
# the pmos units the circuit adds, one each, fed from the pmos bias like the loops' sources
ADDED_PMOS = {"Pr": "the rail's sense device", "Pn": "the cascode bias vcn"}
SERVOS = {"A": ("sa", "da"), "B": ("sb", "db"), "C": ("sc", "dc")}
# the nodes whose loads the prediction reads (issue 14, design review R14): capacitor nodes, the input
# node and each mirror's diode node
LOAD_NODES = ("x", "y", "iin", "pd_g", "pad_g", "pb1d_g", "pod_g")


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class LoglpfDesign:
    """One kit's section of designs/loglpf.toml."""

    kit: str
    unit_n: Size
    unit_p: Size
    counts: dict[str, int]
    gates: dict[str, tuple[str, ...]]
    mim_side_um: float
    c1_units: int
    c2_units: int
    sizes_digest: str


@dataclass(frozen=True)
class Circuit:
    """One kit's section of filters/loglpf_circuit.toml: the devices outside the matched set."""

    kit: str
    diodes: str
    ncas: Size
    nlong: Size
    nref: Size
    nrs: Size
    ncb: Size
    nshunt: Size
    nsink: Size
    ptop: Size
    ccomp_side_um: float
    nref_units: int
    ncb_units_per_io: int


def _read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ConloopError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise ConloopError(f"{path}: cannot read the {what}: {err}") from None


def _positive(value, what: str, src: str, whole: bool = False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ConloopError(f"{src}: {what} must be a positive number, got {value!r}")
    if whole and int(value) != value:
        raise ConloopError(f"{src}: {what} must be a whole number, got {value!r}")
    return int(value) if whole else float(value)


def _size(table, what: str, src: str) -> Size:
    if not isinstance(table, dict) or set(table) != {"w_um", "l_um"}:
        raise ConloopError(f"{src}: {what} must be {{ w_um = ..., l_um = ... }}, got {table!r}")
    return Size(_positive(table["w_um"], f"{what}.w_um", src), _positive(table["l_um"], f"{what}.l_um", src))


def load_design(path: str | Path, kit: str) -> LoglpfDesign:
    """Read one kit's loglpf design; a missing device, a count that is not a whole positive number or any
    other garbled entry is a ConloopError that names it."""
    src = str(path)
    data = _read_toml(Path(path), "design file")
    if kit not in data:
        raise ConloopError(f"{src}: no [{kit}] section: run conloop synth filters/loglpf.toml --kit {kit}")
    sec = data[kit]
    try:
        unit_n = _size(sec["unit_nmos"], f"{kit}.unit_nmos", src)
        unit_p = _size(sec["unit_pmos"], f"{kit}.unit_pmos", src)
        counts_in = sec["counts"]
        gates = {node: tuple(sec["gates"][node]) for node in ("X", "Y")}
        mim = sec["mim"]
        digest = sec["sizes_digest"]
    except KeyError as err:
        raise ConloopError(f"{src}: [{kit}] lacks {err}") from None
    except TypeError as err:
        raise ConloopError(f"{src}: [{kit}] is garbled: {err}") from None
    if not isinstance(counts_in, dict):
        raise ConloopError(f"{src}: [{kit}.counts] must be a table")
    missing = sorted(set(MATCHED) - set(counts_in))
    extra = sorted(set(counts_in) - set(MATCHED))
    if missing or extra:
        raise ConloopError(f"{src}: [{kit}.counts] lacks {missing} or has unknown {extra}")
    counts = {name: _positive(counts_in[name], f"{kit}.counts.{name}", src, whole=True) for name in MATCHED}
    expect = {"X": {"MA", "MoB", "MoC"}, "Y": {"Mout", "MoA", "Mb2"}}
    for node, names in gates.items():
        if set(names) != expect[node]:
            raise ConloopError(f"{src}: [{kit}.gates] {node} = {list(names)}, but the circuit puts "
                               f"{sorted(expect[node])} on {node}")
    if not isinstance(mim, dict):
        raise ConloopError(f"{src}: [{kit}.mim] must be a table")
    try:
        side = _positive(mim["unit_um"], f"{kit}.mim.unit_um", src)
        c1 = _positive(mim["c1_units"], f"{kit}.mim.c1_units", src, whole=True)
        c2 = _positive(mim["c2_units"], f"{kit}.mim.c2_units", src, whole=True)
    except KeyError as err:
        raise ConloopError(f"{src}: [{kit}.mim] lacks {err}") from None
    if not isinstance(digest, str) or not digest:
        raise ConloopError(f"{src}: [{kit}] sizes_digest must be a string")
    return LoglpfDesign(kit, unit_n, unit_p, counts, gates, side, c1, c2, digest)


CIRCUIT_KEYS = {"diodes", "ncas", "nlong", "nref", "nref_units", "nrs", "ncb", "ncb_units_per_io", "nshunt", "nsink", "ptop",
                "ccomp_side_um"}


def load_circuit(path: str | Path, kit: str) -> Circuit:
    """Read one kit's section of the circuit file; unknown or missing keys are errors."""
    src = str(path)
    data = _read_toml(Path(path), "circuit file")
    if kit not in data:
        raise ConloopError(f"{src}: no [{kit}] section: the circuit of loglpf on {kit} is not written yet")
    sec = data[kit]
    if not isinstance(sec, dict):
        raise ConloopError(f"{src}: [{kit}] must be a table")
    missing, extra = sorted(CIRCUIT_KEYS - set(sec)), sorted(set(sec) - CIRCUIT_KEYS)
    if missing or extra:
        raise ConloopError(f"{src}: [{kit}] lacks {missing} or has unknown {extra}")
    if sec["diodes"] != "cascode":
        raise ConloopError(f"{src}: [{kit}] diodes = {sec['diodes']!r}: the generator builds 'cascode' diodes "
                           "(a low-voltage-cascode nmos input diode and pmos self-cascode diodes)")
    sizes = {key: _size(sec[key], f"{kit}.{key}", src)
             for key in ("ncas", "nlong", "nref", "nrs", "ncb", "nshunt", "nsink", "ptop")}
    return Circuit(kit, sec["diodes"], ccomp_side_um=_positive(sec["ccomp_side_um"], f"{kit}.ccomp_side_um", src),
                   nref_units=_positive(sec["nref_units"], f"{kit}.nref_units", src, whole=True),
                   ncb_units_per_io=_positive(sec["ncb_units_per_io"], f"{kit}.ncb_units_per_io", src, whole=True), **sizes)


# --- the devices, as data: the netlist and the loads are both read off this list ------------------------

@dataclass(frozen=True)
class Dev:
    """One instance of the block: a transistor (d, g, s, b) or a MIM (d = top plate, s = bottom plate)."""

    name: str
    kind: str              # nmos, pmos or mim
    w_um: float
    l_um: float
    count: int
    d: str
    g: str
    s: str
    b: str
    role: str


def devices(design: LoglpfDesign, circuit: Circuit) -> list[Dev]:
    """Every instance of the block, in netlist order."""
    c = design.counts
    un, up = design.unit_n, design.unit_p
    out: list[Dev] = []

    def add(name, kind, size, count, d, g, s, role):
        b = "vdd" if kind == "pmos" else "vss"
        out.append(Dev(name, kind, size.w_um, size.l_um, int(count), d, g, s, b, role))

    for name, (pol, d, g, s) in MATCHED.items():
        add(name, "nmos" if pol == "n" else "pmos", un if pol == "n" else up, c[name], d, g, s, "matched")
    # the pmos units the circuit adds: one each, on the pmos bias
    for name in ADDED_PMOS:
        add(name, "pmos", up, 1, f"{name.lower()}_x", "pd_g", "vdd", ADDED_PMOS[name])
    # pmos self-cascode tops, one per unit, with their lower device's gate
    bottoms = {dev.name: dev for dev in out if dev.kind == "pmos"}
    for name, drain in PMOS_TOPS.items():
        low = bottoms[name]
        add(f"{name}_t", "pmos", circuit.ptop, low.count, drain, low.g, low.d, "self-cascode top")
    # nmos loop cascodes on vcn, one unit per loop-device unit
    for name, drain in LOOP_CASCODES.items():
        add(f"{name}_c", "nmos", circuit.ncas, c[name], drain, "vcn", MATCHED[name][1], "cascode (vcn)")
    # the bias mirror's cascodes on the ibias node: ncb units, ncb_units_per_io of them for each I_o the
    # device carries, denser than the reference device and sparser than the rail's sense device, so that
    # their sources (the bias mirror's drains) sit a little above V_L
    per_unit = c["Nd"]                                   # Nd carries I_o in this many units
    for name, drain in BIAS_CASCODES.items():
        units = c[name] * circuit.ncb_units_per_io / per_unit
        if units != int(units):
            raise ConloopError(f"{design.kit}: {name} has {c[name]} units against Nd's {per_unit}: its cascode "
                               f"would be {units:g} units")
        add(f"{name}_c", "nmos", circuit.ncb, units, drain, "ibias", MATCHED[name][1], "cascode (ibias node)")
    # the rail: the reference diode on the ibias node over Nd, the sense device and the shunt
    add("Nrl", "nmos", circuit.nref, circuit.nref_units, "ibias", "ibias", "nb", "rail reference: ibias over Nd")
    add("Nrs", "nmos", circuit.nrs, 1, "dl", "ibias", "vl", "rail sense (fed by Pr)")
    add("Nrh", "nmos", circuit.nshunt, 1, "vl", "dl", "vss", "rail shunt")
    # vcn: a cascode-unit diode over a long device standing on the rail, fed by Pn (I_o / 2: two of each)
    ncas_units = _cascode_units_for(design, c["Pd"])
    add("Ncd", "nmos", circuit.ncas, ncas_units, "vcn", "vcn", "rb", "cascode bias: cascode-unit diode")
    add("Ncl", "nmos", circuit.nlong, ncas_units, "rb", "vcn", "vl", "cascode bias: long device, V_DS = dV")
    # the servos' sinks and their compensation
    for loop, (src_net, node) in SERVOS.items():
        add(f"Ns{loop}", "nmos", circuit.nsink, 1, src_net, node, "vss", f"servo {loop}: sink")
    for loop, (_, node) in SERVOS.items():
        out.append(Dev(f"Cs{loop}", "mim", circuit.ccomp_side_um, circuit.ccomp_side_um, 1, node, "", "vss", "",
                       f"servo {loop}: compensation"))
    out.append(Dev("C1", "mim", design.mim_side_um, design.mim_side_um, design.c1_units, "y", "", "vss", "",
                   "C1 on Y"))
    out.append(Dev("C2", "mim", design.mim_side_um, design.mim_side_um, design.c2_units, "x", "", "vss", "",
                   "C2 on X"))
    return out


def _cascode_units_for(design: LoglpfDesign, pd_units: int) -> int:
    """The cascode-unit count that one pmos unit's current (I_o / Pd's units) runs at the loop cascodes'
    density (a loop cascode unit carries what a loop nmos unit carries, I_o / Nd's units)."""
    units = design.counts["Nd"] / pd_units
    if units != int(units) or units < 1:
        raise ConloopError(f"{design.kit}: one pmos unit (I_o / {pd_units}) is {units:g} nmos units of current: "
                           f"the cascode bias needs a whole number")
    return int(units)


# --- Hdl21 ----------------------------------------------------------------------------------------------

def _sky130_mim():
    """sky130_fd_pr__cap_mim_m3_1 with w, l (plain um), m and mult (pitfall e above)."""
    import hdl21 as h

    @h.paramclass
    class MimParams:
        w = h.Param(dtype=float, desc="width, um")
        l = h.Param(dtype=float, desc="length, um")
        m = h.Param(dtype=int, desc="units in parallel")
        mult = h.Param(dtype=int, desc="units for mismatch, equal to m")

    return h.ExternalModule(name="sky130_fd_pr__cap_mim_m3_1", desc="SKY130 MIM, m3 to capm",
                            port_list=[h.Inout(name="c0"), h.Inout(name="c1")], paramtype=MimParams), MimParams


def _mim(kit: Kit, side_um: float, count: int, cache: dict):
    """The kit's MIM, `count` square units of side_um; one external module a netlist (cache)."""
    if kit.name == "sky130":
        if "mim" not in cache:
            cache["mim"] = _sky130_mim()
        mod, params = cache["mim"]
        return mod(params(w=side_um, l=side_um, m=count, mult=count)), ("c0", "c1")
    import ihp_hdl21 as pdk
    from hdl21.prefix import µ

    return pdk.primitives.CAP_CMIM(pdk.IhpCapParams(w=side_um * µ, l=side_um * µ, m=count)), ("p", "n")


def loglpf_module(design: LoglpfDesign, circuit: Circuit, kit: Kit):
    """A freshly built Hdl21 module of the filter for one kit (pitfall d: never reused)."""
    import hdl21 as h

    from .generate import _primitive

    m = h.Module(name="loglpf")
    for port in PORTS:
        m.add(h.Inout(name=port))
    nets = {port: getattr(m, port) for port in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = m.add(h.Signal(name=name))
        return nets[name]

    cache: dict = {}
    for dev in devices(design, circuit):
        if dev.kind == "mim":
            inst, (top, bottom) = _mim(kit, dev.w_um, dev.count, cache)
            m.add(inst(**{top: net(dev.d), bottom: net(dev.s)}), name=dev.name)
        else:
            prim = _primitive(kit, dev.kind, dev.w_um, dev.l_um, dev.count)
            m.add(prim(d=net(dev.d), g=net(dev.g), s=net(dev.s), b=net(dev.b)), name=dev.name)
    return m


def netlist_text(design: LoglpfDesign, circuit: Circuit, kit: Kit, sources: str) -> str:
    """SPICE text of the filter for one kit, its first line saying what generated it and the second the
    sizes' digest that the prediction file also carries (design review R7)."""
    import hdl21 as h

    buf = io.StringIO()
    h.netlist(loglpf_module(design, circuit, kit), buf, fmt="spice")
    body = [line for line in buf.getvalue().splitlines() if not line.startswith("*") and line.strip()]
    units = {pol: sum(n for name, n in design.counts.items() if MATCHED[name][0] == pol) for pol in "np"}
    head = [
        f"* generated by conloop.generate (Hdl21 7.0.0) from {sources} for {kit.name}; do not edit",
        f"* loglpf: sizes_digest = {design.sizes_digest}; {units['n']} nmos units of {design.unit_n.w_um:g} x "
        f"{design.unit_n.l_um:g} um, {units['p']} pmos units of {design.unit_p.w_um:g} x {design.unit_p.l_um:g} um; "
        f"MIM C1 {design.c1_units}, C2 {design.c2_units} units of {design.mim_side_um:g} um",
    ]
    return "\n".join(head + body) + "\n"


# --- what the prediction reads, and the supply budget ---------------------------------------------------

def loads(design: LoglpfDesign, circuit: Circuit) -> dict:
    """Each listed node's load, read off the device list: every gate on it (with the device's source net,
    which tells a bootstrapped gate), every drain on it, and the MIM on it."""
    out = {}
    for node in LOAD_NODES:
        gates, drains, mims = [], [], []
        for dev in devices(design, circuit):
            entry = {"device": dev.name, "kind": dev.kind, "w_um": dev.w_um, "l_um": dev.l_um, "count": dev.count}
            if dev.kind == "mim":
                if dev.d == node:
                    mims.append(entry)
                continue
            if dev.g == node:
                gates.append({**entry, "source": dev.s, "drain": dev.d})
            if dev.d == node:
                drains.append({**entry, "gate": dev.g, "source": dev.s})
            if dev.s == node:
                drains.append({**entry, "gate": dev.g, "drain": dev.d, "terminal": "source"})
        out[node] = {"gates": gates, "drains": drains, "mim": mims}
    return out


def supply_units(design: LoglpfDesign) -> list[tuple[str, int]]:
    """Every branch from vdd and its pmos units: the matched pmos devices, then the units the circuit adds."""
    out = [(name, design.counts[name]) for name, (pol, *_rest) in MATCHED.items() if pol == "p"]
    return out + [(name, 1) for name in ADDED_PMOS]


def supply_budget(design: LoglpfDesign, io_a: float) -> list[tuple[str, float]]:
    """The block's current from vdd, branch by branch, at a bias I_o (ibias, not counted: the bench feeds it
    from its own source): every pmos unit carries I_o / Pd's units, and every branch from vdd is a pmos."""
    unit_a = io_a / design.counts["Pd"]
    return [(name, units * unit_a) for name, units in supply_units(design)]


def budget_report(design: LoglpfDesign, bias_na: dict[str, float], temp_c: float = 85.0) -> str:
    """The supply budget line by line at the 1 kHz and the 3 kHz bias at temp_c (PTAT from 27 C)."""
    scale = (T0_K + temp_c) / (T0_K + 27.0)
    out = []
    for key in ("1k", "3k"):
        io_a = bias_na[key] * 1e-9 * scale
        lines = supply_budget(design, io_a)
        out.append(f"supply budget at the {key} bias, {temp_c:g} C (I_o = {io_a * 1e9:.4g} nA, PTAT from "
                   f"{bias_na[key]:.4g} nA at 27 C):")
        loops = [(n, a) for n, a in lines if n not in ADDED_PMOS]
        for name, amps in loops:
            out.append(f"  {name:6s} {amps * 1e9:9.3f} nA")
        out.append(f"  loops and bias: {sum(a for _, a in loops) * 1e6:.4f} uA "
                   f"({sum(a for _, a in loops) / io_a:.4g} I_o)")
        for name in ADDED_PMOS:
            amps = dict(lines)[name]
            out.append(f"  {name:6s} {amps * 1e9:9.3f} nA   {ADDED_PMOS[name]}")
        total = sum(a for _, a in lines)
        out.append(f"  idd_{key}_ua = {total * 1e6:.4f}   ({total / io_a:.4g} I_o)")
    return "\n".join(out)


def read_bias(kit: str, root: Path = Path(".")) -> dict[str, float]:
    """The predicted ibias at 27 C (nA) from predict/loglpf_<kit>.toml."""
    path = Path(root) / "predict" / f"loglpf_{kit}.toml"
    data = _read_toml(path, "prediction file")
    try:
        bias = data["bias"]
        return {key: _positive(bias[f"ibias_{key}_na"], f"[bias] ibias_{key}_na", str(path))
                for key in ("300", "1k", "3k")}
    except (KeyError, TypeError) as err:
        raise ConloopError(f"{path}: garbled [bias]: {err}") from None


def write_netlist(design_path: str | Path, kit_name: str, out: str | Path,
                  circuit_path: str | Path = Path("filters/loglpf_circuit.toml")) -> Path:
    """Netlist the filter for a kit into `out` and its loads beside it; on any error nothing is written."""
    kit = get_kit(kit_name)
    design = load_design(design_path, kit.name)
    circuit = load_circuit(circuit_path, kit.name)
    text = netlist_text(design, circuit, kit, f"{design_path} and {circuit_path}")
    load_text = dumps(loads(design, circuit), header=[
        f"loglpf on {kit.name}: each node's load (gates, drains, MIM), generated by conloop.generate from",
        f"  {design_path} and {circuit_path}; do not edit. The prediction reads it (design review R14)."])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    loads_out = out.with_name(out.stem + "_loads.toml")
    budget_out = out.with_name(out.stem + "_budget.spice")
    units = sum(n for _, n in supply_units(design))
    budget_text = (f"* loglpf on {kit.name}: the supply budget over I_o for the benches, generated by conloop.generate from\n"
                   f"* {design_path}; do not edit. {units} pmos units of I_o / {design.counts['Pd']} each "
                   f"(python -m conloop.loglpf budget {kit.name})\n"
                   f".param idd_over_io = {units / design.counts['Pd']!r}\n")
    for path, body in ((out, text), (loads_out, load_text), (budget_out, budget_text)):
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(body)
    for path in (out, loads_out, budget_out):
        path.with_suffix(path.suffix + ".tmp").replace(path)
    return out


def main(argv: list[str] | None = None) -> int:
    """python -m conloop.loglpf budget KIT: the supply budget at the predicted bias."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2 or args[0] != "budget":
        print("usage: python -m conloop.loglpf budget KIT", file=sys.stderr)
        return 2
    try:
        design = load_design("designs/loglpf.toml", args[1])
        print(budget_report(design, read_bias(args[1])))
    except ConloopError as err:
        print(f"conloop: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
