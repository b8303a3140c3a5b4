Orpwell design review
=====================

The plan (the architecture) was reviewed before any circuit work by readers who had no
part in it, working concrete failing cases through it by hand; no simulation was run in
that review. A second reading of the plan and the specification added cases S1 to S4.
This table keeps, for each finding that held, the failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. "CI" means the run is part of
``signoff run signoff/orpwell.toml``, which CI runs whole at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The coupling capacitors pass no DC, so a static LO level cannot choose a phase: in
       both "frozen" phases both pairs conduct at their tails, the RF-to-IF gain is about
       zero and the psrr, cmfb and noise estimates describe a state the chip never holds.
     - serious
     - A tail gate per pair; the bias leaf gives vbtail2 (twice the running tail
       current). The frozen-phase wrappers of the top put the on pair's tail on vbtail2
       and the off pair's on vss.
     - CI: psrr, cmfb and noise print both pairs' tail currents in each phase and give
       no figure (an ngspice error) unless each on tail carries more than ten times the
       off tail; noise also requires a gain from the gates to the IF in each phase.
   * - R2
     - With the load returned to a fixed 0.75 V, VDD reaches the output as
       Z_L/(Z_L + R_o); an uncascoded pair (R_o 44-67 kohm) gives only -15 to -18 dB.
     - serious
     - NMOS cascodes on the main pair's drains, a long-L PMOS mirror, R_o budgeted at
       190 kohm or more.
     - CI: psrr at every corner, both phases, trim codes 0 and 15.
   * - R3
     - At a 150 uA main tail the code-0 IM3 is already -57 to -48 dBc, which leaves too
       little for the aux pair to cancel against the 6 dB row.
     - serious
     - Main tail 75-90 uA at gm/Id about 15, so that code-0 IM3 is near -45 dBc; a floor
       budget of -62 dBc for what the aux pair cannot cancel.
     - CI: trim prints im3_code0_dbc and cancel_db at every corner and mismatch seed.
   * - R4
     - The shunt resistor carries no common-mode current, so the loop's second pole is
       the IF common-mode pole (16-48 MHz), not the differential one; a UGB of a third
       of the IF pole leaves 31-50 deg of phase margin.
     - serious
     - CMFB controls 20-30 % of each load; UGB at most half the common-mode pole at the
       slowest corner; dominant-pole capacitor from vcmfb to vdd.
     - CI: cmfb, loop broken at the error amplifier output with the real IF amplifier
       attached, both phases, every corner: pm_deg and the common-mode pole.
   * - R5
     - 10 nH resonates with the 50-65 fF gate only at 6-7 GHz: little boost, and 3 f_LO
       folds in.
     - moderate
     - A shunt MIM at each RF gate so that the network resonates near 2.44 GHz.
     - CI: chain prints the gate network's gain at 2.44 and 7.32 GHz.
   * - R6
     - The trim search with held runs at every code would take about four times the
       planned CPU time.
     - moderate
     - Held condition at the chosen code only (17 transients a run); input scaled per
       code by an .ac; time step from a measured numerical floor.
     - Unit test of the IM3 code on a linear two-tone record (floor at most -80 dBc);
       the trim bench's CPU time at tt is recorded in its notes.
   * - R7
     - With the aux drains on the output side, the DAC, its switch and the aux device
       have about 50 mV left at 1.4 V, none at the worst seed and -20 C.
     - moderate
     - Aux drains onto the cascode sources; vbaux from a VDD-referenced replica of the
       aux and DAC stack; DAC and switch within 0.2 V.
     - CI: trim prints the lowest Vsd less Vdsat of the aux devices and DAC units at the
       held condition, every corner and seed.
   * - R8
     - 300 uA drawn from a 0.5 pF C_LO for half an LO period droops 0.12 V and puts the
       RF tail in triode at ss_hot.
     - moderate
     - C_LO at least 1.5 pF (droop at most 40 mV); tail Vds at least Vdsat + 50 mV.
     - CI: chain prints tail_margin_mv at every corner.
   * - S1
     - Production trim drives a two-tone IF stimulus, but the IF amplifier's inputs are
       internal nodes: through the RF pins the core adds its own IM3, and the tester can
       keep a code at which the IF amplifier alone misses -50 dBc.
     - serious
     - Resolved: the iftest leaf joins the pins ift_p and ift_n to the core's IF nodes
       through R_T (about 30 kohm) and an lvt PMOS switch per side that test_en closes;
       trim runs through them with the LO stopped. The open path is in every other bench.
     - CI: trim drives the whole macro through ift_p/ift_n at every corner and seed; chain,
       psrr, cmfb, noise and startup run with the path open (test_en low, pins on vss).
   * - S2
     - Dividing the IF output by the loaded pin voltage v(rf_p, rf_n), which the
       series-resonant gate network pulls down to about half the matched amplitude,
       reads the gain about 6 dB high.
     - serious
     - Conversion gain is referred to the -40 dBm tone's matched amplitude, 4.47 mV peak
       differential (half the source EMF), in the bench, the model and the budget.
     - CI: chain divides by the matched amplitude and prints the loaded pin amplitude
       beside it.
   * - S3
     - The aux pair's current subtracts from the main pair's, so gain falls as the code
       rises; a chain run at code 0 can pass a gain row that the trimmed die misses.
     - serious
     - The chain bench runs at code 15, the lowest-gain end of the range, so the gain
       row holds at whatever code the trim keeps; psrr runs both ends of the range.
     - CI: chain and psrr at every corner.
   * - S4
     - Nothing measured the IF node's pole, and raising the load resistance to gain
       gain at a slow corner would pull the pole below the specification's 80 MHz while
       every row still passed.
     - moderate
     - A project row: the -3 dB frequency of the core's differential IF node, with the IF
       amplifier connected and the LO frozen in each phase, at least 80 MHz at every
       corner.
     - CI: cmfb prints if_pole_mhz; the project's row if_pole holds it.

