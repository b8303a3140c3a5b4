# ------------------------------------------------------------------
# noise.py  DSB noise figure and noise contributions by group
# ------------------------------------------------------------------

from __future__ import annotations

import math
import re

BOLTZMANN = 1.380649e-23   # J/K


def nf_dsb_db(out_noise: list[float], conv_gain: float, t_kelvin: float,
              r_source: float = 100.0) -> float:
    """DSB noise figure in dB.

    out_noise: output noise density at the IF in each frozen phase, V/sqrt(Hz); the phases'
    powers are averaged. This noise holds everything but the source's own converted noise.
    conv_gain: voltage conversion gain from the matched amplitude to the output.
    The source's noise reaches the output from both sidebands as 2 G^2 k T R_s, so
    F = (N_out + N_src) / N_src.
    """
    values = [float(v) for v in out_noise] + [float(conv_gain), float(t_kelvin), float(r_source)]
    if not out_noise or not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"nf_dsb_db: every input must be positive and finite, got {values}")
    n_out = sum(v * v for v in out_noise) / len(out_noise)
    n_src = 2.0 * conv_gain ** 2 * BOLTZMANN * t_kelvin * r_source
    return 10.0 * math.log10((n_out + n_src) / n_src)


# ---- contributions by group ----

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_contributions(text: str) -> tuple[dict[str, float], dict[str, float], float]:
    """Per-device output noise densities of a one-point .noise run, from `print all`.

    text: the noise plot printed by `print all` after `noise ... pts_per_summary`, one
    `name = value` line per vector (V/sqrt(Hz)). A device's own vector is its total; its
    components carry its name and a suffix after '.' or '_' (1overf, id, thermal, ...).
    Returns (total density by device, flicker density by device, onoise_spectrum).
    """
    values: dict[str, float] = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        m = LINE.match(ln)
        if not m:
            raise ValueError(f"read_contributions: unparsed line {ln!r}")
        name, value = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(value) or value < 0 or name in values:
            raise ValueError(f"read_contributions: bad or repeated value in {ln!r}")
        values[name] = value
    if "onoise_spectrum" not in values:
        raise ValueError("read_contributions: no onoise_spectrum")
    total = values.pop("onoise_spectrum")
    names = [n for n in values if n.startswith("onoise")]
    known = set(names)
    devices: dict[str, float] = {}
    flicker: dict[str, float] = {}
    for name in names:
        cuts = [i for i, ch in enumerate(name) if ch in "._" and name[:i] in known]
        if not cuts:
            devices[name] = values[name]
    for name in names:
        cuts = [i for i, ch in enumerate(name) if ch in "._" and name[:i] in devices]
        if cuts and name.endswith("1overf"):
            owner = name[:cuts[0]]
            flicker[owner] = math.hypot(flicker.get(owner, 0.0), values[name])
    if not devices:
        raise ValueError("read_contributions: no device contributions")
    return devices, flicker, total


def group_shares(phases: list[tuple[dict[str, float], dict[str, float], float]],
                 rules: list[tuple[str, str]], rest: str,
                 tolerance: float = 0.01) -> dict[str, tuple[float, float]]:
    """Share of the output noise power of each group of devices, phases averaged.

    phases: read_contributions() of each frozen phase. rules: (group, regular expression on
    the device's vector name) in order, the first match wins; devices that match none go to
    rest. Each phase's device powers must sum to its onoise_spectrum squared within
    tolerance. Returns {group: (percent of the output noise power, percent of the group's
    own power that is flicker)}, in the order of rules, then rest.
    """
    if not phases:
        raise ValueError("group_shares: no phases")
    compiled = [(g, re.compile(p)) for g, p in rules]
    order = [g for g, _ in rules] + [rest]
    power = dict.fromkeys(order, 0.0)
    flick = dict.fromkeys(order, 0.0)
    grand = 0.0
    for devices, flicker, total in phases:
        summed = sum(d * d for d in devices.values())
        if not total > 0 or abs(summed - total * total) > tolerance * total * total:
            raise ValueError(f"group_shares: device powers sum to {summed:.4g} V^2/Hz, "
                             f"onoise_spectrum squared is {total * total:.4g}")
        for name, d in devices.items():
            group = next((g for g, p in compiled if p.search(name)), rest)
            power[group] += d * d
            flick[group] += flicker.get(name, 0.0) ** 2
        grand += summed
    return {g: (100.0 * power[g] / grand, 100.0 * flick[g] / power[g] if power[g] else 0.0)
            for g in order}
