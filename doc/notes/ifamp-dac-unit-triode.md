# idac: DAC units in triode under the 0.2 V headroom

- Symptom: trim bench at tt (schematic): lowest Vsd - Vdsat of the DAC units on at the held
  condition -91.5 mV.
- Cause: units pfet_01v8_lvt W=1 L=2 at 1.25 uA ran at Vdsat 0.28 V, above the 0.2 V that
  the vbaux replica leaves for unit + switch.
- Fix: units W=8 L=1 at 2.4 uA (Vdsat about 0.11 V). The lowest Vsd - Vdsat of the aux
  devices and DAC units on (aux_margin_mv) is now 62 to 124 mV over the five corners and
  42 mV at the worst of 10 mismatch seeds (ss_cold), from
  `signoff sim signoff/orpwell.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
  (schematic).
- Run that showed it: `python3 benches/trim.py` with a typical-corner header (ngspice).
