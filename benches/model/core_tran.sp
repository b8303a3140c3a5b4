Orpwell model bench: core gain, LO running, -40 dBm at 2.48 GHz
* ------------------------------------------------------------------
* core_tran.sp  core gain with the LO running
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

.param vsup=1.5
vdd vdd 0 {vsup}
iref vdd iref 10u

* ---- RF -40 dBm (4.472 mV matched), LO 2.44 GHz, trim code, test path off ----
xrf rf_p rf_n rfg_p rfg_n rfenv amp=4.472m freq=2.48g
xlo lo_p lo_n loenv
xtr t0 t1 t2 t3 vdd trimenv code=@CODE@
xto ift_p ift_n test_en testoff
xld if_out ifload
xm rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 ift_p ift_n test_en vdd 0 orpwell

@CONTROL@
.end
