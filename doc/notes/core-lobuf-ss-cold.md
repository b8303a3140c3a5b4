# lobuf: at ss_cold the self-biased inverter sits in weak inversion and the driver stops

- Symptom: at ss_cold (1.4 V, -20 C) the LO buffer output swung 0.52-0.67 V (first cut: first
  inverter 8/24, driver 16/48) or 0.70-0.76 V, so the pair source node barely moved; core gain
  16.7 dB against 28.8 dB at tt (chain deck, development stand-ins for bias and IF amplifier).
- Cause: at ss_cold Vtn + |Vtp| of the L=0.15 devices is about the 1.4 V supply, so a
  self-biased inverter at its trip point carries about 1.6 uA (6/24 inverter, DC sweep) and
  the 0.6 V peak to peak LO only swings it +-0.3 V about that point. Each stage then gains
  less than 1 at 2.44 GHz into a fanout of 2. Two tries that added DC-coupled inverters after
  the self-biased one (3 and 4 stages) were worse: with a large signal the average output of
  a weak stage moves off the next stage's trip point, and the driver stuck at a rail (core
  gain 6 dB and -9 dB at ss_cold).
- Fix: two stages, as the architecture draws them, with the first inverter as large as the
  driver (fanout 1: n 24/0.15, p 96/0.15, same fingers so that both trip points agree at every
  corner) and a 1.2 pF input MIM so the gate keeps most of the LO swing. At ss_cold the first
  inverter now swings 0.32-0.96 V, the driver 0.44-0.83 V, and the pair source 0.24-0.62 V
  (about 0.2 V below the off pair's threshold, with body effect); core gain 30.5 dB at ss_cold
  (chain bench, schematic). The price is power: 4.99 mW for the macro at tt (chain bench).
- Still open: the buffer does not swing rail to rail at ss_cold; the core switches but with
  little margin. A larger LO at the pins, or buffer devices with a lower threshold, would give
  margin; neither is in the plan.
- Runs: `signoff sim signoff/orpwell.toml chain --corner ss_cold` and a copy of the chain deck
  that also records the buffer's internal nodes (schematic).
- Later: superseded. The two trip-point inverters are replaced by an AC-coupled first stage
  whose current a replica sets, an AC-coupled second stage that idles low, and two
  inverters (note: a trip-point first inverter left the pairs unswitched at ss_cold). At
  ss_cold lo_a now swings 0.06-1.41 V and the source node 0.23-1.42 V; the pairs never
  conduct together (overlap_pct 0, chain bench, schematic).
