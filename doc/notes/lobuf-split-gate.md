# lobuf: a trip-point first inverter left the pairs unswitched at ss_cold and drew class-A current at ff

- Symptom: at ss_cold the LO buffer output (lo_a) swung only 0.49-0.78 V and the pair source
  node 0.27-0.52 V, so both pairs conducted together for 36 % of the time (overlap_pct
  36.2); the core was modulated, not switched, and still converted (36.7 dB). With the LO
  stopped the two lobufs drew 0.63 mA at tt and 4.08 mA at ff_hot, more than with the LO
  running (3.52 mA). Chain bench, schematic, before the change.
- Cause: both inverters sat at their trip point. At L = 0.15 um, Vtn + |Vtp| at ss_cold is
  about 0.75 + 0.90 V (100 nA x W/L criterion, DC sweep), above the 1.4 V supply, so the
  first inverter idled in weak inversion with a gain below 1 at 2.44 GHz. At ff_hot the
  same trip point carries about 1 mA per inverter, and the driver, DC-coupled at the first
  inverter's output, carries as much: a trip-point current grows with
  (vdd - Vtn - |Vtp|) squared, over 150x from ss_cold to ff_hot.
- Fix: four stages, none idling at a trip point.
  - First stage: both gates AC-coupled to the LO. MN1's gate sits on a replica (a
    res_high_po into a diode, 5.5 uA/um at tt), so the idle current is set by a resistor,
    28-86 uA over the corners. MP1's gate is self-biased from x1 through 5.5 kohm, so MP1
    carries MN1's current and the stage stays centred on its own output at every corner.
  - Second stage: both gates AC-coupled to x1. MN2 on the same replica, MP2 on a second
    replica near its threshold (0.3 uA/um), so with the LO stopped x2 idles low (0.06-0.52
    V) and the third stage and the driver idle at their rails.
  - Third stage 8/20 and driver 16/64, plain inverters.
  - In the core, C_LO is 0.8 pF with a 0.06 pF shunt at each source node (the source-node
    note below).
- Figures after the change (chain bench, schematic, nominal; psrr bench for psrr):

  | corner | lo_a (V) | source node (V) | overlap_pct | lobufs, LO stopped (mA) | lobufs, LO running (mA) | power (mW) | conv_gain (dB) | psrr (dB) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 0.00-1.56 | 0.26-1.60 | 0.00 | 0.17 | 2.97 | 5.78 | 37.3 | -27.1 |
  | ss_cold | 0.06-1.41 | 0.23-1.42 | 0.00 | 0.11 | 2.47 | 4.80 | 39.5 | -25.8 |
  | ss_hot | 0.03-1.42 | 0.31-1.53 | 0.00 | 0.12 | 2.57 | 4.94 | 38.4 | -25.9 |
  | ff_cold | -0.02-1.67 | 0.26-1.70 | 0.00 | 0.30 | 3.26 | 6.51 | 35.4 | -26.1 |
  | ff_hot | -0.01-1.66 | 0.29-1.73 | 0.00 | 0.35 | 3.36 | 6.64 | 32.9 | -25.1 |

  Over six mismatch samples each at tt, ss_cold, ss_hot and ff_hot, overlap_pct stayed at
  or below 1.7 % (ss_hot; 0.08 % at ss_cold, 0 at tt and ff_hot), the source-node peak at or
  below 1.75 V, and tail_margin_mv at or above 31 mV (ss_cold).
- Cost: the running current rose from 2.50 to 2.97 mA at tt (power 5.07 to 5.78 mW); the
  first stage's idle current still doubles from tt to ff_hot, since the replica current is
  (vdd - Vgs)/R; at ff_hot x2 idles at 0.52 V and the third stage leaks about 10 uA. The
  tail margin at ss_cold fell from 123 to 76 mV (31 mV at the worst mismatch sample): the
  source node now swings fully there, and each falling edge takes it briefly below its
  on-phase level before the pair restores it; a larger C_LO (1.15 pF with a 0.09 pF shunt)
  did not raise it (70 mV) and cost 0.22 mW.
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
  before and after; `signoff sim signoff/orpwell.toml chain --corner C --samples 6 -j 2` at
  tt, ss_cold, ss_hot, ff_hot; psrr, cmfb and startup benches at the five corners; sizing in
  a scratch deck of one lobuf driving C_LO into a pair with a mirrored tail (schematic).
