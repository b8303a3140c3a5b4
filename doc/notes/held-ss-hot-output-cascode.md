# ifamp: held IM3 at ss_hot is set by the output cascode's headroom, and the bias levels came from resistors

- Symptom: trim bench at ss_hot (schematic): im3_trim_dbc -59.33 (code 11), im3_held_dbc
  -48.50; at 85 C, 1.4 V every code from 6 to 15 is worse than -51.7 dBc and the held null
  lies above code 15. Worst of 10 mismatch seeds -46.68 dBc held (ss_hot), cancellation
  7.32 dB (ss_cold sample 8). With the IF test path as trim route the worst seed at ss_hot
  was -44.46 dBc held and 6.50 dB cancellation (sample 1), against rows of -44 dBc and 6 dB.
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
  the aux pair cannot cancel that distortion. The room under out is shared by the tail MT,
  the main pair and MC2 (Vdsat 0.123, 0.196 and 0.096 V at ss_hot, 0.135 V of margin in
  all). The tail level (5 uA in R7 under the main pair replica) and the drain level (5 uA
  in R8 under the cascode replica) were res_high_po levels, so they moved with the
  resistor corner (325 ohm/sq, +14 % at ss, -15 % at ff) and not with the devices' Vdsat,
  which is the same at ss_hot and ff_hot. The tail node sat at 0.243 V at ss_hot but 0.172
  V at ff_hot: MT kept 120 mV above its Vdsat at ss_hot, where MC2 had none, and 47 mV at
  ff_hot, where its gds (106 uS) set the supply rejection.
- Fix: both levels now come from followers, not resistors. ym is the iref gate less the
  Vgs of MN13 (lvt, W=56 L=1, about 3 uA), sunk by MN14; yc is vbmain less the Vgs of MN15
  (W=24 L=0.5, about 3.3 uA), sunk by MN16, so the pair's Vds follows its own overdrive.
  The main pair replica MN7 went from W=0.6 at 5 uA to W=1.2 at 10 uA (MP8 doubled): at
  W=0.6 its narrow-width shift put the ss tail 19 mV above the ff tail at 85 C, at W=1.2
  they are within 4 mV. The cascode replica MN8 went to W=4 at 10 uA (MP9 doubled) for
  half the Vgs mismatch. The leaf draws about 16 uA more (22 uW at 1.4 V).
- Result: the operating points below are for the trim circuit at code 12, out at its DC
  level (schematic). MC2 is given at out = DC - 0.2 V.

  | corner | MT Vds - Vdsat, before / after | pair, before / after | MC2, before / after |
  |---|---|---|---|
  | tt | 100 / 102 mV | 76 / 56 mV | 31 / 49 mV |
  | ss_cold | 144 / 110 mV | 76 / 53 mV | 22 / 82 mV |
  | ss_hot | 120 / 96 mV | 44 / 45 mV | -36 / -11 mV |
  | ff_cold | 77 / 107 mV | 80 / 61 mV | 109 / 97 mV |
  | ff_hot | 47 / 91 mV | 49 / 56 mV | 57 / 4 mV |

  The trim bench gives the following (schematic, `--samples 0` unless a seed count is
  given; every run of a row with the same leaves).

  | corner | trimmed, before / after | held, before / after | cancellation, before / after |
  |---|---|---|---|
  | tt | -64.89 / -68.79 dBc | -64.89 / -68.79 dBc | 15.19 / 19.23 dB |
  | ss_cold | -58.66 / -67.56 dBc | -63.63 / -71.18 dBc | 10.33 / 18.24 dB |
  | ss_hot | -58.66 / -67.56 dBc | -47.55 / -50.28 dBc | 10.33 / 18.24 dB |
  | ff_cold | -66.53 / -67.64 dBc | -59.38 / -54.84 dBc | 16.75 / 17.95 dB |
  | ff_hot | -66.53 / -67.64 dBc | -58.25 / -57.11 dBc | 16.75 / 17.95 dB |
  | ss_hot, worst of 10 seeds | -52.03 / -61.32 dBc | -44.46 / -47.11 dBc | 6.50 / 12.23 dB |
  | ff_hot, worst of 10 seeds | -65.76 / -64.45 dBc | -57.13 / -51.33 dBc | 15.13 / 14.06 dB |

  Supply rejection (psrr bench, worst over 100 kHz-10 MHz) before / after: tt -27.37 /
  -26.96 dB, ss_cold -23.65 / -25.74, ss_hot -25.03 / -25.84, ff_cold -26.15 / -26.09,
  ff_hot -23.11 / -25.33 dB. The IF amplifier's gain (chain bench) is 7.76 / 7.47 dB at tt and
  6.69 / 6.64 dB at ss_hot, power at tt 5.77 / 5.79 mW; start-up settles in at most 5.28 /
  5.07 us (ss_cold) and reaches the operating point at every corner.
