# ------------------------------------------------------------------
# test_fourier.py  tone, IM3 and record reader on known signals
# ------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from measure import fourier
from measure.fourier import db, im3_dbc, load_wrdata, tone, tones

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

F1, F2 = 9.5e6, 10.5e6            # the IM3 test tones
FL, FH = 2 * F1 - F2, 2 * F2 - F1  # 8.5 and 11.5 MHz
W0, W1 = 1e-6, 3e-6                # 2 us: 19, 21, 17 and 23 periods
TWO_PI = 2 * math.pi


def ngspice_like_grid(t_end, h_max, seed, h_min_frac=0.1):
    """Random steps in [h_min_frac, 1] x h_max with short runs, as a transient's."""
    rng = np.random.default_rng(seed)
    n = int(3 * t_end / h_max) + 10
    h = rng.uniform(h_min_frac, 1.0, n) * h_max
    h[rng.random(n) < 0.05] *= 0.01            # occasional tiny steps
    t = np.concatenate(([0.0], np.cumsum(h)))
    return t[: np.searchsorted(t, t_end) + 1]


def as_written(y):
    """Values as ngspice's wrdata writes them (9 significant digits)."""
    return np.array([float("%.8e" % v) for v in y])


def two_tone(t, a1, a2, pl, ph, dc=0.75):
    return (dc + a1 * np.sin(TWO_PI * F1 * t + 0.3) + a2 * np.sin(TWO_PI * F2 * t + 1.9)
            + pl * np.cos(TWO_PI * FL * t - 0.7) + ph * np.sin(TWO_PI * FH * t + 2.6))


@pytest.fixture(scope="module")
def grid():
    return ngspice_like_grid(3.2e-6, 1e-9, seed=7)


# ---- im3_dbc: known answers ----

@pytest.mark.parametrize("pl, ph", [(1e-3, 3e-4), (3e-4, 1e-3)],
                         ids=["larger_at_8.5MHz", "larger_at_11.5MHz"])
def test_im3_known_products_both_orders(grid, pl, ph):
    y = two_tone(grid, 0.1, 0.1, pl, ph)
    got = im3_dbc(grid, y, F1, F2, W0, W1)
    assert got == pytest.approx(-40.0, abs=0.05)   # a factor 2 is 6 dB; min/max swap 10.5 dB


@pytest.mark.parametrize("a1, a2", [(0.1, 0.2), (0.2, 0.1)],
                         ids=["smaller_at_9.5MHz", "smaller_at_10.5MHz"])
def test_im3_uses_smaller_tone_both_orders(grid, a1, a2):
    y = two_tone(grid, a1, a2, 1e-3, 3e-4)
    assert im3_dbc(grid, y, F1, F2, W0, W1) == pytest.approx(-40.0, abs=0.05)


def test_im3_tone_order_in_call_does_not_matter(grid):
    y = two_tone(grid, 0.1, 0.2, 3e-4, 1e-3)
    a = im3_dbc(grid, y, F1, F2, W0, W1)
    b = im3_dbc(grid, y, F2, F1, W0, W1)
    assert a == pytest.approx(-40.0, abs=0.05)
    assert b == pytest.approx(a, abs=1e-9)


def test_im3_other_window_and_level(grid):
    # -50 dBc, the IM3 limit, over another whole 0.5 MHz period (2 us)
    y = two_tone(grid, 0.1, 0.1, 10 ** (-50 / 20) * 0.1, 1e-5)
    assert im3_dbc(grid, y, F1, F2, 0.2e-6, 2.2e-6) == pytest.approx(-50.0, abs=0.05)


def test_im3_products_only_in_window(grid):
    # Products present only in the first microsecond: the window 1-3 us must not see them.
    y = two_tone(grid, 0.1, 0.1, 0.0, 0.0) + np.where(
        grid < 1e-6, 1e-2 * np.sin(TWO_PI * FL * grid), 0.0)
    assert im3_dbc(grid, y, F1, F2, W0, W1) < -100.0
    # ... and the window 0-2 us sees half of 1e-2 on 0.1 as the 8.5 MHz product: -26 dBc.
    assert im3_dbc(grid, y, F1, F2, 0.0, 2e-6) == pytest.approx(db(0.5e-2 / 0.1), abs=0.1)


# ---- im3_dbc: refusals ----

def test_im3_refuses_bad_tones(grid):
    y = two_tone(grid, 0.1, 0.1, 1e-3, 1e-3)
    with pytest.raises(ValueError, match="differ"):
        im3_dbc(grid, y, F1, F1, W0, W1)
    with pytest.raises(ValueError, match="positive"):
        im3_dbc(grid, y, -F1, F2, W0, W1)
    with pytest.raises(ValueError, match="positive"):
        im3_dbc(grid, y, 0.0, F2, W0, W1)
    with pytest.raises(ValueError, match="twice"):
        im3_dbc(grid, y, 4e6, 10e6, W0, W1)


