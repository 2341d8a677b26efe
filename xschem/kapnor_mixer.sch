v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_mixer: Gilbert cell, lvt quad, lvt PMOS loads, own CMFB, 0.5 mA} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=rfp}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=rfn}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=lop}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=lon}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -60 0 0 {name=p6 lab=cmo}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=cmg}
C {devices/iopin.sym} -400 20 0 0 {name=p8 lab=ib_mix}
C {devices/iopin.sym} -400 60 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -400 100 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -250 0 0 {name=RLO L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l0 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l1 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 sig_type=std_logic lab=vss}
T {LO gate level 0.2 V above the RF gate} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -250 0 0 {name=MB1 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -280 0 1 {name=l3 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l4 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l6 sig_type=std_logic lab=vss}
T {RF reference diode, 1/24 of a side, the pair's finger} 480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -250 0 0 {name=RGP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l7 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l8 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l9 sig_type=std_logic lab=vss}
T {RF gate bias 20 k, corner 8 MHz} 900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -250 0 0 {name=RGN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l10 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l11 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {RF gate bias 20 k, corner 8 MHz} 1320 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -250 0 0 {name=CGP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -280 0 1 {name=l13 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 1780 -220 0 1 {name=l14 sig_type=std_logic lab=gp}
T {RF coupling 0.9 pF, 6x the gate} 1740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CGN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l15 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=l16 sig_type=std_logic lab=gn}
T {RF coupling 0.9 pF, 6x the gate} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=MRP W=2 L=0.3 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 40 0 1 {name=l17 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 80 70 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 70 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gm 3 mS at 0.2 mA, L 0.3 for mirror match; 24 not 25: 12 units of two a side keep the drawn A B B A centroid} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 70 0 0 {name=MRN W=2 L=0.3 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 40 0 1 {name=l21 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 500 70 0 0 {name=l22 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 540 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 70 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gm 3 mS at 0.2 mA, L 0.3 for mirror match; 24 not 25: 12 units of two a side keep the drawn A B B A centroid} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 70 0 0 {name=RLP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 40 0 1 {name=l25 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 940 100 0 1 {name=l26 sig_type=std_logic lab=lgp}
C {devices/lab_pin.sym} 920 70 0 0 {name=l27 sig_type=std_logic lab=vss}
T {LO gate bias 20 k} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 70 0 0 {name=RLN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 40 0 1 {name=l28 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l29 sig_type=std_logic lab=lgn}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l30 sig_type=std_logic lab=vss}
T {LO gate bias 20 k} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 70 0 0 {name=CLP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l31 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l32 sig_type=std_logic lab=lgp}
T {LO coupling 0.9 pF} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 70 0 0 {name=CLN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 40 0 1 {name=l33 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l34 sig_type=std_logic lab=lgn}
T {LO coupling 0.9 pF} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 390 0 0 {name=MQ1 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 360 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 390 0 0 {name=l36 sig_type=std_logic lab=lgp}
C {devices/lab_pin.sym} 120 420 0 1 {name=l37 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 120 390 0 1 {name=l38 sig_type=std_logic lab=vss}
T {lvt quad, 0.3 V Vds at 1.4 V, switched by 0.4 V LO; two fingers for the drawn 1 2 3 4 4 3 2 1} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 390 0 0 {name=MQ2 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 360 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 390 0 0 {name=l40 sig_type=std_logic lab=lgn}
C {devices/lab_pin.sym} 540 420 0 1 {name=l41 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 540 390 0 1 {name=l42 sig_type=std_logic lab=vss}
T {lvt quad, 0.3 V Vds at 1.4 V, switched by 0.4 V LO; two fingers for the drawn 1 2 3 4 4 3 2 1} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 390 0 0 {name=MQ3 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 360 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 390 0 0 {name=l44 sig_type=std_logic lab=lgp}
C {devices/lab_pin.sym} 960 420 0 1 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 960 390 0 1 {name=l46 sig_type=std_logic lab=vss}
T {lvt quad, 0.3 V Vds at 1.4 V, switched by 0.4 V LO; two fingers for the drawn 1 2 3 4 4 3 2 1} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 390 0 0 {name=MQ4 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l48 sig_type=std_logic lab=lgn}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l49 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l50 sig_type=std_logic lab=vss}
T {lvt quad, 0.3 V Vds at 1.4 V, switched by 0.4 V LO; two fingers for the drawn 1 2 3 4 4 3 2 1} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 390 0 0 {name=MLP W=2 L=0.5 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 360 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 390 0 0 {name=l52 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1800 420 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {load 22x the cmo diode, lvt for 1.4 V} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 390 0 0 {name=MLN W=2 L=0.5 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 390 0 0 {name=l56 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {load 22x the cmo diode, lvt for 1.4 V} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 710 0 0 {name=RSP L=11.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 680 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 740 0 1 {name=l60 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 80 710 0 0 {name=l61 sig_type=std_logic lab=vss}
T {CM sense and differential load 3 k, gain 12 dB} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 710 0 0 {name=RSN L=11.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 680 0 1 {name=l62 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 740 0 1 {name=l63 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 500 710 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CM sense and differential load 3 k, gain 12 dB} 480 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 710 0 0 {name=RR1 L=108 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 680 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l70 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1760 710 0 0 {name=l71 sig_type=std_logic lab=vss}
T {CM reference, 6 uA at 1.8 V; drawn as 4 bars of 27} 1740 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 710 0 0 {name=RR2 L=162 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 680 0 1 {name=l72 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2200 740 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 710 0 0 {name=l74 sig_type=std_logic lab=vss}
T {CM reference at 0.6 vdd; drawn as 6 bars of 27} 2160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1030 0 0 {name=MC1 W=2.2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l79 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l80 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
T {split tail, copy of vbrf: on wake it grows with the mixer tail; W 2.2 for its lower Vds} 480 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1030 0 0 {name=MC2 W=2.2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l83 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l84 sig_type=std_logic lab=vbrf}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l86 sig_type=std_logic lab=vss}
T {split tail, copy of vbrf: on wake it grows with the mixer tail; W 2.2 for its lower Vds} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1030 0 0 {name=RDG L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 1000 0 1 {name=l87 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1360 1060 0 1 {name=l88 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l89 sig_type=std_logic lab=vss}
T {degeneration 17 k sets loop gain 10 and UGF 20 MHz} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1030 0 0 {name=MC3 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1000 0 1 {name=l90 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1760 1030 0 0 {name=l91 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l92 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l93 sig_type=std_logic lab=vss}
T {CMFB pair, lvt and wide for tail headroom} 1740 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1030 0 0 {name=MC4 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1030 0 0 {name=l95 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2220 1060 0 1 {name=l96 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l97 sig_type=std_logic lab=vss}
T {CMFB pair, lvt and wide for tail headroom} 2160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1350 0 0 {name=MC5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1320 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l99 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l100 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {cmo diode, keeps the load-gate pole near 100 MHz} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1350 0 0 {name=MH2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1350 0 0 {name=l209 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1380 1380 0 1 {name=l210 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 1380 1350 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {inverter on pd: awake is low in standby} 1320 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1350 0 0 {name=MH3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1320 0 1 {name=l212 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 1760 1350 0 0 {name=l213 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1800 1380 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1350 0 1 {name=l215 sig_type=std_logic lab=vss}
T {inverter on pd: awake is low in standby} 1740 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1670 0 0 {name=MH4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1640 0 1 {name=l216 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 80 1670 0 0 {name=l217 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l218 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {standby hold: outputs at vref, not the rail} 60 1720 0 0 0.2 0.2 {}
