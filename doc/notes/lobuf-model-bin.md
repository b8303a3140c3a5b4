# lobuf: a 6 um nfet at L = 0.15 um stops the simulation at ff_hot

- Symptom: at ff_hot the operating point of a lobuf draft with a 6/0.15 nfet (nf = 2) aborted:
  "Fatal: u0 at current temperature = -0.00193895 is not positive", model
  nshort_model.16 (scratch lobuf deck; the other corners ran).
- Cause: the kit bins nfet_01v8 at L = 0.15-0.18 um by total width; the bin for 5-7 um
  (nshort_model.16) gives a negative mobility at 85 C with the ff parameters.
- Fix: no nfet_01v8 of 5-7 um total width at L = 0.15 um in the lobuf (8 um and 16 um are
  used). A 6 um third-stage nfet failed the same way.
- Run: the scratch lobuf deck at ff_hot, operating point (schematic).
