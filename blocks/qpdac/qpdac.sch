v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vin}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vout}
C {iopin.sym} -400 200 0 0 {name=p5 lab=soc}
C {iopin.sym} -400 240 0 0 {name=p6 lab=conv}
C {iopin.sym} -400 280 0 0 {name=p7 lab=eoc}
C {iopin.sym} -400 320 0 0 {name=p8 lab=sb}
C {iopin.sym} -400 360 0 0 {name=p9 lab=sbn}
C {iopin.sym} -400 400 0 0 {name=p10 lab=t}
C {iopin.sym} -400 440 0 0 {name=p11 lab=c0}
C {iopin.sym} -400 480 0 0 {name=p12 lab=c1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Dsb1N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=d1_sb}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=Dsb1P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 260 30 0 0 {name=l19 sig_type=std_logic lab=d1_sb}
C {lab_pin.sym} 260 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=Dsb2N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l21 sig_type=std_logic lab=d2_sb}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=d1_sb}
C {lab_pin.sym} 500 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Dsb2P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l26 sig_type=std_logic lab=d1_sb}
C {lab_pin.sym} 740 30 0 0 {name=l27 sig_type=std_logic lab=d2_sb}
C {lab_pin.sym} 740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=AsbNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l29 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 940 0 0 0 {name=l30 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 30 0 0 {name=l31 sig_type=std_logic lab=Asb_x}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=AsbNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=Asb_x}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=d2_sb}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=AsbPA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1460 30 0 0 {name=l39 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 1460 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=AsbPB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l42 sig_type=std_logic lab=d2_sb}
C {lab_pin.sym} 1700 30 0 0 {name=l43 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 1700 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=BsbN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l45 sig_type=std_logic lab=g_sb}
C {lab_pin.sym} 1900 0 0 0 {name=l46 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 1940 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=BsbP l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l50 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 2180 30 0 0 {name=l51 sig_type=std_logic lab=g_sb}
C {lab_pin.sym} 2180 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Dsbn1N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l53 sig_type=std_logic lab=d1_sbn}
C {lab_pin.sym} -20 240 0 0 {name=l54 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 20 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 240 0 0 {name=Dsbn1P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l58 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 260 270 0 0 {name=l59 sig_type=std_logic lab=d1_sbn}
C {lab_pin.sym} 260 240 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=Dsbn2N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l61 sig_type=std_logic lab=d2_sbn}
C {lab_pin.sym} 460 240 0 0 {name=l62 sig_type=std_logic lab=d1_sbn}
C {lab_pin.sym} 500 270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=Dsbn2P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l66 sig_type=std_logic lab=d1_sbn}
C {lab_pin.sym} 740 270 0 0 {name=l67 sig_type=std_logic lab=d2_sbn}
C {lab_pin.sym} 740 240 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=AsbnNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l69 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 940 240 0 0 {name=l70 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 980 270 0 0 {name=l71 sig_type=std_logic lab=Asbn_x}
C {lab_pin.sym} 980 240 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=AsbnNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l73 sig_type=std_logic lab=Asbn_x}
C {lab_pin.sym} 1180 240 0 0 {name=l74 sig_type=std_logic lab=d2_sbn}
C {lab_pin.sym} 1220 270 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 240 0 0 {name=AsbnPA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l78 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1460 270 0 0 {name=l79 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 1460 240 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 240 0 0 {name=AsbnPB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l82 sig_type=std_logic lab=d2_sbn}
C {lab_pin.sym} 1700 270 0 0 {name=l83 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 1700 240 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=BsbnN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=l85 sig_type=std_logic lab=g_sbn}
C {lab_pin.sym} 1900 240 0 0 {name=l86 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 1940 270 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 240 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 240 0 0 {name=BsbnP l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 210 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 240 0 0 {name=l90 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 2180 270 0 0 {name=l91 sig_type=std_logic lab=g_sbn}
C {lab_pin.sym} 2180 240 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Dt1N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l93 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} -20 480 0 0 {name=l94 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 480 0 0 {name=Dt1P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l98 sig_type=std_logic lab=t}
C {lab_pin.sym} 260 510 0 0 {name=l99 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} 260 480 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 480 0 0 {name=Dt2N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l101 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 460 480 0 0 {name=l102 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} 500 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=Dt2P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l106 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} 740 510 0 0 {name=l107 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 740 480 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=AtNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l109 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 940 480 0 0 {name=l110 sig_type=std_logic lab=t}
C {lab_pin.sym} 980 510 0 0 {name=l111 sig_type=std_logic lab=At_x}
C {lab_pin.sym} 980 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=AtNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l113 sig_type=std_logic lab=At_x}
C {lab_pin.sym} 1180 480 0 0 {name=l114 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 1220 510 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 480 0 0 {name=AtPA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l118 sig_type=std_logic lab=t}
C {lab_pin.sym} 1460 510 0 0 {name=l119 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 1460 480 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 480 0 0 {name=AtPB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l122 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 1700 510 0 0 {name=l123 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 1700 480 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 480 0 0 {name=BtN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l125 sig_type=std_logic lab=g_t}
C {lab_pin.sym} 1900 480 0 0 {name=l126 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 1940 510 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 480 0 0 {name=BtP l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 450 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 480 0 0 {name=l130 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 2180 510 0 0 {name=l131 sig_type=std_logic lab=g_t}
C {lab_pin.sym} 2180 480 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Isoc1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l133 sig_type=std_logic lab=gb_soc}
C {lab_pin.sym} -20 720 0 0 {name=l134 sig_type=std_logic lab=soc}
C {lab_pin.sym} 20 750 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 720 0 0 {name=Isoc1P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l138 sig_type=std_logic lab=soc}
C {lab_pin.sym} 260 750 0 0 {name=l139 sig_type=std_logic lab=gb_soc}
C {lab_pin.sym} 260 720 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 720 0 0 {name=Isoc2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=l141 sig_type=std_logic lab=g_soc}
C {lab_pin.sym} 460 720 0 0 {name=l142 sig_type=std_logic lab=gb_soc}
C {lab_pin.sym} 500 750 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 720 0 0 {name=Isoc2P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 720 0 0 {name=l146 sig_type=std_logic lab=gb_soc}
C {lab_pin.sym} 740 750 0 0 {name=l147 sig_type=std_logic lab=g_soc}
C {lab_pin.sym} 740 720 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 720 0 0 {name=Ieoc1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l149 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 940 720 0 0 {name=l150 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 980 750 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 720 0 0 {name=Ieoc1P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l154 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 1220 750 0 0 {name=l155 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 1220 720 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 720 0 0 {name=Ieoc2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l157 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 1420 720 0 0 {name=l158 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 1460 750 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 720 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 720 0 0 {name=Ieoc2P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l162 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 1700 750 0 0 {name=l163 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 1700 720 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 720 0 0 {name=OBVNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l165 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 1900 720 0 0 {name=l166 sig_type=std_logic lab=soc}
C {lab_pin.sym} 1940 750 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 720 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 720 0 0 {name=OBVNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 0 {name=l169 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 2140 720 0 0 {name=l170 sig_type=std_logic lab=conv}
C {lab_pin.sym} 2180 750 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 720 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=OBVPA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l174 sig_type=std_logic lab=soc}
C {lab_pin.sym} 20 990 0 0 {name=l175 sig_type=std_logic lab=OBV_x}
C {lab_pin.sym} 20 960 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 960 0 0 {name=OBVPB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l177 sig_type=std_logic lab=OBV_x}
C {lab_pin.sym} 220 960 0 0 {name=l178 sig_type=std_logic lab=conv}
C {lab_pin.sym} 260 990 0 0 {name=l179 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 260 960 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 960 0 0 {name=IBVN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l181 sig_type=std_logic lab=g_bv}
C {lab_pin.sym} 460 960 0 0 {name=l182 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 500 990 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 960 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 960 0 0 {name=IBVP l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l186 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 740 990 0 0 {name=l187 sig_type=std_logic lab=g_bv}
C {lab_pin.sym} 740 960 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=AT0NA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l189 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 940 960 0 0 {name=l190 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 980 990 0 0 {name=l191 sig_type=std_logic lab=AT0_x}
C {lab_pin.sym} 980 960 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=AT0NB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l193 sig_type=std_logic lab=AT0_x}
C {lab_pin.sym} 1180 960 0 0 {name=l194 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1220 990 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 960 0 0 {name=AT0PA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 960 0 0 {name=l198 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 1460 990 0 0 {name=l199 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 1460 960 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=AT0PB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l202 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1700 990 0 0 {name=l203 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 1700 960 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 960 0 0 {name=BT0N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l205 sig_type=std_logic lab=g_t0}
C {lab_pin.sym} 1900 960 0 0 {name=l206 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 1940 990 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 960 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 960 0 0 {name=BT0P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 960 0 0 {name=l210 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 2180 990 0 0 {name=l211 sig_type=std_logic lab=g_t0}
C {lab_pin.sym} 2180 960 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=AT1NA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l213 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} -20 1200 0 0 {name=l214 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 20 1230 0 0 {name=l215 sig_type=std_logic lab=AT1_x}
C {lab_pin.sym} 20 1200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1200 0 0 {name=AT1NB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l217 sig_type=std_logic lab=AT1_x}
C {lab_pin.sym} 220 1200 0 0 {name=l218 sig_type=std_logic lab=c1}
C {lab_pin.sym} 260 1230 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1200 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1200 0 0 {name=AT1PA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l222 sig_type=std_logic lab=eoc}
C {lab_pin.sym} 500 1230 0 0 {name=l223 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} 500 1200 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=AT1PB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l226 sig_type=std_logic lab=c1}
C {lab_pin.sym} 740 1230 0 0 {name=l227 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} 740 1200 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=BT1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l229 sig_type=std_logic lab=g_t1}
C {lab_pin.sym} 940 1200 0 0 {name=l230 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} 980 1230 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=BT1P l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l234 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} 1220 1230 0 0 {name=l235 sig_type=std_logic lab=g_t1}
C {lab_pin.sym} 1220 1200 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=DCV1N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l237 sig_type=std_logic lab=d1_cv}
C {lab_pin.sym} 1420 1200 0 0 {name=l238 sig_type=std_logic lab=conv}
C {lab_pin.sym} 1460 1230 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1200 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=DCV1P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l242 sig_type=std_logic lab=conv}
C {lab_pin.sym} 1700 1230 0 0 {name=l243 sig_type=std_logic lab=d1_cv}
C {lab_pin.sym} 1700 1200 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1200 0 0 {name=DCV2N l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l245 sig_type=std_logic lab=d2_cv}
C {lab_pin.sym} 1900 1200 0 0 {name=l246 sig_type=std_logic lab=d1_cv}
C {lab_pin.sym} 1940 1230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1200 0 0 {name=DCV2P l=10.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1200 0 0 {name=l250 sig_type=std_logic lab=d1_cv}
C {lab_pin.sym} 2180 1230 0 0 {name=l251 sig_type=std_logic lab=d2_cv}
C {lab_pin.sym} 2180 1200 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=OCVNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l253 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} -20 1440 0 0 {name=l254 sig_type=std_logic lab=conv}
C {lab_pin.sym} 20 1470 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1440 0 0 {name=OCVNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l257 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 220 1440 0 0 {name=l258 sig_type=std_logic lab=d2_cv}
C {lab_pin.sym} 260 1470 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1440 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1440 0 0 {name=OCVPA l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1440 0 0 {name=l262 sig_type=std_logic lab=conv}
C {lab_pin.sym} 500 1470 0 0 {name=l263 sig_type=std_logic lab=OCV_x}
C {lab_pin.sym} 500 1440 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1440 0 0 {name=OCVPB l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 0 {name=l265 sig_type=std_logic lab=OCV_x}
C {lab_pin.sym} 700 1440 0 0 {name=l266 sig_type=std_logic lab=d2_cv}
C {lab_pin.sym} 740 1470 0 0 {name=l267 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 740 1440 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1440 0 0 {name=ICVN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 0 {name=l269 sig_type=std_logic lab=g_cv}
C {lab_pin.sym} 940 1440 0 0 {name=l270 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 980 1470 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1440 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1440 0 0 {name=ICVP l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1440 0 0 {name=l274 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 1220 1470 0 0 {name=l275 sig_type=std_logic lab=g_cv}
C {lab_pin.sym} 1220 1440 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1440 0 0 {name=SWSEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 0 {name=l277 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1420 1440 0 0 {name=l278 sig_type=std_logic lab=g_sb}
C {lab_pin.sym} 1460 1470 0 0 {name=l279 sig_type=std_logic lab=na}
C {lab_pin.sym} 1460 1440 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1440 0 0 {name=SWSEP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l281 sig_type=std_logic lab=na}
C {lab_pin.sym} 1660 1440 0 0 {name=l282 sig_type=std_logic lab=gb_sb}
C {lab_pin.sym} 1700 1470 0 0 {name=l283 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 1440 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1440 0 0 {name=SWSZN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 0 {name=l285 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1900 1440 0 0 {name=l286 sig_type=std_logic lab=g_sbn}
C {lab_pin.sym} 1940 1470 0 0 {name=l287 sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 1440 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1440 0 0 {name=SWSZP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1410 0 0 {name=l289 sig_type=std_logic lab=na}
C {lab_pin.sym} 2140 1440 0 0 {name=l290 sig_type=std_logic lab=gb_sbn}
C {lab_pin.sym} 2180 1470 0 0 {name=l291 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2180 1440 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=SWTN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l293 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 1680 0 0 {name=l294 sig_type=std_logic lab=g_t}
C {lab_pin.sym} 20 1710 0 0 {name=l295 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1680 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1680 0 0 {name=SWTP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 0 {name=l297 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1680 0 0 {name=l298 sig_type=std_logic lab=gb_t}
C {lab_pin.sym} 260 1710 0 0 {name=l299 sig_type=std_logic lab=na}
C {lab_pin.sym} 260 1680 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1680 0 0 {name=SWSOCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 0 {name=l301 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 1680 0 0 {name=l302 sig_type=std_logic lab=g_soc}
C {lab_pin.sym} 500 1710 0 0 {name=l303 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 1680 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1680 0 0 {name=SWSOCP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=l305 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 1680 0 0 {name=l306 sig_type=std_logic lab=gb_soc}
C {lab_pin.sym} 740 1710 0 0 {name=l307 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 1680 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1680 0 0 {name=SWEZN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 0 {name=l309 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 1680 0 0 {name=l310 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 980 1710 0 0 {name=l311 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 1680 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1680 0 0 {name=SWEZP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l313 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 1680 0 0 {name=l314 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 1220 1710 0 0 {name=l315 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1680 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1680 0 0 {name=SWEON l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 0 {name=l317 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1420 1680 0 0 {name=l318 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 1460 1710 0 0 {name=l319 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1460 1680 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1680 0 0 {name=SWEOP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 0 {name=l321 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1660 1680 0 0 {name=l322 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 1700 1710 0 0 {name=l323 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1700 1680 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1680 0 0 {name=SWBVN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l325 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1900 1680 0 0 {name=l326 sig_type=std_logic lab=g_bv}
C {lab_pin.sym} 1940 1710 0 0 {name=l327 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 1680 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1680 0 0 {name=SWBVP l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1650 0 0 {name=l329 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2140 1680 0 0 {name=l330 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 2180 1710 0 0 {name=l331 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2180 1680 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=SWKS0N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l333 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 1920 0 0 {name=l334 sig_type=std_logic lab=g_cv}
C {lab_pin.sym} 20 1950 0 0 {name=l335 sig_type=std_logic lab=nk0}
C {lab_pin.sym} 20 1920 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1920 0 0 {name=SWKS0P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 0 {name=l337 sig_type=std_logic lab=nk0}
C {lab_pin.sym} 220 1920 0 0 {name=l338 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 260 1950 0 0 {name=l339 sig_type=std_logic lab=vin}
C {lab_pin.sym} 260 1920 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1920 0 0 {name=SWKZ0N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1890 0 0 {name=l341 sig_type=std_logic lab=nk0}
C {lab_pin.sym} 460 1920 0 0 {name=l342 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 500 1950 0 0 {name=l343 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 1920 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1920 0 0 {name=SWKZ0P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1890 0 0 {name=l345 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 1920 0 0 {name=l346 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 740 1950 0 0 {name=l347 sig_type=std_logic lab=nk0}
C {lab_pin.sym} 740 1920 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1920 0 0 {name=SWKV0N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 0 {name=l349 sig_type=std_logic lab=mk0}
C {lab_pin.sym} 940 1920 0 0 {name=l350 sig_type=std_logic lab=g_bv}
C {lab_pin.sym} 980 1950 0 0 {name=l351 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 1920 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1920 0 0 {name=SWKV0P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l353 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 1920 0 0 {name=l354 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 1220 1950 0 0 {name=l355 sig_type=std_logic lab=mk0}
C {lab_pin.sym} 1220 1920 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1920 0 0 {name=SWKO0N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 0 {name=l357 sig_type=std_logic lab=mk0}
C {lab_pin.sym} 1420 1920 0 0 {name=l358 sig_type=std_logic lab=g_t0}
C {lab_pin.sym} 1460 1950 0 0 {name=l359 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1460 1920 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1920 0 0 {name=SWKO0P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 0 {name=l361 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1660 1920 0 0 {name=l362 sig_type=std_logic lab=gb_t0}
C {lab_pin.sym} 1700 1950 0 0 {name=l363 sig_type=std_logic lab=mk0}
C {lab_pin.sym} 1700 1920 0 0 {name=l364 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1920 0 0 {name=SWKS1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 0 {name=l365 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1900 1920 0 0 {name=l366 sig_type=std_logic lab=g_cv}
C {lab_pin.sym} 1940 1950 0 0 {name=l367 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 1940 1920 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1920 0 0 {name=SWKS1P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1890 0 0 {name=l369 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 2140 1920 0 0 {name=l370 sig_type=std_logic lab=gb_cv}
C {lab_pin.sym} 2180 1950 0 0 {name=l371 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2180 1920 0 0 {name=l372 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2160 0 0 {name=SWKZ1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l373 sig_type=std_logic lab=nk1}
C {lab_pin.sym} -20 2160 0 0 {name=l374 sig_type=std_logic lab=g_eoc}
C {lab_pin.sym} 20 2190 0 0 {name=l375 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2160 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2160 0 0 {name=SWKZ1P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 0 {name=l377 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 2160 0 0 {name=l378 sig_type=std_logic lab=gb_eoc}
C {lab_pin.sym} 260 2190 0 0 {name=l379 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 260 2160 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2160 0 0 {name=SWKV1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2130 0 0 {name=l381 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 460 2160 0 0 {name=l382 sig_type=std_logic lab=g_bv}
C {lab_pin.sym} 500 2190 0 0 {name=l383 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 2160 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2160 0 0 {name=SWKV1P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 0 {name=l385 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 2160 0 0 {name=l386 sig_type=std_logic lab=gb_bv}
C {lab_pin.sym} 740 2190 0 0 {name=l387 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 740 2160 0 0 {name=l388 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2160 0 0 {name=SWKO1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 0 {name=l389 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 940 2160 0 0 {name=l390 sig_type=std_logic lab=g_t1}
C {lab_pin.sym} 980 2190 0 0 {name=l391 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 2160 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2160 0 0 {name=SWKO1P l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l393 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1180 2160 0 0 {name=l394 sig_type=std_logic lab=gb_t1}
C {lab_pin.sym} 1220 2190 0 0 {name=l395 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 1220 2160 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 2160 0 0 {name=CA model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 2130 0 0 {name=l397 sig_type=std_logic lab=na}
C {lab_pin.sym} 1440 2190 0 0 {name=l398 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1680 2160 0 0 {name=CB model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2130 0 0 {name=l399 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 2190 0 0 {name=l400 sig_type=std_logic lab=mb}
C {sg13g2_pr/cap_cmim.sym} 1920 2160 0 0 {name=CK0 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2130 0 0 {name=l401 sig_type=std_logic lab=nk0}
C {lab_pin.sym} 1920 2190 0 0 {name=l402 sig_type=std_logic lab=mk0}
C {sg13g2_pr/cap_cmim.sym} 2160 2160 0 0 {name=CK1A model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 2130 0 0 {name=l403 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 2160 2190 0 0 {name=l404 sig_type=std_logic lab=mk1}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CK1B model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l405 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 0 2430 0 0 {name=l406 sig_type=std_logic lab=mk1}
C {sg13g2_pr/cap_cmim.sym} 240 2400 0 0 {name=CD1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l407 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 2430 0 0 {name=l408 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 480 2400 0 0 {name=CD2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l409 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 2430 0 0 {name=l410 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 720 2400 0 0 {name=CD3 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l411 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 2430 0 0 {name=l412 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 960 2400 0 0 {name=CD4 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l413 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 960 2430 0 0 {name=l414 sig_type=std_logic lab=vcm}
