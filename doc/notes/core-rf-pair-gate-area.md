# rfcore: RF pair gate area against the pairs' 1/f noise, five sizes

- Symptom: after the gain cut (design note: core gain cut at the IF shunt) the RF pairs
  (30/0.15) still carried 33.5 % of the output noise at 10 MHz, 89 % of it flicker;
  nf_dsb_db 15.78 dB at tt (noise bench).
- Method: each size of M1-M4 was tried with CGp/CGn resized so that the gate network peaks
  at 2.44 GHz again, and with the shunt length set for about 26 dB at tt, so that every
  size is compared at the same gain after the pairs. Peak is the gate network's peak
  frequency, boost its gain over the loaded pins at 2.44 GHz. Figures at tt; the core IM3 is the
  core's own at its IF node for a -40 dBm two-tone with the LO running (IF amplifier at
  code 10), which the trim bench does not see.

| M1-M4 | gate | CGp/CGn | peak | boost | shunt L | gain | tail margin | power | nf_dsb | pairs | flicker | IF amp | core IM3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30/0.15, as built | 4.5 um2 | 12.5 um | 2.536 GHz | 18.02 dB | 10.3 um | 25.78 dB | 84.7 mV | 5.79 mW | 15.78 dB | 33.5 % | 89 % | 57.8 % | -54.87 dBc (at L 12 um) |
| 60/0.15 | 9 um2 | 11.8 um | 2.440 GHz | 19.66 dB | 7.9 um | 25.70 dB | 120.9 mV | 6.06 mW | 15.31 dB | 20.5 % | 84 % | 70.0 % | -50.82 dBc |
| 60/0.3 | 18 um2 | 9.45 um | 2.456 GHz | 19.59 dB | 8.35 um | 25.94 dB | 76.4 mV | 6.13 mW | 14.74 dB | 17.7 % | 69 % | 71.6 % | -51.96 dBc |
| 60/0.5 | 30 um2 | 5.5 um | 2.448 GHz | 19.47 dB | 11.3 um | 25.83 dB | 21.2 mV | 6.22 mW | 14.71 dB | 18.4 % | 58 % | 69.4 % | not run |
| 120/0.2 | 24 um2 | 6.2 um | 2.464 GHz | 19.47 dB | 5.5 um | 25.77 dB | 105.5 mV | 6.56 mW | 15.04 dB | 10.3 % | 67 % | 79.6 % | not run |
| 90/0.3 | 27 um2 | 5.9 um | 2.456 GHz | 19.49 dB | 7 um | 25.90 dB | 78.8 mV | 6.39 mW | 14.72 dB | 13.2 % | 63 % | 76.0 % | -49.72 dBc |

- Cause of the limits: the IF amplifier's noise is 58-80 % of the output noise at this gain
  (design note: noise after the gain cut), so even the largest gate buys at most about
  1 dB. A wider gate at the same 300 uA runs the pair in weaker inversion, whose
  transconductance is less linear: the core's own IM3 rises by 3-5 dB. The as-built pairs
  with their MIM retuned to peak at 2.44 GHz (13.1 um, 1.7 dB more swing at the gates)
  read -55.50 dBc, so the rise comes from the devices, not from the boost. At L = 0.5 the on
  pair takes over the tail current more slowly after each LO edge, so the source node dips
  to 0.195 V (0.250 V at 60/0.3) and leaves 21 mV of tail margin at tt.
  120/0.3 (36 um2) with no shunt MIM at all still peaks at 2.36 GHz: its gate alone is
  more than the capacitance that tunes 10 nH to 2.44 GHz. The power rises with the gate
  because the LO buffers charge the pairs' larger source capacitance through C_LO (both
  buffers 3.19 mA running at tt with 60/0.3, 2.97 mA as built).
- Result: 60/0.3 is kept. Its noise figure is within 0.03 dB of the lowest (60/0.5, which
  loses the tail margin, and 90/0.3, which costs 2.2 dB more core IM3 and 0.26 mW) and
  1.0 dB below the as-built pairs', for 2.9 dB more core IM3. The 8 dB stretch row stays
  out of reach at this gain. The kept circuit's figures at every corner are in the gain
  cut's note.
- Runs: noise and chain benches at tt, the 90/0.3 circuit as `signoff sim ... --samples 0`
  runs (schematic of rfcore, iftest and the other leaves; IF amplifier and DAC extracted),
  the other sizes as copies of those run folders with the M1-M4, CGp/CGn and shunt lines
  changed, run by ngspice with the sign-off's own start-up file. Gate peak: an .ac of the
  chain circuit from 1.8 to 3.4 GHz at its operating point. Core IM3:
  `benches/trim_compare.py` with `RF_DBM=-40 CODES=10` on each circuit's trim run folder
  at tt. Decks not kept.
