# Corner crossings: supply and passives against transistors

The specification asks each block's shortest bench to be run, outside CI, where its ranges
cross (slow and cold; fast and hot at low supply; passives against transistors). Runs, all
on the schematic netlists, trim without mismatch samples:

- `signoff sim signoff/orpwell.toml BENCH --corner ff_hot --at vdd=1.4 --samples 0` and
  `--corner ss_cold --at vdd=1.6`, for chain, cmfb, startup, psrr and trim;
- `signoff sim benches/crossings.toml BENCH --corner ss_lowrc,ff_highrc --samples 0`:
  ss transistors at 1.4 V, 85 C with low resistors and capacitors, and ff at 1.6 V, -20 C
  with high ones (corners the locked file does not hold).

Rerun with the drawn IF amplifier and DAC (extracted; the other leaves schematic), the
redesigned LO buffers, the 50 um test switch and the bias leaf's follower levels:

| crossing | conv gain dB | tail margin mV | tail Vds V | overlap % | PM deg | IF pole MHz | settle us | psrr dB | IM3 trim / held dBc | cancel dB | path IM3 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot, 1.4 V | 32.1 | 80 | 1.53 | 0 | 84.4 | 486 | 3.1 | -25.4 | -71.6 / -50.6 | 21.8 | -86.1 |
| ss_cold, 1.6 V | 40.2 | 99 | 1.68 | 0 | 76.1 | 303 | 4.2 | -27.4 | -71.5 / -54.9 | 22.5 | -76.2 |
| ss_lowrc | 37.9 | 104 | 1.52 | 0 | 77.2 | 284 | 3.7 | -26.0 | -75.1 / -50.6 | 26.3 | -73.2 |
| ff_highrc | 35.3 | 110 | 1.72 | 0 | 83.7 | 498 | 3.8 | -26.3 | -71.1 / -56.4 | 21.2 | -85.7 |

The first table, before this rerun (schematic, first LO buffer, resistor-level bias):

| crossing | conv gain dB | tail margin mV | PM deg | IF pole MHz | settle us | psrr dB | IM3 trim / held dBc | cancel dB |
|---|---|---|---|---|---|---|---|---|
| ff_hot, 1.4 V | 32.1 | 87 | 84.9 | 648 | 3.1 | -22.8 | -66.8 / -51.5 | 17.0 |
| ss_cold, 1.6 V | 41.0 | 111 | 77.7 | 403 | 4.2 | -27.7 | -59.3 / -55.2 | 10.8 |
| ss_lowrc | 37.4 | 85 | 79.2 | 375 | 3.6 | -25.0 | -65.2 / -57.8 | 16.8 |
| ff_highrc | 36.3 | 126 | 84.0 | 662 | 3.8 | -27.1 | -56.2 / -56.6 | **7.1** |

Every row holds at each crossing. History and what is thin:

- First run (before the bias leaf's RF replica changed): ss_lowrc gave an RF tail margin of
  5.9 mV against the 50 mV budget (design review R8), the tail at the edge of triode. Cause:
  the replica of the RF device that sets vbrf stood on a res_high_po level standing for the
  tail's Vds; with low resistors that level, vbrf and the pair source node all dropped,
  while the tail's Vdsat at ss, 85 C is the highest. Fix: the level now comes from a tail
  replica and a follower (bias vbrf tail level); the table above is the rerun after it.
- ff_highrc, cancellation 7.1 dB against the 6 dB row in the first table: the bias leaf's
  resistor levels moved the IF amplifier's tail and drain levels with the resistor corner
  (design note: held IM3 at ss_hot). With follower levels the rerun gives 21.2 dB there.
- Rerun commands: the same, with `--out build/signoff/x.*` (the held IM3 at the lower
  crossings, -50.6 dBc, is the thinnest figure, 6.6 dB inside its -44 dBc row).
