v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 210 130 210 {}
L 4 -130 -10 -130 210 {}
L 4 130 -10 130 210 {}
T {@symname} -60 215 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ib_lna dir=inout}
L 7 -150 0 -130 0 {}
T {ib_lna} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=ib_cas dir=inout}
L 7 -150 20 -130 20 {}
T {ib_cas} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ib_gain dir=inout}
L 7 -150 40 -130 40 {}
T {ib_gain} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ib_mix dir=inout}
L 7 -150 60 -130 60 {}
T {ib_mix} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ib_lpf dir=inout}
L 7 -150 80 -130 80 {}
T {ib_lpf} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=ib_trim dir=inout}
L 7 -150 100 -130 100 {}
T {ib_trim} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=ib_osc dir=inout}
L 7 -150 120 -130 120 {}
T {ib_osc} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=pd dir=inout}
L 7 -150 140 -130 140 {}
T {pd} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vdd dir=inout}
L 7 -150 160 -130 160 {}
T {vdd} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vss dir=inout}
L 7 -150 180 -130 180 {}
T {vss} -125 174 0 0 0.2 0.2 {}
