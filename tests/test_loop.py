"""The loop as its equation (conloop.loop): the quad's currents and sensitivities against hand
calculations, the largest and smallest currents and where, the pick in both orders, every refusal of
the loader with a case just past each limit, and the other two loop files (x100, the SG13G2 diode).

Hand values of the quad (loops/tlquad.toml): I1 = 10 nA (1 + m), I2 = 20 nA, I3 + I4 = 5 nA and
I1 I3 = I2 I4 / 4, so I3 = 5 nA * 5 nA / (I1 + 5 nA):
    m = 0:    I1 = 10 nA, I3 = 5/3 nA, I4 = 10/3 nA
    m = +0.5: I1 = 15 nA, I3 = 1.25 nA, I4 = 3.75 nA
    m = -0.5: I1 = 5 nA,  I3 = 2.5 nA,  I4 = 2.5 nA
"""

import math
from pathlib import Path

import pytest
import sympy as sp

from conloop import ConloopError
from conloop import loop as lp

ROOT = Path(__file__).resolve().parents[1]

NA = 1e-9
QUAD_PATH = ROOT / "loops" / "tlquad.toml"
QUAD = QUAD_PATH.read_text()


def write(folder, text, name="loop.toml"):
    path = folder / name
    path.write_text(text)
    return path


def quad_with(folder, *edits):
    """The quad's file with (old, new) text edits; each old must be in it once."""
    text = QUAD
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return write(folder, text)


@pytest.fixture(scope="module")
def quad():
    return lp.load_loop(QUAD_PATH)


# --- the quad against the hand values ---

def test_quad_as_read(quad):
    assert quad.name == "tlquad" and quad.device == "nmos"
    assert quad.lam == sp.Rational(1, 4) and isinstance(quad.lam, sp.Rational)
    assert quad.devices == ("M1", "M3", "M2", "M4")
    assert quad.clockwise == ("M1", "M3") and quad.counterclockwise == ("M2", "M4")
    assert quad.diodes == ()
    assert quad.signals == {"m": (-0.5, 0.0, 0.5)}
    assert quad.temp_c == (-40.0, 85.0)
    assert quad.target_3sigma_pct == 3.0 and quad.ic_max == 0.1
    assert quad.layout == {"rows": 3, "dummies_per_row_end": 1}
    assert quad.about.startswith("tlquad: loop B of the filter") and "section 5.3" in quad.about


def test_quad_quiescent_by_hand(quad):
    q = quad.quiescent()
    assert list(q) == list(quad.devices)
    assert q["M1"] == pytest.approx(10 * NA, rel=1e-12)
    assert q["M2"] == pytest.approx(20 * NA, rel=1e-12)
    assert q["M3"] == pytest.approx(5 / 3 * NA, rel=1e-12)
    assert q["M4"] == pytest.approx(10 / 3 * NA, rel=1e-12)
    assert quad.currents() == q


@pytest.mark.parametrize("m,i1,i3,i4", [(0.5, 15.0, 1.25, 3.75), (-0.5, 5.0, 2.5, 2.5)])
def test_quad_currents_at_the_range_ends_by_hand(quad, m, i1, i3, i4):
    i = quad.currents({"m": m})
    assert i["M1"] == pytest.approx(i1 * NA, rel=1e-12)
    assert i["M2"] == pytest.approx(20 * NA, rel=1e-12)
    assert i["M3"] == pytest.approx(i3 * NA, rel=1e-12)
    assert i["M4"] == pytest.approx(i4 * NA, rel=1e-12)
    # the loop equation and the constraint hold
    assert i["M1"] * i["M3"] == pytest.approx(0.25 * i["M2"] * i["M4"], rel=1e-12)
    assert i["M3"] + i["M4"] == pytest.approx(5 * NA, rel=1e-12)


