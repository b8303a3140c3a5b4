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
T {MN0: master diode nfet W=32 L=4 (4 x 8 um) at 10 uA from the iref pin: weak inversion (Vdsat about 0.1 V) so that its wide copies stay saturated at 0.11-0.2 V} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pm}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {MN1: sink 10 uA into the PMOS master MP0 (copy of MN0; its drain sits at 0.2 V at ss_cold, under MP0)} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP0 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=pm}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {MP0: PMOS master diode pfet_01v8 W=48 L=2 (6 x 8 um) at 10 uA: weak inversion, flat output (copies keep 0.95 of the current at Vsd = 0.15 V, the lvt loses 15-25 %)} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {MP1: sources 10 uA into the vbn diode (1:1 with MP0)} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {MN2: vbn diode W=2 L=1 at 10 uA (interface: an nfet L=1 on vbn sinks 5 uA/um)} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vbtail}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pm}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {MP2: 10 uA, half of the vbtail diode current (with MP3)} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vbtail}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pm}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {MP3: 10 uA, half of the vbtail diode current (with MP2)} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vbtail}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbtail}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {MN3: vbtail diode W=2 L=0.5 at 20 uA (interface: 10 uA/um at L=0.5, running RF tails)} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP4 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=vbtail2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=pm}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {MP4: 10 uA, half of the vbtail2 diode current (with MP5)} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP5 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=vbtail2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pm}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {MP5: 10 uA, half of the vbtail2 diode current (with MP4)} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vbtail2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbtail2}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {MN4: vbtail2 diode W=1 L=0.5 at 20 uA (interface: 20 uA/um, frozen on-phase tails)} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP6 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=vbrf}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=pm}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {MP6: 10 uA into the RF replica; works down to Vsd = 0.15 V (vbrf up to 1.25 V at vdd = 1.4 V; 1.21 V at most, ss_hot)} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vbrf}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbrf}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=yrf}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {MN5: RF device replica W=1 L=0.15 at 10 uA = 10 uA/um, the on-phase density: vbrf = yrf (the tail drain level from MN11, MN12) + its Vgs (body at vss, as the pairs)} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN11 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=yrf}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=vbtail}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l135 lab=vss}
T {MN11: RF tail replica W=1.5 L=0.5 on vbtail (the tail's gate, L and 10 uA/um; 12.7-13.9 uA at its Vds of 0.26-0.34 V): sinks the replica's 10 uA and MN12's rest; yrf is its drain, so it stands where the RF tail stands, 0.11-0.14 V above its Vdsat (bias leaf operating points, seven corners and crossings, schematic)} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN12 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l137 lab=vbtail2}
C {lab_pin.sym} 2420 630 0 0 {name=l138 lab=yrf}
C {lab_pin.sym} 2420 600 0 0 {name=l139 lab=vss}
T {MN12: follower W=16 L=0.5 (2 x 8 um) from vbtail2 (the tail's on-phase diode), 3.1-3.8 uA (weak inversion): yrf = vbtail2 less its Vgs tracks the tail's overdrive over process and temperature and not the resistors: 0.26-0.34 V, the tail's Vdsat + 0.11-0.13 V; W=16 sets that margin (W=12 gives about 10 mV less); gm 70-90 uS (bias leaf operating points, schematic)} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l57 lab=cm1}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=vss}
T {R2: vcmref divider unit 1 of 5 (2 above): 0.6 x vdd, 0.9 V at 1.5 V, about 5 uA} 840 540 0 0 0.2 0.2 {}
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
T {MN6: sink 9.3 uA out of the vbload diode (30/32 of MN0: the current at which the core loads were sized, 230 uA each); weak inversion, saturated down to vbload = 0.11 V (ss_cold)} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vbload}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=vbload}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=vdd}
T {MP7: vbload diode pfet_01v8 W=2 L=0.5 at 10 uA (the core load geometry)} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP8 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=vbmain}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=pm}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vdd}
T {MP8: 10 uA into the main pair replica (MP0's copy, 6 x 8 um)} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN7 L=0.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=vbmain}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=vbmain}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=ym}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=vss}
T {MN7: main pair replica W=1.2 L=0.5 at 10 uA, the main devices' 8.3 uA/um; at W=0.6 its narrow-width shift put the ss tail level 19 mV above the ff one at 85 C, at W=1.2 they are within 4 mV} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MN13 L=1 W=56 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 2020 930 0 0 {name=l142 lab=ym}
C {lab_pin.sym} 2020 900 0 0 {name=l143 lab=vss}
T {MN13: ym follower lvt W=56 L=1 (7 x 8 um) from the iref gate, 2.8-3.1 uA (weak inversion): ym = the iref gate less its Vgs, 0.18-0.22 V, flat with the resistors; MT keeps 91-110 mV above its Vdsat at the five corners} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MN14 L=4 W=41.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l144 lab=ym}
C {lab_pin.sym} 2380 900 0 0 {name=l145 lab=iref}
C {lab_pin.sym} 2420 930 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l147 lab=vss}
T {MN14: sink 12.9 uA at ym (41.6/32 of MN0): the main pair replica's 10 uA and MN13's rest; 82 mV above its Vdsat at ss_hot} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP9 L=2 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l90 lab=vbcas}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=pm}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l93 lab=vdd}
T {MP9: 10 uA into the cascode replica (MP0's copy, 6 x 8 um); Vsd 0.17-0.2 V at 1.4 V} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN8 L=0.3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l94 lab=vbcas}
C {lab_pin.sym} 380 1200 0 0 {name=l95 lab=vbcas}
C {lab_pin.sym} 420 1230 0 0 {name=l96 lab=yc}
C {lab_pin.sym} 420 1200 0 0 {name=l97 lab=vss}
T {MN8: cascode replica W=4 L=0.3 at 10 uA, the cascodes' 2.5 uA/um (cascode W=30 at 75 uA)} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN15 L=0.5 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l149 lab=vbmain}
C {lab_pin.sym} 820 1230 0 0 {name=l150 lab=yc}
C {lab_pin.sym} 820 1200 0 0 {name=l151 lab=vss}
T {MN15: yc follower W=24 L=0.5 (3 x 8 um) from vbmain, 3.1-3.6 uA (weak inversion): yc - ym = MN7's Vgs less MN15's grows with the pair's overdrive, so the main pair keeps 45-61 mV above its Vdsat at the five corners} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MN16 L=4 W=41.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l152 lab=yc}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 2420 1230 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l155 lab=vss}
T {MN16: sink 13.1 uA at yc (41.6/32 of MN0): the cascode replica's 10 uA and MN15's rest} 2440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 lab=auxr}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=vss}
T {R9: DAC + switch headroom: 5 uA x R9 = about 0.2 V below vdd} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP10 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l104 lab=vbaux}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=vbaux}
C {lab_pin.sym} 1620 1170 0 0 {name=l106 lab=auxr}
C {lab_pin.sym} 1620 1200 0 0 {name=l107 lab=vdd}
T {MP10: aux device replica W=16 L=0.15 at 5 uA: the density of the aux devices (W=48) at the typical trim, 2 x 15 uA} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN9 L=4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l108 lab=vbaux}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 2020 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l111 lab=vss}
T {MN9: sink 4.5 uA for the aux replica (14/32 of MN0: the current the aux replica and trim were set at)} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MP11 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l112 lab=vbp_dac}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=vbp_dac}
C {lab_pin.sym} 20 1470 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l115 lab=vdd}
T {MP11: DAC reference unit 1 of 4 (lvt W=8 L=1, the DAC unit): 2.4 uA each = LSB} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MP12 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l116 lab=vbp_dac}
C {lab_pin.sym} 380 1500 0 0 {name=l117 lab=vbp_dac}
C {lab_pin.sym} 420 1470 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l119 lab=vdd}
T {MP12: DAC reference unit 2 of 4 (lvt W=8 L=1, the DAC unit): 2.4 uA each = LSB} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MP13 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l120 lab=vbp_dac}
C {lab_pin.sym} 780 1500 0 0 {name=l121 lab=vbp_dac}
C {lab_pin.sym} 820 1470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l123 lab=vdd}
T {MP13: DAC reference unit 3 of 4 (lvt W=8 L=1, the DAC unit): 2.4 uA each = LSB} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MP14 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l124 lab=vbp_dac}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 lab=vbp_dac}
C {lab_pin.sym} 1220 1470 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l127 lab=vdd}
T {MP14: DAC reference unit 4 of 4 (lvt W=8 L=1, the DAC unit): 2.4 uA each = LSB} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MN10 L=4 W=29.6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l128 lab=vbp_dac}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 1620 1530 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l131 lab=vss}
T {MN10: sink 9.25 uA out of the four DAC reference units: LSB 2.4 uA, full scale 36 uA, 1.5 x the typical need (codes 10-11, about 24 uA)} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R10 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l132 lab=iref}
C {lab_pin.sym} 2400 30 0 0 {name=l133 lab=d0}
C {lab_pin.sym} 2380 0 0 0 {name=l134 lab=vss}
T {R10: drops 10 uA x R10 = about 0.3 V between the iref gate and MN0's drain, so the master runs at Vds 0.3-0.37 V, near its copies (0.12-0.6 V), not at its Vgs} 2440 -60 0 0 0.2 0.2 {}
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
