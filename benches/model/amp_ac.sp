Orpwell model bench: IF amplifier .ac into its load, every code
* ------------------------------------------------------------------
* amp_ac.sp  IF amplifier .ac into its load, every code
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

* ---- settings ----
.param vsup=1.5 b0=0 b1=0 b2=0 b3=0
vsup vdd 0 {vsup}
iref vdd iref 10u

* ---- RF terminated, LO stopped, test path off ----
xrf rf_p rf_n rfg_p rfg_n rfenv
xlo lo_p lo_n lostop
xto ift_p ift_n test_en testoff

* ---- trim pins through 1 kohm ----
vt0 t0 0 {b0*vsup}
rt0 t0 trim0 1k
vt1 t1 0 {b1*vsup}
rt1 t1 trim1 1k
vt2 t2 0 {b2*vsup}
rt2 t2 trim2 1k
vt3 t3 0 {b3*vsup}
rt3 t3 trim3 1k

* ---- IF load ----
xld out ifload

* ---- the die, the IF amplifier driven at 0 V series sources ----
vip amp_p if_p dc 0 ac 0.5
vin amp_n if_n dc 0 ac 0.5 180
xm rfg_p rfg_n lo_p lo_n out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd 0
+ vbt vbt vbt vbt2 if_p if_n amp_p amp_n vcmfb vcmfb orpwell_body

@CONTROL@
.end
