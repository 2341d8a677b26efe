v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -60 -10 60 250 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=inout}
L 4 -80 10 -60 10 {}
T {inp} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=inout}
L 4 -80 30 -60 30 {}
T {inn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=trim0 dir=inout}
L 4 -80 50 -60 50 {}
T {trim0} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=trim1 dir=inout}
L 4 -80 70 -60 70 {}
T {trim1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=trim2 dir=inout}
L 4 -80 90 -60 90 {}
T {trim2} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=trim3 dir=inout}
L 4 -80 110 -60 110 {}
T {trim3} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=trim4 dir=inout}
L 4 -80 130 -60 130 {}
T {trim4} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=trim5 dir=inout}
L 4 -80 150 -60 150 {}
T {trim5} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=trim6 dir=inout}
L 4 -80 170 -60 170 {}
T {trim6} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=voff dir=inout}
L 4 -80 190 -60 190 {}
T {voff} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=ib_lna dir=inout}
L 4 -80 210 -60 210 {}
T {ib_lna} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=vss dir=inout}
L 4 -80 230 -60 230 {}
T {vss} -55 224 0 0 0.15 0.15 {}
T {@symname} -55 255 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
