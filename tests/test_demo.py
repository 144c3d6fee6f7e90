"""The demo (conloop demo, issue 21 item 4) without ngspice: every input checked before any simulation, the
table of figures against the specification's rows, and the first error line of a failed run.

The input checks run the demo in a copy of its inputs with the netlister and conloop.spice's runner
replaced by stand-ins that fail the test if called: a refused input must stop before either."""

import math
import re
import shutil

import pytest

from conloop import ConloopError, cli, demo, spice
from conloop.demo import Row, judge_table, pending_row, spec_rows
from conloop.spice import Job, SpiceError, check_output, first_error_line

INPUTS = ("designs/loglpf.toml", "filters/loglpf_circuit.toml", "predict/loglpf_sky130.toml",
          "predict/loglpf_sky130.spice", "benches/loglpf_ac.sp", "signoff/loglpf_sky130.toml",
          "signoff/loglpf_sky130.limits.toml", "signoff/pending")
PRED, BENCH_BIAS = "predict/loglpf_sky130.toml", "predict/loglpf_sky130.spice"

# a run's output as spice.run writes it (run.out) when the benches' bias file was cut in half: ngspice's
# causes on stderr, then its generic closing line; the title echoed on stdout says "error" and is not one
RUN_OUT = """Note: Compatibility modes selected: hs a
Circuit: loglpf ac bench: an error budget title
option SCALE: Scale is set to 1e-06 for instance and model parameters

--- stderr ---
Netlist line no. 81:
Undefined parameter [ibias_300_na]
Netlist line no. 81:
 Expression err: optran_frac*t_start_ms_na/ibias_300_na*1m
Warning: the error of a warning
ERROR: fatal error in ngspice, exit(1)
"""


@pytest.fixture
def demo_copy(root, tmp_path, monkeypatch):
    """The demo's inputs copied into a folder of their own, the working folder; netlisting and ngspice
    replaced by stand-ins that fail the test if called."""
    for name in INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    monkeypatch.chdir(tmp_path)

    def never(*args, **kwargs):
        raise AssertionError("the demo went on to netlist or simulate past a refused input")

    monkeypatch.setattr(demo, "write_cell", never)
    monkeypatch.setattr(spice, "run", never)
    return tmp_path


def _edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def _line(path, key, new):
    """The file with the line that starts with `key` replaced by `new` (None: removed)."""
    lines = [line for line in path.read_text().splitlines(keepends=True)]
    hits = [i for i, line in enumerate(lines) if line.startswith(key)]
    assert len(hits) == 1, key
    lines[hits[0]] = "" if new is None else new + "\n"
    path.write_text("".join(lines))


