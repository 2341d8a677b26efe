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
L 4 -130 250 130 250 {}
L 4 -130 -10 -130 250 {}
L 4 130 -10 130 250 {}
T {@symname} -60 255 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=rfp dir=inout}
L 7 -150 0 -130 0 {}
T {rfp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=rfn dir=inout}
L 7 -150 20 -130 20 {}
T {rfn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=lop dir=inout}
L 7 -150 40 -130 40 {}
T {lop} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=lon dir=inout}
L 7 -150 60 -130 60 {}
T {lon} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=outp dir=inout}
L 7 -150 80 -130 80 {}
T {outp} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=outn dir=inout}
L 7 -150 100 -130 100 {}
T {outn} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=cmo dir=inout}
L 7 -150 120 -130 120 {}
T {cmo} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=cmg dir=inout}
L 7 -150 140 -130 140 {}
T {cmg} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=ib_mix dir=inout}
L 7 -150 160 -130 160 {}
T {ib_mix} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=pd dir=inout}
L 7 -150 180 -130 180 {}
T {pd} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vdd dir=inout}
L 7 -150 200 -130 200 {}
T {vdd} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=vss dir=inout}
L 7 -150 220 -130 220 {}
T {vss} -125 214 0 0 0.2 0.2 {}
