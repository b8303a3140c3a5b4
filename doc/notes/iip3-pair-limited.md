# chain IIP3: after the gain cut the RF pairs' own cubic sets it, not the IF amplifier

- Symptom: the stretch row's whole-chain IIP3 after trim (at least -12 dBm referred to
  100 ohm) is missed at every attempt once the model carries the core's cubic. Before the
  model had it, the model read -2.2 dBm at tt after the gain cut (90/0.3 pairs), because
  its core was linear and its trimmed IF amplifier cancels almost all of its own cubic.
- Cause: the on pair's DC transfer (frozen phase A, IF nodes held, source node free) gives
  an input intercept of 339 mV differential at the gates for the 60/0.3 devices at tt, and
  the gate network multiplies the matched amplitude by about 4.9, so the pairs alone limit
  the chain near -17 dBm. Cutting the gain after the pairs only removes the IF amplifier's
  share, which the trim already cancels. A source node free at every frequency reads the
  pair less linear than the running core, whose source node C_LO holds at the RF (design
  review V2), so the model's figure leans pessimistic: on the transistors, with the LO
  running and a -40 dBm two-tone at code 10, IM3 at if_out is -51.9 dBc at tt (design note:
  core gain cut at the IF shunt), an IIP3 of about -14.1 dBm.
- Attempts (model bench at tt, schematic of rfcore, iftest and the other leaves, IF
  amplifier and DAC extracted; IIP3 after the model's own trim, kept code 8):

| attempt | conversion gain (chain, code 15) | pair intercept at the gates | iip3_dbm |
|---|---|---|---|
| shunt 8.4 um, pairs 60/0.3 (as built) | 26.0 dB | 339 mV | -16.96 |
| shunt 7 um, pairs 90/0.3 | 25.9 dB | 287 mV | -18.36 |
| shunt 9.5 um, pairs 90/0.3 | 27.9 dB | 287 mV | -18.38 |
| shunt 12 um, pairs 30/0.15, gate MIM 12.5 x 12.5 um | 26.7 dB | 356 mV | -16.47 |

- Result: not met. The 30/0.15 pairs are 0.5 dB better in IIP3 and 0.5 dB worse in the
  noise estimate (15.24 against 14.71 dB, design note: core gain cut at the IF shunt); the
  60/0.3 pairs are kept. Reaching -12 dBm needs a pair of higher overdrive or source
  degeneration, or less gain in the gate network, each of which costs noise and gain that
  the 8 dB stretch row cannot spare.
- Runs: the model bench at tt in copies of the tree with the shunt, pair and gate MIM lines
  changed (not kept), beside the as-built run of the whole sign-off.
