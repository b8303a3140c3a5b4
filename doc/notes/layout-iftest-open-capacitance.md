# iftest layout: the open path adds about 250 fF to each IF node, not 60 fF

- Symptom: the cell bench of the drawn test path (test_en low, test pins at vss, IF node
  held at 0.9 V, 10 MHz) read 252 fF added to each IF node at tt, 268 fF at ss_cold and
  232 fF at ff_hot, against about 60 fF in the project description (Design, iftest) and
  the datasheet (Application information, Test pins in operation). The schematic reads
  222, 238 and 203 fF on the same bench, so the drawing itself adds about 30 fF.
- Cause: the 60 fF was measured with the switch's well on vdd (design note: test switch
  size). Since the well moved onto the IF terminal (design note: test switch's well), the
  gate-to-well capacitance of the 70 um^2 channel lies between the IF node and swg, which
  the inverter holds at vdd. The gate is 0.5 to 0.7 V above the well, so the surface is in
  accumulation and nearly the whole oxide capacitance counts: the switch model's cgb reads
  223 fF at tt and 245 fF at ss_cold. The drawing adds the n-well's capacitance to the
  substrate (21 fF), the coupling of the swg wiring and that of the finger stripes.
- Fix: none in the drawing, because the capacitance belongs to the switch that the path's
  IM3 needs (design note: test switch size). The figures of the project description and
  the datasheet are to be replaced by the bench's. The whole-macro rows already carry the
  gate-to-well part, since they simulate the switch's model with its well on the IF node.
  The drawn cell's further 30 fF is not in them yet.
- Run: `signoff run signoff/iftest.toml` (extracted cell at tt, ss_cold and ff_hot: DRC,
  LVS and the on-resistance row passed) and `signoff sim signoff/iftest.toml iftest_cell
  --schematic` at the same corners. The cgb figures come from the same bench with the
  switch's operating-point capacitances printed (schematic, tt and ss_cold); that copy was
  not kept.
