# Trim bench: time step and run time on the whole macro

- Symptom: with production trim run through the die's own test pins (the whole macro, LO
  stopped, 16 codes and the held run, 17 transients of 3.5 us), one run took 89 s of CPU at
  tt on the schematic and 142-148 s with the IF amplifier extracted: 55 runs (5 corners,
  each with 10 mismatch seeds) would take about 20 minutes of CI on 8 cores, against 25.
- Cause: the transient's largest step, 0.5 ns, chosen when the bench ran the IF amplifier
  alone.
- Fix: largest step 1 ns. The method's floor (`python3 benches/trim.py --floor`, a linear
  divider from the test pins into the load in place of the die, same sources and settings,
  tt header) is -159.1 dBc at 1 ns and -177.2 dBc at 0.5 ns, far below the -80 dBc that the
  bench needs. On the circuit (tt, IF amplifier extracted, run alone with one ngspice thread)
  every code's IM3 at 1 ns is within 0.03 dB of the 0.5 ns run (kept code 11, -65.46 dBc in
  both) and the run takes 80 s of CPU instead of 142 s.
- Settling (T_SETTLE 1.5 us, the input coupling's time constant about 0.25 us) is kept:
  3.5 us instead moved every code's IM3 by at most 0.12 dB when the bench ran the IF
  amplifier alone.
