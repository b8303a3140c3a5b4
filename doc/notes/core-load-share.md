# rfcore: the fixed load share under-delivers and leaves 44-52 % to the CMFB share

- Symptom: at tt the fixed PMOS load (45/0.5 on the vbload diode, planned 225 uA) carried
  174 uA and the CMFB share 137 uA (44 %); 147 uA and 158 uA (52 %) at ss_cold (operating
  point of the chain circuit, schematic). The plan gives the CMFB share 20-30 %.
- Cause: the vbload diode (pfet_01v8 W=2 L=0.5, 10 uA, bias leaf) runs at Vsd = Vsg, about
  1.2 V; the loads run at Vsd of about 0.6 V, and the diode's single 2 um finger and the
  loads' 5 um fingers differ in width effects.
- Fix: fixed share 60/0.5 (12 fingers). CMFB share now 79 uA at tt (25 %), 109 uA at ss_cold
  (36 %), 71 uA at ff_hot (23 %); vcmfb moved up to 0.36 V at ss_cold, further above the error
  amplifier's tail node (0.175 V).
- Runs: operating points of the chain circuit at tt, ss_cold, ff_hot (schematic).
