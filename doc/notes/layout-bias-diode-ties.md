# bias layout: metal-1 notches at the narrow diode replicas

- Symptom: the first DRC run of the drawn bias leaf (`signoff run signoff/bias.toml --only
  drc`) failed m1.2 (metal1 spacing 0.14 um) twice in KLayout's deck and met1.2 15 times in
  Magic's rules, all at the vbtail2 diode MN4 and the vbrf diode MN5.
- Cause: on MN4 (W = 1 um) the metal1 tie from the drain stripe to the gate pad started
  0.2 um above the device's centre, and the drain's via landing reached only 0.16 um, so a
  0.04 um notch stood between them. On MN5 (L = 0.15 um) the source's via landing, 0.26 um
  wide on a 0.23 um stripe, stood 0.125 um from the tie that joined the lower gate pad to
  the drain.
- Fix: on devices under W = 2 um the tie runs down to the centre and covers the drain's
  landing. MN5's gate is reached through its upper pad only, and its lower pad is widened
  to 0.4 x 0.23 um to meet the metal1 minimum area (0.083 um^2). The second run still failed
  at both places. The first change still stopped the tie 0.2 um above the centre, and the
  lower pad, lengthened downward at first, came within 0.125 um of the metal1 link from
  MN5's ring to the mirror's ring. Widening it sideways keeps it clear.
- Run: `signoff run signoff/bias.toml --only drc,lvs` after the third drawing, zero errors
  in both rule sets and the match held.
