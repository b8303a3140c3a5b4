Orpwell trim: production trim of the whole macro through its test pins
* ------------------------------------------------------------------
* trim.sp  production trim of the whole macro through its test pins
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

* ---- tester settings ----
* vsup: supply, 1.5 V for the search, the corner's for the held run
* ain: each tone's differential peak EMF, scaled per code for 100 mV at if_out
* b0..b3: trim code bits
.param vsup=1.5 ain=0 b0=0 b1=0 b2=0 b3=0
vsup vdd 0 {vsup}
iref vdd iref 10u

* ---- RF pins terminated, LO stopped ----
xrf rf_p rf_n rfg_p rfg_n rfenv
xlo lo_p lo_n lostop

* ---- trim pins, static CMOS levels through 1 kohm ----
vt0 t0 0 {b0*vsup}
rt0 t0 trim0 1k
vt1 t1 0 {b1*vsup}
rt1 t1 trim1 1k
vt2 t2 0 {b2*vsup}
rt2 t2 trim2 1k
vt3 t3 0 {b3*vsup}
rt3 t3 trim3 1k

* ---- test_en high through 1 kohm ----
vte te 0 {vsup}
rte te test_en 1k

* ---- two-tone into ift_p/ift_n, 50 ohm a side about 0.75 V ----
vcmt cmt 0 0.75
v1p p1 cmt dc 0 ac 0.5 sin(0 {ain/2} 9.5meg)
v2p sp p1 dc 0 sin(0 {ain/2} 10.5meg)
v1n n1 cmt dc 0 ac 0.5 180 sin(0 {-ain/2} 9.5meg)
v2n sn n1 dc 0 sin(0 {-ain/2} 10.5meg)
rsp sp ift_p 50
rsn sn ift_n 50

* ---- IF load ----
xld out ifload

* ---- the die ----
xm rfg_p rfg_n lo_p lo_n out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd 0 orpwell

@CONTROL@
.end
