* ------------------------------------------------------------------
* env.spice  bench models around the macro's pins
* ------------------------------------------------------------------

* ---- RF source and gate inductors ----
* amp: peak EMF a side; acmag: differential AC EMF
.subckt rfenv rf_p rf_n rfg_p rfg_n amp=0 freq=2.48g acmag=0 lg=10n
* r_L for Q = 10 at 2.44 GHz
.param rl={2*3.14159265*2.44g*lg/10}
vsp sp  0      dc 0 ac {acmag/2} sin(0 {amp} {freq} 0 0 0)
vsn sn  0      dc 0 ac {acmag/2} 180 sin(0 {amp} {freq} 0 0 180)
rsp sp  sp1    50
rsn sn  sn1    50
cbp sp1 rf_p   10p
cbn sn1 rf_n   10p
lgp rf_p lgp1  {lg}
rlp lgp1 rfg_p {rl}
lgn rf_n lgn1  {lg}
rln lgn1 rfg_n {rl}
.ends rfenv

* ---- LO running, 50 ps 10-90 edges ----
.subckt loenv lo_p lo_n flo=2.44g vpp=0.6
.param tp={1/flo} tr=62.5p
vlp lp 0 pulse({-vpp/2} {vpp/2} 0 {tr} {tr} {tp/2-tr} {tp})
vln ln 0 pulse({vpp/2} {-vpp/2} 0 {tr} {tr} {tp/2-tr} {tp})
rlp lp lo_p 50
rln ln lo_n 50
.ends loenv

* ---- LO stopped ----
* No source here: a pulse source of zero swing still sets a breakpoint at every LO edge
* and slows a long transient to picosecond steps.
.subckt lostop lo_p lo_n
rlp lo_p 0 50
rln lo_n 0 50
.ends lostop

* ---- IF load, fixed 0.75 V return ----
.subckt ifload out
vcml vcml 0   0.75
rl   out vcml 10k
cl   out vcml 2p
.ends ifload

* ---- trim pins, CMOS levels through 1 kohm ----
.subckt trimenv t0 t1 t2 t3 vdd code=0
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k
eb0 b0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
eb1 b1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
eb2 b2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
eb3 b3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
.ends trimenv

* ---- IF test path off ----
.subckt testoff ift_p ift_n test_en
vtp ift_p   0 0
vtn ift_n   0 0
rte test_en 0 1k
.ends testoff

* ---- every pin at once, LO stopped ----
.subckt macroenv rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 ift_p ift_n test_en vdd
+ code=0 amp=0 acmag=0 freq=2.48g
iref vdd iref 10u
xrf rf_p rf_n rfg_p rfg_n rfenv amp={amp} acmag={acmag} freq={freq}
xlo lo_p lo_n lostop
xtr t0 t1 t2 t3 vdd trimenv code={code}
xto ift_p ift_n test_en testoff
xld if_out ifload
.ends macroenv
