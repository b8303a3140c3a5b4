* Orpwell trim bench: bias + ifamp + idac, driven through the core's IF output impedance
* (the architecture, Benches: trim). benches/trim.py fills the @...@ fields and writes the
* control section: all 16 codes at 25 C and 1.5 V, then the kept code at the corner's
* supply and temperature, in this one ngspice process (one mismatch draw).
.include "@HEADER@"
.include "@NETLIST@"

* vsup: the supply of this bench. It starts at the trim condition (1.5 V); the control
* section moves it to the corner's vdd for the held run. ain: each tone's differential
* peak amplitude, set per code from an .ac so that each output tone is 100 mV peak.
* b0..b3: the trim code bits.
.param vsup=1.5 ain=0 b0=0 b1=0 b2=0 b3=0
vsup vdd 0 {vsup}
iref vdd iref 10u

xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias
xifamp in_p in_n out auxs vbn vbcas vbmain vbaux vdd 0 ifamp
xidac trim0 trim1 trim2 trim3 vbp_dac auxs vdd 0 idac

* trim pins: static CMOS levels, 0 or the supply, through 1 kohm
vt0 t0 0 {b0*vsup}
rt0 t0 trim0 1k
vt1 t1 0 {b1*vsup}
rt1 t1 trim1 1k
vt2 t2 0 {b2*vsup}
rt2 t2 trim2 1k
vt3 t3 0 {b3*vsup}
rt3 t3 trim3 1k

* ideal differential two-tone source (9.5 and 10.5 MHz) about the core's IF common mode
vcm cm 0 0.9
v1p p1 cm dc 0 ac 0.5 sin(0 {ain/2} 9.5meg)
v2p sp p1 dc 0 sin(0 {ain/2} 10.5meg)
v1n n1 cm dc 0 ac 0.5 180 sin(0 {-ain/2} 9.5meg)
v2n sn n1 dc 0 sin(0 {-ain/2} 10.5meg)

* the core's output impedance, per side: two of the core's IF shunt halves (res_high_po
* W=1.41 L=46, the geometry of xschem/rfcore.sch, about 12 kohm each) in parallel, about
* 6 kohm, so that it follows the resistor corner as the core's R_eff does
xrsp1 sp in_p 0 sky130_fd_pr__res_high_po W=1.41 L=46
xrsp2 sp in_p 0 sky130_fd_pr__res_high_po W=1.41 L=46
xrsn1 sn in_n 0 sky130_fd_pr__res_high_po W=1.41 L=46
xrsn2 sn in_n 0 sky130_fd_pr__res_high_po W=1.41 L=46

* IF load: 2 pF || 10 kohm to a fixed 0.75 V (the next stage's common mode)
vload vl 0 0.75
rload out vl 10k
cload out vl 2p

@CONTROL@
.end
