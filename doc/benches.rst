Orpwell benches
===============

1 Bench environment
-------------------

Every bench drives the macro through the same models of what stands outside it. They are
subcircuits of the bench environment (``benches/env.spice``) and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Model
     - Contents
   * - rfenv
     - A 100 ohm differential source (50 ohm and a 10 pF DC block a side), then the
       series gate inductor L_G (10 nH) and its loss r_L a side, for Q = 10 at 2.44 GHz.
       The parameter amp is the tone's peak EMF a side, so the differential EMF is twice
       amp. The parameter acmag is the differential AC EMF for .ac runs.
   * - loenv
     - The running LO. A differential trapezoid at 2.44 GHz, 0.6 V peak to peak a side
       about 0 V, 50 ps 10-90 % edges (62.5 ps 0-100 %), from 50 ohm a side.
   * - lostop
     - The stopped LO. Both LO pins return to 0 V through their 50 ohm, with no source.
   * - ifload
     - The next stage. 2 pF in parallel with 10 kohm, returned to a fixed 0.75 V that
       does not follow the supply.
   * - trimenv
     - The trim pins at static CMOS levels (0 or vdd) through 1 kohm, set by code.
   * - testoff
     - The IF test path in operation. ift_p and ift_n are tied to vss and test_en is
       held low through 1 kohm.
   * - macroenv
     - All of the above at once, with 10 uA into iref from vdd and the LO stopped.

A stopped LO has no source of its own because a pulse source of zero swing still sets a
breakpoint at every LO edge, which slows a long transient to picosecond steps (design note:
startup bench run time).

The level above the leaves (``spice/orpwell.spice``) gives a bench four views of the macro.
They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - View
     - Use
   * - orpwell
     - The macro as built. Both RF tails run on vbtail.
   * - orpwell_body
     - The seven leaves with their joins brought out as ports (the tail gates tail_a and
       tail_b, the levels vbtail and vbtail2, the core's IF nodes if_p and if_n, the IF
       amplifier's inputs amp_p and amp_n, the CMFB output vcmfb_o and the load gates
       vcmfb). A bench joins them itself and may break a join with a 0 V source or a
       loop injection.
   * - orpwell_pha
     - The LO frozen in phase A. Pair A's tail gate is on vbtail2 (twice the running
       tail current, which a pair carries while the LO holds it on) and pair B's on vss.
   * - orpwell_phb
     - The LO frozen in phase B, the other way round.

A coupling capacitor passes no DC, so a static LO level cannot choose a phase. The frozen
views therefore set the phase at the tails. A switching circuit has no .ac, and the .ac
estimates (supply rejection, common-mode loop) take the two states that the running LO
alternates between and keep the worse. The LO buffers sit at their self-bias point in
these estimates.

2 Chain
-------

The chain bench (``benches/chain.sp``, then ``benches/chain_post.py``, both run through
``benches/deck.py``, Section 15) runs the whole macro with the LO running. The LO level is
the deck's parameter lopp, 0.6 V peak to peak a side by default; the rows at the ends of
the LO range run the same deck at 0.42 and 0.9 V. The RF source drives a -40 dBm tone at 2.48 GHz from 100 ohm
differential, whose matched amplitude is 4.472 mV peak differential (half the 8.944 mV
source EMF). The trim code is 15. The aux pair's current subtracts from the main pair's,
so the IF amplifier's gain is lowest at full scale and the gain row then holds at whatever
code the trim keeps. Two 0 V sources between the core's IF nodes and the IF amplifier's
inputs carry the .ac drive of the amplifier. The IF test path is open.

The operating point must converge to the intended state before any figure is formed. The
IF common mode must lie within 0.6-1.2 V, if_out within 0.3-1.3 V and the pair source
node above 0.1 V, or else the deck stops. The transient runs to 75 ns with a largest step
of 10 ps. Every transient figure is taken over 25-75 ns, which holds two IF cycles after
the first one. The records are written with 12 digits because time points can lie 1e-15 s
apart and two points printed alike void the record.

