# ------------------------------------------------------------------
# startup_post.py  settling times from the start-up record
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.fourier import load_wrdata  # noqa: E402
from measure.settle import settle_time  # noqa: E402

BAND = 0.010   # V, the row's 10 mV
HOLD = 10e-6   # s, last stretch that must be settled


def main():
    record = load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
    names = [name for name in record if name != "time"]
    if "time" not in record or len(names) != 2:
        raise SystemExit(f"startup_post: expected time and two nodes in startup.txt, got {list(record)}")
    times = {}
    for name in names:
        times[name] = settle_time(record["time"], record[name], BAND, HOLD) * 1e6
    cm, out = (times[name] for name in names)
    print(f"settle_cm_us = {cm:.4f}")
    print(f"settle_out_us = {out:.4f}")
    print(f"settle_us = {max(cm, out):.4f}")


if __name__ == "__main__":
    main()
