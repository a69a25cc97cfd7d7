# qpdac layout (Magic, IHP SG13G2), generated from the device table ../qpdac_devices.tcl.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc qpdac.tcl
# Run it in the output folder (build/qpdac/layout): it writes qpdac.mag, the generated device cells and qpdac.gds.
# Environment: QPDAC_TABLE (device table, default ../qpdac_devices.tcl next to this script), QPDAC_CELL (top cell
# name, default qpdac), QPDAC_FAULT (none | short | open | spacing: planted layout faults for `make faults`).
#
# Floor plan (y grows upwards):
#   cap region   3 x 6 array of unit cap_cmim (per half: C_a, C_b, bank 1 + 2 units, 4 dummies), metal3 tracks below
#   channel GP   metal3 tracks for the pmos gates
#   row P        pmos, each in its own guard ring, one continuous nwell
#   channel SDP  metal3 tracks for pmos source/drain/bulk
#   channel SDN  metal3 tracks for nmos source/drain/bulk
#   row N        nmos, each in its own guard ring
#   channel GN   metal3 tracks for the nmos gates
# Every device terminal leaves on a metal2 vertical (sources/drains/bulk towards the middle, gates outwards) that
# drops a via2 on its net's metal3 track; every net has one metal2 trunk left of the rows joining its tracks in
# all channels (and the cap region) with via2. Pins are labelled on the trunks (the cell's own metal2).
set here [file dirname [file normalize [info script]]]
set table [expr {[info exists env(QPDAC_TABLE)] ? $env(QPDAC_TABLE) : "$here/../qpdac_devices.tcl"}]
set cell  [expr {[info exists env(QPDAC_CELL)] ? $env(QPDAC_CELL) : "qpdac"}]
set fault [expr {[info exists env(QPDAC_FAULT)] ? $env(QPDAC_FAULT) : "none"}]
source $table

drc off
units microns
snap internal
load $cell
cellname rename $cell $cell
box values 0 0 0 0

proc fmt {v} { return [format %.3f $v] }
proc R {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}
# square contact of size s centred at (x, y)
proc V {layer x y {s 0.2}} { R $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

set TW 0.2      ;# metal2/metal3 wire width
# the switched-capacitor nodes get 2 um from their neighbours on tracks and trunks (coupling, esp. C_a to C_b)
set SENSITIVE {}
foreach h {p n} { foreach x {na nb mb nk0 nk1 mk0 mk1 vout} { lappend SENSITIVE $x$h } }
if {[info exists EXTRA_SENSITIVE]} { lappend SENSITIVE {*}$EXTRA_SENSITIVE }
set SP 2.0
# positions of a list of tracks: pitch TP, or SP next to a sensitive net; returns {offsets total}
proc spread {nets} {
    global TP SP SENSITIVE
    set o {}; set y 0.0; set prev 0
    foreach n $nets {
        set sens [expr {[lsearch $SENSITIVE $n] >= 0}]
        if {[llength $o]} { set y [expr {$y + (($sens || $prev) ? $SP : $TP)}] }
        lappend o $y; set prev $sens
    }
    return [list $o [expr {$y + $TP}]]
}
set TP 0.5      ;# track pitch
set GAP 1.0     ;# space between guard rings

# ---------------------------------------------------------------- devices
set nmos {}; set pmos {}; set caps {}
# switches (SW*) and their dummies (DM*) first in each row, next to the trunks: short signal tracks (C_a, C_b)
set sw {}; set rest {}
foreach d $DEVICES { if {[regexp {^(SW|DM)} [lindex $d 0]]} { lappend sw $d } else { lappend rest $d } }
foreach d [concat $sw $rest] {
    switch [lindex $d 1] { n { lappend nmos $d } p { lappend pmos $d } c { lappend caps $d } }
}
# terminal list: {net x y dir}: dir +1 = the vertical goes up, -1 down
set terms {}          ;# {channel net x y}
proc place_row {devs type yc sddir} {
    global GAP terms
    set x 0.0
    set hmax 0
    foreach d $devs {
        lassign $d name t dr g s b w l ng
        set hx [expr {$l/2.0 + 0.7}]
        set xc [expr {$x + $hx}]
        box values [fmt $xc] [fmt $yc] [fmt $xc] [fmt $yc]
        set cname [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
        magic::gencell $cname $name w $w l $l nf 1 m 1 guard 1
        # re-centre the instance on (xc, yc) (the generator places its lower-left at the box)
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$xc - ($x1+$x2)/2.0}]; set dy [expr {$yc - ($y1+$y2)/2.0}]
        move [fmt $dx] [fmt $dy]
        select clear
        set xd [expr {$xc - ($l/2.0 + 0.19)}]
        set xs [expr {$xc + ($l/2.0 + 0.19)}]
        set xb [expr {$xc - ($l/2.0 + 0.7)}]
        set yg [expr {$yc - $sddir*($w/2.0 + 0.22)}]
        set ch [expr {$type eq "n" ? "SDN" : "SDP"}]
        set cg [expr {$type eq "n" ? "GN" : "GP"}]
        # source/drain verticals are shifted 0.05 um outwards: the kit's gate pad sits 0.20 um from the S/D pads
        lappend terms [list $ch $dr [expr {$xd-0.05}] $yc] [list $ch $s [expr {$xs+0.05}] $yc] [list $cg $g $xc $yg] [list $ch $b $xb $yc B]
        # the unused gate pad (the other side) gets metal2 area (M2 min area)
        set yu [expr {$yc + $sddir*($w/2.0 + 0.22)}]
        R metal2 [expr {$xc-0.14}] [expr {$yu-0.145}] [expr {$xc+0.14}] [expr {$yu+0.145+$sddir*0.0}]
        R metal2 [expr {$xc-0.1}] [expr {min($yu, $yu+$sddir*0.5)-0.1}] [expr {$xc+0.1}] [expr {max($yu, $yu+$sddir*0.5)+0.1}]
        set x [expr {$x + 2*$hx + $GAP}]
    }
    return $x
}
# row heights
proc hmax {devs} { set h 0; foreach d $devs { set h [expr {max($h, [lindex $d 6]/2.0 + 0.59)}] }; return $h }
set hN [hmax $nmos]; set hP [hmax $pmos]

