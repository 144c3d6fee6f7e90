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

The rail V_L is a flipped voltage follower; its shunt takes the state devices' currents to vss. On SKY130
(the cascode style) its sense device, a low-threshold nfet, has the gate of a dense core diode on vss, so
V_L = V_GS(diode) - V_GS(sense): a threshold step and U_T ln of a density ratio, which rise with temperature
where the input diode's cascode needs V_L most (doc/loglpf.md, "The input diode's headroom"); on SG13G2
each rail stands one V_GS of its sense's twin over a reference diode. ibias, sunk into the block, flows down
a diode on the ibias node (the bias cascodes' gate) and Nd.

Drains (design review R2, R15): the nmos loop devices' drains sit at V_L + dV under common-gate cascodes
(gate vcn, made by a cascode-unit diode over a long device standing on the rail), the input diode is a
low-voltage-cascode diode; the bias mirror's outputs (Np, Nq, N2o) sit at Nd's drain under cascodes on the
ibias node; every pmos unit is the lower half of a self-cascode, so every pmos V_SD is U_T ln(1 + S_top /
S_unit), a few U_T, at every current (no fixed bias: no capacity limit, no start-up latch).

Hdl21 7.0.0 pitfalls (architecture, section 3, and primitives.py, which holds each kit's devices): each
kit's own primitive with its own parameter class; and (e), found here: sky130_hdl21's MIM writes its
multiplier as `mf`, which the kit's subcircuit does not have, so ngspice takes one unit and says nothing.
The SKY130 MIM is therefore conloop's own external module with `m` and `mult` (mismatch follows `mult`, as
for the fets).
"""

from __future__ import annotations

import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError, primitives
from .files import read_toml, write_all
from .kits import KITS, Kit, get_kit
from .tomlout import dumps

PORTS = ("vdd", "vss", "ibias", "iin", "iout")
T0_K = 273.15
# the hand-written circuit file, the generator's input beside the design
CIRCUIT_PATH = Path("filters/loglpf_circuit.toml")

# The matched devices, as conloop synth names them (designs/loglpf.toml), with their terminals in each kit's
# circuit style (the circuit file's `diodes`): name -> (polarity, drain net, gate net, source net). The drain
# is the net the device's own drain sits on (under its cascode or self-cascode top where it has one).
#   cascode (SKY130): the nmos loop devices' drains under common-gate cascodes on vcn, the input diode a
#     low-voltage-cascode diode, the bias mirror on vss with cascodes on the ibias node, every pmos unit the
#     lower half of a self-cascode;
#   lifted (SG13G2): the nmos units' V_GS is about 0 at these densities (architecture, section 4.1,
#     "Headroom"), so every nmos diode's gate is driven by a follower from its drain (design review R12),
#     the bias mirror stands on a second rail V_M under the state rail V_L so that N2o can sink from Y, and
#     I_b2 reaches X through a pmos mirror and a dense nmos pair on vss (design review R11). Plain pmos.
MATCHED_BY_STYLE = {
    "cascode": {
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
    },
    "lifted": {
        "Min": ("n", "iin", "iin_l", "vl"),
        "Mout": ("n", "pod_g", "y", "vl"),
        "MA": ("n", "pad_g", "x", "sa"),
        "MoA": ("n", "da", "y", "sa"),
        "Mb1": ("n", "pb1d_g", "iin_l", "sb"),
        "MoB": ("n", "db", "x", "sb"),
        "Mb2": ("n", "pb2d_g", "y", "sc"),
        "MoC": ("n", "dc", "x", "sc"),
        "Nd": ("n", "ibias", "nb", "vm"),
        "N2o": ("n", "y", "nb", "vm"),
        "Nq": ("n", "nq_d", "nb", "vm"),
        "Np": ("n", "np_d", "nb", "vm"),
        "Pd": ("p", "pd_g", "pd_g", "vdd"),
        "PoA": ("p", "da", "pd_g", "vdd"),
        "PoB": ("p", "db", "pd_g", "vdd"),
        "PoC": ("p", "dc", "pd_g", "vdd"),
        "Pq": ("p", "iin", "pd_g", "vdd"),
        "PAd": ("p", "pad_g", "pad_g", "vdd"),
        "PAc": ("p", "y", "pad_g", "vdd"),
        "Pb1d": ("p", "pb1d_g", "pb1d_g", "vdd"),
        "Pb1c": ("p", "x", "pb1d_g", "vdd"),
        "Pod": ("p", "pod_g", "pod_g", "vdd"),
        "Pout": ("p", "iout", "pod_g", "vdd"),
    },
}
MATCHED = MATCHED_BY_STYLE["cascode"]
STYLES = tuple(MATCHED_BY_STYLE)
# cascode style: the nmos loop devices' cascodes (gate vcn) -> the net each cascode's drain goes to
LOOP_CASCODES = {"Min": "iin", "Mout": "pod_g", "MA": "pad_g", "Mb1": "pb1d_g", "Mb2": "x"}
# cascode style: the bias mirror's cascodes (gate on the ibias node) -> the cascode's drain net
BIAS_CASCODES = {"Np": "pd_g", "Nq": "iout", "N2o": "y"}
# cascode style: each pmos unit's self-cascode top -> the top's drain net (a diode's is its own gate)
PMOS_TOPS = {"Pd": "pd_g", "PoA": "da", "PoB": "db", "PoC": "dc", "Pq": "iin", "PAd": "pad_g", "PAc": "y",
             "Pb1d": "pb1d_g", "Pb1c": "x", "Pod": "pod_g", "Pout": "iout",
             "Pr": "dl", "Pn": "vcn", "Pv": "vr"}
# the pmos units the circuit adds, fed from the pmos bias like the loops' sources: Pr with the circuit file's
# rail_feed_units, Pn and Pv with one
ADDED_PMOS = {"Pr": "the rail's sense device", "Pn": "the cascode bias vcn", "Pv": "the rail's reference diode"}
SERVOS = {"A": ("sa", "da"), "B": ("sb", "db"), "C": ("sc", "dc")}
# the nodes whose loads the prediction reads (issue 14, design review R14): capacitor nodes, the input
# node and each mirror's diode node
LOAD_NODES = ("x", "y", "iin", "pd_g", "pad_g", "pb1d_g", "pod_g")
# the devices of offset sensitivity +1 and -1 (doc/synthesis.md), whose drains the op bench lists (R15)
OFFSET_PLUS = ("Mout", "Mb1", "MoC", "Np", "PoB", "Pb1c", "Pout", "Pq")
OFFSET_MINUS = ("Min", "MoB", "Mb2", "Nq", "PoC", "Pb1d", "Pod", "Pd")


# the device flavours a circuit file may ask; which kit has which: _transistor
FLAVORS = ("lv", "hv", "lvt")


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    flavor: str = "lv"     # the kit's core device (lv), its thick-oxide one (hv: SG13G2's followers) or its
                           # low-threshold core device (lvt: SKY130's rail sense)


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


# the circuit file's keys in each style: device sizes, then numbers
STYLE_SIZES = {
    "cascode": ("ncas", "nlong", "nref", "nvref", "nrs", "ncb", "nshunt", "nsink", "ptop", "nzero"),
    "lifted": ("nrs", "nshunt", "nsink", "vref_l", "vref_m", "nfollow", "ndense", "ncb"),
}
STYLE_NUMBERS = {
    "cascode": {"ccomp_side_um": float, "nref_units": int, "ncb_units_per_io": int, "rail_feed_units": int,
                "zero_feed_frac": float, "czero_side_um": float, "nvref_series": int, "t_start_ms_na": float},
    "lifted": {"ccomp_side_um": float, "ksink_units": int, "ndense_units": int, "ncb_units_per_io": int,
               "t_start_ms_na": float},
}


@dataclass(frozen=True)
class Circuit:
    """One kit's section of filters/loglpf_circuit.toml: its style and the devices outside the matched
    set (sizes by role, and the numbers the style needs), read as attributes: circuit.ncas, circuit.nref_units."""

    kit: str
    diodes: str
    sizes: dict
    numbers: dict

    def __getattr__(self, key):
        for table in ("sizes", "numbers"):
            values = object.__getattribute__(self, table)
            if key in values:
                return values[key]
        raise AttributeError(key)


def _positive(value, what: str, src: str, whole: bool = False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ConloopError(f"{src}: {what} must be a positive number, got {value!r}")
    if whole and int(value) != value:
        raise ConloopError(f"{src}: {what} must be a whole number, got {value!r}")
    return int(value) if whole else float(value)


def _size(table, what: str, src: str) -> Size:
    if not isinstance(table, dict) or not {"w_um", "l_um"} <= set(table) <= {"w_um", "l_um", "flavor"}:
        raise ConloopError(f"{src}: {what} must be {{ w_um = ..., l_um = ... [, flavor = \"hv\"] }}, got {table!r}")
    flavor = table.get("flavor", "lv")
    if flavor not in FLAVORS:
        raise ConloopError(f"{src}: {what}.flavor must be one of {', '.join(FLAVORS)}, got {flavor!r}")
    return Size(_positive(table["w_um"], f"{what}.w_um", src), _positive(table["l_um"], f"{what}.l_um", src), flavor)


def load_design(path: str | Path, kit: str) -> LoglpfDesign:
    """Read one kit's loglpf design; an unknown kit (named with the kits there are), a missing device, a count
    that is not a whole positive number or any other garbled entry is a ConloopError that names it."""
    src = str(path)
    get_kit(kit)
    data = read_toml(Path(path), "design file")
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


def circuit_keys(style: str) -> tuple[str, ...]:
    """Every key a circuit file's section of this style must hold: the style, its sizes, its numbers and
    the nodeset (a size's `flavor` is the one optional word, inside a size)."""
    return ("diodes", *STYLE_SIZES[style], *STYLE_NUMBERS[style], "nodeset")


def load_circuit(path: str | Path, kit: str) -> Circuit:
    """Read one kit's section of the circuit file: its style (`diodes`) and that style's sizes, numbers and
    nodeset. The whole file is checked first, so that a cut or mistyped file is refused whichever kit is
    asked: every kit conloop knows (conloop.kits.KITS) has its section and no other section is there, and
    each section holds every key of its style (circuit_keys) and no other; every missing or unknown section
    and key is named in one message. Then every section's values are read (a size positive, a count whole,
    the nodeset net = volts), the asked kit's first, and the asked kit's section is returned."""
    src = str(path)
    get_kit(kit)                                     # an unknown kit is named with the kits there are
    data = read_toml(Path(path), "circuit file")
    faults = [f"no [{name}] section" for name in KITS if name not in data]
    unknown = sorted(set(data) - set(KITS))
    if unknown:
        faults.append(f"unknown {'entry' if len(unknown) == 1 else 'entries'} {', '.join(unknown)} (a section "
                      f"a kit: {', '.join(KITS)})")
    for name in (k for k in KITS if k in data):
        sec = data[name]
        if not isinstance(sec, dict):
            faults.append(f"[{name}] must be a table")
            continue
        if "diodes" not in sec:
            faults.append(f"[{name}] lacks diodes (the circuit style: {', '.join(STYLES)})")
            continue
        if sec["diodes"] not in STYLES:
            faults.append(f"[{name}] diodes = {sec['diodes']!r}: the generator builds {', '.join(STYLES)}")
            continue
        keys = circuit_keys(sec["diodes"])
        missing = [key for key in keys if key not in sec]
        extra = sorted(set(sec) - set(keys))
        if missing:
            faults.append(f"[{name}] ({sec['diodes']}) lacks {', '.join(missing)}")
        if extra:
            faults.append(f"[{name}] ({sec['diodes']}) has the unknown {'key' if len(extra) == 1 else 'keys'} "
                          f"{', '.join(extra)}")
    if faults:
        raise ConloopError(f"{src}: " + "; ".join(faults) + " (every key is required but a size's flavor; the "
                           "keys of each style are listed in the file's head comment)")
    circuits = {name: _circuit_section(data[name], name, src) for name in (kit, *(k for k in KITS if k != kit))}
    return circuits[kit]


def _circuit_section(sec: dict, kit: str, src: str) -> Circuit:
    """One checked section's values (load_circuit checked its keys)."""
    style = sec["diodes"]
    sizes = {key: _size(sec[key], f"{kit}.{key}", src) for key in STYLE_SIZES[style]}
    numbers = {key: _positive(sec[key], f"{kit}.{key}", src, whole=kind is int)
               for key, kind in STYLE_NUMBERS[style].items()}
    nodeset = sec["nodeset"]
    if not isinstance(nodeset, dict) or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                and math.isfinite(v) for v in nodeset.values()):
        raise ConloopError(f"{src}: [{kit}] nodeset must be a table of net = volts, got {nodeset!r}")
    numbers["nodeset"] = {net: float(v) for net, v in nodeset.items()}
    return Circuit(kit, style, sizes, numbers)


# --- the devices, as data: the netlist, the loads, the budget and the bench's probes are read off it ----

@dataclass(frozen=True)
class Dev:
    """One instance of the block: a transistor (d, g, s, b) or a MIM (d = top plate, s = bottom plate).
    supply_io: its dc current from vdd over I_o (the budget); check: 'matched' (its V_DS is held to 4 U_T by
    the op bench and listed), 'held' (a cascode, a self-cascode top, a follower or a mirror the circuit adds:
    its V_DS is held to 4 U_T), or '' (sinks and shunts, which may run in triode by design).
    loop: the local feedback loop whose gate this device is (a servo's sink, a rail's shunt): the loop-gain
    bench breaks that loop at this device's gate."""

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
    flavor: str = "lv"
    supply_io: float = 0.0
    check: str = ""
    loop: str = ""


def matched_table(circuit: Circuit) -> dict:
    """The matched devices' terminals in this circuit's style."""
    return MATCHED_BY_STYLE[circuit.diodes]


def devices(design: LoglpfDesign, circuit: Circuit) -> list[Dev]:
    """Every instance of the block, in netlist order, in the circuit's style."""
    out = _devices_cascode(design, circuit) if circuit.diodes == "cascode" else _devices_lifted(design, circuit)
    names = [dev.name.lower() for dev in out]
    if len(set(names)) != len(names):
        raise ConloopError(f"{design.kit}: two instances share a name (ngspice reads names without case)")
    return out


class _Builder:
    """Collects devices; a pmos unit from vdd draws I_o / (Pd's units) a unit."""

    def __init__(self, design: LoglpfDesign):
        self.design = design
        self.out: list[Dev] = []
        self.unit_p_io = 1 / design.counts["Pd"]          # a pmos unit's current over I_o
        self.unit_n_io = 1 / design.counts["Nd"]          # an nmos unit's current over I_o

    def add(self, name, kind, size, count, d, g, s, role, supply_io=0.0, check="", loop=""):
        b = "vdd" if kind == "pmos" else "vss"
        self.out.append(Dev(name, kind, size.w_um, size.l_um, int(count), d, g, s, b, role, size.flavor,
                            supply_io, check, loop))

    def mim(self, name, side, count, top, role, bottom="vss"):
        self.out.append(Dev(name, "mim", side, side, int(count), top, "", bottom, "", role))

    def matched(self, table: dict):
        c, un, up = self.design.counts, self.design.unit_n, self.design.unit_p
        for name, (pol, d, g, s) in table.items():
            if pol == "n":
                self.add(name, "nmos", un, c[name], d, g, s, "matched", check="matched")
            else:
                self.add(name, "pmos", up, c[name], d, g, s, "matched", c[name] * self.unit_p_io, "matched")

    def servos_and_caps(self, circuit: Circuit):
        for loop, (src_net, node) in SERVOS.items():
            self.add(f"Ns{loop}", "nmos", circuit.nsink, 1, src_net, node, "vss", f"servo {loop}: sink",
                     loop=f"servo_{loop.lower()}")
        for loop, (_, node) in SERVOS.items():
            self.mim(f"Cs{loop}", circuit.ccomp_side_um, 1, node, f"servo {loop}: compensation")
        self.mim("C1", self.design.mim_side_um, self.design.c1_units, "y", "C1 on Y")
        self.mim("C2", self.design.mim_side_um, self.design.c2_units, "x", "C2 on X")


def _devices_cascode(design: LoglpfDesign, circuit: Circuit) -> list[Dev]:
    """SKY130: cascoded nmos drains, pmos self-cascodes, the bias mirror on vss (module docstring)."""
    bld = _Builder(design)
    c = design.counts
    bld.matched(MATCHED_BY_STYLE["cascode"])
    # the pmos units the circuit adds, on the pmos bias
    for name in ADDED_PMOS:
        units = circuit.rail_feed_units if name == "Pr" else 1
        bld.add(name, "pmos", design.unit_p, units, f"{name.lower()}_x", "pd_g", "vdd", ADDED_PMOS[name],
                units * bld.unit_p_io)
    # pmos self-cascode tops, one per unit, with their lower device's gate; the rail's feed Pr has one top
    # whatever its units: that top's drain is the rail's high-impedance node dl, whose capacitance the rail's
    # loop gain at ten times the cutoff pays for (a top a unit cost 6 degrees of the rail's phase margin at
    # tt, doc/loglpf.md, "The rail's loop"); its lower devices then sit at U_T ln(1 + S_top / (2 S_unit))
    bottoms = {dev.name: dev for dev in bld.out if dev.kind == "pmos"}
    for name, drain in PMOS_TOPS.items():
        low = bottoms[name]
        bld.add(f"{name}_t", "pmos", circuit.ptop, 1 if name == "Pr" else low.count, drain, low.g, low.d,
                "self-cascode top", check="held")
    # nmos loop cascodes on vcn, one unit per loop-device unit
    for name, drain in LOOP_CASCODES.items():
        bld.add(f"{name}_c", "nmos", circuit.ncas, c[name], drain, "vcn", MATCHED[name][1], "cascode (vcn)",
                check="held")
    # the bias mirror's cascodes on the ibias node: ncb units, ncb_units_per_io of them for each I_o the
    # device carries, denser than the reference device and sparser than the rail's sense device, so that
    # their sources (the bias mirror's drains) sit a little above V_L
    per_unit = c["Nd"]                                   # Nd carries I_o in this many units
    for name, drain in BIAS_CASCODES.items():
        units = c[name] * circuit.ncb_units_per_io / per_unit
        if units != int(units):
            raise ConloopError(f"{design.kit}: {name} has {c[name]} units against Nd's {per_unit}: its cascode "
                               f"would be {units:g} units")
        bld.add(f"{name}_c", "nmos", circuit.ncb, units, drain, "ibias", MATCHED[name][1], "cascode (ibias node)",
                check="held")
    # the bias cascodes' gate: ibias flows down a diode on the ibias node into Nd
    bld.add("Nrl", "nmos", circuit.nref, circuit.nref_units, "ibias", "ibias", "nb",
            "the bias cascodes' gate: ibias over Nd")
    # the rail: its reference, a dense core diode on vss fed by Pv; the sense device, a sparse low-threshold
    # device whose gate is that diode's, so V_L = V_GS(Nvr) - V_GS(Nrs) (body effect in): the threshold step
    # and U_T ln of the density ratio, which rise with temperature, where V_GS(Nd) fell (doc/loglpf.md,
    # "The input diode's headroom"); and the shunt
    # the reference diode is nvref_series devices in series with one gate (a device longer than the kit's
    # longest bin): the top one diode-connected, the others under it
    series = circuit.nvref_series
    for k in range(1, series + 1):
        drain = "vr" if k == 1 else f"vr{k - 1}"
        source = "vss" if k == series else f"vr{k}"
        bld.add(f"Nvr{k}", "nmos", circuit.nvref, 1, drain, "vr", source,
                f"rail reference: dense diode on vss (fed by Pv), {k} of {series} in series")
    bld.add("Nrs", "nmos", circuit.nrs, 1, "dl", "vr", "vl", "rail sense (fed by Pr)")
    bld.add("Nrh", "nmos", circuit.nshunt, 1, "vl", "dl", "vss", "rail shunt", loop="rail")
    # the rail's zero: a MIM from the shunt's gate dl to the node rz, which a small diode holds at 1 / g_m of
    # the feed current, zero_feed_frac of a pmos unit's width at its length (so a current in proportion to
    # I_o at every corner): the lead's resistor n U_T / I tracks the bias as the rail's crossover does
    feed = Size(design.unit_p.w_um * circuit.zero_feed_frac, design.unit_p.l_um)
    bld.add("Prz", "pmos", feed, 1, "rz", "pd_g", "vdd", "rail zero: the diode's feed",
            circuit.zero_feed_frac * bld.unit_p_io, "held")
    bld.add("Nrz", "nmos", circuit.nzero, 1, "rz", "rz", "vss", "rail zero: the diode, its 1 / g_m the zero's resistor")
    bld.mim("Crz", circuit.czero_side_um, 1, "dl", "rail zero: the capacitor (top plate on dl)", bottom="rz")
    # vcn: a cascode-unit diode over a long device standing on the rail, fed by Pn
    ncas_units = _cascode_units_for(design, c["Pd"])
    bld.add("Ncd", "nmos", circuit.ncas, ncas_units, "vcn", "vcn", "rb", "cascode bias: cascode-unit diode")
    bld.add("Ncl", "nmos", circuit.nlong, ncas_units, "rb", "vcn", "vl", "cascode bias: long device, V_DS = dV")
    bld.servos_and_caps(circuit)
    return bld.out


def _devices_lifted(design: LoglpfDesign, circuit: Circuit) -> list[Dev]:
    """SG13G2: lifted nmos diodes, the bias mirror on a second rail, I_b2 through a mirror (module docstring).

    The rails: each a flipped voltage follower whose sense device's gate stands one V_GS (of a device of its
    own kind and current) over a reference diode, so the rail sits at that diode's V_GS: V_L over a
    thick-oxide diode (vref_l), V_M over a dense core diode (vref_m). Each fed one pmos unit, as is its
    reference. The lifted diodes: Nd (ibias into its drain, its gate nb driven by a thick-oxide follower
    from the ibias node, whose current ksink_units copies of the V_M reference diode take) and Min (the
    input into its drain, its gate iin_l driven the same way from iin). I_b2: Mb2 into a pmos diode Pb2d (Pb1d's units),
    Pb2c copies it into a dense nmos diode Nb2d on vss, and Nb2c, its twin, sinks it from X."""
    bld = _Builder(design)
    c = design.counts
    up = design.unit_p
    bld.matched(MATCHED_BY_STYLE["lifted"])
    k = circuit.ksink_units
    # the lifted nmos diodes: followers (drain vdd, so their current is the supply's) and their sinks
    # each follower's sink copies the V_M reference (one pmos unit through vref_m) ksink_units times: a
    # fixed current, so the follower must conduct it and its source sits one V_GS under its gate
    bld.add("Fd", "nmos", circuit.nfollow, 1, "vdd", "ibias", "nb", "Nd's lift: follower ibias -> nb",
            k * bld.unit_p_io, "held")
    bld.add("Kd", "nmos", circuit.vref_m, k, "nb", "vrefm", "vss", "Nd's lift: the follower's sink")
    bld.add("Fin", "nmos", circuit.nfollow, 1, "vdd", "iin", "iin_l", "Min's lift: follower iin -> iin_l",
            k * bld.unit_p_io, "held")
    bld.add("Kin", "nmos", circuit.vref_m, k, "iin_l", "vrefm", "vss", "Min's lift: the follower's sink")
    # Np's and Nq's cascodes on the ibias node (Nd's drain): wide core devices whose V_GS is about 0, so
    # the bias mirror's drains sit near Nd's (N2o's drain is Y itself: it must sink from there)
    for name, drain in (("Np", "pd_g"), ("Nq", "iout")):
        units = c[name] * circuit.ncb_units_per_io / c["Nd"]
        if units != int(units):
            raise ConloopError(f"{design.kit}: {name}'s cascode would be {units:g} units")
        bld.add(f"{name}_c", "nmos", circuit.ncb, units, drain, "ibias", MATCHED_BY_STYLE["lifted"][name][1],
                "cascode (ibias node)", check="held")
    # I_b2's path into X (design review R11)
    bld.add("Pb2d", "pmos", up, c["Pb1d"], "pb2d_g", "pb2d_g", "vdd", "I_b2's mirror: diode on Mb2's drain",
            c["Pb1d"] * bld.unit_p_io, "held")
    bld.add("Pb2c", "pmos", up, c["Pb1d"], "nb2_d", "pb2d_g", "vdd", "I_b2's mirror: copy into Nb2d",
            c["Pb1d"] * bld.unit_p_io, "held")
    bld.add("Nb2d", "nmos", circuit.ndense, circuit.ndense_units, "nb2_d", "nb2_d", "vss",
            "I_b2 into X: dense diode on vss", check="held")
    bld.add("Nb2c", "nmos", circuit.ndense, circuit.ndense_units, "x", "nb2_d", "vss",
            "I_b2 out of X: dense copy on vss", check="held")
    # the rails and their references, each fed one pmos unit
    for rail, ref_size, tag in (("vl", circuit.vref_l, ""), ("vm", circuit.vref_m, "m")):
        bld.add(f"Pv{tag}", "pmos", up, 1, f"rg{tag}", "pd_g", "vdd", f"rail {rail}: reference feed",
                bld.unit_p_io, "held")
        bld.add(f"Nrl{tag}", "nmos", circuit.nrs, 1, f"rg{tag}", f"rg{tag}", f"vref{tag}",
                f"rail {rail}: sense twin over the reference")
        bld.add(f"Nvr{tag}", "nmos", ref_size, 1, f"vref{tag}", f"vref{tag}", "vss", f"rail {rail}: reference diode")
        bld.add(f"Pr{tag}", "pmos", up, 1, f"dl{tag}", "pd_g", "vdd", f"rail {rail}: sense feed", bld.unit_p_io,
                "held")
        bld.add(f"Nrs{tag}", "nmos", circuit.nrs, 1, f"dl{tag}", f"rg{tag}", rail, f"rail {rail}: sense")
        bld.add(f"Nrh{tag}", "nmos", circuit.nshunt, 1, rail, f"dl{tag}", "vss", f"rail {rail}: shunt",
                loop=f"rail{'_' + tag if tag else ''}")
    bld.servos_and_caps(circuit)
    return bld.out


def _cascode_units_for(design: LoglpfDesign, pd_units: int) -> int:
    """The cascode-unit count that one pmos unit's current (I_o / Pd's units) runs at the loop cascodes'
    density (a loop cascode unit carries what a loop nmos unit carries, I_o / Nd's units)."""
    units = design.counts["Nd"] / pd_units
    if units != int(units) or units < 1:
        raise ConloopError(f"{design.kit}: one pmos unit (I_o / {pd_units}) is {units:g} nmos units of current: "
                           f"the cascode bias needs a whole number")
    return int(units)


# --- Hdl21 ----------------------------------------------------------------------------------------------

def _transistor(kit: Kit, dev: Dev):
    """The kit's own primitive for one transistor instance (primitives.transistor: pitfalls a to c): the
    core device, SKY130's low-threshold core device (nfet_01v8_lvt, pfet_01v8_lvt) for an lvt-flavoured one,
    or SG13G2's thick-oxide device for an hv-flavoured one; a flavour the kit lacks is refused by name."""
    if dev.flavor == "lvt" and kit.name != "sky130":
        raise ConloopError(f"{kit.name}: {dev.name} asks a low-threshold device, which only the SKY130 map has")
    if dev.flavor == "hv" and kit.name != "sg13g2":
        raise ConloopError(f"{kit.name}: {dev.name} asks a thick-oxide device, which only the SG13G2 map has")
    return primitives.transistor(kit, dev.kind, dev.w_um, dev.l_um, dev.count, dev.flavor)


def loglpf_module(design: LoglpfDesign, circuit: Circuit, kit: Kit):
    """A freshly built Hdl21 module of the filter for one kit (pitfall d: never reused)."""
    import hdl21 as h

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
            inst, (top, bottom) = primitives.mim(kit, dev.w_um, dev.count, cache)
            m.add(inst(**{top: net(dev.d), bottom: net(dev.s)}), name=dev.name)
        else:
            m.add(_transistor(kit, dev)(d=net(dev.d), g=net(dev.g), s=net(dev.s), b=net(dev.b)), name=dev.name)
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
        f"MIM C1 {design.c1_units}, C2 {design.c2_units} units of {design.mim_side_um:g} um; {circuit.diodes} style",
    ]
    return "\n".join(head + body) + "\n"


