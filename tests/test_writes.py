"""Whole or nothing (issue 21, items 2 and 5): every writer of a committed file leaves it byte for byte when
its input is refused or a later file of the same write fails; and the messages and --help of conloop size
and conloop synth. Each case works on copies under tmp_path, never on the repository's files, and refuses
early (a garbled or zero input) or injects its failure between two files: no ngspice runs here."""

from __future__ import annotations

import shutil
import types
from pathlib import Path

import pytest

from conloop import ConloopError, caps, extract, files, generate, loglpf, size, synth
from conloop.kits import KITS, Kit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "designs/tlquad.toml"
SYNTH_OUTPUTS = ("designs/loglpf.toml", *(f"predict/loglpf_{k}.{ext}" for k in KITS for ext in ("toml", "spice")),
                 *(f"loops/loglpf_{n}_{k}.toml" for k in KITS for n in ("a", "b", "c", "pmirror")))


def scratch(tmp_path: Path, *rels: str) -> Path:
    """A scratch root under tmp_path holding copies of the named files or folders of the repository."""
    root = tmp_path / "root"
    for rel in rels:
        src, dst = ROOT / rel, root / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if src.is_dir() else shutil.copyfile)(src, dst)
    return root


def assert_unchanged(root: Path, rels) -> None:
    """Each copy under root still holds the committed bytes, and no temporary is left beside it."""
    for rel in rels:
        assert (root / rel).read_bytes() == (ROOT / rel).read_bytes(), rel
    left = [p.name for p in root.rglob("*.tmp")]
    assert not left, left


# --- the shared helper ----------------------------------------------------------------------------------

def test_write_all_writes_every_file(tmp_path):
    written = files.write_all({tmp_path / "a.txt": "one\n", tmp_path / "new" / "b.txt": "two µ\n"})
    assert [p.name for p in written] == ["a.txt", "b.txt"]
    assert (tmp_path / "new" / "b.txt").read_bytes() == "two µ\n".encode("utf-8")
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["a.txt", "b.txt", "new"]


def test_write_all_a_failed_second_file_leaves_the_first(tmp_path):
    """The second target can't be written (its folder is a file): the first keeps its bytes, no temporary
    or folder made for the write is left, and the error names the path."""
    first = tmp_path / "first.txt"
    first.write_text("kept\n")
    (tmp_path / "blocker").write_text("a file where a folder is asked\n")
    with pytest.raises(ConloopError, match="blocker/x.txt: cannot write.*nothing was written"):
        files.write_all({first: "new\n", tmp_path / "made" / "y.txt": "y\n", tmp_path / "blocker" / "x.txt": "x\n"})
    assert first.read_text() == "kept\n"
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["blocker", "first.txt"]


def test_write_all_refuses_a_path_twice_and_a_non_text(tmp_path):
    with pytest.raises(ConloopError, match="given twice"):
        files.write_all([(tmp_path / "a.txt", "1"), (tmp_path / "." / "a.txt", "2")])
    with pytest.raises(ConloopError, match="nothing to write"):
        files.write_all({tmp_path / "a.txt": "1", tmp_path / "b.txt": None})
    assert not list(tmp_path.iterdir())


# --- synth: make synth's one command ------------------------------------------------------------------

def synth_root(tmp_path):
    return scratch(tmp_path, "filters/loglpf.toml", "kits", "signoff", *SYNTH_OUTPUTS)


def test_synth_refused_for_one_kit_writes_nothing_for_any(tmp_path, monkeypatch, capsys):
    """The issue's case: iq_na = 0.0 under [sg13g2], and make synth's command (both kits at once) exits 1
    naming it; every design, prediction and loop file keeps its bytes."""
    root = synth_root(tmp_path)
    path = root / "filters/loglpf.toml"
    text = path.read_text()
    head, sg = text.split("[sg13g2]")
    path.write_text(head + "[sg13g2]" + sg.replace("iq_na = 38.0", "iq_na = 0.0", 1))
    monkeypatch.chdir(root)
    assert synth.main(["filters/loglpf.toml", "--kit", "sky130", "--kit", "sg13g2"]) == 1
    assert "[sg13g2] iq_na must be above zero" in capsys.readouterr().err
    assert_unchanged(root, SYNTH_OUTPUTS)


