# ------------------------------------------------------------------
# test_merge_fingers.py  alike fingers merged, everything else kept
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# three fingers of one device (the middle one drawn with drain and source exchanged, the
# outer ones with the larger end areas), a device of another width on the same nets, a
# resistor and two parasitic capacitors
EXTRACTED = """* cell, extracted by Magic
.subckt cell a b s vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X3 a g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.3
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=6
C0 a vss 1.2f
C1 s vss 0.8f
.ends
"""


def test_alike_fingers_become_one_instance():
    text, read, written = merge_fingers.merge(EXTRACTED)
    assert (read, written) == (4, 2)
    lines = text.splitlines()
    merged = [ln for ln in lines if ln.startswith("XF")]
    # the swapped finger joins; drain and source in name order; areas averaged per copy
    assert merged[0] == ("XF1 a g s vss sky130_fd_pr__nfet_01v8 ad=0.725 as=1.20833333 "
                         "pd=5.29 ps=8.81666667 w=5 l=0.3 mult=3 m=3")
    assert merged[1].endswith("w=4 l=0.3 mult=1 m=1")
    for kept in ("X4 a b vss sky130_fd_pr__res_high_po_0p35 l=6", "C0 a vss 1.2f",
                 "C1 s vss 0.8f", ".subckt cell a b s vss", ".ends"):
        assert kept in lines


def test_total_junction_area_is_kept():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    first = text.splitlines()[2].split()
    params = dict(w.split("=") for w in first[6:])
    # as of the three fingers, with the swapped one's ad counted as its as
    assert float(params["as"]) * 3 == pytest.approx(1.45 + 0.725 + 1.45)


@pytest.mark.parametrize("bad, message", [
    ("", "no MOS"),
    (".subckt c a\nX0 a g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2\n.ends\n", "already multiplied"),
    (".subckt c a\nX0 a g s vss sky130_fd_pr__nfet_01v8 w=5\n.ends\n", "no l"),
    (".subckt c a\nX0 a g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad\n.ends\n", "unparsed"),
    (".subckt c a\nX0 a g s vss sky130_fd_pr__nfet_01v8 w=five l=0.3\n", "not a number"),
    (".subckt c a\nX0 a g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.3\n", "no .ends"),
    ("+ w=5\n", "continuation"),
])
def test_garbled_netlists_fail(bad, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(bad)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "out.spice").exists()
