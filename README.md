# Orpwell

Orpwell is a 2.4 GHz receive mixer hard macro on SKY130 (sky130A) for a wearable
health-monitor SoC, on a 1.5 V core supply (1.4 to 1.6 V) over -20 to 85 C. A
switched-transconductor core, driven at its pair sources by two LO buffers, converts the RF
tone to an IF; an IF amplifier follows, whose third-order term is cancelled by an auxiliary
PMOS pair (derivative superposition) with a 4-bit trimmed tail current. The trim code is a
pin bus, set once per die at 25 C and 1.5 V. The IF amplifier's output pole (near 7.8 MHz
at tt into the specified load) sets the band at if_out, so the conversion gain, composed as
the specification defines it (the core at 40 MHz, the IF amplifier at 10 MHz), holds for an
IF near 10 MHz at if_out. The datasheet's Figure 6.2 gives it against the IF.

```
 rf_p/rf_n --L_G (bench model)--> rfg_p/rfg_n
                                     |
   lo_p --lobuf--> lo_a --C_LO--> [ rfcore: pairs A and B, PMOS loads, shunt ] --if_p/if_n--> [ ifamp ] --> if_out
   lo_n --lobuf--> lo_b --C_LO-->        ^ vcmfb           | cm     ^                          ^ auxs
                                      [ cmfb ] <-- vcmref --+  [ iftest ] <-- ift_p/ift_n   [ idac ] <-- trim[3:0]
                                                                   ^ test_en
                                  [ bias ] <-- iref (10 uA): every bias voltage of the macro
```

Leaf cells are xschem schematics (`xschem/`), netlisted into `build/netlist/`; the level
above them is hand-written SPICE (`spice/orpwell.spice`). Every leaf is drawn by a Magic
Tcl script (`layout/`) into `build/layout/`, and the sign-off simulates their extracted
netlists. Benches are plain ngspice decks (`benches/`); those that probe devices run through
`benches/deck.py`, which finds each device by its terminals in the netlist simulated. The
trim and the model bench are commands (`benches/trim.py`, `benches/model.py`). A real-number
SystemVerilog model (`model/orpwell.sv`) with its self-checking testbench serves chip-level
simulation. The measurement code (`measure/`) and the layout check (`layout/centroid.py`)
have their own tests (`tests/`); planted faults are in `tests/faults/`. The datasheet is
`doc/datasheet.rst`.

## Design

