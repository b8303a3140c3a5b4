# ifamp layout: metal3 too close to the tail bias capacitor CT

- Symptom: the first DRC run (`signoff run signoff/ifamp.toml --only drc`) failed capm.2b_a
  (metal3 at least 1.2 um from a MIM bottom plate, KLayout) twice and capm.11 (unrelated
  metal3 at least 1.34 um from the MIM, Magic) 11 times, all beside CT.
- Cause: the vbt landing (via3 from the metal3 trunk to CT's top plate) sat 1.08 um above the
  bottom plate, and the two vss trunks passed 0.87 um beside it. Metal3 is the MIM's bottom
  plate layer, so the plate's spacing rules apply to every other metal3 wire near it.
- Fix: the vbt landing moved to 2.6 um above the plate, with a metal4 strap down onto the top
  plate, and the vss trunks moved out to x = +-17.8 um (1.67 um from the plate).
- Run: `signoff run signoff/ifamp.toml --only drc`, zero errors after the fix.