Changes to the plan made while building the first circuits
-----------------------------------------------------------

The first circuits depart from the plan's budgets where the kit's devices would not allow
them. Each is recorded with its cause in the design notes; they were reviewed with
revision 3 (findings V1 to V6 below). C4 is superseded by the gain cut of revision 3.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Change
     - Reason (design note)
   * - C1
     - The IF amplifier's PMOS mirror, the DAC units and the bias leaf's PMOS mirrors are
       the kit's pfet_01v8_lvt, not pfet_01v8.
     - A pfet_01v8 diode at L of 1 um or more needs 1.2-1.33 V of source-gate voltage, which
       leaves nothing for the NMOS stack under the mirror at 1.4 V (ifamp PMOS mirror
       headroom).
   * - C2
     - Main pair tail about 150 uA at gm/Id about 10, not 75-90 uA at gm/Id 15; code-0 IM3
       near -49.6 dBc (typical), not -45 dBc.
     - The kit's PMOS aux pair reaches a gm3/gm1 of only about 22 /V^2, so cancelling a
       gm/Id-15 main pair would cost about half its gain (ifamp aux gm3 ratio).
   * - C3
     - vbrf is about 1.12 V at typical, not 0.85 V.
     - The RF device needs 0.76-0.81 V of gate-source voltage at its on-phase density, and
       the tail keeps about 0.3 V under it (bias vbrf level).
   * - C4
     - The IF node's resistance is 1.4-3 kohm per side, not 6 kohm; the IF pole is far
       above 80 MHz (311 MHz or more) and the core's gain still above its budget.
     - The short load and pair devices' output resistance sets it (core IF resistance).

Revision 2 of the plan and the reading of the first circuits
------------------------------------------------------------

