Orpwell cmfb: loop gain of the core's common-mode feedback, LO frozen in each phase
* ------------------------------------------------------------------
* cmfb.sp  common-mode loop gain and IF poles, frozen phases
* ------------------------------------------------------------------
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 {vdd}

* ---- loop copies, phase A and phase B ----
* loop broken at vcmfb_o, closed at DC through vinj
xea rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 tip_a tin_a ten_a vdd macroenv code=15
xla rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 tip_a tin_a ten_a vdd 0 vbt2_a 0 vbt_a vbt2_a
+ ifp_a ifn_a ifp_a ifn_a cmo_a cml_a orpwell_body
vinja cml_a cmo_a dc 0 ac 1
iinja 0 cmo_a dc 0 ac 0
iifpa 0 ifp_a dc 0 ac 0
iifna 0 ifn_a dc 0 ac 0

xeb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 tip_b tin_b ten_b vdd macroenv code=15
xlb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 tip_b tin_b ten_b vdd 0 0 vbt2_b vbt_b vbt2_b
+ ifp_b ifn_b ifp_b ifn_b cmo_b cml_b orpwell_body
vinjb cml_b cmo_b dc 0 ac 1
iinjb 0 cmo_b dc 0 ac 0
iifpb 0 ifp_b dc 0 ac 0
iifnb 0 ifn_b dc 0 ac 0

* ---- common-mode impedance copies, load gates held ----
* The load gates follow the loop copy's DC through a controlled source and see no AC.
xeza rfg_pza rfg_nza lo_pza lo_nza out_za iref_za tza0 tza1 tza2 tza3 tip_za tin_za ten_za vdd macroenv code=15
xza rfg_pza rfg_nza lo_pza lo_nza out_za iref_za tza0 tza1 tza2 tza3 tip_za tin_za ten_za vdd 0 vbt2_za 0 vbt_za vbt2_za
+ ifp_za ifn_za ifp_za ifn_za cmo_za cml_za orpwell_body
ecza cml_za 0 cml_a 0 1
icpza 0 ifp_za dc 0 ac 0
icnza 0 ifn_za dc 0 ac 0

xezb rfg_pzb rfg_nzb lo_pzb lo_nzb out_zb iref_zb tzb0 tzb1 tzb2 tzb3 tip_zb tin_zb ten_zb vdd macroenv code=15
xzb rfg_pzb rfg_nzb lo_pzb lo_nzb out_zb iref_zb tzb0 tzb1 tzb2 tzb3 tip_zb tin_zb ten_zb vdd 0 0 vbt2_zb vbt_zb vbt2_zb
+ ifp_zb ifn_zb ifp_zb ifn_zb cmo_zb cml_zb orpwell_body
eczb cml_zb 0 cml_b 0 1
icpzb 0 ifp_zb dc 0 ac 0
icnzb 0 ifn_zb dc 0 ac 0

.control
option numdgt=7

* ---- operating point and phases ----
op
let ita_a = @IDS xla.xcore rfcore nfet_01v8 sa vss@
let itb_a = @IDS xla.xcore rfcore nfet_01v8 sb vss@
let ita_b = @IDS xlb.xcore rfcore nfet_01v8 sa vss@
let itb_b = @IDS xlb.xcore rfcore nfet_01v8 sb vss@
let i_pair_a_pha_ua = ita_a*1e6
let i_pair_b_pha_ua = itb_a*1e6
let i_pair_a_phb_ua = ita_b*1e6
let i_pair_b_phb_ua = itb_b*1e6
print i_pair_a_pha_ua i_pair_b_pha_ua i_pair_a_phb_ua i_pair_b_phb_ua
let cm_a = v(xla.cm)
let cm_b = v(xlb.cm)
let cm_za = v(xza.cm)
let cm_zb = v(xzb.cm)
print cm_a cm_b cm_za cm_zb v(cmo_a) v(cmo_b) v(xla.vcmref)
if (ita_a < 10*abs(itb_a)) | (itb_b < 10*abs(ita_b)) | (ita_a < 100e-6) | (itb_b < 100e-6)
  echo "ERROR: the two frozen phases do not differ (tail currents above); no figures"
  quit 1
end
if (abs(cm_a - 0.9) > 0.15) | (abs(cm_b - 0.9) > 0.15) | (abs(cm_za - cm_a) > 0.02) | (abs(cm_zb - cm_b) > 0.02)
  echo "ERROR: IF common mode off its level (operating point not converged or loop stuck); no figures"
  quit 1
