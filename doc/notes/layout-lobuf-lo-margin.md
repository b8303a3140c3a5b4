# lobuf layout: the drawn buffer kept too little LO margin at ss_hot

- Symptom: extracted, the buffer with two centred stages lost about 3 dB of LO margin
  against its schematic, and at ss_hot a 0.42 V pp LO no longer switched the pairs (chain
  bench). The schematic then gained a third centred stage and RRN at 30 um. Drawn as
  before, with that stage as a fourth column of the row, the cell still toggled out at
  ss_hot with 0.30 V pp of LO, but high for only 17.9 % of the time and with a source-node
  swing of 0.848 V, and not at all at 0.27 V pp. The schematic toggles it at 0.18 V pp, the lowest level run.
- Cause: the drawn devices and the drawn inner-node capacitance. The drawn fingers (4, 5,
  6 and 8 um) fall in narrower model bins than the schematic's total widths. Each stage
  output x1-x3 carried 16.8 fF to the supplies, of which about 10 fF are the two bottom
  plates of the next MIMs over the substrate (fixed by their size), 4.9 fF the sidewall
  between drain and source stripes of MP and MN (0.92 fF per finger pair at 6 um, metal1
  and local interconnect), and the rest the straps and RF's head. Each gate node held
  3.8-5.4 fF, about 1.5 fF of it in its joiner down to a gate resistor 10 um away and in
  the resistor's head. In copies of this drawing's ss_hot run made with signoff's start-up
  file, out toggled down to 0.24 V pp with the supply capacitance of x1-x3 left out, and
  down to 0.27 V pp with every device at its total width (the schematic's bins). Turning
  the coupling MIMs over in such a copy, so that their bottom plates load the gates instead
  of x1-x3, gained nothing (out stopped at 0.27 V pp as before), since the gate nodes are as
  sensitive.
- Fix: two changes to the drawing, none to the schematic.
  - Each stage's drain stripes (MP1-MP5, MN1-MN5) carry metal1 over their middle 40 % only,
    where the drain strap lands. The local interconnect still runs the whole finger. The
    sidewall per finger pair fell from 0.92 to 0.64 fF at 6 um, from 1.23 to 0.85 fF at
    8 um and from 0.61 to 0.43 fF on the 4 um nfet fingers. The driver keeps full stripes.
  - The gate resistors lie 0.4 um clear of the device rings, just above the pfets and below
    the nfets, so the gate joiners are about 5 um shorter. RF reaches its stage output under
    the next plates and lands on them beside their capm.

  The table gives each net's extracted capacitance in fF, in total and to vdd and vss
  (`signoff extract`, fingers merged). In the previous drawing the idle-low stage's output
  and the inverter's output were named x3 and x4 and the idle-low stage's gates g3n and
  g3p.

  | net | previous drawing | redrawn, before the changes | after the changes |
  |---|---|---|---|
  | x1 | 55.8 / 16.8 | 55.8 / 16.8 | 54.7 / 15.4 |
  | x2 | 55.9 / 17.0 | 55.8 / 16.8 | 54.7 / 15.4 |
  | x3 | none | 55.9 / 17.0 | 54.8 / 15.6 |
  | x4 | 12.7 / 11.3 | 12.7 / 11.3 | 10.7 / 9.5 |
  | x5 | 14.4 / 12.2 | 14.4 / 12.2 | 13.0 / 10.9 |
  | out | 17.9 / 16.2 | 17.9 / 16.2 | 17.9 / 16.2 |
  | g1n, g2n, g3n | 23.4 / 3.8 | 23.4 / 3.8 | 22.8 / 3.3 |
  | g1p, g2p, g3p | 24.7 / 4.7 | 24.7 / 4.7 | 24.2 / 4.3 |
  | g4n | 23.4 / 4.1 | 23.4 / 4.1 | 22.8 / 3.5 |
  | g4p | 25.2 / 5.4 | 25.2 / 5.4 | 24.8 / 5.0 |

  About 18.7 fF of each x node's total stands between the plates' metal and is in parallel
  with the coupling MIM. The cell's wiring capacitance is 406 fF (338 fF with two centred
  stages) and its area 5779 um^2 (4794 um^2).
- Figures after the change: the row and out's high time on the cell bench, extracted beside
  the schematic, are given below.

  | corner | swing, extracted (V) | swing, schematic (V) | high time, extracted (%) | high time, schematic (%) |
  |---|---|---|---|---|
  | tt | 1.216 | 1.212 | 50.95 | 51.31 |
  | ss_cold | 1.039 | 1.029 | 54.51 | 58.76 |
  | ff_hot | 1.323 | 1.320 | 47.83 | 48.40 |

  At ss_hot, which is not a corner of the leaf's configuration, copies of the run made with
  signoff's start-up file read 1.085 V and 45.4 % at 0.42 V pp (schematic 1.077 V and
  48.9 %). Out toggles down to 0.30 V pp (1.066 V, 36.1 %) and stops at 0.27 V pp, so the
  drawn buffer keeps 2.9 dB of LO margin there against at least 7.4 dB in the schematic.
- Tried: metal1 over 20 % of the drain stripes took a further 0.4 fF off x1 and 0.5 fF off
  x4, and out still stopped at 0.27 V pp at ss_hot (38 crossings of vdd/2 in the window).
  It was not kept, since the local interconnect's resistance along the bare stripe doubles
  and the extraction (capacitance only) does not see it.
- Not changed: the narrow-finger model bins cost about 1 dB at ss_hot. With every device
  at its total width, a copy of the final drawing's run toggled out down to 0.24 V pp
  against 0.30 V pp. Sizing the stages on the drawn finger widths is a schematic change.
- Run: `make extracted`, then `signoff run signoff/lobuf.toml` (SIGNOFF PASS, DRC clean in
  the KLayout deck and Magic's full rules, LVS matched, swing at least 0.926 V); `signoff
  sim signoff/lobuf.toml lobuf_cell --schematic` at the three corners; `signoff extract` of
  each drawing; copies of the cell bench's runs with signoff's start-up file at ss_hot and
  ss_cold from 0.42 down to 0.18 V pp, with capacitors removed or moved and with every
  device at its total width. Mismatch was not simulated, and the macro's chain bench has
  not been run with the drawn buffer.