The printed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is formed
   * - if_amp_mv
     - Fourier amplitude at 40 MHz of v(if_p) - v(if_n), the IF amplifier's inputs with
       the amplifier connected.
   * - core_gain_db
     - 20 log10 of if_amp_mv over the tone's matched amplitude of 4.472 mV.
   * - rf_pin_mv
     - Amplitude at 2.48 GHz of the loaded pins, v(rf_p) - v(rf_n), for information. The
       gate network loads the pins, so dividing by it would read the gain high.
   * - ifamp_gain_db
     - .ac at 10 MHz, v(if_out) over the differential drive at the two 0 V sources, into
       the IF load, with the RF source's AC off.
   * - conv_gain_db
     - core_gain_db plus ifamp_gain_db.
   * - power_mw
     - Supply power of the vdd source, iref included, averaged over the window.
   * - tail_margin_mv
     - The lowest pair source voltage (sa or sb) in the window less the tail device's
       Vdsat. Vdsat is the BSIM4 value of the pair A tail at the operating point, both
       tails on vbtail and the LO static.
   * - sa_max_v
     - The highest pair source voltage from the LO's first edge (0-75 ns), the RF tail's
       largest Vds; the peak comes in the first nanoseconds, before the coupling caps
       settle.
   * - loa_min, loa_max
     - The lowest and highest output of pair A's LO buffer in the window.
   * - lobuf_run_ua
     - Supply current of both LO buffers, averaged over the window. It is the sum of the
       channel currents of their devices on vdd (MNR carries all of RRN's current, the
       pfets the rest), found by their terminals.
   * - lobuf_stop_ua
     - The same sum at the operating point.
   * - gate_boost_db
     - .ac of the gate network, v(rfg_p, rfg_n) over v(rf_p, rf_n), at 2.44 GHz.
   * - gate_3lo_db
     - The same at 7.32 GHz, the third LO harmonic.
   * - overlap_pct
     - The share of the window in which both RF pairs conduct (see below).
   * - lo_leak_if_mv, lo_leak_out_mv
     - Fourier amplitude at 2.44 GHz of the differential IF nodes and of if_out, the LO's
       feedthrough, which an imbalance of the pair source nodes raises.
   * - if_cm_ripple_mv
     - Peak-to-peak common mode of the IF amplifier's inputs over 50-150 ns of the direct
       run, the LO-rate ripple that costs the amplifier gain.
   * - direct_gain_db
     - At 0.6 V pp only, a second transient after the RF tone moves to 2.45 GHz (150 ns,
       largest step 10 ps): the 10 MHz amplitude at if_out over 50-150 ns (one IF cycle
       after the output pole has settled) over the matched amplitude.
   * - composed_minus_direct_db
     - conv_gain_db less direct_gain_db. It holds the IF amplifier's loss to the LO-rate
       ripple, which its .ac gain cannot see, and the small difference between the
       composed figure's 40 MHz core reading and the direct run's 10 MHz.

For overlap_pct the channel currents of pair A (ia) and pair B (ib) are resampled by
linear interpolation onto eight uniform points for each record point in the window, so
that time is weighted evenly. I_on is the time average of max(ia, ib), and a pair
conducts while its current is above 0.1 I_on. A switched core reads near 0 % and a core
that the LO only modulates reads tens of percent. The LO must also alternate the pairs.
The pair that carries more must change 2 f_LO T times (T the window), give or take one,
where a change counts once ia - ib has crossed from below -0.1 I_on to above +0.1 I_on or
back. Otherwise no figure is printed, since a pair held on with the other off would read
0 % and a stopped LO has no phases.

3 Supply rejection
------------------

The psrr bench (``benches/psrr.sp``) estimates the gain from VDD to if_out with the LO
frozen. Four copies of the macro share the supply, which carries the AC. They are phase A
and phase B, each at trim code 0 and code 15, the two ends of a range that the
specification leaves open. The IF load returns to its fixed 0.75 V, not to VDD.

Each copy must first hold a real operating point. Its IF common mode must lie within
50 mV of vcmref and its if_out within 0.45-1.05 V. The two phases must also differ. The
tail currents of both pairs in each phase are printed (tail_a_pha_ua, tail_b_pha_ua,
tail_a_phb_ua, tail_b_phb_ua), and each on tail must carry more than ten times the off
tail plus 1 uA. The off pair has no other DC path, so its tail current is the pair's.

The .ac runs from 100 kHz to 10 MHz at 20 points a decade. Each copy's largest
vdb(if_out) over that range is printed (psrr_a0, psrr_b0, psrr_a15, psrr_b15), and
psrr_db is the largest of the four.

4 Common-mode loop
------------------

