# idac: DAC units in triode under the 0.2 V headroom

- Symptom: trim bench at tt (schematic): lowest Vsd - Vdsat of the DAC units on at the held
  condition -91.5 mV.
- Cause: units pfet_01v8_lvt W=1 L=2 at 1.25 uA ran at Vdsat 0.28 V, above the 0.2 V that
  the vbaux replica leaves for unit + switch.
- Fix: units W=8 L=1 at 2.25 uA (Vdsat about 0.11 V); the margin is now 69.7 to 129.9 mV
  over the five corners (trim bench, schematic).
- Run that showed it: `python3 benches/trim.py` with a typical-corner header (ngspice).
