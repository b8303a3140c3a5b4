* Orpwell receive mixer macro: the hand-written level above the six leaf cells.
* Ports of orpwell: rfg_p rfg_n (RF gates, after the bench's L_G models), lo_p lo_n (LO,
* AC-coupled inside), if_out (IF amplifier output), iref (10 uA into the pin),
* trim0..trim3 (trim code pin bus), vdd, vss.

* The six leaves and their wiring. tail_a and tail_b are the gates of the two RF tails;
* vbtail and vbtail2 come out so that the levels below choose what drives them. if_p and
* if_n are the core's IF nodes, amp_p and amp_n the IF amplifier's inputs: the levels
* below join them (a bench may put 0 V sources between them to drive the amplifier).
* vcmfb_o is the common-mode feedback amplifier's output and vcmfb the load gates that
* it drives: joined above, broken by the loop-gain bench.
* lobuf(lo_p) drives pair A's source node, lobuf(lo_n) pair B's.
.subckt orpwell_body rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss
+ tail_a tail_b vbtail vbtail2 if_p if_n amp_p amp_n vcmfb_o vcmfb
xbias   iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd vss bias
xlobufa lo_p lo_a vdd vss lobuf
xlobufb lo_n lo_b vdd vss lobuf
xcore   rfg_p rfg_n lo_a lo_b if_p if_n cm vcmfb vbload vbrf tail_a tail_b vdd vss rfcore
xcmfb   cm vcmref vcmfb_o vbn vdd vss cmfb
xifamp  amp_p amp_n if_out auxs vbn vbcas vbmain vbaux vdd vss ifamp
xidac   trim0 trim1 trim2 trim3 vbp_dac auxs vdd vss idac
.ends orpwell_body

* The macro: both tails run on vbtail (vbtail2 is left to the bias leaf alone).
.subckt orpwell rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss vbtail vbtail vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell

* The macro with the LO frozen in one phase, for the psrr, cmfb and noise estimates.
* A coupling capacitor passes no DC, so a static LO level cannot choose a phase: the
* phase is set at the tails instead. The on pair's tail gate takes vbtail2 (twice the
* running tail current, which that pair carries while the LO holds it on); the off
* pair's tail gate sits on vss. The lobufs stay at their self-bias point.
* Phase A: pair A (M1, M2) on.
.subckt orpwell_pha rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss vbtail2 vss vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell_pha

* Phase B: pair B (M3, M4) on.
.subckt orpwell_phb rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss
xm rfg_p rfg_n lo_p lo_n if_out iref trim0 trim1 trim2 trim3 vdd vss vss vbtail2 vbtail vbtail2 if_p if_n if_p if_n vcmfb vcmfb orpwell_body
.ends orpwell_phb
