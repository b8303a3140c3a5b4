# rfcore/bias: vbload follows vdd only 0.73x at ss_cold, and the IF common mode peaks at 10 MHz

- Symptom: psrr bench at ss_cold: -16.8 dB (row: at most -20 dB), worst at 10 MHz. The IF
  common mode (cm) moves 0.63x vdd at 100 kHz (vcmref is 0.6 vdd) but 1.27x at 3.2 MHz and
  2.9x at 10 MHz (phase A, code 15, .ac from vdd, schematic).
- Cause: the fixed load share's gate, vbload, should follow vdd so that the loads' Vsg (and
  current) does not move with the supply. At ss_cold vbload sits at 0.13 V, and the bias
  leaf's nfet sink under the vbload diode (W=2 L=1) is in triode, so vbload moves only 0.73x
  vdd: each fixed share then changes its current by about 0.27 x gm (1.6 mS) per volt. The
  CMFB loop removes this below its 6-10 MHz UGB; near 10 MHz it does not, and the IF
  amplifier turns the common-mode swing into output.
- Check: a development run of the psrr deck at ss_cold with an ideal 10 uA vbload sink gave
  the IF common mode 0.59x at 100 kHz and 0.36x at 10 MHz, and psrr -24.9 dB.
- Fix in rfcore: the load gates and the two tail gates now take their bias lines through
  res_high_po low-passes (about 100 kohm with 1.9 pF MIM, 0.85 MHz; to vdd for the load
  gates, to vss for the tail gates), so that above the CMFB loop's reach the loads keep their
  Vsg and the tails their Vgs whatever the bias lines do. psrr at ss_cold is then -23.4 dB
  (psrr bench, schematic). The bias leaf's sink should still be mended: the CMFB loop now
  carries the whole low-frequency error.
- Still open, and not from the bias lines: at ss_hot psrr is -15.9 dB and at ff_hot -19.2 dB,
  worst at 10 MHz. In the frozen-LO estimate each lobuf sits at its self-bias point, a linear
  high-gain state, and its output moves 2.6x (lo_a, on pair) to 3.1x vdd at 10 MHz at
  ss_hot; through C_LO (1.6 pF) into the on pair's source that is about 0.26 mA/V of
  common-mode current, and the IF common mode moves 2.0x vdd. With the two lobufs on a quiet
  supply the same deck gives -23.7 dB at ss_hot. A running lobuf sits at a rail instead, so
  the frozen state overstates this path; the estimate's treatment of the lobufs is the
  architecture's (Hierarchy and files), and is left to it.
- Runs: `signoff sim signoff/orpwell.toml psrr --corner ss_cold` (and ss_hot, ff_hot, tt);
  copies of those runs' decks probing cm, vcmfb, vbload, vbrf, the tail gates and the lobuf
  nodes, and moving one leaf at a time to a quiet supply (schematic).
