Orpwell rfcore_cell: RF core gain with the LO frozen in phase A, the cell alone
* ------------------------------------------------------------------
* rfcore_cell.sp  RF core frozen-phase gain, drawn cell alone
* ------------------------------------------------------------------

* ---- supply, bias and common-mode loop ----
* The core's supply runs through vddc so that its current can be read.
vdd   vdd  0    dc {vdd}
vddc  vdd  vddc dc 0
iref  vdd  iref 10u
xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias
xcmfb cm vcmref vcmfb vbn vdd 0 cmfb

* ---- LO frozen in phase A ----
* Pair A's tail on vbtail2 (through etail, so that the second run can turn it off), pair
* B's on vss; the LO inputs grounded.
etail ta   0 vbtail2 0 1
vlo_a lo_a 0 dc 0
vlo_b lo_b 0 dc 0

* ---- RF source, AC-coupled to the gates ----
* The gates take their bias from the core's own RG on vbrf.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
cbp sp rfg_p 100p
cbn sn rfg_n 100p

* ---- core and IF load ----
* 0.3 pF a side stands for the IF amplifier's input and the test path.
xdut rfg_p rfg_n lo_a lo_b if_p if_n cm vcmfb vbload vbrf ta 0 vddc 0 rfcore
clp if_p 0 0.3p
cln if_n 0 0.3p

* ---- test currents into the pair sources, off for the gain ----
isa 0 xdut.sa dc 0 ac 0
isb 0 xdut.sb dc 0 ac 0

.control
option numdgt=7

* ---- operating point, phase A ----
op
let cm_v     = v(cm)
let vcmref_v = v(vcmref)
let tga_v    = v(xdut.tga)
let tgb_v    = v(xdut.tgb)
let ifp_v    = v(if_p)
let ifn_v    = v(if_n)
let core_ua  = 1e6 * i(vddc)
print cm_v vcmref_v tga_v tgb_v ifp_v ifn_v core_ua
if abs(cm_v - vcmref_v) > 0.1
  echo "ERROR: rfcore_cell IF common mode more than 0.1 V off vcmref; no figures"
  quit 1
end

* ---- gain at 40 MHz, gates to IF nodes ----
ac lin 1 40meg 40meg
let gain_db = real(db((v(if_p) - v(if_n)) / (v(rfg_p) - v(rfg_n))))
print gain_db

* ---- pair A's tail off as well ----
* With both tail gates on vss the core must draw next to nothing: pair B's tail, whose
* gate sits on vss in both runs, carries no current.
alter @etail[gain] = 0
op
let off_ua = 1e6 * i(vddc)
print off_ua
if off_ua > 1
  echo "ERROR: rfcore_cell pair B's tail carries current (core draws over 1 uA with both tail gates on vss)"
  quit 1
end

* ---- pair-source capacitance, both pairs off ----
alter vsp acmag = 0
alter vsn acmag = 0
alter isa acmag = 1
ac lin 1 40meg 40meg
let c_sa_ff = 1e15 * imag(1 / v(xdut.sa)) / (2 * pi * 40e6)
print c_sa_ff
alter isa acmag = 0
alter isb acmag = 1
ac lin 1 40meg 40meg
let c_sb_ff = 1e15 * imag(1 / v(xdut.sb)) / (2 * pi * 40e6)
let c_sb_minus_sa_pct = 100 * (c_sb_ff - ac2.c_sa_ff) / ac2.c_sa_ff
print c_sb_ff c_sb_minus_sa_pct
.endc
.end
