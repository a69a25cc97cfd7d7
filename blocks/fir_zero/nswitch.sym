v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -16 0 {}
L 4 16 0 40 0 {}
L 4 -12 -2 12 -13 {}
L 4 -10 -30 -10 -10 {}
L 3 10 30 10 10 {}
A 4 -14 0 2 0 360 {}
A 4 14 0 2 0 360 {}
B 5 37.5 -2.5 42.5 2.5 {name=a dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=inout}
B 5 -12.5 -32.5 -7.5 -27.5 {name=en dir=in}
B 5 7.5 27.5 12.5 32.5 {name=vss dir=inout}
T {@name} 0 9 0 0 0.1 0.1 {hcenter=true}
T {b} -36 -12 0 0 0.12 0.12 {layer=7}
T {a} 30 -12 0 0 0.12 0.12 {layer=7}
