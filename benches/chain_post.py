"""Chain bench, after the deck: core gain and composed conversion gain.

Reads, from the run folder ($SIGNOFF_DIR, else the current folder):
  chain_tran.txt  wrdata record of the transient: time, ifd = v(if_p) - v(if_n) (the IF
                  amplifier's inputs), rfd = v(rf_p) - v(rf_n) (the loaded RF pins);
  chain_ac.txt    the line "ifamp_gain_db = X" that the deck's .ac wrote;
  chain_pairs.txt wrdata record of the same transient: time, ia and ib (the channel
                  currents of pair A, M1 + M2, and of pair B, M3 + M4).
Prints:
  core_gain_db  = 20 log10(A_IF(40 MHz) / 4.472 mV), A_IF over 25-75 ns (two IF cycles after
                  one), referred to the -40 dBm tone's matched amplitude (half the source EMF),
                  not to the loaded pin voltage (the design review's finding);
  rf_pin_mv     = loaded pin amplitude at 2.48 GHz over the same window, for information;
  conv_gain_db  = core_gain_db + ifamp_gain_db;
  overlap_pct   = the share of the window in which both pairs conduct (overlap_pct below).
Anything missing or unreadable fails (exit status 1, no figure printed).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import fourier  # noqa: E402

F_IF = 40e6          # Hz, 2.48 GHz RF - 2.44 GHz LO
F_RF = 2.48e9        # Hz, the tone
T0, T1 = 25e-9, 75e-9  # s, two IF cycles after one
# -40 dBm available from a 100 ohm differential source: matched amplitude
# sqrt(2 * 100 ohm * 1e-7 W) = 4.472 mV peak differential (half the 8.944 mV source EMF).
V_MATCHED = math.sqrt(2.0 * 100.0 * 1e-7)
F_LO = 2.44e9        # Hz
ON_SHARE = 0.1       # of the mean on-pair current: a pair above it conducts
GRID_PER_POINT = 8   # uniform points per record point in the window


def overlap_pct(t, ia, ib, t_start: float, t_stop: float, f_lo: float) -> float:
    """Share of [t_start, t_stop], in percent, in which both RF pairs conduct.

    I_on is the time average of max(ia, ib) over the window; both pairs conduct where
    min(ia, ib) > ON_SHARE x I_on. Time is weighted evenly: the record is resampled by
    linear interpolation onto GRID_PER_POINT x (its points in the window) uniform points.
    A switched core reads near 0 and a core that the LO only modulates reads tens of
    percent. The LO must also alternate the pairs: the pair that carries more must change
    2 f_lo (t_stop - t_start) times, give or take one, where a change counts once ia - ib has
    crossed from below -ON_SHARE x I_on to above +ON_SHARE x I_on or back. Otherwise it is a
    ValueError, since a pair held on with the other off would read 0, and a stopped LO
    (both pairs at their tails) has no phases. Non-finite values, non-increasing time, a
    window outside the record or no current are ValueErrors too.
    """
    t = np.asarray(t, dtype=float)
    ia = np.asarray(ia, dtype=float)
    ib = np.asarray(ib, dtype=float)
    if not (t.shape == ia.shape == ib.shape) or t.ndim != 1 or t.size < 3:
        raise ValueError("overlap_pct: time and currents must be equal arrays of 3 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(ia)) and np.all(np.isfinite(ib))):
        raise ValueError("overlap_pct: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("overlap_pct: time does not increase")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError("overlap_pct: the window is not inside the record")
    points = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
    grid = np.linspace(t_start, t_stop, max(GRID_PER_POINT * points, 1024))
    a = np.interp(grid, t, ia)
    b = np.interp(grid, t, ib)
    i_on = float(np.mean(np.maximum(a, b)))
    if i_on <= 0:
        raise ValueError("overlap_pct: no pair conducts in the window")
    level = ON_SHARE * i_on
    d = a - b
    band = np.where(d > level, 1, np.where(d < -level, -1, 0))
    held = band[band != 0]
    changes = int(np.count_nonzero(held[1:] != held[:-1]))
    expected = 2.0 * f_lo * (t_stop - t_start)
    if abs(changes - expected) > 1.0:
        raise ValueError(f"overlap_pct: the pairs change {changes} times in the window, "
                         f"{expected:.1f} expected (the LO does not alternate them)")
    return 100.0 * float(np.mean(np.minimum(a, b) > level))


def read_ifamp_gain(path: Path) -> float:
    if not path.is_file():
        raise ValueError(f"{path}: no such file (the deck's .ac did not run)")
    m = re.search(r"ifamp_gain_db\s*=\s*(\S+)", path.read_text())
    if not m:
        raise ValueError(f"{path}: no ifamp_gain_db line")
    value = float(m.group(1))
    if not math.isfinite(value):
        raise ValueError(f"{path}: ifamp_gain_db is not finite")
    return value


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rec = fourier.load_wrdata(run / "chain_tran.txt")
        for name in ("time", "ifd", "rfd"):
            if name not in rec:
                raise ValueError(f"chain_tran.txt has no column {name!r}: {list(rec)}")
        t = rec["time"]
        a_if = fourier.tone(t, rec["ifd"], F_IF, T0, T1)
        a_rf = fourier.tone(t, rec["rfd"], F_RF, T0, T1)
        ifamp_db = read_ifamp_gain(run / "chain_ac.txt")
        core_db = fourier.db(a_if / V_MATCHED)
        pairs = fourier.load_wrdata(run / "chain_pairs.txt")
        for name in ("time", "ia", "ib"):
            if name not in pairs:
                raise ValueError(f"chain_pairs.txt has no column {name!r}: {list(pairs)}")
        overlap = overlap_pct(pairs["time"], pairs["ia"], pairs["ib"], T0, T1, F_LO)
    except ValueError as err:
        print(f"chain_post: ERROR: {err}")
        return 1
    print(f"if_amp_mv = {a_if * 1e3:.4f}")
    print(f"rf_pin_mv = {a_rf * 1e3:.4f}")
    print(f"core_gain_db = {core_db:.3f}")
    print(f"conv_gain_db = {core_db + ifamp_db:.3f}")
    print(f"overlap_pct = {overlap:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
