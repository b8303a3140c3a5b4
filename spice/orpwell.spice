* ------------------------------------------------------------------
* orpwell.spice  Orpwell receive mixer, the level above the leaves
* ------------------------------------------------------------------

* ---- body: the seven leaves and their joins ----
* The levels below join tail_a and tail_b to a bias, if_p and if_n to amp_p and amp_n, and
* vcmfb_o to vcmfb. A bench may break a join with a 0 V source or a loop injection.
.subckt orpwell_body rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3
+ ift_p ift_n test_en vdd vss
+ tail_a tail_b vbtail vbtail2 if_p if_n amp_p amp_n vcmfb_o vcmfb
xbias   iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd vss bias
xlobufa lo_p lo_a vdd vss lobuf
xlobufb lo_n lo_b vdd vss lobuf
xcore   rfg_p rfg_n lo_a lo_b if_p if_n cm vcmfb vbload vbrf tail_a tail_b vdd vss rfcore
xcmfb   cm vcmref vcmfb_o vbn vdd vss cmfb
xiftest ift_p ift_n test_en if_p if_n vdd vss iftest
xifamp  amp_p amp_n if_out auxs vbn vbcas vbmain vbaux vdd vss ifamp
xidac   trim0 trim1 trim2 trim3 vbp_dac auxs vdd vss idac
.ends orpwell_body

* ---- the macro, both tails on vbtail ----
.subckt orpwell rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3
+ ift_p ift_n test_en vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd vss
+ vbtail vbtail vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell

* ---- LO frozen in one phase ----
* A coupling capacitor passes no DC, so a static LO level cannot choose a phase. The on
* pair's tail takes vbtail2 (twice the running current) and the off pair's sits on vss.
.subckt orpwell_pha rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3
+ ift_p ift_n test_en vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd vss
+ vbtail2 vss vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell_pha

.subckt orpwell_phb rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3
+ ift_p ift_n test_en vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 ift_p ift_n test_en vdd vss
+ vss vbtail2 vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell_phb
