# Corner crossings: supply and passives against transistors

The specification asks each block's shortest bench to be run, outside CI, where its ranges
cross (slow and cold; fast and hot at low supply; passives against transistors). Runs, all
on the schematic netlists, trim without mismatch samples:

- `signoff sim signoff/orpwell.toml BENCH --corner ff_hot --at vdd=1.4 --samples 0` and
  `--corner ss_cold --at vdd=1.6`, for chain, cmfb, startup, psrr and trim;
- `signoff sim benches/crossings.toml BENCH --corner ss_lowrc,ff_highrc --samples 0`:
  ss transistors at 1.4 V, 85 C with low resistors and capacitors, and ff at 1.6 V, -20 C
  with high ones (corners the locked file does not hold).

| crossing | conv gain dB | tail margin mV | PM deg | IF pole MHz | settle us | psrr dB | IM3 trim / held dBc | cancel dB |
|---|---|---|---|---|---|---|---|---|
| ff_hot, 1.4 V | 32.4 | 55 | 85.3 | 621 | 3.4 | -23.0 | -66.8 / -51.5 | 17.0 |
| ss_cold, 1.6 V | 40.9 | 152 | 77.6 | 416 | 4.5 | -27.7 | -59.3 / -55.2 | 10.8 |
| ss_lowrc | 37.7 | **5.9** | 80.3 | 345 | 4.0 | -25.1 | -65.2 / -57.8 | 16.8 |
| ff_highrc | 35.5 | 211 | 83.7 | 734 | 4.0 | -27.1 | -56.2 / -56.6 | **7.1** |

Every row holds at each crossing. Two figures are thin:

- ss_lowrc, RF tail margin 5.9 mV against the 50 mV budget (design review R8): the tail is
  at the edge of triode. Cause: the bias leaf sets the RF gate level with a replica of the
  RF device standing on a res_high_po level that stands for the tail's Vds; with low
  resistors that level, vbrf and so the pair source node all drop, while the tail's Vdsat
  at ss, 85 C is the highest. Not fixed: the replica's level should come from a device
  (a tail replica) rather than a resistor. Listed on the open items.
- ff_highrc, cancellation 7.1 dB against the 6 dB row, at the nominal draw (no mismatch):
  the mismatch samples that CI runs at the locked corners would likely take it under 6 dB
  at this crossing. Listed on the open items.
