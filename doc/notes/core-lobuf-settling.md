# lobuf: a 22 kohm feedback resistor makes the LO buffer settle too slowly for the chain window

- Symptom: tail_margin_mv = -29 mV at ss_hot (chain bench, schematic), the lowest pair-source
  voltage (0.18 V) falling at the start of the 25-75 ns window.
- Cause: the bench's LO starts at -0.3 V (its operating point) and then swings about 0 V, a
  0.3 V step of the input level. With the first inverter saturated by the step, the input MIM
  (1.2 pF) recharges through the whole feedback resistor (22 kohm): 26 ns. The pair sources
  followed the buffer and reached their steady level only after about 30 ns.
- Fix: feedback resistor 5 kohm (res_high_po W=0.35 L=4.6): 6 ns. The source node now settles
  within 25 ns at ss_hot (steady on-phase level 0.246 V from 25 ns on), and the margin reads
  the steady state.
- Runs: a copy of the chain deck recording the pair source node in 5 ns windows at ss_hot
  (schematic), then `signoff sim signoff/orpwell.toml chain --corner ss_hot`.
- Later: the feedback resistor is gone with the reworked lobuf; its gate resistors are
  5.5 kohm for the same reason (note: with 18 kohm gate resistors the LO chain was still
  settling inside the chain window).
