v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gmp}
T {CC1: main pair + side, about 1 pF (22 x 22 um): with Rb a 0.65 MHz high-pass, 25x the gate load; bottom plate on the gate side} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=gmn}
T {CC2: main pair - side, as CC1} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=gap}
T {CC3: aux pair + side, as CC1} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=gan}
T {CC4: aux pair - side, as CC1} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB1 W=0.35 L=233 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=gmp}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vbmain}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=vss}
T {RB1: main + gate to vbmain, about 250 kohm (0.35/233): two a side load the 6 kohm source by about 0.4 dB} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RB2 W=0.35 L=233 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l12 lab=gmn}
C {lab_pin.sym} 2000 30 0 0 {name=l13 lab=vbmain}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=vss}
T {RB2: main - gate to vbmain, as RB1} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB3 W=0.35 L=233 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=gap}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=vbaux}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=vss}
T {RB3: aux + gate to vbaux, as RB1} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB4 W=0.35 L=233 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l18 lab=gan}
C {lab_pin.sym} 400 330 0 0 {name=l19 lab=vbaux}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=vss}
T {RB4: aux - gate to vbaux, as RB1} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M1 L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=gmp}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=vss}
T {M1: main pair +, 9/0.5 at 75 uA, gm/Id about 10, so the aux pair cancels its cubic at a small share of its gm} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M2 L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=a2}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=gmn}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {M2: main pair -, as M1} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MT L=1 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=vbt}
C {lab_pin.sym} 1620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=vss}
T {MT: tail 120/1 on vbt at 1.25 uA/um: Vdsat 0.08-0.12 V, so it stays a current source in the 0.20-0.22 V that vbmain leaves it} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MC1 L=0.3 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=vbcas}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=vss}
T {MC1: cascode 30/0.3 for R_o (supply rejection); its source a1 takes the crossed aux drain} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MC2 L=0.3 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=vbcas}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=a2}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {MC2: cascode on the output side, as MC1} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MM1 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vdd}
T {MM1: mirror diode, lvt 80/2: L=2 for R_o of 190 kohm or more at 75 uA, lvt so its drain clears the cascode stack at 1.4 V} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MM2 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 820 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vdd}
T {MM2: mirror output, as MM1} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MA1 L=0.15 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=gap}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=auxs}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vdd}
T {MA1: aux pair +, 48/0.15 in weak to moderate inversion: gm3/gm1 about 22 /V^2; drain crossed onto a2} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MA2 L=0.15 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=gan}
C {lab_pin.sym} 1620 570 0 0 {name=l55 lab=auxs}
C {lab_pin.sym} 1620 600 0 0 {name=l56 lab=vdd}
T {MA2: aux pair -, as MA1; drain crossed onto a1} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNR L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=pr}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
T {MNR: copy of the vbn diode (2/1): 10 uA for the local tail bias} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPR L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=pr}
C {lab_pin.sym} 420 930 0 0 {name=l63 lab=pr}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vdd}
T {MPR: lvt diode 4/1 (the bias leaf's mirror geometry) at 10 uA: Vsg about 0.6 V leaves MNR about 0.8 V at 1.4 V} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPO L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l66 lab=pr}
C {lab_pin.sym} 820 930 0 0 {name=l67 lab=vbt}
C {lab_pin.sym} 820 900 0 0 {name=l68 lab=vdd}
T {MPO: mirror output, matched to MPR: 10 uA into MND} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MND L=1 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l69 lab=vbt}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=vbt}
C {lab_pin.sym} 1220 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=vss}
T {MND: tail diode 7.5/1 at 10 uA, MT's 1.25 uA/um: sets MT's gate at a low overdrive} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l73 lab=vbt}
C {lab_pin.sym} 1600 930 0 0 {name=l74 lab=vss}
T {CT: about 1.9 pF on vbt, so MT's Cgd cannot turn the tail node's swing into tail current} 1640 840 0 0 0.2 0.2 {}
T {Orpwell IF amplifier: AC-coupled main NMOS pair (own bias vbmain) with NMOS cascodes into an lvt PMOS mirror, single-ended out; aux PMOS pair (own bias vbaux) with its drains crossed onto the cascode sources a1/a2, tail auxs from the current DAC, cancels the main pair cubic term.} 0 -600 0 0 0.2 0.2 {}
T {ifamp} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=auxs}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vbcas}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vbmain}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vbaux}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
