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
- Later: with the third centred stage in the schematic and the drawing of the LO margin
  note (design note: lobuf layout, LO margin), out's high time on the extracted cell is
  50.95, 54.51 and 47.83 % at tt, ss_cold and ff_hot (schematic 51.31, 58.76 and 48.40 %),
  and 45.4 % at ss_hot in a copy of the run (schematic 48.9 %). The duty trim is now MP5,
  the inverter's pfet (20/0.15). Copies of the runs made with signoff's start-up file, with
  MP5 at other widths in the extracted netlist (same four fingers, the drawn wiring kept),
  gave the high times below.

  | MP5 (um) | tt (%) | ss_cold (%) | ss_hot (%) | ff_hot (%) |
  |---|---|---|---|---|
  | 18 | 54.5 | 59.7 | 49.8 | 50.2 |
  | 20 | 50.9 | 54.5 | 45.4 | 47.8 |
  | 22 | 49.5 | 50.0 | 43.0 | 46.2 |
  | 24 | 46.9 | 46.5 | 40.5 | 46.3 |

  At 16 um ss_cold rose to 75.3 % (swing 0.732 V), and at 14 um out stopped there. The
  schematic's 20 um keeps every corner within 4.6 points of half, the closest of these
  widths, so no change is proposed.
