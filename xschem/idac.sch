v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=u0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp_dac}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MU1: unit 1 of 15 (bit 0), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=auxs}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sw0}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=u0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {MS0: bit 0 switch, W=1 L=0.15 (W in step with the bit weight): a few mV drop} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=sw0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {MIP0: bit 0 inverter pull-up: trim0 low turns the switch off} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=sw0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {MIN0: bit 0 inverter pull-down: trim0 high turns the switch on} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MU2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbp_dac}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {MU2: unit 2 of 15 (bit 1), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MU3 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbp_dac}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {MU3: unit 3 of 15 (bit 1), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=auxs}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=sw1}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=u1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {MS1: bit 1 switch, W=2 L=0.15 (W in step with the bit weight): a few mV drop} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=sw1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
T {MIP1: bit 1 inverter pull-up: trim1 low turns the switch off} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=sw1}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {MIN1: bit 1 inverter pull-down: trim1 high turns the switch on} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MU4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=u2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=vbp_dac}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {MU4: unit 4 of 15 (bit 2), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MU5 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=u2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbp_dac}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {MU5: unit 5 of 15 (bit 2), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MU6 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=u2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=vbp_dac}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {MU6: unit 6 of 15 (bit 2), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MU7 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=u2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbp_dac}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {MU7: unit 7 of 15 (bit 2), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=auxs}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=sw2}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=u2}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
T {MS2: bit 2 switch, W=4 L=0.15 (W in step with the bit weight): a few mV drop} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=sw2}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=trim2}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {MIP2: bit 2 inverter pull-up: trim2 low turns the switch off} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=sw2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {MIN2: bit 2 inverter pull-down: trim2 high turns the switch on} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MU8 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=u3}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=vbp_dac}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
T {MU8: unit 8 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MU9 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=u3}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=vbp_dac}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
T {MU9: unit 9 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MU10 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=u3}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=vbp_dac}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
T {MU10: unit 10 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MU11 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=u3}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=vbp_dac}
C {lab_pin.sym} 420 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vdd}
T {MU11: unit 11 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MU12 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=u3}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=vbp_dac}
C {lab_pin.sym} 820 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
T {MU12: unit 12 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MU13 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=u3}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=vbp_dac}
C {lab_pin.sym} 1220 870 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vdd}
T {MU13: unit 13 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MU14 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=u3}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=vbp_dac}
C {lab_pin.sym} 1620 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vdd}
T {MU14: unit 14 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MU15 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=u3}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=vbp_dac}
C {lab_pin.sym} 2020 870 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vdd}
T {MU15: unit 15 of 15 (bit 3), lvt W=8 L=1 at 2.4 uA: copy of the reference unit; low density for a small Vdsat under 0.2 V of headroom} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MS3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=auxs}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=sw3}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=u3}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {MS3: bit 3 switch, W=8 L=0.15 (W in step with the bit weight): a few mV drop} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l101 lab=sw3}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=trim3}
C {lab_pin.sym} 420 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vdd}
T {MIP3: bit 3 inverter pull-up: trim3 low turns the switch off} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=sw3}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=trim3}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vss}
T {MIN3: bit 3 inverter pull-down: trim3 high turns the switch on} 840 1140 0 0 0.2 0.2 {}
T {Orpwell current DAC: 15 lvt unit sources (bits of 1, 2, 4, 8 separate instances) copied from the bias leaf reference (vbp_dac), a series PMOS switch and a 2-device inverter per bit; all off at code 0; feeds the aux pair source auxs with about 0.2 V of headroom.} 0 -600 0 0 0.2 0.2 {}
T {idac} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=trim0}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=trim1}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=trim2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=trim3}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vbp_dac}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=auxs}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
