# idac layout: metal-1 notch at the dummy units' ties

- Symptom: DRC failed on the first drawn DAC with 30 m1.2 spacing errors in the kit's
  KLayout deck and 120 met1.2 errors in Magic's rules, all at the dummy units, 0.02 um
  apart (`signoff run signoff/idac.toml --only drc`).
- Cause: the via1 landing on a unit's source strip is 0.26 um wide on a 0.23 um strip, so
  it stands 0.015 um past the strip's edge. The dummy's tie from source to drain ran under
  the strip and stopped 0.02 um below that landing, leaving a notch narrower than the
  0.14 um metal-1 spacing.
- Fix: the tie is as wide as the landing and overlaps it (m1 x -0.775..0.775,
  y -1.95..-1.62 about the unit's centre). DRC is clean in both rule sets, and LVS matches.
  With the half units made of two devices in series, the tie runs at the landing's own
  height (y -1.68..-1.32) from the upper device's source to the lower one's drain
  (x -1.725..1.725 about the pair's centre), covering the landing.