The cmfb bench (``benches/cmfb.sp``) measures the core's common-mode feedback loop with the
LO frozen, at trim code 15 (the IF amplifier's input does not depend on the code). Each
phase has a loop copy and an impedance copy, written out on orpwell_body so that the loop
can be broken. The sweeps run at 40 points a decade, from 10 kHz to 2 GHz (from 100 kHz
for the IF pole).

The loop is broken between the error amplifier's output (vcmfb_o, with its dominant-pole
capacitor) and the gates of the CMFB load share (vcmfb) by Middlebrook's double injection.
A series voltage source gives Tv = -v(driver side)/v(load side), and a shunt current source
gives Ti = i(into the driver side)/i(into the load side). The loop gain is then
T = (Tv Ti - 1)/(Tv + Ti + 2), exact for any impedances at the break. The DC loop stays
closed through the 0 V injection source.

The operating point is checked before any sweep. Each on tail must carry more than ten
times the off tail and more than 100 uA. The IF common mode must lie within 0.15 V of
0.9 V in each loop copy, and each impedance copy within 20 mV of its loop copy. The loop
gain at 10 kHz must exceed 20 dB with a phase within 20 deg of zero, which shows negative
feedback.

The printed figures are listed below. Each is the worse phase's unless stated.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is formed
   * - pm_deg
     - 180 deg plus the phase of T where the magnitude of T first falls through 0 dB.
   * - ugb_mhz
     - That frequency, the higher of the two phases.
   * - cm_pole_mhz
     - -3 dB frequency of the IF common-mode impedance in the impedance copies, relative
       to 10 kHz. There the load gates follow the loop copy's DC through a controlled
       source and see no AC, and the error amplifier's own output is left unloaded. This
       is the pole R_cm C_IF that the UGB must stay below.
   * - r_cm_a_kohm, r_cm_b_kohm
     - The common-mode impedance at 10 kHz in each phase.
   * - if_pole_mhz
     - -3 dB frequency of the core's differential IF node relative to 100 kHz, with a
       differential AC current into if_p and if_n, the IF amplifier connected and the
       loop closed.
   * - r_diff_a_kohm, r_diff_b_kohm
     - The differential impedance at 100 kHz in each phase.

Each pair's tail current in each phase is printed as well (i_pair_a_pha_ua and the like).

5 Start-up
----------

The startup bench (``benches/startup.sp``, then ``benches/startup_post.py``) ramps the
supply from 0 V to vdd in 1 us with every node at 0 V, the LO stopped and trim code 0. The
transient runs to 40 us with a largest step of 20 ns. The same circuit's operating point at
the full supply is computed first.

A circuit that starts into a wrong state settles too. The voltages of 21 nodes at the end
of the record (every bias level, the IF common mode, if_out, vcmfb, the LO buffers' outputs
and self-biased gates and the pair source nodes) are therefore compared with the operating
point. The largest difference is printed (op_diff_mv), and the deck fails above 10 mV.

The settling times are formed from the record of the IF common mode (cm) and if_out. A
node's final value is its mean over the last 10 us of the record, and the node must move by
less than half the 10 mV band over that stretch, or else no time is given. Its settling
time is the moment after which it stays within 10 mV of the final value, interpolated
between the last point outside the band and the next one. The bench prints settle_cm_us,
settle_out_us and settle_us, the later of the two, all from the start of the ramp.

6 Production trim
-----------------

The trim bench (``benches/trim.py``, a command) runs the production trim on the whole macro
through its own test pins, at every corner and mismatch seed. The die sees its supply and
10 uA into iref, the RF pins terminated, the LO stopped, test_en high and the code on the
trim pins through 1 kohm. The two tones (9.5 and 10.5 MHz) are driven differentially into
ift_p and ift_n from 50 ohm a side about 0.75 V.

The search runs every code from 0 to 15 at 1.5 V and 25 C. For each code an operating
point is printed, and an .ac at 10 MHz gives the gain from the test pins to if_out. Each
tone's differential EMF is then scaled so that each tone reads 100 mV peak at if_out. A
transient of 3.5 us follows, with a largest step of 1 ns. The IM3 of if_out and of the
core's differential IF node are formed over 1.5-3.5 us. The first 1.5 us is six time
constants of the IF amplifier's input coupling, and the 2 us window is one common period
of the tones. The 1 ns step comes from the measured floor of the method (design note: trim
bench timing).

