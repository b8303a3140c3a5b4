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
     - IF test pins joined to the core's IF nodes by switches that a test pin closes;
       trim through them with the LO stopped; the open switches in the chain bench and
       the layout.
     - Not built yet: listed on the open-items list (iftest_pins).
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
them. Each is recorded with its cause in the design notes; none has had the review that
the specification asks for a change of the architecture, so they stand on the list of open
items (architecture_review) until it is held.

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
