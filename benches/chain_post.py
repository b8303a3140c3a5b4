# ------------------------------------------------------------------
# chain_post.py  core gain, conversion gain and pair overlap
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import fourier  # noqa: E402

F_IF = 40e6                                 # Hz, 2.48 GHz RF - 2.44 GHz LO
F_RF = 2.48e9                               # Hz, the tone
F_LO = 2.44e9                               # Hz
T0, T1 = 25e-9, 75e-9                       # s, two IF cycles after one
F_IF_DIRECT = 10e6                          # Hz, 2.45 GHz RF - 2.44 GHz LO, at if_out
F_RF_DIRECT = 2.45e9                        # Hz
T0_DIRECT, T1_DIRECT = 50e-9, 150e-9        # s, one IF cycle after the output pole settles
V_MATCHED = math.sqrt(2.0 * 100.0 * 1e-7)   # V, -40 dBm matched into 100 ohm
ON_SHARE = 0.1                              # of the mean on-pair current
GRID_PER_POINT = 8                          # uniform points per record point


def overlap_pct(t, ia, ib, t_start: float, t_stop: float, f_lo: float) -> float:
    """Share of the window, in percent, in which both RF pairs conduct."""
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

    # uniform grid, time weighted evenly
    points = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
    grid = np.linspace(t_start, t_stop, max(GRID_PER_POINT * points, 1024))
    a = np.interp(grid, t, ia)
    b = np.interp(grid, t, ib)
    i_on = float(np.mean(np.maximum(a, b)))
    if i_on <= 0:
        raise ValueError("overlap_pct: no pair conducts in the window")
    level = ON_SHARE * i_on

    # The LO must alternate the pairs: a pair held on with the other off would read 0.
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
        for name in ("time", "ifd", "rfd", "v(if_out)"):
            if name not in rec:
                raise ValueError(f"chain_tran.txt has no column {name!r}: {list(rec)}")
        t = rec["time"]
        a_if = fourier.tone(t, rec["ifd"], F_IF, T0, T1)
        # LO feedthrough, which an sa/sb imbalance of the core raises
        lo_if = fourier.tone(t, rec["ifd"], F_LO, T0, T1)
        lo_out = fourier.tone(t, rec["v(if_out)"], F_LO, T0, T1)
        a_rf = fourier.tone(t, rec["rfd"], F_RF, T0, T1)
        ifamp_db = read_ifamp_gain(run / "chain_ac.txt")
        core_db = fourier.db(a_if / V_MATCHED)
        pairs = fourier.load_wrdata(run / "chain_pairs.txt")
        for name in ("time", "ia", "ib"):
            if name not in pairs:
                raise ValueError(f"chain_pairs.txt has no column {name!r}: {list(pairs)}")
        overlap = overlap_pct(pairs["time"], pairs["ia"], pairs["ib"], T0, T1, F_LO)
        direct = None
        if (run / "chain_direct.txt").exists():
            rec = fourier.load_wrdata(run / "chain_direct.txt")
            for name in ("time", "v(if_out)", "rfd"):
                if name not in rec:
                    raise ValueError(f"chain_direct.txt has no column {name!r}: {list(rec)}")
            t = rec["time"]
            a_out = fourier.tone(t, rec["v(if_out)"], F_IF_DIRECT, T0_DIRECT, T1_DIRECT)
            a_rf_direct = fourier.tone(t, rec["rfd"], F_RF_DIRECT, T0_DIRECT, T1_DIRECT)
            direct = fourier.db(a_out / V_MATCHED)
    except ValueError as err:
        print(f"chain_post: ERROR: {err}")
        return 1
    print(f"if_amp_mv = {a_if * 1e3:.4f}")
    print(f"rf_pin_mv = {a_rf * 1e3:.4f}")
    print(f"core_gain_db = {core_db:.3f}")
    print(f"conv_gain_db = {core_db + ifamp_db:.3f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"lo_leak_if_mv = {lo_if * 1e3:.4f}")
    print(f"lo_leak_out_mv = {lo_out * 1e3:.4f}")
    if direct is not None:
        print(f"rf_pin_direct_mv = {a_rf_direct * 1e3:.4f}")
        print(f"direct_gain_db = {direct:.3f}")
        print(f"composed_minus_direct_db = {core_db + ifamp_db - direct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
