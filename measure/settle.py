# ------------------------------------------------------------------
# settle.py  settling time of a start-up record
# ------------------------------------------------------------------

from __future__ import annotations

import numpy as np


def settle_time(t, y, band: float, hold: float) -> float:
    """First time after which |y - y_final| <= band holds to the end of the record."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise ValueError("settle_time: t and y must be one-dimensional records of equal length (3 points or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("settle_time: the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("settle_time: time must increase")
    if not band > 0 or not 0 < hold < t[-1] - t[0]:
        raise ValueError("settle_time: band must be positive and hold inside the record")

    # final value over the last stretch, which must be settled
    tail = t >= t[-1] - hold
    if np.count_nonzero(tail) < 2:
        raise ValueError("settle_time: too few points in the last stretch of the record")
    final = float(np.mean(y[tail]))
    if float(np.ptp(y[tail])) > band / 2:
        raise ValueError(f"settle_time: the node still moves by {np.ptp(y[tail]):.4g} V over the last "
                         f"{hold:.3g} s, more than half the band: it has not settled")

    # last point outside the band
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = int(outside[-1])
    if last + 1 >= t.size:
        raise ValueError("settle_time: the record ends outside the band")

    # entry into the band, on the side y left it
    edge = final + band if y[last] > final else final - band
    t0, t1, y0, y1 = t[last], t[last + 1], y[last], y[last + 1]
    return float(t0 + (edge - y0) * (t1 - t0) / (y1 - y0))
