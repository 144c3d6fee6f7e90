"""The command line: the demo on both kits, and a bad kit refused with nothing written."""

import os

from conloop import cli


def test_demo_prints_the_filters_cutoffs(root, capsys, monkeypatch):
    """The main job: the 1 kHz filter for SKY130 at tt, each cutoff predicted beside simulated."""
    monkeypatch.chdir(root)
    assert cli.main(["demo"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("loglpf sky130 tt, ac bench at the predicted bias")
    cutoffs = [line.strip() for line in out if "predicted" in line and "simulated" in line]
    assert [line.split(":")[0] for line in cutoffs] == ["fc_300_hz", "fc_hz", "fc_3k_hz"]
    assert any(line.strip().startswith("gain_db = ") for line in out)


def test_demo_of_the_quad_prints_both_kits(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert cli.main(["demo", "--cell", "tlquad"]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if not line.startswith("  ")]
    assert [line.split(":")[0] for line in figures] == ["tlquad sky130 tt", "tlquad sg13g2 tt"]
    assert all("err_pct = " in line for line in figures)
    # each kit's figures come with its operating point, which the bench printed only because it held
    points = [line for line in out if line.startswith("  operating point:")]
    assert len(points) == 2 and all("I1 = 10.0000 nA, I2 = 20.0000 nA" in line for line in points)


def test_netlist_nokit_is_refused(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    out = tmp_path / "q.spice"
    assert cli.main(["netlist", "designs/tlquad.toml", "--kit", "nokit", "-o", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not os.path.exists(out)
