# ifamp: a pfet_01v8 mirror leaves no room for the NMOS stack at 1.4 V

- Symptom: a diode-connected pfet_01v8 at L = 1 um sits far below the supply. Single-device
  operating points (schematic, kit models, 50 uA): W=20 L=1 Vsg = 1.32 V at tt -20 C and
  1.33 V at ss -20 C; W=40 L=1 still 1.19-1.27 V; W=10 L=1 at 20 uA 1.24 V, against 0.77 V
  at L=0.15 (the kit's pfet threshold rises steeply with L). At vdd = 1.4 V the mirror's
  diode node would be at 0.07-0.2 V, below the tail + main pair + cascode that must sit
  under it (about 0.5 V), so the architecture's long-L PMOS mirror cannot be built from
  pfet_01v8.
- Cause: the pfet_01v8 threshold at long L (about 1 V), not the sizing.
- Fix: the mirror (MM1, MM2), the DAC units and reference, and the bias leaf's PMOS
  current mirrors use the kit's pfet_01v8_lvt. Diode of the mirror, lvt W=80 L=2 at 75 uA:
  0.55 V at ss, 1.4 V, -20 C and 0.78 V at tt, 1.5 V, 25 C (schematic, trim circuit
  operating point), which leaves the output cascode and the pair in saturation. The aux
  pair stays pfet_01v8 (L=0.15, Vsg about 0.7 V). This adds the lvt device to the
  architecture's device list; it needs the architecture's review.
- Run that showed it: single-device DC operating points of pfet_01v8 and pfet_01v8_lvt
  diodes at tt, ss and ff, -20, 25 and 85 C (ngspice, kit models; deck not kept).
