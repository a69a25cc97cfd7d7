# Shared channel router / row placer for the Magic layout scripts (blocks/*/layout/*.tcl).
# Sourced by a block's layout script after it has set its own parameters; every proc reads the block's globals:
#   TP SP SENSITIVE (track pitch, wide pitch, nets kept SP from their neighbours), GAP (space between guard rings),
#   TW (metal2/metal3 wire width), terms (terminal list, filled by place_row), CH OFF ytrk (channel nets, track
#   offsets and channel origins), TY XMAX TRK (track y, track right end, track y list per net), xtrunk allnets PINS.
# Floor plan: rows of kit MOS (each in its own guard ring) between channels of metal3 tracks (GN SDN SDP GP); every
# terminal leaves on a metal2 vertical that drops a via2 on its net's track; one metal2 trunk per net, left of the
# rows, joins its tracks; pins are labelled at the trunks' bottom ends.
# The block keeps its own placement (device order, cap region, shields) and its parameters.

proc fmt {v} { return [format %.3f $v] }
proc R {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}
# square contact of size s centred at (x, y)
proc V {layer x y {s 0.2}} { R $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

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

# one row of devices from x = 0 (centre line y = yc); sddir +1: source/drain verticals go up, gates down (-1: the
# other way). Appends the terminals {channel net x y [B]} to terms; returns the x after the last device.
# sdmin: source/drain verticals are shifted outwards by 0.05 um, or further, to at least sdmin from the gate axis
# (0: always 0.05 um).
proc place_row {devs type yc sddir {sdmin 0}} {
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
        # the kit's gate pad sits 0.20 um from the S/D pads (and the unused gate pad's metal2 needs M2.b = 0.21 um)
        set sh [expr {max(0.05, $sdmin - ($l/2.0 + 0.19))}]
        lappend terms [list $ch $dr [expr {$xd-$sh}] $yc] [list $ch $s [expr {$xs+$sh}] $yc] [list $cg $g $xc $yg] [list $ch $b $xb $yc B]
        # the unused gate pad (the other side) gets metal2 area (M2 min area)
        set yu [expr {$yc + $sddir*($w/2.0 + 0.22)}]
        R metal2 [expr {$xc-0.14}] [expr {$yu-0.145}] [expr {$xc+0.14}] [expr {$yu+0.145}]
        R metal2 [expr {$xc-0.1}] [expr {min($yu, $yu+$sddir*0.5)-0.1}] [expr {$xc+0.1}] [expr {max($yu, $yu+$sddir*0.5)+0.1}]
        set x [expr {$x + 2*$hx + $GAP}]
    }
    return $x
}
# row half-height
proc hmax {devs} { set h 0; foreach d $devs { set h [expr {max($h, [lindex $d 6]/2.0 + 0.59)}] }; return $h }

# nets per channel: which = g (gates) or sd (source, drain, bulk)
proc chnets {devs which} {
    set out {}
    foreach d $devs {
        lassign $d name t dr g src b
        if {$which eq "g"} { lappend out $g } else { lappend out $dr $src $b }
    }
    return [lsort -unique $out]
}

