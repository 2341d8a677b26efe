v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {Cfix 30.11 pF in two halves of opposite plate orientation} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.77 L=28.77 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=xn1}
T {half 1, top plate on inp side} 250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.77 L=28.77 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l3 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l4 sig_type=std_logic lab=xp2}
T {half 2, top plate on inn side} 950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 200 -200 0 0 {name=R1 W=100 L=52.1 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l6 sig_type=std_logic lab=xp1}
T {wire estimate, loop 5 mohm at 51.5 pF, 14 mohm a side on Cfix} 250 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 200 200 0 0 {name=R2 W=100 L=52.1 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l7 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=inn}
T {wire estimate, straps and vias} 250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 900 -200 0 0 {name=R3 W=100 L=52.1 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l10 sig_type=std_logic lab=xn2}
T {wire estimate, straps and vias} 950 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 900 200 0 0 {name=R4 W=100 L=52.1 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l11 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 900 230 0 0 {name=l12 sig_type=std_logic lab=inp}
T {wire estimate, straps and vias} 950 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C3 model=cap_mim_m3_1 W=2.85 L=2.85 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l13 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire estimate, bottom plate to substrate, about 1 percent} 250 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C4 model=cap_mim_m3_1 W=2.85 L=2.85 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l15 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 900 430 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire estimate, bottom plate to substrate, about 1 percent} 950 390 0 0 0.2 0.2 {}
