v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
B 5 -82.5 7.5 -77.5 12.5 {name=lop dir=inout}
L 4 -80 10 -60 10 {}
T {lop} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=lon dir=inout}
L 4 -80 30 -60 30 {}
T {lon} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=cal dir=inout}
L 4 -80 50 -60 50 {}
T {cal} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=busy dir=inout}
L 4 -80 70 -60 70 {}
T {busy} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=clk_lo dir=inout}
L 4 -80 90 -60 90 {}
T {clk_lo} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vdd dir=inout}
L 4 -80 110 -60 110 {}
T {vdd} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vss dir=inout}
L 4 -80 130 -60 130 {}
T {vss} -55 124 0 0 0.15 0.15 {}
T {@symname} -55 155 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
