v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=osc_en}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=ib_osc}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=vss}
T {kapnor_osc: negative conductance across inp-inn while osc_en is high, for the trim calibration} -400 -560 0 0 0.4 0.4 {}
T {pair and couplings} 60 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1 W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gate on inp, drain to inn through CC1: gm about 2 mS at full tail, 2.2 to 3.9 times the node loss} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M2 W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l7 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {mirror of M1; L 0.15 keeps its gate charge small} 480 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -200 0 0 {name=CC1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 -170 0 0 {name=l10 sig_type=std_logic lab=d1}
T {3.9 pF: the kick's charge (d1 to vss, 15 mV at ff_hot) and 0.98 coupling} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -200 0 0 {name=CC2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1360 -170 0 0 {name=l12 sig_type=std_logic lab=d2}
T {as CC1} 1400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -200 0 0 {name=CW1 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire estimate: CC1's bottom plate and d1's wiring, 40 fF} 1820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CW2 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l15 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire estimate, as CW1} 2240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -200 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -230 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2600 -200 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2640 -170 0 1 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2640 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {across CC1 while off: d1 held at inn's DC, so no charge moves at enable; open it is 0.1 fF} 2580 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -200 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -230 0 1 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3060 -170 0 1 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3060 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MS1} 3000 -150 0 0 0.2 0.2 {}
T {tail, loads and common-mode loop} 60 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MT W=5 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l25 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 80 60 0 0 {name=l26 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 120 90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l28 sig_type=std_logic lab=vss}
T {24 units of 5/0.5: in triode at full current (t about 50 mV), so y1 sets its resistance} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M3 W=2 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 1 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 60 0 0 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 540 30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 60 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {24 units as MB: with MTC one unit of MT, the loads match the tail at zero CM offset} 480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=M4 W=2 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 90 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 60 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 960 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as M3} 900 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=MB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l38 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {CMFB output diode, one unit of the loads} 1320 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 60 0 0 {name=MBU W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l41 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {loads off while off} 1740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 60 0 0 {name=MA1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l47 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drains' CM against the node's CM: A on the drains, B on the node, one tail, so equal swings cancel} 2160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 60 0 0 {name=MA2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 60 0 0 {name=l50 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2640 90 0 1 {name=l51 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2640 60 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as MA1} 2580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 60 0 0 {name=MTC W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l53 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 3020 60 0 0 {name=l54 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 3060 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 60 0 1 {name=l56 sig_type=std_logic lab=vss}
T {one unit of MT} 3000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 320 0 0 {name=MB1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l57 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l59 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l60 sig_type=std_logic lab=vss}
T {node side of the CMFB, 8 fF on inp} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 320 0 0 {name=MB2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 290 0 1 {name=l61 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2600 320 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2640 350 0 1 {name=l63 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2640 320 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as MB1} 2580 370 0 0 0.2 0.2 {}
T {bias from ib_osc} 60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 320 0 0 {name=MSW W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l65 sig_type=std_logic lab=ib_osc}
C {devices/lab_pin.sym} 80 320 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 350 0 1 {name=l67 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 120 320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ib_osc passes only while enabled} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=MY0 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l69 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 500 320 0 0 {name=l70 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 540 350 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l72 sig_type=std_logic lab=vss}
T {takes ib_osc, 6 to 15 uA over the corners} 480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MY0D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 1 {name=l73 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 920 320 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 960 350 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {off: mirrors held at vss} 900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 320 0 0 {name=MNP W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l77 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l78 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {copies ib_osc into the PMOS mirror} 1320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 320 0 0 {name=MP0 W=2 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l81 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1760 320 0 0 {name=l82 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {10 units: one unit is a tenth of ib_osc} 1740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 320 0 0 {name=MP0U W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 350 0 1 {name=l85 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l86 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3060 290 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 320 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {off: PMOS mirror held at vdd} 3000 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MPY1 W=2 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 610 0 1 {name=l89 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 80 580 0 0 {name=l90 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 120 550 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {3 units into y1, less what the rectifiers take} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 580 0 0 {name=MY1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l93 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 500 580 0 0 {name=l94 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 540 610 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 580 0 1 {name=l96 sig_type=std_logic lab=vss}
T {narrow, so y1 sits near 0.6 V on 3 uA and the tail starts fully on} 480 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=MY1D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 550 0 1 {name=l97 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 920 580 0 0 {name=l98 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 960 610 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 580 0 1 {name=l100 sig_type=std_logic lab=vss}
T {off: tail and CMFB held off} 900 630 0 0 0.2 0.2 {}
T {amplitude: rectifiers on the node take current from y1} 1320 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 580 0 0 {name=MD1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l101 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l102 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l103 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l104 sig_type=std_logic lab=vss}
T {weak inversion, 0.9 uA at rest; its mean current grows as I0(v/nVt) with the swing} 1320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 580 0 0 {name=MD2 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l105 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1760 580 0 0 {name=l106 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l107 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 1800 580 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as MD1; both take all of y1's 3 uA near 2 x 3 nVt peak a side, which caps the swing} 1740 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 580 0 0 {name=MDR W=5 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l109 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 2180 580 0 0 {name=l110 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l111 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2220 580 0 1 {name=l112 sig_type=std_logic lab=vss}
T {swing-free reference: 20 units hold kn at the node's CM less one Vgs} 2160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 580 0 0 {name=MKS W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 550 0 1 {name=l113 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2600 580 0 0 {name=l114 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 2640 610 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 580 0 1 {name=l116 sig_type=std_logic lab=vss}
T {20 uA at tt into kn} 2580 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 580 0 0 {name=CKN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 550 0 1 {name=l117 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3040 610 0 0 {name=l118 sig_type=std_logic lab=vss}
T {1 pF: kn quiet at 2f} 3080 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 840 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 870 0 1 {name=l119 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 3020 840 0 0 {name=l120 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3060 810 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 840 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {supply of MDR, open while off: else vdd, MDR, MD1 and MD2 backwards into the held y1 draw 15 uA} 3000 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 840 0 0 {name=CR1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l123 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l124 sig_type=std_logic lab=gr}
T {50 fF each way: gr takes the node's CM, no difference} 1400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 840 0 0 {name=CR2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l125 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1780 870 0 0 {name=l126 sig_type=std_logic lab=gr}
T {as CR1} 1820 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 840 0 0 {name=MHA W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l127 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l128 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l129 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 2220 840 0 1 {name=l130 sig_type=std_logic lab=inp}
T {back-to-back pair: gr at inp's DC; one of them is off at any large voltage} 2160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 840 0 0 {name=MHB W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 870 0 1 {name=l131 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 2600 840 0 0 {name=l132 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 2640 810 0 1 {name=l133 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2640 840 0 1 {name=l134 sig_type=std_logic lab=inp}
T {as MHA, n-well on inp} 2580 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 840 0 0 {name=MS3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l135 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 80 840 0 0 {name=l136 sig_type=std_logic lab=pin_b}
C {devices/lab_pin.sym} 120 810 0 1 {name=l137 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 840 0 1 {name=l138 sig_type=std_logic lab=inp}
T {gr tied to inp for about 0.3 us from enable, while kd and kn settle: MDR's channel would otherwise lift the floating gr. Open while receiving, where a switch to gr's 0.4 pF would cost tens of uS. PMOS in inp's n-well: an n+ junction on gr, against the pseudo-resistor's femtoamps at -40 C, pulled gr to 0.36 V} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 840 0 0 {name=RL L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 810 0 1 {name=l139 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 520 870 0 0 {name=l140 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 840 0 0 {name=l141 sig_type=std_logic lab=vss}
T {with CL about 0.3 us} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 840 0 0 {name=CL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 810 0 1 {name=l142 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 940 870 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1620 0 0 {name=MI6P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l144 sig_type=std_logic lab=el_b}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l145 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1620 0 0 {name=MI6N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l148 sig_type=std_logic lab=el_b}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l149 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1620 0 0 {name=MI7P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1650 0 1 {name=l152 sig_type=std_logic lab=el}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l153 sig_type=std_logic lab=el_b}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1620 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1620 0 0 {name=MI7N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l156 sig_type=std_logic lab=el}
C {devices/lab_pin.sym} 1340 1620 0 0 {name=l157 sig_type=std_logic lab=el_b}
C {devices/lab_pin.sym} 1380 1650 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1620 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1620 0 0 {name=MNR5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1650 0 1 {name=l160 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1760 1620 0 0 {name=l161 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1620 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {pin = en and not el} 1740 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1620 0 0 {name=MNR6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1650 0 1 {name=l164 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 2180 1620 0 0 {name=l165 sig_type=std_logic lab=el}
C {devices/lab_pin.sym} 2220 1590 0 1 {name=l166 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2220 1620 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1620 0 0 {name=MNR7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1590 0 1 {name=l168 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 2600 1620 0 0 {name=l169 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2640 1650 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1620 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1620 0 0 {name=MNR8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1590 0 1 {name=l172 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 3020 1620 0 0 {name=l173 sig_type=std_logic lab=el}
C {devices/lab_pin.sym} 3060 1650 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1620 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1880 0 0 {name=MI8P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1910 0 1 {name=l176 sig_type=std_logic lab=pin_b}
C {devices/lab_pin.sym} 80 1880 0 0 {name=l177 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 120 1850 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1880 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1880 0 0 {name=MI8N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l180 sig_type=std_logic lab=pin_b}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l181 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 540 1910 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1880 0 1 {name=l183 sig_type=std_logic lab=vss}
T {enable and start kick} 60 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l184 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l185 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {input inverter, about 2 fF} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1360 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l188 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 80 1360 0 0 {name=l189 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1360 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l192 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l193 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l196 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l197 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1100 0 0 {name=RD L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l200 sig_type=std_logic lab=ed0}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l202 sig_type=std_logic lab=vss}
T {with CD about 10 ns: the kick's length} 980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1360 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1330 0 1 {name=l203 sig_type=std_logic lab=ed0}
C {devices/lab_pin.sym} 940 1390 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1100 0 0 {name=MI3P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l205 sig_type=std_logic lab=ed_b}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l206 sig_type=std_logic lab=ed0}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1360 0 0 {name=MI3N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l209 sig_type=std_logic lab=ed_b}
C {devices/lab_pin.sym} 1340 1360 0 0 {name=l210 sig_type=std_logic lab=ed0}
C {devices/lab_pin.sym} 1380 1390 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1360 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1100 0 0 {name=MI4P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l213 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l214 sig_type=std_logic lab=ed_b}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1100 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1360 0 0 {name=MI4N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l217 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1760 1360 0 0 {name=l218 sig_type=std_logic lab=ed_b}
C {devices/lab_pin.sym} 1800 1390 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1360 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=MNR1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l221 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l222 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {kick = en and not ed} 2160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1360 0 0 {name=MNR2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1390 0 1 {name=l225 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2180 1360 0 0 {name=l226 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l227 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2220 1360 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1100 0 0 {name=MNR3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1070 0 1 {name=l229 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2600 1100 0 0 {name=l230 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2640 1130 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1100 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1360 0 0 {name=MNR4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1330 0 1 {name=l233 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2600 1360 0 0 {name=l234 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2640 1390 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1360 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 1100 0 0 {name=MK1 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 1070 0 1 {name=l237 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l238 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3060 1130 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1100 0 1 {name=l240 sig_type=std_logic lab=vss}
T {start kick: d1 to vss in under 1 ns, so CC1 pulls its charge out of inn within a quarter period} 3000 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 1360 0 0 {name=MK2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 1330 0 1 {name=l241 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3020 1360 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1390 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1360 0 1 {name=l244 sig_type=std_logic lab=vss}
T {off dummy, keeps d2 like d1} 3000 1410 0 0 0.2 0.2 {}
