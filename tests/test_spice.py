"""The ngspice runner: figures parsed from `name = value`; errors, failed measures, missing or
garbled figures raise; one run folder a run; the seed is fixed."""

from pathlib import Path

import pytest

from conloop.spice import (Job, SpiceError, check_output, insert_at_marker, parse_figures, run,
                           run_many, set_params, with_seed)

DIVIDER = """divider: two resistors
* Measures the divider's output and current.
.param vin = 1.0
.param r_top = 1k
V1 a 0 {vin}
R1 a b {r_top}
R2 b 0 3k
.control
op
let vb = v(b)
let ia = -i(V1)*1e3
echo "vout_v = $&vb"
echo "iin_ma = $&ia"
.endc
.end
"""


def test_parse_figures():
    text = "noise\nvout_v = 0.75\n  iin_ma =  2.5e-1 \nother = x\n"
    assert parse_figures(text, ("vout_v", "iin_ma")) == {"vout_v": 0.75, "iin_ma": 0.25}


def test_last_print_of_a_name_counts():
    assert parse_figures("a = 1\na = 2\n", ("a",)) == {"a": 2.0}


def test_missing_figure_raises():
    with pytest.raises(SpiceError, match="no line 'b = number'"):
        parse_figures("a = 1\n", ("a", "b"))


@pytest.mark.parametrize("raw", ["", "abc", "1.0.0", "nan", "inf", "1e3x"])
def test_garbled_figure_raises(raw):
    with pytest.raises(SpiceError):
        parse_figures(f"a = {raw}\n", ("a",))


def test_error_line_raises():
    with pytest.raises(SpiceError, match="unknown subckt"):
        check_output("", "Error: unknown subckt: x1 a b nosuch\n", 0, "run")


def test_title_saying_error_is_not_an_error():
    check_output("Circuit: copy error of a mirror\n", "", 0, "run")


def test_failed_measure_raises():
    with pytest.raises(SpiceError, match="failed measure"):
        check_output(" meas op x find v(a) when v(a)=5 failed!\n", "", 0, "run")


def test_convergence_warning_is_not_a_failed_measure():
    check_output("Warning: Dynamic gmin stepping failed\n", "", 0, "run")


def test_nonzero_exit_raises():
    with pytest.raises(SpiceError, match="exited with 1"):
        check_output("", "", 1, "run")


def test_seed_goes_after_the_title():
    assert with_seed("title\nR1 a 0 1\n.end\n", 7).splitlines()[:2] == ["title", ".option seed=7"]
    with pytest.raises(SpiceError, match="empty deck"):
        with_seed("  \n", 1)


def test_set_params_and_marker():
    deck = set_params(DIVIDER, vin=2.0)
    assert ".param vin = 2.0" in deck and ".param r_top = 1k" in deck
    with pytest.raises(SpiceError, match="no line '.param nosuch"):
        set_params(DIVIDER, nosuch=1)
    with pytest.raises(SpiceError, match="no '\\* @models' line"):
        insert_at_marker(DIVIDER, "models", [".include x"])
    assert insert_at_marker("t\n* @models\n.end\n", "models", ["a", "b"]) == "t\na\nb\n.end\n"


def test_run_divider_against_hand_calculation(runs):
    # hand calculation: vout = 2 V * 3k / 4k = 1.5 V, current 2 V / 4 kohm = 0.5 mA
    figures = run(Job(set_params(DIVIDER, vin=2.0), ("vout_v", "iin_ma"), runs / "div"))
    assert figures["vout_v"] == pytest.approx(1.5, rel=1e-6)
    assert figures["iin_ma"] == pytest.approx(0.5, rel=1e-6)
    assert (runs / "div" / ".spiceinit").read_text().startswith("set num_threads=1")
    assert ".option seed=1" in (runs / "div" / "run.sp").read_text()


def test_run_with_ngspice_error_raises(runs):
    bad = DIVIDER.replace("R2 b 0 3k", "X2 b 0 nosuch")
    with pytest.raises(SpiceError, match="ngspice"):
        run(Job(bad, ("vout_v",), runs / "bad"))


def test_run_with_failed_measure_raises(runs):
    bad = DIVIDER.replace("op\n", "op\ndc V1 0 1 0.5\nmeas dc x when v(b)=5\n", 1)
    with pytest.raises(SpiceError, match="failed"):
        run(Job(bad, ("vout_v",), runs / "meas"))


def test_run_with_missing_figure_raises(runs):
    with pytest.raises(SpiceError, match="no line 'gain_db = number'"):
        run(Job(DIVIDER, ("gain_db",), runs / "miss"))


def test_run_many_in_separate_folders(runs):
    jobs = [Job(set_params(DIVIDER, vin=v), ("vout_v",), runs / f"v{v}") for v in (1.0, 4.0)]
    out = run_many(jobs, workers=2)
    assert [f["vout_v"] for f in out] == pytest.approx([0.75, 3.0])
    with pytest.raises(SpiceError, match="share a folder"):
        run_many([jobs[0], jobs[0]])


def test_missing_ngspice_raises(runs):
    with pytest.raises(SpiceError, match="not found"):
        run(Job(DIVIDER, ("vout_v",), runs / "x"), ngspice="nosuch-ngspice")
