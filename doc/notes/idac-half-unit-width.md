# idac: half units against the W=8 L=1 reference unit

## Width: half units of W=4 carry 20 % more than half a W=8 unit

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

## Gate area: a 3.1/1 half unit leaves no margin on DNL over mismatch

- Symptom: DNL 0.505 LSB at tt sample 17 of 30 mismatch seeds against the 0.5 LSB row
  (extracted DAC, bias leaf schematic). The worst seed had given 0.345 LSB before the bias
  leaf gained devices and the draws moved.
- Cause: the kit's threshold mismatch scales as 1/sqrt(WL), and a 3.1/1 half unit has
  3.1 um2 of gate. A single longer device at the same W/L does not keep the copy: the kit's
  L=2 lvt PMOS has a higher threshold than the L=1 reference, by an amount that differs
  between corners. At the reference's Vgs and 0.15 V across the unit, the current as a
  fraction of a W=8 L=1 unit at 2.11 uA is given below for tt, ss and ff.

  | Half unit               | tt    | ss    | ff    |
  |-------------------------|-------|-------|-------|
  | W=3.1 L=1               | 0.419 | 0.400 | 0.427 |
  | W=6.2 L=2               | 0.310 | 0.335 | 0.285 |
  | W=9 L=2                 | 0.421 | 0.462 | 0.381 |
  | two W=8 L=1 in series   | 0.396 | 0.400 | 0.390 |
  | two W=8.6 L=1 in series | 0.426 | 0.431 | 0.419 |

  With W=9 L=2 units the DAC's full scale was 31.3, 34.2 and 28.5 uA at tt, ss and ff.
- Fix: each half unit is two lvt W=8.6 L=1 in series (17.2 um2 of gate, 5.5 times the
  former), in the reference unit's length and width class. The full scale moves by 2 %
  over the three corners, against 7 % with the 3.1/1 units. Two W=8 L=1 gave a full
  scale of 29.4 uA at tt, and W=8.6 restores it. The upper device drops 0.04 V and the
  lower one's Vdsat is 0.08 V, so the pair saturates at 0.12 V, as the 3.1/1 unit did
  (Vdsat 0.12 V, tt). Full scale 31.6, 31.9
  and 31.3 uA at tt, ss and ff (LSB 2.11, 2.13 and 2.09 uA), DNL under 0.004 LSB at each
  (extracted DAC). DNL at the worst of 30 mismatch seeds is 0.195 LSB (tt sample 27,
  extracted DAC), 0.146 LSB on the schematic. The array keeps its places and order; the
  pitch grew to 4.3 x 9.7 um, an n-tap column splits the array's halves (design note:
  idac layout tap column), and the cell grew to 3921 um2 from 2103 um2.
- Runs: the ratios from an ngspice operating point with the sign-off's model header at
  each corner (tt 1.5 V 25 C, ss 1.4 V 85 C, ff 1.6 V -20 C); full scale and DNL from
  `signoff sim signoff/idac.toml idac_cell --corner tt,ss,ff --samples 0` with
  `--schematic` for each trial size and without it for the drawn cell; the 30 seeds from
  `signoff run signoff/idac.toml -j 2` and from
  `signoff sim signoff/idac.toml idac_cell --corner tt --schematic --samples 30 -j 2`.
