# rfcore layout: metal-1 and metal-2 spacing at dummy ties, RG heads and a strap via

- Symptom: the first DRC run of the drawn RF core failed m1.2 (metal1 spacing 0.14 um) at
  6 places in KLayout's deck and 20 in Magic's rules, and m2.2 (metal2 spacing 0.14 um)
  once in KLayout's deck and 16 times in Magic's, all on vss or on the gate bias array.
- Cause: three separate gaps. The quad's lower row ties each dummy to the ring bar shared
  with the upper row, and its tie ran 0.15 um past the bar's centre, 0.125 um from the
  lengthened lower gate pad of the upper row's dummy. At RG, the vbrf via between the two
  middle pieces' heads left notches 0.13 um wide between its landing and each head. The
  rfg_p line from the quad's right trunk to RGp passed 0.085 um below the via that ties
  the quad's lower ring strap to the vss trunk.
- Fix: each dummy's tie ends 0.115 um past the bar's centre (the least that encloses its
  contact), 0.16 um from the other row's pad. The vbrf join is one metal-1 block over the
  whole head width between the middle pieces, with the via inside it. RG moved 0.2 um
  down, so that the rfg_p line clears the strap via by 0.285 um and the rfg_n line clears
  the tail's vss track by 0.205 um. DRC is clean in both rule sets and LVS matches.
- Run: `make build/layout/rfcore.gds`, `signoff run signoff/rfcore.toml --only drc` and
  `signoff extract signoff/rfcore.toml rfcore`.
