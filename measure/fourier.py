# ------------------------------------------------------------------
# fourier.py  tone amplitude and two-tone IM3 of ngspice records
# ------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys

import numpy as np

MIN_POINTS_PER_PERIOD = 32   # record steps a period, at least
PERIOD_RTOL = 1e-6           # whole number of periods in a window

# ---- resampled grid size ----
GRID_PER_POINT = 8           # per record point in the window
GRID_PER_PERIOD = 64         # per period of the highest tone
GRID_MIN = 1024


def db(x: float) -> float:
    """20 log10(x) of a positive finite amplitude ratio."""
    x = float(x)
    if not math.isfinite(x) or x <= 0.0:
        raise ValueError(f"db: need a positive finite ratio, got {x!r}")
    return 20.0 * math.log10(x)


# ---------------------------------------------------------------------------------------
# ngspice wrdata reader
# ---------------------------------------------------------------------------------------

def load_wrdata(path) -> dict[str, np.ndarray]:
    """{name: array} in file order from `wrdata` under wr_singlescale and wr_vecnames."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file {path!r}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"wrdata file {path!r}: empty")
    names = lines[0].split()
    if not names:
        raise ValueError(f"wrdata file {path!r}: header has no names")
    if any(_is_number(n) for n in names):
        raise ValueError(
            f"wrdata file {path!r}: header line {lines[0].strip()!r} is numeric; "
            "write the file with `set wr_vecnames`")
    # ngspice writes a complex vector as two columns of one name.
    for i in range(1, len(names)):
        if names[i] == names[i - 1]:
            raise ValueError(
                f"wrdata file {path!r}: column {names[i]!r} appears twice in a row, the "
                "layout ngspice uses for a complex vector (real, imaginary); complex data "
                "is not read here")
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise ValueError(f"wrdata file {path!r}: repeated names {dup} (write with "
                         "`set wr_singlescale` and name each vector once)")
    ncol = len(names)
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"wrdata file {path!r}: {len(rows)} data row(s), need at least 2")
    data = np.empty((len(rows), ncol), dtype=np.float64)
    for r, ln in enumerate(rows):
        fields = ln.split()
        lineno = r + 2
        if len(fields) != ncol:
            raise ValueError(f"wrdata file {path!r} line {lineno}: {len(fields)} fields, "
                             f"header has {ncol} ({' '.join(names)})")
        for c, f in enumerate(fields):
            try:
                v = float(f)
            except ValueError:
                raise ValueError(f"wrdata file {path!r} line {lineno} column {names[c]!r}: "
                                 f"{f!r} is not a number") from None
            if not math.isfinite(v):
                raise ValueError(f"wrdata file {path!r} line {lineno} column {names[c]!r}: "
                                 f"{f!r} is not finite")
            data[r, c] = v
    scale = data[:, 0]
    bad = np.nonzero(np.diff(scale) <= 0.0)[0]
    if bad.size:
        i = int(bad[0])
        raise ValueError(f"wrdata file {path!r}: scale {names[0]!r} is not strictly increasing "
                         f"at lines {i + 2}-{i + 3} ({float(scale[i])!r} then {float(scale[i + 1])!r})")
    return {n: data[:, c].copy() for c, n in enumerate(names)}


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------------------
# tone and IM3
# ---------------------------------------------------------------------------------------

def _check_record(t, y):
    t = np.asarray(t, dtype=np.float64)
    y = np.asarray(y, dtype=np.float64)
    if t.ndim != 1 or y.ndim != 1 or t.size != y.size:
        raise ValueError(f"t and y must be 1-D arrays of one length, got shapes {t.shape} "
                         f"and {y.shape}")
    if t.size < 2:
        raise ValueError("record has fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, y


def _cycles(freq: float, t_start: float, t_stop: float) -> int:
    """Whole number of periods of freq in the window, else ValueError."""
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window {t_start!r}..{t_stop!r}: need t_start < t_stop, finite")
    if not (math.isfinite(freq) and freq > 0.0):
        raise ValueError(f"frequency must be positive and finite, got {freq!r}")
    c = freq * (t_stop - t_start)
    k = round(c)
    if k < 1 or abs(c - k) > PERIOD_RTOL * k:
        raise ValueError(f"window {t_start!r}..{t_stop!r} s holds {c!r} periods of "
                         f"{freq!r} Hz, not a whole number (relative tolerance {PERIOD_RTOL})")
    return int(k)


def _window(t, y, t_start, t_stop, f_max, cycles_max):
    """Check the window and return the uniform resampled record (N points, end excluded)."""
    t_start = float(t_start)
    t_stop = float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window {t_start!r}..{t_stop!r}: need t_start < t_stop, finite")

    # window inside the record
    span = t[-1] - t[0]
    eps = 1e-9 * span
    if t_start < t[0] - eps or t_stop > t[-1] + eps:
        raise ValueError(f"window {t_start!r}..{t_stop!r} s lies outside the record "
                         f"{t[0]!r}..{t[-1]!r} s")
    # steps touching the window, edges included
    i0 = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t_stop, side="left")), t.size - 1)
    steps = np.diff(t[i0:i1 + 1])
    h_max = float(steps.max()) if steps.size else span
    period = 1.0 / f_max
    if h_max > period / MIN_POINTS_PER_PERIOD:
        raise ValueError(f"record too coarse: largest step {h_max:.4g} s in the window is more "
                         f"than 1/{MIN_POINTS_PER_PERIOD} of the period {period:.4g} s "
                         f"of {f_max:.6g} Hz")

    # uniform grid, end excluded
    n_in = i1 - i0 + 1
    n = max(GRID_PER_POINT * n_in, GRID_PER_PERIOD * cycles_max, GRID_MIN)
    tu = t_start + (t_stop - t_start) * (np.arange(n) / n)
    yu = np.interp(tu, t, y)
    return yu


def _bin_amplitude(yu: np.ndarray, k: int) -> float:
    """Peak amplitude of the component at bin k (k periods over the uniform record)."""
    n = yu.size
    ph = np.exp(-2j * np.pi * k * (np.arange(n) / n))
    return float(abs(2.0 / n * np.dot(yu, ph)))


def tone(t, y, freq, t_start, t_stop) -> float:
    """Peak amplitude of the component of y at freq over [t_start, t_stop]."""
    t, y = _check_record(t, y)
    freq = float(freq)
    k = _cycles(freq, float(t_start), float(t_stop))
    yu = _window(t, y, t_start, t_stop, freq, k)
    return _bin_amplitude(yu, k)


def tones(t, y, freqs, t_start, t_stop) -> list[float]:
    """Peak amplitudes at several frequencies on one resampled grid (same rules as tone)."""
    t, y = _check_record(t, y)
    freqs = [float(f) for f in freqs]
    if not freqs:
        raise ValueError("no frequencies given")
    ks = [_cycles(f, float(t_start), float(t_stop)) for f in freqs]
    yu = _window(t, y, t_start, t_stop, max(freqs), max(ks))
    return [_bin_amplitude(yu, k) for k in ks]


def im3_dbc(t, y, f1, f2, t_start, t_stop) -> float:
    """20 log10(max(A(2 f1 - f2), A(2 f2 - f1)) / min(A(f1), A(f2))), in dBc."""
    f1 = float(f1)
    f2 = float(f2)
    if not (math.isfinite(f1) and math.isfinite(f2) and f1 > 0.0 and f2 > 0.0):
        raise ValueError(f"tones must be positive and finite, got {f1!r}, {f2!r}")
    if f1 == f2:
        raise ValueError(f"tones must differ, got f1 = f2 = {f1!r}")
    fa, fb = 2.0 * f1 - f2, 2.0 * f2 - f1
    if fa <= 0.0 or fb <= 0.0:
        raise ValueError(f"IM3 products {fa!r}, {fb!r} Hz: the higher tone must be below "
                         "twice the lower")
    a1, a2, pa, pb = tones(t, y, [f1, f2, fa, fb], t_start, t_stop)
    carrier = min(a1, a2)
    if carrier <= 0.0:
        raise ValueError("a tone has zero amplitude")
    prod = max(pa, pb)
    if prod <= 0.0:
        # An exact zero cannot come out of a real record; refuse rather than print -inf.
        raise ValueError("IM3 products have exactly zero amplitude")
    return db(prod / carrier)


def main(argv=None) -> int:
    """python3 -m measure.fourier FILE VECTOR FREQ T_START T_STOP  ->  prints 'amplitude = A'"""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 5:
        print(main.__doc__.strip(), file=sys.stderr)
        return 2
    path, vec, f, t0, t1 = argv
    try:
        d = load_wrdata(path)
        if vec not in d:
            raise ValueError(f"no vector {vec!r} in {path!r}; it has {', '.join(d)}")
        scale = next(iter(d))
        a = tone(d[scale], d[vec], float(f), float(t0), float(t1))
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"amplitude = {a:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
