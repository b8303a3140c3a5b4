# lobuf: the pairs stopped switching 1.6 dB under the nominal LO level

- Symptom: at ss_hot a 0.42 V pp LO (a side, source EMF from 50 ohm) left lo_a stuck low and
  the pairs unalternated (chain bench: "the pairs change 0 times in the window"); at ss_cold
  both pairs conducted together 97.6 % of the time and the conversion gain fell to 17.1 dB.
  At 0.6 and 0.9 V pp every corner switched (chain bench, `--at lopp=0.42,0.9`, schematic
  leaves, IF amplifier and DAC extracted).
- Cause: the stage after the first self-centred stage idles low by design (MN on the bn
  replica, MP near its threshold on bp), so x2 only rose where x1's swing overcame that
  offset. With 0.42 V pp in, x1 swung 0.72 V at ss_hot and x2 rose in short pulses that the
  inverters did not pass.
- Fix: a second self-centred stage (MN2/MP2, 8/24, AC-coupled from x1, MP2 fed back from x2
  through RF2) ahead of the idle-low stage (now MN3/MP3), so that stage sees 1.0-1.3 V pp at
  every corner and level; and the replica current doubled (RRN 80 -> 40 um, MNR 14-25 uA),
  so that each centred stage has the gain for a small LO. The buffer gained one inversion,
  which flips the IF's sign and nothing else.
- Tried: the second stage at 4/12 left ss_hot unswitched at 0.42 V pp. With RRN at 80 um
  the new chain switched down to 0.35 V pp at ss_cold but only to 0.42 V pp at ss_hot (96 %
  overlap at 0.35); at 55 um it failed at 0.3 V pp at ss_hot; at 40 um it switches at
  0.3 V pp at every corner, 3 dB under the range's low end (scratch deck of both buffers
  driving the core with the IF nodes held, signoff's start-up file).
- Figures after the change (chain bench, schematic leaves, IF amplifier and DAC extracted),
  every corner at 0.42, 0.6 and 0.9 V pp: overlap_pct 0; conversion gain 23.55-27.20 dB, within
  0.1 dB across the range at each corner; source-node peak from the LO's first edge at most
  1.705 V (ff_hot, 0.42 V pp); power 7.11 mW at tt (was 6.13), 8.57 mW at ff_hot and 0.9 V pp.
  Both buffers draw 0.27-0.79 mA with the LO stopped (was 0.11-0.35 mA; resistor-set, not a
  trip point) and 3.0-4.6 mA running.
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --at lopp=0.42,0.6,0.9 -j 2` before and after; the scratch deck above at 0.3-0.9 V pp.
- Later: drawn and extracted, the buffer switched no more at ss_hot at 0.42 V pp (design
  note: lobuf layout LO margin), and a third centred stage was added with RRN at 30 um.