def test_im3_window_must_hold_whole_common_periods(grid):
    y = two_tone(grid, 0.1, 0.1, 1e-3, 1e-3)
    # 1 us holds 9.5 and 10.5 periods of the tones: not whole.
    with pytest.raises(ValueError, match="whole number"):
        im3_dbc(grid, y, F1, F2, W0, W0 + 1e-6)
    # 2 us + 1e-6 relative: refused; 2 us + 1e-8 relative: within tolerance.
    with pytest.raises(ValueError, match="whole number"):
        im3_dbc(grid, y, F1, F2, W0, W0 + 2e-6 * (1 + 2e-6))
    im3_dbc(grid, y, F1, F2, W0, W0 + 2e-6 * (1 + 1e-8))


# ---- tone: known answers ----

def test_tone_known_amplitude_phase_dc_nonuniform(grid):
    y = 0.9 + 0.37 * np.cos(TWO_PI * 7e6 * grid + 1.1)
    a = tone(grid, y, 7e6, 1e-6, 3e-6)   # 14 periods
    assert a == pytest.approx(0.37, rel=1e-3)


def test_tone_dc_does_not_leak(grid):
    y = np.full_like(grid, 1.234)
    assert tone(grid, y, 10e6, 1e-6, 2e-6) < 1e-12
    y2 = 1.234 + 0.1 * np.sin(TWO_PI * F1 * grid)
    # Neither DC nor the 9.5 MHz tone reach 10.5 MHz: -100 dB on the tone (the linear
    # interpolant's error on this 1 ns random grid leaves about 1.5e-7).
    assert tone(grid, y2, F2, W0, W1) < 1e-6


def test_tone_window_position(grid):
    # 0.1 V before 2 us, 0.2 V after: a swapped or shifted window edge shows.
    y = np.where(grid < 2e-6, 0.1, 0.2) * np.sin(TWO_PI * 10e6 * grid)
    assert tone(grid, y, 10e6, 1e-6, 2e-6) == pytest.approx(0.1, rel=1e-3)
    assert tone(grid, y, 10e6, 2e-6, 3e-6) == pytest.approx(0.2, rel=1e-3)


def test_tones_matches_tone(grid):
    y = two_tone(grid, 0.1, 0.2, 1e-3, 3e-4)
    many = tones(grid, y, [F1, F2, FL, FH], W0, W1)
    for f, a in zip([F1, F2, FL, FH], [0.1, 0.2, 1e-3, 3e-4]):
        assert tone(grid, y, f, W0, W1) == pytest.approx(a, rel=2e-3)
    assert many == pytest.approx([0.1, 0.2, 1e-3, 3e-4], rel=2e-3)


# ---- tone: refusals ----

def test_tone_refusals(grid):
    y = 0.1 * np.sin(TWO_PI * 10e6 * grid)
    with pytest.raises(ValueError, match="whole number"):
        tone(grid, y, 10e6, 1e-6, 1.0e-6 + 1.03e-7)            # 1.03 periods
    with pytest.raises(ValueError, match="whole number"):
        tone(grid, y, 10e6, 1e-6, 1.0e-6 + 0.5e-7)             # half a period
    with pytest.raises(ValueError, match="t_start < t_stop"):
        tone(grid, y, 10e6, 2e-6, 1e-6)                        # swapped edges
    with pytest.raises(ValueError, match="outside"):
        tone(grid, y, 10e6, 3e-6, 4e-6)                        # past the end
    with pytest.raises(ValueError, match="outside"):
        tone(grid, y, 10e6, -1e-7, 1e-6 - 1e-7)                # before the start
    with pytest.raises(ValueError, match="positive"):
        tone(grid, y, 0.0, 1e-6, 2e-6)
    bad = y.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone(grid, bad, 10e6, 1e-6, 2e-6)
    with pytest.raises(ValueError, match="one length"):
        tone(grid, y[:-1], 10e6, 1e-6, 2e-6)
    back = grid.copy()
    back[100], back[101] = back[101], back[100]
    with pytest.raises(ValueError, match="increasing"):
        tone(back, y, 10e6, 1e-6, 2e-6)
    same = grid.copy()
    same[101] = same[100]                                      # a repeated time point
    with pytest.raises(ValueError, match="increasing"):
        tone(same, y, 10e6, 1e-6, 2e-6)


