# qpdac layout (Magic, IHP SG13G2), generated from the device table ../qpdac_devices.tcl.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc qpdac.tcl
# Run it in the output folder (build/qpdac/layout): it writes qpdac.mag, the generated device cells and qpdac.gds.
# Environment: QPDAC_TABLE (device table, default ../qpdac_devices.tcl next to this script), QPDAC_CELL (top cell
# name, default qpdac).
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
source $table
# shared row placer / channel router tools/layout/route.tcl: in the first folder upwards from this script (or, for a
# copy of the script elsewhere, from the run folder under build/) that has it, i.e. the repository root
foreach root [list $here [pwd]] {
    while {![file exists $root/tools/layout/route.tcl] && [file dirname $root] ne $root} { set root [file dirname $root] }
    if {[file exists $root/tools/layout/route.tcl]} break
}
source $root/tools/layout/route.tcl

route_begin $cell

set TW 0.2      ;# metal2/metal3 wire width
# the switched-capacitor nodes get 2 um from their neighbours on tracks and trunks (coupling, esp. C_a to C_b)
set SENSITIVE {}
foreach h {p n} { foreach x {na ma nb mb nk0 nk1 mk0 mk1 vout} { lappend SENSITIVE $x$h } }
if {[info exists EXTRA_SENSITIVE]} { lappend SENSITIVE {*}$EXTRA_SENSITIVE }
set SP 2.0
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
# row heights
set hN [hmax $nmos]; set hP [hmax $pmos]

# nets per channel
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
set y [route_yplan]
set yCap $y

# x plan: trunks from x = 0, rows start right of them
set allnets [route_allnets]
# trunks left to right: output-side group, the others, top-plate group
lassign [grouped $allnets] t r o; set allnets [concat $o $r $t]
set x0 [route_trunk_x $allnets]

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
route_track_y
# terminal verticals
route_terminals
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
route_channels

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
    # cap, bottom-plate tab to the left 1.2 um beyond the plate (xb), top-plate strap to the right, 2 um beyond the
    # plate edge (xt), both staggered by row; each then drops from a metal3 pad to the cap track of its net
    set xb [expr {$x - $w/2.0 - 1.3 - $row*0.7}]
    set xt [expr {$x + $w/2.0 + 2.2 + $row*0.7}]
    route_cap $nm $w $l $x $yy $xb $xt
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
# trunks (from the lowest to the highest track of each net), pins on the trunks
route_trunks
route_pins

select top cell
writeall force
gds write $cell.gds
puts "qpdac layout: $cell written ([llength $nmos] nmos, [llength $pmos] pmos, [llength $caps] caps)"
quit -noprompt
