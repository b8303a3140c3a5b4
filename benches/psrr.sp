Orpwell psrr: VDD to IF output, an .ac estimate with the LO frozen in each phase
* ------------------------------------------------------------------
* psrr.sp  supply to IF output, both frozen LO phases
* ------------------------------------------------------------------
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 dc {vdd} ac 1

* ---- phase A and B at codes 0 and 15 ----
xea0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 iref_a0 ta0_0 ta0_1 ta0_2 ta0_3 tip_a0 tin_a0 ten_a0 vdd macroenv code=0
xa0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 iref_a0 ta0_0 ta0_1 ta0_2 ta0_3 tip_a0 tin_a0 ten_a0 vdd 0 orpwell_pha
xeb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 iref_b0 tb0_0 tb0_1 tb0_2 tb0_3 tip_b0 tin_b0 ten_b0 vdd macroenv code=0
xb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 iref_b0 tb0_0 tb0_1 tb0_2 tb0_3 tip_b0 tin_b0 ten_b0 vdd 0 orpwell_phb
xea15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 iref_a15 ta15_0 ta15_1 ta15_2 ta15_3 tip_a15 tin_a15 ten_a15 vdd macroenv code=15
xa15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 iref_a15 ta15_0 ta15_1 ta15_2 ta15_3 tip_a15 tin_a15 ten_a15 vdd 0 orpwell_pha
xeb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 iref_b15 tb15_0 tb15_1 tb15_2 tb15_3 tip_b15 tin_b15 ten_b15 vdd macroenv code=15
xb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 iref_b15 tb15_0 tb15_1 tb15_2 tb15_3 tip_b15 tin_b15 ten_b15 vdd 0 orpwell_phb

.control
* ---- operating point of each copy ----
op
let cmerr = abs(v(xa0.xm.cm) - v(xa0.xm.vcmref))
if (cmerr > 0.05) | (v(out_a0) < 0.45) | (v(out_a0) > 1.05)
  echo "ERROR: psrr copy a0 has no valid operating point (cm off its reference, or if_out outside its swing)"
  quit 1
end
let cmerr = abs(v(xb0.xm.cm) - v(xb0.xm.vcmref))
if (cmerr > 0.05) | (v(out_b0) < 0.45) | (v(out_b0) > 1.05)
  echo "ERROR: psrr copy b0 has no valid operating point (cm off its reference, or if_out outside its swing)"
  quit 1
end
let cmerr = abs(v(xa15.xm.cm) - v(xa15.xm.vcmref))
if (cmerr > 0.05) | (v(out_a15) < 0.45) | (v(out_a15) > 1.05)
  echo "ERROR: psrr copy a15 has no valid operating point (cm off its reference, or if_out outside its swing)"
  quit 1
end
let cmerr = abs(v(xb15.xm.cm) - v(xb15.xm.vcmref))
if (cmerr > 0.05) | (v(out_b15) < 0.45) | (v(out_b15) > 1.05)
  echo "ERROR: psrr copy b15 has no valid operating point (cm off its reference, or if_out outside its swing)"
  quit 1
end

* ---- tail currents in each phase ----
* The off pair has no other DC path, so its tail current is the pair's.
let ia_pha = @IDS xa0.xm.xcore rfcore nfet_01v8 sa vss@
let ib_pha = @IDS xa0.xm.xcore rfcore nfet_01v8 sb vss@
let ia_phb = @IDS xb0.xm.xcore rfcore nfet_01v8 sa vss@
let ib_phb = @IDS xb0.xm.xcore rfcore nfet_01v8 sb vss@
let tail_a_pha_ua = ia_pha * 1e6
let tail_b_pha_ua = ib_pha * 1e6
let tail_a_phb_ua = ia_phb * 1e6
let tail_b_phb_ua = ib_phb * 1e6
print tail_a_pha_ua tail_b_pha_ua tail_a_phb_ua tail_b_phb_ua
* phases must differ
if (tail_a_pha_ua < 10 * abs(tail_b_pha_ua) + 1) | (tail_b_phb_ua < 10 * abs(tail_a_phb_ua) + 1)
  echo "ERROR: the two frozen phases do not differ (tail currents above); no figures"
  quit 1
end

* ---- .ac from vdd, worst copy ----
ac dec 20 100k 10meg
meas ac psrr_a0 max vdb(out_a0) from=100k to=10meg
meas ac psrr_b0 max vdb(out_b0) from=100k to=10meg
meas ac psrr_a15 max vdb(out_a15) from=100k to=10meg
meas ac psrr_b15 max vdb(out_b15) from=100k to=10meg
let psrr_db = psrr_a0
if psrr_b0 > psrr_db
  let psrr_db = psrr_b0
end
if psrr_a15 > psrr_db
  let psrr_db = psrr_a15
end
if psrr_b15 > psrr_db
  let psrr_db = psrr_b15
end
print psrr_db
.endc
.end
