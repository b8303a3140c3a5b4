=========================================
Orpwell 2.4 GHz receive mixer, datasheet
=========================================

.. sectnum::

.. contents::
   :local:
   :depth: 1

Description
===========

Orpwell is a receive mixer hard macro on SKY130 (sky130A) for a wearable SoC. It converts
a 2.4 GHz RF input to an IF and drives a single-ended IF output. The core is a switched
transconductor: two cross-connected nfet_01v8 pairs whose sources the LO buffers switch
through MIM coupling capacitors. An IF amplifier follows, whose third-order term is
cancelled by an auxiliary PMOS pair (derivative superposition). The auxiliary pair's tail
is a 4-bit current DAC, and its code is trimmed once per die at 25 C and 1.5 V through the
macro's own IF test path. The macro runs from one 1.5 V supply (1.4 to 1.6 V)
over -20 to 85 C and takes a 10 uA bias current.

The IF amplifier's output pole (near 7.8 MHz at tt into the specified load) sets the band
at if_out. The conversion gain of Section 5, composed as the specification defines it,
therefore holds for an IF near 10 MHz at if_out. Figure 6.2 gives it against the IF.

Every block is drawn and extracted, and every figure below comes from the extracted
layouts. A real-number SystemVerilog model (model/orpwell.sv) serves chip-level simulation; its
parameters come from block runs of the transistors at each corner.

The main figures are listed below, from the whole sign-off run of Section 5 (every leaf
extracted); Section 5 gives every row at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical (tt)
     - Worst corner or seed
     - Limit
   * - Conversion gain, -40 dBm, composed: core at 40 MHz, IF amplifier at 10 MHz
     - 25.9 dB
     - 23.8 dB (ff_hot)
     - at least 20 dB at tt, 18 dB at every corner
   * - IF amplifier IM3 after trim, 100 mV a tone
     - -80.5 dBc
     - -68.3 dBc (ff_cold, seed 5)
     - at most -50 dBc
   * - IM3 with the code held at the corner
     - -80.5 dBc
     - -50.5 dBc (ss_hot, seed 9)
     - at most -44 dBc
   * - Supply rejection, 100 kHz to 10 MHz
     - -25.9 dB
     - -24.0 dB (ff_hot)
     - at most -20 dB
   * - Supply power, LO running
     - 9.21 mW
     - 9.55 mW (tt, LO at 0.9 V pp)
     - at most 10 mW at tt
   * - DSB noise figure, estimate
     - 14.7 dB
     - --
     - 8 dB (stretch, not met)
   * - Whole-chain IIP3 on the model
     - -17.1 dBm
     - -17.6 dBm (ff_cold)
     - -12 dBm (stretch, not met)
   * - Model's conversion gain against the transistors
     - 0.017 dB
     - 0.028 dB (ff_cold)
     - at most 1 dB

Block diagram
=============

The signal path runs from the gate pins through the core and the IF amplifier to if_out.
The series gate inductors stand outside the macro.

::

   rf_p/rf_n --L_G (outside)--> rfg_p/rfg_n
                                    |
    lo_p --lobuf--> lo_a --C_LO--> [ rfcore: pairs A and B, PMOS loads, shunt ] --if_p/if_n--> [ ifamp ] --> if_out
    lo_n --lobuf--> lo_b --C_LO-->        ^ vcmfb           | cm     ^                          ^ auxs
                                       [ cmfb ] <-- vcmref --+  [ iftest ] <-- ift_p/ift_n   [ idac ] <-- trim[3:0]
                                                                    ^ test_en
                                   [ bias ] <-- iref (10 uA): every bias voltage of the macro

Pins
====

