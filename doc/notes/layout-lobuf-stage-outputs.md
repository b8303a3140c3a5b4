# lobuf layout: the drawn buffer stopped toggling at ss_cold

- Symptom: the first drawing of the LO buffer passed DRC (KLayout deck and Magic's full
  rules) and LVS at once, but the cell bench at ss_cold (0.42 V pp of LO) stopped with "out
  does not toggle": no crossing of vdd/2 in 25-75 ns on the extracted cell. The schematic
  swung the pair source node 1.034 V at ss_cold (1.211 V at tt, 1.320 V at ff_hot) on the
  same bench.
- Cause: that drawing stacked each stage as a column, pfet above its two coupling MIMs and
  nfet below them, and joined the stage's two drains with a 47 um metal-3 strip beside the
  next column's plates. The third stage's output x3 thus carried 15.5 fF of wiring, x4
  12.3 fF and x1 and x2 about 18 fF each. At ss_cold the idle-low stage MP3 lifts x3
  slowly, and with that load x4 fell too briefly for the driver, so out stayed near vss.
  In a copy of the ss_cold run, out toggled again once the wiring capacitance of x3 alone
  was left out.
- Fix: one row from in to out. Each stage's pfet and nfet stand just right of its own
  MIMs, whose top plates open toward them, and their drains reach the next plates through
  metal-2 straps of about 5 um. The third stage's drains land on the joiner that forms the
  inverter's gates, and the gate resistors lie rotated above and below the MIM row. x3 now
  carries 11.3 fF of wiring, which is left in the drain stripes of MP3 and MN3, their short
  straps and the inverter's gate bars. The cell shrank from 6486 to 4794 um^2.
- Run: `signoff run signoff/lobuf.toml` before the change (DRC, LVS and extraction passed;
  the row had no value at ss_cold) and after it (SIGNOFF PASS, swing 1.221, 1.006 and
  1.323 V at tt, ss_cold and ff_hot, extracted); `signoff sim signoff/lobuf.toml lobuf_cell
  --schematic` at the same corners.
- Later: the row was redrawn for the third centred stage, one more column of the same kind
  (design note: lobuf layout, LO margin). The stage outputs x1-x3 carry 15.4-15.6 fF to the
  supplies, the idle-low stage's output x4 9.5 fF and the inverter's output x5 10.9 fF.
