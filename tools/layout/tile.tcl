# Tiled row/channel router for the Magic layout scripts (blocks/*/layout/*.tcl), after tools/layout/route.tcl (fmt R V
# route_begin route_cap route_pins).
#
# Floor plan, y grows upwards: tiles stacked from the bottom. A tile is two device rows (nmos and pmos, in either
# order) whose devices stand in COLUMNS: the n and the p device of a column share its x (the two devices of an
# inverter, a transmission gate or one input of a NAND/NOR). Kit devices with their guard rings (DRC-clean from
# W = 0.5 um). Rows alternate with channels: channel 0 below tile 0, channel 2k+1 inside tile k (between its rows),
# channel 2k+2 between tile k and tile k+1 (the top channel: below the capacitor array, if any).
#
# Wiring: metal2 verticals, metal3 horizontal tracks (lanes).
#   - A terminal whose net is the same in both devices of its column (gate, drain, source) is ONE metal2 vertical
#     from the lower device's pad to the upper's, across the tile's middle channel ("shared").
#   - Otherwise a gate, a bulk (guard ring) and a supply source/drain (vss of an nmos, vdd of a pmos) leave outwards
#     (to the channel outside the tile), a signal source/drain inwards (middle channel).
#   - Each channel has two halves: lanes "b" take the verticals of the row below, lanes "t" those of the row above; a
#     shared vertical crosses both. A lane holds a net over the span of its verticals; nets share a lane where their
#     spans do not overlap (left-edge packing).
#   - A net with lanes in more than one channel (or half) is joined by one metal2 spine: in a gap between two
#     columns of one tile (it passes that tile's rows between the guard rings), or, for nets that cross tiles and for
#     the pins, in a trunk column left (or right) of the tiles; pins are labelled at the trunks' lower ends.
#   - Lanes of SENSITIVE nets keep SP from their neighbours, with a vcm shield wire in the middle of the gap,
#     joined to the vcm trunk.
#   - Mirrored halves (MIRRORNET: a net and its mirror image take the same lane, and the mirror image of the other's
#     spine about AXIS), lane lengths made equal (tl_equalise), a vcm shield vertical between the two source/drain
#     verticals of a column whose nets are a SHIELDCOL pair.
# Parameters (globals, set by the block): TW TP SP SENSITIVE PINS RIGHTPINS; optional AXIS MIRRORNET TRUNKFIRST
# (the trunk order from the inside out) SHIELDCOL. A column {ndev pdev m} is mirrored: its guard-ring contact on the
# right.

# the kit device geometry (sg13_hv_nmos / sg13_hv_pmos, nf 1, guard 1): gate pads at yc +- (w/2 + 0.22), source/drain
# pads at yc, x = xc -+ (l/2 + 0.19); guard ring left side at xc - (l/2 + 0.7)
proc tl_hx {l} { return [expr {$l/2.0 + 0.7}] }
# row half extent (ring, wells; the drawn nwell of a pmos row reaches w/2 + 1.34)
proc tl_ext {w} { return [expr {$w/2.0 + 1.4}] }

