v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {../ota_fd/ota_fd.sym} 1180 -30 2 1 {name=XOTA}
C {lab_pin.sym} 1060 50 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1060 -50 0 0 {name=l10 lab=outn}
C {iopin.sym} 1060 -70 0 1 {name=pvcm lab=vcm}
C {ipin.sym} 1060 -90 0 0 {name=pibias lab=ibias}
C {ipin.sym} 1060 -110 0 0 {name=ppd lab=pd}
C {../qpdac/qpdac.sym} 1560 0 0 0 {name=XC4}
C {lab_pin.sym} 1440 -100 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1440 -80 0 0 {name=l16 lab=outn}
C {lab_pin.sym} 1440 -60 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 1440 -40 0 0 {name=l18 lab=sump}
C {lab_pin.sym} 1440 -20 0 0 {name=l19 lab=sumn}
C {lab_pin.sym} 1440 0 0 0 {name=l20 lab=phi1}
C {lab_pin.sym} 1440 20 0 0 {name=l21 lab=phi2}
C {lab_pin.sym} 1440 40 0 0 {name=l22 lab=phi3}
C {iopin.sym} 1440 -140 0 1 {name=pvdd lab=vdd}
C {iopin.sym} 1440 -120 0 1 {name=pvss lab=vss}
C {ipin.sym} 1440 60 0 0 {name=psb lab=sb}
C {ipin.sym} 1440 80 0 0 {name=psbn lab=sbn}
C {ipin.sym} 1440 100 0 0 {name=pt lab=t}
C {ipin.sym} 1440 120 0 0 {name=pc0 lab=c0}
C {ipin.sym} 1440 140 0 0 {name=pc1 lab=c1}
T {C4 (qpdac)} 1460 190 0 0 0.3 0.3 {}
C {phdrv.sym} 110 -960 0 0 {name=XD1}
C {lab_pin.sym} 140 -970 0 1 {name=l32 lab=e1}
C {lab_pin.sym} 140 -950 0 1 {name=l33 lab=e1b}
C {lab_pin.sym} 110 -990 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 110 -930 0 1 {name=l35 lab=vss}
C {ipin.sym} 80 -960 0 0 {name=pphi1 lab=phi1}
C {phdrv_late.sym} 110 -860 0 0 {name=XL1}
C {lab_pin.sym} 140 -870 0 1 {name=l38 lab=l1}
C {lab_pin.sym} 140 -850 0 1 {name=l39 lab=l1b}
C {lab_pin.sym} 110 -890 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 110 -830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 80 -860 0 0 {name=l42 lab=phi1}
C {phdrv.sym} 300 -960 0 0 {name=XD2}
C {lab_pin.sym} 330 -970 0 1 {name=l44 lab=e2}
C {lab_pin.sym} 330 -950 0 1 {name=l45 lab=e2b}
C {lab_pin.sym} 300 -990 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 300 -930 0 1 {name=l47 lab=vss}
C {ipin.sym} 270 -960 0 0 {name=pphi2 lab=phi2}
C {phdrv_late.sym} 300 -860 0 0 {name=XL2}
C {lab_pin.sym} 330 -870 0 1 {name=l50 lab=l2}
C {lab_pin.sym} 330 -850 0 1 {name=l51 lab=l2b}
C {lab_pin.sym} 300 -890 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 300 -830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 270 -860 0 0 {name=l54 lab=phi2}
C {phdrv.sym} 490 -960 0 0 {name=XD3}
C {lab_pin.sym} 520 -970 0 1 {name=l56 lab=e3}
C {lab_pin.sym} 520 -950 0 1 {name=l57 lab=e3b}
C {lab_pin.sym} 490 -990 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 490 -930 0 1 {name=l59 lab=vss}
C {ipin.sym} 460 -960 0 0 {name=pphi3 lab=phi3}
C {phdrv_late.sym} 490 -860 0 0 {name=XL3}
C {lab_pin.sym} 520 -870 0 1 {name=l62 lab=l3}
C {lab_pin.sym} 520 -850 0 1 {name=l63 lab=l3b}
C {lab_pin.sym} 490 -890 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 490 -830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 460 -860 0 0 {name=l66 lab=phi3}
C {phdrv.sym} 680 -960 0 0 {name=XDS0}
C {lab_pin.sym} 710 -970 0 1 {name=l68 lab=es0}
C {lab_pin.sym} 710 -950 0 1 {name=l69 lab=es0b}
C {lab_pin.sym} 680 -990 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 680 -930 0 1 {name=l71 lab=vss}
C {ipin.sym} 650 -960 0 0 {name=psmp0 lab=smp0}
C {phdrv_late.sym} 680 -860 0 0 {name=XLS0}
C {lab_pin.sym} 710 -870 0 1 {name=l74 lab=ls0}
C {lab_pin.sym} 710 -850 0 1 {name=l75 lab=ls0b}
C {lab_pin.sym} 680 -890 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 680 -830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 650 -860 0 0 {name=l78 lab=smp0}
C {phdrv.sym} 870 -960 0 0 {name=XDS1}
C {lab_pin.sym} 900 -970 0 1 {name=l80 lab=es1}
C {lab_pin.sym} 900 -950 0 1 {name=l81 lab=es1b}
C {lab_pin.sym} 870 -990 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 870 -930 0 1 {name=l83 lab=vss}
C {ipin.sym} 840 -960 0 0 {name=psmp1 lab=smp1}
C {phdrv_late.sym} 870 -860 0 0 {name=XLS1}
C {lab_pin.sym} 900 -870 0 1 {name=l86 lab=ls1}
C {lab_pin.sym} 900 -850 0 1 {name=l87 lab=ls1b}
C {lab_pin.sym} 870 -890 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 870 -830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 840 -860 0 0 {name=l90 lab=smp1}
C {phdrv.sym} 1060 -960 0 0 {name=XDS2}
C {lab_pin.sym} 1090 -970 0 1 {name=l92 lab=es2}
C {lab_pin.sym} 1090 -950 0 1 {name=l93 lab=es2b}
C {lab_pin.sym} 1060 -990 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1060 -930 0 1 {name=l95 lab=vss}
C {ipin.sym} 1030 -960 0 0 {name=psmp2 lab=smp2}
C {phdrv_late.sym} 1060 -860 0 0 {name=XLS2}
C {lab_pin.sym} 1090 -870 0 1 {name=l98 lab=ls2}
C {lab_pin.sym} 1090 -850 0 1 {name=l99 lab=ls2b}
C {lab_pin.sym} 1060 -890 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1060 -830 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1030 -860 0 0 {name=l102 lab=smp2}
C {phdrv.sym} 1250 -960 0 0 {name=XDR0}
C {lab_pin.sym} 1280 -970 0 1 {name=l104 lab=er0}
C {lab_pin.sym} 1280 -950 0 1 {name=l105 lab=er0b}
C {lab_pin.sym} 1250 -990 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1250 -930 0 1 {name=l107 lab=vss}
C {ipin.sym} 1220 -960 0 0 {name=prd0 lab=rd0}
C {phdrv_late.sym} 1250 -860 0 0 {name=XLR0}
C {lab_pin.sym} 1280 -870 0 1 {name=l110 lab=lr0}
C {lab_pin.sym} 1280 -850 0 1 {name=l111 lab=lr0b}
C {lab_pin.sym} 1250 -890 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1250 -830 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1220 -860 0 0 {name=l114 lab=rd0}
C {phdrv.sym} 1440 -960 0 0 {name=XDR1}
C {lab_pin.sym} 1470 -970 0 1 {name=l116 lab=er1}
C {lab_pin.sym} 1470 -950 0 1 {name=l117 lab=er1b}
C {lab_pin.sym} 1440 -990 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1440 -930 0 1 {name=l119 lab=vss}
C {ipin.sym} 1410 -960 0 0 {name=prd1 lab=rd1}
C {phdrv_late.sym} 1440 -860 0 0 {name=XLR1}
C {lab_pin.sym} 1470 -870 0 1 {name=l122 lab=lr1}
C {lab_pin.sym} 1470 -850 0 1 {name=l123 lab=lr1b}
C {lab_pin.sym} 1440 -890 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1440 -830 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1410 -860 0 0 {name=l126 lab=rd1}
C {phdrv.sym} 1630 -960 0 0 {name=XDR2}
C {lab_pin.sym} 1660 -970 0 1 {name=l128 lab=er2}
C {lab_pin.sym} 1660 -950 0 1 {name=l129 lab=er2b}
C {lab_pin.sym} 1630 -990 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1630 -930 0 1 {name=l131 lab=vss}
C {ipin.sym} 1600 -960 0 0 {name=prd2 lab=rd2}
C {phdrv_late.sym} 1630 -860 0 0 {name=XLR2}
C {lab_pin.sym} 1660 -870 0 1 {name=l134 lab=lr2}
C {lab_pin.sym} 1660 -850 0 1 {name=l135 lab=lr2b}
C {lab_pin.sym} 1630 -890 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1630 -830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1600 -860 0 0 {name=l138 lab=rd2}
T {phase drivers: top row phdrv, second row phdrv_late (two slow L = 2 um inverters, then a phdrv); input = phase, outputs en / enb} 20 -1040 0 0 0.28 0.28 {}
T {fir_zero: switched-capacitor zero module 1 + a z^-1 + z^-2 on one fully differential OTA (ota_fd), C4 = qpdac} 20 -1110 0 0 0.45 0.45 {}
T {PHASES (m = hold capacitor of this cycle)
phi1: read H[m+1] (rd: bottom plate to out,
         top plate to sum)
       sample H[m] (smp: in / vcm)
       C0A, C0B sample
phi2: read H[m+2]
       C4 (qpdac) converts
       C5 samples out, C1 reset (both at vcm)
phi3: C0A, C0B, C4 and C5 dump into C1
       (C1 between sum and out; C5 into
       the other half's sum)
(late): switch driven by phdrv_late: opens
       after the plain-driven switch on the
       other plate (bottom-plate sampling; in
       every feedback path the sum side opens
       first)} 1405 -790 0 0 0.3 0.3 {layer=10}
T {p half above the axis through the OTA,
n half mirrored below (nets ...p / ...n).
Crossed nets (the other half's in, out,
sum) and long runs are labels.
Capacitors: cap_cmim, top plate (c0)
toward sum / vcm; cu = 8u x 8u,
s0 = 5.62u x 5.62u (instance w / l).
Switches: boxed = tgate (en / enb; "lowq": tgate_lowq,
0.2 um devices, on the C0A/C0B top plates),
bare = nswitch (en); purple text = the
phase that closes the switch.} 1405 290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -640 1 0 {name=H0p model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 -700 270 -640 {lab=hb0p}
N 270 -640 270 -580 {lab=hb0p}
N 330 -700 330 -640 {lab=ha0p}
N 330 -640 330 -580 {lab=ha0p}
C {lab_pin.sym} 270 -640 0 0 {name=l148 lab=hb0p}
C {lab_pin.sym} 330 -640 0 1 {name=l149 lab=ha0p}
T {H0} 300 -728 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 -700 0 0 {name=XSB0ip}
C {lab_pin.sym} 190 -730 0 0 {name=l152 lab=ls0}
C {lab_pin.sym} 190 -670 0 0 {name=l153 lab=ls0b}
C {lab_pin.sym} 210 -730 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 210 -670 0 1 {name=l155 lab=vss}
T {smp0 (late)} 200 -762 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -700 270 -700 {lab=hb0p}
N 160 -700 80 -700 {lab=inp}
C {tgate.sym} 200 -580 0 0 {name=XSB0op}
C {lab_pin.sym} 190 -610 0 0 {name=l160 lab=lr0}
C {lab_pin.sym} 190 -550 0 0 {name=l161 lab=lr0b}
C {lab_pin.sym} 210 -610 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 210 -550 0 1 {name=l163 lab=vss}
T {rd0 (late)} 200 -534 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -580 270 -580 {lab=hb0p}
C {lab_pin.sym} 160 -580 0 0 {name=l166 lab=outp}
C {nswitch.sym} 400 -700 0 1 {name=XSA0cp}
C {lab_pin.sym} 410 -730 0 1 {name=l168 lab=es0}
C {lab_pin.sym} 390 -670 0 0 {name=l169 lab=vss}
T {smp0} 400 -762 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -700 330 -700 {lab=ha0p}
C {lab_pin.sym} 440 -700 0 1 {name=l172 lab=vcm}
C {nswitch.sym} 400 -580 0 1 {name=XSA0sp}
C {lab_pin.sym} 410 -610 0 1 {name=l174 lab=er0}
C {lab_pin.sym} 390 -550 0 0 {name=l175 lab=vss}
T {rd0} 400 -534 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -580 330 -580 {lab=ha0p}
N 440 -580 500 -580 {lab=sump}
C {sg13g2_pr/cap_cmim.sym} 300 -390 1 0 {name=H1p model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 -450 270 -390 {lab=hb1p}
N 270 -390 270 -330 {lab=hb1p}
N 330 -450 330 -390 {lab=ha1p}
N 330 -390 330 -330 {lab=ha1p}
C {lab_pin.sym} 270 -390 0 0 {name=l184 lab=hb1p}
C {lab_pin.sym} 330 -390 0 1 {name=l185 lab=ha1p}
T {H1} 300 -478 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 -450 0 0 {name=XSB1ip}
C {lab_pin.sym} 190 -480 0 0 {name=l188 lab=ls1}
C {lab_pin.sym} 190 -420 0 0 {name=l189 lab=ls1b}
C {lab_pin.sym} 210 -480 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 210 -420 0 1 {name=l191 lab=vss}
T {smp1 (late)} 200 -512 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -450 270 -450 {lab=hb1p}
N 160 -450 80 -450 {lab=inp}
C {tgate.sym} 200 -330 0 0 {name=XSB1op}
C {lab_pin.sym} 190 -360 0 0 {name=l196 lab=lr1}
C {lab_pin.sym} 190 -300 0 0 {name=l197 lab=lr1b}
C {lab_pin.sym} 210 -360 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 210 -300 0 1 {name=l199 lab=vss}
T {rd1 (late)} 200 -284 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -330 270 -330 {lab=hb1p}
C {lab_pin.sym} 160 -330 0 0 {name=l202 lab=outp}
C {nswitch.sym} 400 -450 0 1 {name=XSA1cp}
C {lab_pin.sym} 410 -480 0 1 {name=l204 lab=es1}
C {lab_pin.sym} 390 -420 0 0 {name=l205 lab=vss}
T {smp1} 400 -512 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -450 330 -450 {lab=ha1p}
C {lab_pin.sym} 440 -450 0 1 {name=l208 lab=vcm}
C {nswitch.sym} 400 -330 0 1 {name=XSA1sp}
C {lab_pin.sym} 410 -360 0 1 {name=l210 lab=er1}
C {lab_pin.sym} 390 -300 0 0 {name=l211 lab=vss}
T {rd1} 400 -284 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -330 330 -330 {lab=ha1p}
N 440 -330 500 -330 {lab=sump}
C {sg13g2_pr/cap_cmim.sym} 300 -140 1 0 {name=H2p model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 -200 270 -140 {lab=hb2p}
N 270 -140 270 -80 {lab=hb2p}
N 330 -200 330 -140 {lab=ha2p}
N 330 -140 330 -80 {lab=ha2p}
C {lab_pin.sym} 270 -140 0 0 {name=l220 lab=hb2p}
C {lab_pin.sym} 330 -140 0 1 {name=l221 lab=ha2p}
T {H2} 300 -228 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 -200 0 0 {name=XSB2ip}
C {lab_pin.sym} 190 -230 0 0 {name=l224 lab=ls2}
C {lab_pin.sym} 190 -170 0 0 {name=l225 lab=ls2b}
C {lab_pin.sym} 210 -230 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 210 -170 0 1 {name=l227 lab=vss}
T {smp2 (late)} 200 -262 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -200 270 -200 {lab=hb2p}
N 160 -200 80 -200 {lab=inp}
C {tgate.sym} 200 -80 0 0 {name=XSB2op}
C {lab_pin.sym} 190 -110 0 0 {name=l232 lab=lr2}
C {lab_pin.sym} 190 -50 0 0 {name=l233 lab=lr2b}
C {lab_pin.sym} 210 -110 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 210 -50 0 1 {name=l235 lab=vss}
T {rd2 (late)} 200 -34 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 -80 270 -80 {lab=hb2p}
C {lab_pin.sym} 160 -80 0 0 {name=l238 lab=outp}
C {nswitch.sym} 400 -200 0 1 {name=XSA2cp}
C {lab_pin.sym} 410 -230 0 1 {name=l240 lab=es2}
C {lab_pin.sym} 390 -170 0 0 {name=l241 lab=vss}
T {smp2} 400 -262 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -200 330 -200 {lab=ha2p}
C {lab_pin.sym} 440 -200 0 1 {name=l244 lab=vcm}
C {nswitch.sym} 400 -80 0 1 {name=XSA2sp}
C {lab_pin.sym} 410 -110 0 1 {name=l246 lab=er2}
C {lab_pin.sym} 390 -50 0 0 {name=l247 lab=vss}
T {rd2} 400 -34 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 -80 330 -80 {lab=ha2p}
N 440 -80 500 -80 {lab=sump}
N 80 -700 80 -450 {lab=inp}
N 80 -450 80 -200 {lab=inp}
N 80 -200 80 -60 {lab=inp}
N 500 -580 500 -330 {lab=sump}
N 500 -330 500 -80 {lab=sump}
N 500 -80 500 -10 {lab=sump}
N 20 -60 80 -60 {lab=inp}
C {ipin.sym} 20 -60 0 0 {name=pinp lab=inp}
C {sg13g2_pr/cap_cmim.sym} 720 -140 1 0 {name=C0Ap model=cap_cmim w=5.62u l=5.62u m=1 spiceprefix=X hide_texts=true}
N 690 -200 690 -140 {lab=c0axp}
N 690 -140 690 -80 {lab=c0axp}
N 750 -200 750 -140 {lab=c0ayp}
N 750 -140 750 -80 {lab=c0ayp}
C {lab_pin.sym} 690 -140 0 0 {name=l264 lab=c0axp}
C {lab_pin.sym} 750 -140 0 1 {name=l265 lab=c0ayp}
T {C0A (s0)} 720 -228 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 620 -200 0 0 {name=XS0AXip}
C {lab_pin.sym} 610 -230 0 0 {name=l268 lab=l1}
C {lab_pin.sym} 610 -170 0 0 {name=l269 lab=l1b}
C {lab_pin.sym} 630 -230 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 630 -170 0 1 {name=l271 lab=vss}
T {phi1 (late)} 620 -262 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 -200 690 -200 {lab=c0axp}
C {lab_pin.sym} 580 -200 0 0 {name=l274 lab=inp}
C {nswitch.sym} 620 -80 0 0 {name=XS0AXcp}
C {lab_pin.sym} 610 -110 0 0 {name=l276 lab=e3}
C {lab_pin.sym} 630 -50 0 1 {name=l277 lab=vss}
T {phi3} 620 -34 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 -80 690 -80 {lab=c0axp}
C {lab_pin.sym} 580 -80 0 0 {name=l280 lab=vcm}
C {tgate_lowq.sym} 820 -200 0 1 {name=XS0AYop}
C {lab_pin.sym} 830 -230 0 1 {name=l282 lab=e1}
C {lab_pin.sym} 830 -170 0 1 {name=l283 lab=e1b}
C {lab_pin.sym} 810 -230 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 810 -170 0 0 {name=l285 lab=vss}
T {phi1} 820 -262 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 -200 750 -200 {lab=c0ayp}
C {lab_pin.sym} 860 -200 0 1 {name=l288 lab=outn}
C {nswitch.sym} 820 -80 0 1 {name=XS0AYsp}
C {lab_pin.sym} 830 -110 0 1 {name=l290 lab=e3}
C {lab_pin.sym} 810 -50 0 0 {name=l291 lab=vss}
T {phi3} 820 -34 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 -80 750 -80 {lab=c0ayp}
N 860 -80 940 -80 {lab=sump}
C {sg13g2_pr/cap_cmim.sym} 720 -390 1 0 {name=C0Bp model=cap_cmim w=5.62u l=5.62u m=1 spiceprefix=X hide_texts=true}
N 690 -450 690 -390 {lab=c0bxp}
N 690 -390 690 -330 {lab=c0bxp}
N 750 -450 750 -390 {lab=c0byp}
N 750 -390 750 -330 {lab=c0byp}
C {lab_pin.sym} 690 -390 0 0 {name=l300 lab=c0bxp}
C {lab_pin.sym} 750 -390 0 1 {name=l301 lab=c0byp}
T {C0B (s0)} 720 -478 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 620 -450 0 0 {name=XS0BXop}
C {lab_pin.sym} 610 -480 0 0 {name=l304 lab=l1}
C {lab_pin.sym} 610 -420 0 0 {name=l305 lab=l1b}
C {lab_pin.sym} 630 -480 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 630 -420 0 1 {name=l307 lab=vss}
T {phi1 (late)} 620 -512 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 -450 690 -450 {lab=c0bxp}
C {lab_pin.sym} 580 -450 0 0 {name=l310 lab=outp}
C {nswitch.sym} 620 -330 0 0 {name=XS0BXcp}
C {lab_pin.sym} 610 -360 0 0 {name=l312 lab=e3}
C {lab_pin.sym} 630 -300 0 1 {name=l313 lab=vss}
T {phi3} 620 -284 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 -330 690 -330 {lab=c0bxp}
C {lab_pin.sym} 580 -330 0 0 {name=l316 lab=vcm}
C {tgate_lowq.sym} 820 -450 0 1 {name=XS0BYip}
C {lab_pin.sym} 830 -480 0 1 {name=l318 lab=e1}
C {lab_pin.sym} 830 -420 0 1 {name=l319 lab=e1b}
C {lab_pin.sym} 810 -480 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 810 -420 0 0 {name=l321 lab=vss}
T {phi1} 820 -512 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 -450 750 -450 {lab=c0byp}
C {lab_pin.sym} 860 -450 0 1 {name=l324 lab=inn}
C {nswitch.sym} 820 -330 0 1 {name=XS0BYsp}
C {lab_pin.sym} 830 -360 0 1 {name=l326 lab=e3}
C {lab_pin.sym} 810 -300 0 0 {name=l327 lab=vss}
T {phi3} 820 -284 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 -330 750 -330 {lab=c0byp}
N 860 -330 940 -330 {lab=sump}
C {sg13g2_pr/cap_cmim.sym} 1160 -370 3 0 {name=C1Ap model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 -330 3 0 {name=C1Bp model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 -290 3 0 {name=C1Cp model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 -250 3 0 {name=C1Dp model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 1130 -390 1130 -370 {lab=c1tp}
N 1130 -370 1130 -330 {lab=c1tp}
N 1130 -330 1130 -310 {lab=c1tp}
N 1130 -310 1130 -290 {lab=c1tp}
N 1130 -290 1130 -250 {lab=c1tp}
N 1130 -250 1130 -230 {lab=c1tp}
N 1190 -390 1190 -370 {lab=c1bp}
N 1190 -370 1190 -330 {lab=c1bp}
N 1190 -330 1190 -310 {lab=c1bp}
N 1190 -310 1190 -290 {lab=c1bp}
N 1190 -290 1190 -250 {lab=c1bp}
N 1190 -250 1190 -230 {lab=c1bp}
C {lab_pin.sym} 1130 -310 0 0 {name=l347 lab=c1tp}
C {lab_pin.sym} 1190 -310 0 1 {name=l348 lab=c1bp}
T {C1 = 4 cu} 1160 -418 0 0 0.3 0.3 {layer=15 hcenter=true}
C {nswitch.sym} 1060 -390 0 0 {name=XS1Tcp}
C {lab_pin.sym} 1050 -420 0 0 {name=l351 lab=e2}
C {lab_pin.sym} 1070 -360 0 1 {name=l352 lab=vss}
T {phi2} 1060 -452 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 -390 1130 -390 {lab=c1tp}
C {lab_pin.sym} 1020 -390 0 0 {name=l355 lab=vcm}
C {nswitch.sym} 1060 -230 0 0 {name=XS1Tsp}
C {lab_pin.sym} 1050 -260 0 0 {name=l357 lab=e3}
C {lab_pin.sym} 1070 -200 0 1 {name=l358 lab=vss}
T {phi3} 1060 -184 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 -230 1130 -230 {lab=c1tp}
N 1020 -230 940 -230 {lab=sump}
C {nswitch.sym} 1260 -390 0 1 {name=XS1Bcp}
C {lab_pin.sym} 1270 -420 0 1 {name=l363 lab=e2}
C {lab_pin.sym} 1250 -360 0 0 {name=l364 lab=vss}
T {phi2} 1260 -452 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 -390 1190 -390 {lab=c1bp}
C {lab_pin.sym} 1300 -390 0 1 {name=l367 lab=vcm}
C {tgate.sym} 1260 -230 0 1 {name=XS1Bop}
C {lab_pin.sym} 1270 -260 0 1 {name=l369 lab=l3}
C {lab_pin.sym} 1270 -200 0 1 {name=l370 lab=l3b}
C {lab_pin.sym} 1250 -260 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1250 -200 0 0 {name=l372 lab=vss}
T {phi3 (late)} 1260 -184 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 -230 1190 -230 {lab=c1bp}
N 1300 -230 1360 -230 {lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1160 -600 3 0 {name=C5Ap model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 -560 3 0 {name=C5Bp model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 1130 -640 1130 -600 {lab=c5yp}
N 1130 -600 1130 -580 {lab=c5yp}
N 1130 -580 1130 -560 {lab=c5yp}
N 1130 -560 1130 -520 {lab=c5yp}
N 1190 -640 1190 -600 {lab=c5xp}
N 1190 -600 1190 -580 {lab=c5xp}
N 1190 -580 1190 -560 {lab=c5xp}
N 1190 -560 1190 -520 {lab=c5xp}
C {lab_pin.sym} 1130 -580 0 0 {name=l386 lab=c5yp}
C {lab_pin.sym} 1190 -580 0 1 {name=l387 lab=c5xp}
T {C5 = 2 cu} 1160 -668 0 0 0.3 0.3 {layer=15 hcenter=true}
C {nswitch.sym} 1060 -640 0 0 {name=XS5Ycp}
C {lab_pin.sym} 1050 -670 0 0 {name=l390 lab=e2}
C {lab_pin.sym} 1070 -610 0 1 {name=l391 lab=vss}
T {phi2} 1060 -702 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 -640 1130 -640 {lab=c5yp}
C {lab_pin.sym} 1020 -640 0 0 {name=l394 lab=vcm}
C {nswitch.sym} 1060 -520 0 0 {name=XS5Ysp}
C {lab_pin.sym} 1050 -550 0 0 {name=l396 lab=e3}
C {lab_pin.sym} 1070 -490 0 1 {name=l397 lab=vss}
T {phi3} 1060 -474 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 -520 1130 -520 {lab=c5yp}
C {lab_pin.sym} 1020 -520 0 0 {name=l400 lab=sumn}
C {nswitch.sym} 1260 -640 0 1 {name=XS5Xcp}
C {lab_pin.sym} 1270 -670 0 1 {name=l402 lab=e3}
C {lab_pin.sym} 1250 -610 0 0 {name=l403 lab=vss}
T {phi3} 1260 -702 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 -640 1190 -640 {lab=c5xp}
C {lab_pin.sym} 1300 -640 0 1 {name=l406 lab=vcm}
C {tgate.sym} 1260 -520 0 1 {name=XS5Xop}
C {lab_pin.sym} 1270 -550 0 1 {name=l408 lab=l2}
C {lab_pin.sym} 1270 -490 0 1 {name=l409 lab=l2b}
C {lab_pin.sym} 1250 -550 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 1250 -490 0 0 {name=l411 lab=vss}
T {phi2 (late)} 1260 -474 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 -520 1190 -520 {lab=c5xp}
N 1300 -520 1360 -520 {lab=outp}
N 940 -330 940 -230 {lab=sump}
N 940 -230 940 -80 {lab=sump}
N 940 -80 940 -10 {lab=sump}
N 1360 -520 1360 -230 {lab=outp}
N 500 -10 940 -10 {lab=sump}
N 940 -10 1060 -10 {lab=sump}
C {lab_wire.sym} 720 -10 0 0 {name=lwp lab=sump}
N 1360 -230 1720 -230 {lab=outp}
C {opin.sym} 1720 -230 0 0 {name=poutp lab=outp}
T {hold capacitors H0..H2 (bottom plate: in / out, top plate: vcm / sum)} 20 -800 0 0 0.3 0.3 {}
T {C0A, C0B (phi1: sample in and out)} 560 -570 0 0 0.3 0.3 {}
T {C5, C1 around the OTA} 1000 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 640 1 1 {name=H0n model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 700 270 640 {lab=hb0n}
N 270 640 270 580 {lab=hb0n}
N 330 700 330 640 {lab=ha0n}
N 330 640 330 580 {lab=ha0n}
C {lab_pin.sym} 270 640 0 0 {name=l432 lab=hb0n}
C {lab_pin.sym} 330 640 0 1 {name=l433 lab=ha0n}
T {H0} 300 715.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 700 2 1 {name=XSB0in}
C {lab_pin.sym} 190 730 0 0 {name=l436 lab=ls0}
C {lab_pin.sym} 190 670 0 0 {name=l437 lab=ls0b}
C {lab_pin.sym} 210 730 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 210 670 0 1 {name=l439 lab=vss}
T {smp0 (late)} 200 750.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 700 270 700 {lab=hb0n}
N 160 700 80 700 {lab=inn}
C {tgate.sym} 200 580 2 1 {name=XSB0on}
C {lab_pin.sym} 190 610 0 0 {name=l444 lab=lr0}
C {lab_pin.sym} 190 550 0 0 {name=l445 lab=lr0b}
C {lab_pin.sym} 210 610 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 210 550 0 1 {name=l447 lab=vss}
T {rd0 (late)} 200 522.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 580 270 580 {lab=hb0n}
C {lab_pin.sym} 160 580 0 0 {name=l450 lab=outn}
C {nswitch.sym} 400 700 2 0 {name=XSA0cn}
C {lab_pin.sym} 410 730 0 1 {name=l452 lab=es0}
C {lab_pin.sym} 390 670 0 0 {name=l453 lab=vss}
T {smp0} 400 750.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 700 330 700 {lab=ha0n}
C {lab_pin.sym} 440 700 0 1 {name=l456 lab=vcm}
C {nswitch.sym} 400 580 2 0 {name=XSA0sn}
C {lab_pin.sym} 410 610 0 1 {name=l458 lab=er0}
C {lab_pin.sym} 390 550 0 0 {name=l459 lab=vss}
T {rd0} 400 522.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 580 330 580 {lab=ha0n}
N 440 580 500 580 {lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 300 390 1 1 {name=H1n model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 450 270 390 {lab=hb1n}
N 270 390 270 330 {lab=hb1n}
N 330 450 330 390 {lab=ha1n}
N 330 390 330 330 {lab=ha1n}
C {lab_pin.sym} 270 390 0 0 {name=l468 lab=hb1n}
C {lab_pin.sym} 330 390 0 1 {name=l469 lab=ha1n}
T {H1} 300 465.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 450 2 1 {name=XSB1in}
C {lab_pin.sym} 190 480 0 0 {name=l472 lab=ls1}
C {lab_pin.sym} 190 420 0 0 {name=l473 lab=ls1b}
C {lab_pin.sym} 210 480 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 210 420 0 1 {name=l475 lab=vss}
T {smp1 (late)} 200 500.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 450 270 450 {lab=hb1n}
N 160 450 80 450 {lab=inn}
C {tgate.sym} 200 330 2 1 {name=XSB1on}
C {lab_pin.sym} 190 360 0 0 {name=l480 lab=lr1}
C {lab_pin.sym} 190 300 0 0 {name=l481 lab=lr1b}
C {lab_pin.sym} 210 360 0 1 {name=l482 lab=vdd}
C {lab_pin.sym} 210 300 0 1 {name=l483 lab=vss}
T {rd1 (late)} 200 272.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 330 270 330 {lab=hb1n}
C {lab_pin.sym} 160 330 0 0 {name=l486 lab=outn}
C {nswitch.sym} 400 450 2 0 {name=XSA1cn}
C {lab_pin.sym} 410 480 0 1 {name=l488 lab=es1}
C {lab_pin.sym} 390 420 0 0 {name=l489 lab=vss}
T {smp1} 400 500.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 450 330 450 {lab=ha1n}
C {lab_pin.sym} 440 450 0 1 {name=l492 lab=vcm}
C {nswitch.sym} 400 330 2 0 {name=XSA1sn}
C {lab_pin.sym} 410 360 0 1 {name=l494 lab=er1}
C {lab_pin.sym} 390 300 0 0 {name=l495 lab=vss}
T {rd1} 400 272.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 330 330 330 {lab=ha1n}
N 440 330 500 330 {lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 300 140 1 1 {name=H2n model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 270 200 270 140 {lab=hb2n}
N 270 140 270 80 {lab=hb2n}
N 330 200 330 140 {lab=ha2n}
N 330 140 330 80 {lab=ha2n}
C {lab_pin.sym} 270 140 0 0 {name=l504 lab=hb2n}
C {lab_pin.sym} 330 140 0 1 {name=l505 lab=ha2n}
T {H2} 300 215.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 200 200 2 1 {name=XSB2in}
C {lab_pin.sym} 190 230 0 0 {name=l508 lab=ls2}
C {lab_pin.sym} 190 170 0 0 {name=l509 lab=ls2b}
C {lab_pin.sym} 210 230 0 1 {name=l510 lab=vdd}
C {lab_pin.sym} 210 170 0 1 {name=l511 lab=vss}
T {smp2 (late)} 200 250.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 200 270 200 {lab=hb2n}
N 160 200 80 200 {lab=inn}
C {tgate.sym} 200 80 2 1 {name=XSB2on}
C {lab_pin.sym} 190 110 0 0 {name=l516 lab=lr2}
C {lab_pin.sym} 190 50 0 0 {name=l517 lab=lr2b}
C {lab_pin.sym} 210 110 0 1 {name=l518 lab=vdd}
C {lab_pin.sym} 210 50 0 1 {name=l519 lab=vss}
T {rd2 (late)} 200 22.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 240 80 270 80 {lab=hb2n}
C {lab_pin.sym} 160 80 0 0 {name=l522 lab=outn}
C {nswitch.sym} 400 200 2 0 {name=XSA2cn}
C {lab_pin.sym} 410 230 0 1 {name=l524 lab=es2}
C {lab_pin.sym} 390 170 0 0 {name=l525 lab=vss}
T {smp2} 400 250.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 200 330 200 {lab=ha2n}
C {lab_pin.sym} 440 200 0 1 {name=l528 lab=vcm}
C {nswitch.sym} 400 80 2 0 {name=XSA2sn}
C {lab_pin.sym} 410 110 0 1 {name=l530 lab=er2}
C {lab_pin.sym} 390 50 0 0 {name=l531 lab=vss}
T {rd2} 400 22.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 360 80 330 80 {lab=ha2n}
N 440 80 500 80 {lab=sumn}
N 80 700 80 450 {lab=inn}
N 80 450 80 200 {lab=inn}
N 80 200 80 60 {lab=inn}
N 500 580 500 330 {lab=sumn}
N 500 330 500 80 {lab=sumn}
N 500 80 500 10 {lab=sumn}
N 20 60 80 60 {lab=inn}
C {ipin.sym} 20 60 2 1 {name=pinn lab=inn}
C {sg13g2_pr/cap_cmim.sym} 720 140 1 1 {name=C0An model=cap_cmim w=5.62u l=5.62u m=1 spiceprefix=X hide_texts=true}
N 690 200 690 140 {lab=c0axn}
N 690 140 690 80 {lab=c0axn}
N 750 200 750 140 {lab=c0ayn}
N 750 140 750 80 {lab=c0ayn}
C {lab_pin.sym} 690 140 0 0 {name=l548 lab=c0axn}
C {lab_pin.sym} 750 140 0 1 {name=l549 lab=c0ayn}
T {C0A (s0)} 720 215.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 620 200 2 1 {name=XS0AXin}
C {lab_pin.sym} 610 230 0 0 {name=l552 lab=l1}
C {lab_pin.sym} 610 170 0 0 {name=l553 lab=l1b}
C {lab_pin.sym} 630 230 0 1 {name=l554 lab=vdd}
C {lab_pin.sym} 630 170 0 1 {name=l555 lab=vss}
T {phi1 (late)} 620 250.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 200 690 200 {lab=c0axn}
C {lab_pin.sym} 580 200 0 0 {name=l558 lab=inn}
C {nswitch.sym} 620 80 2 1 {name=XS0AXcn}
C {lab_pin.sym} 610 110 0 0 {name=l560 lab=e3}
C {lab_pin.sym} 630 50 0 1 {name=l561 lab=vss}
T {phi3} 620 22.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 80 690 80 {lab=c0axn}
C {lab_pin.sym} 580 80 0 0 {name=l564 lab=vcm}
C {tgate_lowq.sym} 820 200 2 0 {name=XS0AYon}
C {lab_pin.sym} 830 230 0 1 {name=l566 lab=e1}
C {lab_pin.sym} 830 170 0 1 {name=l567 lab=e1b}
C {lab_pin.sym} 810 230 0 0 {name=l568 lab=vdd}
C {lab_pin.sym} 810 170 0 0 {name=l569 lab=vss}
T {phi1} 820 250.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 200 750 200 {lab=c0ayn}
C {lab_pin.sym} 860 200 0 1 {name=l572 lab=outp}
C {nswitch.sym} 820 80 2 0 {name=XS0AYsn}
C {lab_pin.sym} 830 110 0 1 {name=l574 lab=e3}
C {lab_pin.sym} 810 50 0 0 {name=l575 lab=vss}
T {phi3} 820 22.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 80 750 80 {lab=c0ayn}
N 860 80 940 80 {lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 720 390 1 1 {name=C0Bn model=cap_cmim w=5.62u l=5.62u m=1 spiceprefix=X hide_texts=true}
N 690 450 690 390 {lab=c0bxn}
N 690 390 690 330 {lab=c0bxn}
N 750 450 750 390 {lab=c0byn}
N 750 390 750 330 {lab=c0byn}
C {lab_pin.sym} 690 390 0 0 {name=l584 lab=c0bxn}
C {lab_pin.sym} 750 390 0 1 {name=l585 lab=c0byn}
T {C0B (s0)} 720 465.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {tgate.sym} 620 450 2 1 {name=XS0BXon}
C {lab_pin.sym} 610 480 0 0 {name=l588 lab=l1}
C {lab_pin.sym} 610 420 0 0 {name=l589 lab=l1b}
C {lab_pin.sym} 630 480 0 1 {name=l590 lab=vdd}
C {lab_pin.sym} 630 420 0 1 {name=l591 lab=vss}
T {phi1 (late)} 620 500.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 450 690 450 {lab=c0bxn}
C {lab_pin.sym} 580 450 0 0 {name=l594 lab=outn}
C {nswitch.sym} 620 330 2 1 {name=XS0BXcn}
C {lab_pin.sym} 610 360 0 0 {name=l596 lab=e3}
C {lab_pin.sym} 630 300 0 1 {name=l597 lab=vss}
T {phi3} 620 272.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 660 330 690 330 {lab=c0bxn}
C {lab_pin.sym} 580 330 0 0 {name=l600 lab=vcm}
C {tgate_lowq.sym} 820 450 2 0 {name=XS0BYin}
C {lab_pin.sym} 830 480 0 1 {name=l602 lab=e1}
C {lab_pin.sym} 830 420 0 1 {name=l603 lab=e1b}
C {lab_pin.sym} 810 480 0 0 {name=l604 lab=vdd}
C {lab_pin.sym} 810 420 0 0 {name=l605 lab=vss}
T {phi1} 820 500.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 450 750 450 {lab=c0byn}
C {lab_pin.sym} 860 450 0 1 {name=l608 lab=inp}
C {nswitch.sym} 820 330 2 0 {name=XS0BYsn}
C {lab_pin.sym} 830 360 0 1 {name=l610 lab=e3}
C {lab_pin.sym} 810 300 0 0 {name=l611 lab=vss}
T {phi3} 820 272.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 780 330 750 330 {lab=c0byn}
N 860 330 940 330 {lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 1160 370 3 1 {name=C1An model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 330 3 1 {name=C1Bn model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 290 3 1 {name=C1Cn model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 250 3 1 {name=C1Dn model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 1130 390 1130 370 {lab=c1tn}
N 1130 370 1130 330 {lab=c1tn}
N 1130 330 1130 310 {lab=c1tn}
N 1130 310 1130 290 {lab=c1tn}
N 1130 290 1130 250 {lab=c1tn}
N 1130 250 1130 230 {lab=c1tn}
N 1190 390 1190 370 {lab=c1bn}
N 1190 370 1190 330 {lab=c1bn}
N 1190 330 1190 310 {lab=c1bn}
N 1190 310 1190 290 {lab=c1bn}
N 1190 290 1190 250 {lab=c1bn}
N 1190 250 1190 230 {lab=c1bn}
C {lab_pin.sym} 1130 310 0 0 {name=l631 lab=c1tn}
C {lab_pin.sym} 1190 310 0 1 {name=l632 lab=c1bn}
T {C1 = 4 cu} 1160 405.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {nswitch.sym} 1060 390 2 1 {name=XS1Tcn}
C {lab_pin.sym} 1050 420 0 0 {name=l635 lab=e2}
C {lab_pin.sym} 1070 360 0 1 {name=l636 lab=vss}
T {phi2} 1060 440.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 390 1130 390 {lab=c1tn}
C {lab_pin.sym} 1020 390 0 0 {name=l639 lab=vcm}
C {nswitch.sym} 1060 230 2 1 {name=XS1Tsn}
C {lab_pin.sym} 1050 260 0 0 {name=l641 lab=e3}
C {lab_pin.sym} 1070 200 0 1 {name=l642 lab=vss}
T {phi3} 1060 172.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 230 1130 230 {lab=c1tn}
N 1020 230 940 230 {lab=sumn}
C {nswitch.sym} 1260 390 2 0 {name=XS1Bcn}
C {lab_pin.sym} 1270 420 0 1 {name=l647 lab=e2}
C {lab_pin.sym} 1250 360 0 0 {name=l648 lab=vss}
T {phi2} 1260 440.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 390 1190 390 {lab=c1bn}
C {lab_pin.sym} 1300 390 0 1 {name=l651 lab=vcm}
C {tgate.sym} 1260 230 2 0 {name=XS1Bon}
C {lab_pin.sym} 1270 260 0 1 {name=l653 lab=l3}
C {lab_pin.sym} 1270 200 0 1 {name=l654 lab=l3b}
C {lab_pin.sym} 1250 260 0 0 {name=l655 lab=vdd}
C {lab_pin.sym} 1250 200 0 0 {name=l656 lab=vss}
T {phi3 (late)} 1260 172.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 230 1190 230 {lab=c1bn}
N 1300 230 1360 230 {lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1160 600 3 1 {name=C5An model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1160 560 3 1 {name=C5Bn model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
N 1130 640 1130 600 {lab=c5yn}
N 1130 600 1130 580 {lab=c5yn}
N 1130 580 1130 560 {lab=c5yn}
N 1130 560 1130 520 {lab=c5yn}
N 1190 640 1190 600 {lab=c5xn}
N 1190 600 1190 580 {lab=c5xn}
N 1190 580 1190 560 {lab=c5xn}
N 1190 560 1190 520 {lab=c5xn}
C {lab_pin.sym} 1130 580 0 0 {name=l670 lab=c5yn}
C {lab_pin.sym} 1190 580 0 1 {name=l671 lab=c5xn}
T {C5 = 2 cu} 1160 655.4 0 0 0.3 0.3 {layer=15 hcenter=true}
C {nswitch.sym} 1060 640 2 1 {name=XS5Ycn}
C {lab_pin.sym} 1050 670 0 0 {name=l674 lab=e2}
C {lab_pin.sym} 1070 610 0 1 {name=l675 lab=vss}
T {phi2} 1060 690.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 640 1130 640 {lab=c5yn}
C {lab_pin.sym} 1020 640 0 0 {name=l678 lab=vcm}
C {nswitch.sym} 1060 520 2 1 {name=XS5Ysn}
C {lab_pin.sym} 1050 550 0 0 {name=l680 lab=e3}
C {lab_pin.sym} 1070 490 0 1 {name=l681 lab=vss}
T {phi3} 1060 462.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1100 520 1130 520 {lab=c5yn}
C {lab_pin.sym} 1020 520 0 0 {name=l684 lab=sump}
C {nswitch.sym} 1260 640 2 0 {name=XS5Xcn}
C {lab_pin.sym} 1270 670 0 1 {name=l686 lab=e3}
C {lab_pin.sym} 1250 610 0 0 {name=l687 lab=vss}
T {phi3} 1260 690.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 640 1190 640 {lab=c5xn}
C {lab_pin.sym} 1300 640 0 1 {name=l690 lab=vcm}
C {tgate.sym} 1260 520 2 0 {name=XS5Xon}
C {lab_pin.sym} 1270 550 0 1 {name=l692 lab=l2}
C {lab_pin.sym} 1270 490 0 1 {name=l693 lab=l2b}
C {lab_pin.sym} 1250 550 0 0 {name=l694 lab=vdd}
C {lab_pin.sym} 1250 490 0 0 {name=l695 lab=vss}
T {phi2 (late)} 1260 462.24 0 0 0.28 0.28 {layer=10 hcenter=true}
N 1220 520 1190 520 {lab=c5xn}
N 1300 520 1360 520 {lab=outn}
N 940 330 940 230 {lab=sumn}
N 940 230 940 80 {lab=sumn}
N 940 80 940 10 {lab=sumn}
N 1360 520 1360 230 {lab=outn}
N 500 10 940 10 {lab=sumn}
N 940 10 1060 10 {lab=sumn}
C {lab_wire.sym} 820 10 2 0 {name=lwn lab=sumn}
N 1360 230 1720 230 {lab=outn}
C {opin.sym} 1720 230 2 1 {name=poutn lab=outn}
