Orpwell model bench: test path, supply transfer and IF node pole
* ------------------------------------------------------------------
* misc.sp  test path, supply transfer and IF node pole
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/orpwell.spice"
.include "@ROOT@/benches/env.spice"

.param vsup=1.5

* ---- test path: test_en high, LO stopped, code 0 ----
vst vdt 0 {vsup}
irt vdt irf_t 10u
xrft rfp_t rfn_t rfg_pt rfg_nt rfenv
xlot lop_t lon_t lostop
rt0 tr0_t 0 1k
rt1 tr1_t 0 1k
rt2 tr2_t 0 1k
rt3 tr3_t 0 1k
vte te_t 0 {vsup}
rte te_t ten_t 1k
vcmt cmt 0 0.75
vtp sp_t cmt dc 0 ac 0.5
vtn sn_t cmt dc 0 ac 0.5 180
rsp sp_t ift_pt 50
rsn sn_t ift_nt 50
xldt out_t ifload
xt rfg_pt rfg_nt lop_t lon_t out_t irf_t tr0_t tr1_t tr2_t tr3_t ift_pt ift_nt ten_t vdt 0 orpwell

* ---- supply transfer, LO frozen in each phase, codes 0 and 15 ----
vsa0 vda0 0 dc {vsup} ac 1
xea0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 irf_a0 ta0_0 ta0_1 ta0_2 ta0_3 tip_a0 tin_a0 ten_a0 vda0 macroenv code=0
xa0 rfg_pa0 rfg_na0 lo_pa0 lo_na0 out_a0 irf_a0 ta0_0 ta0_1 ta0_2 ta0_3 tip_a0 tin_a0 ten_a0 vda0 0 orpwell_pha
vsb0 vdb0 0 dc {vsup} ac 1
xeb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 irf_b0 tb0_0 tb0_1 tb0_2 tb0_3 tip_b0 tin_b0 ten_b0 vdb0 macroenv code=0
xb0 rfg_pb0 rfg_nb0 lo_pb0 lo_nb0 out_b0 irf_b0 tb0_0 tb0_1 tb0_2 tb0_3 tip_b0 tin_b0 ten_b0 vdb0 0 orpwell_phb
vsa15 vda15 0 dc {vsup} ac 1
xea15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 irf_a15 ta15_0 ta15_1 ta15_2 ta15_3 tip_a15 tin_a15 ten_a15 vda15 macroenv code=15
xa15 rfg_pa15 rfg_na15 lo_pa15 lo_na15 out_a15 irf_a15 ta15_0 ta15_1 ta15_2 ta15_3 tip_a15 tin_a15 ten_a15 vda15 0 orpwell_pha
vsb15 vdb15 0 dc {vsup} ac 1
xeb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 irf_b15 tb15_0 tb15_1 tb15_2 tb15_3 tip_b15 tin_b15 ten_b15 vdb15 macroenv code=15
xb15 rfg_pb15 rfg_nb15 lo_pb15 lo_nb15 out_b15 irf_b15 tb15_0 tb15_1 tb15_2 tb15_3 tip_b15 tin_b15 ten_b15 vdb15 0 orpwell_phb

* ---- IF node impedance, LO frozen in each phase, code 0 ----
vsza vdza 0 {vsup}
xeza rfg_pza rfg_nza lo_pza lo_nza out_za irf_za tza0 tza1 tza2 tza3 tip_za tin_za ten_za vdza macroenv code=0
xza rfg_pza rfg_nza lo_pza lo_nza out_za irf_za tza0 tza1 tza2 tza3 tip_za tin_za ten_za vdza 0 orpwell_pha
iza xza.if_n xza.if_p dc 0 ac 1m
vszb vdzb 0 {vsup}
xezb rfg_pzb rfg_nzb lo_pzb lo_nzb out_zb irf_zb tzb0 tzb1 tzb2 tzb3 tip_zb tin_zb ten_zb vdzb macroenv code=0
xzb rfg_pzb rfg_nzb lo_pzb lo_nzb out_zb irf_zb tzb0 tzb1 tzb2 tzb3 tip_zb tin_zb ten_zb vdzb 0 orpwell_phb
izb xzb.if_n xzb.if_p dc 0 ac 1m

* ---- gate network, LO frozen in phase A, differential AC EMF 1 (matched 0.5) ----
vsg vdg 0 {vsup}
xeg rfg_pg rfg_ng lo_pg lo_ng out_g irf_g tg0 tg1 tg2 tg3 tip_g tin_g ten_g vdg macroenv code=0 acmag=1
xg rfg_pg rfg_ng lo_pg lo_ng out_g irf_g tg0 tg1 tg2 tg3 tip_g tin_g ten_g vdg 0 orpwell_pha

@CONTROL@
.end
