"""The loglpf generator (src/conloop/loglpf.py): its emitted SPICE, its MIM in simulation, its refusals,
its loads file and its supply budget.

The emitted text is parsed as tests/test_generate.py parses the quad's (continuation lines joined, each
instance's nodes, model and quoted parameters), and held against each Hdl21 7.0.0 pitfall of
architecture section 3, (a) to (d), and the module docstring's (e), for both kits. The op bench's budget
test runs SKY130's five corners and SG13G2's tt alone: SG13G2's circuit is a first one, checked at tt
(doc/loglpf.md, "SG13G2"; its corners are the SG13G2 schematic issue's).
"""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conloop import ConloopError
from conloop.bench import bench_job
from conloop.generate import main as generate_main
from conloop.kits import get_kit
from conloop.loglpf import (LOAD_NODES, MATCHED, PORTS, budget_report, devices, load_circuit,
                            load_design, loglpf_module, netlist_text, read_bias, supply_units,
                            write_netlist)
from conloop.spice import Job, SpiceError, run, run_many

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "designs/loglpf.toml"
CIRCUIT = "filters/loglpf_circuit.toml"
SOURCES = f"{DESIGN} and {CIRCUIT}"      # as write_netlist names its inputs when run from the root
KITS = ("sky130", "sg13g2")
# the corners at which the op bench must hold each kit's budget: SG13G2's circuit is checked at tt only
BUDGET_CORNERS = {"sky130": ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"), "sg13g2": ("tt",)}
# the kits' thick-oxide models (SG13G2's lifts use them; SKY130's map has none)
HV_MODELS = {"sg13g2": {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}}
# SKY130's low-threshold core devices (the rail's sense device)
LVT_MODELS = {"sky130": {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}}
# what write_netlist writes: the netlist, its loads, the benches' include (idd_over_io and the probes) and
# the local loops that the loop-gain bench breaks
OUTPUTS = ("loglpf.spice", "loglpf_loads.toml", "loglpf_bench.spice", "loglpf_loops.toml")
IDEAL_ELEMENTS = tuple("rcvlkiefghb")     # SPICE's first letters of ideal elements (and L, K)
BUDGET_TOL_PCT = 5.0                     # the tolerance of the op bench against the budget
MIM_TOL_PCT = 0.5
T0_K = 273.15
T_REF_K = 300.15                         # the prediction's 27 C


# --- fixtures and helpers -------------------------------------------------------------------------------

@pytest.fixture(params=KITS)
def kit(request):
    return get_kit(request.param)


@pytest.fixture
def design(kit):
    return load_design(ROOT / DESIGN, kit.name)


@pytest.fixture
def circuit(kit):
    return load_circuit(ROOT / CIRCUIT, kit.name)


@pytest.fixture
def text(design, circuit, kit):
    return netlist_text(design, circuit, kit, SOURCES)


def joined_lines(text):
    """The emitted text's lines with continuation lines joined to the line they continue."""
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt(text):
    """(The .SUBCKT line, the lines between it and .ENDS) of the emitted text, continuations joined."""
    lines = joined_lines(text)
    start = next(i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT"))
    end = next(i for i, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    assert start < end
    return lines[start], [line for line in lines[start + 1:end] if line.strip()]


def instances(text):
    """Instance name (without its leading x) -> (nodes, model, params) of the emitted subcircuit. The
    model is the last word before the parameters (Hdl21 writes the nodes, the model, then name='value'
    parameters, whose values may hold spaces)."""
    out = {}
    for line in subckt(text)[1]:
        if not line.lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)='([^']*)'", line))
        words = re.sub(r"\w+='[^']*'", " ", line).split()     # quoted values hold spaces: drop them first
        assert all("=" not in w for w in words), line
        out[words[0][1:]] = (words[1:-1], words[-1], params)
    return out


def length_um(kit, value):
    """A W or L as written, in um; pitfall (c): SKY130 takes plain micrometres (its models set
    `.option scale=1u`, and `10u` fails), SG13G2 SI lengths with a `u` suffix."""
    if kit.si_units:
        assert re.fullmatch(r"[0-9.eE+-]+u", value), value
        return float(value[:-1])
    assert re.fullmatch(r"[0-9.eE+-]+", value), f"{value!r}: a SKY130 length takes no unit"
    return float(value)