# ---------------------------------------------------------------- tiles
# a column {ndev pdev ?m?}: its L (the longer of its devices) and its width (guard ring and GAP 1.0)
proc tl_coll {col} {
    set l 0
    foreach d [lrange $col 0 1] { if {$d ne "-"} { set l [expr {max($l, [lindex $d 7])}] } }
    return $l
}
proc tl_colw {col} { return [expr {2*[tl_hx [tl_coll $col]] + 1.0}] }
# tl_tile NAME X0 BOTTOM COLUMNS: COLUMNS = list of {ndev pdev ?m?} ("-" for none), each dev a device-table row, or
# "+D": D um of empty space (its middle is the tile's axis, TL(k,axis)); BOTTOM = n or p: the type of the lower row.
# Tiles are added bottom-up.
set TL(ntiles) 0
proc tl_tile {name x0 bottom cols} {
    global TL
    set k $TL(ntiles); incr TL(ntiles)
    set TL($k,name) $name; set TL($k,bottom) $bottom
    set x $x0; set placed {}; set gaps [list [expr {$x0 - 0.5}]]
    foreach c $cols {
        if {[string index $c 0] eq "+"} {
            set D [string range $c 1 end]
            set TL($k,axis) [expr {($x - 1.0 + $x + $D)/2.0}]
            set x [expr {$x + $D}]; lappend gaps [expr {$x - 0.5}]; continue
        }
        lassign $c dn dp m
        set xc [expr {$x + [tl_hx [tl_coll $c]]}]
        lappend placed [list $xc $dn $dp [expr {$m eq "m"}]]
        set x [expr {$x + [tl_colw $c]}]
        lappend gaps [expr {$x - 0.5}]
    }
    set TL($k,cols) $placed
    set TL($k,gaps) $gaps
    set TL($k,x0) $x0; set TL($k,x1) [expr {$x - 1.0}]
    return $k
}
# the width of a tile's columns (tl_tile's x1 - x0)
proc tl_width {cols} {
    set x 0.0
    foreach c $cols {
        if {[string index $c 0] eq "+"} { set x [expr {$x + [string range $c 1 end]}]; continue }
        set x [expr {$x + [tl_colw $c]}]
    }
    return [expr {$x - 1.0}]
}
# rows of tile k: 2k (lower), 2k+1 (upper); the type of row r
proc tl_rowtype {r} {
    global TL
    set k [expr {$r/2}]
    set b $TL($k,bottom)
    if {$r % 2 == 0} { return $b }
    return [expr {$b eq "n" ? "p" : "n"}]
}

