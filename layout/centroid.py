#!/usr/bin/env python3
# ------------------------------------------------------------------
# centroid.py  common-centroid check of the drawn cells' groups
# ------------------------------------------------------------------

from __future__ import annotations

import itertools
import math
import sys
from pathlib import Path

import klayout.db as db

USAGE = "usage: centroid.py GDS CELL"

# ---- matched groups of each drawn cell ----
# Every unit is an instance of a cell named CELL_GROUP_MEMBER, and every member but the
# dummies must share one centroid (the mean of its instances' centres).
GROUPS = {
    "rfcore": {
        "quad": ("m1", "m2", "m3", "m4", "dummy"),
        "tail": ("a", "b", "dummy"),
        "load": ("p", "n", "dummy"),
        "share": ("p", "n", "dummy"),
    },
    "bias": {
        "pm": ("mp0", "mp1", "mp2", "mp3", "mp4", "mp5", "mp6", "mp8", "mp9", "dummy"),
        "nmir": ("mn0", "mn1"),
        "ysink": ("mn14", "mn16", "dummy"),
    },
    "cmfb": {
        "pair": ("p", "n", "dummy"),
        "load": ("d", "o", "dummy"),
    },
    "idac": {
        "dac": ("b0", "b1", "b2", "b3", "dummy"),
    },
    "ifamp": {
        "main": ("p", "n", "dummy"),
        "aux": ("p", "n", "dummy"),
        "mirror": ("d", "o", "dummy"),
    },
}
DUMMY = "dummy"

# A correct placement is exact to the 5 nm grid, while one of the DAC's 16 MSB half units
# moved one pitch (4.3 um) shifts its bit's centroid by 269 nm.
TOLERANCE_UM = 0.010


class CheckError(Exception):
    pass


def read_layout(gds: Path) -> db.Layout:
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise CheckError(f"cannot read {gds}: {exc}") from exc
    return layout


def placements(layout: db.Layout, cell: db.Cell, trans: db.ICplxTrans,
               found: dict[int, list[db.DPoint]]) -> None:
    """Bounding-box centres, in microns, of every instance below cell, by cell index."""
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for member_trans in inst.cell_inst.each_cplx_trans():
            total = trans * member_trans
            if inst.cell_index in found:
                centre = child.bbox().transformed(total).center()
                found[inst.cell_index].append(centre.to_dtype(layout.dbu))
            placements(layout, child, total, found)


def centroids(layout: db.Layout, cell_name: str) -> dict[str, dict[str, tuple[int, db.DPoint]]]:
    top = layout.cell(cell_name)
    if top is None:
        raise CheckError(f"cell {cell_name} not found")
    if cell_name not in GROUPS:
        raise CheckError(f"no matched groups listed for cell {cell_name}")
    wanted = {}
    for group, members in GROUPS[cell_name].items():
        for member in members:
            name = f"{cell_name}_{group}_{member}"
            sub = layout.cell(name)
            if sub is None:
                raise CheckError(f"group {group}: member {member} missing (no cell {name})")
            wanted[sub.cell_index()] = (group, member)
    found: dict[int, list[db.DPoint]] = {index: [] for index in wanted}
    placements(layout, top, db.ICplxTrans(), found)
    result: dict[str, dict[str, tuple[int, db.DPoint]]] = {}
    for index, (group, member) in wanted.items():
        points = found[index]
        if not points:
            raise CheckError(f"group {group}: member {member} has no instance in {cell_name}")
        mean = db.DPoint(sum(p.x for p in points) / len(points),
                         sum(p.y for p in points) / len(points))
        result.setdefault(group, {})[member] = (len(points), mean)
    return result


def check(gds: Path, cell_name: str) -> list[str]:
    """Prints each group's centroids; returns the failures."""
    layout = read_layout(gds)
    groups = centroids(layout, cell_name)
    failures = []
    print(f"centroid: {cell_name} from {gds}")
    for group, members in GROUPS[cell_name].items():
        print(f"  group {group}")
        for member in members:
            count, centre = groups[group][member]
            print(f"    {member:<6} {count:3d} units, centroid ({centre.x:9.4f}, {centre.y:9.4f}) um")
        matched = [m for m in members if m != DUMMY]
        worst = (0.0, matched[0], matched[0])
        for first, second in itertools.combinations(matched, 2):
            a, b = groups[group][first][1], groups[group][second][1]
            distance = math.hypot(a.x - b.x, a.y - b.y)
            if distance > worst[0]:
                worst = (distance, first, second)
        print(f"    largest distance between centroids {worst[0]:.4f} um "
              f"(at most {TOLERANCE_UM:.3f})")
        if worst[0] > TOLERANCE_UM:
            failures.append(f"{cell_name} group {group}: centroids of {worst[1]} and {worst[2]} "
                            f"are {worst[0]:.4f} um apart (at most {TOLERANCE_UM:.3f} um)")
    return failures


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        failures = check(Path(argv[1]), argv[2])
    except CheckError as exc:
        print(f"centroid: FAIL: {exc}")
        return 1
    for failure in failures:
        print(f"centroid: FAIL: {failure}")
    if failures:
        return 1
    print("centroid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
