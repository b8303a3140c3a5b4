# lobuf layout: out's high time falls to 39 % at ss_cold on the extracted cell

- Symptom: the drawn buffer meets its row (source-node swing 1.006 V at ss_cold against
  at least 0.93 V), but on its cell bench out was above vdd/2 for 39.4 % of 25-75 ns at
  ss_cold, 48.0 % at tt and 46.0 % at ff_hot. The schematic reads 55.7, 52.3 and 48.0 %.
  At ss_cold out's high level also fell from 1.377 V to 1.260 V.
- Cause: the extracted capacitance of every inner node. x1 and x2 carry about 17 fF
  each, 12 fF of it the bottom plates of the next stage's MIMs over the substrate; the
  drain stripes of MP3 and MN3 give x3 about 11 fF; and each gate node holds 3.8 to 5.4 fF
  to the supplies. With 0.42 V pp of LO at ss_cold the idle-low stage only just lifts x3,
  so each of these moves out's high time. In copies of the ss_cold run made with
  signoff's start-up file, out's high time was 49.1 % with x3's wiring capacitance left
  out, 48.3 % or 47.6 % without that of x1 or x2 to the supplies, 49.8 % without that of
  the gate nodes, and 54.8 % with no wiring capacitance at all.
- Fix: none in the drawing, whose node wiring is already short (design note: lobuf
  layout, stage outputs); what remains is mostly the MIM plates and the devices' own
  stripes. The high time is set in the schematic by MP4's width (design note: lobuf duty
  and overlap), so a re-centring against the extracted cell is a circuit change and is not
  made here. The macro's overlap row has not been run with the drawn buffer.
- Run: `signoff run signoff/lobuf.toml` (extracted, three corners) and `signoff sim
  signoff/lobuf.toml lobuf_cell --schematic` at the same corners; the copies above were
  not kept. Mismatch was not simulated.
