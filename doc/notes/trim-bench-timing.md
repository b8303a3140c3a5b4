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
- Later, with the LO buffers' second centred stage and the CMFB's fourth cap, one run took
  110 s of CPU at tt (schematic leaves, IF amplifier and DAC extracted), and extraction of
  the other five leaves was still to come: 55 runs would have taken about 100 CPU-min of the
  200 that CI may use. The largest step went from 1 to 2 ns (200 points in the 10.5 MHz
  tone's period): every code's IM3 moved by at most 0.05 dB except the null at the kept code
  (code 10, -79.80 to -79.97 dBc), and the run took 57 s instead of 110 s. The method's floor
  at 2 ns is -248 dBc. A shorter settling was tried and dropped: 1.0 us in place of 1.5 us
  moved the null by 4.2 dB (-75.6 dBc) and code 11 by 0.6 dB. Starting the tones at their
  peak (cosine phase) with 0.5 us of settling was wrong: ngspice takes the operating point
  at the sources' value at t = 0, so the coupling caps start charged to the full tone and
  every code read -41 dBc.
- Runs: `signoff sim signoff/orpwell.toml trim --corner tt --samples 0` with the bench's
  step and settling changed in a copy (1 ns and 1.5 us; 2 ns and 1.5 us; 2 ns and 1.0 us; 1 ns and
  2 ns with 0.5 us from the tones' peak), and the floor run at 2 ns.
