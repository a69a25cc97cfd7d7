v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 4 -120 -60 -100 -60 {}
T {vss} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=inout}
L 4 -120 -40 -100 -40 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=inout}
L 4 -120 -20 -100 -20 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=outp dir=inout}
L 4 -120 0 -100 0 {}
T {outp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=outn dir=inout}
L 4 -120 20 -100 20 {}
T {outn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=inout}
L 4 -120 40 -100 40 {}
T {vcm} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=inout}
L 4 -120 60 -100 60 {}
T {ibias} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=inout}
L 4 -120 80 -100 80 {}
T {pd} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.3 0.3 {}