def test_quad_sensitivities_by_hand_and_to_first_order(quad):
    s = quad.sensitivities()
    assert s == {"M1": 1.0, "M3": 1.0, "M2": -1.0, "M4": -1.0}
    # a second check: perturb each current by 1 + eps_k at fixed V_GS and take ln E directly
    q = quad.quiescent()
    eps = {"M1": 1e-4, "M3": -2e-4, "M2": 3e-4, "M4": 0.5e-4}
    i = {dev: q[dev] * (1 + eps[dev]) for dev in q}
    ln_e = math.log(i["M1"] * i["M3"] / (0.25 * i["M2"] * i["M4"]))
    assert ln_e == pytest.approx(sum(s[d] * eps[d] for d in eps), rel=1e-3)
    assert ln_e == pytest.approx((1 - 2 - 3 - 0.5) * 1e-4, rel=1e-3)   # by hand: +M1 +M3 -M2 -M4


def test_quad_largest_and_smallest_currents_and_where(quad):
    largest = quad.largest_currents()
    assert list(largest) == list(quad.devices)
    assert largest["M1"][0] == pytest.approx(15 * NA, rel=1e-12) and largest["M1"][1] == {"m": 0.5}
    assert largest["M3"][0] == pytest.approx(2.5 * NA, rel=1e-12) and largest["M3"][1] == {"m": -0.5}
    assert largest["M4"][0] == pytest.approx(3.75 * NA, rel=1e-12) and largest["M4"][1] == {"m": 0.5}
    # a constant current: the first grid point on the tie
    assert largest["M2"][0] == pytest.approx(20 * NA, rel=1e-12) and largest["M2"][1] == {"m": -0.5}
    smallest = quad.smallest_currents()
    assert smallest["M1"][0] == pytest.approx(5 * NA, rel=1e-12) and smallest["M1"][1] == {"m": -0.5}
    assert smallest["M3"][0] == pytest.approx(1.25 * NA, rel=1e-12) and smallest["M3"][1] == {"m": 0.5}
    assert smallest["M4"][0] == pytest.approx(2.5 * NA, rel=1e-12) and smallest["M4"][1] == {"m": -0.5}
    # the grid's two ends alone give the same here (every current is monotonic in m)
    assert quad.largest_currents(points=2)["M1"][1] == {"m": 0.5}


def test_largest_current_inside_the_range(runs):
    # I1 = 10 nA (2 - 4 m^2): 20 nA at m = 0, 10 nA at both ends; the 41-point grid holds m = 0
    loop = lp.load_loop(quad_with(runs, ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(2 - 4*m**2)"')))
    value, at = loop.largest_currents()["M1"]
    assert value == pytest.approx(20 * NA, rel=1e-12) and at == {"m": 0.0}
    value, at = loop.smallest_currents()["M1"]
    assert value == pytest.approx(10 * NA, rel=1e-12) and at == {"m": -0.5}   # the first of the two ends


def test_two_signals_grid_and_where(runs):
    # I2 = 20 nA (1 + k), k in 0..1: largest I2 at k = 1 for any m (first: m = -0.5), largest I1 at m = 0.5
    path = quad_with(runs, ('M2 = "20e-9"', 'M2 = "20e-9*(1 + k)"'),
                     ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }",
                      "m = { min = -0.5, max = 0.5, quiescent = 0.0 }\nk = { min = 0.0, max = 1.0, quiescent = 0.5 }"))
    loop = lp.load_loop(path)
    largest = loop.largest_currents(points=5)
    assert largest["M2"] == (pytest.approx(40 * NA, rel=1e-12), {"m": -0.5, "k": 1.0})
    assert largest["M1"] == (pytest.approx(15 * NA, rel=1e-12), {"m": 0.5, "k": 0.0})
    assert loop.quiescent()["M2"] == pytest.approx(30 * NA, rel=1e-12)
    # the grid is refused past its count: 1000 x 1000 points
    with pytest.raises(ConloopError, match="more than 200000"):
        loop.largest_currents(points=1000)


