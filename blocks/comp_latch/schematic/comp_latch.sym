v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
T {vdd} -55 -96 0 0 0.2 0.2 {}
L 4 -80 -65 -60 -65 {}
B 5 -82.5 -67.5 -77.5 -62.5 {name=vss dir=inout}
T {vss} -55 -71 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
T {inp} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -15 -60 -15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=inn dir=in}
T {inn} -55 -21 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
T {clk} -55 4 0 0 0.2 0.2 {}
L 4 -80 35 -60 35 {}
B 5 -82.5 32.5 -77.5 37.5 {name=pd dir=in}
T {pd} -55 29 0 0 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=q dir=out}
T {q} 55 54 0 1 0.2 0.2 {}
L 4 80 85 60 85 {}
B 5 77.5 82.5 82.5 87.5 {name=qb dir=out}
T {qb} 55 79 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
