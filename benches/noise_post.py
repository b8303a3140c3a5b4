# ------------------------------------------------------------------
# noise_post.py  noise figure estimate and contributions by group
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.devices import DeviceError, classify  # noqa: E402
from measure.noise import group_shares, nf_dsb_db, read_contributions  # noqa: E402

NAMES = ("out_noise_pha", "out_noise_phb", "conv_gain", "t_kelvin")
PHASES = ("noise_pha.txt", "noise_phb.txt")

# the core's devices by model and gate net (extraction renumbers them)
CORE_RULES = [
    ("rf_pairs", "nfet_01v8", "rfg_p|rfg_n"),
    ("rf_tails", "nfet_01v8", "tga|tgb"),
    ("if_loads", "pfet_01v8", "vbl"),
    ("cmfb", "pfet_01v8", "vcmfb"),
]
REST = "rest"


def groups(netlist: str) -> list[tuple[str, str]]:
    """Device groups as expressions on the noise vectors' names, the first match wins; the
    bench's resistors (source, r_L, IF load) count with the resistors."""
    core = classify(netlist, "rfcore", CORE_RULES)
    rules = []
    for group, _, _ in CORE_RULES:
        names = sorted(inst for inst, g in core.items() if g == group)
        if not names:
            raise DeviceError(f"no device of group {group} in the core")
        pattern = r"\.xcore\.(" + "|".join(re.escape(n) for n in names) + r")\."
        if group == "cmfb":
            pattern += r"|\.xcmfb\."
        rules.append((group, pattern))
    rules.append(("ifamp", r"\.x(ifamp|idac)\."))
    rules.append(("resistors", r"^onoise_r\..*\.x(core|iftest)\.|^onoise_r\.xe"))
    return rules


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
        phases = [read_contributions((path.parent / name).read_text()) for name in PHASES]
        for (_, _, total), name in zip(phases, ("out_noise_pha", "out_noise_phb")):
            if abs(total / values[name] - 1) > 1e-3:
                raise ValueError(f"{name} is {values[name]:.4g}, its contributions' total {total:.4g}")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        shares = group_shares(phases, groups(netlist), REST)
    except (OSError, ValueError, KeyError, DeviceError) as err:
        print(f"noise_post: ERROR: {err}")
        return 1
    if not math.isfinite(nf):
        print("noise_post: ERROR: the noise figure is not finite")
        return 1
    print(f"nf_dsb_db = {nf:.3f}")
    for group, (share, _) in shares.items():
        print(f"noise_share_{group}_pct = {share:.2f}")
    print(f"noise_flicker_rf_pairs_pct = {shares['rf_pairs'][1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