@pytest.mark.parametrize("points", [1, 0, 2.5, True, "41"])
def test_grid_points_refused(quad, points):
    with pytest.raises(ConloopError, match="at least 2 points"):
        quad.largest_currents(points=points)


def test_currents_at_a_point_refusals_and_the_range_end(quad):
    assert quad.currents({"m": 0.5})["M1"] == pytest.approx(15 * NA)        # the end itself
    with pytest.raises(ConloopError, match="m = 0.500001 is outside its range -0.5 to 0.5"):
        quad.currents({"m": 0.500001})
    with pytest.raises(ConloopError, match="m = -0.500001 is outside"):
        quad.currents({"m": -0.500001})
    with pytest.raises(ConloopError, match="unknown signal 'q'"):
        quad.currents({"q": 0.0})
    with pytest.raises(ConloopError, match="not a finite number"):
        quad.currents({"m": float("nan")})


# --- the pick, in both orders ---

@pytest.mark.parametrize("values", [[(1.0, {"m": -1.0}), (2.0, {"m": 1.0})],
                                    [(2.0, {"m": 1.0}), (1.0, {"m": -1.0})]])
def test_pick_largest_and_smallest_in_both_orders(values):
    assert lp.pick_largest(values) == (2.0, {"m": 1.0})
    assert lp.pick_smallest(values) == (1.0, {"m": -1.0})


def test_pick_tie_first_and_refusals():
    assert lp.pick_largest([(3.0, {"m": 0.0}), (3.0, {"m": 1.0})]) == (3.0, {"m": 0.0})
    assert lp.pick_smallest([(3.0, {"m": 0.0}), (3.0, {"m": 1.0})]) == (3.0, {"m": 0.0})
    with pytest.raises(ConloopError, match="no values"):
        lp.pick_largest([])
    with pytest.raises(ConloopError, match="not a finite number"):
        lp.pick_largest([(1.0, {}), (float("nan"), {"m": 0.0})])
    with pytest.raises(ConloopError, match="not a finite number"):
        lp.pick_smallest([(float("inf"), {}), (1.0, {})])


# --- refusals of the loader, each with the case just inside its limit ---

def test_missing_and_garbled_files(runs):
    with pytest.raises(ConloopError, match="no such loop file"):
        lp.load_loop(runs / "absent.toml")
    with pytest.raises(ConloopError, match="cannot read"):
        lp.load_loop(runs)                                  # a folder
    with pytest.raises(ConloopError, match="not TOML"):
        lp.load_loop(write(runs, QUAD.replace('name = "tlquad"', 'name = "tlquad')))
    bad_utf8 = runs / "bytes.toml"
    bad_utf8.write_bytes(b"name = \"\xff\"\n")
    with pytest.raises(ConloopError, match="cannot read"):
        lp.load_loop(bad_utf8)


