v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -160 100 160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vdd dir=inout}
L 4 -120 -140 -100 -140 {}
T {vdd} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vss dir=inout}
L 4 -120 -120 -100 -120 {}
T {vss} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vinp dir=inout}
L 4 -120 -100 -100 -100 {}
T {vinp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vinn dir=inout}
L 4 -120 -80 -100 -80 {}
T {vinn} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcm dir=inout}
L 4 -120 -60 -100 -60 {}
T {vcm} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=voutp dir=inout}
L 4 -120 -40 -100 -40 {}
T {voutp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=voutn dir=inout}
L 4 -120 -20 -100 -20 {}
T {voutn} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=soc dir=inout}
L 4 -120 0 -100 0 {}
T {soc} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=conv dir=inout}
L 4 -120 20 -100 20 {}
T {conv} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=eoc dir=inout}
L 4 -120 40 -100 40 {}
T {eoc} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sb dir=inout}
L 4 -120 60 -100 60 {}
T {sb} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sbn dir=inout}
L 4 -120 80 -100 80 {}
T {sbn} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t dir=inout}
L 4 -120 100 -100 100 {}
T {t} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=c0 dir=inout}
L 4 -120 120 -100 120 {}
T {c0} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=c1 dir=inout}
L 4 -120 140 -100 140 {}
T {c1} -95 134 0 0 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.3 0.3 {}
