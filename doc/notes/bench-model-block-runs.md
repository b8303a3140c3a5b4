# model bench: four faults of its first runs, and a planted fault too weak to be caught

- Printed lines cut by notes. At ss_hot the bench stopped on a missing `v(xm.cm)`: ngspice's
  gmin-stepping notes on stderr landed inside a printed line, because both streams went to
  one log. Fix: standard error to a file of its own (measure.ngspice, used by the trim bench
  too); the parsers read standard output alone.
- DC sweep of the whole macro. At ss_hot and ss_cold every point of the IF amplifier's DC
  sweep needed gmin stepping (25 s a code, 7 min a condition; none at tt), with the 1 ohm
  hold or without it. Fix: the sweep runs on the IF amplifier, its DAC and the bias leaf
  alone (4.8 s for two codes at ss_hot, the same gm1 to nine digits), and the bench checks
  that if_out's operating point repeats the whole macro's within 1 mV.
- Output pole fitted over too wide a band. A one-pole fit of the .ac from 1 to 40 MHz left
  0.2 dB rms and read 0.35 dB low at 10 MHz: the input coupling's high-pass sits near
  0.9 MHz and a second pole lies above 15 MHz. With a1 from the DC fit, the pole implied by
  each .ac point was flat at 7.88 MHz from 1 to 8 MHz. Fix: the gate share's high-pass is
  divided out and the pole fitted from 1 to 12 MHz; a1 over the fit's low-band gain is
  0.999 at tt.
- Swapped sign in the core's DC transfer. The first run took the on pair's current as
  i(vhp) - i(vhn), which falls as the gate rises; the fit refused it (a1 negative). Fix:
  i(vhn) - i(vhp).
- Planted fault too weak. The first second circuit fault left the gate shunt MIMs at
  12.5 x 12.5 um after the pairs were widened (to 90/0.3 then): chain at tt read 21.4 dB
  against 25.9, which
  passes both gain rows, so it would not have been caught. The kept fault is the shunt
  drawn at a tenth of its length (11.1-15.0 dB at the five corners, whole sign-off).
- Runs: the model bench at tt, ss_hot and ff_cold (`signoff sim ... model`), the DC decks
  at ss_hot run alone, the chain bench at tt on a patched copy of the tree; decks not kept.