def test_tone_too_few_points_per_period():
    # 25 points a period of 10 MHz (4 ns steps) is under the 32 required.
    t = np.arange(0, 2.001e-6, 4e-9)
    y = 0.1 * np.sin(TWO_PI * 10e6 * t)
    with pytest.raises(ValueError, match="too coarse"):
        tone(t, y, 10e6, 0.5e-6, 1.5e-6)
    # 40 points a period is accepted, with the linear interpolant's (w h)^2/12 loss.
    t = np.arange(0, 2.001e-6, 2.5e-9)
    a = tone(t, 0.1 * np.sin(TWO_PI * 10e6 * t), 10e6, 0.5e-6, 1.5e-6)
    loss = (TWO_PI * 10e6 * 2.5e-9) ** 2 / 12
    assert a == pytest.approx(0.1 * (1 - loss), rel=1e-4)


def test_db():
    assert db(10.0) == pytest.approx(20.0)
    assert db(1e-3 / 0.1) == pytest.approx(-40.0)
    for bad in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            db(bad)


# ---- numerical floor ----

def _floor_of(t, name):
    """IM3 of a linear two-tone record on the grid t, values as wrdata writes them."""
    floor = im3_dbc(t, as_written(two_tone(t, 0.1, 0.1, 0.0, 0.0)), F1, F2, W0, W1)
    print(f"{name} = {floor:.1f}")
    return floor


def test_floor_linear_two_tone_transient_grid():
    """Floor on a transient-like grid of 1 ns largest step."""
    t = ngspice_like_grid(3.2e-6, 1e-9, seed=11)
    assert _floor_of(t, "floor_random_1ns_dbc") <= -80.0


def test_floor_step_locked_to_envelope():
    """Floor with the step locked to the 1 MHz envelope, 0.25 to 1 ns."""
    # The interpolant's loss is then modulated at the beat, with sidebands at 8.5 and 11.5 MHz.
    h_max = 1e-9
    ts = [0.0]
    while ts[-1] < 3.2e-6:
        e = abs(math.cos(math.pi * 1e6 * ts[-1]))
        ts.append(ts[-1] + h_max * (1 - 0.75 * e))
    assert _floor_of(np.array(ts), "floor_envelope_locked_1ns_dbc") <= -80.0


def test_floor_of_the_code_itself():
    """The code's own floor, on a random grid of 0.05 ns largest step."""
    t = ngspice_like_grid(3.2e-6, 0.05e-9, seed=3)
    assert _floor_of(t, "floor_code_dbc") <= -140.0


# ---- load_wrdata ----

def test_load_real_ngspice_sample_and_known_answer():
    d = load_wrdata(os.path.join(CASES, "ngspice_tran.txt"))
    assert list(d) == ["time", "v(in)", "v(out)"]
    t = d["time"]
    assert len(t) == 88 and t[0] == 0.0 and t[-1] == pytest.approx(200e-9)
    assert all(len(v) == 88 for v in d.values())
    assert d["v(out)"][0] == pytest.approx(0.75)
    # make_sample.sp: 0.1 V at 10 MHz in, 0.1/sqrt(1+(2 pi 10e6 1k 10p)^2) out.
    # The 2.5 ns steps (40 a period) lose (w h)^2/12 = 0.2 % in the interpolant.
    expect_out = 0.1 / math.sqrt(1 + (TWO_PI * 10e6 * 1e3 * 10e-12) ** 2)
    assert tone(t, d["v(in)"], 10e6, 100e-9, 200e-9) == pytest.approx(0.1, rel=5e-3)
    assert tone(t, d["v(out)"], 10e6, 100e-9, 200e-9) == pytest.approx(expect_out, rel=5e-3)


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data row"),
    ("blank_header.txt", "numeric"),
    ("ngspice_nonames.txt", "wr_vecnames"),
    ("ngspice_ac.txt", "complex"),
    ("garbled_field.txt", "line 4 column 'v\\(in\\)'.*not a number"),
    ("truncated_row.txt", "line 7: 2 fields"),
    ("nonincreasing_time.txt", "not strictly increasing at lines 4-5"),
    ("repeated_time.txt", "not strictly increasing at lines 4-5"),
    ("nan_field.txt", "line 3 column 'v\\(out\\)'.*not finite"),
])
def test_load_refuses_missing_or_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        load_wrdata(os.path.join(CASES, name))


def test_command_line(capsys):
    path = os.path.join(CASES, "ngspice_tran.txt")
    assert fourier.main([path, "v(in)", "10e6", "100e-9", "200e-9"]) == 0
    out = capsys.readouterr().out.strip()
    assert out.startswith("amplitude = ")
    assert float(out.split("=")[1]) == pytest.approx(0.1, rel=5e-3)
    assert fourier.main([path, "v(nothing)", "10e6", "100e-9", "200e-9"]) == 1
    assert fourier.main([os.path.join(CASES, "empty.txt"), "v(in)", "10e6", "0", "1e-7"]) == 1
