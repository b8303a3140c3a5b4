Orpwell chain: the whole macro with the LO running, core gain (transient) and IF amplifier gain (.ac)
* ------------------------------------------------------------------
* chain.sp  whole macro, LO running: gain, power, LO drive
* ------------------------------------------------------------------
.include ../spice/orpwell.spice
.include env.spice
.param lopp=0.6 frf=2.48g
* the direct run at the nominal LO level only
.csparam direct_run={abs(lopp-0.6) < 0.001 ? 1 : 0}

* ---- supply, pins and environment ----
vdd vdd 0 {vdd}
iref vdd iref 10u
* -40 dBm tone, 4.472 mV matched
xrf rf_p rf_n rfg_p rfg_n rfenv amp=4.472m freq={frf} acmag=1
xlo lo_p lo_n loenv vpp={lopp}
xld if_out ifload
* full scale, lowest IF amplifier gain
xtr t0 t1 t2 t3 vdd trimenv code=15
* .ac drive of the IF amplifier
vip amp_p if_p dc 0 ac 0.5
vin amp_n if_n dc 0 ac 0.5 180
xto ift_p ift_n test_en testoff

* ---- the macro, both tails on vbtail ----
xm rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 ift_p ift_n test_en vdd 0
+ vbt vbt vbt vbt2 if_p if_n amp_p amp_n vcmfb vcmfb orpwell_body

* ---- saved vectors ----
.save v(vdd) v(if_p) v(if_n) v(rf_p) v(rf_n) v(xm.xcore.sa) v(xm.xcore.sb) i(vdd) v(xm.cm) v(if_out)
.save v(amp_p) v(amp_n) v(rfg_p) v(rfg_n) v(vcmfb) v(xm.vcmref) v(xm.vbload) v(xm.vbrf)
.save v(xm.lo_a)

.control
set wr_singlescale
set wr_vecnames
* Write 12 digits: time points can lie 1e-15 s apart, and two printed alike void the record.
option numdgt=12

* ---- operating point ----
op
let vcm_op = v(xm.cm)
let vout_op = v(if_out)
let vsa_op = v(xm.xcore.sa)
let vdsat_t = @DEV xm.xcore rfcore nfet_01v8 sa vss vdsat@
set vdsat_v = "$&vdsat_t"
* lobuf supply: MNR carries all of RRN's current, the pfets the rest
let lobuf_i = @IDS xm.xlobufa lobuf pfet_01v8 * vdd@ + @IDS xm.xlobufa lobuf nfet_01v8 bn vss@
let lobuf_i = lobuf_i + @IDS xm.xlobufb lobuf pfet_01v8 * vdd@ + @IDS xm.xlobufb lobuf nfet_01v8 bn vss@
let lobuf_stop_ua = lobuf_i*1e6
print lobuf_stop_ua vcm_op vout_op vsa_op vdsat_t v(vcmfb) v(xm.vcmref) v(xm.vbload) v(xm.vbrf) v(if_p) v(if_n)
if (vcm_op < 0.6) | (vcm_op > 1.2) | (vout_op < 0.3) | (vout_op > 1.3) | (vsa_op < 0.1)
  echo "ERROR: chain operating point outside its range (not converged or stuck); no figures"
  quit 1
end

* ---- transient: LO running, RF tone ----
tran 2p 75n 0 10p
let psup = -i(vdd)*v(vdd)
meas tran power_w avg psup from=25n to=75n
meas tran sa_min min v(xm.xcore.sa) from=25n to=75n
meas tran sb_min min v(xm.xcore.sb) from=25n to=75n
let power_mw = power_w*1000
let tail_margin_mv = (min(sa_min, sb_min) - $vdsat_v)*1000
print power_mw tail_margin_mv

* ---- LO drive: source peak, lobuf swing and current ----
meas tran sa_max max v(xm.xcore.sa) from=0 to=75n
meas tran sb_max max v(xm.xcore.sb) from=0 to=75n
meas tran loa_min min v(xm.lo_a) from=25n to=75n
meas tran loa_max max v(xm.lo_a) from=25n to=75n
* lobuf supply: MNR carries all of RRN's current, the pfets the rest
let lobuf_i = @IDS xm.xlobufa lobuf pfet_01v8 * vdd@ + @IDS xm.xlobufa lobuf nfet_01v8 bn vss@
let lobuf_i = lobuf_i + @IDS xm.xlobufb lobuf pfet_01v8 * vdd@ + @IDS xm.xlobufb lobuf nfet_01v8 bn vss@
meas tran lobuf_run_a avg lobuf_i from=25n to=75n
let sa_max_v = max(sa_max, sb_max)
let lobuf_run_ua = lobuf_run_a*1e6
print sa_max_v lobuf_run_ua

* ---- records for chain_post.py ----
let ia = @IDS xm.xcore rfcore nfet_01v8 if_p|if_n sa@
let ib = @IDS xm.xcore rfcore nfet_01v8 if_p|if_n sb@
wrdata chain_pairs.txt ia ib
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
wrdata chain_tran.txt ifd rfd v(if_out)

* ---- .ac: IF amplifier gain at 10 MHz ----
alter @v.xrf.vsp[acmag] = 0
alter @v.xrf.vsn[acmag] = 0
ac lin 1 10meg 10meg
let ifamp_gain_db = db(v(if_out)/(v(amp_p) - v(amp_n)))
let ifamp_gain_db = real(ifamp_gain_db)
print ifamp_gain_db
echo "ifamp_gain_db = $&ifamp_gain_db" > chain_ac.txt

* ---- .ac: gate network, gates over pins ----
alter @v.xrf.vsp[acmag] = 0.5
alter @v.xrf.vsn[acmag] = 0.5
alter @vip[acmag] = 0
alter @vin[acmag] = 0
ac lin 1 2.44g 2.44g
let gate_boost_db = real(db((v(rfg_p) - v(rfg_n))/(v(rf_p) - v(rf_n))))
print gate_boost_db
ac lin 1 7.32g 7.32g
let gate_3lo_db = real(db((v(rfg_p) - v(rfg_n))/(v(rf_p) - v(rf_n))))
print gate_3lo_db

* ---- direct gain: RF 2.45 GHz, 10 MHz at if_out ----
if direct_run > 0.5
  alterparam frf=2.45g
  reset
  tran 2p 150n 0 10p
  let ampcm = (v(amp_p) + v(amp_n))/2
  meas tran ampcm_min min ampcm from=50n to=150n
  meas tran ampcm_max max ampcm from=50n to=150n
  let if_cm_ripple_mv = (ampcm_max - ampcm_min)*1000
  print if_cm_ripple_mv
  let rfd = v(rf_p) - v(rf_n)
  wrdata chain_direct.txt v(if_out) rfd
end
.endc
.end
