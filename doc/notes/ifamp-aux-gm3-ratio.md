# ifamp: the aux PMOS pair's gm3/gm1 is too small to cancel a gm/Id 15 main pair

- Symptom: with the first-cut main pair (nfet_01v8 W=14 L=0.5, tail 80 uA, gm/Id about 15)
  no aux current cancels the main pair's IM3 at a useful gain: the aux pair has to take
  away about half of the main pair's gm, and IM3 gets worse before it gets better.
- Cause: a crossed aux pair cancels the main pair's cubic term only by also subtracting
  its own linear term, in the ratio of the two pairs' gm3/gm1. DC transfer sweeps of the
  two differential pairs (ideal tail currents, drains held at 0.4 V, odd polynomial fit
  over +-40 mV): the main pair has gm3/gm1 = -12.4 /V^2 at W=14 (gm/Id 15), -4.9 /V^2 at
  W=6; the aux pfet_01v8 pair saturates at -20 to -25 /V^2 for any W from 16 to 64 um,
  L 0.15 to 0.5, 10 to 20 uA, because the kit's pfet subthreshold slope factor is about 2
  at 0.01-0.1 uA/um (a tanh pair would give 1/(3 (2 n Ut)^2)). Full cancellation then costs
  the fraction r_main/r_aux of the gain: about 0.5 at gm/Id 15.
- Fix: the main pair runs at a higher overdrive (W=9 L=0.5 at 75 uA per device, gm/Id
  about 10, gm3/gm1 about -5 /V^2) so that the aux pair cancels it at about a quarter of
  its gm, and the tail is 150 uA (not 75-90 uA) to win back the gain: IF gain at 10 MHz
  through the 6 kohm source 11.2 dB at code 0 and 8.7 dB at the trimmed code 10 (tt,
  schematic). Code-0 IM3 is then -49.6 dBc, not -45 dBc, and the cancellation is still
  16.5 dB at tt and at least 9.2 dB over 5 corners x 10 mismatch seeds (trim bench,
  schematic). ifamp + idac draw about 165 uA (0.25 mW at 1.5 V).
- Runs that showed it: the pair sweeps above, and a quasi-static two-tone study of their
  difference (numpy on the DC curves, not kept); confirmed by
  `signoff sim signoff/orpwell.toml trim --corner tt` on the schematic.
