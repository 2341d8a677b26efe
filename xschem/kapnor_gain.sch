v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_gain: NMOS pair, tail mirror, poly loads, AC-coupled input, 0.4 mA} -400 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=ib_gain}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CAP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l1 sig_type=std_logic lab=gp}
T {AC coupling 1 pF, 10x the pair input cap} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -200 0 0 {name=CAN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l3 sig_type=std_logic lab=gn}
T {AC coupling 1 pF, 10x the pair input cap} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -200 0 0 {name=RGP L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l4 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 940 -170 0 0 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {gate bias 41 k, corner 4 MHz, noise negligible} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -200 0 0 {name=RGN L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l7 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 1360 -170 0 0 {name=l8 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {gate bias 41 k, corner 4 MHz, noise negligible} 1400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M1P W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 120 30 0 1 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 60 0 0 {name=l11 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 90 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 60 0 1 {name=l13 sig_type=std_logic lab=vss}
T {pair gm 4 mS at 0.2 mA, lvt for tail headroom at 1.4 V} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 60 0 0 {name=M1N W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 540 30 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 60 0 0 {name=l15 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 540 90 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 60 0 1 {name=l17 sig_type=std_logic lab=vss}
T {pair gm 4 mS at 0.2 mA, lvt for tail headroom at 1.4 V} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 60 0 0 {name=RLP L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 90 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {load 1.66 k, gain gm x R about 4, pole above 600 MHz} 980 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 60 0 0 {name=RLN L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l23 sig_type=std_logic lab=vss}
T {load 1.66 k, gain gm x R about 4, pole above 600 MHz} 1400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MT W=42 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 120 290 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 320 0 0 {name=l25 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 120 350 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 320 0 1 {name=l27 sig_type=std_logic lab=vss}
T {tail 0.4 mA, L 0.5 for ro, Vdsat 0.17 V} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MTR W=1.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 540 290 0 1 {name=l28 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 500 320 0 0 {name=l29 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 540 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l31 sig_type=std_logic lab=vss}
T {tail reference diode 1 to 40} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 320 0 0 {name=RLV L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 290 0 1 {name=l32 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 940 350 0 0 {name=l33 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 920 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {14.9 k x 10 uA lifts gate level 0.15 V over tail gate, tail Vds} 980 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 320 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l35 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.2 pF gate level AC ground} 1400 360 0 0 0.2 0.2 {}