Each pin is listed with its type, direction and allowed range; the layout follows the pin
lists of the sky130 analog IP of RTimothyEdwards/sky130_ef_ip__rdac3v_8bit (its CACE pin
description). The DC levels are operating points from the model bench of the whole
sign-off run (rfg_dc_v, out_dc_v, iref_pin_v; every leaf extracted).

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Description
   * - rfg_p, rfg_n
     - signal, RF
     - input
     - DC set inside, 1.13 V at tt (1.06-1.20 V over the corners); -40 dBm nominal, 100 ohm differential source; the source is AC-coupled (DC block)
     - RF inputs at the pair gates, each with its shunt MIM inside; the series gate inductors (L_G up to 10 nH, Q 10 or better) stand outside
   * - lo_p, lo_n
     - signal, LO
     - input
     - 0.42 to 0.9 V peak to peak a side about 0 V (0.6 nominal), 50 ohm, 50 ps edges
     - LO, 2.44 GHz differential, AC-coupled inside
   * - if_out
     - signal, analog
     - output
     - 0 to vdd; operating point 0.75 V at tt (0.74-0.76 V over the corners)
     - IF output, single-ended, for 2 pF in parallel with 10 kohm returned to 0.75 V
   * - iref
     - bias
     - input (current)
     - 10 uA into the pin, which sits at 0.63 V at tt (0.59-0.67 V over the corners)
     - bias current from the SoC's reference
   * - trim0 .. trim3
     - digital
     - input
     - static CMOS levels, 0 or vdd
     - trim code, trim0 the least significant bit; code 0 turns the auxiliary pair off
   * - ift_p, ift_n
     - signal, analog test
     - input
     - 0 V in operation; in test a two-tone about 0.75 V from 50 ohm a side
     - IF test inputs for production trim, through 8 kohm a side onto the core's IF nodes
   * - test_en
     - digital
     - input
     - static CMOS level, 0 or vdd
     - closes the IF test path when high; low in operation
   * - vdd
     - power
     - inout
     - 1.4 to 1.6 V
     - supply
   * - vss
     - ground
     - inout
     - 0 V
     - ground

Operating conditions
====================

The characteristics of Section 5 hold over the following conditions, which are the
specification's corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.5
     - 25
     - nominal
   * - ss_cold
     - slow
     - 1.4
     - -20
     - high
   * - ss_hot
     - slow
     - 1.4
     - 85
     - high
   * - ff_cold
     - fast
     - 1.6
     - -20
     - low
   * - ff_hot
     - fast
     - 1.6
     - 85
     - low

The environment of every bench is the same: a 100 ohm differential RF source (50 ohm and
10 pF a side) through the gate inductor model (10 nH, Q 10 at 2.44 GHz); the LO as above;
if_out into 2 pF in parallel with 10 kohm to a fixed 0.75 V; 10 uA into iref; trim and
test_en pins at static CMOS levels through 1 kohm. Gain is referred to the matched
amplitude of the RF tone (4.472 mV peak differential at -40 dBm into 100 ohm).

Electrical characteristics
==========================

Every row of the specification and of the project is given at each corner, with the worst
mismatch seed where the row has seeds and the netlist that made it. The figures come from
one whole sign-off run of each configuration (``signoff run signoff/orpwell.toml`` and
each leaf's own, ``signoff/LEAF.toml``); the date of the run heads the tables. Every leaf is
drawn, and the Netlist column names the netlist of the leaves that made each figure. Rows
taken at the ends of the LO range give the worse end at each corner.
"Extracted" means that every leaf is simulated from its extracted layout (Magic,
capacitance, alike fingers merged into one instance each). The model row compares the model with the transistors at the same corner. Stretch rows are printed
and gate nothing.

.. include:: datasheet_results.rst

Typical performance curves
==========================

The curves are drawn by doc/datasheet.py from the same sign-off run as Section 5 (``make
datasheet``).

Figure 6.1 gives IM3 against the trim code at the trim condition (25 C, 1.5 V, 100 mV a
tone at if_out, through the test path) at the five process corners, on the transistors
(trim bench, extracted) and on the model (its own trim search).

.. figure:: curve_im3_code.png

   IM3 against trim code.

Figure 6.2 gives the conversion gain at -40 dBm against the IF frequency at the kept code:
the transistors' composed estimate (the core's 40 MHz transient gain scaled by the IF
node's impedance with the LO frozen, times the IF amplifier's .ac gain into its load) and
the model (whole-chain runs in Icarus at each IF). Note that the conversion gain row
composes the core at 40 MHz with the IF amplifier at 10 MHz, while this curve takes both
at the same IF: above about 8 MHz the IF amplifier's output pole sets the slope. Above
about 15 MHz a second pole of the amplifier, which the model does not carry, makes the
model read high (about 1 dB at 40 MHz, 5 dB at 80 MHz).

.. figure:: curve_gain_if.png

   Conversion gain against IF frequency.

Figure 6.3 gives the supply transfer from vdd to if_out, an .ac estimate with the LO
frozen, the worst of both phases and codes 0 and 15; the band of the supply rejection row
(100 kHz to 10 MHz) is shaded.

.. figure:: curve_psrr.png

   Supply transfer against frequency.

Behavioural model
=================

model/orpwell.sv is a real-number SystemVerilog model of the whole macro. Its inputs are
the RF voltage (real, the matched-amplitude convention), the LO (logic), trim[3:0],
test_en, the test input (ift_p - ift_n, real) and vdd (real); its output is if_out (real).
It computes, on every change of an input:

- mixing by sign(LO); an LO that has not toggled for 2 ns, or is unknown, passes nothing,
  since a stopped LO leaves both pairs conducting and their crossed drains cancel;
