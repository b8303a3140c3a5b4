# lobuf: with 18 kohm gate resistors the LO chain was still settling inside the chain window

- Symptom: at ss_cold and ss_hot the pair source node fell to 0.005-0.11 V inside the
  25-75 ns window, and the pairs changed over 254 and 286 times instead of 244, so the
  chain bench's post refused the record (chain bench, schematic).
- Cause: the bench's LO starts from -0.3 V at its operating point and then swings about 0 V,
  a step of the input level. The AC-coupled gates and MP1's self-bias settle with 18 kohm x
  0.4 pF = 7 ns; until then the stages miss LO cycles, C_LO loses its charge, and the
  source node recovered only by about 35 ns (a copy of the chain deck recording the lobuf
  nodes at ss_cold).
- Fix: the gate and self-bias resistors are 5.5 kohm (time constant about 2 ns, still 30x
  the MIM's impedance at 2.44 GHz); the bias nodes then need their own capacitors
  (replica rectification note). The source node's lowest level per 5 ns is then steady
  from about 15 ns at ss_cold and 20 ns at ss_hot.
- Runs: `signoff sim signoff/orpwell.toml chain --corner ss_cold,ss_hot -j 2`; copies of
  the chain deck recording the lobuf nodes and the source node (schematic).
