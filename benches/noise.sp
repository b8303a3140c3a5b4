Orpwell noise: DSB noise figure, an estimate from .noise with the LO frozen in each phase
* ------------------------------------------------------------------
* noise.sp  DSB noise figure estimate, LO frozen in each phase
* ------------------------------------------------------------------
* The .noise run needs ngspice's default sparse solver: KLU breaks .noise.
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
let tail_a_pha_ua = @IDS xa.xm.xcore rfcore nfet_01v8 sa vss@ * 1e6
let tail_b_pha_ua = @IDS xa.xm.xcore rfcore nfet_01v8 sb vss@ * 1e6
let tail_a_phb_ua = @IDS xb.xm.xcore rfcore nfet_01v8 sa vss@ * 1e6
let tail_b_phb_ua = @IDS xb.xm.xcore rfcore nfet_01v8 sb vss@ * 1e6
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
