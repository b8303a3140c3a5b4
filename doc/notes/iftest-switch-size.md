# iftest: the test switch's resistance set the held IM3 at ss_cold

- Symptom: trim bench at ss_cold (schematic, the test path with lvt switches 19/0.35): the
  path's own IM3 at the IF nodes was -73 to -78 dBc at the trim condition (25 C, 1.5 V) but
  -58.5 dBc in the held run (1.4 V, -20 C), against the -66 dBc budget of the test path.
- Cause: in the held run the IF common mode is 0.83 V, so the switch keeps Vsg = 0.83 V
  against a threshold of 0.66 V (ss, -20 C): 0.16 V of overdrive and 1.6 kohm on, which moves
  with the signal. The path's distortion then partly cancelled the amplifier's own: the held
  IM3 at if_out read -64.6 dBc with the 19 um switch and -57.5 dBc with a 50 um one at the same
  code (12), which is the hazard that the test path's budget guards against.
- Fix: lvt 50/0.35 (nf = 2, drain shared on the IF node): 0.6 kohm on at the same point,
  path IM3 -69.8 dBc in the held run at ss_cold; off it adds 15 fF to each IF node (10 MHz
  .ac of the off device at 0.9 V, tt). A standard pfet_01v8 (19/0.15 and 38/0.15) has a
  threshold of 1.04 V there and does not conduct at all.
- Runs: the trim bench's held run at ss_cold, code 12, rerun alone with the switch at 19,
  38 and 50 um (path IM3 -58.5, -67.1, -69.8 dBc; out IM3 -64.6, -58.3, -57.5 dBc), and the
  off capacitance from a single-device .ac (5.7, 11.4, 15.0 fF for 19, 38, 50 um); scratch
  decks built from the trim bench's ss_cold run folder, not kept.
