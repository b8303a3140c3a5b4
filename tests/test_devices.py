# ------------------------------------------------------------------
# test_devices.py  device lookup by terminals, deck composition
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from measure import devices

# an extracted-style core: each finger a device, one finger drawn with drain and source
# swapped, a dummy, and a resistor whose fifth word is no model
CORE = """* made-up extraction
.subckt rfcore if_p if_n sa sb rfg_p rfg_n tga vbl vdd vss
X0 if_p rfg_p sa vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.3
X1 sa rfg_n if_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.3
X2 if_p rfg_n sb vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.3
X3 sa tga vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X5 if_p vbl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1
+ ps=1 w=5 l=0.5
X6 if_p vdd vss sky130_fd_pr__res_high_po_5p73 l=8.4
.ends
.subckt dac u0 vdd vss
X0 mid vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.6 l=1
X1 u0 vg mid vdd sky130_fd_pr__pfet_01v8_lvt w=8.6 l=1
.ends
"""


def test_every_finger_found_in_either_order():
    found = devices.find(CORE, "rfcore", "nfet_01v8", "if_p|if_n", "sa")
    assert found == ["x0", "x1"]


def test_current_sum_adds_every_finger():
    # ngspice reports id in each device's own direction of conduction, so a swapped
    # finger adds like the others
    expr = devices.current_sum(CORE, "xm.xcore", "rfcore", "nfet_01v8", "if_p|if_n", "sa")
    assert expr == ("(@m.xm.xcore.x0.msky130_fd_pr__nfet_01v8[id] + "
                    "@m.xm.xcore.x1.msky130_fd_pr__nfet_01v8[id])")


def test_any_drain_and_model_kept_apart():
    assert devices.find(CORE, "rfcore", "pfet_01v8", "*", "vdd") == ["x5"]
    assert devices.find(CORE, "rfcore", "nfet_01v8", "sa", "vss") == ["x3"]
    # the lvt model is not the plain one
    with pytest.raises(devices.DeviceError):
        devices.find(CORE.replace("pfet_01v8 ad", "pfet_01v8_lvt ad"), "rfcore", "pfet_01v8", "*", "vdd")


def test_missing_subcircuit_or_device_fails():
    with pytest.raises(devices.DeviceError, match="no subcircuit"):
        devices.find(CORE, "lobuf", "nfet_01v8", "x1", "vss")
    with pytest.raises(devices.DeviceError, match="no nfet_01v8"):
        devices.find(CORE, "rfcore", "nfet_01v8", "if_n", "sb")
    with pytest.raises(devices.DeviceError):
        devices.find(CORE, "rfcore", "nfet_01v8", "*", "*")


def test_expand_placeholders():
    deck = "let ia = @IDS xm.xcore rfcore nfet_01v8 if_p|if_n sb@\nlet v = @DEV xm.xcore rfcore nfet_01v8 sa vss vdsat@\n"
    out = devices.expand(deck, CORE)
    assert "let ia = (@m.xm.xcore.x2.msky130_fd_pr__nfet_01v8[id])" in out
    assert "let v = @m.xm.xcore.x3.msky130_fd_pr__nfet_01v8[vdsat]" in out
    with pytest.raises(devices.DeviceError):
        devices.expand("@IDS xm.xcore rfcore nfet_01v8 sa@", CORE)
    with pytest.raises(devices.DeviceError):
        devices.expand("@DEV xm.xcore rfcore nfet_01v8 sa vss@", CORE)


def test_classify_by_gate():
    groups = devices.classify(CORE, "rfcore", [("pairs", "nfet_01v8", "rfg_p|rfg_n"),
                                               ("tails", "nfet_01v8", "tga"),
                                               ("loads", "pfet_01v8", None)])
    assert groups == {"x0": "pairs", "x1": "pairs", "x2": "pairs", "x3": "tails", "x5": "loads"}


def test_unit_in_series():
    assert devices.find_unit(CORE, "dac", "pfet_01v8_lvt", "u0", "vdd") == ["x0", "x1"]
    with pytest.raises(devices.DeviceError):
        devices.find_unit(CORE, "dac", "pfet_01v8_lvt", "u1", "vdd")


# ---- deck composition ----

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "deck.py"
spec = importlib.util.spec_from_file_location("deck", SCRIPT)
deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck)


def write(path, text):
    path.write_text(text)
    return path


def test_compose_orders_header_cells_bench_and_corner_params(tmp_path):
    (tmp_path / "benches").mkdir()
    template = write(tmp_path / "benches" / "b.sp",
                     "Title line\n.include env.spice\n.param lopp=0.6\n.save v(a)\n"
                     ".control\nlet ia = @IDS xm.xcore rfcore nfet_01v8 sa vss@\n.endc\n.end\n")
    header = write(tmp_path / "header.spice", ".temp 85\n.param vdd=1.4\n.param lopp=0.42\n")
    cells = write(tmp_path / "cells.spice", CORE)
    text = deck.compose(template, header, cells)
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {header}" and lines[2] == f".include {cells}"
    assert f".include {(tmp_path / 'benches' / 'env.spice').resolve()}" in lines
    # the probed vector is saved, and the corner's parameters come after the bench's own
    assert ".save @m.xm.xcore.x3.msky130_fd_pr__nfet_01v8[id]" in lines
    assert lines.index(".param lopp=0.42") > lines.index(".param lopp=0.6")
    assert lines[-1] == ".end"


def test_compose_refuses_a_deck_without_end_or_with_a_lost_device(tmp_path):
    header = write(tmp_path / "header.spice", ".param vdd=1.5\n")
    cells = write(tmp_path / "cells.spice", CORE)
    no_end = write(tmp_path / "a.sp", "Title\nr1 a 0 1k\n")
    with pytest.raises(deck.BenchError, match=".end"):
        deck.compose(no_end, header, cells)
    lost = write(tmp_path / "b.sp", "Title\nlet x = @IDS xm.xcore rfcore nfet_01v8 if_n sb@\n.end\n")
    with pytest.raises(deck.BenchError):
        deck.compose(lost, header, cells)
