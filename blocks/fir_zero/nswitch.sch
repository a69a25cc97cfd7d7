v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nswitch: single nmos switch (reference subckt fz_swn)} -80 -190 0 0 0.35 0.35 {}
T {a-b conduct while en = vdd; for nodes near vcm} -80 -160 0 0 0.25 0.25 {}
C {iopin.sym} -80 -100 0 1 {name=p1 lab=vss}
C {iopin.sym} -80 -60 0 1 {name=p2 lab=a}
C {iopin.sym} -80 60 0 1 {name=p3 lab=b}
C {ipin.sym} -80 0 0 0 {name=p4 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -80 -60 20 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N -80 60 20 60 {lab=b}
N 20 30 20 60 {lab=b}
N -80 0 -20 0 {lab=en}
N 20 0 26 0 {lab=vss}
N 26 0 26 44 {lab=vss}
N 26 44 70 44 {lab=vss}
C {lab_pin.sym} 70 44 0 1 {name=l1 lab=vss}