# --- what the prediction reads, the supply budget, the benches' probes ----------------------------------

def loads(design: LoglpfDesign, circuit: Circuit) -> dict:
    """Each listed node's load, read off the device list: every gate on it (with the device's source net,
    which tells a bootstrapped gate), every drain or source on it, and the MIM on it."""
    out = {}
    devs = devices(design, circuit)
    for node in LOAD_NODES:
        gates, drains, mims = [], [], []
        for dev in devs:
            entry = {"device": dev.name, "kind": dev.kind, "flavor": dev.flavor, "w_um": dev.w_um,
                     "l_um": dev.l_um, "count": dev.count}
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


def local_loops(design: LoglpfDesign, circuit: Circuit) -> dict:
    """The block's local feedback loops (each servo and each rail), read off the device list: for each, the
    device whose gate closes it (a servo's sink, a rail's shunt) with its drain, gate and source nets, by
    which the loop-gain bench finds it in a netlist (instance names do not survive extraction) and breaks it
    at that gate (architecture, section 4.1, "Local loops are judged")."""
    out = []
    for dev in devices(design, circuit):
        if dev.loop:
            out.append({"name": dev.loop, "device": dev.name, "drain": dev.d, "gate": dev.g, "source": dev.s,
                        "about": dev.role})
    names = [entry["name"] for entry in out]
    if len(set(names)) != len(names) or not out:
        raise ConloopError(f"{design.kit}: the local loops {names} must be named once each")
    return {"kit": design.kit, "cell": "loglpf", "loop": out}


