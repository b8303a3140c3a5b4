# idac: half units of W=4 carry 20 % more than half a W=8 unit

- Symptom: with the 30 half units drawn as pfet_01v8_lvt W=4 L=1 (two per former unit),
  the DAC's full scale rose from 31.6 uA to 38.3 uA and its LSB from 2.11 to 2.55 uA
  (output held at vdd - 0.2 V, tt, schematic).
- Cause: the kit's lvt PMOS carries more current per um at W=4 than at W=8. At the
  reference's Vgs a W=4 device conducts 0.60 of a W=8 one, not 0.50 (tt; 0.60 at ss and
  ff too), and the bias leaf's DAC reference units are W=8. A copy between unequal widths
  follows that ratio.
- Fix: half units W=3.1 L=1, which conduct half a W=8 unit at tt. Full scale 31.7, 30.3
  and 32.4 uA at tt, ss and ff against 31.6, 31.6 and 31.9 uA before (LSB 2.11, 2.02 and
  2.16 uA); DNL under 0.01 LSB at each. Vgs, and so Vdsat, are those of the reference.
  The copy ratio now moves by 4 % over the three corners (1 % before), because reference
  and unit differ in width. Reference units in the bias leaf made of the same W=3.1 half
  units would remove that spread.
- Runs: `signoff sim signoff/idac.toml idac_cell --corner tt,ss,ff --schematic` with each
  width; the 15-unit figures from the same deck run by ngspice on the former netlist; the
  width ratio from an ngspice operating point of a W=8 diode at 2.31 uA copied into W=3
  to 8 at Vds 0.15 V (sky130 tt, ss 85 C, ff -20 C).
