# ifamp layout: CT's bottom plate left off vss

- Symptom: `signoff extract signoff/ifamp.toml ifamp` (first drawn cell) failed the match with
  21 nets in the layout against 20 in the schematic: port vss lacked one cap_mim_m3_1 bottom
  plate, and the layout had an unmatched net at CT's lower left corner.
- Cause: the metal3 tab from CT's bottom plate down to the vss bus started 0.1 um below the
  plate's lower edge instead of inside it, so it touched the bus and not the plate. CT's top
  plate (vbt) was joined, so the cap hung from vbt to nothing.
- Fix: the tab runs from the vss bus to 0.1 um inside the plate. The match then held with
  every device and net of the schematic.
- Run: `make layout`, then `signoff extract signoff/ifamp.toml ifamp` (extracted).
