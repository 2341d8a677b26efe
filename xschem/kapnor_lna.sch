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
C {devices/iopin.sym} -400 120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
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
C {devices/lab_pin.sym} 920 -200 0 0 {name=l9 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l10 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {cascode L 0.25 for ro, Vdsat 0.1 V headroom at 1.4 V} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -200 0 0 {name=M2N W=100 L=0.25 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l13 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {cascode L 0.25 for ro, Vdsat 0.1 V headroom at 1.4 V} 1400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=M3P W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 120 30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 60 0 0 {name=l17 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 120 90 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 60 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {load half the current, lvt for Vsg headroom, L 0.5 for ro, Cgg 70 fF sets CM gate pole} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 60 0 0 {name=M3N W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l21 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 540 90 0 1 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 60 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {load half the current, lvt for Vsg headroom, L 0.5 for ro, Cgg 70 fF sets CM gate pole} 560 100 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1360 550 0 1 {name=l53 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.8 pF cascode gate AC ground} 1400 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MPAP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 120 810 0 1 {name=l55 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 80 840 0 0 {name=l56 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 120 870 0 1 {name=l57 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 120 840 0 1 {name=l58 sig_type=std_logic lab=mp}
T {pseudo-resistor TOhm, 0.03 nS at 123 MHz where 8 poly segments gave 1.7 uS} 140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=MPBP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 540 810 0 1 {name=l59 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 500 840 0 0 {name=l60 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 870 0 1 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 840 0 1 {name=l62 sig_type=std_logic lab=mp}
T {pseudo-resistor second half, symmetric swing} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 840 0 0 {name=MPAN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 960 810 0 1 {name=l63 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 920 840 0 0 {name=l64 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 960 870 0 1 {name=l65 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 960 840 0 1 {name=l66 sig_type=std_logic lab=mn}
T {pseudo-resistor TOhm, 0.03 nS at 123 MHz where 8 poly segments gave 1.7 uS} 980 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 840 0 0 {name=MPBN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l67 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l68 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l69 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l70 sig_type=std_logic lab=mn}
T {pseudo-resistor second half, symmetric swing} 1400 880 0 0 0.2 0.2 {}
