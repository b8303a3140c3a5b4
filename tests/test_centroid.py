# ------------------------------------------------------------------
# test_centroid.py  the centroid check on small made-up layouts
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "centroid.py"
spec = importlib.util.spec_from_file_location("centroid", SCRIPT)
centroid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroid)

PITCH_X, PITCH_Y = 2.4, 4.2
# 4 x 8 places, every bit's centroid on the centre; rows from the top
ROWS = ["D3231323",
        "32303132",
        "23130323",
        "3231323D"]


def make_layout(path, rows=ROWS, members=("b0", "b1", "b2", "b3", "dummy")):
    """The units sit in an array cell placed off the origin, to go through hierarchy."""
    layout = db.Layout()
    layout.dbu = 0.001
    diffusion = layout.layer(65, 20)
    cells = {}
    for member in members:
        cell = layout.create_cell(f"idac_dac_{member}")
        cell.shapes(diffusion).insert(db.DBox(-0.79, -1.73, 0.79, 1.37))
        cells[member] = cell
    array = layout.create_cell("array")
    for j, row in enumerate(reversed(rows)):
        for i, code in enumerate(row):
            member = "dummy" if code == "D" else f"b{code}"
            if member in cells:
                array.insert(db.DCellInstArray(cells[member].cell_index(),
                                               db.DTrans(i * PITCH_X, j * PITCH_Y)))
    top = layout.create_cell("idac")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(10.0, 15.4)))
    layout.write(str(path))
    return path


def test_correct_array_passes(tmp_path, capsys):
    gds = make_layout(tmp_path / "good.gds")
    assert centroid.main(["centroid.py", str(gds), "idac"]) == 0
    out = capsys.readouterr().out
    # centre of the 4 x 8 places, as placed through the array cell
    assert "(  18.4000,   21.5200)" in out
    assert "centroid: PASS" in out


def test_one_msb_unit_moved_one_pitch_fails(tmp_path):
    moved = list(ROWS)
    moved[3] = "323132D3"            # the last bit-3 unit and the dummy beside it swap
    gds = make_layout(tmp_path / "moved.gds", rows=moved)
    failures = centroid.check(gds, "idac")
    # one of 16 units moved by 2.4 um: 0.15 um
    assert len(failures) == 1 and "b3" in failures[0] and "0.1500 um" in failures[0]
    assert centroid.main(["centroid.py", str(gds), "idac"]) == 1


def test_one_lsb_unit_moved_fails_in_the_other_direction(tmp_path):
    moved = list(ROWS)
    moved[1] = "32313032"            # a bit-0 unit and a bit-1 unit swap places
    gds = make_layout(tmp_path / "lsb.gds", rows=moved)
    failures = centroid.check(gds, "idac")
    assert len(failures) == 1 and "b0" in failures[0] and "b1" in failures[0]


def test_missing_gds_fails(tmp_path, capsys):
    assert centroid.main(["centroid.py", str(tmp_path / "none.gds"), "idac"]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\x00\x01\x02")
    assert centroid.main(["centroid.py", str(garbled), "idac"]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_missing_member_fails(tmp_path, capsys):
    gds = make_layout(tmp_path / "nob1.gds", members=("b0", "b2", "b3", "dummy"))
    assert centroid.main(["centroid.py", str(gds), "idac"]) == 1
    assert "member b1 missing" in capsys.readouterr().out


def test_missing_group_and_cell_fail(tmp_path, capsys):
    gds = make_layout(tmp_path / "good.gds")
    # the idac layout holds none of the ifamp's groups, nor a cell of that name
    with pytest.raises(centroid.CheckError, match="cell ifamp not found"):
        centroid.check(gds, "ifamp")
    layout = db.Layout()
    layout.create_cell("ifamp")
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    assert centroid.main(["centroid.py", str(bare), "ifamp"]) == 1
    assert "group main: member p missing" in capsys.readouterr().out


# ---- every listed cell's groups, on a made-up mirrored row ----

def make_rows(path, cell, move=None):
    """Each group in a row: dummy, members, members reversed, dummy (every centroid on the
    row's centre; the dummies only where the group lists them). move = (group, member)
    shifts that member's first unit out of the row."""
    layout = db.Layout()
    layout.dbu = 0.001
    diffusion = layout.layer(65, 20)
    top = layout.create_cell(cell)
    for row, (group, members) in enumerate(centroid.GROUPS[cell].items()):
        matched = [m for m in members if m != centroid.DUMMY]
        ends = [centroid.DUMMY] if centroid.DUMMY in members else []
        order = ends + matched + matched[::-1] + ends
        cells = {}
        for member in members:
            unit = layout.create_cell(f"{cell}_{group}_{member}")
            unit.shapes(diffusion).insert(db.DBox(-0.5, -1.0, 0.5, 1.0))
            cells[member] = unit
        moved = False
        for k, member in enumerate(order):
            x = k * PITCH_X
            if move == (group, member) and not moved:
                x -= PITCH_X * len(order)
                moved = True
            top.insert(db.DCellInstArray(cells[member].cell_index(), db.DTrans(x, row * 10.0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell", sorted(centroid.GROUPS))
def test_every_cell_passes_when_centred_and_fails_when_a_unit_moves(tmp_path, cell):
    good = make_rows(tmp_path / "good.gds", cell)
    assert centroid.check(good, cell) == []
    for group, members in centroid.GROUPS[cell].items():
        first = next(m for m in members if m != centroid.DUMMY)
        bad = make_rows(tmp_path / f"{group}.gds", cell, move=(group, first))
        failures = centroid.check(bad, cell)
        assert len(failures) == 1 and f"group {group}" in failures[0] and first in failures[0]
