# Trim: IM3 against code through the test path, and with the LO running

- Run: `make trim-compare` at tt (the trim bench at tt, then `benches/trim_compare.py` with
  the LO running, 2.44 GHz, and an RF two-tone at LO + 9.5 and LO + 10.5 MHz from 100 ohm,
  test path open, trim code set by the pins, 1 us of settling and a 2 us window), then the
  same script with `RF_DBM=-40 CODES="10 15"` and `RF_DBM=-50 CODES="6 8 10 12"`. IF
  amplifier and DAC extracted, the other leaves schematic; the circuit of the bias leaf's
  follower levels, with the DAC's first half units (lvt 3.1/1).
- IM3 at if_out, dBc (out and IF tones are each tone's amplitude at if_out and at the
  core's differential IF node; IF IM3 is the core's own, at that node):

| code | test path, LO stopped | LO running, -40 dBm a tone | out tone mV | LO running, -50 dBm a tone | out tone mV | IF IM3 at -50 dBm |
|---|---|---|---|---|---|---|
| 0 | -49.46 | -16.71 | 318.5 | | | |
| 6 | -53.63 | -18.61 | 296.0 | -49.32 | 116.2 | -78.60 |
| 8 | -57.88 | -19.45 | 287.7 | -54.84 | 109.7 | -77.88 |
| 10 | **-70.69** | -20.40 | 279.0 | **-73.47** | 103.3 | -78.74 |
| 11 | -66.71 | -20.92 | 274.5 | | | |
| 12 | -58.72 | -21.49 | 270.0 | -56.61 | 97.1 | -78.08 |
| 15 | -48.34 | **-23.44** | 255.6 | | | |

- Symptom: at -40 dBm a tone the LO-running curve falls monotonically with the code and
  has its minimum at code 15, not at the test path's code 10.
- Cause: -40 dBm a tone is far above the level at which the trim is made. The core's
  conversion gain puts 125 mV a tone on the IF amplifier's input (the trim drives 35 mV)
  and 256-319 mV a tone at if_out (the trim holds 100 mV); the core itself is still
  linear there (its own IM3 -62.3 dBc at codes 10 and 15), but the IF amplifier is deep in
  compression, where the aux pair's cubic no longer cancels the main pair's (the narrow
  cancellation range of the design review's W9). A higher code only lowers the gain and so
  the output swing. At -50 dBm a tone the output is 97-116 mV a tone, the trim's level, and
  the minimum falls on code 10 with both curves within 4.3 dB of each other at every code
  run: the test path trims the amplifier for the die in operation.
- Fix: none in the test path. The chain's gain against the amplifier's linear range is the
  open gain-against-linearity item (the model's whole-chain IIP3, risk 2 of the plan).
