# cmfb cell bench: the first IF node model put the common-mode pole too high

- Symptom: with the IF common-mode node of the cell bench modelled as 12 kohm and 1.2 pF,
  the node read 3.50 kohm with its pole at 37.5 MHz (share gates held), and the loop's
  phase margin 78.8 deg at tt on the extracted cell. The macro's loop bench (cmfb, tt,
  schematic) reads the core's common-mode node as 3.64 kohm with its pole at 22.3 MHz,
  and its loop margin as 74.7 deg, so the model flattered the margin by about 6 deg.
- Cause: the node holds 1.96 pF (3.64 kohm and 22.3 MHz, both IF nodes together), and
  1.2 pF is only 60 % of it. The resistance was close, because the two CMFB load shares
  (20/0.15 at 80 uA each), which the bench draws as transistors, add 4.95 kohm of their own.
- Fix: the model is r_if = 13.9 kohm and c_if = 1.95 pF, returned to a 0.9 V level beside
  a 160 uA sink (the shares' current at tt). With its two shares the bench's node then reads
  3.64 kohm and 22.3 MHz at tt, as the macro's does, and the bench prints both figures
  (r_cm_kohm, cm_pole_mhz). The margin is 72.6 deg at tt (UGB 6.0 MHz), 67.8 deg at ss_cold
  and 78.1 deg at ff_hot, extracted, against 72.7, 67.7 and 78.6 deg on the schematic.
- Run: `signoff sim signoff/orpwell.toml cmfb --corner tt` for the macro's figures,
  `signoff sim signoff/cmfb.toml cmfb_cell --corner tt` with each model, then
  `signoff run signoff/cmfb.toml` (three corners, extracted) and `signoff sim` with
  `--schematic` at the same corners. Mismatch was not simulated.
