# ------------------------------------------------------------------
# noise_post.py  DSB noise figure estimate from the noise deck
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.noise import nf_dsb_db  # noqa: E402

NAMES = ("out_noise_pha", "out_noise_phb", "conv_gain", "t_kelvin")


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_values.txt"
    try:
        text = path.read_text()
        values = {}
        for ln in text.splitlines():
            m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", ln)
            if not m or m.group(1) not in NAMES or m.group(1) in values:
                raise ValueError(f"{path}: unexpected line {ln!r}")
            values[m.group(1)] = float(m.group(2))
        missing = [n for n in NAMES if n not in values]
        if missing:
            raise ValueError(f"{path}: no value for {', '.join(missing)}")
        nf = nf_dsb_db([values["out_noise_pha"], values["out_noise_phb"]],
                       values["conv_gain"], values["t_kelvin"])
    except (OSError, ValueError) as err:
        print(f"noise_post: ERROR: {err}")
        return 1
    if not math.isfinite(nf):
        print("noise_post: ERROR: the noise figure is not finite")
        return 1
    print(f"nf_dsb_db = {nf:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
