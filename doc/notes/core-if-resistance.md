# rfcore: the IF node resistance is 1.4-3.0 kohm per side, not the budget's 6 kohm

- Symptom: r_diff (per side) 2.08 kohm at tt, 1.45-3.00 kohm over the corners; IF pole
  473 MHz at tt, lowest 311 MHz at ss_hot (cmfb bench, schematic, LO frozen).
- Cause: the on pair's devices (L=0.15 at 300 uA) and the short CMFB share have output
  resistances of a few kohm, in parallel with the PMOS loads, the 2 x 12 kohm shunt and the IF
  amplifier input. The architecture's 6 kohm assumed far higher output resistances.
- Effect: none on the rows: core gain is 26.4-32.8 dB (chain bench, schematic), well above the
  15 dB target, because the gate network adds 14-19 dB at 2.44 GHz over the loaded pins. The
  IF amplifier's trim bench, which drives the amplifier through the core's output impedance,
  should use about 2 kohm per side at tt, not 6 kohm.
- Not changed: a longer RF device would raise the resistance but also the gate and drain
  capacitance and the Vgs at a given current, which the tail headroom at ss_hot cannot spare.