# nets per channel
proc chnets {devs which} {
    set out {}
    foreach d $devs {
        lassign $d name t dr g src b
        if {$which eq "g"} { lappend out $g } else { lappend out $dr $src $b }
    }
    return [lsort -unique $out]
}
set CH(GN)  [chnets $nmos g];  set CH(SDN) [chnets $nmos sd]
set CH(SDP) [chnets $pmos sd]; set CH(GP)  [chnets $pmos g]
# Track order. The nodes on the top-plate side of the capacitors (na, nb, nk: they swing with the input) and those
# on the output side (mb, mk, vout: held at vcm, they carry the transferred charge) are kept apart: any capacitance
# between the two groups adds to (or steals from) a bit's charge, and on a 1-unit bit 0.25 fF is already 0.25 %
# (measured with mixed order: nk0 to mk0 0.55 fF of wiring, nk1 to mk1 0.31 fF per unit: DNL 0.55 LSB at 127/128,
# pex, ss_hot). SDN tracks count upwards from the nmos row and SDP tracks upwards towards the pmos row: the top-plate
# group sits next to the rows (short source/drain verticals: the two verticals of the T switch, na and nb, side by
# side, gave 3.2 fF between na and nb when they ran across the channel), the output group at the far side of the
# channel, every other net between them.
set TOPSIDE {}; set OUTSIDE {}
# (nk0 first: na and nb then have a shielded neighbour track on both sides, as the others do; with na first it had a
# shield on one side only and nb 4 fF more than na)
foreach h {p n} { foreach x {nk0 na nb nk1} { lappend TOPSIDE $x$h }; foreach x {mb mk0 mk1 vout} { lappend OUTSIDE $x$h } }
if {[info exists EXTRA_SENSITIVE]} { lappend TOPSIDE [lindex $EXTRA_SENSITIVE 0]; lappend OUTSIDE [lindex $EXTRA_SENSITIVE 1] }
proc grouped {nets} {
    # {top-side group} {others} {output-side group}, each in the order of TOPSIDE / the list / OUTSIDE
    global TOPSIDE OUTSIDE
    set t {}; set o {}; set r {}
    foreach n $TOPSIDE { if {[lsearch $nets $n] >= 0} { lappend t $n } }
    foreach n $OUTSIDE { if {[lsearch $nets $n] >= 0} { lappend o $n } }
    foreach n $nets { if {[lsearch $TOPSIDE $n] < 0 && [lsearch $OUTSIDE $n] < 0} { lappend r $n } }
    return [list $t $r $o]
}
lassign [grouped $CH(SDN)] t r o; set CH(SDN) [concat $t $r $o]
lassign [grouped $CH(SDP)] t r o; set CH(SDP) [concat $o $r [lreverse $t]]