- rfcore: two nfet_01v8 pairs (60/0.3 per device, 18 um2 of gate against their flicker
  noise, about 600 uA in a pair's on phase), one tail per pair, C_LO of about 0.8 pF from
  each LO buffer to its pair's source node with a small MIM from that node to vss (the node
  takes about 0.85 of the buffer's swing), a shunt MIM at each gate so that the 10 nH gate
  inductor resonates near 2.44 GHz, PMOS loads with a 25 % share under common-mode
  feedback, and a res_high_po shunt of about 0.54 kohm a side whose midpoint is the
  common-mode sense. The shunt sets the IF node near 0.49 kohm a side and the conversion
  gain near 26 dB, so that a -40 dBm tone stays inside the IF amplifier's cancelled range.
  A 0.29 pF MIM from each IF node to vss halves the common-mode ripple at twice the LO
  frequency that the pairs' hand-over leaves there, which would otherwise cost the IF
  amplifier gain.
- lobuf: three AC-coupled self-centred stages (n gate from a resistor-fed replica, p gate
  self-biased from the stage's own output), an AC-coupled stage that idles low, then two
  inverters. The centred stages keep the duty near half from 0.42 to 0.9 V peak to peak of
  LO a side; no stage idles at a trip point, so both buffers draw 0.44-1.30 mA with the LO
  stopped over the corners. Running, their current is the charge of their own nodes, most
  of it in the inverter and driver that swing rail to rail, and at tt both draw 4.97 mA at
  0.42 V pp and 5.43 mA at 0.9 V pp (chain bench of the sign-off, extracted).
- cmfb: five-transistor error amplifier with its dominant-pole MIM (6.8 pF) on vcmfb.
- ifamp: AC-coupled NMOS main pair (150 uA tail) with NMOS cascodes and an lvt PMOS mirror;
  an auxiliary PMOS pair at low overdrive, drains crossed onto the cascode sources, whose
  tail is the current DAC.
- idac: 30 half-unit lvt PMOS sources (2, 4, 8, 16), each two W=8.6 L=1 in series, in a
  4 x 8 array inside a ring of dummy units, every bit's centroid on the array's centre; a
  series switch and an inverter per bit.
- iftest: per side an 8 kohm res_high_po from the test pin and an lvt PMOS switch
  (200/0.35, its well on the IF node) onto the core's IF node, closed by test_en; open, it
  adds about 230-270 fF to each IF node (the switch's gate-to-well capacitance, extracted
  cell with the test pins at vss; iftest's own configuration).
- bias: every level from the 10 uA iref, through mirrors that keep their current with
  0.15 V across them at 1.4 V; replicas for the RF gate bias and the IF amplifier's levels,
  whose tail and drain levels come from source followers that track the devices' overdrive
  rather than from resistor drops.

The design notes (`doc/notes/`) keep each design failure met on the way, with its cause and
fix; the review table (`doc/design_review.rst`) keeps the plan's faults and the changes made
to the plan while building.

## Pins

| pin | what it is |
|---|---|
| rfg_p, rfg_n | RF inputs at the pair gates; the series gate inductors (L_G up to 10 nH) stand outside the macro, each gate has its shunt MIM inside |
| lo_p, lo_n | LO, 2.44 GHz differential, 0.42 to 0.9 V peak to peak a side (0.6 nominal) from 50 ohm; AC-coupled inside |
| if_out | IF amplifier output, single-ended, for 2 pF in parallel with 10 kohm returned to the next stage's common mode (0.75 V) |
| iref | bias current, 10 uA into the pin |
| trim0 .. trim3 | trim code, static CMOS levels (trim0 the least significant bit); code 0 turns the auxiliary pair off |
| ift_p, ift_n | IF test inputs for production trim: a differential two-tone about 0.75 V from 50 ohm a side, through 8 kohm a side onto the core's IF nodes; tied to vss in operation |
| test_en | closes the IF test path when high (static CMOS level); low in operation |
| vdd, vss | 1.5 V supply (1.4 to 1.6 V) and ground |

## Production trim

The trim runs once per die at 25 C and 1.5 V, through the die's own test pins: iref on,
LO stopped, RF pins terminated through DC blocks, test_en high; for each code 0 to 15 the
two tones (9.5 and 10.5 MHz, differential into ift_p/ift_n from 50 ohm a side about 0.75 V)
are scaled so that each reads 100 mV peak at if_out, and IM3 is recorded once the IF
amplifier's input coupling has settled; the lowest-IM3 code is kept and
test_en goes low. The trim bench (`benches/trim.py`) runs exactly this on the whole macro at
every corner and mismatch seed, then holds the kept code at the corner's supply and
temperature. It also prints the test path's own IM3 at the core's IF nodes (project row
path_im3, at most -66 dBc) and the IF common mode in test mode.

## Model

`model/orpwell.sv` is a real-number SystemVerilog model of the macro for chip-level
simulation: mixing by sign(LO), the core's gain and IF pole, the test path, the IF
amplifier's polynomial a1 x + a3 x^3 of the trim code, the output pole that the IF load makes
with the amplifier's output resistance, and the supply transfer. It reads its tables at run
time (`+tables=FILE`); the model bench (`benches/model.py`) makes them at each corner from
block runs of the transistors, runs the model in Icarus (the tester's trim search, the
composed gain at every code, a whole-chain two-tone) and compares its conversion gain with
the transistors' (the specification's model agreement row). `make model-tb` runs the
model's self-checking testbench. The datasheet's section on the model gives what it leaves
out.

## Layout

Every leaf is drawn by a Magic Tcl script that places the kit's devices and draws its own
wires (`make layout`). The matched groups (the RF quad, the core's tails, loads and CMFB
shares; the CMFB input pair and load; the bias leaf's mirrors; the IF amplifier's main pair,
aux pair and PMOS mirror; the DAC's four bits) are common-centroid between dummies;
`make centroid` reads the GDS with KLayout's module and holds each group's centroids within
10 nm. Each leaf has a configuration of its own (`signoff/LEAF.toml`) that checks DRC
(KLayout and Magic) and LVS (netgen), extracts it and judges one row of the leaf alone at
three corners. `make extracted` runs Magic's extraction of each leaf and merges its alike
fingers into one instance each (`layout/merge_fingers.py`), the netlist that every
configuration simulates: the same circuit in half the CPU time (design note: extraction
with fingers merged). `make pngs` draws the pictures below.

![RF core layout](doc/layout_rfcore.png)
![LO buffer layout](doc/layout_lobuf.png)
![IF amplifier layout](doc/layout_ifamp.png)
![DAC layout](doc/layout_idac.png)
![Bias layout](doc/layout_bias.png)
![CMFB layout](doc/layout_cmfb.png)
![IF test path layout](doc/layout_iftest.png)

## Results

<!-- results: generated by doc/results_table.py -->
From the sign-off runs of 2026-12-24; worst value over each row's corners.

The whole macro (`signoff run signoff/orpwell.toml`), every corner, LO level and mismatch sample that each row names, every leaf simulated from its extracted layout (Magic, capacitance, alike fingers merged).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain at typical, on transistors, composed | at least 20 | 25.936 | dB | tt | 25.936 | 25.936 | met |
| conversion gain at every corner, on transistors, composed | at least 18 | 23.805 | dB | ff_hot | 23.805 | 27.157 | met |
| IF amplifier IM3 after trim, at the trim condition (25 C, 1.5 V), extracted | at most -50 | -75.46 | dBc | ff_cold | -80.51 | -75.46 | met |
| IF amplifier IM3 after trim, at the trim condition, each mismatch seed at each process corner | at most -50 | -68.27 | dBc | ff_cold sample 5 | -80.99 | -68.27 | met |
| IF amplifier IM3 with the trim code held at the corner's supply and temperature, extracted | at most -44 | -51.77 | dBc | ss_hot | -80.51 | -51.77 | met |
| IF amplifier IM3 with the trim code held, each mismatch seed at each corner | at most -44 | -50.52 | dBc | ss_hot sample 9 | -80.99 | -50.52 | met |
| code-0 IM3 minus trimmed IM3 at the trim condition, extracted | at least 6 | 25.76 | dB | ff_cold | 25.76 | 31.08 | met |
| code-0 IM3 minus trimmed IM3 at the trim condition, each mismatch seed at each process corner | at least 6 | 18.71 | dB | ff_cold sample 4 | 18.71 | 31.24 | met |
| VDD to IF output, worst from 100 kHz to 10 MHz and over both frozen LO phases; an .ac estimate | at most -20 | -24.047 | dB | ff_hot | -25.935 | -24.047 | met |
| supply power with the LO running, on transistors | at most 10 | 9.211 | mW | tt | 9.211 | 9.211 | met |
| magnitude of the model's conversion gain minus the transistors' at the same corner | at most 1 | 0.028 | dB | ff_cold | 0.013 | 0.028 | met |
| phase margin of the core's common-mode feedback loop, LO frozen in each phase, worst phase | at least 60 | 68.881 | deg | ss_cold | 68.881 | 77.777 | met |
| from a 1 us supply ramp with every node at 0 V: time until the IF common mode and the IF output are within 10 mV of their final values | at most 10 | 5.6963 | us | ss_cold | 3.4002 | 5.6963 | met |
| DSB noise figure, an estimate from .noise with the LO frozen in each phase | at most 8 | 14.681 | dB | tt | 14.681 | 14.681 | missed (stretch) |
| whole-chain IIP3 after trim on the model, referred to 100 ohm | at least -12 | -17.56 | dBm | ff_cold | -17.56 | -16.84 | missed (stretch) |
| IM3 of the IF test path alone at the core's IF nodes, worst over the trim sweep and the held run | at most -66 | -84.18 | dBc | ss_cold | -104.34 | -84.18 | met |
| IM3 of the IF test path alone, each mismatch seed at each corner (the trim bench's own runs) | at most -66 | -82.3 | dBc | ss_cold sample 7 | -105.33 | -82.3 | met |
| -3 dB frequency of the core's differential IF node, IF amplifier connected, LO frozen in each phase, worst phase | at least 80 | 262.39 | MHz | ss_hot | 262.39 | 403.22 | met |
| share of 25-75 ns in which both RF pairs conduct (each above 10 % of the mean on-pair current), LO running | at most 5 | 0 | % | tt | 0 | 0 | met |
| highest pair-source voltage (the RF tail's Vds) from the LO's first edge | at most 1.8 | 1.5518 | V | ff_hot | 1.3442 | 1.5518 | met |
| share of 25-75 ns in which both RF pairs conduct, at the ends of the LO range (0.42 and 0.9 V pp a side) | at most 5 | 0 | % | tt lopp=0.42 | 0 | 0 | met |
| highest pair-source voltage from the LO's first edge, at the ends of the LO range | at most 1.8 | 1.5508 | V | ff_hot lopp=0.42 | 1.3447 | 1.5508 | met |
| conversion gain, composed, at the ends of the LO range | at least 18 | 23.808 | dB | ff_hot lopp=0.42 | 23.808 | 27.183 | met |
| supply power with the LO running, at the ends of the LO range (0.42 and 0.9 V pp a side) | at most 10 | 9.5458 | mW | tt lopp=0.9 | 8.847 | 9.5458 | met |
| composed conversion gain minus a direct whole-chain run (RF at 2.45 GHz, LO running, if_out at 10 MHz) | at least -0.5, at most 0.5 | -0.279 | dB | ss_hot | -0.279 | 0.03 | met |

The RF core alone (`signoff run signoff/rfcore.toml`): DRC and LVS clean, extracted, its CMFB and bias from the drawn leaves; with its two planted faults.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF core gain at 40 MHz, LO frozen in phase A, gates to IF nodes, 0.3 pF a side, the cell alone | at least 4.76 | 5.3215 | dB | ff_hot | 5.3215 | 9.0812 | met |

One LO buffer alone (`signoff run signoff/lobuf.toml`): DRC and LVS clean, extracted, driving a pair source through C_LO at the lowest LO level.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pair source-node swing through C_LO (0.8 pF) at 0.42 V pp of LO a side from 50 ohm, 25-75 ns, the cell alone | at least 0.926 | 0.96817 | V | ss_cold | 0.96817 | 1.3115 | met |

The CMFB amplifier alone (`signoff run signoff/cmfb.toml`): DRC and LVS clean, extracted, with a model of the IF common-mode node.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the common-mode loop, the cell alone with two CMFB load shares and a model of the IF common-mode node | at least 60 | 67.797 | deg | ss_cold | 67.797 | 78.134 | met |

The bias leaf alone (`signoff run signoff/bias.toml`): DRC and LVS clean, extracted, from a 10 uA iref.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF tail current that vbtail sets in a nfet_01v8 30/0.5 copy of the tail, drain at 0.35 V, from a 10 uA iref, the bias leaf alone | at least 305, at most 325 | 308.95 | uA | ff_cold | 308.95 | 316.58 | met |

The IF test path alone (`signoff run signoff/iftest.toml`): DRC and LVS clean, extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test switch on-resistance, test_en high, IF node at 0.9 V through 0.54 kohm, test pin at 0.75 V, worse side, the cell alone | at most 1 | 0.079911 | kohm | ss_cold | 0.052372 | 0.079911 | met |

The IF amplifier alone (`signoff run signoff/ifamp.toml`): DRC and LVS clean, extracted, biased by the drawn bias leaf from a 10 uA iref.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF amplifier gain at 10 MHz into 2 pF \|\| 10 kohm, from 0.54 kohm a side, trim code 0, the cell alone | at least 9.2 | 9.9882 | dB | ss_hot | 9.9882 | 12.456 | met |

The DAC alone (`signoff run signoff/idac.toml`): DRC and LVS clean, extracted, its reference from the drawn bias leaf; with its planted layout fault.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest differential nonlinearity over the 16 codes, end-point LSB, output at vdd - 0.2 V, bias leaf from a 10 uA iref; 30 mismatch seeds at tt | at most 0.5 | 0.19114 | LSB | tt sample 16 | 0.023637 | 0.19114 | met |

<!-- end of results -->

Open items (rows not met yet, parts not built yet, thin margins) are listed in
`signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (read
`signoff help`). CI runs `signoff run` whole on each configuration in `signoff/`:
`orpwell.toml` (the specification's rows and the project's own, over the specification's
corners and mismatch samples, with the planted circuit faults), and one configuration for
each leaf, `rfcore.toml`, `lobuf.toml`, `cmfb.toml`, `bias.toml`, `iftest.toml`,
`ifamp.toml` and `idac.toml` (each drawn cell's DRC, LVS, extraction and one row of its own
at three corners; the RF core's and the DAC's with their planted layout faults). Each run's last line is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints.

Also needed: xschem, ngspice (45), Magic, netgen, KLayout, Icarus Verilog (13), GNU make,
Python 3 with numpy, pytest and klayout (matplotlib for the datasheet's curves), and the
sky130A kit under `$PDK_ROOT`.

## Commands

The main job, the whole macro at the typical corner with its results table:

    make chain

The tests (netlists, layouts, the project's own tests, the model's testbench, the centroid
check, then every sign-off configuration):

    make test

Outside CI: `make schematic` (the whole macro's benches on the schematic at every corner,
for the datasheet's comparison of schematic and extracted figures), `make datasheet` (the
datasheet's tables and curves from the last sign-off runs), `make trim-compare` (IM3 against code through the test path with the LO
stopped, beside the LO running with an RF two-tone, at tt, about 50 minutes on 4 cores) and
the crossings of the specification's ranges (design note: corner crossings).
