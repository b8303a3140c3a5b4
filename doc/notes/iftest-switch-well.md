# iftest: the test switch's well on vdd left it 0.18 V of overdrive at ss_cold

- Symptom: a check of the test path alone (the two R_T, the two 200/0.35 lvt switches, the
  core's IF impedance as 0.42 kohm a side to a fixed common mode) showed the path's own IM3
  falling steeply with the IF common mode at ss, 1.4 V, -20 C: from -72.6 dBc at 0.90 V to
  -58.6 dBc at 0.83 V and -43.7 dBc at 0.78 V, with 0.39 V peak a tone at each pin. The
  held run at ss_cold sits at 0.83 V (test_cm_held_v, trim bench).
- Cause: the switches' n-wells were on vdd, so at 1.4 V their source-to-well voltage of
  about 0.57 V raised |Vth| to 0.65 V and left about 0.18 V of overdrive; the on-resistance
  then moves with the signal.
- Fix: each switch's well on its IF-side terminal (if_p, if_n), which removes the body
  effect (|Vth| about 0.55 V). Open, the switch's gate is at vdd and its p+ terminals at or
  below the IF node, so the well's junctions stay reverse-biased. The well's capacitance to
  the substrate is not in the schematic model and will add to the IF node once the cell is
  drawn (a few tens of fF against a pole of 0.9 GHz or more).
- Result: trim bench with the 90/0.3 RF pairs of the time, schematic of iftest and the
  other leaves, IF amplifier and DAC extracted, --samples 0: path_im3_dbc -83.85 dBc at ss_cold (was -70.56 dBc) and -93.41 dBc
  at tt; im3_trim_dbc -79.05 and -79.87 dBc, im3_held_dbc -67.27 and -79.87 dBc, kept code
  10 at both.
- Runs: the trim bench at ss_cold and tt in a copy of the tree with the well change; the
  path-alone check is a deck of kit devices run in the review of this revision (design
  review V1; not kept).
