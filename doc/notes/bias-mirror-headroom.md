# bias: the lvt PMOS mirror and the W=2 NMOS sinks lose current at 1.4 V

- Symptom: at ss, 1.4 V the vbrf source (MP6, pfet_01v8_lvt W=4 L=1) delivered 8.1-8.3 uA
  instead of 10 uA (Vsd 0.24-0.27 V, Vsd - Vdsat -25 to +17 mV), so vbrf sagged and
  tail_margin_mv was 26.7 mV at ss_hot (chain bench, schematic). The vbcas source (MP9, W=2
  L=1, 5 uA) ran in triode at every corner (Vsd - Vdsat -3 mV at tt, -45 mV at ss_cold, -91 mV
  at ss_hot; 3.9 uA at ss). The vbload sink (MN6, nfet W=2 L=1) sat at Vds = vbload =
  0.133 V at ss_cold, below its Vdsat (0.158 V), and carried 7.97 uA against 9.31 uA at tt.
- Cause: the lvt pfet at L=1, 2.5 uA/um has a Vdsat of 0.27-0.29 V, and at low Vsd its
  current rolls off far below Vdsat as well: a copy of a diode at 10 uA keeps only 0.62-0.68
  of the current at Vsd = 0.15 V (W=4 L=1) and 0.85-0.87 even at W=48 L=1. The W=2 L=1
  nfet sinks had a Vdsat of 0.16-0.21 V and kept 0.76-0.83 of their current at 0.15 V.
  vbrf (1.2-1.25 V) and vbcas (1.26-1.29 V) need their sources to work with 0.11-0.2 V
  at vdd = 1.4 V.
- Fix: the PMOS mirror is pfet_01v8 W=48 L=2 (24 for 5 uA) in weak inversion, whose copy
  keeps 0.95-0.96 of the current at Vsd = 0.15 V; the master's gate sits 1.04-1.2 V below
  vdd, which the NMOS sink under it (MN1) takes at Vds 0.2 V. The NMOS master and sinks are
  nfet_01v8 L=4, 8 um fingers (Vdsat about 0.09-0.12 V), and the master runs at Vds of about
  0.3 V through a 30 kohm res_high_po (R10) between its gate and drain, near its copies'
  Vds rather than at its Vgs. MN6 is sized for the 9.3 uA at which the core loads were
  sized at tt; MN9, MN10, R7 and R8 were trimmed so that vbaux, vbp_dac, vbmain and vbcas
  keep their tt values within 5 mV.
- Result (bias leaf alone, operating point, schematic): vbrf source 9.53 uA at ss_cold,
  9.79 uA at ss_hot, 9.90 uA at tt (vbrf 1.143 V at tt, was 1.116 V: the replica now runs
  at its 10 uA); MN6 8.90 uA at ss_cold (-4.7 % from tt, was -14 %), Vds - Vdsat 32 mV at
  vbload = 0.120 V; MP9 4.64-4.74 uA at ss (Vds - Vdsat 17-26 mV, vbcas 1.26-1.27 V
  against 1.18-1.21 V before). tail_margin_mv at ss_hot 76.6 mV with the other leaves as
  committed (was 26.7 mV), 82.3 mV with the IF amplifier and LO buffer as now edited.
- Still open: with vbcas and vbmain now at full current, the IF amplifier's held IM3 at
  ss_hot fell from -56.7 to -48.5 dBc (row -44 dBc, still met) and the cancellation from
  13.6 to 9.8 dB (trim bench, committed IF amplifier, schematic); at ss_hot vbcas rose 79 mV
  and vbmain 33 mV, to the levels their replicas ask for. The IF amplifier was set at the
  starved levels; the cascode and main-pair replica levels (R8, R7) at 1.4 V are for the IF
  amplifier's design to choose, and were not changed here beyond keeping their tt values.
- Runs: single-device sweeps (a copy of a diode, Vds swept) and operating points of the
  bias leaf at the five corners (ngspice, kit models, decks not kept); then
  `signoff sim signoff/orpwell.toml chain --corner C -j 1` at the five corners, psrr and
  startup at ss_cold and ss_hot, trim at tt, ss_hot and ss_cold (schematic).
- Later: the res_high_po level under the vbrf replica was replaced by a tail replica and a
  follower (bias vbrf tail level).
  R7 and R8 later gave way to follower levels (ifamp held IM3 at ss_hot).