Between the search and the held run, ngspice calls the bench, which reads the 16 records
and keeps the code of lowest IM3. The kept code is then run at the corner's supply and
temperature (the held run). Finally its operating point is computed again at the trim
condition, and it must repeat the search's within 1 uV to show the same mismatch draw.

The bench fails on any ngspice error line, a missing operating point, a gain from the test
pins outside 0.01-3, an output tone more than 15 % from 100 mV, a record that ends before
the window, or a count of analyses other than three a code. The printed figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is formed
   * - im3_trim_dbc
     - IM3 at if_out at the kept code, at the trim condition.
   * - im3_held_dbc
     - IM3 at if_out at the kept code, at the corner's supply and temperature.
   * - im3_code0_dbc
     - IM3 at if_out at code 0 (the aux pair off), at the trim condition.
   * - cancel_db
     - im3_code0_dbc less im3_trim_dbc.
   * - trim_code
     - The kept code.
   * - path_im3_dbc
     - IM3 at the core's IF nodes, the worst over the 16 codes and the held run.
   * - path_im3_held_dbc
     - The same in the held run alone.
   * - test_cm_v, test_cm_held_v
     - IF common mode in test mode, the mean of if_p and if_n at code 0 and in the held
       run.
   * - pins_gain_trim_db, pins_gain_held_db
     - Gain from the test pins to if_out at 10 MHz, at the kept code and in the held
       run.
   * - aux_margin_mv
     - The lowest Vsd less the magnitude of Vdsat of the aux devices and of the kept
       bits' DAC units, at the held operating point. For a unit of two devices in series
       the upper device's Vds is subtracted too. Code 0 carries no aux current and prints
       no figure.
   * - trim_temp_c, trim_temp_max_c, trim_vdd_v
     - The lowest and highest temperature of the search's analyses, and the supply
       there.
   * - held_temp_c, held_temp_max_c, held_vdd_v, held_supply_ua
     - The same for the held run, and its supply current.
   * - draw_check_mv
     - The kept code's operating point move between the search and the check.
   * - cpu_s, wall_s
     - Simulator CPU time and wall time of the run.

A table of every code's IM3 at if_out and at the IF nodes, gain, IF tone, aux source and
output level is printed above the figures.

With ``--floor`` the bench measures its own floor. A linear divider (20 kohm from ift_p to
if_out, 20 kohm from ift_n to vss) stands in for the die, with the same sources and
settings. It prints floor_im3_dbc and floor_tone_mv.

7 Trim against the running LO
-----------------------------

A comparison outside CI (``benches/trim_compare.py``, ``make trim-compare``) checks that
the test path trims the amplifier for the die in operation. It reads a trim run at tt and
runs each code with the LO running and an RF two-tone at LO + 9.5 and LO + 10.5 MHz from
100 ohm, the test path open. Each tone's EMF a side equals its matched differential
amplitude (4.472 mV at -40 dBm a tone). The transient runs 3 us with a largest step of
20 ps, and IM3 is formed over 1-3 us. It prints, for each code, the test path's IM3 beside
the running LO's, the output and IF tones and the core's own IM3, and the code of lowest
IM3 in each. The RF level (RF_DBM, -40 dBm by default), the codes (CODES) and the parallel
runs (JOBS, four by default) are set from the environment. The results are kept in a
design note (trim through the test path and with the LO running).

8 IF amplifier cell
-------------------

The IF amplifier bench (``benches/ifamp_cell.sp``) runs the drawn cell alone, biased by the
bias leaf from 10 uA into iref, with auxs open (the DAC at code 0). The source stands for
the core's IF impedance, 0.54 kohm of res_high_po a side (the core's shunt half) about
0.9 V, and the load is 2 pF in parallel with 10 kohm to a fixed 0.75 V. The output must sit within 0.45-1.05 V at the
operating point, or else no figure is printed, since a lost bias would otherwise pass as a
low gain.

The printed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is formed
   * - out_v
     - The output's operating point.
   * - gain_db
     - .ac at 10 MHz, v(out) over v(in_p) - v(in_n) at the amplifier's pins.
   * - rsrc_kohm
     - The source resistance a side at 10 MHz, as a check of the source.
   * - rout_kohm
     - Output resistance at 100 kHz from a test current into out, the load's 10 kohm
       taken off.

