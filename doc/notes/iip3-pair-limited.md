# chain IIP3: after the gain cut the RF pairs' own cubic sets it, not the IF amplifier

- Symptom: the stretch row's whole-chain IIP3 after trim (at least -12 dBm referred to
  100 ohm) is missed at every attempt once the model carries the core's cubic. Before the
  model had it, the model read -2.2 dBm at tt after the gain cut, because its core was
  linear and its trimmed IF amplifier cancels almost all of its own cubic.
- Cause: the on pair's DC transfer (frozen phase A, IF nodes held, source node free) gives
  an input intercept of 287 mV differential at the gates for the 90/0.3 devices at tt, and
  the gate network multiplies the matched amplitude by 4.9 (13.9 dB), so the pairs alone
  limit the chain near -18 dBm. Cutting the gain after the pairs only removes the IF
  amplifier's share, which the trim already cancels. A source node free at every
  frequency reads the pair about 2 dB less linear than one held at the RF by C_LO (design
  review V2), so these figures lean pessimistic.
- Attempts (model bench at tt, schematic of rfcore, iftest and the other leaves, IF
  amplifier and DAC extracted; IIP3 after the model's own trim, kept code 8):

| attempt | conversion gain (chain, code 15) | pair intercept at the gates | iip3_dbm |
|---|---|---|---|
| shunt 7 um, pairs 90/0.3 (as built) | 25.9 dB | 287 mV | -18.36 |
| shunt 9.5 um, pairs 90/0.3 | 27.9 dB | 287 mV | -18.38 |
| shunt 12 um, pairs 30/0.15, gate MIM 12.5 x 12.5 um | 26.7 dB | 356 mV | -16.47 |

- Result: not met. The 30/0.15 pairs are 1.9 dB better in IIP3 and 0.5 dB worse in the
  noise estimate (15.24 against 14.72 dB, design note: core gain cut at the IF shunt); the
  90/0.3 pairs are kept for the noise. Reaching -12 dBm needs a pair of higher overdrive
  or source degeneration, or less gain in the gate network, each of which costs noise and
  gain that the 8 dB stretch row cannot spare.
- Runs: the model bench at tt in copies of the tree with the shunt, pair and gate MIM lines
  changed (not kept), beside the as-built run.
