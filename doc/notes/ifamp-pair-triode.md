# ifamp: main pair at the edge of triode (first transistor run)

- Symptom: first run of the trim bench at tt (schematic): code-0 IM3 -42.0 dBc and IF gain
  6.5 dB at 10 MHz, against -49.6 dBc and about 9 dB expected from the pair's DC sweep; the
  aux pair then needed more than the DAC's full scale to cancel.
- Cause: the operating point put the main pair at Vds 0.169 V with Vdsat 0.166 V (tail
  drain level 0.21 V, cascode source 0.38 V), so its gm was low and its distortion high.
- Fix: the bias leaf's replica levels moved (tail drain about 0.19 V, the cascode replica's
  resistor level about 0.44 V) and the cascodes widened (W=30 L=0.3, Vdsat 0.07-0.08 V), so
  the pair keeps Vds - Vdsat >= 39 mV at ss, 1.4 V, -20 C and 67 mV at tt, while the output
  cascode keeps about 35 mV at the output's lowest swing (0.55 V).
- Run that showed it: `python3 benches/trim.py` with a typical-corner header (ngspice,
  schematic), then the trim circuit's operating point with device Vds and Vdsat printed.
