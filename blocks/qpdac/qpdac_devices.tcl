# Device table of qpdac: the single source for the schematic generator (gen_sch.tcl) and the layout (layout/qpdac.tcl).
# Charge-programmed C4 of the zero module, fully differential (two mirrored halves p/n) referred to vcm:
#   6-bit quasi-passive algorithmic DAC (C_a, C_b; paper section 3, eq. 1-4) + 2-bit fixed bank (1 + 2 C_u).
# Rows: name n|p drain gate source bulk w(um) l(um) ng    |    name c plus minus w(um) l(um)
# All switches are transmission gates; their gates come from our own transistor drivers:
#   S/T non-overlap: g = x AND delayed(x) (two long-L inverters): the rising edge is delayed, the falling edge
#   is not, so S (falls at the clock edge) and T (rises at the same edge) get a gap of one delay.
set PINS {vdd vss vinp vinn vcm voutp voutn soc conv eoc sb sbn t c0 c1}

# sizes (um)
set WN 0.5;  set LN 0.5;   set WP 1.0;  set LP 0.5      ;# logic
set WDN 0.5; set LDN 10.0; set WDP 0.5; set LDP 10.0     ;# delay inverters (long L)
set NDLY 2                                               ;# delay inverters per S/T driver (even)
# the kit generator (guard ring, both gate contacts) is DRC-clean from W = 0.5 um: no device is narrower
set WSN 0.5; set LSN 0.5;  set WSP 0.5; set LSP 0.5      ;# switch transmission gates (equal n and p: measured at tt, p 0.7 -> 0.5 um: INL 0.28 -> 0.21, DNL 0.35 -> 0.27 LSB)
set WGN 0.5; set LGN 0.5;  set WGP 1.0; set LGP 0.5      ;# switch gate drivers (edge rate)
set LSD 2.0                                              ;# S falling-edge delay inverters
set LGS 6.0                                              ;# S.b / S.b' gate drivers: slow turn-off (below)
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
    # S.b / S.b': the turn-off edge is delayed by two short inverters (L = LSD), so that C_a's bottom-plate switch
    # (SWAV, fast, below) is open before S starts to open: bottom-plate sampling of C_a
    if {$x ne "t"} {
        inv E${x}1 $x e1_$x $WN $LSD $WP $LSD
        inv E${x}2 e1_$x e2_$x $WN $LSD $WP $LSD
        nand2 A$x e2_$x $prev gb_$x
    } else {
        nand2 A$x $x $prev gb_$x
    }
    # S.b / S.b' drivers are long (L = LGS): a slow turn-off edge lets most of the switch's channel charge flow back to
    # the low-impedance side (vin / vcm) instead of onto C_a (measured, schematic, 4 codes: L 0.5 / 3 / 6 / 8 um ->
    # INL 0.21 / 0.15 / 0.05 / 0.12 LSB at tt; L = 6: ss_hot 0.16, ff_cold 0.13 LSB). T keeps the fast driver (it
    # connects two capacitors: no low-impedance side).
    if {$x eq "t"} { inv B$x gb_$x g_$x $WGN $LGN $WGP $LGP } else { inv B$x gb_$x g_$x $WGN $LGS $WGP $LGS }
}
# C_a bottom plate (ma) on vcm while sb, sbn or delayed t (d2_t, the non-overlap delay) is high: it opens at the end of
# every S before the (delayed, slow) S switch opens, so S's channel charge cannot change C_a's charge; closed again
# when T has closed (the na-nb island charge does not depend on when ma returns to vcm) and stays closed while T opens
lappend DEVICES [list OAVNA n gb_av sb vss vss $WN $LN 1] [list OAVNB n gb_av sbn vss vss $WN $LN 1] \
    [list OAVNC n gb_av d${NDLY}_t vss vss $WN $LN 1] [list OAVPA p oav_x sb vdd vdd $WP $LP 1] \
    [list OAVPB p oav_y sbn oav_x vdd $WP $LP 1] [list OAVPC p gb_av d${NDLY}_t oav_y vdd $WP $LP 1]