- Attempts, in order (ss_hot, schematic; psrr at the five corners):

  | attempt | IM3 at ss_hot | psrr | kept |
  |---|---|---|---|
  | R8 at L=78.6 (vbcas 40 mV lower) | held -52.1 dBc (scratch deck) | ff_hot -22.2 to -21.5 dB | no |
  | R7 L=31, R8 L=78.2 (tail 43 mV, drains 31 mV lower) | trimmed -66.2, held -51.1 dBc, cancellation 16.2 dB (was -58.7, -48.1, 10.5) | ff_hot -17.9 dB (MT 13 mV above Vdsat), tt -23.9 dB (were -21.9, -26.8) | no |
  | followers from vbtail2 (ym) and vbmain (yc), MN7 W=4.5 | held -50.9 dBc, cancellation 20.2 dB | tt -25.1 dB, ff_cold -24.4 dB (were -26.8, -25.4) | no |
  | ym from the iref gate (lvt follower W=48), MN7 W=0.6 | worst of 10 seeds -46.7 dBc held, 11.7 dB | no corner worse | superseded |
  | as above, MN7 and MN8 at 10 uA, MN13 W=56, MN15 W=24 | this fix | see above | yes |
  | MN15 lvt W=3.5 (pair 83 mV above Vdsat at tt) | ss_hot worst seed -45.7 dBc held; ff_hot seed 4 held -45.6 dBc, cancellation 6.8 dB | no corner worse than before | no |

  The last attempt kept the supply rejection at tt, which depends on the main pair's
  margin there (MN15 W=32, 48 gave -27.13, -27.32 dB at tt), but took 28 mV of MC2's room
  at 25 C as well, where the trim is made: its worst seed kept only 8.95 dB of cancellation
  at ss and 6.78 dB at ff_hot.
- Still open: supply rejection at tt is 0.41 dB worse than with the resistor levels
  (-26.96 against -27.37 dB), because the pair keeps 56 mV above its Vdsat at tt instead
  of 76 mV. The held IM3 at ss_hot is still 3 dB short of -50 dBc at the worst seed
  (sample 4: out sits 24 mV low and a2 8 mV high at the held operating point, 32 mV less
  room for MC2). At ff_hot the held IM3 lost 1.1 dB nominal and 5.8 dB at the worst seed
  (-51.33 dBc), since a2 now stands as high there as at ss_hot. The IF amplifier's gain at
  tt fell 0.29 dB with the pair's margin.
- Runs: `signoff sim signoff/orpwell.toml trim --corner ss_hot --samples 0 -j 1`, the
  scratch trim-circuit runs above, and `signoff sim signoff/orpwell.toml psrr --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with R8 changed (schematic). For the fix: trim
  circuit operating points at the five corners (ngspice, kit models, decks not kept);
  `signoff sim CONFIG trim --corner tt,ss_cold,ff_cold,ff_hot --samples 0`, `trim --corner
  ss_hot -j 2` and `trim --corner ff_hot` (10 seeds), `psrr --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot`, `startup` at the same corners and `chain --corner
  ss_hot,tt`, with CONFIG a copy of signoff/orpwell.toml naming the bias leaf's trial
  netlist, `--schematic` (all schematic). Before and after in each table share the other
  leaves.
