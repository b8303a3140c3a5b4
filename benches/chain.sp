Orpwell chain: the whole macro with the LO running, core gain (transient) and IF amplifier gain (.ac)
* Conversion gain row (the specification, Binding rows; the architecture, Benches: chain),
* composed of two measurements on transistors:
*  1. core_gain_db: transient, 75 ns, LO 2.44 GHz (50 ps 10-90 edges, 0.6 V peak to peak each
*     side, 50 ohm), RF a -40 dBm tone at 2.48 GHz from a 100 ohm differential source through
*     the bench's L_G + r_L models. The Fourier amplitude at 40 MHz of v(if_p) - v(if_n) (the IF
*     amplifier's inputs, the amplifier connected) over 25-75 ns (two IF cycles after one) is
*     divided by the tone's MATCHED amplitude, 4.472 mV peak differential (half the source
*     EMF), NOT by the loaded v(rf_p, rf_n): the gate network is a high impedance at the pins,
*     so the loaded pin voltage reads about 6 dB high (the design review's finding). The loaded
*     pin amplitude is printed for information (rf_pin_mv). chain_post.py does the Fourier
*     (measure.fourier) on chain_tran.txt, which this deck writes into its run folder.
*  2. ifamp_gain_db: .ac through the same circuit at 10 MHz, v(if_out) over the differential AC
*     at the two 0 V series sources (amp_p - amp_n) into 2 pF || 10 kohm to 0.75 V.
*     conv_gain_db = core_gain_db + ifamp_gain_db (printed by chain_post.py).
* Trim code 15 (all ones): the aux pair's current subtracts from the main pair's, so the IF
* amplifier's gain is lowest at full scale; the gain row then holds at whatever code the trim
* picks.
* Also printed: power_mw (supply power, vdd source, averaged over 25-75 ns, iref included);
* tail_margin_mv (the lowest pair-source voltage, sa or sb, over 25-75 ns, less the tail
* device's Vdsat, taken as the BSIM4 vdsat of MTa at the operating point with both tails on
* vbtail and the LO static); gate_boost_db and gate_3lo_db (.ac of the gate network,
* v(rfg_p, rfg_n) over v(rf_p, rf_n), at 2.44 and 7.32 GHz: the design review's R5).
* LO drive, over 25-75 ns: sa_max_v (the highest pair-source voltage, sa or sb: the RF tail's
* largest Vds); loa_min, loa_max (lobuf output of pair A); lobuf_run_ua (both lobufs' supply
* current, averaged) and lobuf_stop_ua (the same at the operating point, the LO stopped), each
* the sum of the channel currents of the lobuf devices on vdd. chain_post.py reads the pairs'
* channel currents (chain_pairs.txt) and prints overlap_pct, the share of the window in which
* both pairs conduct: near 0 when the LO switches the pairs, tens of percent when it only
* modulates them.
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 {vdd}
* iref: 10 uA into the pin from vdd (the SoC's bias).
iref vdd iref 10u
* RF: -40 dBm available into 100 ohm differential: matched amplitude 4.472 mV peak
* differential, source EMF 8.944 mV peak differential (amp = 4.472 mV per side).
xrf rf_p rf_n rfg_p rfg_n rfenv amp=4.472m freq=2.48g acmag=1
xlo lo_p lo_n loenv
xld if_out ifload
xtr t0 t1 t2 t3 vdd trimenv code=15
* 0 V series sources between the core's IF nodes and the IF amplifier's inputs: the .ac
* drives the amplifier through them (differential AC 1 V, amp_p - amp_n).
vip amp_p if_p dc 0 ac 0.5
vin amp_n if_n dc 0 ac 0.5 180
* The whole macro, LO running: both tail gates (tail_a, tail_b) on vbtail.
xto ift_p ift_n test_en testoff
xm rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 ift_p ift_n test_en vdd 0
+ vbt vbt vbt vbt2 if_p if_n amp_p amp_n vcmfb vcmfb orpwell_body

.save v(vdd) v(if_p) v(if_n) v(rf_p) v(rf_n) v(xm.xcore.sa) v(xm.xcore.sb) i(vdd) v(xm.cm) v(if_out)
.save v(amp_p) v(amp_n) v(rfg_p) v(rfg_n) v(vcmfb) v(xm.vcmref) v(xm.vbload) v(xm.vbrf)
.save @m.xm.xcore.xmta.msky130_fd_pr__nfet_01v8[vdsat]
.save v(xm.lo_a) @m.xm.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xm.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xm.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xm.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
* lobuf supply: MNR carries all of RRN's current; MPR, MP1-MP4 the rest
.save @m.xm.xlobufa.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xm.xlobufb.xmnr.msky130_fd_pr__nfet_01v8[id]
.save @m.xm.xlobufa.xmpr.msky130_fd_pr__pfet_01v8[id] @m.xm.xlobufb.xmpr.msky130_fd_pr__pfet_01v8[id]
.save @m.xm.xlobufa.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xm.xlobufb.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xm.xlobufa.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xm.xlobufb.xmp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xm.xlobufa.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xm.xlobufb.xmp3.msky130_fd_pr__pfet_01v8[id]
.save @m.xm.xlobufa.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xm.xlobufb.xmp4.msky130_fd_pr__pfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
* wrdata prints numdgt digits: ngspice's time points can lie 1e-15 s apart, so 12 digits
* keep them distinct (at 7, two printed the same and the record was refused).
option numdgt=12
* ---- operating point: must converge, and must be the intended one ----
op
let vcm_op = v(xm.cm)
let vout_op = v(if_out)
let vsa_op = v(xm.xcore.sa)
let vdsat_t = @m.xm.xcore.xmta.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_v = "$&vdsat_t"
let lobuf_i = @m.xm.xlobufa.xmnr.msky130_fd_pr__nfet_01v8[id] + @m.xm.xlobufb.xmnr.msky130_fd_pr__nfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmpr.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmpr.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp1.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp2.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp3.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp4.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp4.msky130_fd_pr__pfet_01v8[id]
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
* ---- LO drive: source-node peak, lobuf swing and current, pair currents ----
meas tran sa_max max v(xm.xcore.sa) from=25n to=75n
meas tran sb_max max v(xm.xcore.sb) from=25n to=75n
meas tran loa_min min v(xm.lo_a) from=25n to=75n
meas tran loa_max max v(xm.lo_a) from=25n to=75n
let lobuf_i = @m.xm.xlobufa.xmnr.msky130_fd_pr__nfet_01v8[id] + @m.xm.xlobufb.xmnr.msky130_fd_pr__nfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmpr.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmpr.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp1.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp2.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp3.msky130_fd_pr__pfet_01v8[id]
let lobuf_i = lobuf_i + @m.xm.xlobufa.xmp4.msky130_fd_pr__pfet_01v8[id] + @m.xm.xlobufb.xmp4.msky130_fd_pr__pfet_01v8[id]
meas tran lobuf_run_a avg lobuf_i from=25n to=75n
let sa_max_v = max(sa_max, sb_max)
let lobuf_run_ua = lobuf_run_a*1e6
print sa_max_v lobuf_run_ua
let ia = @m.xm.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xm.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xm.xcore.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xm.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
wrdata chain_pairs.txt ia ib
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
wrdata chain_tran.txt ifd rfd
* ---- .ac 1: IF amplifier gain at 10 MHz, driven at the 0 V series sources ----
alter @v.xrf.vsp[acmag] = 0
alter @v.xrf.vsn[acmag] = 0
ac lin 1 10meg 10meg
let ifamp_gain_db = db(v(if_out)/(v(amp_p) - v(amp_n)))
let ifamp_gain_db = real(ifamp_gain_db)
print ifamp_gain_db
echo "ifamp_gain_db = $&ifamp_gain_db" > chain_ac.txt
* ---- .ac 2: gate network, v(rfg_p, rfg_n) over v(rf_p, rf_n) ----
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
.endc
.end
