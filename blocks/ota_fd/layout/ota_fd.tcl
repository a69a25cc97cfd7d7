# ota_fd layout, Magic batch script (kit device generators + a row/channel router written here).
#   cd build/ota_fd/layout && OTA_FD_DIR=<blocks/ota_fd> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc <this file>
# Writes ota_fd.mag (+ generated device cells) and ota_fd.gds in the current folder.
# Structure: rows of kit gencells (guard ring each, rings abutted so that a row shares one tap ring, tied by a
# metal1 rail to the vss/vdd spine); every finger's source/drain column and gate contact gets a via2 and a metal3
# stub up to the routing channel above its row; metal4 tracks (one per net of the row) run along the channel;
# nets used in more than one row, and the pins, have a metal5 spine at the left edge. Pins are labelled on the
# spines. Matched devices share one multi-finger cell: input pair AABBBBAA (tail columns outside, drains fa fb fb fa: both sides see the same surroundings), fold sources M3/M4 ABBA.., M9/M10 ABBA.
set bdir $env(OTA_FD_DIR)
source $bdir/ota_fd_devices.tcl
foreach d $DEVICES { lassign $d name t dr g s b w l ng; set DEV($name) [list $t $dr $g $s $w $l $ng] }

# ---- layout cells: {instname type wfinger l nf colnets gatenets} --------------------------------------
proc fmt {v} { return [format %.3f [expr {round($v/0.005)*0.005}]] }
proc single {name} {
    lassign $::DEV($name) t dr g s w l ng
    set cols {}
    for {set i 0} {$i <= $ng} {incr i} { lappend cols [expr {$i % 2 ? $s : $dr}] }
    return [list $name $t [fmt [expr {double($w)/$ng}]] $l $ng $cols [lrepeat $ng $g]]
}
proc stack {inst names} {
    set cols {}; set gates {}
    foreach n $names {
        lassign $::DEV($n) t dr g s w l ng
        if {![llength $cols]} { lappend cols $dr }
        lappend cols $s; lappend gates $g
    }
    return [list $inst $t $w $l [llength $names] $cols $gates]
}
proc stk {pfx} { set r {}; for {set i 1} {$i <= $::NSTK} {incr i} { lappend r $pfx$i }; return $r }
# M3/M4: columns fa vdd fb vdd fa ... (fingers A B B A A B B A ...)
set c34 {}
for {set k 0} {$k <= 9} {incr k} { lappend c34 [expr {$k % 2 ? "fb" : "fa"}]; if {$k < 9} { lappend c34 vdd } }
lassign $DEV(M3) - - - - w3 l3 n3
set ROWS [list \
  [list n [single MB1] [single MB2] [single MB4] [single MTA] [single MTB] [single MC6] \
          [list M9M10 n [fmt [expr {[lindex $DEV(M9) 4]/2.0}]] 8 4 {na vss nb vss na} {cmy cmy cmy cmy}] \
          [single MN1] [single MN2] [single MI2]] \
  [list n [single M7] [single M8] [list M0A n 0.5 8 5 {tail vss tail vss tail vss} {ibias ibias ibias ibias ibias}] \
          [list M0B n 0.5 8 5 {vss tail vss tail vss tail} {ibias ibias ibias ibias ibias}] [stack MB7S {MB7 MB7B MB7C MB7D MB7E}]] \
  [list n [stack CAPS [stk CAP]] [stack CARS [stk CAR]]] \
  [list n [list M1M2 n [fmt [expr {[lindex $DEV(M1) 4]/4.0}]] 1 8 {tail fa tail fb tail fb tail fa tail} {inp inp inn inn inn inn inp inp}] \
          [stack CBNS [stk CBN]] [stack CBRS [stk CBR]]] \
  [list p [list M3M4 p [fmt [expr {double($w3)/$n3}]] $l3 [expr {2*$n3}] $c34 [lrepeat [expr {2*$n3}] vbp]]] \
  [list p [single M5] [single M6] [single MB3] [stack MB5S {MB5 MB5B MB5C MB5D MB5E}] [single MB6] [single MX] \
          [single MXM] [single MXR] [single MP1] [single MP2] [single MI1]] \
]

