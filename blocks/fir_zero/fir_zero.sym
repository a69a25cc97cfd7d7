v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -170 100 170 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=vdd dir=inout}
L 4 -120 -150 -100 -150 {}
T {vdd} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=vss dir=inout}
L 4 -120 -130 -100 -130 {}
T {vss} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vcm dir=inout}
L 4 -120 -110 -100 -110 {}
T {vcm} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ibias dir=in}
L 4 -120 -90 -100 -90 {}
T {ibias} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=pd dir=in}
L 4 -120 -70 -100 -70 {}
T {pd} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=in}
L 4 -120 -50 -100 -50 {}
T {inp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in}
L 4 -120 -30 -100 -30 {}
T {inn} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=outp dir=out}
L 4 100 -150 120 -150 {}
T {outp} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=outn dir=out}
L 4 100 -130 120 -130 {}
T {outn} 95 -136 0 1 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=phi1 dir=in}
L 4 -120 -10 -100 -10 {}
T {phi1} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=phi2 dir=in}
L 4 -120 10 -100 10 {}
T {phi2} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=phi3 dir=in}
L 4 -120 30 -100 30 {}
T {phi3} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=sb dir=in}
L 4 100 -70 120 -70 {}
T {sb} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=sbn dir=in}
L 4 100 -50 120 -50 {}
T {sbn} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=t dir=in}
L 4 100 -30 120 -30 {}
T {t} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=c0 dir=in}
L 4 100 -10 120 -10 {}
T {c0} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=c1 dir=in}
L 4 100 10 120 10 {}
T {c1} 95 4 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=smp0 dir=in}
L 4 -120 50 -100 50 {}
T {smp0} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=smp1 dir=in}
L 4 -120 70 -100 70 {}
T {smp1} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=smp2 dir=in}
L 4 -120 90 -100 90 {}
T {smp2} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=rd0 dir=in}
L 4 -120 110 -100 110 {}
T {rd0} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=rd1 dir=in}
L 4 -120 130 -100 130 {}
T {rd1} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=rd2 dir=in}
L 4 -120 150 -100 150 {}
T {rd2} -95 144 0 0 0.2 0.2 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -60 175 0 0 0.3 0.3 {}