# track y of each net in each channel -> TY(ch,net)
proc route_track_y {} {
    global CH ytrk OFF TY
    foreach ch {GN SDN SDP GP} {
        set k 0
        foreach n $CH($ch) {
            set TY($ch,$n) [expr {$ytrk($ch) + 0.6 + [lindex $OFF($ch) $k]}]
            incr k
        }
    }
}
# terminal verticals (metal2 from the terminal to its track, via2 on it) -> XMAX(ch,net) rightmost drop
proc route_terminals {} {
    global terms TY TW XMAX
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
}
# channel tracks: metal3 from the net's trunk to its rightmost drop, via2 on the trunk -> TRK(net)
proc route_channels {} {
    global CH TY xtrunk XMAX TW TRK
    foreach ch {GN SDN SDP GP} {
        foreach n $CH($ch) {
            set yt $TY($ch,$n)
            set xt $xtrunk($n)
            R metal3 [expr {$xt-0.2}] [expr {$yt-$TW/2}] [expr {$XMAX($ch,$n)+0.2}] [expr {$yt+$TW/2}]
            V via2 $xt $yt
            lappend TRK($n) $yt
        }
    }
}
# trunks: metal2 from the lowest to the highest track of the net (pins: down to y = -1)
proc route_trunks {} {
    global allnets TRK PINS xtrunk TW
    foreach n $allnets {
        if {![info exists TRK($n)]} continue
        set ys [lsort -real $TRK($n)]
        set ya [lindex $ys 0]; set yb [lindex $ys end]
        if {[lsearch $PINS $n] >= 0} { set ya -1.0 }
        set xt $xtrunk($n)
        if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
        R metal2 [expr {$xt - $TW/2}] [expr {$ya - 0.15}] [expr {$xt + $TW/2}] [expr {$yb + 0.15}]
    }
}
# pins: label on the trunk's own metal2 at its bottom end (y = -1), ports numbered in PINS order; XARR: the global
# array of the trunks' x (xtrunk here, SPX of tools/layout/tile.tcl)
proc route_pins {{xarr xtrunk}} {
    global PINS
    upvar #0 $xarr X
    set pi 1
    foreach p $PINS {
        set xt $X($p)
        box values [fmt [expr {$xt - 0.1}]] -1.1 [fmt [expr {$xt + 0.1}]] -0.9
        label $p FreeSans 0.2 0 0 0 c metal2
        port make $pi
        incr pi
    }
}
# open the top cell (Magic: no interactive DRC, micron units, internal snap) with the box at the origin
proc route_begin {cell} {
    drc off
    units microns
    snap internal
    load $cell
    cellname rename $cell $cell
    box values 0 0 0 0
}
# y plan, from y = 0 upwards: channel GN, row N, channels SDN and SDP, row P, channel GP -> OFF LEN (track offsets
# and length per channel), ytrk (channel origins), yN yP (row centre lines); returns the y above channel GP
proc route_yplan {} {
    global CH OFF LEN ytrk yN yP hN hP
    set y 0.0
    foreach ch {GN SDN SDP GP} { lassign [spread $CH($ch)] OFF($ch) LEN($ch) }
    set ytrk(GN) $y;  set y [expr {$y + $LEN(GN) + 1.2 + $hN + 0.6}]
    set yN $y;        set y [expr {$y + $hN + 1.2}]
    set ytrk(SDN) $y; set y [expr {$y + $LEN(SDN) + 0.6}]
    set ytrk(SDP) $y; set y [expr {$y + $LEN(SDP) + 1.2 + $hP + 0.8}]
    set yP $y;        set y [expr {$y + $hP + 1.4}]
    set ytrk(GP) $y;  set y [expr {$y + $LEN(GP) + 2.0}]
    return $y
}
# every net of the device table and the pins, sorted
proc route_allnets {} {
    global DEVICES PINS
    set all {}
    foreach d $DEVICES {
        if {[lindex $d 1] eq "c"} { lappend all [lindex $d 2] [lindex $d 3] } else { lappend all {*}[lrange $d 2 5] }
    }
    return [lsort -unique [concat $PINS $all]]
}
# x of the trunks of nets (left to right in that order, from x = 0.5) -> xtrunk; returns the x where the rows start
proc route_trunk_x {nets} {
    global xtrunk
    lassign [spread $nets] toff tlen
    foreach n $nets o $toff { set xtrunk($n) [expr {0.5 + $o}] }
    return [expr {0.5 + $tlen + 1.5}]
}
# a kit cap_cmim nm (w x l) centred on (x, yy); bottom plate (metal5) tab to xb, via4 + via3 down to a metal4 pad;
# top plate (metal6) strap to xt, via5 on a metal5 island, via4 + via3 down to a metal4 pad (the block drops both
# from metal3 to its tracks). Either side: xb < x < xt (tab left, strap right) or, mirrored, xt < x < xb.
proc route_cap {nm w l x yy xb xt} {
    box values [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]] [fmt [expr {$x - $w/2.0 - 0.6}]] [fmt [expr {$yy - $l/2.0 - 0.6}]]
    magic::gencell sg13g2::cap_cmim $nm w $w l $l
    select cell $nm
    lassign [box values] x1 y1 x2 y2
    move [fmt [expr {$x - ($x1+$x2)/2.0}]] [fmt [expr {$yy - ($y1+$y2)/2.0}]]
    select clear
    set sb [expr {$xb < $x ? -1 : 1}]
    set st [expr {-$sb}]
    set xe [expr {$x + $sb*$w/2.0}]
    R metal5 [expr {min($xb + $sb*0.25, $xe)}] [expr {$yy - 0.25}] [expr {max($xb + $sb*0.25, $xe)}] [expr {$yy + 0.25}]
    V via4 $xb $yy 0.2
    R metal4 [expr {$xb - 0.25}] [expr {$yy - 0.25}] [expr {$xb + 0.25}] [expr {$yy + 0.25}]
    V via3 $xb $yy 0.2
    R metal6 [expr {min($x, $xt + $st*0.9)}] [expr {$yy - 0.9}] [expr {max($x, $xt + $st*0.9)}] [expr {$yy + 0.9}]
    V via5 $xt $yy 0.62
    R metal5 [expr {$xt - 0.45}] [expr {$yy - 0.45}] [expr {$xt + 0.45}] [expr {$yy + 0.45}]
    V via4 $xt $yy 0.2
    R metal4 [expr {$xt - 0.25}] [expr {$yy - 0.25}] [expr {$xt + 0.25}] [expr {$yy + 0.25}]
    V via3 $xt $yy 0.2
}
