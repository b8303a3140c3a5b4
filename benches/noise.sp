Orpwell noise: DSB noise figure, an estimate from .noise with the LO frozen in each phase
* ngspice has no periodic noise analysis, and its devices are silent in transient, so the
* noise figure of this clocked circuit is an ESTIMATE (nf_dsb_db), built as follows:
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
*  - F = (mean output noise power) / (2 G^2 k T R_s). The output noise includes the
*    source's own noise at the IF, which the 10 pF DC blocks make negligible.
* Trim code 15. The .noise run uses ngspice's default sparse solver (KLU breaks .noise).
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 {vdd}

* Phase A and B with the bench's RF source: output noise, and the gate network's gain.
xea rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 vdd macroenv code=15 lorun=0 acmag=1
xa rfg_pa rfg_na lo_pa lo_na out_a iref_a ta0 ta1 ta2 ta3 vdd 0 orpwell_pha
xeb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 vdd macroenv code=15 lorun=0
xb rfg_pb rfg_nb lo_pb lo_nb out_b iref_b tb0 tb1 tb2 tb3 vdd 0 orpwell_phb

* Phase A and B driven on the gates (A_frozen), the RF source's side left open.
.subckt gatedrive g_p g_n
vgp dp 0 dc 0 ac 0.5
vgn dn 0 dc 0 ac 0.5 180
cgp dp g_p 1u
cgn dn g_n 1u
.ends gatedrive
xga gpa gna gatedrive
xeag rxpa rxna lo_pag lo_nag out_ag iref_ag tag0 tag1 tag2 tag3 vdd macroenv code=15 lorun=0
xag gpa gna lo_pag lo_nag out_ag iref_ag tag0 tag1 tag2 tag3 vdd 0 orpwell_pha
xgb gpb gnb gatedrive
xebg rxpb rxnb lo_pbg lo_nbg out_bg iref_bg tbg0 tbg1 tbg2 tbg3 vdd macroenv code=15 lorun=0
xbg gpb gnb lo_pbg lo_nbg out_bg iref_bg tbg0 tbg1 tbg2 tbg3 vdd 0 orpwell_phb
rxpa rxpa 0 1g
rxna rxna 0 1g
rxpb rxpb 0 1g
rxnb rxnb 0 1g

.control
op
let ia = @m.xa.xm.xcore.xmta.msky130_fd_pr__nfet_01v8[id]
echo "noise bench: placeholder"
ac lin 1 2.44g 2.44g
let hg = abs(v(rfg_pa) - v(rfg_na)) / 0.5
meas ac h_gate find hg at=2.44g
ac lin 1 10meg 10meg
meas ac a_frozen_a find vm(out_ag) at=10meg
meas ac a_frozen_b find vm(out_bg) at=10meg
noise v(out_a) vdd lin 1 10meg 10meg
let sa = onoise_spectrum[0]^2
setplot previous
noise v(out_b) vdd lin 1 10meg 10meg
let sb = onoise_spectrum[0]^2
.endc
.end
