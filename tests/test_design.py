"""Design files (the sizer's: [layout], and a section a kit with its unit and counts): read, and refused
when an entry is missing, garbled or out of range."""

from fractions import Fraction

import pytest

from conloop import ConloopError
from conloop.design import load_quad

GOOD = """[layout]
rows = 3
dummies_per_row_end = 1
[sky130]
device = "nmos"
w_um = 16.0
l_um = 20.0
[sky130.counts]
M1 = 6
M2 = 12
M3 = 1
M4 = 2
"""


def write(tmp_path, text):
    path = tmp_path / "d.toml"
    path.write_text(text)
    return path


def test_the_committed_design(root):
    d = load_quad(root / "designs/tlquad.toml", "sky130")
    assert d.counts == (6, 12, 1, 2) and d.lam == Fraction(1, 4) and d.units == 21
    g = load_quad(root / "designs/tlquad.toml", "sg13g2")
    assert g.lam == Fraction(1, 4) and g.units == 6 * 21       # the least counts x 6 on SG13G2


def test_a_kit_the_file_has_no_section_for(tmp_path):
    with pytest.raises(ConloopError, match=r"no \[sg13g2\] section: size the loop for sg13g2"):
        load_quad(write(tmp_path, GOOD), "sg13g2")


def test_lambda_is_exact(tmp_path):
    d = load_quad(write(tmp_path, GOOD.replace("M3 = 1", "M3 = 3")), "sky130")
    assert d.lam == Fraction(6 * 3, 12 * 2)


@pytest.mark.parametrize("old,new,msg", [
    ("w_um = 16.0", "w_um = 0", "sky130.w_um must be positive"),
    ("w_um = 16.0", "w_um = -1e-9", "sky130.w_um must be positive"),
    ("l_um = 20.0", 'l_um = "20"', "sky130.l_um must be a number"),
    ("M2 = 12", "M2 = 1.5", "sky130.counts.M2 must be a whole number"),
    ("M2 = 12", "M2 = 0", "sky130.counts.M2 must be positive"),
    ('device = "nmos"', 'device = "nfet"', "sky130.device must be nmos or pmos"),
    ("M4 = 2", "", "missing entry 'M4'"),
    ("M4 = 2", "M4 = 2\nM5 = 1", "unknown devices"),
    ("rows = 3", "rows = true", "layout.rows must be a number"),
    ("dummies_per_row_end = 1", "dummies_per_row_end = -1", "must be positive"),
])
def test_bad_entries(tmp_path, old, new, msg):
    with pytest.raises(ConloopError, match=msg):
        load_quad(write(tmp_path, GOOD.replace(old, new)), "sky130")


def test_zero_dummies_is_allowed(tmp_path):
    assert load_quad(write(tmp_path, GOOD.replace("end = 1", "end = 0")), "sky130").dummies_per_row_end == 0


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ConloopError, match="no such design file"):
        load_quad(tmp_path / "none.toml", "sky130")
    with pytest.raises(ConloopError, match="not TOML"):
        load_quad(write(tmp_path, "[sky130\nw_um = "), "sky130")
