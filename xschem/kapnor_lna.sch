v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_lna: pseudo-differential cascoded CS LNA, lvt PMOS + poly bleed loads, Rcf CM sense, 1.28 mA} -400 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=cms}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=cmg}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=ib_lna}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=ib_cas}
C {devices/iopin.sym} -400 120 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1P W=400 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l0 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {input gm 13.6 mS at 0.64 mA, wide for gm/Id 21 and noise 1.4 nV a side} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M1N W=400 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l4 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {input gm 13.6 mS at 0.64 mA, wide for gm/Id 21 and noise 1.4 nV a side} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -200 0 0 {name=M2P W=100 L=0.25 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l9 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l10 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {cascode L 0.25 for ro, Vdsat 0.1 V headroom at 1.4 V} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -200 0 0 {name=M2N W=100 L=0.25 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l13 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {cascode L 0.25 for ro, Vdsat 0.1 V headroom at 1.4 V} 1400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=M3P W=36 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 120 30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 60 0 0 {name=l17 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 120 90 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 60 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {load half the current, lvt, W 36 so its Vsg leaves the cascode in saturation where the constant-gm current is highest (ss, res low, 1.4 V, 85 C), L 0.5 for ro, Cgg about 105 fF sets the CM gate pole} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 60 0 0 {name=M3N W=36 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l21 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 540 90 0 1 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 60 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {load half the current, lvt, W 36 so its Vsg leaves the cascode in saturation where the constant-gm current is highest (ss, res low, 1.4 V, 85 C), L 0.5 for ro, Cgg about 105 fF sets the CM gate pole} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 60 0 0 {name=RBP L=9.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 90 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 60 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bleed 2.5 k carries the rest, with Rcf sets gain gm x poly} 980 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 60 0 0 {name=RBN L=9.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l28 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l29 sig_type=std_logic lab=vss}
T {bleed 2.5 k carries the rest, with Rcf sets gain gm x poly} 1400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 320 0 0 {name=RCP L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 290 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 350 0 0 {name=l31 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 80 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Rcf 10 k output CM sense} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 320 0 0 {name=RCN L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 290 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 350 0 0 {name=l34 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 500 320 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Rcf 10 k output CM sense} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 320 0 0 {name=MRC W=1.6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 960 290 0 1 {name=l36 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 920 320 0 0 {name=l37 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 960 350 0 1 {name=l38 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 960 320 0 1 {name=l39 sig_type=std_logic lab=vss}
T {replica cascode 1 to 62, keeps replica Vds equal to input Vds} 980 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 320 0 0 {name=MR W=6.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l40 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l41 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l43 sig_type=std_logic lab=vss}
T {replica of input device, 10 uA to 0.64 mA mirror} 1400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 580 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 550 0 1 {name=l44 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 100 610 0 0 {name=l45 sig_type=std_logic lab=vss}
T {0.8 pF filters replica noise on gate bias} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 580 0 0 {name=MCD W=1.6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 540 550 0 1 {name=l46 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 500 580 0 0 {name=l47 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 540 610 0 1 {name=l48 sig_type=std_logic lab=xcs}
C {devices/lab_pin.sym} 540 580 0 1 {name=l49 sig_type=std_logic lab=vss}
T {cascode replica diode at cascode current density} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 580 0 0 {name=RCS L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 550 0 1 {name=l50 sig_type=std_logic lab=xcs}
C {devices/lab_pin.sym} 940 610 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 580 0 0 {name=l52 sig_type=std_logic lab=vss}
T {20 k x 10 uA gives input Vds about 0.22 V} 980 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 580 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 550 0 1 {name=l53 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.8 pF cascode gate AC ground, on cas: on ib_cas it sat behind the standby switch's on-resistance, and the CM loop lost half its unity-gain frequency} 1400 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 840 0 0 {name=RGP1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 810 0 1 {name=l71 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 100 870 0 0 {name=l72 sig_type=std_logic lab=gbp1}
C {devices/lab_pin.sym} 80 840 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 840 0 0 {name=RGP2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 810 0 1 {name=l74 sig_type=std_logic lab=gbp1}
C {devices/lab_pin.sym} 240 870 0 0 {name=l75 sig_type=std_logic lab=gbp2}
C {devices/lab_pin.sym} 220 840 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 840 0 0 {name=RGP3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 810 0 1 {name=l77 sig_type=std_logic lab=gbp2}
C {devices/lab_pin.sym} 380 870 0 0 {name=l78 sig_type=std_logic lab=gbp3}
C {devices/lab_pin.sym} 360 840 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 840 0 0 {name=RGP4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 810 0 1 {name=l80 sig_type=std_logic lab=gbp3}
C {devices/lab_pin.sym} 520 870 0 0 {name=l81 sig_type=std_logic lab=gbp4}
C {devices/lab_pin.sym} 500 840 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 840 0 0 {name=RGP5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 810 0 1 {name=l83 sig_type=std_logic lab=gbp4}
C {devices/lab_pin.sym} 660 870 0 0 {name=l84 sig_type=std_logic lab=gbp5}
C {devices/lab_pin.sym} 640 840 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 840 0 0 {name=RGP6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 810 0 1 {name=l86 sig_type=std_logic lab=gbp5}
C {devices/lab_pin.sym} 800 870 0 0 {name=l87 sig_type=std_logic lab=gbp6}
C {devices/lab_pin.sym} 780 840 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 840 0 0 {name=RGP7 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 810 0 1 {name=l89 sig_type=std_logic lab=gbp6}
C {devices/lab_pin.sym} 940 870 0 0 {name=l90 sig_type=std_logic lab=gbp7}
C {devices/lab_pin.sym} 920 840 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 840 0 0 {name=RGP8 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l92 sig_type=std_logic lab=gbp7}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l93 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l94 sig_type=std_logic lab=vss}
T {gate bias line, 8 separate segments so the extraction keeps its spread loss} 100 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1100 0 0 {name=RGN1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l95 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l96 sig_type=std_logic lab=gbn1}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1100 0 0 {name=RGN2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1070 0 1 {name=l98 sig_type=std_logic lab=gbn1}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l99 sig_type=std_logic lab=gbn2}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1100 0 0 {name=RGN3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l101 sig_type=std_logic lab=gbn2}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l102 sig_type=std_logic lab=gbn3}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1100 0 0 {name=RGN4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l104 sig_type=std_logic lab=gbn3}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l105 sig_type=std_logic lab=gbn4}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 1100 0 0 {name=RGN5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l107 sig_type=std_logic lab=gbn4}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l108 sig_type=std_logic lab=gbn5}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1100 0 0 {name=RGN6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l110 sig_type=std_logic lab=gbn5}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l111 sig_type=std_logic lab=gbn6}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1100 0 0 {name=RGN7 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l113 sig_type=std_logic lab=gbn6}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l114 sig_type=std_logic lab=gbn7}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1100 0 0 {name=RGN8 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1070 0 1 {name=l116 sig_type=std_logic lab=gbn7}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l117 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l118 sig_type=std_logic lab=vss}
T {gate bias line, 8 separate segments so the extraction keeps its spread loss} 100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1400 0 0 {name=CNP model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l120 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l121 sig_type=std_logic lab=xn}
T {cross-coupled neutralisation, 80 fF, about 2/3 of M1's Cgd: cancels the real part that the cascode source's swing puts at the gate through Cgd (9.6 to about 3.5 uS at the node at ss_hot); kept under Cgd so the input stays lossy at every corner; bottom plate on the low-impedance cascode source} 150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1400 0 0 {name=CNN model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1370 0 0 {name=l122 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1360 1430 0 0 {name=l123 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1700 0 0 {name=MCP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l124 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l125 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l126 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {standby switch: passes ib_cas to the main cascodes when pd is low, no DC current} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1700 0 0 {name=MCS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l128 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l129 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l131 sig_type=std_logic lab=vss}
T {standby: main cascodes off, the replica keeps ib_cas (R24)} 480 1740 0 0 0.2 0.2 {}
