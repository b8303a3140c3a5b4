v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iftest: IF test path (series R_T and PMOS switch per side onto the core's IF nodes)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ift_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=ift_n}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=test_en}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=if_p}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=if_n}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RTP W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=ift_p}
C {devices/lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R_T of if_p, about 8 kohm: 14x or more the core's IF impedance (0.41-0.57 kohm), so the amplifier is driven from the core's own impedance; 0.34 V a pin at the trim} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RTN W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l4 sig_type=std_logic lab=ift_n}
C {devices/lab_pin.sym} 400 330 0 0 {name=l5 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R_T of if_n, as RTP} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MSP L=0.35 W=200 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l7 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8 sig_type=std_logic lab=swg}
C {devices/lab_pin.sym} 820 330 0 0 {name=l9 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=if_p}
T {test switch of if_p, lvt 200/0.35, well on if_p (no body effect): about 0.15 kohm on at 0.83 V common mode, ss, 1.4 V, -20 C, 2 % of R_T; an NMOS would not conduct there} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MSN L=0.35 W=200 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l11 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l12 sig_type=std_logic lab=swg}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l13 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l14 sig_type=std_logic lab=if_n}
T {test switch of if_n, as MSP} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l16 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l17 sig_type=std_logic lab=swg}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {gate driver pull-up: test_en low holds the switches off at vdd} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l19 sig_type=std_logic lab=swg}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l20 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {gate driver pull-down: test_en high turns the switches on} 2040 240 0 0 0.2 0.2 {}