REFUSALS = [
    # (old text, new text, what the message says)
    ("[target]\n", "[targets]\n", r"unknown entries \['targets'\]"),
    ('name = "tlquad"\n', "", "missing entry 'name'"),
    ('name = "tlquad"', 'name = "../tlquad"', "name must be"),
    ('device = "nmos"', 'device = "cmos"', "device must be nmos or pmos"),
    ('lambda = "1/4"', 'lambda = "0"', "lambda .* above zero"),
    ('lambda = "1/4"', 'lambda = "-1/4"', "lambda .* above zero"),
    ('lambda = "1/4"', "lambda = 0.0", "lambda .* above zero"),
    ('lambda = "1/4"', 'lambda = "1/0"', "not a number or fraction"),
    ('lambda = "1/4"', 'lambda = "quarter"', "number or a fraction"),
    ('lambda = "1/4"', "lambda = true", "number or a fraction"),
    ('clockwise = ["M1", "M3"]', 'clockwise = ["M1", "M3", "M5"]', "unbalanced loop: 3 clockwise"),
    ('clockwise = ["M1", "M3"]', 'clockwise = ["M1"]', "unbalanced loop: 1 clockwise"),
    ('clockwise = ["M1", "M3"]', "clockwise = []", "non-empty list"),
    ('clockwise = ["M1", "M3"]', 'clockwise = ["M1", "M1"]', "names M1 twice"),
    ('clockwise = ["M1", "M3"]', 'clockwise = ["M1", "M2"]', r"\['M2'\] in both"),
    ('M4 = "solve"', 'M4 = "solve"\nM5 = "1e-9"', r"\['M5'\], in neither"),
    ('M4 = "solve"\n', "", "M4 has no current"),
    ('M4 = "solve"', 'M4 = ""', "M4 has no current"),
    ('M2 = "20e-9"', 'M2 = "-20e-9"', r"current of M2 reaches zero or below: -2e-08 A at m = -0.5"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*sqrt(m)"', "current of M1 reaches zero or below: not a real number at m = -0.5"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(1 + q)"', r"unknown symbol\(s\) \['q'\]"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*cosh(m)"', r"unknown function\(s\) \['cosh'\]"),
    ('M2 = "20e-9"', 'M2 = "M1 + 10e-9"', r"uses device current\(s\) \['M1'\]"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(1 + m)^2"', "use \\*\\* for a power"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "m.real"', "'.' is not allowed"),
    ('M1 = "10e-9*(1 + m)"', "M1 = \"__import__('os')\"", "is not allowed"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(1 + m"', "not an expression"),
    ('M1 = "10e-9*(1 + m)"', 'M1 = "lambda: 1"', "is not allowed"),
    ('M1 = "10e-9*(1 + m)"', "M1 = [1]", "must be an expression"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "M3 + M5 - 5e-9"', r"unknown symbol\(s\) \['M5'\]"),
    # the solved currents: not fixed, fixed twice, dependent, no and two positive solutions
    ('output_pair = "M3 + M4 - 5e-9"\n', "", "for 2 \"solve\" current.* don't fix them all"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "M3 + M4 - 5e-9"\nsplit = "M3 - 2e-9"',
     "3 equation.* fix them twice"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "m"', "holds no \"solve\" current"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "4*M1*M3 - M2*M4"', "don't fix .*dependent"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "M3 + M4 + 5e-9"',
     "no positive real solution for M3, M4 at m = -0.5"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "M3 + M4"', "no positive real solution"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "(M3 + M4 - 5e-9)*(M3 + M4 - 6e-9)"',
     "2 positive real solutions for M3, M4 at m = -0.5"),
    # the signals, temperatures, targets and diodes
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = 0.5, max = -0.5, quiescent = 0.0 }",
     "min 0.5 is above max -0.5"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = -0.5, max = 0.5, quiescent = 0.6 }",
     "quiescent 0.6 is outside its range"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = -0.5, max = 0.5 }", "must be"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = -0.5, max = 'x', quiescent = 0.0 }",
     "max must be a finite number"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "M1 = { min = -0.5, max = 0.5, quiescent = 0.0 }",
     "named both a device and a signal"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "Symbol = { min = -0.5, max = 0.5, quiescent = 0.0 }",
     "is not a signal name"),
    ("min_c = -40.0", "min_c = 90.0", "min_c 90 C is above max_c 85 C"),
    ("max_c = 85.0\n", "", r"\[temperature\] is missing \['max_c'\]"),
    ("sigma3_pct = 3.0", "sigma3_pct = 0.0", "sigma3_pct must be above zero"),
    ("sigma3_pct = 3.0", "sigma3_pct = -3.0", "sigma3_pct must be above zero"),
    ("sigma3_pct = 3.0", "sigma3_pct = nan", "sigma3_pct must be a finite number"),
    ("ic_max = 0.1", "ic_max = 0.0", "ic_max must be above zero"),
    ("ic_max = 0.1", "ic_max = -0.1", "ic_max must be above zero"),
    ("names = []", 'names = ["M9"]', r"diode\(s\) \['M9'\] are not devices"),
    ("names = []", 'names = "M1"', "must be a list"),
]


