Orpwell cmfb_cell: common-mode loop phase margin, the drawn cell alone with a model of the IF node
* ------------------------------------------------------------------
* cmfb_cell.sp  CMFB loop margin, drawn cell alone
* ------------------------------------------------------------------

* ---- IF common-mode node model ----
* The IF nodes' common mode is one node, ifc, fed by both CMFB load shares. The fixed
* load share and the pairs stand as a current sink (the shares' 2 x 80 uA at tt) and
* r_if || c_if, returned to a 0.9 V level so that r_if carries no current at balance.
* The macro's loop bench (cmfb, tt, schematic) reads the core's common-mode node with
* the share gates held as 3.64 kohm with its pole at 22.3 MHz (1.96 pF). The two shares
* add 4.95 kohm of their own, so r_if and c_if give the same here (r_cm_kohm, cm_pole_mhz).
.param r_if=13.9k c_if=1.95p i_if=160u

vdd vdd 0 dc {vdd}

* ---- vcmref and vbn ----
* divider 2:3 of vdd, 0.9 V at 1.5 V
xrref1 vdd vcmref 0 sky130_fd_pr__res_high_po_0p35 W=0.35 L=40 mult=1 m=1
xrref2 vcmref 0 0 sky130_fd_pr__res_high_po_0p35 W=0.35 L=60 mult=1 m=1
* diode 2/1 at 10 uA, so that MT (1/1) takes 5 uA
ibn vdd vbn 10u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---- loop: cell, load shares, IF node, shunt halves back to cm ----
* broken at vcmfb, closed at DC through vinj
xdut cm vcmref cmo vbn vdd 0 cmfb
vinj cml cmo dc 0 ac 1
iinj 0 cmo dc 0 ac 0
xmcp ifc cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmcn ifc cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vlevel level 0 dc 0.9
iif ifc 0 dc {i_if}
rif ifc level {r_if}
cif ifc 0 {c_if}
xrsp ifc cm 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1
xrsn ifc cm 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1

* ---- impedance copy of the IF node, share gates held ----
* The share gates follow the loop's DC through a controlled source and see no AC.
ecz clz 0 cml 0 1
xmczp ifz clz vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmczn ifz clz vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
iifz ifz 0 dc {i_if}
rifz ifz level {r_if}
cifz ifz 0 {c_if}
iz 0 ifz dc 0 ac 0

.control
option numdgt=7

* ---- operating point ----
op
let if_cm = v(ifc)
let vcmfb_v = v(cmo)
let vcmref_v = v(vcmref)
let vbn_v = v(vbn)
let ifz_cm = v(ifz)
print if_cm ifz_cm vcmfb_v vcmref_v vbn_v
if (abs(if_cm - 0.9) > 0.15) | (abs(ifz_cm - if_cm) > 0.02)
  echo "ERROR: IF common mode off its 0.9 V level (operating point not converged or loop stuck); no figures"
  quit 1
end

* ---- run 1: series voltage injection ----
ac dec 40 10k 2g
let tv = -v(cmo)/v(cml)

* ---- run 2: shunt current injection ----
* i(vinj) flows from the load side to the driver side.
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 2g
let iy = -i(vinj)
let ti = (1 - iy)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0 fall=1
meas ac ph_ugb find tph when tdb=0 fall=1
meas ac dc_gain_db find tdb at=10k
meas ac dc_ph find tph at=10k
* negative feedback at 10 kHz
if (abs(dc_ph) > 20) | (dc_gain_db < 20)
  echo "ERROR: loop gain not positive or too low at 10 kHz (feedback sign or bias); no figures"
  quit 1
end
let pm_deg = 180 + ph_ugb
let ugb_mhz = ugb/1e6
print dc_gain_db pm_deg ugb_mhz

* ---- run 3: the IF node model, share gates held ----
alter @iinj[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 10k 2g
let zc = db(v(ifz))
meas ac zc0 find zc at=10k
let zc3 = zc0 - 3.0103
meas ac cmp when zc=zc3 fall=1
let r_cm_kohm = 10^(zc0/20)/1e3
let cm_pole_mhz = cmp/1e6
print r_cm_kohm cm_pole_mhz
.endc
.end
