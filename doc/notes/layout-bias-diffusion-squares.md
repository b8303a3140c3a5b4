# bias layout: the RF tail current reads 0.8 % lower on the extracted cell

- Symptom: the row rf_tail_current read 312.9 uA at tt, 316.6 uA at ss_hot and 308.9 uA at
  ff_cold on the extracted bias leaf, against 315.4, 318.8 and 311.7 uA on its schematic,
  0.7 to 0.9 % lower. At tt vbtail was 0.8257 V against 0.8266 V, vbtail2 0.9259 V against
  0.9278 V and vbn 0.7850 V against 0.7854 V. vbaux and vbp_dac agreed within 0.1 mV.
- Cause: Magic's netlist gives the transistors no nrd or nrs, so the kit's nfet_01v8 model
  takes its default of 0.14/W squares on each side, where the schematic's symbols give
  0.29/W. The model's diffusion sheet resistance is 89.1 nf/W + 443.5 ohm per square. The
  narrow diodes under the PMOS mirror (MN3, 2/0.5 at 20 uA, for vbtail and MN4, 1/0.5 at
  20 uA, for vbtail2) lose about half of their source and drain resistance, and their gates
  settle 1 to 2 mV lower. The tail copy in the bench keeps the schematic's 0.29/W, so its
  current follows vbtail down. A check of the schematic with the NMOS devices' nrd and nrs
  removed moved the levels the same way. Splitting the PMOS copies into one-finger units
  changed nothing (both ngspice runs outside signoff, decks not kept).
- Fix: none in the layout, which matches the schematic device for device. The row's limit
  (305 to 325 uA) allows 2 % either way about the schematic's spread, and covers the shift.
- Runs: `signoff sim signoff/bias.toml bias_cell --corner tt,ss_hot,ff_cold --schematic`
  and `signoff run signoff/bias.toml` (extracted).