@pytest.mark.parametrize("old,new,match", REFUSALS, ids=[f"{i:02d}" for i in range(len(REFUSALS))])
def test_loader_refuses(runs, old, new, match):
    path = quad_with(runs, (old, new))
    with pytest.raises(ConloopError, match=match) as err:
        lp.load_loop(path)
    assert str(path) in str(err.value)                       # says where


@pytest.mark.parametrize("old,new", [
    # a current that reaches zero exactly at the range's end is refused; one that stays at 1 pA loads
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = -0.9999, max = 0.5, quiescent = 0.0 }"),
    ('output_pair = "M3 + M4 - 5e-9"', 'output_pair = "M3 + M4 - 1e-15"'),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = 0.0, max = 0.0, quiescent = 0.0 }"),
    ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }", "m = { min = -0.5, max = 0.5, quiescent = 0.5 }"),
    ("min_c = -40.0", "min_c = 85.0"),
    ("sigma3_pct = 3.0", "sigma3_pct = 1e-9"),
    ("ic_max = 0.1", "ic_max = 1e-9"),
    ('lambda = "1/4"', 'lambda = "1e-12"'),
])
def test_loader_accepts_just_inside_each_limit(runs, old, new):
    lp.load_loop(quad_with(runs, (old, new)))


def test_current_zero_at_the_range_end_against_one_pa(runs):
    refused = quad_with(runs, ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }",
                               "m = { min = -1.0, max = 0.5, quiescent = 0.0 }"))
    with pytest.raises(ConloopError, match="current of M1 reaches zero or below: 0 A at m = -1"):
        lp.load_loop(refused)
    loaded = lp.load_loop(quad_with(runs, ("m = { min = -0.5, max = 0.5, quiescent = 0.0 }",
                                           "m = { min = -0.9999, max = 0.5, quiescent = 0.0 }")))
    value, at = loaded.smallest_currents()["M1"]
    assert value == pytest.approx(1e-12, rel=1e-6) and at == {"m": -0.9999}


def test_lambda_as_a_float_and_its_sense(runs):
    as_float = lp.load_loop(quad_with(runs, ('lambda = "1/4"', "lambda = 0.25")))
    assert isinstance(as_float.lam, float) and as_float.lam == 0.25
    assert as_float.quiescent()["M3"] == pytest.approx(5 / 3 * NA, rel=1e-12)
    # lambda = 4 instead: 10 I3 = 80 I4, I3 = 40/9 nA; a swapped sense of lambda would give 5/3
    swapped = lp.load_loop(quad_with(runs, ('lambda = "1/4"', 'lambda = "4"')))
    assert swapped.quiescent()["M3"] == pytest.approx(40 / 9 * NA, rel=1e-12)


def test_the_loader_writes_nothing(runs, root):
    before_designs = sorted(p.name for p in (root / "designs").iterdir())
    bad = quad_with(runs, ('name = "tlquad"', 'name = "tlquad_refused"'), ("ic_max = 0.1", "ic_max = 0.0"))
    before_runs = sorted(p.name for p in runs.iterdir())
    with pytest.raises(ConloopError):
        lp.load_loop(bad)
    lp.load_loop(QUAD_PATH)
    assert sorted(p.name for p in runs.iterdir()) == before_runs
    assert sorted(p.name for p in (root / "designs").iterdir()) == before_designs


# --- the other loop files ---

def test_the_x100_loop(quad):
    x100 = lp.load_loop(ROOT / "loops" / "tlquad_x100.toml")
    assert x100.name == "tlquad_x100" and x100.lam == quad.lam and x100.signals == quad.signals
    q = x100.quiescent()
    assert q["M1"] == pytest.approx(1e-6, rel=1e-12) and q["M2"] == pytest.approx(2e-6, rel=1e-12)
    assert q["M3"] + q["M4"] == pytest.approx(0.5e-6, rel=1e-12)
    for m in (-0.5, 0.0, 0.5):
        a, b = x100.currents({"m": m}), quad.currents({"m": m})
        assert all(a[dev] == pytest.approx(100 * b[dev], rel=1e-12) for dev in quad.devices)
    assert x100.sensitivities() == quad.sensitivities()
    assert x100.largest_currents()["M1"] == (pytest.approx(1.5e-6, rel=1e-12), {"m": 0.5})


