# rfcore: 37.4 dB of conversion gain overdrove the IF amplifier; the IF shunt now sets 26 dB

- Symptom: conv_gain_db 37.44 dB at tt (core 30.11 dB, IF amplifier 7.34 dB at code 15),
  33.16-39.38 dB over the five corners. A -40 dBm tone put 143 mV (tt) to 179 mV (ss_cold)
  on the IF amplifier's input and about 330 mV at if_out (tt), where the trimmed
  cancellation holds only up to 100-120 mV a tone (design note: trim path against LO
  running).
- Cause: the IF node was 2.01 kohm a side at tt (1.45-2.69 kohm over the corners), the on
  pair, the loads and the IF amplifier's input in parallel with shunt halves of about
  10.8 kohm (res_high_po_1p41 L=46).
- Fix: shunt halves res_high_po_5p73 L=7, about 0.47 kohm each and still wide for the
  matching of the cm sense. The IF node is 0.42 kohm a side at tt (0.36-0.49 kohm), its
  pole 0.90-1.47 GHz. With the pairs' larger gate (design note: RF pair gate area) the core
  gain is 18.56 dB at tt and the conversion gain 25.90 dB (23.38-27.58 dB over the
  corners). A -40 dBm tone now leaves 88 mV at if_out at tt and 107 mV at ss_cold. The
  test path was retuned for the lower IF impedance (design note: iftest R_T after the gain
  cut).
- Gain targets: two shunt lengths for each pair size, all with the final test path
  (R_T 8 kohm, 200 um switch). The out tone is 4.472 mV times the conversion gain, the
  level at if_out for a -40 dBm tone; the pin drive is each pin's peak a tone at the trim
  condition (worst of tt and ss_cold); the IM3 rows are trim, held and cancellation.

| pairs | shunt L | gain tt | out tone | nf_dsb tt | path IM3 ss_cold | pin drive | IM3 rows tt | IM3 rows ss_cold |
|---|---|---|---|---|---|---|---|---|
| 30/0.15 | 12 um | 26.70 dB | 97 mV | 15.24 dB | -71.23 dBc | 0.29 V | -77.05 / -77.05 / 27.61 | -76.50 / -75.09 / 27.45 |
| 30/0.15 | 17 um | 28.74 dB | 122 mV | 14.21 dB | -71.30 dBc | 0.23 V | -76.86 / -76.86 / 27.40 | -76.39 / -73.97 / 27.34 |
| 90/0.3 | 7 um | 25.90 dB | 88 mV | 14.72 dB | -70.56 dBc | 0.39 V | -77.04 / -77.04 / 27.60 | -75.97 / -76.72 / 26.93 |
| 90/0.3 | 9.5 um | 27.90 dB | 111 mV | 13.16 dB | -70.86 dBc | 0.31 V | -76.81 / -76.81 / 27.39 | -76.12 / -75.75 / 27.08 |

- Trade: the IM3 rows and the path's IM3 hardly move with the shunt, because the trim
  drives 100 mV at if_out whatever the core's gain. Each 2 dB of gain buys 1.0-1.6 dB of
  noise figure, since the IF amplifier's own noise is most of the estimate (design note:
  noise after the gain cut), and costs 2 dB of the range over which a -40 dBm tone stays
  inside the cancellation. At 28 dB the out tone is already 111-122 mV at tt and about
  135 mV at ss_cold (1.7 dB more gain there), past the cancellation's range, so 26 dB was
  kept.
- Runs: `signoff sim signoff/orpwell.toml BENCH --corner C --samples 0` for chain, cmfb,
  psrr, startup, noise and trim at the five corners, before and after (schematic of rfcore,
  iftest, lobuf, cmfb and bias; IF amplifier and DAC extracted). The three other rows of
  the table: copies of those run folders at tt and ss_cold with the shunt and pair lines
  changed, run by ngspice with the sign-off's own start-up file (decks not kept). Not run:
  mismatch samples, the model, the crossings.