A review of the plan's second revision (the IF test path, the layout of ifamp and idac,
the model) added cases T1 to T4; a reading of the first circuits' netlists and waveforms
added W1 to W9. Each is kept here as above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - A test switch that barely conducts at the IF common mode distorts the trim
       stimulus; the trim then cancels the path, and the die in operation keeps the IM3
       that the path hid.
     - serious
     - An lvt PMOS switch, 50/0.35 (an NMOS does not conduct at 0.83-0.91 V), 0.6 kohm at
       ss, 1.4 V, -20 C; 19/0.35 gave 1.6 kohm there and a path IM3 of -58.5 dBc in the held
       run, which hid 7 dB of the amplifier's own IM3 (design note: iftest switch size).
     - CI: trim prints the path's own IM3 at the IF nodes, worst over the 16 codes and the
       held run; the project row path_im3 holds it at -66 dBc or less at every corner. Run
       by hand at tt: IM3 against code through the path with the LO stopped beside the LO
       running with an RF two-tone (design note: trim path against LO running).
   * - T2
     - The model has no output pole and reads 2.7-4 dB high against the transistors.
     - serious
     - The model has a one-pole filter after its polynomial, fitted at each corner and code
       from the amplifier's .ac into its load (1-12 MHz, the input coupling divided out);
       its DC gain a1 comes from the DC transfer. The model's composed gain is within
       0.05 dB of the transistors' at the five corners (model bench).
     - CI: model, gain_error_db at every corner (row model_agreement, at most 1 dB).
   * - T3
     - A 4 x 4 DAC array cannot put the LSB's centroid on the array's centre, so the
       centroid check either fails a correct layout or misses a moved MSB unit.
     - moderate
     - 30 half units (each two lvt 8.6/1 in series; 2, 4, 8 and 16 per bit) in a 4 x 8
       array with 2 dummies inside, in a ring of dummy units: every bit's centroid on the
       centre. The first half units (lvt 3.1/1) gave a DNL of 0.505 LSB at 1 of 30 seeds;
       with 17 um2 of gate each the worst of 30 seeds is 0.195 LSB, extracted (design note:
       idac half unit width).
     - CI: the project's centroid check on both drawn cells (tolerance 10 nm; one MSB unit
       moved one pitch shifts bit 3 by 269 nm), the planted fault idac_msb_moved, and the
       DAC's own DNL row at 30 seeds.
   * - T4
     - The trim bench on the whole macro, 55 runs of 17 transients, may crowd the CI
       ceiling.
     - moderate
     - One run timed at tt before the bench was committed: 89 s of CPU on the schematic,
       142 s with the IF amplifier extracted at a 0.5 ns step, 80 s at a 1 ns step whose
       floor (-159 dBc) and per-code IM3 (within 0.03 dB) were measured; no shared
       results, no skipped codes (design note: trim bench timing).
     - CI's wall time: 20 minutes for `.ci/run` on a clean clone on 8 cores (55 trim runs
       with both cells extracted, three configurations, both faults).
   * - W1
     - The LO chain did not switch the core at ss_cold: lo_a swung 0.49-0.78 V and the
       pair source node 0.27-0.52 V, both pairs conducting 36 % of the time; the core
       converted as a modulated transconductor, so no row failed.
     - serious
     - The LO buffer redesigned: an AC-coupled split-gate first stage (n gate from a
       resistor-fed replica, p gate self-biased from the stage's output), an AC-coupled
       second stage, then two inverters. lo_a now swings 0.06-1.41 V at ss_cold and both
       pairs never conduct together (design notes: lobuf split gate, lobuf duty overlap).
     - CI: chain prints overlap_pct, the share of the window in which both pairs carry
       more than 10 % of the on-pair current; the project row lo_switching holds it at 5 %
       or less at every corner (0 % at the five corners, at most 1.7 % over 6 seeds).
   * - W2
     - The first LO buffer inverter was class A at its trip point: 1.02 mA at ff_hot, the
       two buffers 8.2 mW with the LO stopped there.
     - moderate
     - Part of W1's redesign: no stage idles at its threshold; the first stage's idle
       current is set by a resistor (28-86 uA over the corners); both buffers draw
       0.11-0.35 mA with the LO stopped and 2.5-3.4 mA running.
     - CI: chain prints lobuf_stop_ua and lobuf_run_ua at every corner; power at tt.
   * - W3
     - The RF tail's Vds reached 1.88 V at ff_hot while carrying current, above the 1.8 V
       devices' nominal supply.
     - moderate
     - C_LO 0.8 pF with a 5 x 5 um MIM from each pair source to vss: the source node
       takes about 0.85 of the buffer's swing, peak 1.73 V at ff_hot.
     - CI: chain prints sa_max_v; the project row tail_vds holds it at 1.8 V or less at
       every corner.
   * - W4
     - At -40 dBm the IF amplifier's input carries about 146 mV, 11 dB above the trim
       level; the chain compresses by 1 dB near -30 dBm.
     - moderate
     - The IF shunt cut to about 0.54 kohm a side (R1): conversion gain 26.0 dB at tt,
       23.6-27.4 dB over the corners; a -40 dBm tone leaves 89 mV at if_out at tt (design
       note: core gain cut at the IF shunt).
     - CI: chain (rows conv_gain_typ, conv_gain); model (stretch row iip3_model).
   * - W5
     - The start-up bench compared the settled nodes with their own final values, so a
       circuit that starts into a wrong state settles and passes.
     - moderate
     - The bench also runs the .op at the full supply and compares 19 nodes (the IF common
       mode and output, every bias level, the CMFB output, both LO buffers' self-bias
       nodes, both pair sources) at the end of the ramp with it; it fails on a difference
       above 10 mV.
     - CI: startup at every corner (op_diff_mv printed).
   * - W6
     - The DAC: monotonic, DNL 0.08 LSB at tt, code 0 leaks 30 nA at ff_hot.
     - minor
     - None needed; the DAC was redrawn for T3.
     - CI: idac's own configuration, DNL of the extracted DAC at three corners and 30
       seeds.
   * - W7
     - The noise estimate computed F - 1: the source's converted noise was missing from
       the numerator.
     - moderate
     - F = (N_out + N_src) / N_src, computed by the measurement code (measure.noise).
     - Unit tests with known answers (3.01 and 6.02 dB, phase averaging in both orders,
       bad inputs); noise bench at tt.
   * - W8
     - The RF pairs' 1/f noise is most of the noise estimate.
     - moderate
     - RF pairs at 60/0.3 (4 times the gate area) with the gate MIM retuned (R2): their
       share of the output noise fell from 82 % to 18 %, but after the gain cut the IF
       amplifier's own noise is 71 % of it, and the estimate is 14.7 dB at tt (design
       notes: RF pair gate area, noise after the gain cut; V3).
     - CI: noise at tt, the shares by group printed (stretch row nf_dsb, unmet).
   * - W9
     - The IF amplifier's cancellation holds over a narrow output range (100-120 mV a
       tone, not 210 mV).
     - moderate
     - The gain cut of W4 (R1); the whole-chain IIP3 is then set by the RF pairs' own cubic
       (V2).
     - CI: model, iip3_dbm at every corner (stretch row iip3_model, unmet).

