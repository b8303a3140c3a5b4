# ifamp layout: lone gate pads below the metal1 minimum area

- Symptom: `signoff run signoff/ifamp.toml --only drc` failed met1.6 (minimum metal1 area
  0.083 um^2) at 26 places in KLayout's deck and 78 marks in Magic's rules, all on gate
  contacts of the aux units and of the cascodes MC1 and MC2.
- Cause: the kit's generator puts a gate contact at both ends of each finger, each with its
  own metal1 pad as wide as the gate. At L = 0.15 um (aux units) a pad is 0.29 x 0.23 um
  (0.067 um^2), and a cascode pad (L = 0.3 um) is about as small. The layout wires one end of
  each gate, so the pads at the other end stood alone. The main pair (L = 0.5 um) and the
  longer devices have pads above the minimum.
- Fix: the aux unit cell lengthens both of its gate pads to 0.35 um (0.10 um^2), the same in
  every member so that the group's cells stay alike, and each cascode's bottom pads are
  joined by a metal1 bar as its top pads are.
- Run: `signoff run signoff/ifamp.toml --only drc` passed after the fix (KLayout deck and
  Magic's full rules, zero errors).
