# ------------------------------------------------------------------
# test_settle.py  settling time on records of known answer
# ------------------------------------------------------------------

import numpy as np
import pytest

from measure.settle import settle_time


def _exp(t, final, start, tau, t0):
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


def test_rising_exponential_known_time():
    t = np.linspace(0, 30e-6, 30001)
    y = _exp(t, 0.9, 0.0, 1e-6, 1e-6)
    # |y - 0.9| = 0.9 exp(-(t - 1u)/1u) = 10 mV at t = 1u + 1u * ln(90)
    expected = 1e-6 + 1e-6 * np.log(90)
    assert settle_time(t, y, 0.010, 5e-6) == pytest.approx(expected, abs=5e-9)


def test_falling_record_and_overshoot_take_the_last_exit():
    t = np.linspace(0, 30e-6, 30001)
    falling = _exp(t, 0.2, 1.5, 2e-6, 0.0)
    assert settle_time(t, falling, 0.010, 5e-6) == pytest.approx(2e-6 * np.log(1.3 / 0.01), abs=5e-9)
    # A ringing node: the last time it leaves the band counts, not the first entry.
    ring = 0.75 + 0.1 * np.exp(-t / 2e-6) * np.cos(2 * np.pi * 1e6 * t)
    when = settle_time(t, ring, 0.010, 5e-6)
    late = t > when + 1e-9
    assert np.all(np.abs(ring[late] - ring[t >= 25e-6].mean()) <= 0.010 + 1e-6)
    assert when > 2e-6 * np.log(10) - 1e-6


def test_unsettled_or_garbled_records_fail():
    t = np.linspace(0, 30e-6, 3001)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, 0.1 * np.sin(2 * np.pi * 2e5 * t), 0.010, 5e-6)   # still oscillating
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, t * 1e3, 0.010, 5e-6)                             # still ramping
    y = np.full_like(t, 0.9)
    y[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        settle_time(t, y, 0.010, 5e-6)
    with pytest.raises(ValueError, match="increase"):
        settle_time(t[::-1], np.full_like(t, 0.9), 0.010, 5e-6)
    with pytest.raises(ValueError):
        settle_time(t[:2], np.array([0.0, 1.0]), 0.010, 5e-6)
