# rfcore/lobuf: the pair source node peaks at 1.86 V at the fast corners (open)

- Symptom: in the off phase the pair source node (sa, sb) rises to 1.86 V at ff_cold and
  1.85 V at ff_hot (vdd 1.6 V), so the RF tail (nfet_01v8) sees Vds up to 1.86 V while it
  carries its 300 uA; at tt it peaks at 1.73 V (chain deck copy recording sa, schematic).
- Cause: the driver swings rail to rail and C_LO (1.6 pF, at least 4x the source-node
  capacitance by the plan) passes about 0.9 of that swing to the source node, on top of its
  on-phase level of about 0.28 V.
- Not fixed: a capacitive divider at the source node would cut the swing at every corner, and
  ss_cold has none to spare (see core-lobuf-ss-cold.md). The tail's Vds stays below the
  supply plus 0.3 V; whether that is within the device's rating for the product's lifetime
  has not been checked.
- Run: a copy of the chain deck recording the source node over 70-75 ns at ff_cold, ff_hot,
  ss_cold, ss_hot (schematic).
- Later: fixed. With the lobuf reworked (note: a trip-point first inverter left the pairs
  unswitched at ss_cold), C_LO is 0.8 pF and a 0.06 pF MIM (CSa, CSb) from each source node
  to vss makes a divider that passes about 0.85 of the lobuf's swing. The source node now
  peaks at 1.60 V (tt), 1.70 V (ff_cold) and 1.73 V (ff_hot), and at most 1.75 V over six
  mismatch samples at ff_hot; the chain bench prints it as sa_max_v. The lobuf output still
  rises 58-73 mV above vdd at the fast corners (driver Cgd), which the divider absorbs.
  Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
  and `--corner ff_hot --samples 6` (schematic).
