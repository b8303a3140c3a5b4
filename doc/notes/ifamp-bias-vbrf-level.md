# bias: vbrf cannot be about 0.85 V if the RF tail is to keep Vds >= 0.3 V

- Symptom: the vbrf replica (nfet_01v8 L=0.15 at the on-phase density, 10 uA/um, on a
  0.3 V tail-drain level) gives vbrf = 1.12 V at tt, 1.5 V, 25 C, not the planned ~0.85 V.
- Cause: the device's Vgs at 10 uA/um is 0.76 V with its source at 0 V (W=5 and W=30 nf=6
  alike) and about 0.81 V with its source at 0.3 V (body effect); W=0.5 gives 0.85 V. So
  vbrf = 0.85 V would leave the tail about 0.05-0.1 V.
- Fix: the replica uses W=1 (1 um fingers, 10 uA) above a res_high_po level of about
  0.3 V, so vbrf follows the RF device and the tail keeps about 0.3 V; vbrf is about 1.1 V.
  The core's gate network and headroom must be checked against this level.
- Run that showed it: bias operating point in the trim circuit at tt (schematic) and
  single nfet diodes at 10 uA/um (ngspice, deck not kept).
- Later: the res_high_po level under the replica dropped with the resistor corner (tail
  margin 5.9 mV at ss with low passives) and was replaced by a tail replica and a follower
  (bias vbrf tail level).
