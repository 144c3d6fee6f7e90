"""The TOML writer of generated records: what it writes reads back equal; what TOML can't hold is refused."""

import math
import tomllib

import pytest

from conloop import ConloopError
from conloop.tomlout import dumps

RECORD = {
    "run": {"command": 'conloop extract --kit "sky130"', "seed": 1, "dirty": False, "wall_s": 12.5},
    "weak": {"n_wi": 1.4312, "table": {"ic": [0.001, 0.3], "n": [1.41, 1.52]},
             "bins": [{"lmin_um": 0.15, "n": 1.3}, {"lmin_um": 8.0, "n": 1.45, "sub": {"x": 1}}]},
    "odd key": {"tiny": 1e-300, "huge": 1.7e308, "neg": -0.0, "text": "two\nlines"},
}


def test_round_trip():
    text = dumps(RECORD, header=["generated", ""])
    assert text.startswith("# generated\n#\n")
    assert tomllib.loads(text) == RECORD


@pytest.mark.parametrize("bad,words", [
    ({"a": math.nan}, "not a finite number"),
    ({"a": {"b": math.inf}}, "a.b: inf is not a finite number"),
    ({"a": None}, "can't write NoneType"),
    ({"a": [1, {"b": 2}]}, "mixes tables and values"),
    ({"": 1}, "non-empty string"),
    ([1, 2], "a TOML document is a table"),
])
def test_refuses_what_toml_cannot_hold(bad, words):
    with pytest.raises(ConloopError, match=words):
        dumps(bad)