inv IAV gb_av g_av $WGN $LGN $WGP $LGP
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
# bank bottom plate on vcm: in SOC and conversion (g_bv), and in EOC when NOT selected (eoc AND NOT ctrl): an
# unselected bit's top plate goes from the input to vcm in EOC; with its bottom plate floating, that plate would swing
# by the input step and couple it into the output wiring (measured in the pex view: 3.5 LSB of offset)
foreach k {0 1} {
    nor2 XU$k c$k gb_eoc x_u$k
    nor2 OKV$k g_bv x_u$k gb_kv$k
    inv  IKV$k gb_kv$k g_kv$k $WGN $LGN $WGP $LGP
}
# bank top-plate sampling gate: conv OR delayed(conv), so that the top plates (SWKS) open one delay AFTER the
# bottom plates (SWKV, g_bv falls with conv): bottom-plate sampling, the top switch's injection cannot change the
# charge of the floating capacitor
inv DCV1 conv d1_cv $WDN $LDN $WDP $LDP
inv DCV2 d1_cv d2_cv $WDN $LDN $WDP $LDP
nor2 OCV conv d2_cv gb_cv
inv ICV gb_cv g_cv $WGN $LGN $WGP $LGP
# Device terminal order (drain first): na and nb are each the drain of two switches and the source of one (na: SWSE,
# SWT / SWSZ; nb: SWSOC, SWEZ / SWT), so their wiring in the layout (a drain vertical runs next to the device's bulk
# vertical) is alike and the C_a : C_b ratio keeps its balance in the pex view.
# switches, one set per half (suffix p: samples vinp, transfers into voutp; suffix n: vinn, voutn), both halves
# driven by the same gate drivers above, so the channel charge and clock feedthrough they inject is common mode and
# cancels in the differential output charge. Top plates (plus, metal6) carry the signal; bottom plates (minus, metal5)
# go to vcm or to the virtual ground, so that the transfer of C_b and of the bank is bottom-plate switched.
foreach h {p n} {
    tg SWSE$h  na$h   vin$h  g_sb  gb_sb     ;# S.b   : C_a to the input
    tg SWSZ$h  vcm    na$h   g_sbn gb_sbn    ;# S.b'  : C_a discharged
    tg SWT$h   na$h   nb$h   g_t   gb_t      ;# T     : C_a shares with C_b
    tg SWAV$h  ma$h   vcm    g_av  gb_av     ;# C_a bottom plate on vcm (opens before S: bottom-plate sampling)
    tg SWSOC$h nb$h   vcm    g_soc gb_soc    ;# SOC   : C_b discharged (its bottom plate is on vcm)
    tg SWEZ$h  nb$h   vcm    g_eoc gb_eoc    ;# EOC   : C_b top plate to vcm ...
    tg SWEO$h  mb$h   vout$h g_eoc gb_eoc    ;#         ... its bottom plate into the virtual ground
    tg SWBV$h  mb$h   vcm    g_bv  gb_bv     ;# C_b bottom plate on vcm outside EOC
    tgdummy DMB$h mb$h g_bv gb_bv
    foreach k {0 1} {
        tg SWKS$k$h vin$h  nk$k$h g_cv  gb_cv   ;# bank top plate samples the input in the conversion phase
        tg SWKZ$k$h nk$k$h vcm    g_eoc gb_eoc  ;# ... and goes to vcm in EOC
        tg SWKV$k$h mk$k$h vcm    g_kv$k gb_kv$k ;# bank bottom plate on vcm outside EOC, and in EOC if not selected
        tgdummy DMK$k$h mk$k$h g_bv gb_bv
        tg SWKO$k$h mk$k$h vout$h g_t$k gb_t$k  ;# ... into the virtual ground in EOC when selected
    }
}
# unit capacitors (plus = top plate = switched signal node, minus = bottom plate), per half
foreach h {p n} {
    lappend DEVICES [list CA$h c na$h ma$h $CU $CU] [list CB$h c nb$h mb$h $CU $CU] [list CK0$h c nk0$h mk0$h $CU $CU] \
        [list CK1A$h c nk1$h mk1$h $CU $CU] [list CK1B$h c nk1$h mk1$h $CU $CU]
    # dummies of the half's 3 x 3 array (both plates on vcm)
    foreach d {1 2 3 4} { lappend DEVICES [list CD$d$h c vcm vcm $CU $CU] }
}