def supply_units(design: LoglpfDesign, circuit: Circuit) -> list[tuple[str, float]]:
    """Every branch from vdd and its current over I_o at dc, read off the device list."""
    return [(dev.name, dev.supply_io) for dev in devices(design, circuit) if dev.supply_io]


def supply_budget(design: LoglpfDesign, circuit: Circuit, io_a: float) -> list[tuple[str, float]]:
    """The block's current from vdd, branch by branch, at a bias I_o (ibias, not counted: the bench feeds it
    from its own source): each pmos unit carries I_o / Pd's units, each follower its sink's share of I_o."""
    return [(name, share * io_a) for name, share in supply_units(design, circuit)]


def budget_report(design: LoglpfDesign, circuit: Circuit, bias_na: dict[str, float], temp_c: float = 85.0) -> str:
    """The supply budget line by line at the 1 kHz and the 3 kHz bias at temp_c (PTAT from 27 C)."""
    scale = (T0_K + temp_c) / (T0_K + 27.0)
    roles = {dev.name: dev.role for dev in devices(design, circuit)}
    out = []
    for key in ("1k", "3k"):
        io_a = bias_na[key] * 1e-9 * scale
        lines = supply_budget(design, circuit, io_a)
        out.append(f"supply budget at the {key} bias, {temp_c:g} C (I_o = {io_a * 1e9:.4g} nA, PTAT from "
                   f"{bias_na[key]:.4g} nA at 27 C):")
        loops = [(n, a) for n, a in lines if roles[n] == "matched"]
        for name, amps in loops:
            out.append(f"  {name:6s} {amps * 1e9:9.3f} nA")
        out.append(f"  loops and bias: {sum(a for _, a in loops) * 1e6:.4f} uA "
                   f"({sum(a for _, a in loops) / io_a:.4g} I_o)")
        for name, amps in lines:
            if roles[name] != "matched":
                out.append(f"  {name:6s} {amps * 1e9:9.3f} nA   {roles[name]}")
        total = sum(a for _, a in lines)
        out.append(f"  idd_{key}_ua = {total * 1e6:.4f}   ({total / io_a:.4g} I_o)")
    return "\n".join(out)


