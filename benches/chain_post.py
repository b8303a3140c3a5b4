"""Chain bench, after the deck: core gain and composed conversion gain.

Reads, from the run folder ($SIGNOFF_DIR, else the current folder):
  chain_tran.txt  wrdata record of the transient: time, ifd = v(if_p) - v(if_n) (the IF
                  amplifier's inputs), rfd = v(rf_p) - v(rf_n) (the loaded RF pins);
  chain_ac.txt    the line "ifamp_gain_db = X" that the deck's .ac wrote.
Prints:
  core_gain_db  = 20 log10(A_IF(40 MHz) / 4.472 mV), A_IF over 25-75 ns (two IF cycles after
                  one), referred to the -40 dBm tone's matched amplitude (half the source EMF),
                  not to the loaded pin voltage (the design review's finding);
  rf_pin_mv     = loaded pin amplitude at 2.48 GHz over the same window, for information;
  conv_gain_db  = core_gain_db + ifamp_gain_db.
Anything missing or unreadable fails (exit status 1, no figure printed).
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import fourier  # noqa: E402

F_IF = 40e6          # Hz, 2.48 GHz RF - 2.44 GHz LO
F_RF = 2.48e9        # Hz, the tone
T0, T1 = 25e-9, 75e-9  # s, two IF cycles after one
# -40 dBm available from a 100 ohm differential source: matched amplitude
# sqrt(2 * 100 ohm * 1e-7 W) = 4.472 mV peak differential (half the 8.944 mV source EMF).
V_MATCHED = math.sqrt(2.0 * 100.0 * 1e-7)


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
    except ValueError as err:
        print(f"chain_post: ERROR: {err}")
        return 1
    print(f"if_amp_mv = {a_if * 1e3:.4f}")
    print(f"rf_pin_mv = {a_rf * 1e3:.4f}")
    print(f"core_gain_db = {core_db:.3f}")
    print(f"conv_gain_db = {core_db + ifamp_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
