# lobuf: supply power over 10 mW at typical with a 0.9 V pp LO

- Symptom: at tt the macro drew 9.40 mW with the LO at 0.42 V pp a side and 10.10 mW at
  0.9 V pp (chain bench, every leaf extracted, code 15), against 10 mW. The power row was
  judged at 0.6 V pp only (9.76 mW); the new project row power_range runs it at both ends
  of the LO range.
- Cause: the buffers' current is almost all the charge of their own nodes, C dV f. In a
  copy of the chain run at tt with signoff's start-up file, each buffer drew 2.92 mA at
  0.9 V pp. Per LO cycle, the charge from vdd was 136, 147 and 162 fC into x1, x2 and x3
  (about 100-110 fF each), 108 fC into x4, 185 fC into x5 (the driver's 80 um of gate) and
  447 fC into out (C_LO in series with the pair source, the driver's own drains, C_LO's
  bottom plate). Crossover current was 1-19 uA a stage. From 0.42 to 0.9 V pp, x1's swing
  grew from 0.88 to 1.31 V and x2's and x3's a little, which added 0.23 mA a buffer. Once
  x4 toggles, the later stages swing rail to rail, so their charge is the same at every
  LO level.
- Fix: the inverter and driver, which move 53 % of the charge and swing fully at every
  level, are smaller. MP6 went from 64/0.15 to 48/0.15 (8 fingers to 6), MP5 from
  20/0.15 to 15/0.15 (4 fingers to 3) and MN5 from 8/0.15 to 6/0.15 (3 um fingers). MN6
  stays at 16/0.15, since it pulls out down against the conducting pair and sets the
  source node's low level. The small-signal stages are unchanged, so the LO margin is as
  before.
- Tried: the same with MN6 at 12/0.15 drew 9.37 mW at 0.9 V pp, but at ss_cold out
  reached only 0.24 V at its low (the pair's current into the source node held it up).
  The cell's source-node swing fell to 0.899 V against the lobuf_swing row's 0.926 V
  (`signoff run signoff/lobuf.toml`). MN6 at 20/0.15 read 0.989 V and drew 0.12 mW more
  (scratch copies of the cell bench and chain runs, devices resized in the extraction).
- Figures after the change, chain bench, every leaf extracted, at 0.42, 0.6 and 0.9 V pp:

  | corner | power (mW) | both buffers running (mA) | conversion gain (dB) | overlap (%) | source-node peak (V) |
  |---|---|---|---|---|---|
  | tt | 8.85 / 9.21 / 9.55 | 4.97 / 5.21 / 5.43 | 25.94 / 25.94 / 25.94 | 0 | 1.473 |
  | ss_cold | 6.51 / 6.77 / 7.09 | 3.72 / 3.91 / 4.15 | 27.18 / 27.16 / 27.13 | 0 | 1.348 |
  | ss_hot | 7.06 / 7.46 / 7.79 | 4.09 / 4.38 / 4.61 | 25.13 / 25.15 / 25.15 | 0 | 1.421 |
  | ff_cold | 10.53 / 10.89 / 11.21 | 5.70 / 5.92 / 6.12 | 26.18 / 26.19 / 26.19 | 0 | 1.484 |
  | ff_hot | 10.66 / 11.06 / 11.37 | 5.78 / 6.03 / 6.23 | 23.81 / 23.81 / 23.81 | 0 | 1.552 |

  Before, tt read 9.40 / 9.76 / 10.10 mW and 25.91-25.92 dB. The gain rose by at most
  0.24 dB (ss_hot) and fell by at most 0.01 dB (ff_hot), and the composed less direct gain reads -0.28 to +0.03 dB. The tail's
  lowest margin over Vdsat (tail_margin_mv) rose, from 52.7 to 63.2 mV at tt and 0.9 V pp
  and from 43.2 to 52.7 mV at ff_cold. In the cell bench the source node swings 0.968 V
  at ss_cold (was 1.039 V; the schematic reads 0.986 V), 1.198 V at tt and 1.312 V at
  ff_hot. psrr (-24.05 dB worst), start-up (5.70 us), the noise estimate (14.68 dB) and
  the model's IIP3 (-17.12 dBm) are unchanged at the digits printed.
- LO margin: at ss_hot the pairs still switch at 0.30 V pp (overlap 2.2 %, against 6.4 % with the
  previous sizes in a scratch copy) and stop at 0.27 V pp (48 %). At ss_cold they
  switch down to 0.24 V pp.
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --at lopp=0.42,0.6,0.9` before and after; `--corner ss_cold,ss_hot --at
  lopp=0.24,0.27,0.3,0.33` after; `signoff run signoff/lobuf.toml`; `signoff sim
  signoff/lobuf.toml lobuf_cell --schematic`; psrr and startup at the five corners, noise
  and model at tt.