# ---- geometry procedures (um) -----------------------------------------------------------------------------
proc B {x1 y1 x2 y2} { box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um }
proc P {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
proc via {layer x y {h 0.1}} { P $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

load ota_fd -silent
drc off
snap internal
set PITCH_T 0.6 ;# metal4 track pitch
set PITCH_S 0.8 ;# metal5 spine pitch

# nets per row;
# spines for nets of several rows and for the pins
# the high-impedance signal nodes (fold nodes, cascode sources, tail) get an empty track / spine slot on each side:
# measured on the extracted netlist with them packed at 0.6 um pitch: fb-vbp 23.7 fF against fa-vbp 2.2 fF and
# na-cmy 21.9 fF against nb-cmy 0.3 fF, asymmetric couplings that turn the common-mode excursion of a charge
# transfer into a slow differential settling tail
set SENS {fa fb na nb tail}
proc padsens {ns} {
    set out {}
    foreach n $ns {
        if {$n in $::SENS} {
            if {[llength $out] && [lindex $out end] ne "-"} { lappend out - }
            lappend out $n -
        } elseif {$n eq "-" && [lindex $out end] eq "-"} {
        } else { lappend out $n }
    }
    return $out
}
set rowNets {}
set TERMS [dict create]
foreach row $ROWS { foreach c [lrange $row 1 end] { foreach n [concat [lindex $c 5] [lindex $c 6]] { dict incr TERMS $n } } }
foreach row $ROWS {
    set ns {}
    foreach c [lrange $row 1 end] { foreach n [concat [lindex $c 5] [lindex $c 6]] {
        # (every terminal gets a stub and a track: with the stacks' inner columns left unrouted KLayout's matcher
        #  could not tell the two symmetric vcm stacks apart)
        if {$n ni $ns} { lappend ns $n }
    } }
    # the outputs swing 1 V: their tracks go last, shielded by the vdd and vss tracks (added if the row has none),
    # so that they do not couple into the high-impedance bias nets (measured: 10-20 fF per pair, 0.2 % settling)
    if {"outp" in $ns || "outn" in $ns} {
        set rest {}; foreach n $ns { if {$n ni {vdd vss outp outn}} { lappend rest $n } }
        # ("-" = an empty track: 1.4 um from the outputs to the shields instead of 0.6 um roughly halves their
        #  routing capacitance, measured 117 fF -> see README)
        set ns [concat $rest {vss - outp - - outn - vdd}]
    }
    # the inputs likewise: first in the channel, split by the vss track and one empty track from the rest
    # (measured with inp next to the fb track: 17 fF inp-fb against 4 fF inn-fb, 0.2 % settling error at tt)
    if {"inp" in $ns} {
        set rest {}; foreach n $ns { if {$n ni {vss inp inn}} { lappend rest $n } }
        set ns [concat [padsens $rest] {vss - inp - - inn - vdd}]
    }
    if {"inp" ni $ns} { set ns [padsens $ns] }
    lappend rowNets $ns
}
# spine order: the outputs at the right, between the vdd and vss spines, away from inputs and bias lines
set spineNets {- inp - - inn - - vcm pd ibias}
foreach ns $rowNets { foreach n $ns {
    set cnt 0; foreach ms $rowNets { if {$n in $ms} { incr cnt } }
    if {$cnt > 1 && $n ni $spineNets && $n ni {vdd vss outp outn}} { lappend spineNets $n }
} }
set spineNets [padsens $spineNets]
lappend spineNets vss - outp - - outn - vdd
set i 0
foreach n $spineNets { set SPX($n) [expr {0.5 + $i*$PITCH_S}]; incr i }
set x0 [expr {0.5 + $i*$PITCH_S + 2.0}]

# ---- place rows -------------------------------------------------------------------------------------------
set y 2.0
set placed {}
set r 0
foreach row $ROWS {
    set rt [lindex $row 0]
    set x $x0; set hmax 0
    foreach c [lrange $row 1 end] {
        lassign $c inst t wf l nf cols gates
        B $x $y $x $y
        # narrow fingers (W < 0.5 um): gate contact over the middle third of the gate only, so that its metal1
        # pad keeps the M1.b space to the source/drain pads (the full-length pad is what fails DRC at W = 0.15 um)
        set pc [expr {$wf < 0.5 ? 34 : 100}]
        magic::gencell sg13g2::sg13_hv_[expr {$t eq "n" ? "nmos" : "pmos"}] $inst w $wf l $l nf $nf guard 1 polycov $pc full_metal [expr {$wf < 0.5 ? 0 : 1}] viagate $pc
        set def [instance list celldef $inst]
        lassign [cellname property $def FIXED_BBOX] fx1 fy1 fx2 fy2
        set ox [expr {$x - $fx1}]; set oy [expr {$y - $fy1}]
        lappend placed [list $r $inst $def $ox $oy $cols $gates]
        set WF($inst) $wf
        set x [expr {$x + $fx2 - $fx1 + ($rt eq "n" ? 1.6 : 3.5)}]
        if {$fy2 - $fy1 > $hmax} { set hmax [expr {$fy2 - $fy1}] }
    }
    set ROWY($r) $y; set ROWX1($r) $x; set ROWT($r) $rt
    set ych [expr {$y + $hmax + 1.2}]
    set k 0
    foreach n [lindex $rowNets $r] { set TRK($r,$n) [expr {$ych + $k*$PITCH_T}]; incr k }
    set y [expr {$ych + $k*$PITCH_T + 1.5}]
    incr r
}
set ytop $y
writeall force

# ---- terminals from the generated cells -------------------------------------------------------------------
proc terms {def} {
    set fh [open $def.mag]; set txt [read $fh]; close $fh
    set lab {}
    foreach line [split $txt \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $line -> lx ly name]} { dict set lab $name [list $lx $ly] }
    }
    if {[dict exists $lab D0]} { set xd [lindex [dict get $lab D0] 0]; set xs [lindex [dict get $lab S1] 0]; set gy [lindex [dict get $lab G0] 1]
    } else { set xd [lindex [dict get $lab D] 0]; set xs [lindex [dict get $lab S] 0]; set gy [lindex [dict get $lab G] 1] }
    return [list [expr {$xd*0.005}] [expr {($xs-$xd)*0.005}] [expr {$gy*0.005}]]
}

