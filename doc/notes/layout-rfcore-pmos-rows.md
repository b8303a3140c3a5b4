# rfcore layout: the load and share rows on one ring bar

- Symptom: the first DRC run of the drawn RF core (`signoff run signoff/rfcore.toml --only
  drc`) failed licon.2 (diffusion contact spacing 0.17 um) at 8 places in both rule sets,
  all on the line where the CMFB share row met the load row.
- Cause: the two PMOS rows were placed so that the share row's upper ring bar lay on the
  load row's lower one. The kit's generator contacts each unit's ring bar on its own
  unit's pitch, 1.58 um for the 5/0.15 shares and 1.93 um for the 5/0.5 loads, so contacts
  of the two rows fell on one bar at less than their spacing.
- Fix: the load row moved 1 um up, so that each row keeps a ring bar of its own. The two
  n-wells were then 0.47 um apart (nwell.2a, 1.27 um: 20 marks in KLayout's deck, 2 in
  Magic's rules with 3 hvi.5 marks beside them), so an n-well rectangle as wide as the
  share row fills the gap and the rows sit in one well. DRC is clean in both rule sets and
  LVS matches.
- Run: `make build/layout/rfcore.gds`, `signoff run signoff/rfcore.toml --only drc` and
  `signoff extract signoff/rfcore.toml rfcore`.
