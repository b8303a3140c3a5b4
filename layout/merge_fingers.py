#!/usr/bin/env python3
# ------------------------------------------------------------------
# merge_fingers.py  extracted netlist with alike fingers as one instance
# ------------------------------------------------------------------

from __future__ import annotations

import sys
from pathlib import Path

USAGE = "usage: merge_fingers.py EXTRACTED MERGED"
MOS = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")
AREAS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class MergeError(Exception):
    pass


def number(text: str) -> float:
    text = text.lower()
    try:
        if text and text[-1] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except ValueError:
        raise MergeError(f"not a number: {text!r}") from None


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def merge(text: str) -> tuple[str, int, int]:
    """Every set of MOS fingers alike in nets, model, w and l becomes one instance with
    mult = m = their count, so ngspice evaluates the model once for all of them.

    A finger drawn with drain and source exchanged joins its fellows (drain and source are
    put in name order, with their areas). Each copy takes the mean junction areas, so the
    totals are kept; mult scales the model's mismatch to that of the whole set. Every other
    line (parasitic capacitors, resistors, the subcircuit's own lines) is kept as it is.
    Returns the netlist, the MOS instances read and those written.
    """
    out: list[object] = []
    groups: dict[tuple, list[dict[str, str]]] = {}
    inside = False
    read = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if inside:
                raise MergeError("a .subckt inside another")
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        is_mos = (inside and len(words) >= 6 and words[0][0] in "xX"
                  and words[5].lower().startswith(MOS))
        if not is_mos:
            out.append(line)
            continue
        read += 1
        params = {}
        for word in words[6:]:
            key, eq, value = word.partition("=")
            if not eq or not value:
                raise MergeError(f"unparsed parameter {word!r} in {line!r}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"no {key} in {line!r}")
        if params.get("m", "1") not in ("1", "1.0") or params.get("mult", "1") not in ("1", "1.0"):
            raise MergeError(f"an instance already multiplied: {line!r}")
        drain, gate, source, body = (w.lower() for w in words[1:5])
        if source < drain:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")
        key = (drain, gate, source, body, words[5].lower(),
               number(params["w"]), number(params["l"]))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(params)
    if inside:
        raise MergeError("no .ends after the .subckt")
    if read == 0:
        raise MergeError("no MOS instance in the netlist")

    lines, written = [], 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        fingers = groups[item]
        count = len(fingers)
        written += 1
        drain, gate, source, body, model, _, _ = item
        first = fingers[0]
        areas = " ".join(f"{a}={sum(number(f.get(a, '0')) for f in fingers) / count:.9g}"
                         for a in AREAS)
        lines.append(f"XF{written} {drain} {gate} {source} {body} {model} {areas} "
                     f"w={first['w']} l={first['l']} mult={count} m={count}")
    return "\n".join(lines) + "\n", read, written


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, read, written = merge(source.read_text())
    except (OSError, MergeError) as exc:
        print(f"merge_fingers: FAIL: {source}: {exc}")
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.stem}: {source} with alike fingers merged by "
                      f"layout/merge_fingers.py ({read} MOS instances as {written})\n" + text)
    print(f"merge_fingers: {target}: {read} MOS instances as {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
