v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lobuf: AC-coupled LO amplifier, three self-centred stages, an idle-low stage, inverter chain (LO to a pair source through C_LO)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RRN W=0.35 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RRN: W=0.35 L=30, about 28 kohm: a resistor, not a trip point, sets MNR's current, so the centred stages sit near 15 uA/um at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNR L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {MNR: 2/0.15, the L of MN1-MN4, so they follow its density whatever their threshold} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {CBN: about 0.2 pF on bn, so MNR cannot rectify the LO that RB1-RB4 pass} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RRP W=0.35 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {RRP: W=0.35 L=150, about 137 kohm: 3.7-8.3 uA out of MPR over the corners} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPR L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MPR: 20/0.15 at about 0.3 uA/um, so MP4 idles near its threshold and MN4 holds x4 low at rest} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CBP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {CBP: about 0.2 pF on bp, so MPR cannot rectify the swing of MP4's gate} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CN1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 sig_type=std_logic lab=in}
T {CN1: about 0.4 pF, several times MN1's gate, so the gate keeps most of the LO; top plate on the gate} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CP1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l21 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=in}
T {CP1: input coupling to MP1, as CN1} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB1 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l23 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l24 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {RB1: about 5.5 kohm from bn, far above CN1 at 2.44 GHz; 2 ns with CN1, so a step of the LO level settles early} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RF1 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l27 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {RF1: about 5.5 kohm from x1: MP1's gate takes the mean of x1, so the first stage stays centred} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MN1: 8/0.15 on the replica's density; its idle current sets the gain for a small LO against the stage's fixed wiring and plate load (4/12 lost gain)} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP1 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 420 630 0 1 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MP1: 24/0.15, three times MN1 for the pfet's 3-5x weaker drive} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CN2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l37 sig_type=std_logic lab=g2n}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 sig_type=std_logic lab=x1}
T {CN2: about 0.4 pF: x1 idles near vdd/2, so MN2 must not see it at DC} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CP2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l39 sig_type=std_logic lab=g2p}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l40 sig_type=std_logic lab=x1}
T {CP2: coupling x1 to MP2, as CN2} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RB2 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l41 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l42 sig_type=std_logic lab=g2n}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {RB2: MN2 gate bias from bn, about 5.5 kohm, as RB1} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RF2 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l44 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 0 930 0 0 {name=l45 sig_type=std_logic lab=g2p}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=vss}
T {RF2: MP2's gate takes the mean of x2, as RF1} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l47 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l48 sig_type=std_logic lab=g2n}
C {devices/lab_pin.sym} 420 930 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l50 sig_type=std_logic lab=vss}
T {MN2: 8/0.15, the second centred stage, as MN1} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP2 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l52 sig_type=std_logic lab=g2p}
C {devices/lab_pin.sym} 820 930 0 1 {name=l53 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {MP2: 24/0.15, as MP1} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CN3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l55 sig_type=std_logic lab=g3n}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l56 sig_type=std_logic lab=x2}
T {CN3: about 0.4 pF, coupling x2 to MN3, as CN2} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CP3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l57 sig_type=std_logic lab=g3p}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l58 sig_type=std_logic lab=x2}
T {CP3: coupling x2 to MP3, as CN2} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RB3 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l59 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l60 sig_type=std_logic lab=g3n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l61 sig_type=std_logic lab=vss}
T {RB3: MN3 gate bias from bn, about 5.5 kohm, as RB1} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RF3 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l62 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l63 sig_type=std_logic lab=g3p}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {RF3: MP3's gate takes the mean of x3, as RF1} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN3 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l65 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l66 sig_type=std_logic lab=g3n}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {MN3: 8/0.15, a third centred stage: drawn, two left ss_hot unswitched at 0.42 V pp of LO} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP3 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l70 sig_type=std_logic lab=g3p}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l71 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {MP3: 24/0.15, as MP1} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CN4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l73 sig_type=std_logic lab=g4n}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l74 sig_type=std_logic lab=x3}
T {CN4: about 0.4 pF, coupling x3 to MN4, as CN2} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CP4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l75 sig_type=std_logic lab=g4p}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l76 sig_type=std_logic lab=x3}
T {CP4: coupling x3 to MP4, as CN2} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=RB4 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l77 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l78 sig_type=std_logic lab=g4n}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l79 sig_type=std_logic lab=vss}
T {RB4: MN4 gate bias from bn, about 5.5 kohm, as RB1} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=RB5 W=0.35 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l80 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l81 sig_type=std_logic lab=g4p}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l82 sig_type=std_logic lab=vss}
T {RB5: MP4 gate bias from bp, about 5.5 kohm, as RB1} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MN4 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l83 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l84 sig_type=std_logic lab=g4n}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l86 sig_type=std_logic lab=vss}
T {MN4: 8/0.15 on bn holds x4 low with the LO stopped, so the later stages idle at their rails} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MP4 L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l88 sig_type=std_logic lab=g4p}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l89 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {MP4: 32/0.15 near its threshold, wide enough that the swing of x3 lifts x4 fully at ss_hot} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN5 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l91 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l92 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {MN5: 6/0.15 in 3 um fingers, a logic inverter at fanout 3 into the driver} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MP5 L=0.15 W=15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l96 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l97 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {MP5: 15/0.15 (2.5x n): its slower rise keeps the high and low times of out near equal at every corner} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MN6 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l100 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l102 sig_type=std_logic lab=vss}
T {MN6: 16/0.15 in 4 um fingers, pulls the pair source down through C_LO} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MP6 L=0.15 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l104 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {MP6: 48/0.15, lifts the pair source through C_LO against the conducting pair; 64 um only spent power} 1240 1840 0 0 0.2 0.2 {}