# y plan
set y 0.0
foreach ch {GN SDN SDP GP} { lassign [spread $CH($ch)] OFF($ch) LEN($ch) }
set ytrk(GN) $y;  set y [expr {$y + $LEN(GN) + 1.2 + $hN + 0.6}]
set yN $y;        set y [expr {$y + $hN + 1.2}]
set ytrk(SDN) $y; set y [expr {$y + $LEN(SDN) + 0.6}]
set ytrk(SDP) $y; set y [expr {$y + $LEN(SDP) + 1.2 + $hP + 0.8}]
set yP $y;        set y [expr {$y + $hP + 1.4}]
set ytrk(GP) $y;  set y [expr {$y + $LEN(GP) + 2.0}]
set yCap $y

# x plan: trunks from x = 0, rows start right of them
set allnets {}
foreach d $DEVICES {
    if {[lindex $d 1] eq "c"} { lappend allnets [lindex $d 2] [lindex $d 3] } else { lappend allnets {*}[lrange $d 2 5] }
}
set allnets [lsort -unique [concat $PINS $allnets]]
# trunks left to right: output-side group, the others, top-plate group
lassign [grouped $allnets] t r o; set allnets [concat $o $r $t]
lassign [spread $allnets] toff tlen
foreach n $allnets o $toff { set xtrunk($n) [expr {0.5 + $o}] }
set x0 [expr {0.5 + $tlen + 1.5}]

# place rows (translated later by x0: generate at x0 directly)
set terms {}
set xr [place_row $nmos n $yN +1]
# shift: place_row starts at x=0; move everything right by x0 afterwards is awkward, so rows were placed at 0 and the
# trunks sit at negative x instead
foreach n $allnets { set xtrunk($n) [expr {$xtrunk($n) - $x0}] }
set xrp [place_row $pmos p $yP -1]

# continuous nwell over the pmos row
if {[llength $pmos]} { R nwell -0.6 [expr {$yP - $hP - 0.75}] [expr {$xrp - $GAP + 0.6}] [expr {$yP + $hP + 0.75}] }