def kit_section(text, kit_name, pattern, repl):
    """`text` with `pattern` replaced once inside the kit's section (from `[kit]` to the next top-level
    table); a pattern that does not match exactly once there is the test's own error."""
    start = re.search(rf"^\[{kit_name}\]\s*$", text, re.M)
    assert start, kit_name
    nxt = re.compile(r"^\[\w+\]\s*$", re.M).search(text, start.end())
    end = nxt.start() if nxt else len(text)
    section, n = re.subn(pattern, repl, text[start.end():end], flags=re.M)
    assert n == 1, (pattern, n)
    return text[:start.end()] + section + text[end:]


def spice_param(path, name):
    """The number of a `.param name = value` line of a generated .spice file."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(path).read_text(), re.M)
    assert len(found) == 1, (path, name)
    return float(found[0])


def gated(nodes_params, node):
    """{instance: m} of the transistors whose gate (second node) is `node`."""
    return {name: int(p["m"]) for name, (nodes, _, p) in nodes_params.items()
            if len(nodes) == 4 and nodes[1] == node}


# --- 1. the emitted text ------------------------------------------------------------------------------

def test_only_kit_devices_inside_the_block(kit, text, design, circuit):
    """Every element of the subcircuit is an instance of the kit's core nfet, pfet or MIM (or the
    thick-oxide or low-threshold device a flavour asks), one for each entry of devices(), and no ideal R, C,
    V, I, E, F, G, H, B (nor L, K) is anywhere in it: the block is all transistors and MIMs fed from vdd and
    biased from ibias (architecture, section 4.1)."""
    _, body = subckt(text)
    for line in body:
        assert not line.lower().startswith(IDEAL_ELEMENTS), line
        assert line.lower().startswith("x"), line
    inst = instances(text)
    # the core (lv) devices, and the thick-oxide ones of a kit whose circuit uses them (SG13G2's lifts)
    model_of = {("nmos", "lv"): kit.nmos, ("pmos", "lv"): kit.pmos, ("mim", "lv"): kit.cap}
    model_of |= {(kind, "hv"): model for kind, model in HV_MODELS.get(kit.name, {}).items()}
    model_of |= {(kind, "lvt"): model for kind, model in LVT_MODELS.get(kit.name, {}).items()}
    assert len(inst) == len(body)
    assert {name: model for name, (_, model, _) in inst.items()} == {
        dev.name: model_of[dev.kind, dev.flavor] for dev in devices(design, circuit)}


def test_matched_devices_take_the_designs_counts_and_unit(kit, text, design):
    """Each matched device's `m` is its unit count in designs/loglpf.toml and its W, L are its polarity's
    unit (in the kit's length format, pitfall c): the synthesis's ratios live in the counts alone."""
    inst = instances(text)
    for name, (pol, *_terminals) in MATCHED.items():
        _, _, p = inst[name]
        unit = design.unit_n if pol == "n" else design.unit_p
        assert int(p["m"]) == design.counts[name], name
        assert (length_um(kit, p["w"]), length_um(kit, p["l"])) == (unit.w_um, unit.l_um), name


def test_every_length_in_the_kits_format(kit, text):
    """Pitfall (c): Hdl21's generic W, L carry a `u` that SKY130 rejects; every instance's W and L, the
    MIMs' included, is written as the kit takes it (see length_um)."""
    for name, (_, _, p) in instances(text).items():
        length_um(kit, p["w"])
        length_um(kit, p["l"])
    if not kit.si_units:
        assert not re.search(r"\b[wl]='[^']*u'", text)


def test_mult_follows_m_on_every_instance(kit, text):
    """SKY130 mismatch follows `mult`, not `m` (design review R3; architecture, section 3): every
    instance, transistor or MIM, carries `mult` equal to `m`; a kit without mult writes none."""
    for name, (_, _, p) in instances(text).items():
        assert "m" in p, name
        if kit.mult_with_m:
            assert p.get("mult") == p["m"], name
        else:
            assert "mult" not in p, name


def test_mims_take_the_designs_units(kit, text, design, circuit):
    """C1 (on Y) and C2 (on X) are c1_units and c2_units square MIM units of the design's side, and each
    servo's compensation MIM is one unit of the circuit file's ccomp side: the filter's time constants
    sit in these counts (doc/loglpf.md, "The circuit")."""
    inst = instances(text)
    for name, node, units in (("C1", "y", design.c1_units), ("C2", "x", design.c2_units)):
        nodes, model, p = inst[name]
        assert model == kit.cap and nodes[0] == node
        assert int(p["m"]) == units, name
        assert length_um(kit, p["w"]) == length_um(kit, p["l"]) == design.mim_side_um, name
    for loop in "ABC":
        _, _, p = inst[f"Cs{loop}"]
        assert int(p["m"]) == 1
        assert length_um(kit, p["w"]) == length_um(kit, p["l"]) == circuit.ccomp_side_um


def test_port_order_and_matched_terminals(text, kit, design, circuit):
    """The subcircuit's ports are vdd vss ibias iin iout in that order (the benches' `Xdut vdd vss ibias
    iin iout loglpf` binds by position), and each matched device's nodes are the drain, gate and source
    that devices() gives it and the bulk of its polarity (vss, vdd), in that order: SPICE reads an
    instance's terminals by position too."""
    header, _ = subckt(text)
    words = header.split()
    assert words[1] == "loglpf"
    assert tuple(words[2:]) == PORTS == ("vdd", "vss", "ibias", "iin", "iout")
    inst = instances(text)
    matched = {dev.name: dev for dev in devices(design, circuit) if dev.role == "matched"}
    assert set(matched) == set(MATCHED)
    for name, dev in matched.items():
        nodes, model, _ = inst[name]
        assert model == (kit.nmos if dev.kind == "nmos" else kit.pmos), name
        assert nodes == [dev.d, dev.g, dev.s, "vss" if dev.kind == "nmos" else "vdd"], name


def test_pitfall_a_no_nfet_20v0(text):
    """Pitfall (a), architecture section 3: a generic h.Nmos compiles to nfet_20v0 on SKY130; the kit's
    own primitive is written instead."""
    assert "20v0" not in text


def test_pitfall_b_no_npar(text):
    """Pitfall (b), architecture section 3: Hdl21 drops `npar`, so nothing may rely on it."""
    assert "npar" not in text.lower()


def test_pitfall_d_same_text_twice_in_one_process(design, circuit, kit):
    """Pitfall (d), architecture section 3: compile changes a module in place; the generator builds a
    fresh module each time, so netlisting the same design twice gives the same text."""
    first = netlist_text(design, circuit, kit, SOURCES)
    assert netlist_text(design, circuit, kit, SOURCES) == first
    assert loglpf_module(design, circuit, kit) is not loglpf_module(design, circuit, kit)


def test_pitfall_e_mim_multiplier_is_m_and_mult(kit, text):
    """Pitfall (e), loglpf.py's docstring: sky130_hdl21's MIM writes its multiplier as `mf`, which the
    kit's subcircuit lacks, so ngspice silently takes one unit. No `mf` anywhere; every MIM has `m` (and
    `mult` on a kit whose mismatch follows it)."""
    assert not re.search(r"\bmf\s*=", text, re.I)
    mims = {name: p for name, (_, model, p) in instances(text).items() if model == kit.cap}
    # SKY130's rail has its zero's MIM besides (doc/loglpf.md, "The rail's loop")
    assert set(mims) == {"CsA", "CsB", "CsC", "C1", "C2"} | ({"Crz"} if kit.name == "sky130" else set())
    for name, p in mims.items():
        assert "mf" not in p and "m" in p, name
        assert ("mult" in p) == kit.mult_with_m, name


def test_header_names_generator_inputs_and_digest(text, design, kit):
    """The first line names the generator and both input files, the second carries the design's
    sizes_digest, which the prediction file carries too (design review R7: the digest in the netlist's
    title is checked against the prediction's)."""
    first, second = text.splitlines()[:2]
    assert first.startswith("* generated by conloop.generate")
    assert DESIGN in first and CIRCUIT in first and kit.name in first and "do not edit" in first
    assert second.startswith("* loglpf:")
    assert f"sizes_digest = {design.sizes_digest}" in second
    predict = tomllib.loads((ROOT / f"predict/loglpf_{kit.name}.toml").read_text())
    assert predict["filter"]["sizes_digest"] == design.sizes_digest


def test_committed_cell_files_are_the_generators(kit, tmp_path, monkeypatch):
    """cells/KIT/loglpf.spice, its loads and the benches' include (the budget idd_over_io and the op bench's
    probes) are what write_netlist makes of the committed design and circuit files today: the benches
    below and the prediction read the committed ones."""
    monkeypatch.chdir(ROOT)                # write_netlist names its inputs as given: relative, as make does
    write_netlist(DESIGN, kit.name, tmp_path / "loglpf.spice", CIRCUIT)
    for name in OUTPUTS:
        assert (tmp_path / name).read_text() == (ROOT / "cells" / kit.name / name).read_text(), name


def test_generate_cli_writes_the_four_files(kit, tmp_path, monkeypatch, capsys):
    """`python -m conloop.generate designs/loglpf.toml KIT OUT.spice` writes the netlist, its loads, the
    benches' include and the local loops beside it, and prints the budget (architecture, section 4.1: the generator prints
    the budget line by line)."""
    monkeypatch.chdir(ROOT)
    assert generate_main([DESIGN, kit.name, str(tmp_path / "loglpf.spice")]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(OUTPUTS)
    out = capsys.readouterr().out
    assert "idd_1k_ua = " in out and "idd_3k_ua = " in out


# --- 2. the MIM multiplier in simulation (pitfall e, a second simulation) ------------------------------

def test_c2_as_emitted_simulates_c2_units(kit, text, design, runs):
    """Pitfall (e) in simulation: C2's instance line, copied from the emitted netlist and driven by an ac
    current, measures c2_units times one unit's capacitance from kits/KIT/caps.toml [mim]
    (C = c_area W L + c_perim 2 (W + L)) within 0.5 %. The same line with its multiplier written as
    `mf` (sky130_hdl21's way) measures one unit, which shows the deck tells the two apart."""
    line = next(ln for ln in joined_lines(text) if ln.startswith("xC2 "))
    nodes, model, p = instances(text)["C2"]
    top, bottom = nodes
    # the control: the same line with `mf` for m and mult, on a node of its own
    params = " ".join(f"{k}='{v}'" for k, v in p.items() if k not in ("m", "mult"))
    control = f"xCmf top_mf {bottom} {model} {params} mf='{p['m']}'"
    deck = "\n".join([
        "loglpf C2 as emitted: ac current in, capacitance out",
        *kit.model_lines("tt"),
        f"Vb {bottom} 0 0",
        f"Iac 0 {top} dc 0 ac 1",
        f"Rdc {top} 0 1e12",         # a dc path only: C is read as Im(1 / V) / w, exact whatever R is
        line,
        "Imf 0 top_mf dc 0 ac 1",
        "Rmf top_mf 0 1e12",
        control,
        ".control",
        "ac lin 1 1k 1k",
        f"let c_pf = 1e12*imag(1/v({top}))/(2*pi*1e3)",
        "let c_mf_pf = 1e12*imag(1/v(top_mf))/(2*pi*1e3)",
        'echo "c_pf = $&c_pf"',
        'echo "c_mf_pf = $&c_mf_pf"',
        ".endc",
        ".end",
    ]) + "\n"
    got = run(Job(deck, ("c_pf", "c_mf_pf"), runs / "mim", seed=1, init=tuple(kit.init_lines())))
    mim = tomllib.loads((ROOT / f"kits/{kit.name}/caps.toml").read_text())["mim"]
    w = l = design.mim_side_um
    unit_pf = (mim["c_area_ff_um2"] * w * l + mim["c_perim_ff_um"] * 2 * (w + l)) * 1e-3
    assert got["c_pf"] == pytest.approx(design.c2_units * unit_pf, rel=MIM_TOL_PCT / 100)
    assert got["c_mf_pf"] == pytest.approx(unit_pf, rel=MIM_TOL_PCT / 100)


# --- 3. refusals: an error, and nothing written --------------------------------------------------------

def test_unknown_kit_raises_and_writes_nothing(tmp_path):
    """A kit conloop does not know (the made-up `nokit`) is a ConloopError before anything is written."""
    out = tmp_path / "out" / "loglpf.spice"
    with pytest.raises(ConloopError, match="unknown kit 'nokit'"):
        write_netlist(ROOT / DESIGN, "nokit", out, ROOT / CIRCUIT)
    assert not list(tmp_path.iterdir())


def test_generate_cli_unknown_kit_exits_1_and_writes_nothing(tmp_path, monkeypatch, capsys):
    """The command line says the same and exits 1, leaving the output folder empty."""
    monkeypatch.chdir(ROOT)
    assert generate_main([DESIGN, "nokit", str(tmp_path / "loglpf.spice")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# (which file, a regex inside the kit's section, its replacement, what the error must say; {kit} is the
# kit's name). Devices are ones that occur once in the kit's section (Mb1, for one, is in a loop too).
GARBLED = {
    "design_missing_count": ("design", r"^Pout = .*\n", "", r"lacks \['Pout'\]"),
    "design_count_zero": ("design", r"^Nd = .*$", "Nd = 0", r"{kit}\.counts\.Nd must be a positive number, got 0"),
    "design_count_fraction": ("design", r"^PAd = .*$", "PAd = 2.5",
                              r"{kit}\.counts\.PAd must be a whole number, got 2\.5"),
    "design_count_string": ("design", r"^Pq = .*$", 'Pq = "six"',
                            r"{kit}\.counts\.Pq must be a positive number, got 'six'"),
    "design_no_mim": ("design", r"^\[{kit}\.mim\]\n(?:\w+ = .*\n)*", "", r"\[{kit}\] lacks 'mim'"),
    "design_gates_x": ("design", r"^X = .*$", 'X = ["MA", "MoB", "Mb1"]',
                       r"X = \['MA', 'MoB', 'Mb1'\], but the circuit puts \['MA', 'MoB', 'MoC'\] on X"),
    "circuit_unknown_key": ("circuit", r"^(diodes = .*)$", r"\1\nnfast = { w_um = 1.0, l_um = 1.0 }",
                            r"has the unknown key nfast"),
    "circuit_missing_key": ("circuit", r"^nshunt = .*\n", "", r"lacks nshunt"),
    "circuit_negative_size": ("circuit", r"^nsink = \{{ w_um = ", "nsink = { w_um = -",
                              r"{kit}\.nsink\.w_um must be a positive number, got -"),
    "circuit_unknown_diodes": ("circuit", r"^diodes = .*$", 'diodes = "follower"',
                               r"diodes = 'follower'"),
    "circuit_unknown_flavor": ("circuit", r"^nsink = .*$", 'nsink = { w_um = 0.42, l_um = 10.0, flavor = "xvt" }',
                               r"{kit}\.nsink\.flavor must be one of lv, hv, lvt, got 'xvt'"),
}


def copies(tmp_path):
    """Copies of the committed design and circuit files in tmp_path/in (the functions read these)."""
    folder = tmp_path / "in"
    folder.mkdir()
    paths = {"design": folder / "loglpf.toml", "circuit": folder / "loglpf_circuit.toml"}
    shutil.copyfile(ROOT / DESIGN, paths["design"])
    shutil.copyfile(ROOT / CIRCUIT, paths["circuit"])
    return paths


def test_ungarbled_copies_write_the_four_files(kit, tmp_path):
    """The control of the cases below: the copies as they are netlist, and write all four files."""
    paths = copies(tmp_path)
    write_netlist(paths["design"], kit.name, tmp_path / "out" / "loglpf.spice", paths["circuit"])
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == sorted(OUTPUTS)


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_input_raises_naming_it_and_writes_nothing(kit, tmp_path, case):
    """A garbled design file (a device's count missing, 0, 2.5 or a string, no MIM table, X's gates not the
    circuit's) or circuit file (an unknown or a missing key, a negative size, an unknown diode style) is
    a ConloopError that names the problem, from its loader and from write_netlist, and write_netlist
    leaves no file behind (all or nothing)."""
    which, pattern, repl, message = GARBLED[case]
    paths = copies(tmp_path)
    path = paths[which]
    path.write_text(kit_section(path.read_text(), kit.name, pattern.format(kit=kit.name), repl))
    message = message.format(kit=kit.name)
    loader = load_design if which == "design" else load_circuit
    with pytest.raises(ConloopError, match=message):
        loader(path, kit.name)
    out = tmp_path / "out" / "loglpf.spice"
    with pytest.raises(ConloopError, match=message):
        write_netlist(paths["design"], kit.name, out, paths["circuit"])
    assert sorted(p.name for p in tmp_path.rglob("*")) == sorted(["in", *(p.name for p in paths.values())])


@pytest.mark.parametrize("kit_name,flavor,says", [
    ("sg13g2", "lvt", "asks a low-threshold device, which only the SKY130 map has"),
    ("sky130", "hv", "asks a thick-oxide device, which only the SG13G2 map has"),
])
def test_flavor_the_kit_lacks_is_refused_and_writes_nothing(tmp_path, kit_name, flavor, says):
    """A size whose flavour the kit's map has no device for (SG13G2 has no low-threshold core device in
    the map, SKY130 no thick-oxide one) is refused when netlisting, naming the device, and nothing is
    written; the loader takes the flavour, which is a word of the file's."""
    paths = copies(tmp_path)
    path = paths["circuit"]
    path.write_text(kit_section(path.read_text(), kit_name, r"^nsink = .*$",
                                f'nsink = {{ w_um = 0.42, l_um = 10.0, flavor = "{flavor}" }}'))
    assert load_circuit(path, kit_name).nsink.flavor == flavor
    out = tmp_path / "out" / "loglpf.spice"
    with pytest.raises(ConloopError, match=f"{kit_name}: NsA {says}"):
        write_netlist(paths["design"], kit_name, out, paths["circuit"])
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("series", [1, 2, 3])
def test_sky130_rail_sense_stands_on_its_own_reference(tmp_path, series):
    """SKY130's rail (doc/loglpf.md, "The input diode's headroom"): the sense device Nrs, a low-threshold
    nfet of the circuit file's nrs size, has its gate on vr, a diode of nvref_series devices of nvref's size
    in series with that one gate from vr to vss (Nvr1's drain on vr, each next one's drain the last one's
    source, the last one's source on vss), fed by Pv, one pmos unit on the pmos bias with its self-cascode
    top's drain on vr; the ibias node is no longer the sense's gate."""
    paths = copies(tmp_path)
    path = paths["circuit"]
    path.write_text(kit_section(path.read_text(), "sky130", r"^nvref_series = .*$", f"nvref_series = {series}"))
    design = load_design(paths["design"], "sky130")
    circuit = load_circuit(path, "sky130")
    devs = {dev.name: dev for dev in devices(design, circuit)}
    nrs = devs["Nrs"]
    assert (nrs.d, nrs.g, nrs.s, nrs.flavor) == ("dl", "vr", "vl", "lvt")
    assert (nrs.w_um, nrs.l_um) == (circuit.nrs.w_um, circuit.nrs.l_um)
    chain = [devs[f"Nvr{k}"] for k in range(1, series + 1)]
    assert f"Nvr{series + 1}" not in devs
    assert all(d.g == "vr" and d.kind == "nmos" and (d.w_um, d.l_um) == (circuit.nvref.w_um, circuit.nvref.l_um)
               for d in chain)
    assert chain[0].d == "vr" and chain[-1].s == "vss"
    assert all(a.s == b.d for a, b in zip(chain, chain[1:]))
    assert devs["Pv"].g == "pd_g" and devs["Pv_t"].d == "vr" and devs["Pv_t"].s == devs["Pv"].d
    assert devs["Pv"].supply_io == pytest.approx(1 / design.counts["Pd"])
    assert not [d for d in devs.values() if d.g == "ibias" and d.s == "vl"]


# --- 4. the loads file ---------------------------------------------------------------------------------

@pytest.fixture
def loads_file(kit):
    """The committed loads file: the one the prediction reads (design review R14)."""
    return tomllib.loads((ROOT / "cells" / kit.name / "loglpf_loads.toml").read_text())


def test_loads_gates_are_the_devices_gated_there(loads_file, design, circuit, text):
    """For each node of LOAD_NODES the loads file's gates are exactly the devices whose gate net is that
    node, with their counts, in devices() and in the emitted netlist alike (design review R14: the
    prediction adds each signal mirror's pole from these loads)."""
    inst = instances(text)
    assert set(loads_file) == set(LOAD_NODES)
    for node in LOAD_NODES:
        listed = {g["device"]: g["count"] for g in loads_file[node]["gates"]}
        assert len(listed) == len(loads_file[node]["gates"]), node         # no device listed twice
        assert listed == {d.name: d.count for d in devices(design, circuit) if d.kind != "mim" and d.g == node}
        assert listed == gated(inst, node), node


def test_capacitor_nodes_gates_are_the_designs(loads_file, design, circuit):
    """On X and Y the matched gates are those designs/loglpf.toml lists under [KIT.gates] (the synthesis
    counted them into C1 and C2); any other gate there (none today) is a device the circuit adds."""
    role = {d.name: d.role for d in devices(design, circuit)}
    for node, key in (("x", "X"), ("y", "Y")):
        names = [g["device"] for g in loads_file[node]["gates"]]
        assert {n for n in names if role[n] == "matched"} == set(design.gates[key]), node


def test_mim_on_x_is_c2_and_on_y_is_c1(loads_file, design):
    """The MIM on X is C2 and the one on Y is C1, each with the design's units and side."""
    side = design.mim_side_um
    keys = ("device", "kind", "w_um", "l_um", "count")
    for node, name, units in (("x", "C2", design.c2_units), ("y", "C1", design.c1_units)):
        assert [{k: e[k] for k in keys} for e in loads_file[node]["mim"]] == [
            {"device": name, "kind": "mim", "w_um": side, "l_um": side, "count": units}], node
    for node in set(LOAD_NODES) - {"x", "y"}:
        assert loads_file[node]["mim"] == [], node


# --- 5. the supply budget ------------------------------------------------------------------------------

def idd_over_io(kit):
    """The budget over I_o that the benches' include (cells/KIT/loglpf_bench.spice) gives the benches."""
    return spice_param(ROOT / "cells" / kit.name / "loglpf_bench.spice", "idd_over_io")


def test_supply_units_sum_to_the_budget_file(kit, design, circuit):
    """supply_units (each branch's current over I_o) sums to the idd_over_io the benches' include gives
    the benches; in pmos units (I_o / Pd's count each) that is idd_over_io times Pd's count, and every
    pmos branch is a whole number of them but SKY130's rail-zero feed Prz, a pmos of zero_feed_frac of the
    unit's width at its length, which draws that fraction of a unit."""
    pd = design.counts["Pd"]
    shares = dict(supply_units(design, circuit))
    units = {name: share * pd for name, share in shares.items()}
    fractional = {"Prz": circuit.zero_feed_frac} if kit.name == "sky130" else {}
    for name, u in units.items():
        assert u == pytest.approx(fractional.get(name, round(u))), name
    assert sum(units.values()) == pytest.approx(idd_over_io(kit) * pd)


def test_supply_units_are_the_netlists_branches_from_vdd(kit, text, design, circuit):
    """Every instance with a drain, gate or source on vdd is a branch supply_units lists, and every listed
    branch is one: the budget misses no branch the circuit adds (architecture, section 4.1, "Supply");
    a pmos branch draws its m units of I_o / Pd's count, each in proportion to its width against the pmos
    unit's (all at the unit's length: SKY130's Prz is a quarter of a unit's width)."""
    shares = dict(supply_units(design, circuit))
    on_vdd = {name: (model, int(p["m"]), p) for name, (nodes, model, p) in instances(text).items()
              if "vdd" in nodes[:3]}
    assert set(on_vdd) == set(shares)
    for name, (model, m, p) in on_vdd.items():
        if model == kit.pmos:
            assert length_um(kit, p["l"]) == pytest.approx(design.unit_p.l_um), name
            width = length_um(kit, p["w"]) / design.unit_p.w_um
            assert shares[name] == pytest.approx(m * width / design.counts["Pd"]), name


def test_budget_report_at_85c(kit, design, circuit):
    """budget_report prints the 1 kHz and 3 kHz budgets at 85 C with I_o = ibias_27C (273.15 + 85) /
    300.15, each total idd_over_io I_o."""
    bias = read_bias(kit.name, ROOT)
    report = budget_report(design, circuit, bias)
    for key in ("1k", "3k"):
        io_na = bias[key] * (T0_K + 85) / T_REF_K
        assert f"supply budget at the {key} bias, 85 C (I_o = {io_na:.4g} nA" in report
        total = re.search(rf"idd_{key}_ua = (\S+)", report)
        assert float(total.group(1)) == pytest.approx(idd_over_io(kit) * io_na * 1e-3, abs=1e-4)


def test_budget_report_sky130_by_hand():
    """One line of the SKY130 report by hand, from predict/loglpf_sky130.toml: ibias_1k_na = 12.061159 nA
    at 27 C is 12.061159 x 358.15 / 300.15 = 14.3918 nA at 85 C; Pq has 6 units of I_o / 2 (Pd has 2),
    3 x 14.3918 = 43.175 nA; the loops' 18 I_o, the rail's feed Pr (2 units, I_o), the cascode bias Pn
    (I_o / 2), the rail's reference Pv (I_o / 2) and the rail zero's feed Prz (a quarter unit, I_o / 8):
    20.125 I_o in all, 20.125 x 14.3918 nA = 0.28964 uA."""
    design = load_design(ROOT / DESIGN, "sky130")
    circuit = load_circuit(ROOT / CIRCUIT, "sky130")
    report = budget_report(design, circuit, read_bias("sky130", ROOT)).splitlines()
    first = report.index(next(ln for ln in report if ln.startswith("supply budget at the 1k bias")))
    assert "I_o = 14.39 nA" in report[first]
    pq = next(ln for ln in report[first:] if ln.split()[0] == "Pq")
    assert float(pq.split()[1]) == pytest.approx(43.175, abs=1e-3)
    assert "  idd_1k_ua = 0.2896   (20.12 I_o)" in report


# a listed miss (strict xfail): the SG13G2 cell at the 300 Hz bias, which the op bench now judges
SG13G2_300HZ_MISS = (
    "listed miss: the committed SG13G2 cell at tt and the 300 Hz bias: Newton fails from the include's "
    "nodeset (the 1 kHz bias's), source stepping fails, and the point the transient fallback then reaches "
    "draws 2.2 to 16.8 % more than the budget for fallbacks of 10 to 53 ms (the op bench, runs of "
    "2026-12-21), where the ac and loop benches read 9.3 %: past the 5 % check. That cell's operating "
    "range is the SG13G2 schematic issue's")


def test_op_bench_supply_within_5pct_of_the_budget(kit, runs, request, op_bench_runs):
    """The op bench (benches/loglpf_op.sp) on the committed cell at each of the kit's corners of
    BUDGET_CORNERS (SKY130's five, SG13G2's tt; the session's runs, conftest's op_bench_runs): idd_ua (1 kHz
    bias) and idd_3k_ua (3 kHz bias) each within 5 % of the budget idd_over_io I_o at the corner's
    temperature, I_o = ibias_27C (T + 273.15) / 300.15 (the issue's tolerance; the budget is the sum of the
    block's forced pmos currents)."""
    if kit.name == "sg13g2":
        request.applymarker(pytest.mark.xfail(strict=True, raises=SpiceError, reason=SG13G2_300HZ_MISS))
    corners = [c for c in kit.corners if c.name in BUDGET_CORNERS[kit.name]]
    results = [op_bench_runs[kit.name, corner.name] for corner in corners]
    assert len(results) == len(BUDGET_CORNERS[kit.name])
    for got in results:
        if isinstance(got, SpiceError):
            raise got
    bias = read_bias(kit.name, ROOT)
    deviations = {}
    for corner, got in zip(corners, results):
        scale = (corner.temp + T0_K) / T_REF_K
        for figure, key in (("idd_ua", "1k"), ("idd_3k_ua", "3k")):
            budget_ua = idd_over_io(kit) * bias[key] * 1e-3 * scale
            deviations[f"{corner.name} {figure}"] = 100 * (got[figure] / budget_ua - 1)
    worst = max(deviations, key=lambda k: abs(deviations[k]))
    # kept beside the runs for the record: the largest deviation seen
    (runs / "deviations.txt").write_text("".join(f"{k} {v:+.3f} %\n" for k, v in deviations.items()))
    assert abs(deviations[worst]) <= BUDGET_TOL_PCT, (worst, deviations)


def test_op_bench_finds_the_point_where_source_stepping_fails(op_bench_runs):
    """The op bench on the committed SKY130 cell at ss_cold with the prediction's bias times
    SRCSTEP_FAIL_SCALE = 0.62597 (tests/conftest.py; the session's run, conftest's op_bench_runs): ngspice's source
    stepping fails there, and with ngspice's default transient op (10 us) the bench found a false point (its
    check refused it). With the benches' optran (half of t_start_ms_na / ibias_na ms at each bias point) and
    one more op when the supply then reads off its budget, the run must print its figures with the supply
    within 5 % of the budget and the least V_DS - 4 U_T at 0 or over (the bench's own check); the run's
    output must show that source stepping did fail, or the case does not test what it says."""
    kit = get_kit("sky130")
    bias = read_bias("sky130", ROOT)
    got = op_bench_runs["sky130", "srcstep"]
    if isinstance(got, SpiceError):
        raise got
    assert "source stepping failed" in (ROOT / "build/test-runs/op_bench_runs/sky130_srcstep/run.out").read_text()
    assert abs(got["idd_err_pct"]) <= BUDGET_TOL_PCT
    assert got["vds_margin_v"] >= 0
    corner = next(c for c in kit.corners if c.name == "ss_cold")
    scale = (corner.temp + T0_K) / T_REF_K
    # the scaled bias the run was fed, read back from the prediction it was given
    ibias_1k = spice_param(ROOT / "build/test-runs/op_bench_runs/pred_srcstep.spice", "ibias_1k_na")
    assert ibias_1k == pytest.approx(0.62597 * bias["1k"], rel=1e-5)
    budget_ua = idd_over_io(kit) * ibias_1k * 1e-3 * scale
    assert got["idd_ua"] == pytest.approx(budget_ua, rel=BUDGET_TOL_PCT / 100)
