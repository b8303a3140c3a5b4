# rfcore: the drawn gate wiring tuned the gate network down

- Symptom: with the RF core drawn and extracted, the gate network's gain at 2.44 GHz fell
  from 19.6 to 15.1 dB at tt and from 18.4 to 12.7 dB at ss_cold (chain bench,
  gate_boost_db), and the conversion gain by 0.5 dB at tt and 1.1 dB at ss_cold.
- Cause: the quad's gate wiring, which spans the 48-unit array, adds about 52 fF to each
  RF gate (extracted: rfg_p 52.4 fF, rfg_n 51.4 fF) to the 0.41 pF that resonates with the
  10 nH gate inductor; the resonance moved about 6 % down, below the band.
- Fix: the gate shunt MIMs CGp and CGn from 9.45 to 7.5 um a side (about 60 fF less). A
  sweep of the gate network on the extracted core at tt (gain from the matched amplitude to
  the gates) matched the schematic's at 7.5 um: 13.46 and 13.41 dB at 2.44 and 2.48 GHz
  against 13.39 and 13.31 dB; 8.0 um gave 13.23 and 13.12 dB, 7.0 um 13.62 and 13.62 dB.
  The chain bench then read gate_boost_db 19.4 dB at tt and 19.5 dB at ss_cold, and the
  conversion gain 25.93 dB at tt and 26.99 dB at ss_cold (was 25.96 and 27.06 dB on the
  schematic core).
- Runs: `signoff sim signoff/orpwell.toml chain --corner tt,ss_cold` before and after;
  the sweep in a copy of the chain deck with signoff's start-up file and the CG size
  changed in the extracted netlist.
