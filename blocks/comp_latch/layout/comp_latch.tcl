# comp_latch layout (Magic, IHP SG13G2), generated from the device table ../comp_latch_devices.tcl (the same table
# tools/gen_sch.tcl turns into the schematic), with the kit's device generators: every device W >= 0.5 um, in its
# own guard ring, both gate contacts. Router pattern taken from blocks/qpdac/layout/qpdac.tcl (milestone version):
# channels of metal3 tracks, one metal2 trunk per net.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc comp_latch.tcl
# Run it in the output folder (build/comp_latch/layout): writes comp_latch.mag, the generated cells, comp_latch.gds.
# Env FAULT = none | short | open | spacing draws a planted layout fault (scripts/faults.sh).
#
# Floor plan (y grows upwards):
#   cap region   CT (cap_cmim 6 x 6 um), metal3 tracks below it
#   channel GP   metal3 tracks for the pmos gates
#   row P        pmos, each in its own guard ring, one continuous nwell
#   channel SDP  metal3 tracks for pmos source/drain/bulk
#   channel SDN  metal3 tracks for nmos source/drain/bulk
#   row N        nmos, each in its own guard ring
#   channel GN   metal3 tracks for the nmos gates
# Placement: both rows are mirror-symmetric about one vertical axis. The input pair is interdigitated A B B A
# (M1A M2A M2B M1B) on the axis with the tail switches MT / MTR beside it; the stage-2 latch (M9/M10, MR1/MR2 in the
# nmos row; M5 M7 | M8 M6 and the precharge pair M3 | M4 in the pmos row) and the output buffers / SR latch are
# placed as mirror pairs around the same axis.
# Every device terminal leaves on a metal2 vertical (sources/drains/bulk towards the middle, gates outwards) that
# drops a via2 on its net's metal3 track; every net has one metal2 trunk left of the rows joining its tracks in
# all channels (and the cap region) with via2. Pins are labelled on the trunks (the cell's own metal2).
set here [file dirname [file normalize [info script]]]
set cell comp_latch
set fault [expr {[info exists env(FAULT)] ? $env(FAULT) : "none"}]
source $here/../comp_latch_devices.tcl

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
# the inputs and the stage-1 outputs get 1 um from their neighbours on tracks and trunks (coupling, kickback)
set SENSITIVE {inp inn dn dp}
set SP 1.0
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

