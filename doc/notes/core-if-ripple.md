# rfcore: LO-rate common-mode ripple on the IF nodes cost the IF amplifier gain

- Symptom: a whole-chain run (RF at 2.45 GHz, LO running, if_out read at 10 MHz) gave
  0.83 dB less gain than the composed figure at ss_cold (0.27 dB at tt, 0.17 dB at
  ff_hot). The IF nodes carried 161 mV pp of common-mode ripple at ss_cold (120 mV at tt).
- Cause: the switching pairs hand the tail current from one pair to the other twice per
  LO period, and the IF nodes' common mode dips at each hand-over: 62 mV at 4.88 GHz at
  ss_cold (Fourier of the IF common mode over 25-75 ns), 2.44 GHz cancels between the
  pairs. The IF amplifier's gates take it through the input coupling, its tail follows only
  a quarter of it, and the pair's average transconductance moves.
- Fix: a 12 x 12 um MIM (about 0.29 pF) from each IF node to vss in the core (CIp, CIn), in
  place of the 20 fF wire-load estimates. The ripple fell to 74-122 mV pp and the composed
  gain now lies within -0.38 to +0.08 dB of the direct run at the five corners; the IF pole
  is at 332 MHz worst (ss_hot), was 531 MHz.
- Cost: the caps are common-mode load too and lower the CMFB loop's second pole: the phase
  margin fell from 71.6 to 65.8 deg (ss_cold). A fourth 29 x 29 um MIM on vcmfb (6.8 pF in
  all) brought it back to 70.7 deg; start-up 5.59 us worst (was 5.01).
- Tried: 16 x 16 um (0.5 pF): gap -0.26 dB at ss_cold, margin 61.7 deg with three CMFB caps;
  22 x 22 um: margin 54.9 deg. A series resistor between the IF node and the IF amplifier
  would filter the ripple without loading the common mode at the loop's frequencies, but
  adds its noise ahead of the amplifier that already sets most of the noise figure.
- Runs: `signoff sim signoff/orpwell.toml chain` and `cmfb` at the five corners with each
  cap size; `startup` at the five corners; the Fourier of the ripple from a copy of the
  chain deck with signoff's start-up file.