Revision 3: the gain cut, the RF pairs, the test path and the model
---------------------------------------------------------------------

Revision 3 changes the architecture in five places: the IF shunt halves at about 0.54 kohm
(the IF node near 0.49 kohm a side and the conversion gain near 26 dB, R1), the RF pairs at
60/0.3 with the gate MIM retuned (R2), the test path at 8 kohm with a 200/0.35 switch (R3),
the model and its tables (R4) and the model bench (R5). These changes, with C1 to C4 and
those of revision 2 as built, were reviewed as the specification asks, by a reader who had
no part in them and got only the requirements, the plan and the list of changes; the
reader worked each case by hand and with decks of single kit devices, and simulated none of
the project's circuits. The review was held on the 90/0.3 pairs with 0.47 kohm shunt
halves; the 60/0.3 pairs (same noise estimate, 2.2 dB less core IM3, 0.26 mW less power;
design note: RF pair gate area) replaced them afterwards. The findings are kept below as
above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - V1
     - The test switch's well on vdd leaves it about 0.18 V of overdrive at ss_cold, so the
       path's own IM3 falls steeply with the IF common mode: -58.6 dBc at 0.83 V and
       -43.7 dBc at 0.78 V in a deck of the path alone at 0.39 V a tone a pin.
     - serious
     - Each switch's well on its IF-side terminal (no body effect). The trim bench then
       read the path at -83.9 dBc at ss_cold (was -70.6 dBc) and -93.4 dBc at tt, with the
       90/0.3 pairs (design note: iftest switch well); -83.8 dBc at ss_cold and -80.9 dBc at
       the worst seed in the whole sign-off with the 60/0.3 pairs.
     - CI: trim, the project rows path_im3 (every corner) and path_im3_mismatch (every
       seed at every corner), at most -66 dBc.
   * - V2
     - The RF pairs' own cubic limits the whole-chain IIP3 near -16 to -19 dBm referred to
       100 ohm (the pair's intercept about 0.27 V at its gates, gate gain about 4.7), which
       the model's linear core cannot show.
     - moderate
     - The model carries the core's cubic, from the on pair's DC transfer with its IF nodes
       held and its source node free (frozen phase A), scaled by the gate network's gain at
       2.48 GHz. A free source node reads the pair about 2 dB less linear than one held at
       the RF by C_LO. The stretch row is recorded as unmet with its best figure.
     - CI: model, iip3_dbm at every corner (stretch row iip3_model); pair_iip3_gate_mv and
       core_c3 printed.
   * - V3
     - The noise figure stretch row is out of reach at this gain split: with the IF
       amplifier 76 % of the output noise (90/0.3 pairs), a noiseless IF amplifier would
       still leave 8.5 dB.
     - moderate
     - The trade is stated: the gain is kept near 26 dB for the IF amplifier's cancelled
       range, and the noise figure row stands unmet with its attempts (design notes: core
       gain cut at the IF shunt, noise after the gain cut).
     - CI: noise, nf_dsb_db and the shares by group at tt (stretch row nf_dsb).
   * - V4
     - The model's IF amplifier term leaves out the output stage's distortion (its DC
       transfer is taken with the output held) and was fitted over +-60 mV against a peak
       input of 72-86 mV at the trim level; the model keeps code 8 where the transistors keep
       code 10.
     - moderate
     - The fit now spans +-100 mV. The output stage stays out of the model by design (the
       transconductance tables of the plan); the model's IM3 and trim code are estimates
       and the IM3 rows are judged on the transistors alone. The model's trim search already
       runs on tables made at the corner's process at 25 C and 1.5 V and holds the code at
       the corner.
     - The datasheet's IM3 against code, transistors beside the model, at the five
       corners; not gated.
   * - V5
     - The CI time budget left out the fault reruns (157-177 CPU minutes in all).
     - minor
     - The faults run their own rows at the nominal corners only (the cancellation row,
       the conversion gain row).
     - CI's wall time, recorded in the closing record of the work.
   * - V6
     - The core gain figure lies 1-2.4 dB above a bound from the stated parts, which a
       gain referred to the loaded pin instead of the matched amplitude would explain.
     - minor
     - The chain bench refers the gain to the matched amplitude (4.472 mV at -40 dBm) and
       prints the loaded pin's amplitude beside it. The model bench prints the pair's gm1
       and the gate network's gain over the matched amplitude, so the bound can be
       recomputed from every run; with the 90/0.3 pairs (5.39 mS, 13.9 dB, 0.42 kohm a
       side, tt) they gave 17.0 dB against the transient's 18.5 dB, and the 1.5 dB between
       a frozen phase and the switched core is not explained here.
     - CI: chain (core_gain_db, rf_pin_mv); model (pair_gm1_ms, gate_gain_db).

Two block budgets of the plan are missed as built, with the power row met: the bias leaf
draws about 0.2 mW against its 0.1 mW, and the two LO buffers 3.19 mA running at tt (most of
the 6.13 mW) against their 3.6 mW. They are targets of the plan, not rows of the
specification, and no attempt was made on them, since the power row (10 mW at tt) holds
with 3.9 mW to spare.

Revision 4, part 1: the LO range and the other five leaves drawn
-----------------------------------------------------------------

A reading of the macro as built through revision 3 (copies of the sign-off's chain decks
with one setting changed, rerun with signoff's start-up file) added D1 to D5, and later
readings of the power row and the documents D6 and D7; the review of revision 4 added
lesser points, kept as L1 to L3. Each is kept here as above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - The LO chain switched the pairs with under 1.6 dB of LO margin: at ss_hot a
       0.42 V pp LO left lo_a stuck low and nothing mixed; at ss_cold both pairs conducted
       97.6 % of the time and the gain fell to 17.1 dB.
     - serious
     - Two more AC-coupled, self-centred stages ahead of the idle-low stage (the third
       after the drawn buffer lost margin), and the buffers' replica current raised
       (design notes: lobuf LO range, lobuf layout LO margin). The specified LO range
       is 0.42 to 0.9 V pp a side from 50 ohm, stated in the datasheet.
     - CI: chain at 0.42 and 0.9 V pp at every corner, project rows lo_switching_range,
       tail_vds_range and conv_gain_range, beside the rows at 0.6 V pp.
   * - D2
     - The composed conversion gain read 0.4-0.95 dB above a direct whole-chain run,
       because LO-rate common-mode ripple on the IF amplifier's inputs cost it gain.
     - moderate
     - A 0.29 pF MIM from each IF node to vss halves the ripple (4.88 GHz, the pairs'
       hand-over); a fourth CMFB cap keeps the loop's margin (design note: rfcore IF
       ripple).
     - CI: chain prints direct_gain_db beside conv_gain_db at every corner; project row
       gain_direct holds the difference within 0.5 dB; if_pole and cmfb_pm rows.
   * - D3
     - The open test switch loads each IF node with about 230-270 fF (its gate-to-well
       capacitance with the well on the IF node), not the 60 fF that the README and
       datasheet quoted.
     - minor
     - README and datasheet corrected from the drawn cell's extraction.
     - iftest's own configuration prints the open capacitance at three corners.
   * - D4
     - The tail_vds row's window began at 25 ns and missed the source node's peak in the
       first nanoseconds after the LO starts (1.70-1.72 V at ff_hot).
     - minor
     - The chain bench takes the peak from the LO's first edge.
     - CI: rows tail_vds and tail_vds_range.
   * - D5
     - Scratch decks without signoff's start-up file read differently (0.36 dB of core gain
       at ss_cold).
     - minor
     - Figures are quoted only from signoff runs or decks run with its start-up file.
     - The design notes name the run of every figure.
   * - D6
     - At tt and 0.9 V pp of LO the macro drew 10.10 mW; power was judged at 0.6 V pp only.
     - moderate
     - Smaller LO buffer inverter and driver (design note: lobuf driver power).
     - CI: row power_range at 0.42 and 0.9 V pp.
   * - D7
     - Tester steps put 50 ohm on the RF pins at DC and captured IM3 from the tones' start;
       the gain's IF went unstated.
     - moderate
     - Documents corrected: DC blocks, 1.5 us settling, gain held near 10 MHz IF.
     - Trim bench, unchanged.
   * - L1
     - Benches that probe devices by instance name fail on extracted leaves, which
       renumber devices and split fingers.
     - moderate
     - The chain, psrr, cmfb and noise decks name their probes by terminals
       (``@IDS ...@``); benches/deck.py resolves them against the netlist simulated, and the
       trim bench uses the same lookup (measure/devices.py, with tests).
     - CI: those benches at every corner on the extracted leaves.
   * - L2
     - Capacitance-only extraction and position-blind mismatch hide gradients, so no row
       sees a matched group drawn off-centre.
     - moderate
     - The centroid check covers the RF quad, the CMFB pair and load, and the bias
       mirrors, with tests on made-up layouts of every listed cell.
     - CI: ``make centroid``; unit tests.
   * - L3
     - LVS does not compare resistor bodies, so the IF-shunt fault patched in the
       schematic alone would leave the drawn core as it was.
     - minor
     - The fault's patch changes the layout script as well.
     - CI: the rfcore_shunt_decimal fault, caught by conv_gain.