# track y of a net in a channel: GN/GP tracks counted away from the row; SDN/SDP from the row towards the middle
foreach ch {GN SDN SDP GP} {
    set k 0
    foreach n $CH($ch) {
        set TY($ch,$n) [expr {$ytrk($ch) + 0.6 + [lindex $OFF($ch) $k]}]
        incr k
    }
}
# ---------------------------------------------------------------- terminal verticals
foreach t $terms {
    lassign $t ch n x y isb
    set yt $TY($ch,$n)
    if {$isb eq "B"} {
        # guard ring (left side, metal1 0.16 wide): widen metal1 for a via1, then metal2 up/down
        R metal1 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
        V via1 $x $y 0.3
        R metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    set ya [expr {min($y,$yt) - 0.15}]; set yb [expr {max($y,$yt) + 0.15}]
    R metal2 [expr {$x-$TW/2}] $ya [expr {$x+$TW/2}] $yb
    V via2 $x $yt
    if {![info exists XMAX($ch,$n)] || $x > $XMAX($ch,$n)} { set XMAX($ch,$n) $x }
}
# ---------------------------------------------------------------- channel tracks and trunks
# C_a and C_b top plates (na, nb) of a half: their tracks run to the same length in every channel (and in the cap
# region below), so the wiring capacitance of the two nodes matches (the sharing ratio C_a : C_b, cb_parasitic_err)
set PAIRS {{nap nbp} {nan nbn}}
proc equalise {arr pairs chans} {
    upvar $arr X
    foreach pr $pairs {
        lassign $pr a b
        foreach ch $chans {
            if {$ch eq "-"} { set ka $a; set kb $b } else { set ka "$ch,$a"; set kb "$ch,$b" }
            if {[info exists X($ka)] && [info exists X($kb)]} {
                set m $X($ka)
                if {$X($kb) > $m} { set m $X($kb) }
                set X($ka) $m; set X($kb) $m
            }
        }
    }
}
equalise XMAX $PAIRS {GN SDN SDP GP}
foreach ch {GN SDN SDP GP} {
    foreach n $CH($ch) {
        set yt $TY($ch,$n)
        set xt $xtrunk($n)
        R metal3 [expr {$xt-0.2}] [expr {$yt-$TW/2}] [expr {$XMAX($ch,$n)+0.2}] [expr {$yt+$TW/2}]
        V via2 $xt $yt
        lappend TRK($n) $yt
    }
}

# ---------------------------------------------------------------- capacitor array
# 3 rows x 6 columns: the p half's 3 x 3 block on the left, the n half's block mirrored on the right (symmetric about
# the centre line): middle row C_a C_b C_k0 | C_k0 C_b C_a, the 2-unit bank bit above and below C_k0, dummies above
# and below C_a and C_b. The plate drops of an upper unit run down beside the unit below, so C_a and C_b get the same
# neighbours (dummies on vcm): with the bank bit 1 above C_b, nb had 7 fF more than na (pex, C_pb - C_pa)
set CP 16.0                   ;# array pitch
set xc0 4.0                   ;# lower-left unit centre offset (x, from the row start)
set order {CD1p CD2p CK1Ap CK1An CD2n CD1n CAp CBp CK0p CK0n CBn CAn CD3p CD4p CK1Bp CK1Bn CD4n CD3n}
# another table (the unit reference cell qpdac_cu): its caps in table order
if {[llength $caps] != 18} { set order {}; foreach d $caps { lappend order [lindex $d 0] } }
set capnets {}
foreach d $caps { lappend capnets [lindex $d 2] [lindex $d 3] }
set capTrackLen [expr {[lindex [spread [lsort -unique $capnets]] 1] + 2*$SP}]
set k 0
foreach nm $order {
    set col [expr {$k % 6}]; set row [expr {$k / 6}]
    # the two halves' blocks are 8 um further apart than the columns inside a block: the plate drops of the units
    # next to the centre line (bank bit 1 of both halves) run down side by side; at the plain pitch nk1p coupled
    # 1.4 fF into mk1n (pex: bank bit 1 0.3 % small, DNL 0.56 LSB at 127/128, tt)
    set cx($nm) [expr {$xc0 + 5.5 + $col*$CP + ($col >= 3 ? 8.0 : 0.0)}]
    set cy($nm) [expr {$yCap + $capTrackLen + 6.0 + $row*$CP}]
    set crow($nm) $row
    incr k
}
set ctrk 0; set cprev 0; set cylast 0
proc captrack {n} {
    # a metal3 track at the bottom of the cap region for net n (shared by every plate on that net)
    global CTY ctrk yCap TP SP SENSITIVE cprev
    if {![info exists CTY($n)]} {
        set sens [expr {[lsearch $SENSITIVE $n] >= 0}]
        if {$ctrk > 0} { set cy0 [expr {$::cylast + (($sens || $cprev) ? $SP : $TP)}] } else { set cy0 [expr {$yCap + 0.5}] }
        set CTY($n) $cy0; set ::cylast $cy0; set cprev $sens; incr ctrk
    }
    return $CTY($n)
}
# cap-region tracks bottom-up: top-plate group, vcm, output-side group
set cn [lsort -unique $capnets]
lassign [grouped $cn] t r o
foreach n [concat $t $r $o] { captrack $n }
foreach d $caps {
    lassign $d nm t plus minus w l
    set x $cx($nm); set yy $cy($nm); set row $crow($nm)
    box values [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]] [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]]
    magic::gencell sg13g2::cap_cmim $nm w $w l $l
    select cell $nm
    lassign [box values] x1 y1 x2 y2
    move [fmt [expr {$x - ($x1+$x2)/2.0}]] [fmt [expr {$yy - ($y1+$y2)/2.0}]]
    select clear
    # bottom plate (metal5): tab to the left, 1.2 um beyond the plate, via4 + via3 down to a metal3 pad, then a
    # metal3 drop to the cap track of its net
    set xb [expr {$x - $w/2.0 - 1.3 - $row*0.7}]
    R metal5 [expr {$xb - 0.25}] [expr {$yy - 0.25}] [expr {$x - $w/2.0}] [expr {$yy + 0.25}]
    V via4 $xb $yy 0.2
    R metal4 [expr {$xb - 0.25}] [expr {$yy - 0.25}] [expr {$xb + 0.25}] [expr {$yy + 0.25}]
    V via3 $xb $yy 0.2
    # top plate (metal6): strap to the right, via5 on a metal5 island 2 um beyond the plate edge
    set xt [expr {$x + $w/2.0 + 2.2 + $row*0.7}]
    R metal6 [expr {$x}] [expr {$yy - 0.9}] [expr {$xt + 0.9}] [expr {$yy + 0.9}]
    V via5 $xt $yy 0.62
    R metal5 [expr {$xt - 0.45}] [expr {$yy - 0.45}] [expr {$xt + 0.45}] [expr {$yy + 0.45}]
    V via4 $xt $yy 0.2
    R metal4 [expr {$xt - 0.25}] [expr {$yy - 0.25}] [expr {$xt + 0.25}] [expr {$yy + 0.25}]
    V via3 $xt $yy 0.2
    foreach {n xv} [list $minus $xb $plus $xt] {
        set yt [captrack $n]
        R metal3 [expr {$xv - 0.25}] [expr {$yy - 0.25}] [expr {$xv + 0.25}] [expr {$yy + 0.25}]
        # metal3 drop from the pad down to the track would cross other tracks: use metal2 for the drop
        V via2 $xv $yy
        R metal2 [expr {$xv - 0.1}] [expr {$yt - 0.15}] [expr {$xv + 0.1}] [expr {$yy + 0.15}]
        V via2 $xv $yt
        R metal3 [expr {$xv - 0.2}] [expr {$yt - 0.1}] [expr {$xv + 0.2}] [expr {$yt + 0.1}]
        if {![info exists CXMAX($n)] || $xv > $CXMAX($n)} { set CXMAX($n) $xv }
    }
}
equalise CXMAX $PAIRS {-}
foreach n [array names CTY] {
    set yt $CTY($n); set xt $xtrunk($n)
    R metal3 [expr {$xt - 0.2}] [expr {$yt - $TW/2}] [expr {$CXMAX($n) + 0.2}] [expr {$yt + $TW/2}]
    V via2 $xt $yt
    lappend TRK($n) $yt
}
# ---------------------------------------------------------------- vcm shields
# Between two neighbouring tracks (metal3) or trunks (metal2) of which one is a switched-capacitor node (SENSITIVE,
# 2 um apart), a vcm wire runs in the middle: the coupling between the nodes of the two halves and between C_a and
# C_b (measured in the pex view before the shields: 3-6 fF per pair) goes to vcm, a static node, instead.
proc shield_tracks {lst xr} {
    # lst: {net y} pairs of one channel; xr: net -> right end of its track
    global SENSITIVE xtrunk TRK TW
    upvar $xr XR
    set lst [lsort -real -index 1 $lst]
    for {set i 1} {$i < [llength $lst]} {incr i} {
        lassign [lindex $lst [expr {$i-1}]] a ya; lassign [lindex $lst $i] b yb
        if {$a eq "vcm" || $b eq "vcm"} continue
        if {[lsearch $SENSITIVE $a] < 0 && [lsearch $SENSITIVE $b] < 0} continue
        if {$yb - $ya < 1.5} continue
        set ys [expr {($ya + $yb)/2.0}]
        set xe [expr {max($XR($a), $XR($b)) + 0.2}]
        set xs [expr {$xtrunk(vcm) - 0.2}]
        R metal3 $xs [expr {$ys - $TW/2}] $xe [expr {$ys + $TW/2}]
        V via2 $xtrunk(vcm) $ys
        lappend TRK(vcm) $ys
    }
}
if {[info exists xtrunk(vcm)]} {
foreach ch {GN SDN SDP GP} {
    set lst {}
    foreach n $CH($ch) { lappend lst [list $n $TY($ch,$n)]; set XR($n) $XMAX($ch,$n) }
    shield_tracks $lst XR
}
set lst {}
foreach n [array names CTY] { lappend lst [list $n $CTY($n)] }
shield_tracks $lst CXMAX
# trunk shields: metal2 verticals between sensitive neighbours, tied together and to the vcm trunk by a metal3 strap
# at y = -0.5 (below every track)
set tl {}
foreach n $allnets { if {[info exists TRK($n)]} { lappend tl [list $n $xtrunk($n)] } }
set tl [lsort -real -index 1 $tl]
set shx {}
for {set i 1} {$i < [llength $tl]} {incr i} {
    lassign [lindex $tl [expr {$i-1}]] a xa; lassign [lindex $tl $i] b xb
    if {$a eq "vcm" || $b eq "vcm"} continue
    if {[lsearch $SENSITIVE $a] < 0 && [lsearch $SENSITIVE $b] < 0} continue
    if {$xb - $xa < 1.5} continue
    set xs [expr {($xa + $xb)/2.0}]
    set ytop [lindex [lsort -real [concat $TRK($a) $TRK($b)]] end]
    R metal2 [expr {$xs - $TW/2}] -0.65 [expr {$xs + $TW/2}] [expr {$ytop + 0.15}]
    V via2 $xs -0.5
    lappend shx $xs
}
if {[llength $shx]} {
    set xl [lindex [lsort -real [concat $shx $xtrunk(vcm)]] 0]
    set xh [lindex [lsort -real [concat $shx $xtrunk(vcm)]] end]
    R metal3 [expr {$xl - 0.2}] -0.6 [expr {$xh + 0.2}] -0.4
    V via2 $xtrunk(vcm) -0.5
}
}
# trunks: metal2 from the lowest to the highest track of the net (pins: down to y = -1)
foreach n $allnets {
    if {![info exists TRK($n)]} continue
    set ys [lsort -real $TRK($n)]
    set ya [lindex $ys 0]; set yb [lindex $ys end]
    if {[lsearch $PINS $n] >= 0} { set ya -1.0 }
    set xt $xtrunk($n)
    if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
    R metal2 [expr {$xt - $TW/2}] [expr {$ya - 0.15}] [expr {$xt + $TW/2}] [expr {$yb + 0.15}]
}
# pins: label on the trunk's own metal2 at its bottom end
set pi 1
foreach p $PINS {
    set xt $xtrunk($p)
    box values [fmt [expr {$xt - 0.1}]] -1.1 [fmt [expr {$xt + 0.1}]] -0.9
    label $p FreeSans 0.2 0 0 0 c metal2
    port make $pi
    incr pi
}

# ---------------------------------------------------------------- planted faults (make faults)
switch $fault {
    short {
        # metal2 bridge between the vinp and vcm trunks (adjacent in the trunk list or not: a strap across)
        set a $xtrunk(vinp); set b $xtrunk(vcm)
        R metal2 [expr {min($a,$b)}] -0.8 [expr {max($a,$b)}] -0.6
    }
    open {
        # cut the voutp trunk between its pin and its first track
        set xt $xtrunk(voutp)
        box values [fmt [expr {$xt - 0.2}]] -0.5 [fmt [expr {$xt + 0.2}]] 0.2
        erase metal2
    }
    spacing {
        # a metal2 stub 0.1 um from the vdd trunk (M2 space 0.21 um)
        set xt $xtrunk(vdd)
        R metal2 [expr {$xt + 0.2}] -0.8 [expr {$xt + 0.4}] -0.6
    }
}

select top cell
writeall force
gds write $cell.gds
puts "qpdac layout: $cell written ([llength $nmos] nmos, [llength $pmos] pmos, [llength $caps] caps)"
quit -noprompt
