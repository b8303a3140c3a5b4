# ------------------------------------------------------------------
# polyfit.py  odd-polynomial and one-pole fits of block sweeps
# ------------------------------------------------------------------

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

SYMMETRY_V = 1e-9
POLE_SPAN = (0.1, 10.0)
POLE_RMS_DB = 0.2
POLE_GRID = 400
GOLDEN_STEPS = 80


class OddFit(NamedTuple):
    a1: float
    a3: float
    a5: float
    y0: float
    rms: float


class PoleFit(NamedTuple):
    gain: float
    pole_hz: float
    rms_db: float


def _pair(x, y, x_name, y_name, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise ValueError(f"{x_name} and {y_name} must be one-dimensional and of one length, "
                         f"have shapes {x.shape} and {y.shape}")
    if x.size < least:
        raise ValueError(f"{x.size} points, need at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{x_name} or {y_name} holds a value that is not finite")
    if np.any(np.diff(x) <= 0.0):
        raise ValueError(f"{x_name} is not strictly increasing")
    return x, y


def fit_odd(x, y, order=5) -> OddFit:
    """Least-squares odd polynomial a1 x + a3 x^3 (+ a5 x^5) of the odd part of y(x)."""
    if order not in (1, 3, 5):
        raise ValueError(f"order {order!r}: 1, 3 or 5")
    x, y = _pair(x, y, "x", "y", 2 * order + 3)

    # symmetric sweep with its centre at 0
    if float(np.max(np.abs(x + x[::-1]))) > SYMMETRY_V:
        raise ValueError(f"x is not symmetric about 0 within {SYMMETRY_V} V")
    if x.size % 2 == 0:
        raise ValueError("x has no point at 0 (an even number of points)")

    # odd part, on the positive half
    half = x.size // 2 + 1
    u_x = 0.5 * (x - x[::-1])[half:]
    odd = 0.5 * (y - y[::-1])[half:]

    # scaled basis
    scale = float(u_x[-1])
    powers = np.arange(1, order + 1, 2)
    basis = (u_x[:, None] / scale) ** powers[None, :]
    scaled, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    coefficients = scaled / scale ** powers
    rms = float(np.sqrt(np.mean((basis @ scaled - odd) ** 2)))

    a = dict(zip(powers.tolist(), coefficients.tolist()))
    a1 = a[1]
    if a1 <= 0.0:
        raise ValueError(f"a1 = {a1:.4g} is not positive: swapped sign "
                         "(out must rise with in_p - in_n)")
    return OddFit(a1, a.get(3, 0.0), a.get(5, 0.0), float(y[x.size // 2]), rms)


def fit_pole(f, mag) -> PoleFit:
    """Least-squares fit in dB of |H| = gain / sqrt(1 + (f / pole)^2)."""
    f, mag = _pair(f, mag, "f", "mag", 3)
    if f[0] <= 0.0:
        raise ValueError("f must be positive")
    if np.any(mag <= 0.0):
        raise ValueError("mag must be positive")
    level = 20.0 * np.log10(mag)

    def residual(log_pole):
        drop = 10.0 * np.log10(1.0 + (f / 10.0 ** log_pole) ** 2)
        gain_db = float(np.mean(level + drop))
        return float(np.sqrt(np.mean((level - gain_db + drop) ** 2))), gain_db

    # coarse grid beyond the span, then golden section
    low = math.log10(f[0] * POLE_SPAN[0] / 10.0)
    high = math.log10(f[-1] * POLE_SPAN[1] * 10.0)
    grid = np.linspace(low, high, POLE_GRID)
    i = int(np.argmin([residual(g)[0] for g in grid]))
    a, b = grid[max(i - 1, 0)], grid[min(i + 1, POLE_GRID - 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(GOLDEN_STEPS):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if residual(c)[0] < residual(d)[0]:
            b = d
        else:
            a = c
    log_pole = 0.5 * (a + b)
    rms_db, gain_db = residual(log_pole)
    pole = 10.0 ** log_pole

    if not f[0] * POLE_SPAN[0] <= pole <= f[-1] * POLE_SPAN[1]:
        raise ValueError(f"pole {pole:.4g} Hz lies outside the swept {f[0]:.4g}-{f[-1]:.4g} Hz "
                         f"times {POLE_SPAN[0]} to {POLE_SPAN[1]}")
    if rms_db > POLE_RMS_DB:
        raise ValueError(f"rms error {rms_db:.3g} dB above {POLE_RMS_DB} dB: not one pole")
    return PoleFit(10.0 ** (gain_db / 20.0), pole, rms_db)
