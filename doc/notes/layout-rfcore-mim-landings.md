# rfcore layout: MIM top-plate landings too small, a vss tab too close to CGn

- Symptom: the first DRC run of the drawn RF core failed m3.6 (metal3 area at least 0.24
  um^2) at 7 places in KLayout's deck and 21 in Magic's rules, all at the via stacks that
  carry a net from metal2 onto a MIM top plate in metal4 (vbl onto CFL, rfg_p and rfg_n
  onto CGp and CGn, if_p and if_n onto CIp and CIn, tga and tgb under C_LO). Magic's rules
  also failed capm.11 (MIM to unrelated metal3 at least 1.34 um) 3 times beside CGn.
- Cause: the metal3 landing of each via3 was 0.44 um square (0.19 um^2), and at these
  stacks no metal3 wire joins it, since metal3 near a MIM is kept 1.34 um from the plates.
  The metal3 tab that joins CFTa's bottom plate to the vss bus stood 1.18 um below CGn's
  capm, whose bottom plate is on vss too but does not touch that tab.
- Fix: the via3 landing is 0.5 um square (0.25 um^2), and every stack still keeps 1.35 um
  or more from the nearest plate. The tail filter caps' tabs to the vss bus moved out to x
  = +-66 um, 3.1 um clear of CGn's plate. DRC is clean in both rule sets and LVS matches.
- Run: `make build/layout/rfcore.gds`, `signoff run signoff/rfcore.toml --only drc` and
  `signoff extract signoff/rfcore.toml rfcore`.