# ---- stubs, tracks, spines --------------------------------------------------------------------------------
set fh [open stubs.txt w]
foreach p $placed {
    lassign $p r inst def ox oy cols gates
    lassign [terms $def] xc0 pitch gy
    set wf $WF($inst)
    set i 0
    foreach n $cols {
        set xs [expr {$ox + $xc0 + $i*$pitch}]; set ys $oy
        if {![info exists TRK($r,$n)]} { incr i; continue }
        lappend STUB($r,$n) $xs
        # metal2 of the column lengthened to the minimum area (the generator's pad is short on narrow fingers)
        set ym [expr {max(0.145, min(0.36, $gy - 0.215))}]
        P metal2 [expr {$xs-0.1}] [expr {$ys-$ym}] [expr {$xs+0.1}] [expr {$ys+$ym}]
        # and widened over the gate poly where the gate pads leave room
        set yw [expr {$gy - 0.145 - 0.215}]
        if {$yw >= 0.08} { P metal2 [expr {$xs-0.3}] [expr {$ys-$yw}] [expr {$xs+0.3}] [expr {$ys+$yw}] }
        # narrow fingers: metal1 and metal2 of the column widened along the gate to the minimum areas (the gate
        # pads sit in the middle of the gate, away from the columns)
        if {$wf < 0.5} {
            # (inwards only at the end columns: the guard ring is close outside)
            set xl [expr {$i == 0 ? $xs : $xs-0.6}]; set xr [expr {$i == [llength $cols]-1 ? $xs : $xs+0.6}]
            P metal1 [expr {$xl-0.15}] [expr {$ys-0.105}] [expr {$xr+0.15}] [expr {$ys+0.105}]
            P metal2 [expr {$xl-0.1}] [expr {$ys-0.1}] [expr {$xr+0.1}] [expr {$ys+0.1}]
        }
        via via2 $xs $ys
        P metal3 [expr {$xs-0.1}] [expr {$ys-0.15}] [expr {$xs+0.1}] [expr {$TRK($r,$n)+0.15}]
        via via3 $xs $TRK($r,$n)
        puts $fh "$inst col$i $n [fmt $xs] [fmt $ys]"
        incr i
    }
    set j 0
    foreach n $gates {
        set xs [expr {$ox + $xc0 + ($j+0.5)*$pitch}]; set ys [expr {$oy + $gy}]
        if {![info exists TRK($r,$n)]} { incr j; continue }
        lappend STUB($r,$n) $xs
        # top and bottom gate pads lengthened outwards to the metal2 minimum area
        P metal2 [expr {$xs-0.1}] [expr {$ys-0.145}] [expr {$xs+0.1}] [expr {$ys+0.6}]
        P metal2 [expr {$xs-0.1}] [expr {2*$oy-$ys-0.6}] [expr {$xs+0.1}] [expr {2*$oy-$ys+0.145}]
        via via2 $xs $ys
        P metal3 [expr {$xs-0.1}] [expr {$ys-0.15}] [expr {$xs+0.1}] [expr {$TRK($r,$n)+0.15}]
        via via3 $xs $TRK($r,$n)
        puts $fh "$inst gate$j $n [fmt $xs] [fmt $ys]"
        incr j
    }
}
close $fh
for {set r 0} {$r < [llength $ROWS]} {incr r} {
    foreach n [lindex $rowNets $r] {
        if {$n eq "-"} continue
        if {![info exists STUB($r,$n)]} { set STUB($r,$n) [list [expr {$x0}] $ROWX1($r)] }
        set xs [lsort -real $STUB($r,$n)]
        set xa [lindex $xs 0]; set xb [lindex $xs end]
        if {$xb - $xa < 0.8} { set xb [expr {$xa + 0.8}] }
        if {[info exists SPX($n)]} { set xa $SPX($n); via via4 $SPX($n) $TRK($r,$n) 0.15 }
        P metal4 [expr {$xa-0.2}] [expr {$TRK($r,$n)-0.1}] [expr {$xb+0.2}] [expr {$TRK($r,$n)+0.1}]
        lappend SPY($n) $TRK($r,$n)
    }
    # tap-ring rail to the vss / vdd spine
    set rn [expr {$ROWT($r) eq "n" ? "vss" : "vdd"}]
    set sx $SPX($rn); set ry $ROWY($r)
    P metal1 [expr {$sx-0.2}] [expr {$ry-0.08}] [expr {$ROWX1($r)}] [expr {$ry+0.08}]
    foreach {cut lay} {via1 metal1 via2 metal2 via3 metal3 via4 metal4} {
        P $lay [expr {$sx-0.2}] [expr {$ry-0.2}] [expr {$sx+0.2}] [expr {$ry+0.2}]
        via $cut $sx $ry
    }
    lappend SPY($rn) $ry
}
foreach n $spineNets {
    if {$n eq "-"} continue
    if {![info exists SPY($n)]} { puts "ota_fd.tcl: net $n has no connection"; continue }
    set ys [lsort -real $SPY($n)]
    set ya [expr {[lindex $ys 0]-0.3}]; set yb [expr {$ytop + 0.5}]
    P metal5 [expr {$SPX($n)-0.15}] $ya [expr {$SPX($n)+0.15}] $yb
}
# pins: a label on each pin's spine, at the top
set k 0
foreach n $PINS {
    B [expr {$SPX($n)-0.15}] [expr {$ytop}] [expr {$SPX($n)+0.15}] [expr {$ytop+0.5}]
    label $n FreeSans 0.3 0 0 0 c metal5
    port make [incr k]
    port use [expr {$n in {vdd} ? "power" : $n in {vss} ? "ground" : "signal"}]
    port class inout
}

select top cell
puts "ota_fd: bbox [box values]"
set fo [open area.txt w]; lassign [box values] a b c d; puts $fo [expr {($c-$a)*($d-$b)}]; close $fo
writeall force
gds write ota_fd.gds
quit -noprompt
