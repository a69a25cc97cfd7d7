v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=clk}
C {iopin.sym} -400 200 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=q}
C {iopin.sym} -400 280 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MP0N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l12 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 260 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MG1P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 30 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MG2P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 30 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MG1N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 940 0 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 30 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MG2N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l28 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MI2P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1460 30 0 0 {name=l34 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1460 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MI2N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l36 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1660 0 0 0 {name=l37 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1700 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M1A l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l40 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1900 0 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1940 30 0 0 {name=l42 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1940 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=M1B l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l44 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2140 0 0 0 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2180 30 0 0 {name=l46 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2180 0 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M2A l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l48 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 240 0 0 {name=l49 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 270 0 0 {name=l50 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 240 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 240 0 0 {name=M2B l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l52 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 240 0 0 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 270 0 0 {name=l54 sig_type=std_logic lab=sx}
C {lab_pin.sym} 260 240 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l57 sig_type=std_logic lab=clki}
C {lab_pin.sym} 500 270 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 240 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l61 sig_type=std_logic lab=clki}
C {lab_pin.sym} 740 270 0 0 {name=l62 sig_type=std_logic lab=dp}
C {lab_pin.sym} 740 240 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l64 sig_type=std_logic lab=sx}
C {lab_pin.sym} 940 240 0 0 {name=l65 sig_type=std_logic lab=clki}
C {lab_pin.sym} 980 270 0 0 {name=l66 sig_type=std_logic lab=tl}
C {lab_pin.sym} 980 240 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MTR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l68 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1180 240 0 0 {name=l69 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 270 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 240 0 0 {name=CT model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l72 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1440 270 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 240 0 0 {name=MT2 l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l74 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1660 240 0 0 {name=l75 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1700 270 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 240 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=MA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=l78 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1900 240 0 0 {name=l79 sig_type=std_logic lab=go}
C {lab_pin.sym} 1940 270 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 240 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 240 0 0 {name=MA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 210 0 0 {name=l82 sig_type=std_logic lab=gs}
C {lab_pin.sym} 2140 240 0 0 {name=l83 sig_type=std_logic lab=opb}
C {lab_pin.sym} 2180 270 0 0 {name=l84 sig_type=std_logic lab=go}
C {lab_pin.sym} 2180 240 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l86 sig_type=std_logic lab=gs}
C {lab_pin.sym} -20 480 0 0 {name=l87 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 510 0 0 {name=l88 sig_type=std_logic lab=go}
C {lab_pin.sym} 20 480 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 480 0 0 {name=MA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l90 sig_type=std_logic lab=go}
C {lab_pin.sym} 220 480 0 0 {name=l91 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 510 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 480 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 480 0 0 {name=MA5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l95 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 510 0 0 {name=l96 sig_type=std_logic lab=gs}
C {lab_pin.sym} 500 480 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l98 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 480 0 0 {name=l99 sig_type=std_logic lab=dp}
C {lab_pin.sym} 740 510 0 0 {name=l100 sig_type=std_logic lab=t2}
C {lab_pin.sym} 740 480 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l102 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 480 0 0 {name=l103 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 510 0 0 {name=l104 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 480 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l106 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1180 480 0 0 {name=l107 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 510 0 0 {name=l108 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 480 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l110 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1420 480 0 0 {name=l111 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1460 510 0 0 {name=l112 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1460 480 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 480 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l115 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1700 510 0 0 {name=l116 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1700 480 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 480 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 480 0 0 {name=l119 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1940 510 0 0 {name=l120 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1940 480 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 480 0 0 {name=MR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 450 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 480 0 0 {name=l123 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2180 510 0 0 {name=l124 sig_type=std_logic lab=opb}
C {lab_pin.sym} 2180 480 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l127 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 750 0 0 {name=l128 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 720 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 720 0 0 {name=MR3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l131 sig_type=std_logic lab=clki}
C {lab_pin.sym} 260 750 0 0 {name=l132 sig_type=std_logic lab=xp}
C {lab_pin.sym} 260 720 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 720 0 0 {name=MR4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l135 sig_type=std_logic lab=clki}
C {lab_pin.sym} 500 750 0 0 {name=l136 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 720 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 720 0 0 {name=MBP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 720 0 0 {name=l139 sig_type=std_logic lab=opb}
C {lab_pin.sym} 740 750 0 0 {name=l140 sig_type=std_logic lab=sp}
C {lab_pin.sym} 740 720 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 720 0 0 {name=MBN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l142 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 720 0 0 {name=l143 sig_type=std_logic lab=opb}
C {lab_pin.sym} 980 750 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 720 0 0 {name=MBP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l147 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 750 0 0 {name=l148 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 720 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 720 0 0 {name=MBN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l150 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 720 0 0 {name=l151 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1460 750 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 720 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 720 0 0 {name=MS1P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l155 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1700 750 0 0 {name=l156 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 720 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 720 0 0 {name=MS2P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l158 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1900 720 0 0 {name=l159 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1940 750 0 0 {name=l160 sig_type=std_logic lab=q}
C {lab_pin.sym} 1940 720 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 720 0 0 {name=MS1N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 0 {name=l162 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 720 0 0 {name=l163 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2180 750 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 720 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MS2N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l166 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 960 0 0 {name=l167 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 990 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 960 0 0 {name=MS3P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l171 sig_type=std_logic lab=sp}
C {lab_pin.sym} 260 990 0 0 {name=l172 sig_type=std_logic lab=a2}
C {lab_pin.sym} 260 960 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 960 0 0 {name=MS4P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l174 sig_type=std_logic lab=a2}
C {lab_pin.sym} 460 960 0 0 {name=l175 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 990 0 0 {name=l176 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 960 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 960 0 0 {name=MS3N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l178 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 960 0 0 {name=l179 sig_type=std_logic lab=sp}
C {lab_pin.sym} 740 990 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=MS4N l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l182 sig_type=std_logic lab=qb}
C {lab_pin.sym} 940 960 0 0 {name=l183 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 990 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 960 0 0 {name=l185 sig_type=std_logic lab=vss}
