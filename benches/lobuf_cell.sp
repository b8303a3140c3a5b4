Orpwell lobuf_cell: LO buffer driving a pair source node through C_LO, the drawn cell alone
* ------------------------------------------------------------------
* lobuf_cell.sp  LO buffer source-node swing at the lowest LO
* ------------------------------------------------------------------
.include env.spice

* ---- supply, the cell's own through vcell ----
vdd   vdd 0    dc {vdd}
vcell vdd vddc dc 0

* ---- LO at the range's low end, 0.42 V pp a side from 50 ohm ----
xlo lo_p lo_n loenv vpp=0.42

* ---- buffer ----
xdut lo_p out vddc 0 lobuf

* ---- pair source node: C_LO, its shunt MIM, two pair devices, the tail ----
xclo sa out sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcsa sa 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
vg  g 0 dc 1.1
vd  d 0 dc 0.9
xm1 d g sa 0 sky130_fd_pr__nfet_01v8 L=0.3 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
+ nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 mult=1 m=1
xm2 d g sa 0 sky130_fd_pr__nfet_01v8 L=0.3 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
+ nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 mult=1 m=1
* tail 30/0.5 on a 1/0.5 replica at 10 uA, about 300 uA
itail vdd tg 10u
xmr tg tg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmt sa tg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
+ nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1

* ---- saved vectors ----
.save v(vdd) v(out) v(sa) i(vcell) v(xdut.x1) v(xdut.x3) v(xdut.x4)

.control
* ---- transient, LO running ----
tran 2p 75n 0 10p
let vhalf = v(vdd)[0] / 2

* ---- out toggles: crossings of vdd/2 in 25-75 ns ----
let window = (time ge 25n) * (time le 75n)
let above = v(out) gt vhalf
let points = length(above)
let edges = abs(above[1,points-1] - above[0,points-2]) * window[1,points-1]
let out_crossings = mean(edges) * length(edges)
print out_crossings
if out_crossings < 100
  echo "ERROR: lobuf_cell: out does not toggle (fewer than 100 crossings of vdd/2 in 25-75 ns)"
  quit 1
end

* ---- source-node swing, out levels, duty, supply current ----
meas tran sa_min min v(sa) from=25n to=75n
meas tran sa_max max v(sa) from=25n to=75n
meas tran out_low min v(out) from=25n to=75n
meas tran out_high max v(out) from=25n to=75n
meas tran duty avg above from=25n to=75n
meas tran cell_a avg i(vcell) from=25n to=75n
let sa_pp = sa_max - sa_min
let duty_pct = 100 * duty
let cell_ma = 1000 * cell_a
print sa_pp out_low out_high duty_pct cell_ma

* ---- inner stages, for the record ----
meas tran x1_min min v(xdut.x1) from=25n to=75n
meas tran x1_max max v(xdut.x1) from=25n to=75n
meas tran x3_min min v(xdut.x3) from=25n to=75n
meas tran x3_max max v(xdut.x3) from=25n to=75n
meas tran x4_min min v(xdut.x4) from=25n to=75n
meas tran x4_max max v(xdut.x4) from=25n to=75n
let x1_pp = x1_max - x1_min
let x3_pp = x3_max - x3_min
let x4_pp = x4_max - x4_min
print x1_pp x3_pp x4_pp
.endc
.end
