# ------------------------------------------------------------------
# test_chain_post.py  pair-overlap figure of the chain bench
# ------------------------------------------------------------------

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("chain_post", os.path.join(ROOT, "benches", "chain_post.py"))
chain_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_post)
overlap_pct = chain_post.overlap_pct

F_LO = 2.44e9
T0, T1 = 25e-9, 75e-9


def record(shape_a, shape_b, points_per_period=2000):
    t = np.linspace(0.0, 80e-9, int(80e-9 * F_LO * points_per_period) + 1)
    phase = 2 * math.pi * F_LO * t
    return t, shape_a(phase), shape_b(phase)


def test_switched_pairs_read_zero():
    t, ia, ib = record(lambda p: 600e-6 * (np.sin(p) > 0), lambda p: 600e-6 * (np.sin(p) <= 0))
    assert overlap_pct(t, ia, ib, T0, T1, F_LO) == pytest.approx(0.0, abs=0.2)


def test_modulated_pairs_known_share():
    # ia = I (1 + sin), ib = I (1 - sin): I_on = I (1 + 2/pi); both conduct where
    # |sin| < 1 - 0.1 (1 + 2/pi), a share (2/pi) asin(0.83634) = 63.1 % of the time
    expected = 100 * (2 / math.pi) * math.asin(1 - 0.1 * (1 + 2 / math.pi))
    t, ia, ib = record(lambda p: 300e-6 * (1 + np.sin(p)), lambda p: 300e-6 * (1 - np.sin(p)))
    assert overlap_pct(t, ia, ib, T0, T1, F_LO) == pytest.approx(expected, abs=0.3)
    assert overlap_pct(t, ib, ia, T0, T1, F_LO) == pytest.approx(expected, abs=0.3)


def test_unequal_duty_reads_its_overlap():
    # pair A on 60 % of the period, pair B 50 %, both on 10 % of it
    t, ia, ib = record(lambda p: 600e-6 * (np.mod(p, 2 * math.pi) < 0.6 * 2 * math.pi),
                       lambda p: 600e-6 * (np.mod(p, 2 * math.pi) >= 0.5 * 2 * math.pi))
    assert overlap_pct(t, ia, ib, T0, T1, F_LO) == pytest.approx(10.0, abs=0.2)
    assert overlap_pct(t, ib, ia, T0, T1, F_LO) == pytest.approx(10.0, abs=0.2)


def test_stopped_or_stuck_lo_fails():
    t, ia, ib = record(lambda p: 300e-6 + 0 * p, lambda p: 300e-6 + 0 * p)
    with pytest.raises(ValueError):
        overlap_pct(t, ia, ib, T0, T1, F_LO)
    t, ia, ib = record(lambda p: 600e-6 + 0 * p, lambda p: 0 * p)
    with pytest.raises(ValueError):
        overlap_pct(t, ia, ib, T0, T1, F_LO)


def test_half_rate_lo_fails():
    t, ia, ib = record(lambda p: 600e-6 * (np.sin(p / 2) > 0), lambda p: 600e-6 * (np.sin(p / 2) <= 0))
    with pytest.raises(ValueError):
        overlap_pct(t, ia, ib, T0, T1, F_LO)


def test_garbled_records_fail():
    t, ia, ib = record(lambda p: 600e-6 * (np.sin(p) > 0), lambda p: 600e-6 * (np.sin(p) <= 0))
    bad = ia.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError):
        overlap_pct(t, bad, ib, T0, T1, F_LO)
    with pytest.raises(ValueError):
        overlap_pct(t[::-1], ia, ib, T0, T1, F_LO)
    with pytest.raises(ValueError):
        overlap_pct(t, ia, ib, T0, 90e-9, F_LO)
    with pytest.raises(ValueError):
        overlap_pct(t, ia[:-1], ib, T0, T1, F_LO)


def test_missing_pair_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "chain_ac.txt").write_text("ifamp_gain_db = 7.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_post.main() == 1
    assert "overlap_pct" not in capsys.readouterr().out
