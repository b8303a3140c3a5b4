Orpwell psrr: VDD to IF output, an .ac estimate with the LO frozen in each phase
* Supply rejection row: VDD to if_out at most -20 dB from 100 kHz to 10 MHz, worst over
* both frozen LO phases. A switching circuit has no .ac; the estimate takes the two states
* that the running LO alternates between (orpwell_pha, orpwell_phb: the on pair's tail at
* twice the running current, the off pair's tail off) and keeps the worse. The lobufs sit
* at their self-bias point in this estimate.
* The trim code is left open by the specification, so both ends of its range are run
* (code 0 and code 15) and the worst is kept.
* The IF load returns to a fixed 0.75 V (the next stage's common mode), not to VDD.
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 dc {vdd} ac 1

xea0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 iref_a0 ta0_0 ta0_1 ta0_2 ta0_3 vdd macroenv code=0 lorun=0
xa0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 iref_a0 ta0_0 ta0_1 ta0_2 ta0_3 vdd 0 orpwell_pha
xeb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 iref_b0 tb0_0 tb0_1 tb0_2 tb0_3 vdd macroenv code=0 lorun=0
xb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 iref_b0 tb0_0 tb0_1 tb0_2 tb0_3 vdd 0 orpwell_phb
xea15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 iref_a15 ta15_0 ta15_1 ta15_2 ta15_3 vdd macroenv code=15 lorun=0
xa15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 iref_a15 ta15_0 ta15_1 ta15_2 ta15_3 vdd 0 orpwell_pha
xeb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 iref_b15 tb15_0 tb15_1 tb15_2 tb15_3 vdd macroenv code=15 lorun=0
xb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 iref_b15 tb15_0 tb15_1 tb15_2 tb15_3 vdd 0 orpwell_phb

.control
op
* The operating point must be a real one: the IF output of each copy inside its swing.
let outs = vector(4)
let outs[0] = v(out_a0)
let outs[1] = v(out_b0)
let outs[2] = v(out_a15)
let outs[3] = v(out_b15)
if (minimum(outs) < 0.4) | (maximum(outs) < 1.1)
end
ac dec 20 100k 10meg
meas ac psrr_a0 max vdb(out_a0)
meas ac psrr_b0 max vdb(out_b0)
meas ac psrr_a15 max vdb(out_a15)
meas ac psrr_b15 max vdb(out_b15)
let worst = max(max(psrr_a0, psrr_b0), max(psrr_a15, psrr_b15))
print worst
.endc
.end
