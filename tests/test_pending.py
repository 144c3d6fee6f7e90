"""check-pending: missed stretch rows against signoff/pending, read from signoff's report.json.

A project made in a temporary folder: one configuration `quad` that includes its limits with two stretch
rows (area at most 10000 um2, swing within +-1 %) and one binding row, a report whose spec check carries
signoff's notes, and a pending list. Each case changes one of them.
"""

import json

import pytest

from conloop.pending import PendingError, check, digits_tolerance, main

LIMITS = """kind = "analog"
kit = "sky130"
[[spec]]
name = "err"
figure = "loop.err_pct"
min = -3
max = 3
[[spec]]
name = "area"
figure = "quad.area_um2"
max = 10000
stretch = true
[[spec]]
name = "swing_full"
figure = "loop.swing_full_err_pct"
min = -1
max = 1
stretch = true
"""
RUN = "signoff run signoff/quad.toml, 2026-12-20"
AREA_MISSED = "stretch row area, missed: 10000.5 um2 (at most 10000) at the bounding box of quad"
AREA_MET = "stretch row area, met: 9999.5 um2 (at most 10000) at the bounding box of quad"
SWING_MISSED = ("stretch row swing_full, missed: -1.004 % (at least -1, at most 1) at ss_cold; "
                "5 values from -1.004 to -0.2, 1 outside")
SWING_MET = "stretch row swing_full, met: -0.996 % (at least -1, at most 1) at ss_cold; 5 values from -0.996 to -0.2"
AREA_ROW = f"conloop:stretch:quad:area  10000.5 um2 (at most 10000) at the bounding box of quad; {RUN}"
SWING_ROW = f"conloop:stretch:quad:swing_full  -1.004 % (at least -1, at most 1) at ss_cold; {RUN}"


def project(tmp_path, notes, pending, report=None):
    """A project root with the configuration, its limits, a report with these notes, and a pending list."""
    (tmp_path / "signoff").mkdir(parents=True)
    (tmp_path / "signoff/quad.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/quad.toml").write_text('include = "signoff/quad.limits.toml"\n')
    (tmp_path / "signoff/pending").write_text("loglpf_sky130:*  not built\n" + "\n".join(pending) + "\n")
    folder = tmp_path / "build/signoff/quad"
    folder.mkdir(parents=True)
    if report is None:
        report = json.dumps({"checks": {"spec": {"status": "pass", "items": [], "notes": notes}}})
    (folder / "report.json").write_text(report)
    return tmp_path


def faults(tmp_path, notes, pending, **kw):
    return check(project(tmp_path, notes, pending, **kw), ["quad"])


def test_both_rows_missed_and_listed(tmp_path):
    assert faults(tmp_path, [AREA_MISSED, SWING_MISSED], [AREA_ROW, SWING_ROW]) == []


def test_row_just_missed_without_a_pending_row(tmp_path):
    found = faults(tmp_path, [AREA_MISSED, SWING_MISSED], [SWING_ROW])
    assert len(found) == 1 and "conloop:stretch:quad:area" in found[0] and "not on the pending list" in found[0]


def test_row_just_met_with_a_pending_row(tmp_path):
    found = faults(tmp_path, [AREA_MISSED, SWING_MET], [AREA_ROW, SWING_ROW])
    assert len(found) == 1 and "swing_full" in found[0] and "met now" in found[0]


def test_row_just_met_and_not_listed(tmp_path):
    assert faults(tmp_path, [AREA_MET, SWING_MET], []) == []


def test_met_on_the_schematic_only_is_still_open(tmp_path):
    note = SWING_MET.replace("met:", "met on the schematic:")
    found = faults(tmp_path, [AREA_MET, note], [])
    assert len(found) == 1 and "met on the schematic" in found[0]


def test_not_measured_needs_a_row_that_says_so(tmp_path):
    note = "stretch row area, not measured: there is no [[bench]] named quad yet"
    assert faults(tmp_path, [note, SWING_MET], [f"conloop:stretch:quad:area  not measured yet; {RUN}"]) == []
    assert "does not say so" in faults(tmp_path / "b", [note, SWING_MET],
                                       [f"conloop:stretch:quad:area  no bench; {RUN}"])[0]


