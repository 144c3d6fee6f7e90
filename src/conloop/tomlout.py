"""A small TOML writer for conloop's generated records (kit parameters, sized designs).

Python reads TOML (tomllib) but does not write it. The records conloop writes are plain: tables of
numbers, strings, booleans, lists of those, nested tables and lists of tables. Floats are written with
repr, so that a value reads back exactly; anything else (None, a NaN, an infinity, a mixed list of tables
and values) is refused rather than written in a form tomllib would read differently.
"""

from __future__ import annotations

import math
import re

from . import ConloopError

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def _key(key: str) -> str:
    if not isinstance(key, str) or not key:
        raise ConloopError(f"a TOML key must be a non-empty string, not {key!r}")
    return key if BARE_KEY.match(key) else '"' + key.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _value(value, where: str) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ConloopError(f"{where}: {value} is not a finite number")
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n")
        return f'"{escaped}"'
    if isinstance(value, (list, tuple)):
        if any(isinstance(item, dict) for item in value):
            raise ConloopError(f"{where}: a list that mixes tables and values")
        return "[" + ", ".join(_value(item, where) for item in value) + "]"
    raise ConloopError(f"{where}: can't write {type(value).__name__} {value!r} to TOML")


def _is_table_list(value) -> bool:
    return isinstance(value, (list, tuple)) and bool(value) and all(isinstance(item, dict) for item in value)


def _table(data: dict, path: list[str], lines: list[str]) -> None:
    """Plain keys first, then sub-tables and lists of tables, each under its dotted header."""
    for key, value in data.items():
        if not isinstance(value, dict) and not _is_table_list(value):
            lines.append(f"{_key(key)} = {_value(value, '.'.join(path + [key]))}")
    for key, value in data.items():
        sub = path + [key]
        if isinstance(value, dict):
            lines += ["", "[" + ".".join(map(_key, sub)) + "]"]
            _table(value, sub, lines)
        elif _is_table_list(value):
            for item in value:
                lines += ["", "[[" + ".".join(map(_key, sub)) + "]]"]
                _table(item, sub, lines)


def dumps(data: dict, header: list[str] | tuple[str, ...] = ()) -> str:
    """The TOML text of a dict, after comment lines `header` (each written with '# ')."""
    if not isinstance(data, dict):
        raise ConloopError("a TOML document is a table")
    lines = [f"# {line}" if line else "#" for line in header]
    body: list[str] = []
    _table(data, [], body)
    return "\n".join(lines + body).strip("\n") + "\n"
