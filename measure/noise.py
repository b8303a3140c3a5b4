# ------------------------------------------------------------------
# noise.py  DSB noise figure from frozen-phase output noise
# ------------------------------------------------------------------

from __future__ import annotations

import math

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
