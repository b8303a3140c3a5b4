# rfcore: 37.4 dB of conversion gain overdrove the IF amplifier; the IF shunt now sets 26 dB

- Symptom: conv_gain_db 37.44 dB at tt (core 30.11 dB, IF amplifier 7.34 dB at code 15),
  33.16-39.38 dB over the five corners. A -40 dBm tone put 143 mV (tt) to 179 mV (ss_cold)
  on the IF amplifier's input and about 330 mV at if_out (tt), where the trimmed
  cancellation holds only up to 100-120 mV a tone (design note: trim path against LO
  running). With the LO running and a -40 dBm two-tone, IM3 at if_out was -18.22 dBc at
  code 10, while the core's own IM3 at its IF node was -60.38 dBc.
- Cause: the IF node was 2.01 kohm a side at tt (1.45-2.69 kohm over the corners), the on
  pair, the loads and the IF amplifier's input in parallel with shunt halves of about
  10.8 kohm (res_high_po_1p41 L=46).
- Fix: shunt halves res_high_po_5p73 L=8.4, about 0.54 kohm each and still wide for the
  matching of the cm sense. The IF node is 0.49 kohm a side at tt (0.41-0.57 kohm), its
  pole 0.88-1.41 GHz. With the pairs' larger gate (design note: RF pair gate area) the core
  gain is 18.64 dB at tt and the conversion gain 25.98 dB (23.57-27.41 dB over the
  corners). A -40 dBm tone now leaves 89 mV at if_out at tt and 105 mV at ss_cold. With the
  LO running and a -40 dBm two-tone, IM3 at if_out is -51.89 dBc at code 10, set by the
  core's own -51.96 dBc. The core's IM3 rose with the cut alone, from -60.38 to -54.87 dBc
  with the as-built pairs; its cause was not isolated. The test path was retuned for the
  lower IF impedance (design note: iftest R_T after the gain cut).
- Gain targets: two shunt lengths for each pair size, all with the final test path
  (R_T 8 kohm, 200 um switch). The out tone is 4.472 mV times the conversion gain, the
  level at if_out for a -40 dBm tone; the pin drive is each pin's peak a tone at the trim
  condition (worst of tt and ss_cold); the IM3 rows are trim, held and cancellation.

| pairs | shunt L | gain tt | out tone | nf_dsb tt | path IM3 ss_cold | pin drive | IM3 rows tt | IM3 rows ss_cold |
|---|---|---|---|---|---|---|---|---|
| 30/0.15 | 12 um | 26.70 dB | 97 mV | 15.24 dB | -71.23 dBc | 0.29 V | -77.05 / -77.05 / 27.61 | -76.50 / -75.09 / 27.45 |
| 30/0.15 | 17 um | 28.74 dB | 122 mV | 14.21 dB | -71.30 dBc | 0.23 V | -76.86 / -76.86 / 27.40 | -76.39 / -73.97 / 27.34 |
| 60/0.3 | 8.4 um | 25.98 dB | 89 mV | 14.71 dB | -70.81 dBc | 0.34 V | -76.98 / -76.98 / 27.56 | -76.10 / -76.02 / 27.06 |
| 60/0.3 | 11.5 um | 28.08 dB | 113 mV | 13.21 dB | -70.98 dBc | 0.27 V | -76.68 / -76.68 / 27.25 | -76.16 / -75.26 / 27.13 |

- Trade: the IM3 rows and the path's IM3 hardly move with the shunt, because the trim
  drives 100 mV at if_out whatever the core's gain. Each 2 dB of gain buys 1.0-1.5 dB of
  noise figure, since the IF amplifier's own noise is most of the estimate (design note:
  noise after the gain cut), and costs 2 dB of the range over which a -40 dBm tone stays
  inside the cancellation. At 28 dB the out tone is already 113-122 mV at tt and about
  133 mV at ss_cold (1.4 dB more gain there), past the cancellation's range, so 26 dB was
  kept.
- Runs: `signoff sim signoff/orpwell.toml BENCH --corner C --samples 0` for chain, cmfb,
  psrr, startup, noise and trim at the five corners, before and after (schematic of rfcore,
  iftest, lobuf, cmfb and bias; IF amplifier and DAC extracted). The three other rows of
  the table: copies of those run folders at tt and ss_cold with the shunt and pair lines
  changed, run by ngspice with the sign-off's own start-up file. IM3 with the LO running:
  `benches/trim_compare.py` with `RF_DBM=-40 CODES=10` on the trim run folder at tt, before
  and, for the kept pairs, with the shunt at L=8.35 (25.94 dB). Decks not kept. Not run:
  mismatch samples, the model, the crossings.