Feedback loops and self-biased blocks
-------------------------------------

Every feedback loop and self-biased block of the macro, with the bench or run that shows
its stability or start-up.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Loop or block
     - What could fail
     - Bench or run that shows it
   * - Common-mode feedback of the core's IF loads (cmfb leaf, CMFB load share)
     - Phase margin at the slowest corner; the IF common-mode pole as second pole.
     - CI: cmfb, Middlebrook loop gain in both frozen phases at every corner (row
       cmfb_pm, at least 60 deg) and the common-mode pole; startup settles cm to its .op.
   * - LO buffer's two centred stages, each p gate self-biased from its own output
       through 5.5 kohm
     - A second operating point or a slow bias after a change of the LO level.
     - CI: startup compares both buffers' self-bias nodes (g1p, g2p) and the idle-low
       node x3 with the .op at the end of the ramp at every corner; chain checks that the
       LO alternates the pairs (overlap_pct fails with an error otherwise) at three LO
       levels.
   * - Bias leaf: replicas and source followers (RF replica on a tail replica and a
       follower from vbtail2; main pair and cascode replicas on followers ym, yc)
     - These are open mirrors and followers, with no closed loop of their own; a
       follower could start at a wrong level.
     - CI: startup compares every bias level (vbtail, vbtail2, vbrf, vcmref, vbload, vbn,
       vbcas, vbmain, vbaux, vbp_dac) with the .op at every corner.
   * - IF amplifier (mirror-loaded pair with the aux pair crossed onto the cascodes)
     - Open-loop stage; its output level must land inside the swing at every code.
     - CI: trim checks every code's output operating point and gain; ifamp's own
       configuration checks the drawn cell's gain at three corners.