9 Current DAC cell
------------------

The DAC bench (``benches/idac_cell.sp``) runs the drawn DAC with its reference from the bias
leaf (10 uA into iref). The output is held 0.2 V below vdd, the least that the aux pair's
source leaves across a unit and its switch. The code is set on the trim pins through
1 kohm, and an operating point at each of the 16 codes gives the output current.

The LSB is the end-point one, (I(15) - I(0))/15. The printed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is formed
   * - fs_ua
     - Output current at code 15.
   * - lsb_ua
     - The end-point LSB.
   * - step_min_ua
     - The smallest step between neighbouring codes.
   * - code0_na
     - Output current at code 0.
   * - inl_max_lsb
     - The largest distance from the end-point line, in LSB.
   * - dnl_max_lsb
     - The largest step error, step/LSB - 1, in LSB.

10 Corner crossings
-------------------

Two corners where the specification's ranges cross are kept outside the sign-off
configuration (``benches/crossings.toml``), for runs by hand. ss_lowrc has ss transistors
at 1.4 V and 85 C with low resistors and capacitors. ff_highrc has ff transistors at 1.6 V
and -20 C with high resistors and capacitors. A bench is run there with
``signoff sim benches/crossings.toml BENCH --corner ss_lowrc,ff_highrc``. The results are
kept in a design note (corner crossings).

11 Layout centroid check
------------------------

The centroid check (``layout/centroid.py``, ``make centroid``) reads each drawn cell's GDS.
Every unit of a matched group is an instance of a cell named CELL_GROUP_MEMBER. A member's
centroid is the mean of its instances' bounding-box centres in the top cell, and every
member other than the dummies must lie within 10 nm of every other. The groups are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Cell
     - Group
     - Members
   * - ifamp
     - main
     - p, n and dummy
   * - ifamp
     - aux
     - p, n and dummy
   * - ifamp
     - mirror
     - d, o and dummy
   * - idac
     - dac
     - b0, b1, b2, b3 and dummy

A common-centroid placement meets exactly, up to the 5 nm grid and the rounding of a mean
(under 1 nm). One of the DAC's 16 MSB half units moved by one pitch (4.3 um) shifts its
bit's centroid by 269 nm, and a unit of a smaller bit shifts its own further, so 10 nm
holds a correct layout and catches that move many times over.

12 Measurement code
-------------------

The benches form tone amplitudes and IM3 from ngspice records with the measurement code's
Fourier functions. The window must hold a whole number k of periods of every frequency
measured (to a relative 1e-6), so that each tone falls on a DFT bin and a steady signal
leaks nothing into the other bins. ngspice's time points are not uniform, so the record is
resampled by linear interpolation onto N uniform points over the window. N is the largest
of eight times the record's points in the window, 64 times the highest k, and 1024. N is
far above the record's own density, so the grid adds no error beyond that of the linear
interpolant it samples. The amplitude is that of a single DFT bin,
``A = abs((2/N) sum y_n exp(-j 2 pi k n / N))``. IM3 is 20 log10 of the larger product
(2 f1 - f2 or 2 f2 - f1) over the smaller tone.

The linear interpolant attenuates a tone by about (w h)^2/12, with h the local step. Every
record step in the window must therefore be at most 1/32 of the shortest period measured,
which bounds the loss at 0.32 % (0.028 dB). IM3, a ratio of neighbouring frequencies,
moves far less. A step that varies with the signal modulates that loss and can make
sidebands at the IM3 frequencies, so the trim bench sets its time step from a measured
floor and not from this rule alone.

