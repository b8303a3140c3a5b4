Orpwell startup: supply ramp 0 to vdd in 1 us, LO stopped, every node from 0 V
* ------------------------------------------------------------------
* startup.sp  start-up from a supply ramp, against the operating point
* ------------------------------------------------------------------
.include ../spice/orpwell.spice
.include env.spice

* ---- supply ramp and the macro ----
* DC value for the .op, the ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xenv rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 tip_out tin_out ten_out vdd macroenv code=0
xdut rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 tip_out tin_out ten_out vdd 0 orpwell

* ---- bias levels and self-biased nodes ----
.save v(if_out) v(xdut.xm.cm) v(vdd)
.save v(xdut.vbtail) v(xdut.vbtail2) v(xdut.xm.vbrf) v(xdut.xm.vcmref) v(xdut.xm.vbload)
.save v(xdut.xm.vbn) v(xdut.xm.vbcas) v(xdut.xm.vbmain) v(xdut.xm.vbaux) v(xdut.xm.vbp_dac)
.save v(xdut.vcmfb) v(xdut.xm.lo_a) v(xdut.xm.lo_b) v(xdut.xm.xlobufa.g1p) v(xdut.xm.xlobufb.g1p) v(xdut.xm.xlobufa.g2p) v(xdut.xm.xlobufb.g2p) v(xdut.xm.xlobufa.g3p) v(xdut.xm.xlobufb.g3p) v(xdut.xm.xlobufa.x4) v(xdut.xm.xlobufb.x4)
.save v(xdut.xm.xcore.sa) v(xdut.xm.xcore.sb)

.control
set wr_singlescale
set wr_vecnames

* ---- operating point at the full supply ----
op
set nodes = ( if_out xdut.xm.cm xdut.vbtail xdut.vbtail2 xdut.xm.vbrf xdut.xm.vcmref xdut.xm.vbload xdut.xm.vbn xdut.xm.vbcas xdut.xm.vbmain xdut.xm.vbaux xdut.xm.vbp_dac xdut.vcmfb xdut.xm.lo_a xdut.xm.lo_b xdut.xm.xlobufa.g1p xdut.xm.xlobufb.g1p xdut.xm.xlobufa.g2p xdut.xm.xlobufb.g2p xdut.xm.xlobufa.g3p xdut.xm.xlobufb.g3p xdut.xm.xlobufa.x4 xdut.xm.xlobufb.x4 xdut.xm.xcore.sa xdut.xm.xcore.sb )
* one place for each listed node
let vop = vector(25)
let k = 0
foreach n $nodes
  let vop[k] = v($n)
  let k = k + 1
end
if k <> length(vop)
  echo "ERROR: the node list and the vector differ in length"
  quit 1
end
let cm_op_v = v(xdut.xm.cm)
print cm_op_v

* ---- ramp from every node at 0 V ----
tran 5n 40u 0 20n uic
let vend = vector(25)
let k = 0
foreach n $nodes
  let vend[k] = v($n)[length(time) - 1]
  let k = k + 1
end
let op_diff_mv = 1000 * vecmax(abs(vend - op1.vop))
print op_diff_mv
wrdata startup.txt v(xdut.xm.cm) v(if_out)

* A wrong state settles too: the end of the record must be the operating point.
if op_diff_mv > 10
  echo "ERROR: the settled state differs from the operating point by more than 10 mV"
  quit 1
end
.endc
.end