- the core's gain, with the RF pairs' own cubic ahead of the mixing, and the one pole of
  its IF nodes;
- the test path's gain onto the IF nodes while test_en is high;
- the IF amplifier's polynomial a1 x + a3 x^3, the code-0 row as the main pair and the
  difference of the code's row from it as the auxiliary pair;
- the output pole that 2 pF in parallel with 10 kohm makes with the amplifier's output
  resistance;
- the supply transfer as a flat ratio.

An unknown trim bit raises an error and turns if_out into NaN until the code is known.

The tables are made at each corner by the model bench from block runs of the transistors
and written into its run folder: the IF amplifier's DC transfer at every code with its
output held (the output current against in_p - in_n, with the four gates forced at their
10 MHz shares of the input, fitted by an odd polynomial for gm1 and gm3) and with its
output free into its load (the slope); the amplifier's .ac gain into its load (the output
pole, fitted from 1 to 12 MHz after the input coupling is divided out); the core's 40 MHz
gain (the transient of the chain bench at code 0, the -40 dBm tone's own compression taken
out); the RF pairs' cubic (the on pair's DC transfer in a frozen phase with its IF nodes
held, scaled by the gate network's gain at 2.48 GHz); the test path's gain and the supply
transfer (.ac, the latter worst over 100 kHz to 10 MHz, both phases and codes 0 and 15).
The bench then runs the tester's trim search on the model with the tables at the trim
condition, reruns the transistors' composed gain at the kept code, and compares every code.
The core's gain enters the model from a transient of the same kind as the one it is
compared with, so the comparison tests the model's mixing, its poles and the amplifier's
fitted polynomial rather than an independent prediction of the core.

The model holds only the static transconductance of the IF amplifier. It leaves out the
output stage's own distortion, the nonlinear gate capacitance of the auxiliary pair, the
test path's distortion and the input coupling's high-pass (near 0.9 MHz). The RF pairs'
cubic is taken with their source node free, which reads them somewhat less linear than
the running core, whose source node C_LO holds at the RF. Its trim search
therefore keeps a lower code than the transistors do (Figure 6.1), and its IM3 and
whole-chain IIP3 are estimates; the IM3 rows are judged on the transistors alone. Below
about 3 MHz of IF the model reads high by the missing high-pass.

At the five corners the model's composed gain lies within 0.013 to 0.028 dB of the
transistors' at every code (model bench). Its trim search keeps code 8 at every corner,
where the transistors' keeps code 10 (Figure 6.1), and its whole-chain IIP3 after that
trim is -16.8 to -17.6 dBm, set by the RF pairs' cubic. The transistors themselves, with
the LO running and a -40 dBm two-tone at code 10, read an IM3 of -51.9 dBc at tt (about
-14.1 dBm of IIP3; a run outside CI, design note: core gain cut at the IF shunt), so the
model's free-source-node cubic reads the pairs about 3 dB less linear than they are.

The self-checking testbench (model/orpwell_tb.sv, ``make model-tb``, part of ``make
test``) checks that code 0 leaves no auxiliary term, that supply ripple reaches if_out at
the table's ratio, that a stopped LO converts nothing, that an unknown trim bit is an
error and a known code clears it, that a running LO gives the table's core gain at 40 MHz,
that a two-tone gives the IF amplifier cubic's closed-form IM3, and that an RF two-tone
with the LO running gives the core cubic's closed-form IM3.

Production trim
===============

The trim runs once per die at 25 C and 1.5 V through the die's own test pins. The tester
performs the following steps.

1. Apply vdd = 1.5 V at 25 C and 10 uA into iref. Hold lo_p and lo_n at 0 V through
   50 ohm (LO stopped), terminate rfg_p and rfg_n in 50 ohm each through a DC block (10 pF
   or more a side), so that their DC level stays as set inside, drive ift_p and ift_n at
   0.75 V from 50 ohm each, and set test_en high. Wait 10 us (the start-up row).
2. For each code from 0 to 15, set trim[3:0] and wait 2 us for the IF amplifier's input
   coupling and the DAC to settle.
3. Apply a single 10 MHz tone differentially to ift_p and ift_n, measure its amplitude at
   if_out, and scale the two-tone drive so that each tone reads 100 mV peak at if_out
   (about 0.4 V peak a tone at each pin at most).
4. Apply the two tones (9.5 and 10.5 MHz), wait 1.5 us for the IF amplifier's input
   coupling to settle, then capture if_out over 2 us (one common period of the tones).
   IM3 is the larger product (8.5 or 11.5 MHz) over the smaller tone. Each
   tone must read 100 mV within 15 %.
5. Keep the code of the lowest IM3. Its IM3 must be at most -50 dBc, and the code-0 IM3
   at least 6 dB above it; a die that misses either is rejected.
