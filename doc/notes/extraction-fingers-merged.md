# Extraction: every finger a device of its own doubled the simulation time

- Symptom: with the bias, CMFB and IF test path leaves extracted beside the IF amplifier and
  the DAC, one trim run took 81 s of CPU at tt against 57 s with those three as schematics,
  and the RF core and LO buffers were still to be extracted: 55 trim runs alone would have
  taken most of CI's 200 CPU-min.
- Cause: Magic extracts each finger of a multi-finger device as a device of its own (the IF
  amplifier's 24-finger tail is 24 instances), and ngspice evaluates the BSIM model once per
  instance per step. The parasitic capacitors cost nothing measurable: the same transient of
  the trim deck took 5.00 s with them and 5.01 s without; with the fingers merged it took
  2.4-3.8 s (one 3.5 us transient of the trim deck at tt, scratch copies of the sign-off's
  netlist run with its start-up file, on a loaded machine).
- Fix: layout/merge_fingers.py turns each set of fingers alike in nets, model, W and L into
  one instance with mult = m = their count (`make extracted`, after `signoff extract`), and
  the configurations simulate that netlist (the cell's `extracted` key), which signoff
  matches against the schematic and whose capacitance it reads. Each copy takes the mean
  junction areas, so the totals are kept; ngspice's m makes exact parallel copies, and the
  kit's mismatch scales with 1/sqrt(W L mult), so one draw of the merged device has the
  spread of the fingers' mean. Fingers of one W keep their own model bin, as extracted
  (the kit bins by the instance's W, so merging into one wide device would not be the same
  circuit). The trim run then takes 44 s at tt with the same figures (-80.5 dBc at code 10).
- Check: the transient of the trim deck, with the fingered and the merged netlists, gave the
  same 9.5 MHz tone at if_out to 2e-9 relative and the same IM3 to 1e-7 dB.
- Runs: `signoff sim signoff/orpwell.toml trim --corner tt --samples 0` with each netlist;
  the scratch transients above; `signoff run signoff/ifamp.toml` on the merged netlist
  (SIGNOFF PASS, LVS matched).
