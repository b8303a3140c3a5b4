# lobuf: lo_a was high for only a third of the period at ss_hot, and both pairs conducted

- Symptom: with the third stage at 8/32 and the driver at 16/64, lo_a swung rail to rail at
  every corner, yet at ss_hot both pairs conducted for 19 % of the time (overlap_pct 19.3;
  ff_hot 3.6) (chain bench, schematic).
- Cause: duty. lo_a rises through the second stage's rise (MP2, idling near its threshold)
  and the driver's rise (MP4 against the conducting pair), both slow at ss, and falls
  through the first and third stages' rises. Its high time was 33 % (ss_hot) to 43 % (tt)
  of the period, so both source nodes were low together (scratch lobuf deck, time above
  vdd/2 over 65-75 ns).
- Fix: the third stage's pfet 20/0.15 (2.5x n instead of 4x): its slower rise offsets the
  other two. lo_a's high time is then 46-53 % over the corners in the scratch deck, and
  overlap_pct is 0 at all five corners in the chain bench (0.09 before the source-node
  shunt at ss_hot). 24/0.15 gave 44-50 %, 16/0.15 gave 51-61 %.
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`;
  the scratch lobuf deck at the five corners with MP3 at 12, 16, 20, 24 and 32 um
  (schematic).