# ---------------------------------------------------------------- devices (symmetric order, left to right)
set ORDER_N {MS1N MS2N MB1F MB1N MI1N MG1N MR3 MR1 M9 MT M1A M2A M2B M1B MTR M10 MR2 MR4 MG2N MI2N MB2N MB2F MS4N MS3N}
set ORDER_P {MS1P MS2P MB1K MB1P MI1P MG1P M3 M5 M7 M8 M6 M4 MG2P MI2P MB2P MB2K MS4P MS3P}
set nmos {}; set pmos {}; set caps {}
foreach d $DEVICES { set DEV([lindex $d 0]) $d }
foreach nm $ORDER_N { lappend nmos $DEV($nm) }
foreach nm $ORDER_P { lappend pmos $DEV($nm) }
foreach d $DEVICES { if {[lindex $d 1] eq "c"} { lappend caps $d } }
if {[llength $nmos] + [llength $pmos] + [llength $caps] != [llength $DEVICES]} {
    puts "LAYOUT ERROR: placement lists do not cover the device table"; quit -noprompt
}
set terms {}          ;# {channel net x y}
proc place_row {devs type yc sddir} {
    global GAP terms
    set x 0.0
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
        # source/drain verticals are shifted outwards (0.05 um, at least to 0.46 um from the gate axis): the kit's
        # gate pad sits 0.20 um from the S/D pads and the unused gate pad's metal2 needs M2.b = 0.21 um
        set sh [expr {max(0.05, 0.46 - ($l/2.0 + 0.19))}]
        lappend terms [list $ch $dr [expr {$xd-$sh}] $yc] [list $ch $s [expr {$xs+$sh}] $yc] [list $cg $g $xc $yg] [list $ch $b $xb $yc B]
        # the unused gate pad (the other side) gets metal2 area (M2 min area)
        set yu [expr {$yc + $sddir*($w/2.0 + 0.22)}]
        R metal2 [expr {$xc-0.14}] [expr {$yu-0.145}] [expr {$xc+0.14}] [expr {$yu+0.145}]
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

# y plan
set y 0.0
foreach ch {GN SDN SDP GP} { lassign [spread $CH($ch)] OFF($ch) LEN($ch) }
set ytrk(GN) $y;  set y [expr {$y + $LEN(GN) + 1.2 + $hN + 0.6}]
set yN $y;        set y [expr {$y + $hN + 1.2}]
set ytrk(SDN) $y; set y [expr {$y + $LEN(SDN) + 0.6}]
set ytrk(SDP) $y; set y [expr {$y + $LEN(SDP) + 1.2 + $hP + 0.8}]
set yP $y;        set y [expr {$y + $hP + 1.4}]
set ytrk(GP) $y;  set y [expr {$y + $LEN(GP) + 2.0}]
puts "PLAN channels GN $LEN(GN) SDN $LEN(SDN) SDP $LEN(SDP) GP $LEN(GP) rows hN $hN hP $hP top $y"

# x plan: trunks left of the rows
set allnets {}
foreach d $DEVICES {
    if {[lindex $d 1] eq "c"} { lappend allnets [lindex $d 2] [lindex $d 3] } else { lappend allnets {*}[lrange $d 2 5] }
}
set allnets [lsort -unique [concat $PINS $allnets]]
lassign [spread $allnets] toff tlen
foreach n $allnets o $toff { set xtrunk($n) [expr {0.5 + $o}] }
set x0 [expr {0.5 + $tlen + 1.5}]

# rows start at x = 0; the trunks sit at negative x
set terms {}
set xr [place_row $nmos n $yN +1]
foreach n $allnets { set xtrunk($n) [expr {$xtrunk($n) - $x0}] }
set xrp [place_row $pmos p $yP -1]

# continuous nwell over the pmos row
R nwell -0.6 [expr {$yP - $hP - 0.75}] [expr {$xrp - $GAP + 0.6}] [expr {$yP + $hP + 0.75}]

# track y of a net in a channel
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
# ---------------------------------------------------------------- tail capacitor
# CT sits right of the pmos row (that row is shorter than the nmos row), centred on it; its plates drop on metal2
# to their nets' tracks in the SDN channel (tl, vss), at x positions clear of the nmos verticals.
proc clearx {x} {
    global terms
    set ok 0
    while {!$ok} {
        set ok 1
        foreach t $terms { if {[lindex $t 0] eq "SDN" && abs([lindex $t 2] - $x) < 0.5} { set ok 0; break } }
        if {!$ok} { set x [expr {$x + 0.1}] }
    }
    return $x
}
foreach d $caps {
    lassign $d nm t plus minus w l
    set x [expr {$xrp + 2.0 + $w/2.0 + 1.6}]; set yy $yP
    box values [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]] [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]]
    magic::gencell sg13g2::cap_cmim $nm w $w l $l
    select cell $nm
    lassign [box values] x1 y1 x2 y2
    move [fmt [expr {$x - ($x1+$x2)/2.0}]] [fmt [expr {$yy - ($y1+$y2)/2.0}]]
    select clear
    # bottom plate (metal5): tab to the left, via4 + via3 down to a metal3 pad
    set xb [clearx [expr {$x - $w/2.0 - 1.3}]]
    R metal5 [expr {$xb - 0.25}] [expr {$yy - 0.25}] [expr {$x - $w/2.0}] [expr {$yy + 0.25}]
    V via4 $xb $yy 0.2
    R metal4 [expr {$xb - 0.25}] [expr {$yy - 0.25}] [expr {$xb + 0.25}] [expr {$yy + 0.25}]
    V via3 $xb $yy 0.2
    # top plate (metal6): strap to the right, via5 on a metal5 island 2 um beyond the plate edge
    set xt [clearx [expr {$x + $w/2.0 + 2.2}]]
    R metal6 [expr {$x}] [expr {$yy - 0.9}] [expr {$xt + 0.9}] [expr {$yy + 0.9}]
    V via5 $xt $yy 0.62
    R metal5 [expr {$xt - 0.45}] [expr {$yy - 0.45}] [expr {$xt + 0.45}] [expr {$yy + 0.45}]
    V via4 $xt $yy 0.2
    R metal4 [expr {$xt - 0.25}] [expr {$yy - 0.25}] [expr {$xt + 0.25}] [expr {$yy + 0.25}]
    V via3 $xt $yy 0.2
    foreach {n xv} [list $minus $xb $plus $xt] {
        if {![info exists TY(SDN,$n)]} { error "cap net $n has no SDN track" }
        set yt $TY(SDN,$n)
        R metal3 [expr {$xv - 0.25}] [expr {$yy - 0.25}] [expr {$xv + 0.25}] [expr {$yy + 0.25}]
        V via2 $xv $yy
        R metal2 [expr {$xv - 0.1}] [expr {$yt - 0.15}] [expr {$xv + 0.1}] [expr {$yy + 0.15}]
        V via2 $xv $yt
        if {$xv > $XMAX(SDN,$n)} { set XMAX(SDN,$n) $xv }
    }
}
# ---------------------------------------------------------------- channel tracks and trunks
foreach ch {GN SDN SDP GP} {
    foreach n $CH($ch) {
        set yt $TY($ch,$n)
        set xt $xtrunk($n)
        R metal3 [expr {$xt-0.2}] [expr {$yt-$TW/2}] [expr {$XMAX($ch,$n)+0.2}] [expr {$yt+$TW/2}]
        V via2 $xt $yt
        lappend TRK($n) $yt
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
        # metal2 bridge between the inp and inn trunks (LVS: inp shorted to inn)
        set a $xtrunk(inp); set b $xtrunk(inn)
        R metal2 [expr {min($a,$b)}] -0.8 [expr {max($a,$b)}] -0.6
    }
    open {
        # cut the q trunk between its pin and its first track (LVS: q open)
        set xt $xtrunk(q)
        box values [fmt [expr {$xt - 0.2}]] -0.5 [fmt [expr {$xt + 0.2}]] 0.2
        erase metal2
    }
    spacing {
        # a metal2 stub 0.1 um from the vdd trunk (M2 space 0.21 um; DRC)
        set xt $xtrunk(vdd)
        R metal2 [expr {$xt + 0.2}] -0.8 [expr {$xt + 0.4}] -0.6
    }
}

select top cell
writeall force
gds write $cell.gds
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "comp_latch layout: $cell written ([llength $nmos] nmos, [llength $pmos] pmos, [llength $caps] caps, fault $fault)"
puts "LAYOUT $cell bbox $bx1 $by1 $bx2 $by2 area_um2 [format %.1f [expr {($bx2-$bx1)*($by2-$by1)}]]"
quit -noprompt
