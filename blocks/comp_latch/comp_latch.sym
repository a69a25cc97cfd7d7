v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -90 100 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vdd dir=inout}
L 4 -120 -70 -100 -70 {}
T {vdd} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vss dir=inout}
L 4 -120 -50 -100 -50 {}
T {vss} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=inout}
L 4 -120 -30 -100 -30 {}
T {inp} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inn dir=inout}
L 4 -120 -10 -100 -10 {}
T {inn} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=clk dir=inout}
L 4 -120 10 -100 10 {}
T {clk} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=inout}
L 4 -120 30 -100 30 {}
T {pd} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=q dir=inout}
L 4 -120 50 -100 50 {}
T {q} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=qb dir=inout}
L 4 -120 70 -100 70 {}
T {qb} -95 64 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.3 0.3 {}
