# Margins after extraction: what drawing the five leaves moved

- Runs: `make schematic` (every bench of the whole macro at the five corners, every leaf's
  schematic) against `signoff run signoff/orpwell.toml` (every leaf extracted, alike
  fingers merged), the same circuit in both: the LO buffers with three centred stages and
  the gate MIM at 7.5 um. Worst value over each row's corners, settings and seeds.

  | row | schematic | extracted | target after extraction |
  |---|---|---|---|
  | conv_gain (dB) | 22.67 | 23.82 | at least 21 |
  | im3_trim_mismatch (dBc) | -65.36 | -68.27 | at most -60 |
  | im3_held_mismatch (dBc) | -49.38 | -50.52 | at most -46 |
  | cancel_mismatch (dB) | 14.62 | 18.71 | at least 12 |
  | psrr (dB) | -25.07 | -24.05 | at most -23 |
  | power at tt (mW) | 8.10 | 9.76 | (limit 10) |
  | cmfb_pm (deg) | 71.3 | 68.9 | (limit 60) |
  | if_pole (MHz) | 349 | 262 | (limit 80) |
  | tail_vds over the LO range (V) | 1.725 | 1.566 | at most 1.8 |
  | lo_switching over the LO range (%) | 0 | 0 | at most 5 |
  | composed less direct gain (dB) | -0.004 | -0.338 | within 0.5 |

- Every target is met. What moved, and why:
  - LO margin: drawn, the buffers lost about 3 dB of LO level at ss_hot (design note: lobuf
    layout LO margin); fixed by the third centred stage before this run. The drawn devices
    are simulated finger by finger, and the kit bins each instance by its own width, so the
    narrow fingers' bins replace the schematic's wide-device bins; the inner nodes also
    carry wiring and MIM plate capacitance (x1 to x3 about 55 fF each).
  - Power: the LO buffers draw 5.6 mA running at tt against 4.5 mA on the schematic (the
    same two causes, and 47 fF of C_LO bottom plate and wiring on each lo_a), so the macro
    draws 9.76 mW against its 10 mW limit. This is the thinnest margin of the macro.
  - Gain: the quad's gate wiring (about 52 fF a gate) detuned the gate network, which the
    7.5 um gate MIM retunes (design note: rfcore gate tuning extracted); on the schematic,
    without that wiring, the network now resonates above the band, so the schematic reads
    1.1 dB less conversion gain at ff_hot than the drawn macro.
  - IF node: the quad's drain wiring adds about 125 fF to each IF node; the IF pole falls
    from 349 to 262 MHz, the CMFB margin by 2.5 deg, and the composed gain (read at 40 MHz)
    falls 0.3 dB below the direct run (read at 10 MHz).
  - Source nodes: about 110 fF of wiring on sa and sb (matched within 0.01 %) lowers the
    share of the buffer's swing that reaches them, so the tail's peak falls by 0.16 V.
  - IM3: the trimmed and held IM3 and the cancellation improved by 1-4 dB at the worst
    seed. The IF amplifier and the DAC were already drawn; the other leaves' bias levels
    moved slightly (the extracted tail current reads 0.7-0.9 % low, design note: bias layout
    diffusion squares). These rows are judged at the worst of ten seeds, and moves of this
    size lie within their seed-to-seed spread (1-2 dB sigma).
- Later: at 0.9 V pp of LO the same drawing drew 10.10 mW at tt. The LO buffers' inverter
  and driver were made smaller, and power is now 9.55 mW there (design note: lobuf driver
  power).