The floor of the method, the IM3 read on a linear two-tone record (0.1 V at 9.5 and
10.5 MHz, window 1-3 us, values rounded to the 9 digits that wrdata writes), is given below.
The figures come from the tests of the measurement code (test_floor_*, pytest with numpy
2.4.6) on synthetic records with no circuit. The worst case scales as the square of the
largest step.

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Record grid
     - Floor
   * - random steps, largest 0.05 ns (the code's own floor)
     - -174.2 dBc
   * - random steps, largest 1 ns (a transient's grid)
     - -106.3 dBc
   * - steps locked to the 1 MHz envelope, 0.25 to 1 ns (worst case)
     - -83.4 dBc

The record reader takes the files that wrdata writes under wr_singlescale and wr_vecnames,
one header line of names with the scale first and then one row per point. It refuses a
missing or empty file, a numeric header, repeated names, a complex vector (two columns of
one name), a row of the wrong length, a field that is not a finite number, fewer than two
rows and a scale that does not increase strictly. A refusal stops the bench with no
figure.

13 Noise estimate
-----------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
noise figure of this clocked circuit is an estimate from .noise (``benches/noise.sp``,
with ``benches/noise_post.py``). The output noise is taken at 10 MHz at if_out in each
frozen phase (the on pair's tail at twice the running current, the off pair's tail off),
and the two powers are averaged, since the running LO spends half its time in each. A
frozen state also passes the gate side's low-frequency noise to the IF, which the switching
would move to the LO's harmonics, so that part makes the estimate pessimistic. The bench
runs at trim code 15. The kit's poly resistors do make noise in ngspice's .noise (a lone
res_high_po W=1 L=10 gave 7.75 nV/sqrt(Hz) at 25 C, the thermal noise of its about
3.6 kohm).

The conversion gain is G = (2/pi) H_gate A_frozen, magnitudes at 2.44 GHz and 10 MHz. H_gate is the gate
network's gain from the matched amplitude to the gates, and A_frozen the on pair's gain
from the gates to if_out, driven through 1 uF onto the gates, the mean of the two phases.
The 100 ohm source's noise at both sidebands reaches the output as 2 G^2 k T R_s, and
F = (N_out + 2 G^2 k T R_s) / (2 G^2 k T R_s), computed by the measurement code
(measure.noise). The bench also prints every group's share of the output noise power at
10 MHz (noise_share_*_pct: RF pairs, RF tails, IF loads, CMFB share and amplifier, IF
amplifier and DAC, resistors, bias and the rest), and the flicker share of the RF pairs'
own noise; it fails unless the devices' powers sum to the total within 1 %.

14 Model bench
--------------

The model bench (``benches/model.py``, a command) makes the model's tables at its corner
from block runs of the transistors, runs the model in Icarus, and compares the model's
conversion gain with the transistors'. Each run of ngspice and of the model must succeed,
and every record must be read whole, or the bench stops with no figure. The block runs are
listed below; each runs at the trim condition (25 C, 1.5 V) and at the corner's own supply
and temperature, once where the two are the same.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Deck
     - What it gives
   * - ``model/amp_ac.sp``
     - The whole macro with the LO stopped and the IF amplifier driven at 0 V series
       sources, at every code: the operating point (if_out within 0.3-1.3 V, the IF common
       mode within 50 mV of its reference), the .ac gain into the load from 1 to 100 MHz,
       and the main and aux gates' shares of the input at 10 MHz. The output pole is
       fitted to one pole from 1 to 12 MHz after the gate share's high-pass (the input
       coupling) is divided out.
   * - ``model/amp_dc.sp``
     - The IF amplifier with its DAC and the bias leaf alone, the four gates forced about
       their bias nodes at their 10 MHz shares of a differential input, at every code.
       Held: if_out held at its operating point through 1 ohm, the output current over
       +-100 mV, fitted by an odd polynomial to the fifth power for gm1 and gm3. Free: if_out
       into 10 kohm over +-8 mV, the slope a1. Then a3 = gm3 a1 / gm1. The operating point
       must repeat the whole macro's within 1 mV.
   * - ``model/misc.sp``
     - .ac from 100 kHz to 5 GHz: the test path's gain onto the IF nodes at 10 MHz (test_en
       high, LO stopped), the supply transfer (worst over 100 kHz to 10 MHz, both frozen
       phases, codes 0 and 15), and the IF nodes' impedance in each frozen phase, whose
       -3 dB points (their mean) give the core's pole; an .ac at 2.48 GHz gives the gate
       network's gain over the matched amplitude (phase A).
   * - ``model/core_dc.sp``
     - The whole macro with the LO frozen in phase A, the gate pins forced about vbrf by a
       differential source and the IF nodes held at their operating point through 1 ohm:
       the differential drain current over +-60 mV, fitted by an odd polynomial for the on
       pair's gm1 and gm3. The core's cubic in the tables is gm3 / gm1 times the square of
       the gate network's gain.
   * - ``model/core_tran.sp``
     - The chain bench's transient (LO running, -40 dBm at 2.48 GHz, 75 ns): the 40 MHz
       amplitude at the IF nodes over the matched amplitude, at code 0 for the table (with
       the tone's own compression by the core's cubic taken out) and at the kept code for
       the comparison.