def test_synth_writer_fails_between_two_files_and_writes_nothing(tmp_path, monkeypatch):
    """synth.write with the second kit's bias file failing to render (after the first kit's loop files,
    design section and prediction were rendered): no file is touched."""
    root = synth_root(tmp_path)

    def stand_in(kit):
        flt = types.SimpleNamespace(path="filters/loglpf.toml", name="loglpf")
        loop_texts = {n: f"# new {n}\n" for n in ("a", "b", "c", "pmirror")}
        return types.SimpleNamespace(kit=kit, flt=flt, loop_texts=loop_texts)

    def bench_params(record, source, command):
        if "sg13g2" in source:
            raise ConloopError("injected: the second kit's bias file")
        return "* new\n"
    monkeypatch.setattr(synth, "prediction_record", lambda r: {"kit": r.kit})
    monkeypatch.setattr(synth, "design_record", lambda r: {"new": True})
    monkeypatch.setattr(synth, "bench_params", bench_params)
    with pytest.raises(ConloopError, match="injected"):
        synth.write([stand_in("sky130"), stand_in("sg13g2")], root)
    assert_unchanged(root, SYNTH_OUTPUTS)


def test_make_synth_and_design_run_one_command_and_remove_nothing():
    """make's recipes (as `make -n` prints them, the inputs taken as changed): one conloop command for
    every kit, and no `rm` of a design file before it (a refused command leaves the committed file)."""
    import subprocess

    if shutil.which("make") is None:
        pytest.fail("make is not on PATH: the Makefile's recipes can't be read")
    proc = subprocess.run(["make", "-n", "-W", "filters/loglpf.toml", "-W", "loops/tlquad.toml",
                           "designs/loglpf.toml", DESIGN], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    kits = " ".join(f"--kit {k}" for k in KITS)
    assert [ln for ln in lines if "conloop.cli synth" in ln] == [
        f".venv/bin/python -m conloop.cli synth filters/loglpf.toml {kits}"]
    assert [ln for ln in lines if "conloop.cli size" in ln] == [
        f".venv/bin/python -m conloop.cli size loops/tlquad.toml {kits} -o {DESIGN}"]
    assert not [ln for ln in lines if "rm " in ln and "designs/" in ln]


# --- design: make design's one command (conloop size) --------------------------------------------------


def size_root(tmp_path):
    return scratch(tmp_path, "loops/tlquad.toml", "kits", DESIGN)


def test_size_refused_loop_leaves_the_design(tmp_path, monkeypatch, capsys):
    """A typo in a current of the loop file: make design's command (both kits) exits 1, the design keeps
    its bytes."""
    root = size_root(tmp_path)
    loop = root / "loops/tlquad.toml"
    loop.write_text(loop.read_text().replace('M2 = "20e-9"', 'M2 = "20e-9*"', 1))
    monkeypatch.chdir(root)
    assert size.main(["loops/tlquad.toml", "--kit", "sky130", "--kit", "sg13g2", "-o", DESIGN]) == 1
    assert "conloop size: " in capsys.readouterr().err
    assert_unchanged(root, [DESIGN])


def test_size_changed_loop_one_kit_refused_saying_how_to_go_on(tmp_path, monkeypatch, capsys):
    """A changed lambda sized for one kit would mix two loops in the file: refused, naming what changed and
    each way on; the design keeps its bytes. Sized for every kit the file holds, it is replaced (what
    `rm -f` was for), and the other ways on work."""
    root = size_root(tmp_path)
    loop = root / "loops/tlquad.toml"
    loop.write_text(loop.read_text().replace('lambda = "1/4"', 'lambda = "1/2"', 1))
    monkeypatch.chdir(root)
    assert size.main(["loops/tlquad.toml", "--kit", "sky130"]) == 1
    err = capsys.readouterr().err
    assert "loop.lambda = 1/4 there, 1/2 from loops/tlquad.toml" in err
    for way in ("conloop size loops/tlquad.toml --kit sky130 --kit sg13g2 -o designs/tlquad.toml", "-o NEW.toml",
                "--no-write", "remove designs/tlquad.toml"):
        assert way in err, way
    assert_unchanged(root, [DESIGN])
    assert size.main(["loops/tlquad.toml", "--kit", "sky130", "--no-write"]) == 0
    assert size.main(["loops/tlquad.toml", "--kit", "sky130", "-o", "designs/new.toml"]) == 0
    assert_unchanged(root, [DESIGN])
    assert size.main(["loops/tlquad.toml", "--kit", "sky130,sg13g2", "-o", DESIGN]) == 0
    assert 'lambda = "1/2"' in (root / DESIGN).read_text()


def test_size_garbled_design_refused_for_one_kit_replaced_for_all(tmp_path, monkeypatch, capsys):
    root = size_root(tmp_path)
    (root / DESIGN).write_text("[loop\n")
    monkeypatch.chdir(root)
    assert size.main(["loops/tlquad.toml", "--kit", "sg13g2"]) == 1
    assert "garbled design file" in capsys.readouterr().err
    assert (root / DESIGN).read_text() == "[loop\n"
    assert size.main(["loops/tlquad.toml", "--kit", "sky130", "--kit", "sg13g2"]) == 0
    assert (root / DESIGN).read_bytes() == (ROOT / DESIGN).read_bytes()


# --- netlist: the quad's and the filter's writers -------------------------------------------------------

def test_quad_netlist_refused_design_leaves_the_netlist(tmp_path):
    root = scratch(tmp_path, DESIGN, "cells/sky130/tlquad.spice")
    design = root / DESIGN
    design.write_text(design.read_text().replace("M1 = 6", "M1 = 0", 1))
    with pytest.raises(ConloopError):
        generate.write_netlist(design, "sky130", root / "cells/sky130/tlquad.spice")
    assert_unchanged(root, ["cells/sky130/tlquad.spice"])


FILTER_CELLS = ("cells/sky130/loglpf.spice", "cells/sky130/loglpf_loads.toml", "cells/sky130/loglpf_bench.spice",
                "cells/sky130/loglpf_loops.toml")


def test_filter_netlist_fails_between_two_files_and_writes_nothing(tmp_path, monkeypatch):
    """loglpf.write_netlist with the benches' include failing to render (after the netlist and the loads):
    none of the four committed files is touched."""
    root = scratch(tmp_path, "designs/loglpf.toml", "filters/loglpf_circuit.toml", *FILTER_CELLS)

    def bench_text(*args):
        raise ConloopError("injected: the benches' include")
    monkeypatch.setattr(loglpf, "bench_text", bench_text)
    with pytest.raises(ConloopError, match="injected"):
        loglpf.write_netlist(root / "designs/loglpf.toml", "sky130", root / FILTER_CELLS[0],
                             root / "filters/loglpf_circuit.toml")
    assert_unchanged(root, FILTER_CELLS)


# --- caps and extract: the writers after the runs (the runs stood in for) ------------------------------

@pytest.fixture
def no_runs(monkeypatch):
    """No kit models and no ngspice: the writers' inputs are stood in for."""
    monkeypatch.setattr(Kit, "model_lines", lambda self, process: [])
    monkeypatch.setattr(extract, "ngspice_version", lambda: "ngspice-stand-in")


@pytest.mark.parametrize("fault", ["run", "record"])
def test_caps_refused_leaves_the_kit_file(tmp_path, monkeypatch, no_runs, fault):
    """A failed run, or a record that can't be written (a figure that is not finite): caps.toml keeps its
    bytes."""
    root = scratch(tmp_path, "kits/sky130/caps.toml", "kits/sky130/nfet_01v8.toml")

    def measure(kit, folder, workers, params_root):
        if fault == "run":
            raise ConloopError("injected: a failed run")
        return {"mim": {"c_area_ff_um2": float("nan")}}
    monkeypatch.setattr(caps, "measure", measure)
    with pytest.raises(ConloopError, match="injected" if fault == "run" else "not a finite number"):
        caps.write_caps("sky130", root / "kits", tmp_path / "work", root=root)
    assert_unchanged(root, ["kits/sky130/caps.toml"])


def test_extract_second_file_fails_and_the_first_is_kept(tmp_path, monkeypatch, no_runs):
    """The nfet's record is fine, the pfet's can't be written (a figure that is not finite): the nfet's
    committed file is not replaced either."""
    root = scratch(tmp_path, "kits/sky130/nfet_01v8.toml", "kits/sky130/pfet_01v8.toml")

    def measure_device(kit, device, work, full, workers):
        return {"weak": {"n_wi": float("nan") if device.short == "pfet_01v8" else 1.4}}
    monkeypatch.setattr(extract, "measure_device", measure_device)
    with pytest.raises(ConloopError, match="not a finite number"):
        extract.extract("sky130", out=root / "kits", work=tmp_path / "work", root=root)
    assert_unchanged(root, ["kits/sky130/nfet_01v8.toml", "kits/sky130/pfet_01v8.toml"])


# --- the messages a user reads (issue 21, item 5) -------------------------------------------------------

@pytest.mark.parametrize("command", ["synth", "size"])
def test_unknown_kit_names_the_kits_there_are(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    main, arg = (synth.main, "filters/loglpf.toml") if command == "synth" else (size.main, "loops/tlquad.toml")
    assert main([arg, "--kit", "nokit", "--no-write"]) == 1
    err = capsys.readouterr().err
    assert "unknown kit 'nokit'" in err and all(kit in err for kit in KITS)
    assert "section" not in err


def test_known_kit_without_a_section_is_told_apart(tmp_path, monkeypatch, capsys):
    root = synth_root(tmp_path)
    path = root / "filters/loglpf.toml"
    path.write_text(path.read_text().split("[sg13g2]")[0])
    monkeypatch.chdir(root)
    assert synth.main(["filters/loglpf.toml", "--kit", "sg13g2", "--no-write"]) == 1
    err = capsys.readouterr().err
    assert "no [sg13g2] section: sg13g2 is a kit conloop knows" in err and "sections for sky130" in err
    assert "unknown kit" not in err


def test_cut_filter_file_names_the_missing_keys(tmp_path, monkeypatch, capsys):
    """The filter file cut inside [sky130] (before its ic_max, as the issue's cut): the message names what
    the section lacks, plainly, with no empty 'unknown' list; a typo is named as the unknown key beside the
    key it lacks. Cut at its middle line (before any kit's section), synth names the section it lacks."""
    text = (ROOT / "filters/loglpf.toml").read_text()
    (tmp_path / "cut.toml").write_text(text[:text.index("\nic_max = ") + 1])
    with pytest.raises(ConloopError) as err:
        synth.load_filter(tmp_path / "cut.toml")
    message = str(err.value)
    assert "[sky130] lacks ic_max, leak_share_max_pct (" in message and "unknown" not in message
    (tmp_path / "typo.toml").write_text(text.replace("ic_max = 0.1", "icmax = 0.1", 1))
    with pytest.raises(ConloopError, match=r"\[sky130\] lacks ic_max and has the unknown key icmax \("):
        synth.load_filter(tmp_path / "typo.toml")
    lines = text.splitlines(keepends=True)
    (tmp_path / "half.toml").write_text("".join(lines[:len(lines) // 2]))
    monkeypatch.chdir(tmp_path)
    assert synth.main(["half.toml", "--kit", "sky130", "--no-write"]) == 1
    assert "no [sky130] section" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["synth", "size"])
def test_help_lists_the_kits_the_defaults_and_no_write(capsys, command):
    main = synth.main if command == "synth" else size.main
    with pytest.raises(SystemExit) as done:
        main(["--help"])
    assert done.value.code == 0
    out = " ".join(capsys.readouterr().out.split())
    assert all(kit in out for kit in KITS) and "--no-write" in out and "--kit sky130 --kit sg13g2" in out
    defaults = ("designs/<name>.toml", "predict/<name>_<kit>.toml") if command == "synth" else (
        "default: designs/<the loop's name>.toml",)
    assert all(d in out for d in defaults), defaults
