v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=trim4}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=trim5}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=trim6}
C {devices/iopin.sym} -400 -130 0 0 {name=p12 lab=voff}
T {off level: 10 uA in from kapnor_bias (ib_trim), held by the stack below} -370 -135 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -70 0 0 {name=p11 lab=vss}
T {7-bit binary trim bank, one column per bit, bit k is 2^k unit bits} -400 -520 0 0 0.3 0.3 {}
T {off bits: mid-points held by PMOS elements (0.42/1, 2^k+1 units) to voff, gate vgp from a replica (R12, R18)} -400 -480 0 0 0.25 0.25 {}
T {an element sources up to its replica current and sinks without limit, so no disturbance leaves a mid-point high} -400 -455 0 0 0.25 0.25 {}
T {bit 0: 1 unit(s)} 160 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -390 0 0 {name=C0P model=cap_mim_m3_1 W=14.86 L=14.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l2 sig_type=std_logic lab=a0}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 250 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -260 0 0 {name=C0N model=cap_mim_m3_1 W=14.86 L=14.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l4 sig_type=std_logic lab=b0}
T {2C a side, mirror of C P} 250 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=M0SA
L=0.15
W=10
nf=2
mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l5 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l7 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt switch half, 34 units of 10 um, R_on C 0.45 ps ss hot} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=M0SB
L=0.15
W=10
nf=2
mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l9 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l10 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l11 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l12 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M0DA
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
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M0DB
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
C {devices/lab_pin.sym} 220 190 0 0 {name=l17 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 250 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M0UA
L=1
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 310 0 0 {name=l1001 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 180 340 0 0 {name=l1002 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 220 370 0 0 {name=l1003 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 220 340 0 0 {name=l1004 sig_type=std_logic lab=voff}
T {off level a: 2^0+1 = 2 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 250 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M0UB
L=1
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l1005 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 180 460 0 0 {name=l1006 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 220 490 0 0 {name=l1007 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 220 460 0 0 {name=l1008 sig_type=std_logic lab=voff}
T {off level b: 2^0+1 = 2 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 250 450 0 0 0.2 0.2 {}
T {bit 1: 2 unit(s)} 860 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -390 0 0 {name=C1P model=cap_mim_m3_1 W=14.86 L=14.86 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l38 sig_type=std_logic lab=a1}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 950 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -260 0 0 {name=C1N model=cap_mim_m3_1 W=14.86 L=14.86 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l40 sig_type=std_logic lab=b1}
T {2C a side, mirror of C P} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -50 0 0 {name=M1SA
L=0.15
W=10
nf=2
mult=68
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l41 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l42 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l43 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lvt switch half, 68 units of 10 um, R_on C 0.45 ps ss hot} 950 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -160 0 0 {name=M1SB
L=0.15
W=10
nf=2
mult=68
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l45 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l46 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l47 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 950 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M1DA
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
C {devices/lab_pin.sym} 920 70 0 0 {name=l49 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 920 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M1DB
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l53 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 880 220 0 0 {name=l54 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=M1UA
L=1
W=0.42
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 310 0 0 {name=l1009 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 880 340 0 0 {name=l1010 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 920 370 0 0 {name=l1011 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 920 340 0 0 {name=l1012 sig_type=std_logic lab=voff}
T {off level a: 2^1+1 = 3 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 950 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=M1UB
L=1
W=0.42
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 430 0 0 {name=l1013 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 880 460 0 0 {name=l1014 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 920 490 0 0 {name=l1015 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 920 460 0 0 {name=l1016 sig_type=std_logic lab=voff}
T {off level b: 2^1+1 = 3 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 950 450 0 0 0.2 0.2 {}
T {bit 2: 4 unit(s)} 1560 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -390 0 0 {name=C2P model=cap_mim_m3_1 W=14.86 L=14.86 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -420 0 0 {name=l73 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1600 -360 0 0 {name=l74 sig_type=std_logic lab=a2}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 1650 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -260 0 0 {name=C2N model=cap_mim_m3_1 W=14.86 L=14.86 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l75 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l76 sig_type=std_logic lab=b2}
T {2C a side, mirror of C P} 1650 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -50 0 0 {name=M2SA
L=0.15
W=10
nf=2
mult=136
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l77 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l79 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l80 sig_type=std_logic lab=vss}
T {lvt switch half, 136 units of 10 um, R_on C 0.45 ps ss hot} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -160 0 0 {name=M2SB
L=0.15
W=10
nf=2
mult=136
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -190 0 0 {name=l81 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l82 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l83 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l84 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 1650 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M2DA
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
C {devices/lab_pin.sym} 1620 70 0 0 {name=l85 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l86 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 1650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M2DB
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
C {devices/lab_pin.sym} 1620 190 0 0 {name=l89 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l90 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l92 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 1650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 0 {name=M2UA
L=1
W=0.42
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l1017 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l1018 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l1019 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l1020 sig_type=std_logic lab=voff}
T {off level a: 2^2+1 = 5 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 1650 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=M2UB
L=1
W=0.42
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l1021 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l1022 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l1023 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l1024 sig_type=std_logic lab=voff}
T {off level b: 2^2+1 = 5 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 1650 450 0 0 0.2 0.2 {}
T {bit 3: 8 unit(s)} 2260 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -390 0 0 {name=C3P model=cap_mim_m3_1 W=14.86 L=14.86 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -420 0 0 {name=l109 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2300 -360 0 0 {name=l110 sig_type=std_logic lab=a3}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 2350 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -260 0 0 {name=C3N model=cap_mim_m3_1 W=14.86 L=14.86 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -290 0 0 {name=l111 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=l112 sig_type=std_logic lab=b3}
T {2C a side, mirror of C P} 2350 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -50 0 0 {name=M3SA
L=0.15
W=10
nf=2
mult=272
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -80 0 0 {name=l113 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l114 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l115 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=l116 sig_type=std_logic lab=vss}
T {lvt switch half, 272 units of 10 um, R_on C 0.45 ps ss hot} 2350 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -160 0 0 {name=M3SB
L=0.15
W=10
nf=2
mult=272
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -190 0 0 {name=l117 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l118 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l119 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2320 -160 0 0 {name=l120 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 2350 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M3DA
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
C {devices/lab_pin.sym} 2320 70 0 0 {name=l121 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l122 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 2350 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=M3DB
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
C {devices/lab_pin.sym} 2320 190 0 0 {name=l125 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l126 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l128 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 2350 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 340 0 0 {name=M3UA
L=1
W=0.42
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 310 0 0 {name=l1025 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 2280 340 0 0 {name=l1026 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l1027 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l1028 sig_type=std_logic lab=voff}
T {off level a: 2^3+1 = 9 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 2350 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 460 0 0 {name=M3UB
L=1
W=0.42
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l1029 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l1030 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l1031 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l1032 sig_type=std_logic lab=voff}
T {off level b: 2^3+1 = 9 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 2350 450 0 0 0.2 0.2 {}
T {bit 4: 16 unit(s)} 2960 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -390 0 0 {name=C4P model=cap_mim_m3_1 W=14.86 L=14.86 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -420 0 0 {name=l145 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3000 -360 0 0 {name=l146 sig_type=std_logic lab=a4}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 3050 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -260 0 0 {name=C4N model=cap_mim_m3_1 W=14.86 L=14.86 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -290 0 0 {name=l147 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l148 sig_type=std_logic lab=b4}
T {2C a side, mirror of C P} 3050 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -50 0 0 {name=M4SA
L=0.15
W=10
nf=2
mult=544
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -80 0 0 {name=l149 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 2980 -50 0 0 {name=l150 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3020 -20 0 0 {name=l151 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l152 sig_type=std_logic lab=vss}
T {lvt switch half, 544 units of 10 um, R_on C 0.45 ps ss hot} 3050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -160 0 0 {name=M4SB
L=0.15
W=10
nf=2
mult=544
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -190 0 0 {name=l153 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l154 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l155 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 3020 -160 0 0 {name=l156 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 3050 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M4DA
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
C {devices/lab_pin.sym} 3020 70 0 0 {name=l157 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l158 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l160 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 3050 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M4DB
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
C {devices/lab_pin.sym} 3020 190 0 0 {name=l161 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l162 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l164 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 3050 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 340 0 0 {name=M4UA
L=1
W=0.42
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 310 0 0 {name=l1033 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 2980 340 0 0 {name=l1034 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l1035 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 3020 340 0 0 {name=l1036 sig_type=std_logic lab=voff}
T {off level a: 2^4+1 = 17 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 3050 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 460 0 0 {name=M4UB
L=1
W=0.42
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l1037 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 2980 460 0 0 {name=l1038 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3020 490 0 0 {name=l1039 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3020 460 0 0 {name=l1040 sig_type=std_logic lab=voff}
T {off level b: 2^4+1 = 17 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 3050 450 0 0 0.2 0.2 {}
T {bit 5: 32 unit(s)} 3660 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -390 0 0 {name=C5P model=cap_mim_m3_1 W=14.86 L=14.86 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -420 0 0 {name=l181 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3700 -360 0 0 {name=l182 sig_type=std_logic lab=a5}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 3750 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -260 0 0 {name=C5N model=cap_mim_m3_1 W=14.86 L=14.86 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -290 0 0 {name=l183 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3700 -230 0 0 {name=l184 sig_type=std_logic lab=b5}
T {2C a side, mirror of C P} 3750 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -50 0 0 {name=M5SA
L=0.15
W=10
nf=2
mult=1088
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -80 0 0 {name=l185 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 3680 -50 0 0 {name=l186 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 3720 -20 0 0 {name=l187 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3720 -50 0 0 {name=l188 sig_type=std_logic lab=vss}
T {lvt switch half, 1088 units of 10 um, R_on C 0.45 ps ss hot} 3750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -160 0 0 {name=M5SB
L=0.15
W=10
nf=2
mult=1088
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -190 0 0 {name=l189 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3680 -160 0 0 {name=l190 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 3720 -130 0 0 {name=l191 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 3720 -160 0 0 {name=l192 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 3750 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=M5DA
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
C {devices/lab_pin.sym} 3720 70 0 0 {name=l193 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l194 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l196 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 3750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 220 0 0 {name=M5DB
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
C {devices/lab_pin.sym} 3720 190 0 0 {name=l197 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3680 220 0 0 {name=l198 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l200 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 3750 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 340 0 0 {name=M5UA
L=1
W=0.42
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 310 0 0 {name=l1041 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 3680 340 0 0 {name=l1042 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3720 370 0 0 {name=l1043 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 3720 340 0 0 {name=l1044 sig_type=std_logic lab=voff}
T {off level a: 2^5+1 = 33 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 3750 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 460 0 0 {name=M5UB
L=1
W=0.42
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 430 0 0 {name=l1045 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 3680 460 0 0 {name=l1046 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3720 490 0 0 {name=l1047 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3720 460 0 0 {name=l1048 sig_type=std_logic lab=voff}
T {off level b: 2^5+1 = 33 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 3750 450 0 0 0.2 0.2 {}
T {bit 6: 64 unit(s)} 4360 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -390 0 0 {name=C6P model=cap_mim_m3_1 W=14.86 L=14.86 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -420 0 0 {name=l217 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 4400 -360 0 0 {name=l218 sig_type=std_logic lab=a6}
T {2C a side, unit 0.451 pF sets 0.129 pF step} 4450 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -260 0 0 {name=C6N model=cap_mim_m3_1 W=14.86 L=14.86 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -290 0 0 {name=l219 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 4400 -230 0 0 {name=l220 sig_type=std_logic lab=b6}
T {2C a side, mirror of C P} 4450 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -50 0 0 {name=M6SA
L=0.15
W=10
nf=2
mult=2176
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -80 0 0 {name=l221 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 4380 -50 0 0 {name=l222 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 4420 -20 0 0 {name=l223 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 4420 -50 0 0 {name=l224 sig_type=std_logic lab=vss}
T {lvt switch half, 2176 units of 10 um, R_on C 0.45 ps ss hot} 4450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -160 0 0 {name=M6SB
L=0.15
W=10
nf=2
mult=2176
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -190 0 0 {name=l225 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 4380 -160 0 0 {name=l226 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 4420 -130 0 0 {name=l227 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 4420 -160 0 0 {name=l228 sig_type=std_logic lab=vss}
T {other half drain on b, keeps a and b symmetric} 4450 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 100 0 0 {name=M6DA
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
C {devices/lab_pin.sym} 4420 70 0 0 {name=l229 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l230 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 4420 130 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 100 0 0 {name=l232 sig_type=std_logic lab=vss}
T {pull-down a, only sets DC when on} 4450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 220 0 0 {name=M6DB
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
C {devices/lab_pin.sym} 4420 190 0 0 {name=l233 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 4380 220 0 0 {name=l234 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 4420 250 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 220 0 0 {name=l236 sig_type=std_logic lab=vss}
T {pull-down b, only sets DC when on} 4450 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 340 0 0 {name=M6UA
L=1
W=0.42
nf=1
mult=65
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 310 0 0 {name=l1049 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 4380 340 0 0 {name=l1050 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l1051 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 4420 340 0 0 {name=l1052 sig_type=std_logic lab=voff}
T {off level a: 2^6+1 = 65 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 4450 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 460 0 0 {name=M6UB
L=1
W=0.42
nf=1
mult=65
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l1053 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 4380 460 0 0 {name=l1054 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 4420 490 0 0 {name=l1055 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 4420 460 0 0 {name=l1056 sig_type=std_logic lab=voff}
T {off level b: 2^6+1 = 65 units 0.42/1, about 1.7x the mid-point leakage at 85 C; L 1 stays lumped} 4450 450 0 0 0.2 0.2 {}
T {off level: bias current into a PMOS and an NMOS diode; replica sets the elements' gates} 160 860 0 0 0.3 0.3 {}
T {0.75 V (ff_hot) to 1.19 V (ss_cold), 0.23 V or more above the node's DC; moves 7 to 11 mV from 1.4 to 1.8 V} 160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPT
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l1057 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l1058 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l1059 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l1060 sig_type=std_logic lab=voff}
T {upper diode 40/1, weak inversion: the level takes only the log of the bias current} 250 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MNT
L=2
W=1
nf=1
mult=160
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 0 0 {name=l1061 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1062 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l1063 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l1064 sig_type=std_logic lab=vss}
T {lower diode, 160 units 1/2, weak inversion; the replica sink is 2 of its units} 950 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MNR
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l1065 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l1066 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l1067 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l1068 sig_type=std_logic lab=vss}
T {replica sink, 2 units: 1/80 of the bias current, 113 nA at ss_hot} 1650 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MR
L=1
W=0.42
nf=1
mult=250
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 970 0 0 {name=l1069 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l1070 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l1071 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l1072 sig_type=std_logic lab=voff}
T {replica, 250 element units: 0.45 nA a unit at ss_hot} 2350 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l1073 sig_type=std_logic lab=voff}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l1074 sig_type=std_logic lab=vss}
T {1.8 pF: voff quiet at 123 MHz against the elements' coupling} 250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=CG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l1075 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l1076 sig_type=std_logic lab=voff}
T {0.8 pF: gates ride with voff, so a step on voff leaves Vsg alone} 950 1240 0 0 0.2 0.2 {}
