Orpwell model bench: RF pair DC transfer, LO frozen in phase A
* ------------------------------------------------------------------
* core_dc.sp  RF pair DC transfer, LO frozen in phase A
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

* ---- settings ----
* vip, vin: the IF nodes' operating point, held through rh = 1 ohm (1 tohm frees them)
.param vsup=1.5 rh=1e12 vip=0.9 vin=0.9
vsup vdd 0 {vsup}
iref vdd iref 10u

* ---- LO stopped, code 0, test path off, IF load ----
xlo lo_p lo_n lostop
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
xto ift_p ift_n test_en testoff
xld out ifload

* ---- the die, pair A on ----
xa rfg_p rfg_n lo_p lo_n out iref t0 t1 t2 t3 ift_p ift_n test_en vdd 0 orpwell_pha

* ---- gates forced about the RF bias, IF nodes held ----
vdm dm 0 dc 0
egp rfg_p xa.xm.vbrf dm 0 0.5
egn rfg_n xa.xm.vbrf dm 0 -0.5
vhp xa.if_p hp dc 0
rhp hp hpv {rh}
vhpv hpv 0 dc {vip}
vhn xa.if_n hn dc 0
rhn hn hnv {rh}
vhnv hnv 0 dc {vin}

@CONTROL@
.end
