Orpwell noise: DSB noise figure, an estimate from .noise with the LO frozen in each phase
* ngspice has no periodic noise analysis, and its devices are silent in transient, so the
* noise figure of this clocked circuit is an ESTIMATE (nf_dsb_db), built as follows:
*  (The kit's poly resistors do make noise in ngspice's .noise: a lone res_high_po W=1
*  L=10 gave 7.75 nV/sqrt(Hz) at 25 C, the thermal noise of its about 3.6 kohm.)
*  - Output noise: .noise at the IF (10 MHz) at if_out in each frozen phase (orpwell_pha,
*    orpwell_phb: the on pair's tail at twice the running current, the off pair's tail
*    off). The running LO spends half its time in each, so the two output noise powers are
*    averaged. A frozen state also passes the gate side's low-frequency noise to the IF,
*    which the switching would move to the LO's harmonics: that part makes the estimate
*    pessimistic.
*  - Conversion gain G = (2/pi) |H_gate(2.44 GHz)| |A_frozen(10 MHz)|: H_gate is the gate
*    network's differential gain from the matched amplitude (half the source EMF) to the
*    gates; A_frozen is the on pair's gain from the gates to if_out at the IF, driven by an
*    ideal bench source through 1 uF onto the gates (the macro's own gate bias stays), the
*    mean of the two phases' magnitudes. Both phases must show a gain (design review R1).
*  - The 100 ohm source's noise at both sidebands (DSB) reaches the output as
*    2 G^2 k T R_s in terms of the matched amplitude (whose noise PSD is k T R_s).
*  - F = (N_out + 2 G^2 k T R_s) / (2 G^2 k T R_s), N_out the mean output noise power,
*    computed by noise_post.py (measure.noise). N_out holds the source's own noise at the
*    IF only, which the 10 pF DC blocks make negligible.
*  - Contributions: each phase's .noise also lists every device's own output density
*    (pts_per_summary), written to noise_pha.txt and noise_phb.txt; noise_post.py sums
*    their powers by group (RF pairs, RF tails, IF loads, CMFB share and amplifier, IF
*    amplifier and DAC, resistors of the core, the test path and the bench, the rest) and
*    prints each group's share of the output noise power at 10 MHz, phases averaged.
* Trim code 15. The .noise run uses ngspice's default sparse solver (KLU breaks .noise).
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 {vdd}
* The simulation's temperature in kelvin as a node voltage, for the source's k T.
btk tk 0 v=temper+273.15
rtk tk 0 1k

* Phase A and B with the bench's RF source: output noise, and the gate network's gain.
xea rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 tip_a tin_a ten_a vdd macroenv code=15 acmag=1
xa rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 tip_a tin_a ten_a vdd 0 orpwell_pha
xeb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 tip_b tin_b ten_b vdd macroenv code=15 acmag=1
xb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 tip_b tin_b ten_b vdd 0 orpwell_phb

* Phase A and B driven on the gates (A_frozen), the RF source's side left open.
.subckt gatedrive g_p g_n
vgp dp 0 dc 0 ac 0.5
vgn dn 0 dc 0 ac 0.5 180
cgp dp g_p 1u
cgn dn g_n 1u
.ends gatedrive
xga gpa gna gatedrive
xeag rxpa rxna lo_pag lo_nag out_ag iref_ag tag0 tag1 tag2 tag3 tip_ag tin_ag ten_ag vdd macroenv code=15
xag gpa gna lo_pag lo_nag out_ag iref_ag tag0 tag1 tag2 tag3 tip_ag tin_ag ten_ag vdd 0 orpwell_pha
xgb gpb gnb gatedrive
xebg rxpb rxnb lo_pbg lo_nbg out_bg iref_bg tbg0 tbg1 tbg2 tbg3 tip_bg tin_bg ten_bg vdd macroenv code=15
xbg gpb gnb lo_pbg lo_nbg out_bg iref_bg tbg0 tbg1 tbg2 tbg3 tip_bg tin_bg ten_bg vdd 0 orpwell_phb
rxpa rxpa 0 1g
rxna rxna 0 1g
rxpb rxpb 0 1g
rxnb rxnb 0 1g

.control
op
* The simulated temperature, for k T (a behavioural source reads it as temper).
set t_kelvin = "$&v(tk)"
* Operating point: the IF common mode on its reference and if_out inside its swing.
let cmerr = abs(v(xa.xm.cm) - v(xa.xm.vcmref))
if (cmerr > 0.05) | (v(out_a) < 0.45) | (v(out_a) > 1.05)
  echo "ERROR: noise copy a has no valid operating point"
  quit 1
end
let cmerr = abs(v(xb.xm.cm) - v(xb.xm.vcmref))
if (cmerr > 0.05) | (v(out_b) < 0.45) | (v(out_b) > 1.05)
  echo "ERROR: noise copy b has no valid operating point"
  quit 1
end
* Design review R1: the two frozen phases must differ (tail currents, uA).
let tail_a_pha_ua = @m.xa.xm.xcore.xmta.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_b_pha_ua = @m.xa.xm.xcore.xmtb.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_a_phb_ua = @m.xb.xm.xcore.xmta.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_b_phb_ua = @m.xb.xm.xcore.xmtb.msky130_fd_pr__nfet_01v8[id] * 1e6
print tail_a_pha_ua tail_b_pha_ua tail_a_phb_ua tail_b_phb_ua
* No figure unless the phases differ: each on tail above 10 x the off tail.
if (tail_a_pha_ua < 10 * abs(tail_b_pha_ua) + 1) | (tail_b_phb_ua < 10 * abs(tail_a_phb_ua) + 1)
  echo "ERROR: the two frozen phases do not differ (tail currents above); no figures"
  quit 1
end
* Gate network: differential gain from the matched amplitude (half the EMF, 0.5 V for an
* EMF of 1 V) to the gates, at the LO frequency. Values pass between analyses as variables.
ac lin 1 2.44g 2.44g
let h_gate = mag(v(rfg_pa) - v(rfg_na)) / 0.5
set h_gate = "$&h_gate"
print h_gate
* On pair's gain from the gates to if_out at the IF, each phase (both must be non-zero).
ac lin 1 10meg 10meg
let a_frozen_pha = mag(v(out_ag))
let a_frozen_phb = mag(v(out_bg))
print a_frozen_pha a_frozen_phb
if (a_frozen_pha < 1e-3) | (a_frozen_phb < 1e-3)
  echo "ERROR: a frozen phase shows no gain from the gates to the IF output (design review R1)"
  quit 1
end
let conv_gain_est = (2 / pi) * $h_gate * (a_frozen_pha + a_frozen_phb) / 2
set conv_gain_est = "$&conv_gain_est"
let conv_gain_est_db = db(conv_gain_est)
print conv_gain_est_db
* Output noise at the IF in each phase (V/sqrt(Hz)), the two phases' powers averaged, and
* each device's share of it. The input source named for .noise only sets the
* input-referred figure, which is not used.
noise v(out_a) v.xea.xrf.vsp lin 1 10meg 10meg 1
print all > noise_pha.txt
let out_noise_pha = onoise_spectrum
set out_noise_pha = "$&out_noise_pha"
noise v(out_b) v.xeb.xrf.vsp lin 1 10meg 10meg 1
print all > noise_phb.txt
let out_noise_phb = onoise_spectrum
let out_nv_pha = $out_noise_pha * 1e9
let out_nv_phb = out_noise_phb * 1e9
print out_nv_pha out_nv_phb
* F from the densities, the gain and k T: noise_post.py (measure.noise)
echo "out_noise_pha = $out_noise_pha" > noise_values.txt
echo "out_noise_phb = $&out_noise_phb" >> noise_values.txt
echo "conv_gain = $conv_gain_est" >> noise_values.txt
echo "t_kelvin = $t_kelvin" >> noise_values.txt
.endc
.end
