v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode error amplifier of the IF loads (cm against vcmref, drives the CMFB load share)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=cm}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vcmref}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vcmfb}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MI1: 10/1 in weak inversion at 2.5 uA: a low Vgs, so the tail keeps its Vds at ss_cold (cm 0.9 V, 1.4 V)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI2 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MI2: input on vcmref, matched to MI1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MM1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MM1: 1/0.15, the L of the CMFB load share, so vcmfb rests near the share's gate level} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MM2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MM2: mirror output, matched to MM1} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MT: 1/1 on vbn, 5 uA (5 uA/um at L=1)} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CC1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {CC1: 29 x 29 um, one of four (one MIM at most 30 x 30 um): 6.8 pF keeps the UGB under half the IF common-mode pole with the IF nodes' ripple caps} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CC2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {CC2: dominant-pole cap, second of four} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CC3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {CC3: dominant-pole cap, third of four} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CC4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l27 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 800 330 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {CC4: dominant-pole cap, fourth of four} 840 340 0 0 0.2 0.2 {}