end

* ---- run 1: series voltage injection ----
ac dec 40 10k 2g
let tv_a = -v(cmo_a)/v(cml_a)
let tv_b = -v(cmo_b)/v(cml_b)

* ---- run 2: shunt current injection ----
* i(vinj) flows from the load side to the driver side.
alter @vinja[acmag] = 0
alter @vinjb[acmag] = 0
alter @iinja[acmag] = 1
alter @iinjb[acmag] = 1
ac dec 40 10k 2g
let iy_a = -i(vinja)
let iy_b = -i(vinjb)
let ti_a = (1 - iy_a)/iy_a
let ti_b = (1 - iy_b)/iy_b
let t_a = (ac1.tv_a*ti_a - 1)/(ac1.tv_a + ti_a + 2)
let t_b = (ac1.tv_b*ti_b - 1)/(ac1.tv_b + ti_b + 2)
let tdb_a = db(t_a)
let tdb_b = db(t_b)
let tph_a = 180/pi*cph(t_a)
let tph_b = 180/pi*cph(t_b)
meas ac ugb_a when tdb_a=0 fall=1
meas ac ugb_b when tdb_b=0 fall=1
meas ac ph_a find tph_a when tdb_a=0 fall=1
meas ac ph_b find tph_b when tdb_b=0 fall=1
meas ac dc_gain_a_db find tdb_a at=10k
meas ac dc_gain_b_db find tdb_b at=10k
meas ac dc_ph_a find tph_a at=10k
meas ac dc_ph_b find tph_b at=10k
* negative feedback at 10 kHz
if (abs(dc_ph_a) > 20) | (abs(dc_ph_b) > 20) | (dc_gain_a_db < 20) | (dc_gain_b_db < 20)
  echo "ERROR: loop gain not positive or too low at 10 kHz (feedback sign or bias); no figures"
  quit 1
end
let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let pm_deg = min(pm_a, pm_b)
let ugb_mhz = max(ugb_a, ugb_b)/1e6
print pm_a pm_b pm_deg ugb_mhz

* ---- run 3: common-mode pole, load gates held ----
alter @iinja[acmag] = 0
alter @iinjb[acmag] = 0
alter @icpza[acmag] = 0.5
alter @icnza[acmag] = 0.5
alter @icpzb[acmag] = 0.5
alter @icnzb[acmag] = 0.5
ac dec 40 10k 2g
let zc_a = db((v(ifp_za) + v(ifn_za))/2)
let zc_b = db((v(ifp_zb) + v(ifn_zb))/2)
meas ac zc0_a find zc_a at=10k
meas ac zc0_b find zc_b at=10k
let zc3_a = zc0_a - 3.0103
let zc3_b = zc0_b - 3.0103
meas ac cmp_a when zc_a=zc3_a fall=1
meas ac cmp_b when zc_b=zc3_b fall=1
let r_cm_a_kohm = 10^(zc0_a/20)/1e3
let r_cm_b_kohm = 10^(zc0_b/20)/1e3
let cm_pole_mhz = min(cmp_a, cmp_b)/1e6
print r_cm_a_kohm r_cm_b_kohm cm_pole_mhz

* ---- run 4: differential IF pole, loop closed ----
alter @icpza[acmag] = 0
alter @icnza[acmag] = 0
alter @icpzb[acmag] = 0
alter @icnzb[acmag] = 0
alter @iifpa[acmag] = 0.5
alter @iifna[acmag] = -0.5
alter @iifpb[acmag] = 0.5
alter @iifnb[acmag] = -0.5
ac dec 40 100k 2g
let zd_a = db(v(ifp_a) - v(ifn_a))
let zd_b = db(v(ifp_b) - v(ifn_b))
meas ac zd0_a find zd_a at=100k
meas ac zd0_b find zd_b at=100k
let zd3_a = zd0_a - 3.0103
let zd3_b = zd0_b - 3.0103
meas ac ifp_pole_a when zd_a=zd3_a fall=1
meas ac ifp_pole_b when zd_b=zd3_b fall=1
let r_diff_a_kohm = 10^(zd0_a/20)/1e3
let r_diff_b_kohm = 10^(zd0_b/20)/1e3
let if_pole_mhz = min(ifp_pole_a, ifp_pole_b)/1e6
print r_diff_a_kohm r_diff_b_kohm if_pole_mhz
.endc
.end
