v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_slicer: AC-coupled comparator with hysteresis on ifp - ifn, clk_if while cal is high; off: no static current, clk_if low} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=ifp}
C {devices/iopin.sym} -400 -410 0 0 {name=p1 lab=ifn}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=cal}
C {devices/iopin.sym} -400 -350 0 0 {name=p3 lab=clk_if}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -290 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l0 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l1 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
T {calb; cal sees one small gate pair and the NAND} 40 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l5 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l6 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {calb} 460 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l9 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 960 -370 0 1 {name=l10 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {bias supply, on with cal} 880 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -400 0 0 {name=RT L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l12 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l14 sig_type=std_logic lab=vss}
T {100 k: reference 10 uA at tt, 5 uA at ss_cold} 1300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -400 0 0 {name=MT0 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l16 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {reference diode, L 1 for the mirrors} 1720 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MTD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l20 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {off: nb to vss, every mirror off} 2140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -250 0 0 {name=RB1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l23 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l24 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l25 sig_type=std_logic lab=vss}
T {input level vb = 0.6 VDD (0.84 V at 1.4 V): keeps the tail} 40 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -250 0 0 {name=RB2 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {out of triode at ss_cold; about 3 uA; off: vb to vss} 460 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -250 0 0 {name=CP model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l29 sig_type=std_logic lab=ifp}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l30 sig_type=std_logic lab=gp}
T {0.35 pF coupling: the pins' common mode (0.4 V to VDD - 0.4 V) does not reach the pair} 880 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -250 0 0 {name=CN model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l31 sig_type=std_logic lab=ifn}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l32 sig_type=std_logic lab=gn}
T {0.35 pF coupling} 1300 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 -250 0 0 {name=RGP L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -280 0 1 {name=l33 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1780 -220 0 1 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l35 sig_type=std_logic lab=vss}
T {1.5 M: corner 0.3 MHz, 0.86 of the IF at 0.5 MHz, settles in about 1 us} 1720 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -250 0 0 {name=RGN L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l36 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=l37 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1.5 M} 2140 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l39 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l40 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {input pair, lvt, 2 um2 each: offset about 3 mV sigma} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l43 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l44 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {input pair} 460 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=MT W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l48 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
T {tail, 1:1 with the reference} 880 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=M3 W=1 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -130 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l52 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1380 -70 0 1 {name=l53 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {mirror load, L 0.25 for speed at 16 MHz} 1300 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -100 0 0 {name=M4 W=1 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l56 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l57 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {mirror load: dr rises when ifp > ifn} 1720 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MH W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l59 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {hysteresis current, 1/38 of the reference: about 8 mV between the two trip points} 2140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l63 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 80 50 0 0 {name=l64 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 80 0 1 {name=l65 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 120 50 0 1 {name=l66 sig_type=std_logic lab=vss}
T {hysteresis: q high steers it into dl, which holds dr high} 40 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 50 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 20 0 1 {name=l67 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 500 50 0 0 {name=l68 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 540 80 0 1 {name=l69 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 540 50 0 1 {name=l70 sig_type=std_logic lab=vss}
T {hysteresis: q low steers it into dr} 460 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 50 0 0 {name=M5 W=2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 20 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 50 0 0 {name=l72 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 960 80 0 1 {name=l73 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 960 50 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {second stage, twice M4: with equal inputs its current is the tail's,} 880 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 50 0 0 {name=M6 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l75 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1340 50 0 0 {name=l76 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l78 sig_type=std_logic lab=vss}
T {which M6 sinks: no systematic offset} 1300 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 50 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 20 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 50 0 0 {name=l80 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1800 80 0 1 {name=l81 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {off: dr high, M5 off} 1720 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=MOD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l83 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l84 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l86 sig_type=std_logic lab=vss}
T {off: o2 low} 2140 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l87 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 200 0 0 {name=l88 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 120 230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {q = not o2: high while ifp > ifn} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l92 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 540 230 0 1 {name=l93 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {q} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 1 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 200 0 0 {name=l96 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 200 0 1 {name=l98 sig_type=std_logic lab=vss}
T {qb} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l100 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {qb} 1300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l103 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l105 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1800 200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {clk_if = q and cal} 1720 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l107 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l108 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l110 sig_type=std_logic lab=vss}
T {output NAND} 2140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l112 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 380 0 1 {name=l113 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 120 350 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {output NAND} 40 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 350 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 350 0 0 {name=l116 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 540 380 0 1 {name=l117 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 540 350 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {output NAND} 460 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 350 0 0 {name=MON W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 320 0 1 {name=l119 sig_type=std_logic lab=clk_if}
C {devices/lab_pin.sym} 920 350 0 0 {name=l120 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 960 380 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 350 0 1 {name=l122 sig_type=std_logic lab=vss}
T {output inverter} 880 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 350 0 0 {name=MOP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l124 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1380 380 0 1 {name=l125 sig_type=std_logic lab=clk_if}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {output inverter} 1300 395 0 0 0.2 0.2 {}
