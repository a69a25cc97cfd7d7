# comp_latch layout (Magic, IHP SG13G2), generated from the device table ../comp_latch_devices.tcl (the same table
# tools/gen_sch.tcl turns into the schematic), with the kit's device generators: every device W >= 0.5 um, in its
# own guard ring, both gate contacts. Row placer and channel router shared with qpdac: tools/layout/route.tcl
# (channels of metal3 tracks, one metal2 trunk per net).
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
# shared row placer / channel router tools/layout/route.tcl: in the first folder upwards from this script (or, for a
# copy of the script elsewhere, from the run folder under build/) that has it, i.e. the repository root
foreach root [list $here [pwd]] {
    while {![file exists $root/tools/layout/route.tcl] && [file dirname $root] ne $root} { set root [file dirname $root] }
    if {[file exists $root/tools/layout/route.tcl]} break
}
source $root/tools/layout/route.tcl

route_begin $cell

set TW 0.2      ;# metal2/metal3 wire width
# the inputs and the stage-1 outputs get 1 um from their neighbours on tracks and trunks (coupling, kickback)
set SENSITIVE {inp inn dn dp}
set SP 1.0
set TP 0.5      ;# track pitch
set GAP 1.0     ;# space between guard rings

# ---------------------------------------------------------------- devices (symmetric order, left to right)
set ORDER_N {MS1N MS2N MBN1 MP0N MG1N M7 M5 MT2 MT M1A M2A M2B M1B MTR MA1 M6 M8 MG2N MI2N MA4 MBN2 MS4N MS3N}
set ORDER_P {MS1P MS2P MBP1 MP0P MG1P MR3 MR1 M9 M3 MA2 MA3 M4 M10 MR2 MR4 MG2P MI2P MBP2 MS4P MS3P}
set nmos {}; set pmos {}; set caps {}
foreach d $DEVICES { set DEV([lindex $d 0]) $d }
foreach nm $ORDER_N { lappend nmos $DEV($nm) }
foreach nm $ORDER_P { lappend pmos $DEV($nm) }
foreach d $DEVICES { if {[lindex $d 1] eq "c"} { lappend caps $d } }
if {[llength $nmos] + [llength $pmos] + [llength $caps] != [llength $DEVICES]} {
    puts "LAYOUT ERROR: placement lists do not cover the device table"; quit -noprompt
}
set terms {}          ;# {channel net x y}
# row heights
set hN [hmax $nmos]; set hP [hmax $pmos]

# nets per channel
set CH(GN)  [chnets $nmos g];  set CH(SDN) [chnets $nmos sd]
set CH(SDP) [chnets $pmos sd]; set CH(GP)  [chnets $pmos g]

# y plan
set y [route_yplan]
puts "PLAN channels GN $LEN(GN) SDN $LEN(SDN) SDP $LEN(SDP) GP $LEN(GP) rows hN $hN hP $hP top $y"

# x plan: trunks left of the rows
set allnets [route_allnets]
set x0 [route_trunk_x $allnets]

# rows start at x = 0; the trunks sit at negative x
set terms {}
# source/drain verticals at least 0.46 um from the gate axis: the unused gate pad's metal2 needs M2.b = 0.21 um
set xr [place_row $nmos n $yN +1 0.46]
foreach n $allnets { set xtrunk($n) [expr {$xtrunk($n) - $x0}] }
set xrp [place_row $pmos p $yP -1 0.46]

# continuous nwell over the pmos row
R nwell -0.6 [expr {$yP - $hP - 0.75}] [expr {$xrp - $GAP + 0.6}] [expr {$yP + $hP + 0.75}]

# track y of a net in a channel, terminal verticals
route_track_y
route_terminals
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
    # cap, bottom-plate tab to the left (xb), top-plate strap to the right, 2 um beyond the plate edge (xt)
    set xb [clearx [expr {$x - $w/2.0 - 1.3}]]
    set xt [clearx [expr {$x + $w/2.0 + 2.2}]]
    route_cap $nm $w $l $x $yy $xb $xt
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
# ---------------------------------------------------------------- channel tracks, trunks, pins
# the two nets of each differential pair get tracks of the same length in every channel (the longer of the two):
# the trunks sit left of the mirror-symmetric rows, so the right-hand net of a pair would otherwise have the longer
# track (more capacitance and coupling: pex offset, kickback)
foreach {a b} {inp inn dn dp xp xn opb onb sp sn q qb} {
    foreach ch {GN SDN SDP GP} {
        if {[info exists XMAX($ch,$a)] && [info exists XMAX($ch,$b)]} {
            set m [expr {max($XMAX($ch,$a), $XMAX($ch,$b))}]
            set XMAX($ch,$a) $m; set XMAX($ch,$b) $m
        }
    }
}
route_channels
route_trunks
route_pins
# internal nets named by a label on their trunk (no port): the extracted netlists keep these names, so the pex
# benches probe x1.sx, x1.dn, x1.dp, x1.go like the schematic ones
foreach n {sx dn dp tl t2 go xp xn opb onb sp sn clki clkb} {
    if {![info exists TRK($n)]} { puts "LAYOUT ERROR: no trunk for internal net $n"; continue }
    set ya [lindex [lsort -real $TRK($n)] 0]
    box values [fmt [expr {$xtrunk($n) - 0.1}]] [fmt [expr {$ya - 0.1}]] [fmt [expr {$xtrunk($n) + 0.1}]] [fmt [expr {$ya + 0.1}]]
    label $n FreeSans 0.2 0 0 0 c metal2
}

# ---------------------------------------------------------------- planted faults (make faults)
# short: metal2 bridge between the inp and inn trunks (LVS: inp shorted to inn); open: the q trunk cut between its
# pin and its first track (LVS: q open); spacing: a metal2 stub 0.1 um from the vdd trunk (DRC)
route_fault $fault inp inn q

select top cell
writeall force
gds write $cell.gds
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "comp_latch layout: $cell written ([llength $nmos] nmos, [llength $pmos] pmos, [llength $caps] caps, fault $fault)"
puts "LAYOUT $cell bbox $bx1 $by1 $bx2 $by2 area_um2 [format %.1f [expr {($bx2-$bx1)*($by2-$by1)}]]"
quit -noprompt
