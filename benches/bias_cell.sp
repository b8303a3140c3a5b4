Orpwell bias_cell: RF tail current set by vbtail from a 10 uA iref, the bias leaf alone
* ------------------------------------------------------------------
* bias_cell.sp  RF tail current and bias levels, leaf alone
* ------------------------------------------------------------------

* ---- supply and reference ----
vdd  vdd  0    {vdd}
iref vdd  iref 10u
xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias

* ---- copies of the RF tail (nfet 30/0.5, six fingers), drains at 0.35 V ----
* The core's 92 um gate resistor carries no DC current and is left out.
vtd  td  0 0.35
xmt  td  vbtail  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1
vtd2 td2 0 0.35
xmt2 td2 vbtail2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1

.control
op

* ---- operating point check ----
* No figure unless every level sits in its working range: a lost mirror
* would otherwise pass as a tail current that merely moved.
let vbtail_v  = v(vbtail)
let vbtail2_v = v(vbtail2)
let vbrf_v    = v(vbrf)
let vcmref_v  = v(vcmref)
let vbmain_v  = v(vbmain)
let vbcas_v   = v(vbcas)
let vbn_v     = v(vbn)
let vbload_v  = v(vbload)
let vbaux_v   = v(vbaux)
let vbp_dac_v = v(vbp_dac)
let vdd_v     = v(vdd)
print vdd_v vbtail_v vbtail2_v vbrf_v vcmref_v vbmain_v vbcas_v vbn_v vbload_v vbaux_v vbp_dac_v

let bad = 0
if (vbtail_v < 0.6) | (vbtail_v > 1.0)
  let bad = 1
end
if (vbtail2_v < vbtail_v) | (vbtail2_v > 1.1)
  let bad = 1
end
if (vbrf_v < 0.8) | (vbrf_v > vdd_v - 0.15)
  let bad = 1
end
if abs(vcmref_v / vdd_v - 0.6) > 0.02
  let bad = 1
end
if (vbmain_v < 0.8) | (vbmain_v > vdd_v - 0.15)
  let bad = 1
end
if (vbcas_v < vbmain_v) | (vbcas_v > vdd_v - 0.1)
  let bad = 1
end
if (vbn_v < 0.5) | (vbn_v > 1.1)
  let bad = 1
end
if (vbload_v < 0.08) | (vbload_v > vdd_v - 0.3)
  let bad = 1
end
if (vbaux_v < 0.3) | (vbaux_v > vdd_v - 0.5)
  let bad = 1
end
if (vbp_dac_v < 0.3) | (vbp_dac_v > vdd_v - 0.3)
  let bad = 1
end
if bad > 0
  echo "ERROR: bias_cell has no valid operating point (a level outside its working range)"
  quit 1
else
  * ---- tail currents against iref ----
  let itail_ua  = -1e6 * i(vtd)
  let itail2_ua = -1e6 * i(vtd2)
  let ratio     = itail_ua / 10
  print itail_ua itail2_ua ratio
end
.endc
.end