def _v(net: str) -> str:
    """A net as the bench sees it: ports by name, inner nets through the bench's instance Xdut."""
    return f"v({net})" if net in PORTS else f"v(xdut.{net})"


def _nested(fn: str, terms: list[str]) -> str:
    """min or max of many terms, as the nested two-argument calls ngspice's B-sources take."""
    if not terms:
        raise ConloopError(f"no terms for {fn}()")
    expr = terms[0]
    for term in terms[1:]:
        expr = f"{fn}({expr}, {term})"
    return expr


def bench_text(design: LoglpfDesign, circuit: Circuit, kit: Kit, source: str) -> str:
    """The benches' per-kit include: the supply budget over I_o and, as B-sources on bench nodes named
    p_*, the op bench's probes of this netlist (the op bench reads them, so one deck serves both kits'
    netlists): each matched device's V_DS (p_vds_<name>; pmos source - drain), the least V_DS over the
    devices the circuit adds and must hold (cascodes, tops, followers, mirrors: p_held_min), the least and
    greatest inner node (p_node_min, p_node_max), and the least servo margin (p_servo_min: each servo's node
    between its pair's source and vdd, the rails' alike)."""
    devs = devices(design, circuit)
    idd = sum(dev.supply_io for dev in devs)

    def vds(dev):
        return (f"{_v(dev.d)} - {_v(dev.s)}" if dev.kind == "nmos" else f"{_v(dev.s)} - {_v(dev.d)}")
    lines = [f"* loglpf on {kit.name}: the benches' include, generated by conloop.generate from {source}; do not edit.",
             f"* The supply budget over I_o (python -m conloop.loglpf budget {kit.name}) and the op bench's probes.",
             f".param idd_over_io = {idd!r}",
             "* the benches' transient lengths and their op fallback: t_start_ms_na / ibias_na ms (the circuit file)",
             f".param t_start_ms_na = {circuit.t_start_ms_na!r}"]
    for dev in devs:
        if dev.check == "matched":
            lines.append(f"Bp_vds_{dev.name.lower()} p_vds_{dev.name.lower()} 0 v = {vds(dev)}")
    held = [f"({vds(dev)})" for dev in devs if dev.check == "held"]
    lines.append(f"Bp_held_min p_held_min 0 v = {_nested('min', held)}")
    inner = sorted({n for dev in devs if dev.kind != "mim" for n in (dev.d, dev.g, dev.s)}
                   - {"vdd", "vss", "iout"})
    lines.append(f"Bp_node_min p_node_min 0 v = {_nested('min', [_v(n) for n in inner])}")
    lines.append(f"Bp_node_max p_node_max 0 v = {_nested('max', [_v(n) for n in inner])}")
    # each servo's node between its pair's source and vdd; a rail's shunt's gate (the rail's servo node)
    # between the rail (the shunt's drain) and vdd
    terms = []
    for src, node in SERVOS.values():
        terms.append(f"min({_v(node)} - {_v(src)}, v(vdd) - {_v(node)})")
    for dev in devs:
        if "shunt" in dev.role:
            terms.append(f"min({_v(dev.g)} - {_v(dev.d)}, v(vdd) - {_v(dev.g)})")
    lines.append(f"Bp_servo_min p_servo_min 0 v = {_nested('min', terms)}")
    nets = {n for dev in devs for n in (dev.d, dev.g, dev.s)}
    unknown = sorted(set(circuit.nodeset) - nets)
    if unknown:
        raise ConloopError(f"{kit.name}: the circuit file's nodeset names nets the netlist lacks: {unknown}")
    if circuit.nodeset:
        lines.append("* Newton's start (the circuit file's nodeset): the op bench's check refuses a false point")
        lines.append(".nodeset " + " ".join(f"{_v(net)}={volts!r}" for net, volts in sorted(circuit.nodeset.items())))
    return "\n".join(lines) + "\n"