# ---------------------------------------------------------------- terminals
# VT: verticals {net x kind c sub r dy r2 dy2}: kind drop (from row r at y = ROWY(r) + dy into channel c, half sub;
# r2 "bulk" for a guard-ring contact), shared and shield (from row r + dy to row r2 + dy2, across channel c), cap
# (added by the block: from y = CYHI(c) + dy down into the top channel c, half t). GPAD(device): the dy of its used
# gate pad.
proc tl_terms {} {
    global TL VT GPAD
    set VT {}; array unset GPAD
    for {set k 0} {$k < $TL(ntiles)} {incr k} {
        set rlo [expr {2*$k}]; set rhi [expr {2*$k + 1}]
        set cm [expr {2*$k + 1}]
        foreach col $TL($k,cols) {
            lassign $col xc dn dp mir
            set D(n) $dn; set D(p) $dp
            set lo [tl_rowtype $rlo]; set hi [tl_rowtype $rhi]
            set dlo $D($lo); set dhi $D($hi)
            set l [tl_coll [list $dn $dp]]
            set off [expr {$l/2.0 + 0.19 + 0.05}]
            # x of drain, gate, source; index in the device row: d 2, g 3, s 4
            foreach kind {d g s} idx {2 3 4} x [list [expr {$xc - $off}] $xc [expr {$xc + $off}]] {
                set nlo ""; set nhi ""
                if {$dlo ne "-"} { set nlo [lindex $dlo $idx] }
                if {$dhi ne "-"} { set nhi [lindex $dhi $idx] }
                if {$kind eq "g"} {
                    set ylo [expr {[lindex $dlo 6]/2.0 + 0.22}]; set yhi [expr {-([lindex $dhi 6]/2.0 + 0.22)}]
                } else { set ylo 0.0; set yhi 0.0 }
                if {$nlo ne "" && $nlo eq $nhi} {
                    lappend VT [list $nlo $x shared $cm - $rlo $ylo $rhi $yhi]
                    if {$kind eq "g"} { set GPAD([lindex $dlo 0]) $ylo; set GPAD([lindex $dhi 0]) $yhi }
                    continue
                }
                foreach n [list $nlo $nhi] r [list $rlo $rhi] t [list $lo $hi] dev [list $dlo $dhi] {
                    if {$n eq ""} continue
                    set w [lindex $dev 6]
                    set sup [expr {$t eq "n" ? "vss" : "vdd"}]
                    # outwards: down from the lower row (channel r, half t), up from the upper row (channel r+1, half b)
                    set out [expr {$kind eq "g" || $n eq $sup}]
                    set sgn [expr {$r == $rlo ? -1 : 1}]
                    if {$out} {
                        set c [expr {$r == $rlo ? $r : $r + 1}]; set sub [expr {$r == $rlo ? "t" : "b"}]
                        set dy [expr {$kind eq "g" ? $sgn*($w/2.0 + 0.22) : 0.0}]
                    } else {
                        set c $cm; set sub [expr {$r == $rlo ? "b" : "t"}]
                        set dy [expr {$kind eq "g" ? -$sgn*($w/2.0 + 0.22) : 0.0}]
                    }
                    lappend VT [list $n $x drop $c $sub $r $dy]
                    if {$kind eq "g"} { set GPAD([lindex $dev 0]) $dy }
                }
            }
            # a vcm shield between the source and drain verticals of a column whose two nets are a SHIELDCOL pair
            # (two floating switched-capacitor nodes): a metal2 vertical at the gate's x across the middle channel,
            # clear of the unused inner gate pads' metal2 (to w/2 + 0.82 from the row centre; the vertical's ends reach 0.15 past)
            global SHIELDCOL
            if {$dlo ne "-" && $dhi ne "-" && [info exists SHIELDCOL]} {
                set sd [list [lindex $dlo 2] [lindex $dlo 4]]
                foreach {a b} $SHIELDCOL {
                    if {[lsearch $sd $a] >= 0 && [lsearch $sd $b] >= 0} {
                        lappend VT [list vcm $xc shield $cm - $rlo [expr {[lindex $dlo 6]/2.0 + 1.25}] $rhi [expr {-([lindex $dhi 6]/2.0 + 1.25)}]]
                    }
                }
            }
            # bulk: outwards, from the ring's left side
            foreach r [list $rlo $rhi] dev [list $dlo $dhi] {
                if {$dev eq "-"} continue
                set xb [expr {$mir ? $xc + [tl_hx $l] : $xc - [tl_hx $l]}]
                set c [expr {$r == $rlo ? $r : $r + 1}]; set sub [expr {$r == $rlo ? "t" : "b"}]
                lappend VT [list [lindex $dev 5] $xb drop $c $sub $r 0.0 bulk]
            }
        }
    }
}

