# idac layout: the middle columns too far from an n-well tap

- Symptom: the first drawing of the series half units failed DRC with 56 LU.3 errors
  ("P-diff distance to N-tap must be < 15.0um") in Magic's rules, all on the diffusion
  of the array's middle columns (`signoff run signoff/idac.toml --only drc,lvs`).
- Cause: the half units grew to two W=8.6 L=1 devices side by side, so the 10 x 6 array
  is 43 um wide. Its only taps were the ring around it, and the middle columns sat about
  22 um from its sides.
- Fix: an n-tap column (tap diffusion, li and metal1 tied to each row's vdd track)
  between the fifth and sixth columns, with 0.4 um added to the pitch there. The array
  stays symmetric about its centre, so every bit's centroid still sits on it. Every
  diffusion is now within about 11 um of a tap. DRC is clean in both rule sets, LVS
  matches, and the centroid check passes.
