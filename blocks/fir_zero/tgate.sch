v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: transmission gate (reference subckt fz_tg)} -80 -190 0 0 0.35 0.35 {}
T {a-b conduct while en = vdd (enb = vss)} -80 -160 0 0 0.25 0.25 {}
C {iopin.sym} -80 -110 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 -90 0 1 {name=p2 lab=vss}
C {iopin.sym} -80 -60 0 1 {name=p3 lab=a}
C {iopin.sym} -80 60 0 1 {name=p4 lab=b}
C {ipin.sym} -80 0 0 0 {name=p5 lab=en}
C {ipin.sym} 140 0 0 0 {name=p6 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 2 1 {name=MP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -80 -60 20 -60 {lab=a}
N 20 -60 220 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 220 -60 220 -30 {lab=a}
N -80 60 20 60 {lab=b}
N 20 60 220 60 {lab=b}
N 20 30 20 60 {lab=b}
N 220 30 220 60 {lab=b}
N -80 0 -20 0 {lab=en}
N 140 0 180 0 {lab=enb}
N 20 0 26 0 {lab=vss}
N 26 0 26 44 {lab=vss}
N 26 44 70 44 {lab=vss}
C {lab_pin.sym} 70 44 0 1 {name=l1 lab=vss}
N 220 0 226 0 {lab=vdd}
N 226 0 226 44 {lab=vdd}
N 226 44 270 44 {lab=vdd}
C {lab_pin.sym} 270 44 0 1 {name=l2 lab=vdd}