# ---------------------------------------------------------------- lanes needed, spines
# per net: the channel halves it needs a lane in -> NEED(net) {c,sub ...}; its verticals per channel half -> VX(c,sub,net)
proc tl_needs {} {
    global VT NEED VX NETS PINS
    array unset NEED; array unset VX
    set NETS {}
    foreach v $VT { lappend NETS [lindex $v 0] }
    set NETS [lsort -unique [concat $NETS $PINS]]
    foreach n $NETS { set NEED($n) {}; set CNT($n) 0 }
    foreach v $VT {
        lassign $v n x kind c sub
        incr CNT($n)
        if {$kind eq "shared" || $kind eq "shield"} { lappend SH($n) [list $c $x]; continue }
        if {[lsearch $NEED($n) $c,$sub] < 0} { lappend NEED($n) $c,$sub }
        lappend VX($c,$sub,$n) $x
    }
    # a shared vertical touches a lane of its net in its channel (either half); a net with shared verticals only in
    # a channel gets a lane in half b there, unless it is a single vertical of a net found nowhere else
    foreach n $NETS {
        if {![info exists SH($n)]} continue
        foreach e $SH($n) {
            lassign $e c x
            set hb [expr {[lsearch $NEED($n) $c,b] >= 0}]; set ht [expr {[lsearch $NEED($n) $c,t] >= 0}]
            if {!$hb && !$ht} {
                if {$CNT($n) == 1 && [lsearch $PINS $n] < 0} continue
                lappend NEED($n) $c,b; set hb 1
            }
            foreach s {b t} h [list $hb $ht] { if {$h} { lappend VX($c,$s,$n) $x } }
        }
    }
}
# is the net joined by its shared verticals alone (lanes b and t of one channel, a shared vertical there, no pin)?
proc tl_joined {n} {
    global NEED VT PINS
    if {[lsearch $PINS $n] >= 0} { return 0 }
    if {[llength $NEED($n)] <= 1} { return 1 }
    set chans {}
    foreach e $NEED($n) { lappend chans [lindex [split $e ,] 0] }
    if {[llength [lsort -unique $chans]] > 1} { return 0 }
    set c [lindex $chans 0]
    foreach v $VT { if {[lindex $v 0] eq $n && [lindex $v 2] eq "shared" && [lindex $v 3] == $c} { return 1 } }
    return 0
}
# spines: SPX(net) x, SPC(net) {clo chi trunk}; trunk columns growing leftwards from XL and rightwards from XR
# (RIGHTPINS); returns the outer x of both
proc tl_spines {XL XR} {
    global NEED NETS TL SPX SPC PINS RIGHTPINS SENSITIVE TP SP VT
    array unset SPX; array unset SPC
    set xl $XL; set xr $XR; set prevl 0; set prevr 0
    # TRUNKFIRST, then the pins in PINS order, then the other nets
    set order {}
    global TRUNKFIRST MIRRORNET AXIS
    if {[info exists TRUNKFIRST]} { foreach n $TRUNKFIRST { if {[lsearch $NETS $n] >= 0} { lappend order $n } } }
    foreach n $PINS { if {[lsearch $order $n] < 0} { lappend order $n } }
    foreach n $NETS { if {[lsearch $order $n] < 0} { lappend order $n } }
    foreach n $order {
        if {[tl_joined $n]} continue
        set cs {}
        foreach e $NEED($n) { lappend cs [lindex [split $e ,] 0] }
        set cs [lsort -integer $cs]
        set clo [lindex $cs 0]; set chi [lindex $cs end]
        if {[lsearch $PINS $n] >= 0} { set clo 0 }
        # rows crossed: clo .. chi-1; the spine stays in a tile when every row it crosses belongs to that tile
        set rows {}
        for {set r $clo} {$r < $chi} {incr r} { lappend rows $r }
        set tiles {}
        foreach r $rows { lappend tiles [expr {$r/2}] }
        set tiles [lsort -unique $tiles]
        set intile [expr {[lsearch $PINS $n] < 0 && [llength $tiles] <= 1}]
        set x ""
        if {$intile} {
            # candidate gaps: of the tile crossed, or of the tiles next to the channel (a link inside one channel)
            if {[llength $tiles]} { set ks $tiles } else {
                set ks {}
                if {$clo % 2 == 1} { lappend ks [expr {$clo/2}] } else {
                    if {$clo/2 < $TL(ntiles)} { lappend ks [expr {$clo/2}] }
                    if {$clo > 0} { lappend ks [expr {$clo/2 - 1}] }
                }
            }
            set xs {}
            foreach v $VT { if {[lindex $v 0] eq $n} { lappend xs [lindex $v 1] } }
            set xs [lsort -real $xs]
            set xm [lindex $xs [expr {[llength $xs]/2}]]
            set best ""; set bd 1e9
            # the mirror image of its partner's spine, if free
            if {[info exists MIRRORNET($n)] && [info exists SPX($MIRRORNET($n))] && [info exists AXIS]} {
                set g [expr {2*$AXIS - $SPX($MIRRORNET($n))}]
                if {[tl_spine_free $g $clo $chi 0]} { set best $g; set bd -1 }
            }
            # else the shortest lanes (their total length), then the nearest to the median vertical
            if {$bd < 0} { set ks {} }
            foreach k $ks {
                foreach g $TL($k,gaps) {
                    if {[tl_spine_free $g $clo $chi [expr {[lsearch $SENSITIVE $n] >= 0}]]} {
                        set d [expr {[tl_lanelen $n $g] + 1e-3*abs($g - $xm)}]
                        if {$d < $bd} { set bd $d; set best $g }
                    }
                }
            }
            set x $best
        }
        if {$x eq ""} {
            set sens [expr {[lsearch $SENSITIVE $n] >= 0}]
            if {[lsearch $RIGHTPINS $n] >= 0} {
                set xr [expr {$xr + (($sens || $prevr) ? $SP : $TP)}]; set x $xr; set prevr $sens
            } else {
                set xl [expr {$xl - (($sens || $prevl) ? $SP : $TP)}]; set x $xl; set prevl $sens
            }
            set clo 0
            set trunk 1
        } else { set trunk 0 }
        set SPX($n) $x; set SPC($n) [list $clo $chi $trunk]
    }
    return [list $xl $xr]
}
# the total length of a net's lanes with its spine at x
proc tl_lanelen {n x} {
    global NEED VX EXTRA
    set len 0.0
    foreach e $NEED($n) {
        lassign [split $e ,] c s
        set xs [concat $VX($c,$s,$n) $x]
        if {[info exists EXTRA($c,$s,$n)]} { lappend xs $EXTRA($c,$s,$n) }
        set xs [lsort -real $xs]
        set len [expr {$len + [lindex $xs end] - [lindex $xs 0]}]
    }
    return $len
}
# EQUAL pairs {a b ...}: the net with the shorter lanes in all gets its lane in channel half c,sub lengthened by the
# difference, towards the axis (EXTRA: an x its lane also reaches), so that both carry the same wiring
proc tl_equalise {pairs c sub} {
    global SPX EXTRA AXIS VX
    foreach {a b} $pairs {
        if {![info exists SPX($a)] || ![info exists SPX($b)]} continue
        set la [tl_lanelen $a $SPX($a)]; set lb [tl_lanelen $b $SPX($b)]
        # (no net name through expr: "nan" is a number there)
        if {$la < $lb} { set n $a } else { set n $b }
        set d [expr {abs($la - $lb)}]
        if {$d < 0.5 || ![info exists VX($c,$sub,$n)]} continue
        set xs [lsort -real [concat $VX($c,$sub,$n) $SPX($n)]]
        if {[lindex $xs 0] < $AXIS} { set EXTRA($c,$sub,$n) [expr {[lindex $xs end] + $d}] } else { set EXTRA($c,$sub,$n) [expr {[lindex $xs 0] - $d}] }
    }
}
# a spine at x over channels clo..chi: clear of every vertical in those channels and of other spines there
proc tl_spine_free {x clo chi sens} {
    global VT SPX SPC
    set d 0.45
    foreach v $VT {
        set c [lindex $v 3]
        if {$c < $clo || $c > $chi} continue
        if {abs([lindex $v 1] - $x) < $d} { return 0 }
    }
    foreach n [array names SPX] {
        lassign $SPC($n) a b
        if {$b < $clo || $a > $chi} continue
        if {abs($SPX($n) - $x) < ($sens ? 1.0 : 0.5)} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- lanes
# left-edge packing of channel half c,sub -> LANE(c,sub) = list of lanes, each a list of {net xmin xmax};
# LANEOF(c,sub,net) = lane index
proc tl_pack {c sub} {
    global NEED VX SPX SPC LANE LANEOF NETS SENSITIVE MIRRORNET EXTRA
    set items {}
    foreach n $NETS {
        if {[lsearch $NEED($n) $c,$sub] < 0} continue
        set xs $VX($c,$sub,$n)
        if {[info exists SPX($n)]} { lappend xs $SPX($n) }
        if {[info exists EXTRA($c,$sub,$n)]} { lappend xs $EXTRA($c,$sub,$n) }
        set xs [lsort -real $xs]
        set IV($n) [list $n [lindex $xs 0] [lindex $xs end]]
        lappend items $IV($n)
    }
    set items [lsort -real -index 1 $items]
    set lanes {}
    foreach it $items {
        lassign $it n a b
        if {[info exists LANEOF($c,$sub,$n)]} continue
        # a net of one half and its mirror image in the other take the same lane
        set grp [list $it]
        if {[info exists MIRRORNET($n)] && [info exists IV($MIRRORNET($n))]} { lappend grp $IV($MIRRORNET($n)) }
        # a pair whose two spans overlap takes no lane together: its first net opens a lane of its own
        set clash 0
        if {[llength $grp] == 2} {
            lassign [lindex $grp 0] - a1 b1; lassign [lindex $grp 1] - a2 b2
            set clash [expr {$a1 < $b2 + 0.7 && $a2 < $b1 + 0.7}]
        }
        set placed 0
        for {set i 0} {$i < [llength $lanes] && !$placed} {incr i} {
            set ln [lindex $lanes $i]
            set ok 1
            foreach g $grp {
                lassign $g gn ga gb
                foreach o $ln { lassign $o on oa ob; if {$ga < $ob + 0.7 && $oa < $gb + 0.7} { set ok 0 } }
            }
            if {$clash} { set ok 0 }
            if {$ok} {
                lset lanes $i [concat $ln $grp]
                foreach g $grp { set LANEOF($c,$sub,[lindex $g 0]) $i }
                set placed 1
            }
        }
        if {!$placed} {
            if {$clash} { set grp [lrange $grp 0 0] }
            foreach g $grp { set LANEOF($c,$sub,[lindex $g 0]) [llength $lanes] }
            lappend lanes $grp
        }
    }
    set LANE($c,$sub) $lanes
}
proc tl_lane_sens {ln} {
    global SENSITIVE
    foreach o $ln { if {[lsearch $SENSITIVE [lindex $o 0]] >= 0} { return 1 } }
    return 0
}
# offsets of the lanes of a half from the channel edge; returns {offsets span}
proc tl_offsets {lanes} {
    global TP SP
    set o {}; set y 0.0; set prev 0
    foreach ln $lanes {
        set s [tl_lane_sens $ln]
        if {[llength $o]} { set y [expr {$y + (($s || $prev) ? $SP : $TP)}] }
        lappend o $y; set prev $s
    }
    return [list $o $y]
}

# ---------------------------------------------------------------- y plan
# channel c from CYLO(c) to CYHI(c); row r centred on ROWY(r), half extent ROWE(r); lane y LY(c,sub,i).
# MINCH: least channel height; M: row edge to the first lane. The top channel ends at CYHI of the last channel,
# where a block's capacitor array may begin; returns that y.
proc tl_yplan {} {
    global TL CYLO CYHI ROWY ROWE LANE LY TP SP
    set M 0.6; set MINCH 1.9
    set nr [expr {2*$TL(ntiles)}]
    set y 0.0
    for {set c 0} {$c <= $nr} {incr c} {
        foreach s {b t} {
            if {![info exists LANE($c,$s)]} { set LANE($c,$s) {} }
            lassign [tl_offsets $LANE($c,$s)] OF($s) SPAN($s)
        }
        set nb [llength $LANE($c,b)]; set nt [llength $LANE($c,t)]
        if {$nb && $nt} {
            set sens [expr {[tl_lane_sens [lindex $LANE($c,b) end]] || [tl_lane_sens [lindex $LANE($c,t) end]]}]
            set h [expr {2*$M + $SPAN(b) + $SPAN(t) + ($sens ? $SP : $TP + 0.2)}]
        } elseif {$nb || $nt} {
            set h [expr {2*$M + $SPAN(b) + $SPAN(t)}]
        } else { set h 0.0 }
        set h [expr {max($h, $MINCH)}]
        set CYLO($c) $y; set CYHI($c) [expr {$y + $h}]
        set i 0; foreach o $OF(b) { set LY($c,b,$i) [expr {$y + $M + $o}]; incr i }
        set i 0; foreach o $OF(t) { set LY($c,t,$i) [expr {$y + $h - $M - $o}]; incr i }
        set y [expr {$y + $h}]
        if {$c < $nr} {
            set e 0.0
            set k [expr {$c/2}]
            foreach col $TL($k,cols) {
                set d [expr {[tl_rowtype $c] eq "n" ? [lindex $col 1] : [lindex $col 2]}]
                if {$d ne "-"} { set e [expr {max($e, [tl_ext [lindex $d 6]])}] }
            }
            set ROWE($c) $e; set ROWY($c) [expr {$y + $e}]
            set y [expr {$y + 2*$e}]
        }
    }
    return $y
}

# ---------------------------------------------------------------- drawing
proc tl_lane_y {c sub n} { global LANEOF LY; return $LY($c,$sub,$LANEOF($c,$sub,$n)) }
proc tl_has_lane {c sub n} { global LANEOF; return [info exists LANEOF($c,$sub,$n)] }
# devices (kit generators, guard ring) and the unused gate pad's metal2 (M2 min area)
proc tl_draw_devices {} {
    global TL ROWY ROWE GPAD
    for {set k 0} {$k < $TL(ntiles)} {incr k} {
        foreach r [list [expr {2*$k}] [expr {2*$k+1}]] {
            set t [tl_rowtype $r]
            set x0 1e9; set x1 -1e9; set wmax 0
            foreach col $TL($k,cols) {
                lassign $col xc dn dp
                set d [expr {$t eq "n" ? $dn : $dp}]
                if {$d eq "-"} continue
                lassign $d name ty dr g s b w l
                set yc $ROWY($r)
                box values [fmt $xc] [fmt $yc] [fmt $xc] [fmt $yc]
                set cname [expr {$t eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
                magic::gencell $cname $name w $w l $l nf 1 m 1 guard 1
                select cell $name
                lassign [box values] bx1 by1 bx2 by2
                move [fmt [expr {$xc - ($bx1+$bx2)/2.0}]] [fmt [expr {$yc - ($by1+$by2)/2.0}]]
                select clear
                # the gate pad not used: the one on the other side of the used one (GPAD, from tl_terms)
                set gu $GPAD($name)
                set yu [expr {$yc - $gu}]
                set sg [expr {$gu < 0 ? 1 : -1}]
                R metal2 [expr {$xc-0.14}] [expr {$yu-0.145}] [expr {$xc+0.14}] [expr {$yu+0.145}]
                R metal2 [expr {$xc-0.1}] [expr {min($yu, $yu+$sg*0.5)-0.1}] [expr {$xc+0.1}] [expr {max($yu, $yu+$sg*0.5)+0.1}]
                set x0 [expr {min($x0, $xc - [tl_hx $l])}]; set x1 [expr {max($x1, $xc + [tl_hx $l])}]
                set wmax [expr {max($wmax, $w)}]
            }
            if {$t eq "p" && $x1 > $x0} {
                set h [expr {$wmax/2.0 + 0.59}]
                R nwell [expr {$x0 - 0.6}] [expr {$ROWY($r) - $h - 0.75}] [expr {$x1 + 0.6}] [expr {$ROWY($r) + $h + 0.75}]
            }
        }
    }
}
# verticals: drops, shared, cap drops; spines; lanes; shields; pins
proc tl_draw_wires {} {
    global VT ROWY LANE LANEOF LY SPX SPC NEED TW PINS SENSITIVE SP CYLO CYHI XTRK
    array unset XTRK
    foreach v $VT {
        lassign $v n x kind c sub r dy r2 dy2
        if {$kind eq "shared" || $kind eq "shield"} {
            set ya [expr {$ROWY($r) + $dy}]; set yb [expr {$ROWY($r2) + $dy2}]
            R metal2 [expr {$x-$TW/2}] [expr {$ya-0.15}] [expr {$x+$TW/2}] [expr {$yb+0.15}]
            foreach s {b t} {
                if {[tl_has_lane $c $s $n]} { V via2 $x [tl_lane_y $c $s $n] }
            }
            continue
        }
        if {$kind eq "cap"} { set y [expr {$CYHI($c) + $dy}] } else { set y [expr {$ROWY($r) + $dy}] }
        set yt [tl_lane_y $c $sub $n]
        if {$r2 eq "bulk"} {
            R metal1 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
            V via1 $x $y 0.3
            R metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        }
        R metal2 [expr {$x-$TW/2}] [expr {min($y,$yt)-0.15}] [expr {$x+$TW/2}] [expr {max($y,$yt)+0.15}]
        V via2 $x $yt
    }
    # lanes
    foreach key [array names LANE] {
        lassign [split $key ,] c s
        set i 0
        foreach ln $LANE($key) {
            foreach o $ln {
                lassign $o n a b
                R metal3 [expr {$a-0.2}] [expr {$LY($c,$s,$i)-$TW/2}] [expr {$b+0.2}] [expr {$LY($c,$s,$i)+$TW/2}]
            }
            incr i
        }
    }
    # shields: vcm wires between a sensitive lane and its neighbour (same half, or the two innermost lanes)
    set SHY {}
    foreach key [array names LANE] {
        lassign [split $key ,] c s
        if {$s ne "b"} continue
        set seq {}
        set i 0; foreach ln $LANE($c,b) { lappend seq [list $LY($c,b,$i) $ln]; incr i }
        set i 0; foreach ln $LANE($c,t) { lappend seq [list $LY($c,t,$i) $ln]; incr i }
        set seq [lsort -real -index 0 $seq]
        for {set i 1} {$i < [llength $seq]} {incr i} {
            lassign [lindex $seq [expr {$i-1}]] ya la; lassign [lindex $seq $i] yb lb
            if {!([tl_lane_sens $la] || [tl_lane_sens $lb])} continue
            if {$yb - $ya < 1.5} continue
            # vcm itself on either side: no shield needed there
            set xe -1e9
            foreach o [concat $la $lb] { set xe [expr {max($xe, [lindex $o 2])}] }
            set ys [expr {($ya + $yb)/2.0}]
            lappend SHY [list $ys $xe]
        }
    }
    if {[info exists SPX(vcm)]} {
        foreach e $SHY {
            lassign $e ys xe
            # (to the mirror image of the vcm trunk about the axis, if any: the same length on both halves' sides)
            global AXIS
            if {[info exists AXIS]} { set xe [expr {max($xe, 2*$AXIS - $SPX(vcm))}] }
            R metal3 [expr {$SPX(vcm) - 0.2}] [expr {$ys - $TW/2}] [expr {$xe + 0.2}] [expr {$ys + $TW/2}]
            V via2 $SPX(vcm) $ys
            lappend XTRK(vcm) $ys
        }
    }
    # spines: metal2 from the lowest to the highest lane they join (trunks of pins: down to y = -1)
    foreach n [array names SPX] {
        set x $SPX($n)
        lassign $SPC($n) clo chi trunk
        set ys {}
        if {[info exists XTRK($n)]} { set ys $XTRK($n) }
        foreach e $NEED($n) {
            lassign [split $e ,] c s
            set y [tl_lane_y $c $s $n]
            lappend ys $y
            V via2 $x $y
        }
        if {[lsearch $PINS $n] >= 0} { lappend ys -1.0 }
        set ys [lsort -real $ys]
        set ya [lindex $ys 0]; set yb [lindex $ys end]
        if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
        R metal2 [expr {$x-$TW/2}] [expr {$ya-0.15}] [expr {$x+$TW/2}] [expr {$yb+0.15}]
    }
}