def test_the_sg13g2_diode_loop():
    mirror = lp.load_loop(ROOT / "loops" / "diode_sg13g2.toml")
    assert mirror.name == "diode_sg13g2" and mirror.device == "nmos"
    assert mirror.devices == ("M2", "M1") and mirror.diodes == ("M1",)
    assert mirror.signals == {}
    assert mirror.quiescent() == {"M2": pytest.approx(10 * NA, rel=1e-12), "M1": pytest.approx(10 * NA, rel=1e-12)}
    assert mirror.sensitivities() == {"M2": 1.0, "M1": -1.0}
    assert mirror.largest_currents() == {"M2": (pytest.approx(10 * NA), {}), "M1": (pytest.approx(10 * NA), {})}
    with pytest.raises(ConloopError, match="unknown signal"):
        mirror.currents({"m": 0.0})


def test_mirror_ratio_sense(runs):
    # I_out = lambda I_in: a 2:1 mirror gives 20 nA out of 10 nA in
    text = (ROOT / "loops" / "diode_sg13g2.toml").read_text().replace("lambda = 1 ", 'lambda = "2"')
    assert 'lambda = "2"' in text
    assert lp.load_loop(write(runs, text)).quiescent()["M2"] == pytest.approx(20 * NA, rel=1e-12)


def test_cos_and_sin_carry_a_phase_and_tan_is_refused(tmp_path):
    """The filter's loop files write a sinusoid's phase with cos and sin (conloop.synth); other
    functions stay unknown."""
    text = (ROOT / "loops/tlquad.toml").read_text()
    ok = text.replace('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(1 + 0.5*cos(m) + 0.1*sin(m))"')
    (tmp_path / "ok.toml").write_text(ok)
    loop = lp.load_loop(tmp_path / "ok.toml")
    assert loop.currents({"m": 0.0})["M1"] == pytest.approx(15e-9)
    assert loop.currents({"m": 0.5})["M1"] == pytest.approx(10e-9 * (1 + 0.5 * math.cos(0.5) + 0.1 * math.sin(0.5)))
    bad = text.replace('M1 = "10e-9*(1 + m)"', 'M1 = "10e-9*(1 + 0.5*tan(m))"')
    (tmp_path / "bad.toml").write_text(bad)
    with pytest.raises(ConloopError, match=r"unknown function\(s\) \['tan'\]"):
        lp.load_loop(tmp_path / "bad.toml")


def test_grid_extremes_in_both_orders_and_on_a_tie(tmp_path):
    """largest_currents and smallest_currents pick over the grid with numpy: a current rising with m is
    largest at m = +0.5, one falling with m at m = -0.5; a current symmetric in m takes the first end of
    the grid (m = -0.5) on the tie, as loop.pick_largest does."""
    text = (ROOT / "loops/tlquad.toml").read_text()
    for expr, largest_at, smallest_at in (("10e-9*(1 + m)", 0.5, -0.5), ("10e-9*(1 - m)", -0.5, 0.5),
                                          ("10e-9*(1 + m**2)", -0.5, 0.0)):
        (tmp_path / "q.toml").write_text(text.replace('M1 = "10e-9*(1 + m)"', f'M1 = "{expr}"'))
        loop = lp.load_loop(tmp_path / "q.toml")
        value, where = loop.largest_currents()["M1"]
        assert where == {"m": largest_at}, expr
        assert value == pytest.approx(loop.currents({"m": largest_at})["M1"])
        assert loop.smallest_currents()["M1"][1] == {"m": smallest_at}, expr