def _half(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


CASES = {
    # the prediction file (predict/loglpf_sky130.toml)
    "toml_cut_in_half": (lambda d: _half(d / PRED), PRED, "cannot read the prediction file"),
    "toml_garbled_key": (lambda d: _line(d / PRED, "ibias_1k_na", "ibias_1k"), PRED, "cannot read the prediction"),
    "bias_negative": (lambda d: _line(d / PRED, "ibias_1k_na", "ibias_1k_na = -12.061159"), PRED, "ibias_1k_na = -12"),
    "bias_zero": (lambda d: _line(d / PRED, "ibias_300_na", "ibias_300_na = 0.0"), PRED, "ibias_300_na = 0.0"),
    "bias_inf": (lambda d: _line(d / PRED, "ibias_3k_na", "ibias_3k_na = inf"), PRED, "ibias_3k_na = inf"),
    "bias_nan": (lambda d: _line(d / PRED, "ibias_3k_na", "ibias_3k_na = nan"), PRED, "ibias_3k_na = nan"),
    "bias_string": (lambda d: _line(d / PRED, "ibias_1k_na", 'ibias_1k_na = "12"'), PRED, "ibias_1k_na = '12'"),
    "bias_missing": (lambda d: _line(d / PRED, "ibias_1k_na", None), PRED, r"\[bias\] lacks ibias_1k_na"),
    "iq_missing": (lambda d: _line(d / PRED, "iq_over_io", None), PRED, r"\[bias\] lacks iq_over_io"),
    "fc_missing": (lambda d: _line(d / PRED, "fc_1k_hz", None), PRED, r"\[predict\] lacks fc_1k_hz"),
    "toml_missing": (lambda d: (d / PRED).unlink(), PRED, "no such prediction file"),
    "digest_other": (lambda d: _edit(d / PRED, 'sizes_digest = "', 'sizes_digest = "0'), PRED, "of other sizes"),
    # the benches' copy of the bias (predict/loglpf_sky130.spice)
    "spice_cut_in_half": (lambda d: _half(d / BENCH_BIAS), BENCH_BIAS, "no line '.param ibias_300_na"),
    "spice_param_missing": (lambda d: _line(d / BENCH_BIAS, ".param iq_over_io", None), BENCH_BIAS,
                            "no line '.param iq_over_io"),
    "spice_param_twice": (lambda d: _edit(d / BENCH_BIAS, ".param iq_over_io", ".param iq_over_io = 3\n.param iq_over_io"),
                          BENCH_BIAS, "2 lines '.param iq_over_io"),
    "spice_param_cut": (lambda d: _line(d / BENCH_BIAS, ".param ibias_3k_na", ".param ibias_3k_na ="), BENCH_BIAS,
                        "ibias_3k_na =' is not a positive finite number"),
    "spice_param_negative": (lambda d: _line(d / BENCH_BIAS, ".param ibias_1k_na", ".param ibias_1k_na = -12.061159"),
                             BENCH_BIAS, "not a positive finite number"),
    "spice_param_other": (lambda d: _line(d / BENCH_BIAS, ".param ibias_3k_na", ".param ibias_3k_na = 38.9"),
                          BENCH_BIAS, "ibias_3k_na = 38.9, but the prediction file's"),
    "spice_missing": (lambda d: (d / BENCH_BIAS).unlink(), BENCH_BIAS, "no such file of the benches' bias"),
    # the design, the circuit, the bench, the rows and the pending list
    "design_missing": (lambda d: (d / "designs/loglpf.toml").unlink(), "designs/loglpf.toml", "no such design file"),
    "design_no_section": (lambda d: (d / "designs/loglpf.toml").write_text(
        (d / "designs/loglpf.toml").read_text().replace("[sky130", "[sky130x")), "designs/loglpf.toml",
                          r"no \[sky130\] section"),
    "circuit_cut_in_half": (lambda d: _half(d / "filters/loglpf_circuit.toml"), "filters/loglpf_circuit.toml", ""),
    "bench_missing": (lambda d: (d / "benches/loglpf_ac.sp").unlink(), "benches/loglpf_ac.sp", "no such bench"),
    "limits_missing": (lambda d: (d / "signoff/loglpf_sky130.limits.toml").unlink(),
                       "signoff/loglpf_sky130.limits.toml", "no such specification"),
    "limits_row_without_limits": (lambda d: _edit(d / "signoff/loglpf_sky130.limits.toml", "max = 1.0\nunit = \"dB\"",
                                                  "unit = \"dB\""), "signoff/loglpf_sky130.limits.toml",
                                  "peaking.*neither min nor max"),
    "pending_missing": (lambda d: (d / "signoff/pending").unlink(), "signoff/pending", "no such pending list"),
}


@pytest.mark.parametrize("case", CASES)
def test_a_bad_input_is_one_line_before_any_simulation(demo_copy, capsys, case):
    """Each bad input: one line `conloop: FILE: ...` on stderr, exit 1, nothing on stdout, and neither the
    netlister nor ngspice called (the stand-ins would fail the test)."""
    spoil, path, words = CASES[case]
    spoil(demo_copy)
    assert cli.main(["demo"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.startswith(f"conloop: {path}"), err
    assert not words or re.search(words, err), err


def test_the_committed_inputs_pass_the_checks(demo_copy):
    """The committed files pass: the checks refuse what is wrong, not what is there."""
    values = demo.check_loglpf_inputs("sky130")
    assert set(values) == {"ibias_300_na", "ibias_1k_na", "ibias_3k_na", "iq_over_io", "fc_1k_hz"}
    assert all(math.isfinite(v) and v > 0 for v in values.values())


def test_the_quads_demo_reads_its_rows_before_any_simulation(demo_copy, capsys):
    """The quad's demo: a missing pending list refuses before any netlist or run."""
    (demo_copy / "signoff/pending").unlink()
    assert cli.main(["demo", "--cell", "tlquad"]) == 1
    assert capsys.readouterr().err.startswith("conloop: signoff/pending: no such pending list")


# --- the table --------------------------------------------------------------------------------------------

BOTH = Row("fc_typ", "fc_hz", 850.0, 1150.0, "Hz")
MIN_ONLY = Row("rolloff", "atten_10fc_db", 34.0, None, "dB")
MAX_ONLY = Row("peaking", "peak_db", None, 1.0, "dB")
STATISTIC = Row("gain", "gain_db", -1.5, 1.5, "dB", statistic="mean +-3 sigma of 40 mismatch samples")
KEYS = {"loglpf_sky130:spec:fc_typ/schematic", "conloop:stretch:tlquad_sky130:loop_swing_full", "loglpf_sg13g2:*"}


@pytest.mark.parametrize("row, inside, outside", [
    (BOTH, 1150.0, 1150.0 * (1 + 1e-9)), (BOTH, 850.0, 850.0 * (1 - 1e-9)),
    (MIN_ONLY, 34.0, 34.0 - 1e-9), (MAX_ONLY, 1.0, 1.0 + 1e-9)])
def test_a_row_holds_its_ends_and_not_past_them(row, inside, outside):
    assert row.met(inside) and not row.met(outside)


def test_limits_read_as_the_specification_writes_them():
    assert (BOTH.limit, MIN_ONLY.limit, MAX_ONLY.limit) == ("850 to 1150 Hz", "at least 34 dB", "at most 1 dB")


def _table(figures, rows=(BOTH, MIN_ONLY, MAX_ONLY, STATISTIC), predicted=None):
    lines, missed = judge_table(list(rows), figures, "loglpf_sky130", KEYS, predicted)
    return {line.split()[0]: line for line in lines[1:] if not line.startswith("  not judged")}, lines, missed


def test_table_rows_met_and_missed_with_and_without_a_pending_line():
    """A value just inside each limit is met; just outside, missed: the row with a pending line names it,
    the one without says it is not on the pending list. The statistic row is not judged by one run."""
    rows, lines, missed = _table({"fc_hz": 1150.0, "atten_10fc_db": 34.0, "peak_db": 1.0, "gain_db": 9.0})
    assert missed == 0 and all(line.rstrip().endswith("met") for line in rows.values())
    rows, lines, missed = _table({"fc_hz": 1150.2, "atten_10fc_db": 33.99, "peak_db": 1.01, "gain_db": 0.0},
                                 predicted={"fc_hz": 1000.0})
    assert missed == 3
    assert rows["fc_typ"].endswith("missed; pending: loglpf_sky130:spec:fc_typ/schematic")
    assert "1000 Hz" in rows["fc_typ"] and "1150.2 Hz (+15.0 %)" in rows["fc_typ"]
    assert rows["rolloff"].endswith("missed; not on the pending list")
    assert rows["peaking"].endswith("missed; not on the pending list")
    assert "gain" not in rows
    assert any(line.startswith("  not judged here: gain") and "40 mismatch samples" in line for line in lines)
    assert lines[0].split() == ["row", "figure", "limit", "predicted", "simulated", "verdict"]


def test_table_names_figures_in_plain_words_not_bench_names():
    rows, lines, _ = _table({"fc_hz": 1000.0, "atten_10fc_db": 40.0, "peak_db": 0.1})
    assert "roll-off at 10 x cutoff, 1 kHz bias" in rows["rolloff"] and "atten_10fc_db" not in rows["rolloff"]
    # no predictions: no predicted column
    assert lines[0].split() == ["row", "figure", "limit", "simulated", "verdict"]


def test_a_row_whose_figure_did_not_run_is_not_judged():
    rows, _, missed = _table({"fc_hz": 1000.0}, rows=(BOTH, MIN_ONLY))
    assert missed == 0 and rows["rolloff"].endswith("not measured by this run")


def test_a_missed_stretch_row_says_so():
    row = Row("loop_swing_full", "swing_full_err_pct", -1.0, 1.0, "%", stretch=True)
    lines, missed = judge_table([row], {"swing_full_err_pct": -3.6}, "tlquad_sky130", KEYS)
    assert missed == 1 and lines[1].endswith("missed (stretch row); pending: conloop:stretch:tlquad_sky130:loop_swing_full")


def test_pending_row_lookup():
    assert pending_row(KEYS, "loglpf_sky130", "fc_typ") == "loglpf_sky130:spec:fc_typ/schematic"
    assert pending_row(KEYS, "loglpf_sky130", "peaking") is None
    assert pending_row(KEYS, "loglpf_sg13g2", "fc_typ") == "loglpf_sg13g2:*"


def test_spec_rows_at_tt_from_the_committed_configuration(root):
    """The ac rows that hold at tt: the specification's (the locked limits) then the project's own."""
    rows = spec_rows(root / "signoff/loglpf_sky130.toml", "ac", "tt", root)
    assert [row.name for row in rows] == ["fc_typ", "fc_corners", "fc_300_typ", "fc_300_corners", "fc_3k_typ",
                                          "fc_3k_corners", "gain", "gain_corners", "peaking", "rolloff",
                                          "rolloff_300", "rolloff_3k"]
    assert [row.name for row in rows if row.statistic] == ["gain"]
    assert not any(row.name == "fc_typ" for row in spec_rows(root / "signoff/loglpf_sky130.toml", "ac", "ss_hot", root))
    quad = spec_rows(root / "signoff/tlquad_sky130.toml", "loop", "tt", root)
    assert {row.figure for row in quad} == {"err_pct", "swing_err_pct", "swing_full_err_pct"}


def test_spec_rows_refuse_a_garbled_file(tmp_path):
    (tmp_path / "c.toml").write_text('[[spec]]\nname = "x"\nfigure = "ac.fc_hz"\nmin = "low"\n')
    with pytest.raises(ConloopError, match=r"c.toml: \[\[spec\]\] row 1 \(x\): min = 'low' is not a finite number"):
        spec_rows(tmp_path / "c.toml", "ac", "tt", tmp_path)
    (tmp_path / "c.toml").write_text('[[spec]]\nname = "x"\nfigure = "ac.fc_hz"\n')
    with pytest.raises(ConloopError, match="neither min nor max"):
        spec_rows(tmp_path / "c.toml", "ac", "tt", tmp_path)
    (tmp_path / "c.toml").write_text('[[spec]\n')
    with pytest.raises(ConloopError, match="cannot read the sign-off configuration"):
        spec_rows(tmp_path / "c.toml", "ac", "tt", tmp_path)


# --- ngspice's failure: its first error line and the run folder -------------------------------------------

def test_first_error_line_passes_the_title_warnings_and_the_generic_line():
    assert first_error_line(RUN_OUT) == "Undefined parameter [ibias_300_na]"
    assert first_error_line("Circuit: an error title\nERROR: fatal error in ngspice, exit(1)\n") is None
    assert first_error_line("Error on line 3: unknown subckt x1\n") == "Error on line 3: unknown subckt x1"


def test_check_output_gives_the_cause_before_the_generic_line():
    stdout, _, stderr = RUN_OUT.partition("--- stderr ---")
    with pytest.raises(SpiceError, match=r"^build/x: ngspice: Undefined parameter \[ibias_300_na\] \(the first "
                                         r"error line; ngspice ended with 'ERROR: fatal error in ngspice"):
        check_output(stdout, stderr, 1, "build/x")
    with pytest.raises(SpiceError, match=r"exited with 1: Undefined parameter \[ibias_300_na\]$"):
        check_output("", "Undefined parameter [ibias_300_na]\n", 1, "build/x")


def test_a_failed_run_names_its_first_error_line_and_its_folder(tmp_path, monkeypatch):
    """demo._run on a stand-in runner that writes RUN_OUT as run.out and raises as the runner does."""
    folder = tmp_path / "build/demo/run"

    def stand_in(job):
        job.folder.mkdir(parents=True)
        (job.folder / "run.out").write_text(RUN_OUT)
        raise SpiceError(f"{job.folder}: ngspice: ERROR: fatal error in ngspice, exit(1)")

    monkeypatch.setattr(spice, "run", stand_in)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ConloopError) as caught:
        demo._run([Job(deck="title\n.end\n", figures=("fc_hz",), folder=folder)])
    message = str(caught.value)
    assert message.startswith("the bench failed in ngspice: Undefined parameter [ibias_300_na]; ")
    assert "the run folder: build/demo/run " in message and "\n" not in message
