"""The command line: the demo on both kits, and a bad kit refused with nothing written."""

import os

from conloop import cli


def test_demo_prints_the_filters_cutoffs(root, capsys, monkeypatch):
    """The main job: the 1 kHz filter for SKY130 at tt, a table of each row that holds at tt with its limit,
    each cutoff predicted beside simulated, met or missed; then the run folder and the sign-off command."""
    monkeypatch.chdir(root)
    assert cli.main(["demo"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("loglpf sky130 at tt: the ac bench at the predicted bias")
    rows = {line.split()[0]: line for line in out[2:] if line.startswith("  ") and not line.startswith("  not ")}
    assert list(rows) == ["fc_typ", "fc_corners", "fc_300_typ", "fc_300_corners", "fc_3k_typ", "fc_3k_corners",
                          "gain_corners", "peaking", "rolloff", "rolloff_300", "rolloff_3k"]
    for name, want in (("fc_typ", "1000 Hz"), ("fc_300_typ", "300 Hz"), ("fc_3k_typ", "3000 Hz")):
        assert want in rows[name]
    assert all(line.rstrip().endswith("met") or " missed; " in line for line in rows.values())
    assert any(line.startswith("run folder: build/demo/loglpf_sky130/run") for line in out)
    assert "signoff run signoff/loglpf_sky130.toml" in out[-1] and "SIGNOFF PASS" in out[-1]


def test_demo_of_the_quad_prints_both_kits(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert cli.main(["demo", "--cell", "tlquad"]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if line.startswith("tlquad ")]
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
