# bias: the RF tail's level under the vbrf replica came from a resistor

- Symptom: at the crossing ss_lowrc (ss, 1.4 V, 85 C, resistors and capacitors low)
  tail_margin_mv was 5.9 mV against the 50 mV of the architecture's budget (design review
  R8); 82 mV at ss_hot, 106 at tt, 156 at ss_cold, 70 at ff_hot, 130 at ff_cold, 211 at
  ff_highrc (chain bench, schematic).
- Cause: vbrf is the RF device replica (MN5) standing on a level yrf that stands for the
  tail's Vds. yrf was 10 uA through a 30 um res_high_po (R1): 0.343 V at ss_hot but 0.258 V
  with low resistors, while the tail's Vdsat (0.212 V at ss, 85 C) does not follow the
  resistors at all; at ff_highrc the level rose to 0.355 V against a Vdsat of 0.146 V.
- Fix: R1 is gone. yrf is the drain of MN11, a tail replica (nfet_01v8 L=0.5 on vbtail, at
  the tail's 10 uA/um), held by MN12, a wide weak-inversion follower from vbtail2 (W=16
  L=0.5, 3-4 uA). yrf = vbtail2 less MN12's Vgs moves with the tail's overdrive over process
  and temperature and not with the resistors: 0.26-0.34 V, the tail's Vdsat plus
  0.11-0.13 V at the five corners and both crossings. MN11 itself carries 12.7-13.9 uA at its
  Vds of 0.26-0.34 V and stands 0.11-0.14 V above its own Vdsat, and MN12's gm is 70-90 uS
  (bias leaf operating points, same corners); vbrf at most 1.205 V at 1.4 V (ss_hot),
  so MP6 keeps Vsd 0.195 V (was 0.176 V at ss_cold) and 9.6-9.8 uA at ss. Every other bias
  output is unchanged to 0.1 mV at every corner.
- Result (schematic): tail_margin_mv 99.1 tt, 123.3 ss_cold, 83.0 ss_hot, 125.6 ff_cold,
  100.9 ff_hot, 85.3 ss_lowrc, 125.5 ff_highrc; conversion gain 33.05-39.23 dB (within
  0.21 dB of before at the five corners, -0.31 dB at ss_lowrc, +0.78 dB at ff_highrc), IF
  common mode and power as before; psrr_db at ff_hot -22.08 dB (was -22.19 dB: the
  frozen-phase on tail now stands 34 mV higher there and carries 606 uA against 595 uA),
  ss_cold -23.65 dB as before; pm_deg 79.3-84.3, IF pole >= 345.6 MHz, settle_us <= 5.28;
  trim at tt -65.73 / -65.73 dBc (code 10), at ss_hot -59.33 / -48.50 dBc (code 11, as in the
  held-IM3 note). MN12 at W=12 gave 72.5 mV at ss_hot and still -22.11 dB at ff_hot, so W=16
  was kept.
- Runs: bias leaf operating points and a .ac from vdd at the seven corners (ngspice, kit
  models, decks not kept); `signoff sim signoff/orpwell.toml chain --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`; `signoff sim benches/crossings.toml chain --corner
  ss_lowrc,ff_highrc -j 2`; psrr, cmfb and startup at the five corners; trim at tt and ss_hot
  with `--samples 0` (all schematic). Not run: mismatch samples of the margin, noise, model.
