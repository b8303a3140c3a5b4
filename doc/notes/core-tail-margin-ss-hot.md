# rfcore: the RF tail keeps only about 27 mV above Vdsat at ss_hot (fixed later)

- Symptom: tail_margin_mv = 27 mV at ss_hot against the architecture's 50 mV (chain bench,
  schematic; 66-125 mV at the other corners). The on-phase pair source sits at 0.236 V, the
  tail's Vdsat (BSIM vdsat of MTa at the operating point) is 0.209 V.
- Cause: the source level in the on phase is vbrf less the RF device's Vgs at 300 uA
  (10 uA/um). vbrf comes from the bias leaf's replica (nfet_01v8 W=1 L=0.15 over a
  res_high_po level), whose pfet mirror has only 0.19 V of Vsd at 1.4 V and so delivers
  7.1 uA instead of 10 uA at ss_hot: the replica runs at a lower density than the RF devices.
- Fix (not in this block): the replica current must stay 10 uA with vbrf up to 1.25 V at
  vdd = 1.4 V. A development run with an ideal 10 uA replica current and the same resistor
  (L=30) gave 97 mV at ss_hot and 164 mV at ss_cold, vbrf 1.21-1.25 V (chain deck,
  schematic, before the load share was widened).
- Runs: `signoff sim signoff/orpwell.toml chain --corner ss_hot`; the replica current from an
  operating point of the chain circuit at ss_hot (schematic).
- Later: fixed in the bias leaf (its mirrors now keep their current with 0.15 V across
  them; bias mirror headroom): tail_margin_mv at ss_hot 76.6-82.3 mV (chain bench,
  schematic).
