"""The messages a user reads (issue 21, item 5): an unknown kit named as unknown with the kits there are, a
missing design file named as missing, a loop file's typo named where it stands, and --help listing the kits,
the defaults and the flags; and the import order of the generators (item 7). No ngspice, no netlisting."""

import subprocess
import sys

import pytest

from conloop import ConloopError, cli
from conloop import loglpf
from conloop.kits import KITS, get_kit
from conloop.loop import load_loop

KNOWN = "conloop knows sg13g2, sky130"


def test_the_kit_list_is_the_kit_maps():
    assert KNOWN.endswith(", ".join(sorted(KITS)))


# --- an unknown kit -------------------------------------------------------------------------------------

def test_budget_of_an_unknown_kit_names_it_and_advises_no_synth(root, capsys, monkeypatch):
    """`python -m conloop.loglpf budget nokit`: unknown, with the kits there are; no advice to run a synth
    that would then fail."""
    monkeypatch.chdir(root)
    assert loglpf.main(["budget", "nokit"]) == 1
    err = capsys.readouterr().err
    assert err == f"conloop: unknown kit 'nokit': {KNOWN}; name one of them\n"


@pytest.mark.parametrize("call", [
    lambda root: loglpf.load_design(root / "designs/loglpf.toml", "nokit"),
    lambda root: loglpf.read_bias("nokit", root),
    lambda root: loglpf.budget_of(root / "designs/loglpf.toml", "nokit", root=root),
])
def test_the_filters_readers_refuse_an_unknown_kit_first(root, call):
    with pytest.raises(ConloopError, match=f"^unknown kit 'nokit': {KNOWN}"):
        call(root)


def test_budget_usage_lists_the_kits(capsys):
    assert loglpf.main(["budget"]) == 2
    assert "(KIT: sg13g2, sky130)" in capsys.readouterr().err


def test_a_known_kit_without_a_section_is_told_how_to_make_it(tmp_path):
    (tmp_path / "loglpf.toml").write_text("[sky130]\n")
    with pytest.raises(ConloopError, match=r"no \[sg13g2\] section: run conloop synth filters/loglpf.toml --kit sg13g2"):
        loglpf.load_design(tmp_path / "loglpf.toml", "sg13g2")


# --- conloop netlist: a missing design file, a design file of another cell ------------------------------

def test_netlist_of_a_missing_file_says_it_is_missing(tmp_path, capsys):
    out = tmp_path / "x.spice"
    assert cli.main(["netlist", str(tmp_path / "designs/tlqaud.toml"), "--kit", "sky130", "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"conloop: {tmp_path / 'designs/tlqaud.toml'}: no such design file; ")
    assert "designs/tlquad.toml" in err and "designs/loglpf.toml" in err and "make synth" in err
    assert "makes tlquad and loglpf" not in err and err.count("\n") == 1
    assert not out.exists()


def test_netlist_of_a_missing_file_with_an_unknown_kit_names_the_kit_first(tmp_path, capsys):
    assert cli.main(["netlist", str(tmp_path / "nosuch.toml"), "--kit", "nokit"]) == 1
    assert capsys.readouterr().err == f"conloop: unknown kit 'nokit': {KNOWN}; name one of them\n"


def test_netlist_of_another_cells_design_names_the_cells_it_makes(root, tmp_path, capsys):
    mine = tmp_path / "myloop.toml"
    mine.write_text((root / "designs/tlquad.toml").read_text())
    out = tmp_path / "x.spice"
    assert cli.main(["netlist", str(mine), "--kit", "sky130", "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert "the generator makes tlquad and loglpf" in err and "not built yet" in err
    assert not out.exists()


def test_generate_main_says_a_file_is_missing(tmp_path, capsys):
    from conloop.generate import main as generate_main

    assert generate_main([str(tmp_path / "loglpf.toml"), "sky130", str(tmp_path / "x.spice")]) == 1
    assert "loglpf.toml: no such design file; " in capsys.readouterr().err


# --- a loop file's typo ---------------------------------------------------------------------------------

def test_a_typo_in_the_equation_is_named_where_it_stands(root, tmp_path):
    """clockwise = ["M1", "M33"]: the message names M33, the typo, and then M3, left without a place."""
    text = (root / "loops/tlquad.toml").read_text()
    assert 'clockwise = ["M1", "M3"]' in text
    path = tmp_path / "typo.toml"
    path.write_text(text.replace('clockwise = ["M1", "M3"]', 'clockwise = ["M1", "M33"]'))
    with pytest.raises(ConloopError) as caught:
        load_loop(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: [equation] names ['M33'], which [currents] does not have")
    assert "['M3']" in message and "name each device alike in both tables" in message


# --- --help: the kits, the defaults, the flags ----------------------------------------------------------

@pytest.mark.parametrize("command, words", [
    ("netlist", ["--kit", "sg13g2, sky130", "-o OUT, --out OUT", "default: cells/KIT/<design's name>.spice",
                 "designs/tlquad.toml",
                 "designs/loglpf.toml", "cannot be netlisted yet"]),
    ("demo", ["--cell {loglpf,tlquad}", "default: loglpf", "--design", "(default: designs/tlquad.toml)",
              "--bench", "(default: benches/tlquad_loop.sp)", "sky130", "sg13g2", "Exit 0 when the bench ran"]),
    ("extract", ["--kit", "sg13g2, sky130", "--device", "nfet_01v8", "sg13_lv_nmos", "--reduced", "--out",
                 "default: kits", "--work", "default: build/extract", "--workers", "default: all cores"]),
])
def test_help_lists_the_kits_the_defaults_and_the_flags(capsys, monkeypatch, command, words):
    monkeypatch.setenv("COLUMNS", "120")                     # a narrow terminal would break a path in two
    with pytest.raises(SystemExit) as done:
        cli.main([command, "--help"])
    assert done.value.code == 0
    text = " ".join(capsys.readouterr().out.split())     # argparse wraps at the terminal's width
    missing = [word for word in words if word not in text]
    assert not missing, text


# --- the devices and the import order (item 7) ----------------------------------------------------------

def test_loglpf_does_not_import_generate():
    """The circle broken: the filter's generator stands alone; the quad's imports it."""
    code = ("import sys, conloop.loglpf; print('conloop.generate' in sys.modules); "
            "import conloop.generate; print(conloop.generate.budget_of is conloop.loglpf.budget_of)")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["False", "True"]


@pytest.mark.parametrize("kit, flavor, words", [
    ("sg13g2", "lvt", "sg13g2: no low-threshold device (lvt) in the kit map; sky130 has one"),
    ("sky130", "hv", "sky130: no thick-oxide device (hv) in the kit map; sg13g2 has one"),
    ("sky130", "xx", "unknown device flavour 'xx'"),
])
def test_a_flavour_the_kit_lacks_is_refused_by_name(kit, flavor, words):
    from conloop.primitives import transistor

    with pytest.raises(ConloopError, match=words.replace("(", r"\(").replace(")", r"\)")):
        transistor(get_kit(kit), "nmos", 1.0, 1.0, 1, flavor)
