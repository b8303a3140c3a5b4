v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MN0: 32/4 in weak inversion at 10 uA (Vdsat about 0.1 V), so its wide copies stay saturated at 0.11-0.2 V} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pm}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {MN1: copy of MN0, sinks 10 uA out of MP0; its drain sits at 0.2 V under MP0 at ss_cold} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP0 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=pm}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {MP0: 48/2 at 10 uA in weak inversion: copies keep 0.95 of the current at Vsd 0.15 V (the lvt loses 15-25 %)} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {MP1: 10 uA into the vbn diode, 1:1 with MP0} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {MN2: vbn diode 2/1 at 10 uA, so an nfet L=1 on vbn sinks 5 uA/um} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vbtail}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pm}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {MP2: 10 uA, half of the vbtail diode's current} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vbtail}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pm}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {MP3: 10 uA, the other half of the vbtail diode's current} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vbtail}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbtail}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {MN3: vbtail diode 2/0.5 at 20 uA: 10 uA/um at L=0.5, the running RF tails} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP4 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=vbtail2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=pm}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {MP4: 10 uA, half of the vbtail2 diode's current} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP5 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=vbtail2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pm}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {MP5: 10 uA, the other half of the vbtail2 diode's current} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vbtail2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbtail2}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {MN4: vbtail2 diode 1/0.5 at 20 uA: 20 uA/um, the frozen on-phase tails} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP6 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=vbrf}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=pm}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {MP6: 10 uA into the RF replica, down to Vsd 0.15 V (vbrf at most 1.21 V, ss_hot)} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vbrf}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbrf}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=yrf}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {MN5: RF gate level, 1/0.15 at 10 uA/um: vbrf is yrf plus its Vgs (body on vss); a scaled copy of the 60/0.3 pairs would cost the tail its margin at ss_cold} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN11 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=yrf}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=vbtail}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l135 lab=vss}
T {MN11: RF tail replica 1.5/0.5 on vbtail, the tail's L and density: yrf stands where the tail's drain stands} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN12 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l137 lab=vbtail2}
C {lab_pin.sym} 2420 630 0 0 {name=l138 lab=yrf}
C {lab_pin.sym} 2420 600 0 0 {name=l139 lab=vss}
T {MN12: 16/0.5 follower from vbtail2 in weak inversion: W=16 puts yrf 0.11-0.13 V above the tail's Vdsat} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l57 lab=cm1}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=vss}
T {R2: vcmref divider unit 1 of 5, two above the tap: 0.6 vdd (0.9 V at 1.5 V) at about 5 uA} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R3 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l59 lab=cm1}
C {lab_pin.sym} 1200 630 0 0 {name=l60 lab=vcmref}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=vss}
T {R3: vcmref divider unit 2 of 5} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R4 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l62 lab=vcmref}
C {lab_pin.sym} 1600 630 0 0 {name=l63 lab=cm2}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=vss}
T {R4: vcmref divider unit 3 of 5} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l65 lab=cm2}
C {lab_pin.sym} 2000 630 0 0 {name=l66 lab=cm3}
C {lab_pin.sym} 1980 600 0 0 {name=l67 lab=vss}
T {R5: vcmref divider unit 4 of 5} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R6 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l68 lab=cm3}
C {lab_pin.sym} 0 930 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=vss}
T {R6: vcmref divider unit 5 of 5} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN6 L=4 W=30 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=vbload}
C {lab_pin.sym} 380 900 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 420 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l74 lab=vss}
T {MN6: 30/4 (30/32 of MN0): the 9.3 uA at which the core loads were sized; saturated down to vbload = 0.11 V} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vbload}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=vbload}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=vdd}
T {MP7: vbload diode 2/0.5 at 10 uA, the core load's geometry} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP8 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=vbmain}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=pm}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vdd}
T {MP8: 10 uA into the main pair replica, a copy of MP0} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN7 L=0.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=vbmain}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=vbmain}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=ym}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=vss}
T {MN7: main pair replica 1.2/0.5 at 10 uA, the main devices' 8.3 uA/um; W=1.2 keeps its narrow-width shift small} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MN13 L=1 W=56 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 2020 930 0 0 {name=l142 lab=ym}
C {lab_pin.sym} 2020 900 0 0 {name=l143 lab=vss}
T {MN13: lvt 56/1 follower from the iref gate, about 3 uA in weak inversion: ym 0.18-0.22 V, flat with the resistors} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MN14 L=4 W=41.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l144 lab=ym}
C {lab_pin.sym} 2380 900 0 0 {name=l145 lab=iref}
C {lab_pin.sym} 2420 930 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l147 lab=vss}
T {MN14: 41.6/4 (41.6/32 of MN0), sinks 12.9 uA at ym: the main replica's 10 uA and MN13's rest} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP9 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l90 lab=vbcas}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=pm}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l93 lab=vdd}
T {MP9: 10 uA into the cascode replica, a copy of MP0; Vsd 0.17-0.2 V at 1.4 V} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN8 L=0.3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l94 lab=vbcas}
C {lab_pin.sym} 380 1200 0 0 {name=l95 lab=vbcas}
C {lab_pin.sym} 420 1230 0 0 {name=l96 lab=yc}
C {lab_pin.sym} 420 1200 0 0 {name=l97 lab=vss}
T {MN8: cascode replica 4/0.3 at 10 uA, the cascodes' 2.5 uA/um} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN15 L=0.5 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l149 lab=vbmain}
C {lab_pin.sym} 820 1230 0 0 {name=l150 lab=yc}
C {lab_pin.sym} 820 1200 0 0 {name=l151 lab=vss}
T {MN15: 24/0.5 follower from vbmain, about 3.3 uA in weak inversion: yc - ym grows with the pair's overdrive} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MN16 L=4 W=41.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l152 lab=yc}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 2420 1230 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l155 lab=vss}
T {MN16: 41.6/4 (41.6/32 of MN0), sinks 13.1 uA at yc: the cascode replica's 10 uA and MN15's rest} 2440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 lab=auxr}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=vss}
T {R9: 5 uA x R9, about 0.2 V below vdd for the DAC and its switch} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP10 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l104 lab=vbaux}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=vbaux}
C {lab_pin.sym} 1620 1170 0 0 {name=l106 lab=auxr}
C {lab_pin.sym} 1620 1200 0 0 {name=l107 lab=vdd}
T {MP10: aux device replica 16/0.15 at 5 uA, the density of the aux devices (48/0.15) at 15 uA each} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN9 L=4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l108 lab=vbaux}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 2020 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l111 lab=vss}
T {MN9: 14/4 (14/32 of MN0), sinks 4.5 uA for the aux replica} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MP11 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l112 lab=vbp_dac}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=vbp_dac}
C {lab_pin.sym} 20 1470 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l115 lab=vdd}
T {MP11: DAC reference unit 1 of 4, lvt 8/1 at 2.3 uA, the L and width class of the DAC's half units} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MP12 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l116 lab=vbp_dac}
C {lab_pin.sym} 380 1500 0 0 {name=l117 lab=vbp_dac}
C {lab_pin.sym} 420 1470 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l119 lab=vdd}
T {MP12: DAC reference unit 2 of 4, as MP11} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MP13 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l120 lab=vbp_dac}
C {lab_pin.sym} 780 1500 0 0 {name=l121 lab=vbp_dac}
C {lab_pin.sym} 820 1470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l123 lab=vdd}
T {MP13: DAC reference unit 3 of 4, as MP11} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MP14 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l124 lab=vbp_dac}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 lab=vbp_dac}
C {lab_pin.sym} 1220 1470 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l127 lab=vdd}
T {MP14: DAC reference unit 4 of 4, as MP11} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MN10 L=4 W=29.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l128 lab=vbp_dac}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 1620 1530 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l131 lab=vss}
T {MN10: 29.6/4 (29.6/32 of MN0), sinks 9.25 uA out of the four reference units} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R10 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l132 lab=iref}
C {lab_pin.sym} 2400 30 0 0 {name=l133 lab=d0}
C {lab_pin.sym} 2380 0 0 0 {name=l134 lab=vss}
T {R10: 10 uA x R10, about 0.3 V, so MN0 runs at Vds 0.3-0.37 V near its copies (0.12-0.6 V), not at its Vgs} 2440 -60 0 0 0.2 0.2 {}
T {Orpwell bias: every current is a copy of iref (10 uA into the pin); no self-biased loop, so no start-up path is needed.} 0 -600 0 0 0.2 0.2 {}
T {bias} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vbtail}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vbtail2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vbrf}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vcmref}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vbload}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vbcas}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vbmain}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vbaux}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vbp_dac}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p13 lab=vss}
