# lobuf: the replica diodes rectified the LO and the second stage stopped at ss_cold

- Symptom: with the gate bias resistors lowered from 18 to 5.5 kohm, lo_a stopped at
  ss_cold and ss_hot (no pair alternation in the window) and switched irregularly at tt
  (overlap_pct 89.9). A capacitor on bn alone left tt at 30.8 and ss_hot at 34.0 (chain
  bench, schematic).
- Cause: the bias nodes bn and bp had no capacitor of their own; their impedance is the
  replica diode's 1/gm, several kohm. Through the lower resistors the gates' LO swing
  reached them, and the diodes rectified it: at ss_cold the means of the N gates fell by
  0.06-0.08 V and the mean of MP2's gate rose by 0.14 V above bp (scratch deck, 65-75 ns),
  so MP2 could no longer lift x2.
- Fix: a 0.2 pF MIM from bn and from bp to vss (CBN, CBP). The bias nodes then hold at
  2.44 GHz, the gates' means sit on their bias, and the lower resistors keep their short
  settling (next note).
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
  before and after; the scratch lobuf deck printing the gates' means over 65-75 ns at ss_cold
  (schematic).