@pytest.mark.parametrize("written,ok", [("10000.5", True), ("10001", True), ("10000.7", False), ("10002", False),
                                        ("1.00005e4", True), ("1.0002e4", False)])
def test_reason_gives_the_reports_figure(tmp_path, written, ok):
    row = AREA_ROW.replace("10000.5 um2", f"{written} um2")
    found = faults(tmp_path, [AREA_MISSED, SWING_MET], [row])
    assert (found == []) == ok, found


@pytest.mark.parametrize("old,new,words", [
    ("(at most 10000)", "(at most 9000)", "lacks the limit"),
    (RUN, "a run on the 20th", "does not name the run"),
    ("10000.5 um2", "area 10000.5 um2", "does not start with the figure"),
])
def test_reason_gives_limit_and_run(tmp_path, old, new, words):
    found = faults(tmp_path, [AREA_MISSED, SWING_MET], [AREA_ROW.replace(old, new)])
    assert len(found) == 1 and words in found[0], found


@pytest.mark.parametrize("row,words", [
    (f"conloop:stretch:quad:err  1 % (at least -3, at most 3); {RUN}", "not a stretch row of quad"),
    (f"conloop:stretch:other:area  1 um2 (at most 10000); {RUN}", "no report of other was checked"),
    ("conloop:stretch:quad:*  whatever", "not a wildcard"),
])
def test_pending_row_that_names_nothing_checked(tmp_path, row, words):
    found = faults(tmp_path, [AREA_MET, SWING_MET], [row])
    assert any(words in fault for fault in found), found


def test_stretch_row_without_a_note(tmp_path):
    found = faults(tmp_path, [AREA_MET], [])
    assert found == ["quad: the report's spec check has no note on stretch row swing_full"]


def test_missing_report(tmp_path):
    root = project(tmp_path, [], [])
    (root / "build/signoff/quad/report.json").unlink()
    with pytest.raises(PendingError, match="no report; run `signoff run signoff/quad.toml` first"):
        check(root, ["quad"])


@pytest.mark.parametrize("report,words", [
    ('{"checks": {"spec": {"notes": ["stretch row area, mis', "unreadable report"),
    ("", "unreadable report"),
    (json.dumps({"checks": {"lock": {}}}), "no spec check"),
    (json.dumps({"checks": {"spec": {"status": "fail"}}}), "no spec check with notes"),
    (json.dumps(["not", "a", "report"]), "no spec check"),
    (json.dumps({"checks": {"spec": {"notes": ["stretch row area missed 3 um2"]}}}), "can't read the note"),
])
def test_garbled_report(tmp_path, report, words):
    with pytest.raises(PendingError, match=words):
        check(project(tmp_path, [], [], report=report), ["quad"])


def test_missing_pending_list_and_no_configuration(tmp_path):
    root = project(tmp_path, [AREA_MET, SWING_MET], [])
    with pytest.raises(PendingError, match="no configuration"):
        check(root, [])
    (root / "signoff/pending").unlink()
    with pytest.raises(PendingError, match="no pending list"):
        check(root, ["quad"])


def test_row_listed_twice(tmp_path):
    with pytest.raises(PendingError, match="listed twice"):
        faults(tmp_path, [AREA_MISSED, SWING_MET], [AREA_ROW, AREA_ROW])


@pytest.mark.parametrize("number,tolerance", [("11747", 0.5), ("-4.89", 0.005), ("0.5", 0.05),
                                              ("1.2e3", 50), ("3E-2", 0.005)])
def test_digits_tolerance(number, tolerance):
    assert digits_tolerance(number) == pytest.approx(tolerance)


def test_command_line_exit_codes(tmp_path, monkeypatch, capsys):
    root = project(tmp_path, [AREA_MISSED, SWING_MET], [AREA_ROW])
    monkeypatch.chdir(root)
    assert main(["quad"]) == 0
    (root / "signoff/pending").write_text("loglpf_sky130:*  not built\n")
    assert main(["quad"]) == 1
    assert "not on the pending list" in capsys.readouterr().err
    assert main(["nothing"]) == 1