The model then runs the tester's trim search with the tables at the trim condition (16
codes, 100 mV a tone at if_out through the test path) and keeps the code of lowest IM3.
With the tables at the corner it gives the core's gain at 40 MHz (LO running, 5 ps step)
and the IF amplifier's gain at 10 MHz at every code (small signal through the test path);
their sum at each code is compared with the transistors' composed gain (the kept code's
core transient plus the .ac gain of that code at 10 MHz). The printed figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - gain_error_db
     - The largest magnitude over the 16 codes of the model's composed gain less the
       transistors'.
   * - gain_error_kept_db
     - The same at the kept code.
   * - model_gain_db, tran_gain_db
     - The model's and the transistors' composed gain at the kept code.
   * - model_trim_code, model_im3_trim_dbc
     - The model's kept code and its IM3 at the trim condition.
   * - iip3_dbm, chain_im3_dbc
     - The whole chain on the model with the kept code at the corner: two tones of -40 dBm
       each at 2.4495 and 2.4505 GHz (IF 9.5 and 10.5 MHz), IM3 at if_out over 0.6-2.6 us,
       and IIP3 = P_in - IM3 / 2, referred to 100 ohm.
   * - core_gain_*_db, core_pole_mhz, test_gain_db, psrr_table_db
     - The core's gain (transistors, model, table), the core's pole, the test path's gain
       and the supply transfer of the tables.
   * - out_dc_v, iref_pin_v, rfg_dc_v
     - The operating points of if_out, the iref pin and the RF gate pins.
   * - pair_gm1_ms, pair_iip3_gate_mv, gate_gain_db, core_c3
     - The on pair's gm1 and its input intercept at the gates, the gate network's gain and
       the core's cubic of the tables.

15 Device probes and the deck runner
------------------------------------

Extraction renumbers a leaf's devices and draws each finger as a device of its own, so no
bench names a device. The chain, psrr, cmfb and noise decks write a probe as
``@IDS path subckt model drains sources@`` (the summed channel current of every instance of
that model between those nets, in either order) or ``@DEV path subckt model drains sources
param@`` (one parameter of the first such instance). ``benches/deck.py`` runs such a deck as
a signoff command: it resolves each probe against the netlist that signoff hands it
(measure.devices), writes the deck with the corner's header and that netlist, saves every
probed vector when the deck saves selectively, puts the corner's parameters after the deck's
own, runs ngspice, fails on any error line, prints the figures and runs the deck's post
script. A probe that finds no device stops the run. ngspice's BSIM4 reports a device's id in
its own direction of conduction, so the fingers' currents add whatever terminal the netlist
names drain. The trim bench finds the aux pair and the DAC units the same way.

16 Leaf benches
---------------

Each drawn leaf has a bench of its own in its configuration, judged at tt and two extreme
corners on its extracted netlist. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bench
     - What it measures
   * - ``benches/rfcore_cell.sp``
     - The core with its CMFB and bias leaves, LO frozen in phase A, gain from an AC-coupled
       differential source on the gates to the IF nodes at 40 MHz into 0.3 pF a side; the
       pair source nodes' capacitance at 40 MHz with both tails off.
   * - ``benches/lobuf_cell.sp``
     - One buffer from a 0.42 V pp LO (50 ohm) into C_LO and a pair source node with two
       pair devices and a tail: the node's swing over 25-75 ns, out's levels and high time.
   * - ``benches/cmfb_cell.sp``
     - The common-mode loop of the amplifier, two load shares and a model of the IF
       common-mode node (13.9 kohm, 1.95 pF), broken at vcmfb: phase margin and UGB.
   * - ``benches/bias_cell.sp``
     - Copies of the RF tail on vbtail and vbtail2: their currents from a 10 uA iref, with
       every other level printed and held to a sane range.
   * - ``benches/iftest_cell.sp``
     - The switch's on-resistance at an IF common mode of 0.9 V, the path's resistance pin
       to IF node, and the open switch's capacitance on each IF node.
   * - ``benches/ifamp_cell.sp``, ``benches/idac_cell.sp``
     - The IF amplifier's gain at 10 MHz into its load at code 0; the DAC's differential
       nonlinearity over 30 seeds.
