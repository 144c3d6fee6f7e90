"""The circuit file's loader (conloop.loglpf.load_circuit; issue 21, item 3): a cut file, a missing key, an
unknown key, a missing or unknown kit section are each refused, naming what is wrong, whichever kit is
asked; the committed file loads for every kit; its head comment lists each style's keys as the loader
holds them. No netlisting but the refusals (nothing is written)."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conloop import ConloopError, cli
from conloop.kits import KITS
from conloop.loglpf import STYLES, circuit_keys, load_circuit

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "filters/loglpf_circuit.toml"


def variant(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "loglpf_circuit.toml"
    path.write_text(text)
    return path


def section(text: str, kit: str) -> tuple[str, str, str]:
    """(before, the kit's section, after) of the file's text."""
    start = text.index(f"[{kit}]\n")
    nxt = re.search(r"^\[\w+\]$", text[start + 1:], re.M)
    end = start + 1 + nxt.start() if nxt else len(text)
    return text[:start], text[start:end], text[end:]


def test_the_committed_file_loads_for_every_kit():
    for kit in KITS:
        circuit = load_circuit(CIRCUIT, kit)
        assert circuit.kit == kit and circuit.diodes in STYLES
        assert circuit.nodeset, f"{kit}: the committed file has a nodeset in every section"


def test_the_file_cut_in_half_is_refused_naming_what_is_missing(tmp_path):
    """Cut by lines at its middle: every kit's load is refused, naming the keys the cut section lacks (each
    key of its style whose line is gone, the nodeset among them) and the section that is gone."""
    lines = CIRCUIT.read_text().splitlines(keepends=True)
    cut = "".join(lines[:len(lines) // 2])
    path = variant(tmp_path, cut)
    kept = section(cut, "sky130")[1]
    missing = [key for key in circuit_keys("cascode") if not re.search(rf"^{key} = ", kept, re.M)]
    assert "nodeset" in missing and len(missing) < len(circuit_keys("cascode")) - 1
    for kit in KITS:
        with pytest.raises(ConloopError) as err:
            load_circuit(path, kit)
        message = str(err.value)
        assert f"[sky130] (cascode) lacks {', '.join(missing)}" in message
        assert "no [sg13g2] section" in message


def test_the_issue_case_netlist_on_a_cut_file_exits_1_and_keeps_the_bench_include(tmp_path, monkeypatch, capsys):
    """`conloop netlist designs/loglpf.toml --kit sky130` with the circuit file cut in half exits 1 and
    leaves the committed cells/sky130/ files (the benches' include with its .nodeset line) byte for byte."""
    outs = [f"cells/sky130/loglpf{s}" for s in (".spice", "_loads.toml", "_bench.spice", "_loops.toml")]
    for rel in ("designs/loglpf.toml", "predict/loglpf_sky130.toml", *outs):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / rel, tmp_path / rel)
    lines = CIRCUIT.read_text().splitlines(keepends=True)
    (tmp_path / "filters").mkdir()
    (tmp_path / "filters/loglpf_circuit.toml").write_text("".join(lines[:len(lines) // 2]))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "designs/loglpf.toml", "--kit", "sky130"]) == 1
    err = capsys.readouterr().err
    assert "lacks" in err and "nodeset" in err and "no [sg13g2] section" in err
    for rel in outs:
        assert (tmp_path / rel).read_bytes() == (ROOT / rel).read_bytes(), rel
    assert ".nodeset " in (tmp_path / "cells/sky130/loglpf_bench.spice").read_text()


@pytest.mark.parametrize("kit", KITS)
def test_a_missing_key_is_named(tmp_path, kit):
    """The nodeset gone from one section: both kits' loads are refused, naming it."""
    text = CIRCUIT.read_text()
    before, sec, after = section(text, kit)
    path = variant(tmp_path, before + re.sub(r"^nodeset = .*\n", "", sec, flags=re.M) + after)
    for asked in KITS:
        with pytest.raises(ConloopError, match=rf"\[{kit}\] \(\w+\) lacks nodeset"):
            load_circuit(path, asked)


def test_an_unknown_key_is_named(tmp_path):
    """A typo (nsinc for nsink): named as unknown, beside the key it leaves missing."""
    text = CIRCUIT.read_text()
    before, sec, after = section(text, "sky130")
    path = variant(tmp_path, before + re.sub(r"^nsink = ", "nsinc = ", sec, flags=re.M) + after)
    with pytest.raises(ConloopError, match=r"\[sky130\] \(cascode\) lacks nsink; \[sky130\] \(cascode\) has "
                                           r"the unknown key nsinc"):
        load_circuit(path, "sky130")


@pytest.mark.parametrize("gone", KITS)
def test_a_missing_kit_section_is_named(tmp_path, gone):
    """One kit's section gone: loading the other kit is refused, naming the missing section."""
    before, _, after = section(CIRCUIT.read_text(), gone)
    path = variant(tmp_path, before + after)
    for asked in KITS:
        with pytest.raises(ConloopError, match=rf"no \[{gone}\] section"):
            load_circuit(path, asked)


def test_an_unknown_section_and_an_unknown_kit(tmp_path):
    path = variant(tmp_path, CIRCUIT.read_text().replace("[sg13g2]\n", "[sg13g3]\n", 1))
    with pytest.raises(ConloopError, match=r"no \[sg13g2\] section; unknown entry sg13g3"):
        load_circuit(path, "sky130")
    with pytest.raises(ConloopError, match="unknown kit 'nokit'"):
        load_circuit(CIRCUIT, "nokit")


def test_an_empty_nodeset_is_none(tmp_path):
    """`nodeset = {}` is the written way to have none (the key is still required)."""
    text = CIRCUIT.read_text()
    before, sec, after = section(text, "sg13g2")
    path = variant(tmp_path, before + re.sub(r"^nodeset = .*$", "nodeset = {}", sec, flags=re.M) + after)
    assert load_circuit(path, "sg13g2").nodeset == {}


def test_the_head_comment_lists_each_styles_keys():
    """The file's head comment names every key of each style as the loader requires them, and the
    optional flavor."""
    head = CIRCUIT.read_text().split("\n[", 1)[0]
    comment = " ".join(line.lstrip("# ").strip() for line in head.splitlines())
    for style in STYLES:
        listed = re.search(rf'diodes = "{style}": ([^:]*?nodeset)', comment)
        assert listed, style
        words = re.findall(r"[a-z_0-9]+", listed.group(1).replace("(sizes)", ""))
        assert words == list(circuit_keys(style)[1:]), style
    assert "Optional: a size's flavor" in comment
