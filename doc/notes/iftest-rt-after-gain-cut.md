# iftest: R_T after the gain cut; 30 kohm needed 1.3 V a pin, 10 kohm let the switch set the code

- Symptom: with the IF node cut to below 0.5 kohm a side (design note: core gain cut at
  the IF shunt), the trim bench at tt read pins_gain_trim_db -28.52 dB through the
  30 kohm R_T: the tester would drive 2.67 V peak differential a tone, 1.33 V at each pin
  about its 0.75 V level. With R_T at 10 kohm and the 50 um switch, path_im3_dbc was
  -53.64 dBc at ss_cold (held run, IF common mode 0.83 V) and the held IM3 -56.04 dBc:
  the trim partly cancelled the path again, the hazard of the design review's T1.
- Cause: the pins' gain goes with Z_IF / R_T, and Z_IF fell from 1.45-2.69 kohm to
  0.36-0.57 kohm. The path's own distortion goes with the switch's share of the path's
  resistance: the lvt 50/0.35 switch has 0.61 kohm on at 0.83 V, ss, 1.4 V, -20 C, 2.1 %
  of 29.6 kohm but 6 % of 10 kohm.
- Fix: R_T W=1 L=24, about 8.0 kohm, 14 times the largest IF impedance (0.57 kohm at
  ss_hot). Switch lvt 200/0.35 (nf = 8, the drains on the IF node): 0.15 kohm on at the
  same point, 1.9 % of R_T. Off, it adds 61 fF to each IF node (15 fF at 50 um), which the
  0.49 kohm node carries with its pole still at 0.88 GHz or more.
- Result: path_im3_dbc -70.81 dBc at ss_cold, -79.41 to -86.81 dBc at the other corners;
  pins_gain_trim_db -16.25 to -16.55 dB, so at the trim condition the tester drives 0.34 V
  a pin at most (0.38 V at the ss_hot held condition). Trim rows as before the cut:
  im3_trim -73.99 to -76.98 dBc, im3_held -51.45 dBc at worst (ss_hot), cancel 24.29 dB at
  worst. A 150 um switch with the same R_T gave -67.66 dBc at ss_cold (with the 90/0.3
  pairs), too little margin on -66 dBc.
- Runs: trim bench at the five corners (`--samples 0`, schematic of rfcore, iftest and the
  other leaves; IF amplifier and DAC extracted). R_T 30 kohm (tt), R_T 10 kohm with 50 um
  (ss_cold) and R_T 8 kohm with 150 um (ss_cold): copies of the run folders of the
  intermediate circuit with 90/0.3 pairs (design note: RF pair gate area), the iftest
  lines changed, run by ngspice with the sign-off's own start-up file. On-resistance
  and off capacitance: a single-device .op, .dc and 10 MHz .ac at ss, -20 C, 1.4 V (on:
  both terminals at 0.83 V, gate at 0; off: gate and well at vdd, drain at 0.9 V). Decks
  not kept.
