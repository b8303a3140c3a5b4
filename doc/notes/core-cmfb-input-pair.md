# cmfb: an input pair at 0.5/4 starves its tail, and the IF common mode sits low

- Symptom: IF common mode 0.847 V against vcmref 0.900 V at tt; the error amplifier output
  (vcmfb) stuck at 0.62 V and the loop did not pull the common mode up.
- Cause: the first cut used a long, narrow input pair (nfet_01v8 W=0.5 L=4) to keep gm low.
  At 2.5 uA per device it needs Vgs of about 1 V (W/L = 1/8, strong inversion), more than the
  0.9 V input level: the tail node fell to 0.17 V, the vbn tail (L=1, Vdsat about 0.2 V) went
  into triode (3.8 uA instead of 5 uA) and the amplifier lost its gain. A second try at 2/2
  still left the tail node below 0.2 V.
- Fix: input pair W=10 L=1 (weak inversion at 2.5 uA: Vgs about 0.64 V at tt, tail node
  0.26 V at tt and 0.175 V at ss_cold); the UGB is then set by the dominant-pole MIM (5.1 pF,
  vcmfb to vdd, three 29 x 29 um MIMs). The CMFB load share is short (pfet_01v8 L=0.15) so that its gate sits at
  0.36-0.98 V over the corners, above the tail node.
  Common mode now 0.890 V at tt (vcmref 0.900 V), PM 79-85 deg, UGB 5.7-9.3 MHz over the five
  corners (cmfb bench, schematic, with the bias-line filters of core-vbload-supply-tracking.md).
  The IF common-mode pole was 78-156 MHz in the same runs, so the UGB stays below half of it
  with three MIMs of 29 x 29 um, the kit's largest MIM being 30 x 30 um.
- Runs that showed it: the chain deck at tt with development stand-ins for the bias and IF
  amplifier cells (schematic); the fix checked with
  `signoff sim signoff/orpwell.toml cmfb --corner CORNER` at the five corners (schematic).