6. Store the kept code in the SoC's trim register, which drives trim[3:0] whenever the
   macro is powered. Set test_en low and tie ift_p and ift_n to vss.

The stimulus and capture take about 6.5 us a code (2 us settling, 1 us for the gain tone,
1.5 us for the two tones to settle and 2 us of capture), so about 0.11 ms for the 16 codes
and the start-up together. The tester's own instrument set-up and data transfer are not
included; with a digitiser that needs about 1 ms to re-arm between its 32 captures (the
gain tone and the two tones at each code) the sequence takes about 32 ms. The trim bench
(benches/trim.py) runs steps 1 to 5 on the whole macro at every corner and mismatch seed,
then holds the kept code at the corner's supply and temperature (the held IM3 row).

Application information
=======================

Bias current
   iref takes 10 uA from the SoC's reference into the gate of an NMOS mirror (W/L 32/4)
   whose drain returns to the pin through a resistor; every bias of the macro is mirrored
   from it. The gains and IM3 figures of Section 5 hold at
   10 uA; the trim is valid only at the current it was made with.

LO level
   The LO buffers are AC-coupled and square the LO. The figures hold from 0.42 to 0.9 V
   peak to peak a side from 50 ohm with 50 ps edges (0.6 V nominal): the RF pairs switch
   fully (lo_switching_range), the pair sources stay at or below 1.8 V
   (tail_vds_range) and the conversion gain holds (conv_gain_range) at both ends of that
   range at every corner. The LO buffers' current rises with the LO level, and the supply
   power at tt is 8.85 mW at 0.42 V pp and 9.55 mW at 0.9 V pp (power_range). A smaller
   or slower LO makes the core a modulated transconductor, which lowers the gain and
   raises the noise.

Gate inductor
   Each RF input needs a series inductor outside the macro (bond wire, package or SoC
   inductor) of up to 10 nH with Q of 10 or better at 2.44 GHz; the shunt MIM at each gate
   inside tunes it near 2.44 GHz (gate_boost_db, chain bench). The benches model it as
   10 nH with its series resistance for Q 10.

IF load
   if_out is specified into 2 pF in parallel with 10 kohm to 0.75 V. The load's capacitance
   and the amplifier's output resistance make the output pole near 7.8 MHz at tt (model
   bench, extracted), which the model carries; a larger load capacitance lowers that pole
   and the gain at 10 MHz, and a
   lower DC level of the load moves if_out's operating point and its swing.

Test pins in operation
   Tie ift_p and ift_n to vss and hold test_en low whenever the macro is in use. The open
   path adds about 230-270 fF to each IF node (the switch's gate-to-well capacitance, with
   its well on the IF node; iftest's own configuration, extracted). The test path is meant
   for the tester's trim alone.

Trim code
   trim[3:0] are static inputs. Code 0 turns the auxiliary pair off (its tail node then
   floats); codes 1 to 15 raise its current in equal steps. A code must never change while
   the IF output is in use, since the amplifier's bias settles over about 2 us.

Layout
======

Every leaf is drawn by a Magic Tcl script (layout/LEAF.tcl) that places the kit's devices
and draws its own wires; each leaf's DRC (KLayout and Magic) and LVS (netgen) are clean in
its own configuration (``signoff run signoff/LEAF.toml``). Matched groups are
common-centroid between dummies, and layout/centroid.py holds each group's centroids within
10 nm (``make centroid``): the RF quad (M1 to M4 in one array), the core's tails, loads and
CMFB shares, the CMFB input pair and load, the bias leaf's mirrors, the IF amplifier's
main pair, aux pair and mirror, and the DAC's four bits. The DAC's 30 half units (2, 4, 8
and 16 for the four bits) fill a 4 x 8 array inside a ring of dummy units, with every
bit's centroid on the array's centre. The two sides of the IF test path mirror each other.
The sign-off simulates Magic's extraction (capacitance) of each leaf with its alike fingers
merged into one instance each, which is the same circuit in half the simulation time.

.. figure:: layout_rfcore.png

   RF core layout.

.. figure:: layout_lobuf.png

   LO buffer layout (placed twice in the macro).

.. figure:: layout_ifamp.png

   IF amplifier layout.

.. figure:: layout_idac.png

   DAC layout.

.. figure:: layout_bias.png

   Bias layout.

.. figure:: layout_cmfb.png

   CMFB layout.

.. figure:: layout_iftest.png

   IF test path layout.

Open items
==========

The rows and parts not met yet stand in signoff/pending, which CI prints. They are the two
stretch rows (the noise figure estimate and the whole-chain IIP3 on the model), each with
its attempts in the design notes.
