v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -20 -20 20 -20 20 20 -20 20 -20 -20 {}
L 4 -30 0 -20 0 {}
L 4 20 -10 30 -10 {}
L 4 20 10 30 10 {}
L 3 0 -30 0 -20 {}
L 3 0 20 0 30 {}
B 5 -32.5 -2.5 -27.5 2.5 {name=in dir=in}
B 5 27.5 -12.5 32.5 -7.5 {name=en dir=out}
B 5 27.5 7.5 32.5 12.5 {name=enb dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {en} 19 -15 0 1 0.1 0.1 {layer=7}
T {enb} 19 5 0 1 0.1 0.1 {layer=7}
T {@name} -19 9 0 0 0.12 0.12 {}
P 4 4 -14 -8 -14 6 -2 -1 -14 -8 {}
A 4 1 -1 3 0 360 {}
