v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rfcore: switched-transconductor core of Orpwell (pairs, tails, C_LO, gate network, IF loads)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=rfg_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=rfg_n}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=lo_a}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=lo_b}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=if_p}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=if_n}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=cm}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vcmfb}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vbload}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vbrf}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vbtail_a}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=vbtail_b}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rfg_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 pair A, rfg_p to if_p. 60/0.3, 18 um2 of gate for less 1/f noise; wider costs core IM3 (weaker inversion), longer costs tail margin; 300 uA on at 5 uA/um} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.3 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=rfg_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2 pair A, rfg_n to if_n; matched to M1 (separate instance)} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.3 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=rfg_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3 pair B, rfg_n to if_p (drains crossed: IF = sign(LO) x RF)} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.3 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=rfg_p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M4 pair B, rfg_p to if_n} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MTa L=0.5 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=tga}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MTa tail of pair A: 10 uA/um at L=0.5 on vbtail gives 300 uA; L=0.5 for output resistance at a low Vdsat} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MTb L=0.5 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MTb tail of pair B, as MTa} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CLa model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=lo_a}
T {C_LO of pair A, about 0.8 pF: with CSa and the source node it passes about 0.85 of the lobuf's swing, so the tail's Vds stays under 1.8 V at 1.6 V; droop 300 uA x 205 ps / 0.95 pF = 65 mV; bottom plate (c1) on the low-impedance LO driver} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CLb model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l27 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 400 330 0 0 {name=l28 sig_type=std_logic lab=lo_b}
T {C_LO of pair B, as CLa} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CGp model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=rfg_p}
C {devices/lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=vss}
T {gate shunt MIM, about 0.12 pF: with the 60/0.3 gates (about 0.23 pF) and the drawn gate wiring (about 50 fF) it resonates with the 10 nH L_G near 2.45 GHz} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CGn model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 sig_type=std_logic lab=rfg_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l32 sig_type=std_logic lab=vss}
T {gate shunt MIM of rfg_n, as CGp} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RGp W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l33 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l34 sig_type=std_logic lab=rfg_p}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {gate bias resistor, about 44 kohm: far above the tank impedance at 2.44 GHz, little noise} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RGn W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l36 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l37 sig_type=std_logic lab=rfg_n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {gate bias resistor of rfg_n, as RGp} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLp L=0.5 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {fixed load share of if_p: 60/0.5 on the vbload diode (2/0.5 at 10 uA); at Vsd 0.6 V it carries about 230 uA, 75 % of the side current (45/0.5 gave only 174 uA at tt, leaving 44 % to the CMFB share); L=0.5 for output resistance} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MLn L=0.5 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 630 0 1 {name=l45 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 420 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {fixed load share of if_n, as MLp} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MCp L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l49 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 820 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {CMFB share of if_p, about 80 uA at tt (25 %): short and wide so that its gate sits well above the error amplifier input tail node at ss_cold} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MCn L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {CMFB share of if_n, as MCp} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RSp W=5.73 L=8.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l55 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l56 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 sig_type=std_logic lab=vss}
T {IF shunt half, about 0.54 kohm: it sets the IF node near 0.49 kohm a side, 26 dB of conversion gain at tt; wide for matching of the cm sense} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RSn W=5.73 L=8.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l58 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l59 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {IF shunt half of if_n, as RSp} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RFL W=0.35 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l61 sig_type=std_logic lab=vbload}
C {devices/lab_pin.sym} 0 930 0 0 {name=l62 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -20 900 0 0 {name=l63 sig_type=std_logic lab=vss}
T {vbload filter, about 100 kohm: with CFL a 0.85 MHz low-pass, so that above it the load gates follow vdd (constant Vsg) whatever the bias line does; the CMFB loop handles the slower errors} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CFL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l64 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 400 930 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {vbload filter cap to vdd, about 1.9 pF; also holds the load gates against the IF nodes through Cgd} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RFTa W=0.35 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l66 sig_type=std_logic lab=vbtail_a}
C {devices/lab_pin.sym} 800 930 0 0 {name=l67 sig_type=std_logic lab=tga}
C {devices/lab_pin.sym} 780 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tail gate filter of pair A, about 100 kohm: with CFTa a 0.85 MHz low-pass against supply noise on the tail line, and it decouples the tail gate from the LO swing of sa (through Cgd)} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CFTa model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l69 sig_type=std_logic lab=tga}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l70 sig_type=std_logic lab=vss}
T {tail gate filter cap of pair A to vss, about 1.9 pF} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RFTb W=0.35 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l71 sig_type=std_logic lab=vbtail_b}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l72 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l73 sig_type=std_logic lab=vss}
T {tail gate filter of pair B, as RFTa} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CFTb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l74 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l75 sig_type=std_logic lab=vss}
T {tail gate filter cap of pair B, as CFTa} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CIp model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l76 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l77 sig_type=std_logic lab=vss}
T {CIp: about 0.29 pF to vss: halves the 4.88 GHz common-mode ripple that the switching pairs put on if_p, which cost the IF amplifier 0.8 dB of gain at ss_cold; 16 x 16 took the CMFB margin down to 62 deg} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CIn model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l78 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
T {CIn: ripple cap of if_n, as CIp} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CSa model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l80 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
T {CSa source-node shunt of pair A, about 0.06 pF with its edge: the lower arm of the divider with CLa} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CSb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l82 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
T {CSb source-node shunt of pair B, as CSa} 1240 1240 0 0 0.2 0.2 {}
