# ifamp: the main pair's tail sat at Vds = Vdsat, so the IF amplifier passed the IF common mode to its output

- Symptom: psrr bench -15.9 dB at ss_hot and -19.2 dB at ff_hot (row: at most -20 dB), worst
  at 10 MHz; tt -21.4, ss_cold -23.4, ff_cold -23.7 dB (psrr bench, schematic). Splitting the
  output by block supplies (a copy of the psrr deck with one supply source per leaf, one .ac
  per source, phase A, code 15, ss_hot, schematic): at 10 MHz the lobufs gave -20.0 dB, core +
  cmfb -20.4 dB, the IF amplifier's own supply -29.3 dB, bias + idac -29.9 dB. The IF
  differential signal was below -100 dB: everything reached if_out as IF common mode (2.0x
  vdd at 10 MHz), and the IF amplifier turned common mode into output at -21.7 dB (ss_hot) and
  -19.6 dB (ff_hot) at 10 MHz (bias + ifamp + idac driven with common mode through 2 kohm per
  side, schematic).
- Cause: the tail MT (W=30 L=1 on vbn, 5 uA/um) ran at Vds 0.20-0.21 V with Vdsat 0.17-0.21 V,
  because the vbmain level puts the tail node about 0.2 V above vss. Its gds was 110-180 uS,
  so the tail acted as a resistor of about 6-9 kohm. Above the input coupling corner
  (0.65 MHz), the common mode at the gates moved the tail node (0.65-0.73 V/V), and the tail
  current followed (80-130 uA/V at 10 MHz). The mirror pole (d1, about 46 MHz at ss_hot) let
  about a fifth of that current through to out at 10 MHz. With an ideal tail current source
  in the same scratch deck, psrr was -26.0 dB at ss_hot and -27.8 dB at ff_hot.
- Fix: MT is now W=120 L=1 at a quarter of the vbn density (1.25 uA/um), on a local gate vbt.
  vbt comes from a diode MND (W=7.5 L=1, 10 uA), which an lvt mirror (MPR, MPO, W=4 L=1) feeds
  from a copy of the vbn diode (MNR, W=2 L=1). A MIM (CT, about 1.9 pF) on vbt holds the gate
  against the tail swing coupled through MT's Cgd. Without CT the fix gave only -19.8 dB at
  ss_hot. MT now runs at Vdsat 0.08-0.12 V, 129-152 uA, gds 30-93 uS over the five corners.
  The IF amplifier's common-mode gain at 10 MHz is now -26.0 (tt), -29.1 (ss_cold), -27.2
  (ss_hot), -24.5 (ff_cold) and -21.1 dB (ff_hot). The cost is 20 uA (0.03 mW) and a
  30 x 30 um MIM.
- Still weak: at ff_hot the tail node sits at 0.17 V and MT's gds is 93 uS. A higher tail
  level (vbmain) would help there.
- Runs: `signoff sim signoff/orpwell.toml psrr --corner C` at the five corners, and the
  scratch decks above (schematic). For the figures after the fix, see
  psrr-lobuf-feedback.md, which made the other half of the fix.
