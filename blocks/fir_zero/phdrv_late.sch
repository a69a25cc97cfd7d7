v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phdrv_late: late phase driver (reference subckt fz_drvl)} -100 -230 0 0 0.35 0.35 {}
T {two slow inverters (L = 2 um) delay both edges, then a phdrv:} -100 -200 0 0 0.25 0.25 {}
T {the switches it drives open after those of the plain phdrv} -100 -180 0 0 0.25 0.25 {}
C {iopin.sym} -100 -150 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -130 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=in}
C {opin.sym} 480 -10 0 0 {name=p4 lab=en}
C {opin.sym} 480 10 0 0 {name=p5 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=P1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=N1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=P2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=N2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {phdrv.sym} 360 0 0 0 {name=XD}
N -100 0 -40 0 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=a}
N 20 0 20 30 {lab=a}
N 20 0 160 0 {lab=a}
N 160 -60 160 0 {lab=a}
N 160 0 160 60 {lab=a}
N 160 -60 180 -60 {lab=a}
N 160 60 180 60 {lab=a}
N 220 -30 220 0 {lab=b}
N 220 0 220 30 {lab=b}
N 220 0 330 0 {lab=b}
N 390 -10 480 -10 {lab=en}
N 390 10 480 10 {lab=enb}
C {lab_wire.sym} 110 0 0 0 {name=l9 lab=a}
C {lab_wire.sym} 290 0 0 0 {name=l10 lab=b}
N 20 -90 20 -110 {lab=vdd}
N 220 -90 220 -110 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 220 90 220 110 {lab=vss}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 360 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l12 lab=vss}
N 20 -90 20 -60 {lab=vdd}
N 20 60 20 90 {lab=vss}
N 220 -90 220 -60 {lab=vdd}
N 220 60 220 90 {lab=vss}
