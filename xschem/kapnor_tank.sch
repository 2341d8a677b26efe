v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {Cfix 29.94 pF (the oscillator's 0.18 pF while off taken out) in two halves of opposite plate orientation. The kit's MIM model is a bare capacitor: the loss is carried by the named wiring estimates below. Each half (3 x 3 units, about 90 x 90 um) is fed from both ends (design review R16).} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.69 L=28.69 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=xn1}
T {half 1, top plate on inp, 9 units of 28.69 um} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 0 -700 0 0 {name=RT1S W=180 L=20 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l4 sig_type=std_logic lab=t1a}
T {top: two met5 straps 90 um wide, 20 um long, one at each end of the half, in parallel} 50 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 0 -550 0 0 {name=RT1P W=1080 L=90 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l5 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 0 -520 0 0 {name=l6 sig_type=std_logic lab=t1b}
T {top: met5 plane over the half, fed from both ends: Rsq L / (12 W), W 90 um, L 90 um} 50 -560 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -400 0 0 {name=RT1V value="'sw_rcvia4 / 1500' tc1='tc1rvia4' tc2='tc2rvia4'" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l7 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l8 sig_type=std_logic lab=t1c}
T {top: via4 field between the met4 and met5 planes, 1500 vias of 0.8 um at 1.6 um pitch} 50 -410 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -250 0 0 {name=RT1W value="'sw_rcvia3 / 1800' tc1='tc1rvia3' tc2='tc2rvia3'" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l9 sig_type=std_logic lab=t1c}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l10 sig_type=std_logic lab=xp1}
T {top: via3 from each unit's top plate to the met4 plane, 200 a unit} 50 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 0 300 0 0 {name=RB1P W=1080 L=90 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l12 sig_type=std_logic lab=b1a}
T {bottom: met3 plate spread, fed from both ends: Rsq L / (12 W), W 90 um, L 90 um} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 0 450 0 0 {name=RB1S W=180 L=10 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l13 sig_type=std_logic lab=b1a}
C {devices/lab_pin.sym} 0 480 0 0 {name=l14 sig_type=std_logic lab=inn}
T {bottom: two met3 straps 90 um wide, 10 um long, one at each end, onto the met3 layer of the inn bus} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=C3 model=cap_mim_m3_1 W=2.85 L=2.85 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l15 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 0 680 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire estimate, bottom plate to substrate, about 1 percent} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.69 L=28.69 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=xp2}
T {half 2, top plate on inn, 9 units of 28.69 um} 1050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 1000 -700 0 0 {name=RT2S W=180 L=20 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l20 sig_type=std_logic lab=t2a}
T {top: two met5 straps 90 um wide, 20 um long, one at each end of the half, in parallel} 1050 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 1000 -550 0 0 {name=RT2P W=1080 L=90 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 1000 -580 0 0 {name=l21 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1000 -520 0 0 {name=l22 sig_type=std_logic lab=t2b}
T {top: met5 plane over the half, fed from both ends: Rsq L / (12 W), W 90 um, L 90 um} 1050 -560 0 0 0.2 0.2 {}
C {devices/res.sym} 1000 -400 0 0 {name=RT2V value="'sw_rcvia4 / 1500' tc1='tc1rvia4' tc2='tc2rvia4'" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l23 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l24 sig_type=std_logic lab=t2c}
T {top: via4 field between the met4 and met5 planes, 1500 vias of 0.8 um at 1.6 um pitch} 1050 -410 0 0 0.2 0.2 {}
C {devices/res.sym} 1000 -250 0 0 {name=RT2W value="'sw_rcvia3 / 1800' tc1='tc1rvia3' tc2='tc2rvia3'" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l25 sig_type=std_logic lab=t2c}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l26 sig_type=std_logic lab=xn2}
T {top: via3 from each unit's top plate to the met4 plane, 200 a unit} 1050 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 1000 300 0 0 {name=RB2P W=1080 L=90 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l27 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l28 sig_type=std_logic lab=b2a}
T {bottom: met3 plate spread, fed from both ends: Rsq L / (12 W), W 90 um, L 90 um} 1050 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 1000 450 0 0 {name=RB2S W=180 L=10 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l29 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l30 sig_type=std_logic lab=inp}
T {bottom: two met3 straps 90 um wide, 10 um long, one at each end, onto the met3 layer of the inp bus} 1050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 650 0 0 {name=C4 model=cap_mim_m3_1 W=2.85 L=2.85 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l31 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate, bottom plate to substrate, about 1 percent} 1050 640 0 0 0.2 0.2 {}
