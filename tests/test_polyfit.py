# ------------------------------------------------------------------
# test_polyfit.py  odd-polynomial and one-pole fits on known curves
# ------------------------------------------------------------------

import numpy as np
import pytest

from measure.polyfit import fit_odd, fit_pole

X = np.linspace(-0.2, 0.2, 41)


def _cubic(x, a1=2.0, a3=-30.0, a5=40.0):
    return 0.78 + a1 * x + 0.4 * x ** 2 + a3 * x ** 3 + a5 * x ** 5


def _one_pole(f, gain=3.0, pole=9.8e6):
    return gain / np.sqrt(1.0 + (f / pole) ** 2)


def test_known_cubic():
    fit = fit_odd(X, _cubic(X))
    assert fit.a1 == pytest.approx(2.0, rel=0.01)
    assert fit.a3 == pytest.approx(-30.0, rel=0.01)
    assert fit.a5 == pytest.approx(40.0, rel=0.01)
    assert fit.y0 == pytest.approx(0.78, abs=1e-12)
    assert fit.rms < 1e-12


def test_third_order_leaves_a5_out():
    fit = fit_odd(X, _cubic(X, a5=0.0), order=3)
    assert fit.a1 == pytest.approx(2.0, rel=1e-9)
    assert fit.a3 == pytest.approx(-30.0, rel=1e-9)
    assert fit.a5 == 0.0


def test_swapped_sign():
    with pytest.raises(ValueError, match="swapped sign"):
        fit_odd(X, _cubic(X, a1=-2.0, a3=30.0))


def test_garbled_sweeps():
    y = _cubic(X)
    bad = y.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fit_odd(X, bad)
    swapped = X.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(ValueError, match="strictly increasing"):
        fit_odd(swapped, y)
    with pytest.raises(ValueError, match="symmetric"):
        fit_odd(X + 1e-6, y)
    even = np.linspace(-0.2, 0.2, 40)
    with pytest.raises(ValueError, match="no point at 0"):
        fit_odd(even, _cubic(even))
    with pytest.raises(ValueError, match="one length"):
        fit_odd(X, y[:-1])


def test_missing_or_short_sweep():
    with pytest.raises(ValueError, match="need at least"):
        fit_odd([], [])
    short = np.linspace(-0.2, 0.2, 11)
    with pytest.raises(ValueError, match="11 points, need at least 13"):
        fit_odd(short, _cubic(short))
    with pytest.raises(ValueError, match="order"):
        fit_odd(X, _cubic(X), order=4)


def test_known_pole():
    f = np.logspace(6, 8, 41)
    fit = fit_pole(f, _one_pole(f))
    assert fit.pole_hz == pytest.approx(9.8e6, rel=0.01)
    assert fit.gain == pytest.approx(3.0, rel=0.01)
    assert fit.rms_db < 0.01


def test_pole_refusals():
    f = np.logspace(6, 8, 41)
    with pytest.raises(ValueError, match="not one pole"):
        fit_pole(f, _one_pole(f) * _one_pole(f, gain=1.0, pole=2e7))
    with pytest.raises(ValueError, match="outside the swept"):
        fit_pole(f, _one_pole(f, pole=5e10))
    with pytest.raises(ValueError, match="mag must be positive"):
        fit_pole(f, -_one_pole(f))
    bad = _one_pole(f)
    bad[3] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        fit_pole(f, bad)
    with pytest.raises(ValueError, match="strictly increasing"):
        fit_pole(f[::-1], _one_pole(f[::-1]))
    with pytest.raises(ValueError, match="need at least"):
        fit_pole(f[:2], _one_pole(f[:2]))
