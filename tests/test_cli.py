"""The command line: the demo on both kits, and a bad kit refused with nothing written."""

import os

from conloop import cli


def test_demo_prints_both_kits(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert cli.main(["demo"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in out] == ["tlquad sky130 tt", "tlquad sg13g2 tt"]
    assert all("err_pct = " in line for line in out)


def test_netlist_nokit_is_refused(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    out = tmp_path / "q.spice"
    assert cli.main(["netlist", "designs/tlquad.toml", "--kit", "nokit", "-o", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not os.path.exists(out)
