# noise: after the gain cut the IF amplifier's own noise sets the estimate

- Symptom: cutting the IF shunt alone (RF pairs as built, 30/0.15) moved nf_dsb_db from
  12.04 dB to 15.78 dB at tt (conversion gain 37.44 to 25.78 dB), and the IF amplifier's
  share of the output noise at 10 MHz from 9.6 % to 57.8 %.
- Cause: a lower IF node resistance lowers the signal and the pairs' noise at the IF node
  alike, but not the IF amplifier's own input noise. Its part of the output noise stays
  69.2 nV/sqrt(Hz) (about 30 nV/sqrt(Hz) differential at its input over its 7.34 dB at
  code 15), so referred to the RF input it grows by the whole cut. The plan's premise that
  a cut after the pairs costs no noise holds only while the amplifier's share is small.
- Consequence: in the final circuit the amplifier's part alone is 20.4 times the source's
  converted noise, so the estimate cannot fall below 13.3 dB at this gain even with
  noiseless pairs. The 8 dB stretch row (F = 6.3) would need about 6 dB more gain before
  the IF amplifier or an amplifier with half its input noise voltage, and the pairs'
  noise lower as well. The next largest part is the bias leaf (4.8 % at tt, 2.6 % from
  the vbn diode MN2), which also reaches the output through the amplifier.
- Contributions at 10 MHz, tt, percent of the output noise power, both frozen phases
  averaged (noise bench). The cmfb group holds the CMFB load share and the CMFB
  amplifier; the resistors are the core's, the test path's and the bench's.

| group | as built (37.44 dB) | shunt cut, pairs 30/0.15 (25.78 dB) | final, pairs 60/0.3 (25.98 dB) |
|---|---|---|---|
| RF pairs | 82.03 | 33.49 | 17.78 |
| RF tails | 0.02 | 0.11 | 0.14 |
| IF loads | 2.70 | 1.12 | 1.24 |
| CMFB share and amplifier | 1.49 | 0.65 | 0.74 |
| IF amplifier and DAC | 9.60 | 57.78 | 71.48 |
| resistors | 3.51 | 2.97 | 3.82 |
| bias and the rest | 0.64 | 3.87 | 4.80 |
| flicker share of the RF pairs' own noise | 89.2 | 89.2 | 68.5 |
| nf_dsb_db | 12.04 | 15.78 | 14.71 |

- Result: the noise bench now prints these shares (noise_share_*_pct, and the pairs'
  flicker share), from every device's contribution in each phase, and fails unless the
  devices' powers sum to the total within 1 %.
- Runs: noise bench at tt (`--samples 0`, schematic of rfcore, iftest and the other
  leaves; IF amplifier and DAC extracted), before and after; the middle column is a copy of
  a run folder of the cut circuit with the pair, gate MIM and shunt (L=10.3) lines changed, run by
  ngspice with the sign-off's own start-up file (deck not kept).
