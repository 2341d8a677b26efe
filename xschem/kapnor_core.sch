v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kapnor_core: LNA and gain stage, the part that is drawn as one cell; cms and cmg are pins, kapnor_rx ties them} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=cms}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=cmg}
C {devices/iopin.sym} -400 -60 0 0 {name=p6 lab=ib_lna}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=ib_cas}
C {devices/iopin.sym} -400 20 0 0 {name=p8 lab=ib_gain}
C {devices/iopin.sym} -400 60 0 0 {name=p11 lab=pd}
C {devices/iopin.sym} -400 100 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p10 lab=vss}
C {kapnor_lna.sym} 200 0 0 0 {name=xlna}
C {devices/lab_pin.sym} 50 0 0 0 {name=la0 sig_type=std_logic lab=inp}
N 50 0 50 0 {lab=inp}
C {devices/lab_pin.sym} 50 20 0 0 {name=la1 sig_type=std_logic lab=inn}
N 50 20 50 20 {lab=inn}
C {devices/lab_pin.sym} 50 40 0 0 {name=la2 sig_type=std_logic lab=lnap}
N 50 40 50 40 {lab=lnap}
C {devices/lab_pin.sym} 50 60 0 0 {name=la3 sig_type=std_logic lab=lnan}
N 50 60 50 60 {lab=lnan}
C {devices/lab_pin.sym} 50 80 0 0 {name=la4 sig_type=std_logic lab=cms}
N 50 80 50 80 {lab=cms}
C {devices/lab_pin.sym} 50 100 0 0 {name=la5 sig_type=std_logic lab=cmg}
N 50 100 50 100 {lab=cmg}
C {devices/lab_pin.sym} 50 120 0 0 {name=la6 sig_type=std_logic lab=ib_lna}
N 50 120 50 120 {lab=ib_lna}
C {devices/lab_pin.sym} 50 140 0 0 {name=la7 sig_type=std_logic lab=ib_cas}
N 50 140 50 140 {lab=ib_cas}
C {devices/lab_pin.sym} 50 160 0 0 {name=la10 sig_type=std_logic lab=pd}
N 50 160 50 160 {lab=pd}
C {devices/lab_pin.sym} 50 180 0 0 {name=la8 sig_type=std_logic lab=vdd}
N 50 180 50 180 {lab=vdd}
C {devices/lab_pin.sym} 50 200 0 0 {name=la9 sig_type=std_logic lab=vss}
N 50 200 50 200 {lab=vss}
C {kapnor_gain.sym} 800 0 0 0 {name=xgain}
C {devices/lab_pin.sym} 650 0 0 0 {name=lg0 sig_type=std_logic lab=lnap}
C {devices/lab_pin.sym} 650 20 0 0 {name=lg1 sig_type=std_logic lab=lnan}
C {devices/lab_pin.sym} 650 40 0 0 {name=lg2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 650 60 0 0 {name=lg3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 650 80 0 0 {name=lg4 sig_type=std_logic lab=ib_gain}
C {devices/lab_pin.sym} 650 100 0 0 {name=lg5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 120 0 0 {name=lg6 sig_type=std_logic lab=vss}
