# bias: the vbload diode leaves its sink in triode at 1.4 V, -20 C (fixed later)

- Symptom: at ss, 1.4 V, -20 C the vbload diode (pfet_01v8 W=2 L=0.5, the core's load
  geometry) sits at vbload = 0.134 V, and its NMOS sink (MN6, W=2 L=1 on the iref gate,
  Vdsat 0.158 V) carries 7.97 uA instead of 10 uA (the master copy MN1 carries 9.69 uA).
  At ff, 1.6 V, 85 C vbload is 0.498 V. Run: the trim circuit's operating point at code
  10 with the ss and ff models (schematic, ngspice, deck not kept).
- Cause: the pfet_01v8 diode needs about 1.27 V of Vsg at -20 C (see
  ifamp-pmos-mirror-headroom.md), which leaves the sink about 0.13 V at 1.4 V.
- Effect: the core's load shares, copies of this diode, run about 18 % low at ss_cold;
  the common-mode feedback (20-30 % of each load) has to take up the difference.
- Fix: not made in the bias leaf, because the diode's type and size follow the core's
  loads. A wider or lvt load (a lower Vsg) in the core, with the diode changed to match,
  removes it; left to the core's design.
- Later: the bias leaf's sink was made wide and long (nfet_01v8 L=4, 8 um fingers, Vdsat
  about 0.09-0.12 V) and now stays 32 mV above Vdsat at vbload = 0.120 V (ss_cold); it
  carries 4.7 % less than at typical instead of 14-18 % (bias mirror headroom).
