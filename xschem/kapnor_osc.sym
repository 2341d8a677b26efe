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
L 4 -130 110 130 110 {}
L 4 -130 -10 -130 110 {}
L 4 130 -10 130 110 {}
T {@symname} -60 115 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=inout}
L 7 -150 0 -130 0 {}
T {inp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=inout}
L 7 -150 20 -130 20 {}
T {inn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=osc_en dir=inout}
L 7 -150 40 -130 40 {}
T {osc_en} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ib_osc dir=inout}
L 7 -150 60 -130 60 {}
T {ib_osc} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vdd dir=inout}
L 7 -150 80 -130 80 {}
T {vdd} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vss dir=inout}
L 7 -150 100 -130 100 {}
T {vss} -125 94 0 0 0.2 0.2 {}
