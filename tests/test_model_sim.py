# ------------------------------------------------------------------
# test_model_sim.py  the model's driver built, run and read
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import fourier, model_sim

CASE = Path(__file__).resolve().parent / "cases" / "model_tables.txt"
CORE_GAIN = 25.0
V_RF = 4.472e-3


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


def test_short_record(vvp, tmp_path):
    record = model_sim.run(vvp, CASE, tmp_path / "record.txt", lo_hz=2.44e9, rf1_hz=2.48e9,
                           rf1_v=V_RF, t_stop_s=60e-9, t_rec_s=10e-9, rec_step_s=5e-11)
    assert tuple(record) == model_sim.COLUMNS
    t = record["time"]
    assert t.size == 1001
    assert t[0] == pytest.approx(10e-9, abs=1e-18)
    assert np.allclose(np.diff(t), 5e-11, rtol=1e-9)
    assert np.all(record["ift"] == 0.0)

    # core gain at 40 MHz
    gain = fourier.tone(t, record["v_if"], 40e6, 10e-9, 60e-9) / V_RF
    assert 20 * math.log10(gain / CORE_GAIN) == pytest.approx(0.0, abs=0.1)

    # operating point at the table's vdd_v
    assert np.mean(record["if_out"]) == pytest.approx(0.78, abs=0.01)


def test_supply_and_test_path(vvp, tmp_path):
    record = model_sim.run(vvp, CASE, tmp_path / "record.txt", trim=3, test_en=1, vdd_v=1.6,
                           ift1_hz=10e6, ift1_v=0.02, step_s=1e-10, t_stop_s=400e-9,
                           t_rec_s=300e-9, rec_step_s=1e-9)
    t = record["time"]
    assert t.size == 101
    assert fourier.tone(t, record["v_if"], 10e6, 300e-9, 400e-9) == pytest.approx(0.06 * 0.02, rel=1e-3)
    assert np.mean(record["if_out"]) == pytest.approx(0.78 + 0.05 * 0.1, abs=1e-3)


@pytest.mark.parametrize("plusargs, reason", [
    ({"trim": 16}, "+trim=16 is not a whole number from 0 to 15"),
    ({"test_en": 2}, "+test_en=2"),
    ({"lo_hz": -1.0}, "a frequency is negative"),
    ({"step_s": 1e-10, "lo_hz": 2.44e9}, "more than 1/20 of the period of +lo_hz"),
    ({"t_rec_s": 3e-6}, "need 0 <= +t_rec_s < +t_stop_s"),
    ({"rec_step_s": 1.2e-11}, "+rec_step_s=1.2e-11 is not a whole number of steps"),
])
def test_bad_plusargs(vvp, tmp_path, plusargs, reason):
    with pytest.raises(RuntimeError, match=r"model_run: ERROR .*" + re.escape(reason)):
        model_sim.run(vvp, CASE, tmp_path / "record.txt", **plusargs)


def test_unknown_plusarg(vvp, tmp_path):
    with pytest.raises(TypeError, match="unknown plusargs rf3_hz"):
        model_sim.run(vvp, CASE, tmp_path / "record.txt", rf3_hz=1e9)


def test_garbled_runs(tmp_path):
    out = tmp_path / "record.txt"
    out.write_text("time rf ift v_if if_out\n"
                   "0.0 0.0 0.0 0.0 0.78\n"
                   "1e-10 0.0 0.0 0.0 0.78\n")
    assert model_sim.read_run("model_run: done 2\n", out)["if_out"][1] == 0.78
    with pytest.raises(RuntimeError, match="no single 'model_run: done N' line"):
        model_sim.read_run("", out)
    with pytest.raises(RuntimeError, match="has 2 rows, the driver reported 3"):
        model_sim.read_run("model_run: done 3\n", out)
    with pytest.raises(RuntimeError, match="model run failed"):
        model_sim.read_run("model_run: ERROR +out=PATH is missing\nmodel_run: done 2\n", out)
    out.write_text("time rf ift v_if if_out\n"
                   "0.0 0.0 0.0 0.0 0.78\n"
                   "1e-10 0.0 0.0 nan 0.78\n")
    with pytest.raises(RuntimeError, match="garbled record"):
        model_sim.read_run("model_run: done 2\n", out)
    out.write_text("time rf v_if if_out\n"
                   "0.0 0.0 0.0 0.78\n"
                   "1e-10 0.0 0.0 0.78\n")
    with pytest.raises(RuntimeError, match="columns time rf v_if if_out"):
        model_sim.read_run("model_run: done 2\n", out)
    out.write_text("time rf ift v_if if_out\n"
                   "0.0 0.0 0.0 0.0 0.78\n"
                   "1e-10 0.0 0.0\n")
    with pytest.raises(RuntimeError, match="garbled record"):
        model_sim.read_run("model_run: done 2\n", out)


def test_missing_record(tmp_path):
    with pytest.raises(RuntimeError, match="no record at"):
        model_sim.read_run("model_run: done 2\n", tmp_path / "none.txt")
