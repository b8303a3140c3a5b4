v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lobuf: AC-coupled self-biased inverter and driver inverter (LO to a pair source through C_LO)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=g1}
T {input AC coupling, about 1.2 pF: about 4x the first inverter input (Miller included), so that the gate keeps most of the 0.6 V peak to peak LO} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RFB W=0.35 L=1.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {shunt feedback, about 2 kohm: self-biases the first inverter at its trip point. Low so that a step of the LO level settles in a few ns, and so that the input MIM does not lift the feedback at 10 MHz: with 5 kohm the input node lagged the output (RC zero near 27 MHz), the driver amplified the difference, and the frozen output moved 2.6x vdd at 10 MHz (supply rejection, doc/notes/psrr-lobuf-feedback.md)} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l6 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {first inverter n, 24/0.15 (3 um fingers): fanout 1 into the driver, the most swing that a self-biased inverter gives at ss_cold (1.4 V, -20 C), where it sits in weak inversion at its trip point} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=0.15 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {first inverter p, 96/0.15 (6 um fingers; 4x n: the pfet is about 4x weaker at L=0.15): trip point near 0.65 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {driver n, 24/0.15, a copy of MN1 (same trip point at every corner): pulls the pair source down through C_LO (on phase)} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=0.15 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {driver p, 96/0.15, a copy of MP1: lifts the pair source through C_LO against the conducting pair (mA peaks) to turn it off} 2040 40 0 0 0.2 0.2 {}
