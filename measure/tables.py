# ------------------------------------------------------------------
# tables.py  writer and reader of the model's table file
# ------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re

HEADER = ("orpwell_tables", "1")
KEYS = ("corner", "vdd_v", "temp_c", "core_gain", "core_if_hz", "core_pole_hz", "core_c3",
        "test_gain", "test_if_hz", "psrr", "out_dc_v", "codes")
POSITIVE = ("vdd_v", "core_gain", "core_if_hz", "core_pole_hz", "test_gain", "test_if_hz")
CODES = 16
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"\d+")
COLUMN = 14


def _number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def _parse(lines, path):
    def refuse(line_no, reason):
        raise ValueError(f"orpwell: {path} line {line_no}: {reason}")

    tables = {}
    rows = []
    key = -1
    line_no = 0
    for line_no, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name = fields[0]

        # header
        if key < 0:
            if tuple(fields) != HEADER:
                refuse(line_no, "header is not 'orpwell_tables 1'")
            key = 0
            continue

        # keys in fixed order
        if key < len(KEYS):
            if name == "code":
                refuse(line_no, f"key {KEYS[key]} missing before the code lines")
            if name not in KEYS:
                refuse(line_no, f"unknown key '{name}'")
            k = KEYS.index(name)
            if k < key:
                refuse(line_no, f"key {name} repeated")
            if k > key:
                refuse(line_no, f"key {name} out of order, expected {KEYS[key]}")
            if len(fields) != 2:
                refuse(line_no, f"key {name} takes one value, has {len(fields) - 1}")
            text = fields[1]
            if name == "corner":
                tables[name] = text
            elif name == "codes":
                if not COUNT.fullmatch(text) or int(text) != CODES:
                    refuse(line_no, f"codes is '{text}', must be {CODES}")
            else:
                value = _number(text)
                if value is None:
                    refuse(line_no, f"{name}: '{text}' is not a number")
                if name in POSITIVE and value <= 0.0:
                    refuse(line_no, f"{name} must be positive, is {text}")
                if name == "psrr" and value < 0.0:
                    refuse(line_no, f"psrr must not be negative, is {text}")
                tables[name] = value
            key += 1
            continue

        # code lines
        if name != "code":
            refuse(line_no, f"unknown key '{name}'")
        c = len(rows)
        if c >= CODES:
            refuse(line_no, f"more than {CODES} code lines")
        if len(fields) != 5:
            refuse(line_no, f"code line has {len(fields)} fields, needs 5 "
                            "(code N a1 a3 out_pole_hz)")
        if not COUNT.fullmatch(fields[1]) or int(fields[1]) != c:
            refuse(line_no, f"code '{fields[1]}' out of order, expected {c}")
        row = []
        for label, text in zip(("a1", "a3", "out_pole_hz"), fields[2:]):
            value = _number(text)
            if value is None:
                refuse(line_no, f"code {c}: {label} '{text}' is not a number")
            row.append(value)
        if row[0] <= 0.0:
            refuse(line_no, f"code {c}: a1 must be positive, is {fields[2]}")
        if row[2] <= 0.0:
            refuse(line_no, f"code {c}: out_pole_hz must be positive, is {fields[4]}")
        rows.append(tuple(row))

    if key < 0:
        refuse(line_no, "no header 'orpwell_tables 1'")
    if key < len(KEYS):
        refuse(line_no, f"key {KEYS[key]} missing")
    if len(rows) < CODES:
        refuse(line_no, f"{len(rows)} code lines, needs {CODES}")
    tables["codes"] = rows
    return tables


def read_tables(path) -> dict:
    """The tables as a dict of write_tables' arguments; ValueError on any fault."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"orpwell: {path} line 0: cannot open the tables ({error})") from None
    return _parse(lines, path)


def write_tables(path, *, corner, vdd_v, temp_c, core_gain, core_if_hz, core_pole_hz, core_c3,
                 test_gain, test_if_hz, psrr, out_dc_v, codes) -> None:
    """Write the tables; the text is read back first, so a fault is refused, not written."""
    path = os.fspath(path)
    if not re.fullmatch(r"[^\s#]+", str(corner)):
        raise ValueError(f"orpwell: {path}: corner {corner!r} must be one word without '#'")
    values = dict(corner=corner, vdd_v=vdd_v, temp_c=temp_c, core_gain=core_gain,
                  core_if_hz=core_if_hz, core_pole_hz=core_pole_hz, core_c3=core_c3,
                  test_gain=test_gain,
                  test_if_hz=test_if_hz, psrr=psrr, out_dc_v=out_dc_v)
    lines = [" ".join(HEADER)]
    lines.append(f"{'corner':<{COLUMN}}{corner}")
    for name in KEYS[1:-1]:
        lines.append(f"{name:<{COLUMN}}{float(values[name])!r}")
    lines.append(f"{'codes':<{COLUMN}}{len(codes)}")
    lines.append("")
    lines.append("# code  a1  a3  out_pole_hz")
    for c, row in enumerate(codes):
        a1, a3, pole = row
        lines.append(f"code  {c:2d}  {float(a1)!r}  {float(a3)!r}  {float(pole)!r}")
    _parse(lines, path)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
