# Device table of qpdac: the single source for the schematic generator (gen_sch.tcl) and the layout (layout/qpdac.tcl).
# Charge-programmed C4 of the zero module, single-ended half referred to vcm:
#   6-bit quasi-passive algorithmic DAC (C_a, C_b; paper section 3, eq. 1-4) + 2-bit fixed bank (1 + 2 C_u).
# Rows: name n|p drain gate source bulk w(um) l(um) ng    |    name c plus minus w(um) l(um)
# All switches are transmission gates; their gates come from our own transistor drivers:
#   S/T non-overlap: g = x AND delayed(x) (two long-L inverters): the rising edge is delayed, the falling edge
#   is not, so S (falls at the clock edge) and T (rises at the same edge) get a gap of one delay.
set PINS {vdd vss vin vcm vout soc conv eoc sb sbn t c0 c1}

# sizes (um)
set WN 0.5;  set LN 0.5;   set WP 1.0;  set LP 0.5      ;# logic
set WDN 0.5; set LDN 10.0; set WDP 0.5; set LDP 10.0     ;# delay inverters (long L)
set NDLY 2                                               ;# delay inverters per S/T driver (even)
# the kit generator (guard ring, both gate contacts) is DRC-clean from W = 0.5 um: no device is narrower
set WSN 0.5; set LSN 0.5;  set WSP 0.7; set LSP 0.5      ;# switch transmission gates
set WGN 0.5; set LGN 0.5;  set WGP 1.0; set LGP 0.5      ;# switch gate drivers (edge rate)
set CU 8.0                                               ;# unit cap_cmim side: 8 x 8 um ~ 102 fF

set DEVICES {}
proc inv {name in out {wn ""} {ln ""} {wp ""} {lp ""}} {
    global WN LN WP LP DEVICES
    foreach v {wn ln wp lp} V {WN LN WP LP} { if {[set $v] eq ""} { set $v [set $V] } }
    lappend DEVICES [list ${name}N n $out $in vss vss $wn $ln 1] [list ${name}P p $out $in vdd vdd $wp $lp 1]
}
proc nand2 {name a b out} {
    global WN LN WP LP DEVICES
    lappend DEVICES [list ${name}NA n $out $a ${name}_x vss $WN $LN 1] [list ${name}NB n ${name}_x $b vss vss $WN $LN 1] \
        [list ${name}PA p $out $a vdd vdd $WP $LP 1] [list ${name}PB p $out $b vdd vdd $WP $LP 1]
}
proc nor2 {name a b out} {
    global WN LN WP LP DEVICES
    lappend DEVICES [list ${name}NA n $out $a vss vss $WN $LN 1] [list ${name}NB n $out $b vss vss $WN $LN 1] \
        [list ${name}PA p ${name}_x $a vdd vdd $WP $LP 1] [list ${name}PB p $out $b ${name}_x vdd $WP $LP 1]
}
proc tg {name a b g gb} {
    global WSN LSN WSP LSP DEVICES
    lappend DEVICES [list ${name}N n $a $g $b vss $WSN $LSN 1] [list ${name}P p $a $gb $b vdd $WSP $LSP 1]
}
# half-size dummy transmission gate (gates swapped, both ends on node a): absorbs the channel charge a switch
# on node a releases when it opens
set DUMMY 0
proc tgdummy {name a g gb} {
    global WSN LSN WSP LSP DEVICES DUMMY
    if {!$DUMMY} return
    lappend DEVICES [list ${name}N n $a $gb $a vss [expr {max(0.5,$WSN/2)}] $LSN 1] [list ${name}P p $a $g $a vdd [expr {max(0.5,$WSP/2)}] $LSP 1]
}
# drivers with non-overlap (S/T): x -> g_x (active high), gb_x (active low)
foreach x {sb sbn t} {
    set prev $x
    for {set i 1} {$i <= $NDLY} {incr i} {
        inv D${x}$i $prev d${i}_$x $WDN $LDN $WDP $LDP
        set prev d${i}_$x
    }
    nand2 A$x $x $prev gb_$x
    inv  B$x gb_$x g_$x $WGN $LGN $WGP $LGP
}
# SOC / EOC buffers
foreach x {soc eoc} {
    inv I${x}1 $x gb_$x $WGN $LGN $WGP $LGP
    inv I${x}2 gb_$x g_$x $WGN $LGN $WGP $LGP
}
# bottom plates to vcm in the SOC and conversion phases (soc OR conv): open through EOC and its gaps
nor2 OBV soc conv gb_bv
inv  IBV gb_bv g_bv $WGN $LGN $WGP $LGP
# bank bottom plate to the virtual ground in EOC when selected (eoc AND ctrl)
foreach k {0 1} {
    nand2 AT$k eoc c$k gb_t$k
    inv   BT$k gb_t$k g_t$k $WGN $LGN $WGP $LGP
}
# bank top-plate sampling gate: conv OR delayed(conv), so that the top plates (SWKS) open one delay AFTER the
# bottom plates (SWKV, g_bv falls with conv): bottom-plate sampling, the top switch's injection cannot change the
# charge of the floating capacitor
inv DCV1 conv d1_cv $WDN $LDN $WDP $LDP
inv DCV2 d1_cv d2_cv $WDN $LDN $WDP $LDP
nor2 OCV conv d2_cv gb_cv
inv ICV gb_cv g_cv $WGN $LGN $WGP $LGP
# switches. Top plates (plus, metal6) carry the signal; bottom plates (minus, metal5) go to vcm or to the
# virtual ground, so that the transfer of C_b and of the bank is bottom-plate (parasitic-insensitive) switched.
tg SWSE  vin  na   g_sb  gb_sb     ;# S.b   : C_a to the input
tg SWSZ  vcm  na   g_sbn gb_sbn    ;# S.b'  : C_a discharged
tg SWT   na   nb   g_t   gb_t      ;# T     : C_a shares with C_b
tg SWSOC nb   vcm  g_soc gb_soc    ;# SOC   : C_b discharged (its bottom plate is on vcm)
tg SWEZ  nb   vcm  g_eoc gb_eoc    ;# EOC   : C_b top plate to vcm ...
tg SWEO  mb   vout g_eoc gb_eoc    ;#         ... its bottom plate into the virtual ground
tg SWBV  mb   vcm  g_bv  gb_bv     ;# C_b bottom plate on vcm outside EOC
tgdummy DMB mb g_bv gb_bv          ;# its injection into mb (it opens first, at the end of the conversion phase)
foreach k {0 1} {
    tg SWKS$k vin  nk$k g_cv  gb_cv   ;# bank top plate samples V_e in the conversion phase
    tg SWKZ$k nk$k vcm  g_eoc gb_eoc  ;# ... and goes to vcm in EOC
    tg SWKV$k mk$k vcm  g_bv  gb_bv   ;# bank bottom plate on vcm outside EOC
    tgdummy DMK$k mk$k g_bv gb_bv
    tg SWKO$k mk$k vout g_t$k gb_t$k  ;# ... into the virtual ground in EOC when selected
}
# unit capacitors (plus = top plate = switched signal node, minus = bottom plate)
lappend DEVICES [list CA c na vcm $CU $CU] [list CB c nb mb $CU $CU] [list CK0 c nk0 mk0 $CU $CU] \
    [list CK1A c nk1 mk1 $CU $CU] [list CK1B c nk1 mk1 $CU $CU]
# dummies of the 3 x 3 array (both plates on vcm)
foreach d {1 2 3 4} { lappend DEVICES [list CD$d c vcm vcm $CU $CU] }
