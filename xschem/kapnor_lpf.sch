v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_lpf: 12 MHz RC, AC-coupled lvt source followers, 0.3 mA} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=ib_lpf}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -250 0 0 {name=RFP L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l1 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1 k, with the mixer 2.5 k sets 12 MHz} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 -250 0 0 {name=RFN L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l4 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l5 sig_type=std_logic lab=vss}
T {1 k, with the mixer 2.5 k sets 12 MHz} 480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -250 0 0 {name=CFP model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l6 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l7 sig_type=std_logic lab=vss}
T {4 pF shunt, 12 MHz pole} 900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -250 0 0 {name=CFN model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l8 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
T {4 pF shunt, 12 MHz pole} 1320 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -250 0 0 {name=CCP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -280 0 1 {name=l10 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1780 -220 0 1 {name=l11 sig_type=std_logic lab=gp}
T {coupling 2 pF, 20x the follower input} 1740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CCN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l12 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=l13 sig_type=std_logic lab=gn}
T {coupling 2 pF, 20x the follower input} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 70 0 0 {name=RBP L=230 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 40 0 1 {name=l14 sig_type=std_logic lab=vlev}
C {devices/lab_pin.sym} 100 100 0 1 {name=l15 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 80 70 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gate bias 250 k, high-pass 0.3 MHz} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 70 0 0 {name=RBN L=230 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 40 0 1 {name=l17 sig_type=std_logic lab=vlev}
C {devices/lab_pin.sym} 520 100 0 1 {name=l18 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 500 70 0 0 {name=l19 sig_type=std_logic lab=vss}
T {gate bias 250 k, high-pass 0.3 MHz} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 70 0 0 {name=MB0 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 40 0 1 {name=l20 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 920 70 0 0 {name=l21 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 960 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 70 0 1 {name=l23 sig_type=std_logic lab=vss}
T {ib_lpf diode} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 70 0 0 {name=MB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l24 sig_type=std_logic lab=vlev}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l25 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l27 sig_type=std_logic lab=vss}
T {level sink 10 uA} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 70 0 0 {name=RLV L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l29 sig_type=std_logic lab=vlev}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l30 sig_type=std_logic lab=vss}
T {15 k drop, IF CM 0.5 V at ss 1.4 V} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 70 0 0 {name=MFP W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 40 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 70 0 0 {name=l32 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l34 sig_type=std_logic lab=outp}
T {gm 3 mS, body to source: layout needs a deep n-well} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 390 0 0 {name=MFN W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 360 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 390 0 0 {name=l36 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 120 420 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 390 0 1 {name=l38 sig_type=std_logic lab=outn}
T {gm 3 mS, body to source: layout needs a deep n-well} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 390 0 0 {name=MSP W=2 L=1 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 360 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 390 0 0 {name=l40 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 540 420 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 390 0 1 {name=l42 sig_type=std_logic lab=vss}
T {sink 140 uA, 14x the diode} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 390 0 0 {name=MSN W=2 L=1 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 360 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 390 0 0 {name=l44 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 960 420 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 390 0 1 {name=l46 sig_type=std_logic lab=vss}
T {sink 140 uA, 14x the diode} 900 440 0 0 0.2 0.2 {}