# the benches' bias: predict/loglpf_<kit>.toml's [bias], written again as .param lines in
# predict/loglpf_<kit>.spice for the benches (conloop synth writes both)
BIAS_PARAMS = ("ibias_300_na", "ibias_1k_na", "ibias_3k_na", "iq_over_io")


def read_bias(kit: str, root: Path = Path(".")) -> dict[str, float]:
    """The predicted ibias at 27 C (nA) from predict/loglpf_<kit>.toml, by bias point (300, 1k, 3k)."""
    values = read_prediction(kit, root, BIAS_PARAMS[:3])
    return {key: values[f"ibias_{key}_na"] for key in ("300", "1k", "3k")}


def read_prediction(kit: str, root: Path = Path("."), bias: tuple[str, ...] = BIAS_PARAMS,
                    predict: tuple[str, ...] = ()) -> dict[str, float]:
    """The named entries of predict/loglpf_<kit>.toml's [bias] and [predict], each a positive finite number,
    as one table; an unknown kit, a missing or garbled file, a missing entry or a value that is not positive
    and finite is one ConloopError that names it and says to remake the file."""
    get_kit(kit)
    path = Path(root) / "predict" / f"loglpf_{kit}.toml"
    remake = f"remake it with conloop synth filters/loglpf.toml --kit {kit}"
    try:
        data = read_toml(path, "prediction file")
    except ConloopError as err:
        raise ConloopError(f"{err}; {remake}") from None
    out = {}
    for table, names in (("bias", bias), ("predict", predict)):
        section = data.get(table) if names else {}
        if not isinstance(section, dict):
            raise ConloopError(f"{path}: no [{table}] table: {remake}")
        missing = [name for name in names if name not in section]
        if missing:
            raise ConloopError(f"{path}: [{table}] lacks {', '.join(missing)}: {remake}")
        for name in names:
            value = section[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ConloopError(f"{path}: [{table}] {name} = {value!r} is not a positive finite number: {remake}")
            out[name] = float(value)
    return out


def budget_of(design_path: str | Path, kit_name: str, circuit_path: str | Path = CIRCUIT_PATH,
              root: Path = Path(".")) -> str:
    """budget_report for a kit from the design, circuit and prediction files; an unknown kit is refused first,
    by name, with the kits there are."""
    get_kit(kit_name)
    return budget_report(load_design(design_path, kit_name), load_circuit(circuit_path, kit_name),
                         read_bias(kit_name, root))


def write_netlist(design_path: str | Path, kit_name: str, out: str | Path,
                  circuit_path: str | Path = CIRCUIT_PATH) -> Path:
    """Netlist the filter for a kit into `out`, with its loads, the benches' include and its local loops
    beside it; on any error nothing is written."""
    kit = get_kit(kit_name)
    design = load_design(design_path, kit.name)
    circuit = load_circuit(circuit_path, kit.name)
    sources = f"{design_path} and {circuit_path}"
    text = netlist_text(design, circuit, kit, sources)
    load_text = dumps(loads(design, circuit), header=[
        f"loglpf on {kit.name}: each node's load (gates, drains, MIM), generated by conloop.generate from",
        f"  {sources}; do not edit. The prediction reads it (design review R14)."])
    bench = bench_text(design, circuit, kit, sources)
    loop_text = dumps(local_loops(design, circuit), header=[
        f"loglpf on {kit.name}: its local loops, each broken at the gate of the device named (found in a netlist by",
        f"  its drain, gate and source nets), generated by conloop.generate from {sources}; do not edit.",
        "  The loop-gain bench reads it (python -m conloop.loopgain, benches/loglpf_loop.sp)."])
    out = Path(out)
    # the four together, whole or not at all
    write_all(((out, text), (out.with_name(out.stem + "_loads.toml"), load_text),
               (out.with_name(out.stem + "_bench.spice"), bench),
               (out.with_name(out.stem + "_loops.toml"), loop_text)))
    return out


def main(argv: list[str] | None = None) -> int:
    """python -m conloop.loglpf budget KIT: the supply budget at the predicted bias, from designs/loglpf.toml,
    filters/loglpf_circuit.toml and predict/loglpf_KIT.toml."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2 or args[0] != "budget":
        print(f"usage: python -m conloop.loglpf budget KIT   (KIT: {', '.join(sorted(KITS))})", file=sys.stderr)
        return 2
    try:
        print(budget_of("designs/loglpf.toml", args[1]))
    except ConloopError as err:
        print(f"conloop: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
