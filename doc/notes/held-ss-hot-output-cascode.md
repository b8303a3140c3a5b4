# ifamp: held IM3 at ss_hot is set by the output cascode's headroom, not by the pair's drift alone (open)

- Symptom: trim bench at ss_hot (schematic): im3_trim_dbc -59.33 (code 11), im3_held_dbc
  -48.50; at 85 C, 1.4 V every code from 6 to 15 is worse than -51.7 dBc and the held null
  lies above code 15. Worst of 10 mismatch seeds -46.68 dBc held (ss_hot), cancellation
  7.32 dB (ss_cold sample 8).
- Where it moves: the same circuit at ss, code 11, at 1.5 V 25 C against 1.4 V 85 C
  (schematic operating points): the cascode sources a1/a2 stay at 0.484 V and the tail at
  0.239-0.243 V (the replica levels R8, R7 are flat over temperature); the main pair's Vds
  stays 0.24 V while its Vdsat rises from 0.161 to 0.195 V (gm 694 to 608 uS); the output
  cascode MC2's Vdsat rises from 0.079 to 0.095 V; the aux devices keep 12.4 to 11.8 uA
  (DAC current -5 %) with gm 199 to 158 uS and Vsd 0.81 to 0.70 V. Supply alone (1.4 V,
  25 C) leaves the null at code 11; temperature alone (1.5 V, 85 C) moves it as far as the
  held condition does.
- Cause: at out's lowest swing (0.75 V less 0.2 V of two-tone peak) MC2 keeps out - a2 =
  0.06 V against a Vdsat of 0.095 V at 85 C: it enters triode on each negative peak, and
  the aux pair cannot cancel that distortion. Scratch runs with an offset source in the
  bias lines (trim circuit, ss models, schematic, decks not kept): MC2's gate alone 60 mV
  lower gives -63.9 dBc trimmed and -54.9 dBc held; vbcas 40 mV lower gives -60.5 / -52.1
  dBc (ff_hot held -63.4, ss_cold held -57.1, ff_cold -60.1); vbcas falling 1 mV/K from
  25 C gives -54.2 dBc held at 85 C and -60.2 at -20 C; a tail level rising 0.7 mV/K
  (less main-pair Vds when hot) makes it worse (-46.6 dBc). The bias leaf's earlier
  starved vbcas at 1.4 V did the same by accident, hence the -56.7 dBc held before it
  was fixed.
- Fix: not made. R8 at L=78.6 (vbcas about 40 mV lower) took psrr at ff_hot from -22.2 to
  -21.5 dB (psrr bench, five corners, schematic) and was withdrawn. Candidates: a vbcas
  level that falls about 1 mV/K (the nfet diodes tried have -0.5 to -0.8 mV/K and sit at
  0.45-0.74 V at 5 uA, above the 0.44 V level), or more room under out for MC2 bought
  from the tail (MT keeps 0.12 V above Vdsat at ss_hot), with psrr at ff_hot checked.
- Runs: `signoff sim signoff/orpwell.toml trim --corner ss_hot --samples 0 -j 1`, the
  scratch trim-circuit runs above, and `signoff sim signoff/orpwell.toml psrr --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with R8 changed (schematic).
