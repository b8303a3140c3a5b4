# lobuf: the rewritten schematic had every pfet's drain and source exchanged

- Symptom: after the LO buffer's schematic was rewritten with the second centred stage, the
  chain bench's lobuf supply current read -365 uA with the LO stopped where the same sum read
  +437 uA a run before; the current was summed through the new terminal lookup, which signs
  each device by its drain and source.
- Cause: the schematic's pfet symbol has its source at the top pin and the nfet its drain;
  the rewrite put the drain net on the top pin of both. Every pfet of the buffer was netlisted
  with drain on vdd and source on its output. The simulation was nearly the same (the model
  is symmetric), but the junction areas of drain and source were exchanged.
- Fix: the pfets' top pin carries the source again; the netlist reads XMP1 x1 g1p vdd vdd as
  before, and the chain bench's sum reads +437 uA at tt.
- Run: `signoff sim signoff/orpwell.toml chain --corner tt` before and after.
- Later: that sign came from the lookup, not from ngspice. ngspice's BSIM4 reports id in each
  device's own direction of conduction, whichever terminal the netlist names drain (a
  one-device deck with drain and source exchanged gave the same id), so the extracted
  buffer's pfets, which Magic names in either order, again read -336 uA at tt. The lookup
  now adds every matching instance as it is (measure/devices.py).
