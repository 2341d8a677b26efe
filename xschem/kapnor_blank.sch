v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tx_blank}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {transmit blanking: shorts the tank while tx_blank is high} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=M1A
L=0.15
W=10
nf=2
mult=250
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt short half, 250 units of 10 um, 0.3 ohm tt 2.5 ohm ss cold} 250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1B
L=0.15
W=10
nf=2
mult=250
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {other half drain on inn, keeps the node symmetric} 250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2
L=0.15
W=10
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clamp inp above inn, mA at 0.8 V, off at zero swing} 250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M3
L=0.15
W=10
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 220 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 250 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 280 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clamp inn above inp, 20 units of 10 um} 250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l17 sig_type=std_logic lab=blank_b}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=tx_blank}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {input inverter, small pin load} 950 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l21 sig_type=std_logic lab=blank_b}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l22 sig_type=std_logic lab=tx_blank}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input inverter} 950 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M6
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 130 0 0 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 sig_type=std_logic lab=blank_b}
C {devices/lab_pin.sym} 920 70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {gate driver, 15 pF gate in about 5 ns} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M7
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 sig_type=std_logic lab=blank_b}
C {devices/lab_pin.sym} 920 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {gate driver, holds the gate at AC ground when off} 950 240 0 0 0.2 0.2 {}
