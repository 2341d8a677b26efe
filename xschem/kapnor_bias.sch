v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_bias: constant-gm beta multiplier on res_high_po, start-up, seven 10 uA PMOS outputs} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=ib_lna}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=ib_cas}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=ib_gain}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=ib_mix}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=ib_lpf}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=ib_trim}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=ib_osc}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -400 20 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l0 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l3 sig_type=std_logic lab=vss}
T {beta multiplier 1x, L 2 for ro} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -250 0 0 {name=MN2 W=4 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -280 0 1 {name=l4 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l5 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l6 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
T {K 4 so gm of MN1 is 1/RS; four units drawn about MN1} 480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 -250 0 0 {name=RS L=37.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l8 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {RS 9.7 k sets 10 uA at tt} 900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -250 0 0 {name=MP3 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -280 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l12 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {lvt for 1.4 V, L 4 for mirror ro; 4 fingers of 4, drawn in common centroid with the outputs} 1320 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -250 0 0 {name=MP4 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l16 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1800 -220 0 1 {name=l17 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {lvt for 1.4 V, L 4 for mirror ro; 4 fingers of 4, drawn in common centroid with the outputs} 1740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -250 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l21 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up: 2.9 uA at tt, 3.4 uA at ff_hot, into MS2 while running} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=MS2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 40 0 1 {name=l23 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 80 70 0 0 {name=l24 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 120 100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 70 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pulls su low once vn is up} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 70 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 40 0 1 {name=l27 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 70 0 0 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 540 100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 70 0 1 {name=l30 sig_type=std_logic lab=vss}
T {start-up kick, off once running} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 70 0 0 {name=MO1 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 40 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 70 0 0 {name=l32 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 960 100 0 1 {name=l33 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 960 70 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {10 uA out, L 4 for compliance to vdd - 0.35 V; 4 fingers of 4, as MP3} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 70 0 0 {name=MO2 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l36 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l37 sig_type=std_logic lab=ib_cas}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {10 uA out, L 4 for compliance to vdd - 0.35 V; 4 fingers of 4, as MP3} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 70 0 0 {name=MO3 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 40 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l40 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l41 sig_type=std_logic lab=sw_gain}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {10 uA out, L 4 for compliance to vdd - 0.35 V; 4 fingers of 4, as MP3} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 70 0 0 {name=MO4 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 40 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 70 0 0 {name=l44 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l45 sig_type=std_logic lab=sw_mix}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {10 uA out, L 4 for compliance to vdd - 0.35 V; 4 fingers of 4, as MP3} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 390 0 0 {name=MO6 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 360 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 390 0 0 {name=l52 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 540 420 0 1 {name=l53 sig_type=std_logic lab=sw_lpf}
C {devices/lab_pin.sym} 540 390 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {10 uA out, L 4 for compliance to vdd - 0.35 V; 4 fingers of 4, as MP3} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 710 0 0 {name=MO7 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 680 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 710 0 0 {name=l68 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 960 740 0 1 {name=l69 sig_type=std_logic lab=ib_trim}
C {devices/lab_pin.sym} 960 710 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {10 uA out to the trim bank's off-level stack, which sits at up to vdd - 0.21 V (ss, 1.4 V, -40 C); 4 fingers of 4, as MP3} 900 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1030 0 0 {name=MW1 W=24 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l73 sig_type=std_logic lab=sw_gain}
C {devices/lab_pin.sym} 80 1030 0 0 {name=l74 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l75 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l76 sig_type=std_logic lab=sw_gain}
T {standby: cuts the output when pd is high. 24/0.5, body on its source (own n-well): drops at most 34 mV, current within 0.12%; 2/0.35 on vdd dropped 153 mV and 0.9%, and an L 0.35 lvt leaks 1.8 uA at ff_hot} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1030 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l77 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l78 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l80 sig_type=std_logic lab=vss}
T {standby: holds the block's mirror off} 480 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1030 0 0 {name=MW2 W=24 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l81 sig_type=std_logic lab=sw_mix}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l83 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l84 sig_type=std_logic lab=sw_mix}
T {standby: cuts the output when pd is high. 24/0.5, body on its source (own n-well): drops at most 34 mV, current within 0.12%; 2/0.35 on vdd dropped 153 mV and 0.9%, and an L 0.35 lvt leaks 1.8 uA at ff_hot} 900 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1030 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l85 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l86 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1380 1060 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l88 sig_type=std_logic lab=vss}
T {standby: holds the block's mirror off} 1320 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1030 0 0 {name=MW4 W=24 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 1000 0 1 {name=l97 sig_type=std_logic lab=sw_lpf}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l98 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2640 1060 0 1 {name=l99 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 2640 1030 0 1 {name=l100 sig_type=std_logic lab=sw_lpf}
T {standby: cuts the output when pd is high. 24/0.5, body on its source (own n-well): drops at most 34 mV, current within 0.12%; 2/0.35 on vdd dropped 153 mV and 0.9%, and an L 0.35 lvt leaks 1.8 uA at ff_hot} 2580 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1030 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1000 0 1 {name=l101 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l102 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3060 1060 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1030 0 1 {name=l104 sig_type=std_logic lab=vss}
T {standby: holds the block's mirror off} 3000 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 710 0 0 {name=MO8 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 710 0 0 {name=l106 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 740 0 1 {name=l107 sig_type=std_logic lab=sw_osc}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {10 uA out to the oscillator, which cuts it itself while osc_en is low; 4 fingers of 4, in the common centroid with MP3} 1320 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1030 0 0 {name=MW5 W=24 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1000 0 1 {name=l109 sig_type=std_logic lab=sw_osc}
C {devices/lab_pin.sym} 1760 1030 0 0 {name=l110 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l111 sig_type=std_logic lab=ib_osc}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l112 sig_type=std_logic lab=sw_osc}
T {standby: cuts the output when pd is high, as MW1} 1740 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1030 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l113 sig_type=std_logic lab=ib_osc}
C {devices/lab_pin.sym} 2180 1030 0 0 {name=l114 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2220 1060 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
T {standby: holds the oscillator's mirror off} 2160 1070 0 0 0.2 0.2 {}
