# lobuf: with a 5 kohm feedback resistor the frozen LO buffer output moved 2.6x vdd at 10 MHz

- Symptom: in the frozen-LO estimate (lobufs at their self-bias point) the on pair's lobuf
  output moved 2.6x vdd at 10 MHz at ss_hot (0.47x at 100 kHz). Through C_LO into the on
  pair's source, that gave 1.2x vdd of IF common mode. This path contributed -20.0 dB to the
  -15.9 dB of psrr at ss_hot (phase A, code 15; a copy of the psrr deck with one supply source
  per leaf, schematic).
- Cause: the first inverter holds its output at its trip point only as well as its feedback
  does. The input MIM (1.2 pF, to the LO source) against the 5 kohm feedback resistor puts a
  zero near 27 MHz, so at 10 MHz the input node lags the output. The DC-coupled driver, at its
  own trip point, amplifies that difference by its gain (about 10).
- Fix: feedback resistor 2 kohm (res_high_po W=0.35 L=1.8). At 10 MHz the lobuf path falls
  from -20.0 to -26.4 dB of output at ss_hot. Together with the IF amplifier's tail
  (psrr-ifamp-tail.md), psrr is now (psrr bench, schematic, with the reworked bias leaf, whose
  mirrors keep their current with 0.15 V across them at 1.4 V):
  tt -27.3, ss_cold -23.7, ss_hot -25.0, ff_cold -25.6, ff_hot -22.2 dB. With this bias leaf
  and the first-cut ifamp and lobuf (scratch copies of the same decks): -20.6, -21.1, -17.7,
  -21.4, -17.1 dB. The lobuf change alone gave -19.0 dB at ss_hot and the tail change alone
  -22.4 dB (both with the earlier bias leaf).
- Checked after the change (schematic, same bias leaf): chain conv_gain_db 33.3-39.2 dB over
  the five corners (38.0 at tt), power 5.05 mW at tt; cmfb pm_deg 79.2-84.6, if_pole_mhz
  345-705; startup settle_us 3.2-5.5; trim at tt, ss_hot, ff_hot (no mismatch):
  im3_trim_dbc -65.7, -59.3, -66.8; im3_held_dbc -65.7, -48.5, -58.7; cancel_db 16.0, 10.8,
  17.0. Not run: the LO buffer's node swings at ss_cold (core gain there is 29.1 dB,
  against 30.5 dB before), the noise bench, mismatch samples. The held IM3 at ss_hot
  (-48.5 dBc) moved with the bias leaf's rework, not with this change: with that bias leaf the
  first-cut ifamp gives -47.7 dBc held, -57.2 dBc trimmed, and this ifamp -47.8 and -57.7 dBc
  (trim bench script run by hand on scratch copies of the ss_hot netlists, schematic).
- Runs: `signoff sim signoff/orpwell.toml psrr|chain|cmfb|startup --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and `signoff sim signoff/orpwell.toml trim --corner
  tt,ss_hot,ff_hot --samples 0 -j 2`.
- Later: the reworked lobuf idles with its driver output at vss (note: a trip-point first
  inverter left the pairs unswitched at ss_cold), so in the frozen estimate no lobuf moves
  with vdd: with one supply source per leaf the lobufs' share is below -100 dB at ff_hot (a
  copy of the psrr deck, schematic). psrr is -27.1, -25.8, -25.9, -26.1 and -25.1 dB at tt, ss_cold,
  ss_hot, ff_cold and ff_hot (psrr bench, schematic, with the present bias leaf);
  the old lobuf with that bias leaf gives -27.1, -25.8, -25.9, -26.1 and -25.1 dB, so the
  remaining figure comes from the core's common mode and the IF amplifier.
  Run: `signoff sim signoff/orpwell.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`.
