Orpwell lo_running: IM3 at one trim code with the LO running and an RF two-tone
* ------------------------------------------------------------------
* lo_running.sp  IM3 at one code with the LO running and an RF two-tone
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

.param b0=@B0@ b1=@B1@ b2=@B2@ b3=@B3@ emf=@EMF@
vdd vdd 0 1.5
iref vdd iref 10u

* ---- RF two-tone at LO + 9.5 and LO + 10.5 MHz, 100 ohm ----
* emf: peak a side and a tone, 4.472 mV at -40 dBm
.param lg=10n rl={2*3.14159265*2.44g*lg/10}
v1p s1p 0 sin(0 {emf} 2.4495g)
v2p sp s1p sin(0 {emf} 2.4505g)
v1n s1n 0 sin(0 {-emf} 2.4495g)
v2n sn s1n sin(0 {-emf} 2.4505g)
rsp sp sp1 50
rsn sn sn1 50
cbp sp1 rf_p 10p
cbn sn1 rf_n 10p
lgp rf_p lgp1 {lg}
rlp lgp1 rfg_p {rl}
lgn rf_n lgn1 {lg}
rln lgn1 rfg_n {rl}

* ---- LO running, test path off, code pins, load ----
xlo lo_p lo_n loenv
xto ift_p ift_n test_en testoff
vt0 t0 0 {b0*1.5}
rt0 t0 trim0 1k
vt1 t1 0 {b1*1.5}
rt1 t1 trim1 1k
vt2 t2 0 {b2*1.5}
rt2 t2 trim2 1k
vt3 t3 0 {b3*1.5}
rt3 t3 trim3 1k
xld out ifload

* ---- the die ----
xm rfg_p rfg_n lo_p lo_n out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd 0 orpwell

.save v(out) v(xm.if_p) v(xm.if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- transient and record ----
tran 5p @TSTOP@ 0 20p
let ifd = v(xm.if_p) - v(xm.if_n)
wrdata @OUT@ v(out) ifd
.endc
.end
