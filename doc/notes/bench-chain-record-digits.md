# chain bench: the transient record is written with 12 digits

- Symptom: with wrdata at `numdgt=7`, two time points of the chain record once printed
  alike and the record reader refused it (time not strictly increasing). The bench kept
  only that remark, not the run or corner that showed it.
- Cause: after an LO edge the transient's step can fall to femtoseconds. At `numdgt=7`
  wrdata prints 8 significant digits, so a time between 10 and 100 ns is printed to 1 fs,
  and two points closer than that print alike.
- Fix: the chain deck sets `option numdgt=12` before its wrdata records.
- Check: the chain bench at tt rerun at `numdgt=7` read the same figures as at 12. Its
  shortest step after the first picosecond was 49 fs (at 24.18 ns, an LO edge), about 50
  times the 7-digit resolution there, so tt alone does not show the failure. The 12 digits
  stay.
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt --samples 0` on a copy of the
  tree with the deck at `numdgt=7` and at 12 (IF amplifier and DAC extracted, the other
  leaves schematic).
