# comp_latch layout (Magic, IHP SG13G2): a compact, hand-placed block generated from the device table
# ../comp_latch_devices.tcl (the same table tools/gen_sch.tcl turns into the schematic), kit device generators
# without per-device guard rings (guard 0), one substrate-tap / n-tap strip per row, local wiring.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc comp_latch.tcl
# Run it in the output folder (build/comp_latch/layout): writes comp_latch.mag, the generated cells, comp_latch.gds.
#
# Floor plan (y grows upwards), three device rows; rows 1 and 2 face each other across one shared channel MID:
#   CT      tail capacitor (MIM) above the n-tap strip
#   strip   n-tap (vdd) in row 2's nwell; every vdd source of row 2 goes UP to it
#   row 2   pmos, gate pads used on the BOTTOM side: clock logic | MR1 M9 MR3 M4 MA2 ^MA5 MA3 M3 MR4 M10 MR2 (mirror
#           pairs about MA5) | output buffers MBP1/MBP2 + SR latch; a1, a2, gs on metal3 straps along the row
#   MID     metal3 tracks of every row-1/row-2 net: row-1 gates and drains come up, row-2 gates and drains come down;
#           an n and a p device sharing a gate or drain net sit in one column (n under p: M7/M9, M8/M10, MBN1/MBP1,
#           MBN2/MBP2, MA4/MA2 (go), MA1/MA5, M5/MR3 (xp), M6/MR4, the clock inverters, the SR-latch halves): that
#           connection is one straight metal2 vertical across MID. Source/drain verticals jog outwards, away from
#           the gate vertical of their own device (JOG, JOGX)
#   row 1   nmos, gate pads used on the TOP side: MP0N MT2 MTR, clock logic, MT | core under row 2's core | SR latch
#   strip   substrate tap (vss) below row 1; every vss source of row 1 goes DOWN to it
#   LOW1    t2, g1 (row-1 source/drain nets only, no pmos terminal): their verticals go down through the strip
#   SD0     metal3 tracks of row 0: dn dp sx
#   strip   substrate tap (vss)
#   row 0   the input pair, common-centroid A B | B A: M1A M2A | M2B M1B (inp/dn outside, inn/dp inside; the
#           centroids of both halves sit on the axis, so a linear gradient across x is cancelled)
#   G0      inp, inn only (pins at the bottom edge, metal4 at x = +1 / -1)
# Row 0's two nets per channel (dn/dp in SD0, inp/inn in G0) are a twisted pair: in A B B A the outer net's
# terminals are further out than the inner net's, so no mirror maps one onto the other; instead each net runs on
# the track next to the row over one half and on the next track over the other half (crossing at the axis), both
# tracks over the same span: every net has one short and one long vertical, the same track length next to the row
# and away from it, and equal crossings (an extracted dn/dp imbalance of 0.1 fF moves the threshold ~0.3 mV).

# Wiring: every terminal leaves on a metal2 vertical to its net's metal3 track in the adjacent channel; a track runs
# only across the span of its own terminals (left-edge packing: nets share a track where their spans do not
# overlap; in MID under the vertical constraints of the two rows, see pack_mid); a net in several channels joins its
# tracks with one metal4 vertical inside its span (dn, dp, sx: SD0 up to MID; tl: MID up to CT). Only the pins go
# to the cell edge: vdd vss (tap strips, left), inp inn (bottom), clk pd (MID tracks to the left edge), q qb (right).
set here [file dirname [file normalize [info script]]]
set cell comp_latch
source $here/../comp_latch_devices.tcl
# procedures fmt R V route_begin route_cap from tools/layout/route.tcl (the first folder upwards that has it)
foreach root [list $here [pwd]] {
    while {![file exists $root/tools/layout/route.tcl] && [file dirname $root] ne $root} { set root [file dirname $root] }
    if {[file exists $root/tools/layout/route.tcl]} break
}
source $root/tools/layout/route.tcl
# drawn in ${cell}_h (kit device cells as instances), written flattened as $cell: Magic's flat extraction then gives
# every transistor its own junction area/perimeter (ext2spice of the hierarchical cell hands a merged node's whole
# diffusion area - metal classes included - to one device: measured dn 6.3 um2 of pmos junction on M3, 0 on M1A/M1B)
route_begin ${cell}_h

set TW 0.2      ;# metal2/metal3/metal4 wire width
set TP 0.6      ;# track pitch
set SPB 1.5     ;# from the last sensitive track to the first other one
set SP 1.0      ;# pitch next to a sensitive net's track (inputs and stage-1 outputs: kickback, offset; the
                ;# stage-2 outputs opb/onb: their mutual coupling is Miller-doubled in the regeneration)
set SENSITIVE {inp inn dn dp xp xn opb onb}
set DGAP 1.0    ;# centre distance of two devices = (l1 + l2)/2 + DGAP (diffusion gap 0.32 um)
set DGAP12 1.5  ;# rows 1/2: the source/drain verticals into MID jog JOG outwards (away from the gate vertical);
set JOG 0.25    ;# with DGAP12 >= 1.4 a narrow device needs no extra space for its widened source/drain metal1
# a longer jog where the neighbour leaves room (DEVICE,d|s -> jog): the drains of M7/M9 (M8/M10) join MR1's (MR2's) opb
# (onb) vertical 1.31 um from their onb (opb) gate vertical; xp (xn) of M5/M7/MR3 (M6/M8/MR4) on one vertical midway
# between the dp and onb (dn and opb) gates; the buffer outputs sp/sn 0.8 um from their gate; MG1's clkb, MG2's
# clkb, MI2's clki and the SR latch's q/qb drains into the free space beside them (MTR's tl, MT's sx unjogged: room)
array set JOGX {M7,d 0.87 M9,d 0.87 M8,d 0.87 M10,d 0.87 MBN1,d 0.55 MBP1,d 0.55 MBN2,d 0.55 MBP2,d 0.55 MG1N,d 0.65 MG1P,d 0.65 MG2P,d 0.6 MI2N,d 0.5 MI2P,d 0.5 MTR,d 0.0 MT,d 0.0 MT,s 0.0 MS2N,d 0.6 MS2P,d 0.6 MS4N,d 0.6 MS4P,d 0.6 MS3N,d 0.6 M5,d 0.56 M6,d 0.56 MR3,d 0.56 MR4,d 0.56 M7,s 0.56 M8,s 0.56}
proc jogof {nm r} { return [expr {[info exists ::JOGX($nm,$r)] ? $::JOGX($nm,$r) : $::JOG}] }

# ---------------------------------------------------------------- rows: devices left to right, "|" = the axis,
# "/f" = mirrored (drain on the right), "+d" = d um of extra space. The three axes are aligned on x = 0; the pairs
# M1/M2, M5/M6, M7/M8 and the row-2 core sit at mirrored x.
set ROW0 {M1A/f +1.0 M2A +3.0 | M2B/f +1.0 M1B}
# twisted pairs {channel X Y}: X on the near track (next to the row) left of the axis and on the far track right of
# it, Y the other way; the far track carries the metal4 connector / pin of each (X right, Y left)
set TWIST {SD0 {dn dp} G0 {inp inn}}
proc twisted {ch n} { global TWIST; return [expr {[dict exists $TWIST $ch] && $n in [dict get $TWIST $ch]}] }
# rows 1 (nmos) and 2 (pmos) face each other across the one channel MID; "NAME=REF": the device sits in the column
# (same x) of REF in the other row, so that a shared gate or drain is one straight metal2 vertical across MID.
# Row 2's core is placed first (axis on ^MA5), then row 1 (its devices before the first "=" leftwards from it, the
# others rightwards from the previous device), then row 2's "=" devices.
set ROW1 {MP0N/f MT2/f MTR/f MG2N MG1N/f MI2N/f MT/f MBN1=MBP1 M7=M9 M5=MR3 MA4=MA2 MA1/f=MA5 M6/f=MR4 M8/f=M10 MBN2/f=MBP2 MS1N=MS1P MS2N/f=MS2P MS4N/f=MS4P MS3N/f=MS3P}
set ROW2 {MP0P/f=MP0N MG2P/f=MG2N MG1P/f=MG1N MI2P/f=MI2N MBP1 MR1/f M9 MR3 M4 MA2 ^MA5 MA3/f M3/f MR4/f M10/f MR2 MBP2/f +0.5 MS1P/f +0.5 MS2P/f +0.5 MS4P/f +0.5 MS3P}
foreach d $DEVICES { set DEV([lindex $d 0]) $d }
# device name of a row token (NAME, NAME/f, ^NAME, NAME=REF)
proc tokname {t} { return [lindex [split [lindex [split [string trimleft $t ^] =] 0] /] 0] }
proc isdev {t} { return [expr {$t ne "|" && [string index $t 0] ne "+"}] }
set placed {}
foreach r [list $ROW0 $ROW1 $ROW2] { foreach t $r { if {[isdev $t]} { lappend placed [tokname $t] } } }
foreach d $DEVICES {
    if {[lindex $d 1] ne "c" && [lsearch $placed [lindex $d 0]] < 0} { puts "LAYOUT ERROR: [lindex $d 0] not placed" }
}
if {[llength $placed] != [llength [lsort -unique $placed]]} { puts "LAYOUT ERROR: a device placed twice" }

# x of every device of a row (centre), the axis at x = 0 -> list {name flip xc}. Tokens "NAME=REF" are skipped here
# (row_xa places them); ROW0 has none.
# a narrow device (w < 0.5) gets 0.2 um more on each side for its widened source/drain metal1 (M1 area), unless the
# device gap is at least 1.4 um
proc narrow_pad {nm dgap} { return [expr {[lindex $::DEV($nm) 6] < 0.5 && $dgap < 1.4 ? 0.2 : 0.0}] }
proc row_x {row} {
    global DEV RXC ROW0
    set DGAP [expr {$row eq $ROW0 ? $::DGAP : $::DGAP12}]
    if {[info exists RXC($row)]} { return $RXC($row) }
    set out {}; set x 0.0; set prevl ""; set prevn 0.0; set iax -1
    foreach t $row {
        if {$t eq "|"} { set iax [llength $out]; continue }
        if {[string index $t 0] eq "+"} { set x [expr {$x + [string range $t 1 end]}]; continue }
        if {[string first = $t] >= 0} continue
        set cen [expr {[string index $t 0] eq "^"}]
        if {$cen} { set t [string range $t 1 end] }
        lassign [split $t /] nm f
        set l [lindex $DEV($nm) 7]
        set nar [narrow_pad $nm $DGAP]
        if {$prevl ne ""} { set x [expr {$x + ($prevl + $l)/2.0 + $DGAP + $prevn + $nar}] }
        lappend out [list $nm [expr {$f eq "f"}] $x]
        set prevl $l; set prevn $nar
        if {$cen} { set axc $x }
    }
    # the axis lies halfway between the devices either side of "|", or on the centre of the "^" device
    if {[info exists axc]} { set ax $axc } else { set ax [expr {([lindex $out [expr {$iax-1}] 2] + [lindex $out $iax 2])/2.0}] }
    set res {}
    foreach e $out { lassign $e nm f x; lappend res [list $nm $f [expr {$x - $ax}]] }
    return $res
}
# centre distance of two neighbours
proc dev_gap {a b} {
    global DEV DGAP12
    return [expr {([lindex $DEV($a) 7] + [lindex $DEV($b) 7])/2.0 + $DGAP12 + [narrow_pad $a $DGAP12] + [narrow_pad $b $DGAP12]}]
}
# a row with "=REF" tokens: REF's x from XOF (the other row); devices before the first "=" leftwards from it, the
# others rightwards from the previous one ("+d" adds space); "=" tokens whose REF is not placed yet are left out
proc row_xa {row} {
    global XOF
    set toks {}
    foreach t $row { if {$t ne "|"} { lappend toks [string trimleft $t ^] } }
    set first -1
    for {set i 0} {$i < [llength $toks]} {incr i} {
        set t [lindex $toks $i]
        if {[string first = $t] >= 0 && [info exists XOF([lindex [split $t =] 1])]} { set first $i; break }
    }
    array set X {}
    if {$first < 0} { return {} }
    # leftwards
    set x $XOF([lindex [split [lindex $toks $first] =] 1]); set prev [tokname [lindex $toks $first]]; set X($first) $x
    set pad 0.0
    for {set i [expr {$first-1}]} {$i >= 0} {incr i -1} {
        set t [lindex $toks $i]
        if {[string index $t 0] eq "+"} { set pad [expr {$pad + [string range $t 1 end]}]; continue }
        set nm [tokname $t]
        set x [expr {$x - [dev_gap $nm $prev] - $pad}]; set pad 0.0
        set X($i) $x; set prev $nm
    }
    # rightwards
    set x $X($first); set prev [tokname [lindex $toks $first]]; set pad 0.0
    for {set i [expr {$first+1}]} {$i < [llength $toks]} {incr i} {
        set t [lindex $toks $i]
        if {[string index $t 0] eq "+"} { set pad [expr {$pad + [string range $t 1 end]}]; continue }
        set nm [tokname $t]
        if {[string first = $t] >= 0} {
            set r [lindex [split $t =] 1]
            if {![info exists XOF($r)]} continue
            set xn $XOF($r)
            if {$xn < $x + [dev_gap $prev $nm] - 1e-6} { puts "LAYOUT ERROR: $nm at $xn too close to $prev at $x" }
            set x $xn
        } elseif {[info exists XOF($nm)]} {
            # placed by row_x (row 2's core)
            if {$XOF($nm) < $x + [dev_gap $prev $nm] - 1e-6} { puts "LAYOUT ERROR: $nm too close to $prev" }
            set x $XOF($nm)
        } else {
            set x [expr {$x + [dev_gap $prev $nm] + $pad}]
        }
        set pad 0.0; set X($i) $x; set prev $nm
    }
    set res {}
    for {set i 0} {$i < [llength $toks]} {incr i} {
        if {![info exists X($i)]} continue
        set t [lindex $toks $i]
        lassign [split [lindex [split $t =] 0] /] nm f
        lappend res [list $nm [expr {$f eq "f"}] $X($i)]
    }
    return $res
}
# rows 1 and 2: row 2's core, row 1 (columns under row 2's core), row 2's "=" devices (columns over row 1's)
foreach e [row_x $ROW2] { set XOF([lindex $e 0]) [lindex $e 2] }
set RXC($ROW1) [row_xa $ROW1]
foreach e $RXC($ROW1) { set XOF([lindex $e 0]) [lindex $e 2] }
set r2 [row_xa $ROW2]
set RXC($ROW2) [lsort -real -index 2 $r2]
# neighbours of a row must keep their distance
foreach r [list $ROW1 $ROW2] {
    set e [lsort -real -index 2 $RXC($r)]
    for {set i 1} {$i < [llength $e]} {incr i} {
        lassign [lindex $e [expr {$i-1}]] na fa xa; lassign [lindex $e $i] nb fb xb
        if {$xb - $xa < [dev_gap $na $nb] - 1e-6} { puts "LAYOUT ERROR: $na ($xa) and $nb ($xb) overlap" }
    }
}
# row half-height (largest w/2, poly end and gate pads within w/2 + 0.62)
proc row_h {row} {
    global DEV
    set h 0
    foreach t $row { if {[isdev $t]} { set h [expr {max($h, [lindex $DEV([tokname $t]) 6]/2.0 + 0.62)}] } }
    return $h
}

# ---------------------------------------------------------------- place devices
# type n|p, centre (xc, yc), flip: mirrored about its own vertical axis. Gate contacts on both ends (the kit's HV
# rules), no via on the gate pads (viagate 0: the used one gets a via1 below), via1 + metal2 on source and drain.
proc place_dev {nm xc yc flip} {
    global DEV
    lassign $DEV($nm) name t dr g s b w l ng
    box values [fmt $xc] [fmt $yc] [fmt $xc] [fmt $yc]
    set cname [expr {$t eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
    magic::gencell $cname $nm w $w l $l nf 1 m 1 guard 0 viagate 0
    select cell $nm
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move [fmt [expr {$xc - ($x1+$x2)/2.0}]] [fmt [expr {$yc - ($y1+$y2)/2.0}]]
    select clear
}

# terms: {channel net x y kind}; kind = sd (pad centre y) or g (gate pad centre y)
set terms {}
# a row: devices, the used gate pad on the side gdir (-1: below, +1: above), gate terminals to channel chg,
# source/drain terminals to chsd. edge 1: yc is the row's edge on the gdir side and every device is aligned to it
# (its gate pad at the same y: the shortest verticals into the channel); 0: yc is the devices' centre line
# row 1's source/drain nets of row 1 only (no gate, no pmos terminal) go down to their own channel LOW1 between SD0
# and row 1's strip: the shared channel MID (whose height every n/p column spans) keeps only the nets it needs
set LOWNETS {t2 g1}
# row 2's nets between neighbouring pmos only (a1, a2: the SR latch stacks; gs: MA2/MA5/MA3) need no track either:
# a metal3 strap along the row (via2 on each source/drain contact), "channel" STRAP
set STRAPNETS {a1 a2 gs}
proc sdch {ch n} {
    if {$ch eq "MID" && [lsearch $::STRAPNETS $n] >= 0} { return STRAP }
    return [expr {$ch eq "MID" && [lsearch $::LOWNETS $n] >= 0 ? "LOW1" : $ch}]
}
proc build_row {row yc gdir chsd chg {edge 0}} {
    global DEV terms
    set dir [expr {-$gdir}]
    set yrow $yc
    foreach e [row_x $row] {
        lassign $e nm flip xc
        lassign $DEV($nm) name t dr g s b w l ng
        # (narrow devices on the centre line of the w = 0.5 ones: their thick-oxide outlines line up, TGO.f)
        if {$edge} { set yc [expr {$yrow - $gdir*(max($w, 0.5)/2.0 + 0.62)}] }
        puts "DEVX $nm [fmt $xc] [fmt $yc]"
        place_dev $nm $xc $yc $flip
        set sx [expr {$flip ? -1 : 1}]
        set xd [expr {$xc - $sx*($l/2.0 + 0.19)}]
        set xs [expr {$xc + $sx*($l/2.0 + 0.19)}]
        # MID: a source/drain vertical of a signal net jogs JOG outwards (metal2 stub at the contact)
        # (the stub as tall as the contact's metal2: no notch between the contact and the vertical)
        set xd0 $xd; set xs0 $xs
        if {$chsd eq "MID"} {
            set hs [expr {max(0.2, $w/2.0)}]
            foreach v {xd xs} r {d s} n [list $dr $s] o [list [expr {-$sx}] $sx] {
                if {$n in {vss vdd} || [sdch $chsd $n] ne "MID"} continue
                set x0 [set $v]; set $v [expr {$x0 + $o*[jogof $nm $r]}]
                R metal2 [expr {min($x0, [set $v]) - 0.1}] [expr {$yc-$hs}] [expr {max($x0, [set $v]) + 0.1}] [expr {$yc+$hs}]
            }
        }
        set yg [expr {$yc - $dir*($w/2.0 + 0.22)}]
        lappend terms [list [sdch $chsd $dr] $dr $xd $yc sd 0] [list [sdch $chsd $s] $s $xs $yc sd 0] [list $chg $g $xc $yg g [expr {-$dir}]]
        if {$w < 0.5} {
            # narrow device: source/drain metal1 (0.3 x 0.21 um) widened outwards to 0.43 x 0.22 um (M1 area 0.09)
            foreach {xp o} [list $xd0 [expr {-$sx}] $xs0 $sx] {
                R metal1 [expr {min($xp - $o*0.15, $xp + $o*0.28)}] [expr {$yc-0.11}] [expr {max($xp - $o*0.15, $xp + $o*0.28)}] [expr {$yc+0.11}]
            }
        }
        # the unused gate pad on the source/drain side: metal1 widened away from the diffusion (M1 area)
        set yu [expr {$yc + $dir*($w/2.0 + 0.22)}]
        R metal1 [expr {$xc-0.25}] [expr {min($yu - $dir*0.08, $yu + $dir*0.2)}] [expr {$xc+0.25}] [expr {max($yu - $dir*0.08, $yu + $dir*0.2)}]
    }
}

# ---------------------------------------------------------------- y plan (channel heights from the track count)
# tracks are assigned after the x of every terminal and connector is known; the y plan needs the track counts, so
# the channels are packed first (pack_channel), then the rows placed.
set h0 [row_h $ROW0]; set h1 [row_h $ROW1]; set h2 [row_h $ROW2]
# x of all terminals first (a dry run of the row placement), to pack the channels
# -> {channel net x side}, side = the row (MID: 1 from below, 2 from above)
proc dry_terms {row side chsd chg} {
    global DEV
    set out {}
    foreach e [row_x $row] {
        lassign $e nm flip xc
        lassign $DEV($nm) name t dr g s b w l ng
        set sx [expr {$flip ? -1 : 1}]
        set jd [expr {[sdch $chsd $dr] eq "MID" && $dr ni {vss vdd} ? [jogof $nm d] : 0.0}]
        set js [expr {[sdch $chsd $s] eq "MID" && $s ni {vss vdd} ? [jogof $nm s] : 0.0}]
        lappend out [list [sdch $chsd $dr] $dr [expr {$xc - $sx*($l/2.0 + 0.19 + $jd)}] $side] [list [sdch $chsd $s] $s [expr {$xc + $sx*($l/2.0 + 0.19 + $js)}] $side] \
            [list $chg $g $xc $side]
    }
    return $out
}
set dry [concat [dry_terms $ROW0 0 SD0 G0] [dry_terms $ROW1 1 MID MID] [dry_terms $ROW2 2 MID MID]]
set CHANNELS {G0 SD0 LOW1 MID}   ;# bottom to top
# supplies go to the strips, not to tracks (row 0's and row 1's vss below the row, row 2's vdd above it)
proc onstrip {ch n} { return [expr {($n eq "vss" && $ch in {SD0 MID}) || ($n eq "vdd" && $ch eq "MID")}] }
# x extent of the rows (for the pins at the edges)
set XL 1e9; set XR -1e9
foreach t $dry { set XL [expr {min($XL, [lindex $t 2])}]; set XR [expr {max($XR, [lindex $t 2])}] }
set XL [expr {$XL - 2.6}]; set XR [expr {$XR + 2.6}]
# pins: edge per pin net and channel whose track is extended
set PINEDGE {inp {G0 B} inn {G0 B} clk {MID L} pd {MID L} q {MID R} qb {MID R}}
# the inputs leave downwards on metal4 at mirrored columns near the axis
set XPINB(inp) 1.0; set XPINB(inn) -1.0

# per net per channel: x list
# MIDT: the terminals in MID {net x side} (vertical constraints of the channel)
set MIDT {}
foreach t $dry {
    lassign $t ch n x side
    if {[onstrip $ch $n] || $ch eq "STRAP"} continue
    lappend NX($ch,$n) $x
    if {$ch eq "MID"} { lappend MIDT [list $n $x $side] }
}
# CT: tl connects to it from the channel MID (its top plate on a metal4 connector), see below
set nets {}
foreach k [array names NX] { lappend nets [lindex [split $k ,] 1] }
set nets [lsort -unique $nets]

# the core is mirror-symmetric about x = 0: the "p" half (inn, dp, xp, opb, sp, qb) left, the "n" half right
set PAIRS {inp inn dn dp xp xn opb onb}
# differential pairs: MIRROR = tracks and connectors at mirrored x (terminals mirrored); EQUAL = both tracks of a
# channel over the union of their spans (same length, same coupling to the nets they cross); SYMM = nets that move
# while the core decides (stage-2 tail t2, go, sx); the other nets (clocks, tl) join their channels outside the
# core (|x| > XCORE), so their columns stay away from the pairs': tracks symmetric about the axis, connector on the axis (or a
# mirrored pair of connectors), so that they couple equally into both halves of every pair
foreach {a b} $PAIRS { set MIRROR($a) $b; set MIRROR($b) $a }
set EQUAL {}
# preferred columns of the pairs (the pair's second net takes the mirror of the first's); EQUAL pairs too
array set PREFX {dp -2.0 dn 2.0 opb -3.5 onb 3.5}
foreach {a b} [concat $PAIRS $EQUAL] { set PARTNER($a) $b; set PARTNER($b) $a }
set SYMM {t2 go sx}
set XCORE 6.0
set SYMCORE {clki clkb}
# ---------------------------------------------------------------- connectors (metal4) for nets in several channels
set M4 {}   ;# used metal4 columns {x chlo chhi}
proc chidx {ch} { global CHANNELS; return [lsearch $CHANNELS $ch] }
# metal4 columns: M4SP apart (their mutual coupling: the clock columns switch in opposite directions), 1.5 um next to
# a sensitive net's column
set M4SP 1.5
proc m4_free {x lo hi {n ""}} {
    global M4 SENSITIVE M4SP
    set sn [expr {[lsearch $SENSITIVE $n] >= 0}]
    foreach u $M4 {
        lassign $u ux ul uh un
        set d [expr {($sn || [lsearch $SENSITIVE $un] >= 0) && $un ne $n ? 1.5 : $M4SP}]
        if {abs($ux - $x) < $d && !($hi < $ul || $lo > $uh)} { return 0 }
    }
    return 1
}
proc m4_alloc {xwant lo hi n} {
    global M4
    for {set k 0} {$k < 200} {incr k} {
        foreach s {1 -1} {
            set x [expr {$xwant + $s*0.5*$k}]
            if {[m4_free $x $lo $hi $n]} { lappend M4 [list $x $lo $hi $n]; return $x }
        }
    }
    error "no metal4 column near $xwant"
}
# a symmetric net: x = 0 if free, else the nearest mirrored pair of free columns -> list of columns
proc m4_alloc_sym {lo hi n} {
    global M4
    if {[m4_free 0.0 $lo $hi $n]} { lappend M4 [list 0.0 $lo $hi $n]; return [list 0.0] }
    for {set k 1} {$k < 200} {incr k} {
        set x [expr {0.5*$k}]
        if {[m4_free $x $lo $hi $n] && [m4_free -$x $lo $hi $n]} {
            lappend M4 [list $x $lo $hi $n] [list -$x $lo $hi $n]; return [list -$x $x]
        }
    }
    error "no symmetric metal4 columns"
}
# the input pins' columns first
foreach {n e} $PINEDGE {
    lassign $e ch side
    if {$side eq "B"} { lappend M4 [list $XPINB($n) -1 [chidx $ch] $n]; lappend NX($ch,$n) $XPINB($n) }
}
# tl also goes up to the tail cap CT above the n-tap strip: its connector runs to the top
set CONN {}   ;# {net x chlo chhi}
# core nets first (pairs, symmetric nets), then the rest
set order {}
foreach n {dp dn opb onb} { if {[lsearch $nets $n] >= 0} { lappend order $n } }
foreach n $nets { if {([info exists PARTNER($n)] || [lsearch $SYMM $n] >= 0) && [lsearch $order $n] < 0} { lappend order $n } }
foreach n $nets { if {[lsearch $order $n] < 0} { lappend order $n } }
foreach n $order {
    set chs {}; set xs {}
    foreach ch $CHANNELS { if {[info exists NX($ch,$n)]} { lappend chs [chidx $ch]; lappend xs {*}$NX($ch,$n) } }
    if {$n eq "tl"} { lappend chs [llength $CHANNELS] }
    if {[llength $chs] < 2} continue
    set lo [tcl::mathfunc::min {*}$chs]; set hi [tcl::mathfunc::max {*}$chs]
    set xs [lsort -real $xs]
    set xm [lindex $xs [expr {[llength $xs]/2}]]
    if {[lsearch $SYMM $n] >= 0} {
        set cols [m4_alloc_sym $lo $hi $n]
    } else {
        # pairs: columns at a preferred x inside the mirrored core (over mirrored devices in every row)
        if {[info exists PREFX($n)]} { set xm $PREFX($n) }
        # the second net of a mirror pair takes the mirrored column of the first one's
        if {[info exists PARTNER($n)] && [info exists XCONN($PARTNER($n))]} {
            set xm [expr {-$XCONN($PARTNER($n))}]
            if {![m4_free $xm $lo $hi $n]} { error "mirror column $xm of $n taken" }
        } elseif {[info exists PARTNER($n)]} {
            # the first one: a column whose mirror is free too
            set k 0
            while {!(abs($xm + 0.5*$k) >= 0.75 && [m4_free [expr {$xm + 0.5*$k}] $lo $hi $n] && [m4_free [expr {-($xm + 0.5*$k)}] $lo $hi $n])} {
                set k [expr {$k > 0 ? -$k : 1 - $k}]
            }
            set xm [expr {$xm + 0.5*$k}]
        }
        if {![info exists MIRROR($n)] && ![info exists PREFX($n)] && [lsearch $SYMCORE $n] >= 0} {
            # outside the core if the net reaches there: the end of its span nearer to the edge
            set xa [lindex $xs 0]; set xb [lindex $xs end]
            if {$xa < -$XCORE} { set xm [expr {max($xa, -$XCORE - 1.0)}] } elseif {$xb > $XCORE} { set xm [expr {min($xb, $XCORE + 1.0)}] }
        }
        set cols [list [m4_alloc $xm $lo $hi $n]]
    }
    set XCONN($n) [lindex $cols 0]
    foreach x $cols {
        lappend CONN [list $n $x $lo $hi]
        for {set i $lo} {$i <= $hi} {incr i} {
            set ch [lindex $CHANNELS $i]
            if {[info exists NX($ch,$n)]} { lappend NX($ch,$n) $x }
        }
    }
}
# pair and symmetric spans
foreach ch $CHANNELS {
    foreach {a b} $PAIRS {
        if {![info exists NX($ch,$a)] || ![info exists NX($ch,$b)]} continue
        set xa $NX($ch,$a); set xb $NX($ch,$b)
        foreach x $xb { lappend NX($ch,$a) [expr {-$x}] }
        foreach x $xa { lappend NX($ch,$b) [expr {-$x}] }
    }
    foreach {a b} $EQUAL {
        if {![info exists NX($ch,$a)] || ![info exists NX($ch,$b)]} continue
        set xa $NX($ch,$a); set xb $NX($ch,$b)
        lappend NX($ch,$a) {*}$xb; lappend NX($ch,$b) {*}$xa
    }
    foreach n $SYMM {
        if {![info exists NX($ch,$n)]} continue
        foreach x $NX($ch,$n) { lappend NX($ch,$n) [expr {-$x}] }
    }
    # clocks: the part of a track inside the core is made symmetric (their edges then kick both halves alike)
    foreach n $SYMCORE {
        if {![info exists NX($ch,$n)]} continue
        set xs [lsort -real $NX($ch,$n)]
        set a [lindex $xs 0]; set b [lindex $xs end]
        if {$b < -$XCORE || $a > $XCORE} continue
        lappend NX($ch,$n) [expr {-min($b, $XCORE)}] [expr {-max($a, -$XCORE)}]
    }
}
# pin extensions to the left / right edge
foreach {n e} $PINEDGE {
    lassign $e ch side
    if {$side ne "B"} { lappend NX($ch,$n) [expr {$side eq "L" ? $XL : $XR}] }
}
# ---------------------------------------------------------------- track assignment (left edge), per channel
# a sensitive net gets a track of its own; tracks next to it are SP away. Returns track offsets; TK(ch,net) = index
# The sensitive nets (pairs) get the tracks next to the row, in pair order, each pair on adjacent tracks: the
# verticals of the other nets then cross both tracks of a pair at the same x (equal coupling), and the pair's own
# verticals cross no other track. The other nets share tracks by left-edge packing.
proc pack_channel {ch} {
    global NX SENSITIVE TK TP SP SPB OFFS LENC MIRROR
    set iv {}; set sens {}
    foreach k [array names NX $ch,*] {
        set n [lindex [split $k ,] 1]
        set xs [lsort -real $NX($k)]
        if {[lsearch $SENSITIVE $n] >= 0} continue
        lappend iv [list $n [lindex $xs 0] [lindex $xs end]]
    }
    foreach n $SENSITIVE { if {[info exists NX($ch,$n)]} { lappend sens $n } }
    set iv [lsort -real -index 1 $iv]
    set tracks {}   ;# {lastend sensitive}
    global TWIST
    if {[dict exists $TWIST $ch]} {
        foreach n [dict get $TWIST $ch] { set TK($ch,$n) 1 }
        set tracks [list [list 1e9 1] [list 1e9 1]]
    }
    foreach n $sens {
        if {[info exists TK($ch,$n)]} continue
        set TK($ch,$n) [llength $tracks]
        # the two halves of a mirrored pair share one track when their spans are apart (one left, one right)
        set m [expr {[info exists MIRROR($n)] ? $MIRROR($n) : ""}]
        if {$m ne "" && [info exists NX($ch,$m)]} {
            set xa [lsort -real $NX($ch,$n)]; set xb [lsort -real $NX($ch,$m)]
            if {[lindex $xa end] < [lindex $xb 0] - 0.9 || [lindex $xb end] < [lindex $xa 0] - 0.9} {
                set TK($ch,$m) [llength $tracks]
            }
        }
        lappend tracks [list 1e9 1]
    }
    foreach i $iv {
        lassign $i n a b
        set k 0; set placed 0
        foreach t $tracks {
            lassign $t last ts
            if {!$ts && $a - $last >= 0.9} {
                lset tracks $k [list $b 0]; set TK($ch,$n) $k; set placed 1; break
            }
            incr k
        }
        if {!$placed} { lappend tracks [list $b 0]; set TK($ch,$n) [expr {[llength $tracks]-1}] }
    }
    # offsets from the row side
    set o {}; set y 0.0; set prev 0
    foreach t $tracks {
        set s [lindex $t 1]
        # the sensitive block ends SPB away from the first other track
        if {[llength $o]} { set y [expr {$y + (($prev && !$s) ? $SPB : (($s || $prev) ? $SP : $TP))}] }
        lappend o $y; set prev $s
    }
    set OFFS($ch) $o
    set LENC($ch) [expr {[llength $o] ? $y : 0.0}]
}
# MID: row 1 (nmos) below, row 2 (pmos) above; a terminal's metal2 vertical runs from its row to its net's track, so
# where a row-1 terminal of net a and a row-2 terminal of net b share a column (|dx| < 0.42), a's track must lie
# below b's (vertical constraint). Tracks are filled from the bottom: nets with row-1 terminals only, then nets of
# both rows (in constraint order), then row-2-only nets; a sensitive net gets a track of its own (a mirror pair shares
# one when the two spans are apart); the other ready nets are packed by left edge in the order of their share of
# row-2 terminals. Pitch: TP, SP next to a sensitive track, AVP between tracks holding nets of AVOID (opposite
# edges) whose spans overlap.
# the pairs' tracks in this order (xp/xn and dn/dp tracks either side of opb, onb: their neighbours mirror pairs)
set MIDSENS {xp xn opb onb dn dp}
set AVOID {clkb clki clkb sp clkb sn q qb clki sp clki sn sx t2}
set AVP 1.5
proc spans_overlap {a b} {
    global NX
    set xa [lsort -real $NX(MID,$a)]; set xb [lsort -real $NX(MID,$b)]
    return [expr {!([lindex $xa end] < [lindex $xb 0] - 0.5 || [lindex $xb end] < [lindex $xa 0] - 0.5)}]
}
proc pack_mid {} {
    global NX MIDT SENSITIVE MIRROR TK OFFS LENC TP SP AVOID AVP MIDTRK
    set ch MID
    set nets {}
    foreach k [array names NX MID,*] {
        set n [lindex [split $k ,] 1]; lappend nets $n
        set xs [lsort -real $NX($k)]; set A($n) [lindex $xs 0]; set B($n) [lindex $xs end]
        set c1($n) 0; set c2($n) 0; set pred($n) {}
    }
    foreach t $MIDT { lassign $t n x side; incr c$side\($n) }
    foreach n $nets {
        set cls($n) [expr {$c2($n) == 0 ? 0 : ($c1($n) == 0 ? 2 : 1)}]
        set frac($n) [expr {($c1($n) + $c2($n)) ? double($c2($n))/($c1($n) + $c2($n)) : 0.5}]
    }
    foreach a $MIDT {
        lassign $a na xa sa; if {$sa != 1} continue
        foreach b $MIDT {
            lassign $b nb xb sb
            if {$sb != 2 || $na eq $nb || abs($xa - $xb) >= 0.42} continue
            if {[lsearch $pred($nb) $na] < 0} { lappend pred($nb) $na; puts "VCG $na < $nb at [fmt $xa]" }
        }
    }
    # the pairs' tracks form one block (MIDSENS order, consecutive tracks): it is placed as soon as every member's
    # constraints are met; until then the tracks below it take the ready other nets, its ancestors first
    set blk {}; foreach n $::MIDSENS { if {[lsearch $nets $n] >= 0} { lappend blk $n } }
    set anc {}; set front $blk
    while {[llength $front]} {
        set nf {}
        foreach n $front { foreach p $pred($n) { if {[lsearch $anc $p] < 0 && [lsearch $blk $p] < 0} { lappend anc $p; lappend nf $p } } }
        set front $nf
    }
    set tracks {}; set done {}; set blkdone [expr {![llength $blk]}]
    foreach c {0 1 2} {
        while 1 {
            set ready {}
            foreach n $nets {
                if {$cls($n) != $c || [lsearch $done $n] >= 0} continue
                set ok 1; foreach p $pred($n) { if {[lsearch $done $p] < 0 && [lsearch $blk $p] < 0} { set ok 0 } }
                if {[lsearch $blk $n] < 0} { foreach p $pred($n) { if {[lsearch $blk $p] >= 0 && !$blkdone} { set ok 0 } } }
                if {$ok} { lappend ready $n }
            }
            set bready 0
            if {!$blkdone && $c == 1} {
                set bready 1
                foreach n $blk { if {[lsearch $ready $n] < 0} { set bready 0 } }
            }
            if {$bready} {
                foreach n $blk {
                    if {[lsearch $done $n] >= 0} continue
                    set tr [list $n]
                    set m [expr {[info exists MIRROR($n)] ? $MIRROR($n) : ""}]
                    if {$m ne "" && [lsearch $blk $m] >= 0 && ($B($n) < $A($m) - 0.9 || $B($m) < $A($n) - 0.9)} { lappend tr $m }
                    foreach x $tr { set TK($ch,$x) [llength $tracks]; lappend done $x }
                    lappend tracks $tr
                }
                set blkdone 1
                continue
            }
            set cand {}
            foreach n $ready { if {[lsearch $blk $n] < 0} { lappend cand [list $n [expr {([lsearch $anc $n] >= 0 ? 0 : 10) + $frac($n)}] $A($n)] } }
            if {![llength $cand]} break
            set cand [lsort -real -index 2 $cand]
            set cand [lsort -real -index 1 $cand]
            set tr {}
            foreach e $cand {
                set n [lindex $e 0]; set ok 1
                foreach o $tr { if {!($B($o) < $A($n) - 0.9 || $B($n) < $A($o) - 0.9)} { set ok 0 } }
                if {$ok} { lappend tr $n }
            }
            foreach n $tr { set TK($ch,$n) [llength $tracks]; lappend done $n }
            lappend tracks $tr
        }
    }
    foreach n $nets { if {[lsearch $done $n] < 0} { puts "LAYOUT ERROR: MID net $n not placed (constraint cycle)"; set TK($ch,$n) 0 } }
    set o {}; set y 0.0; set prev {}
    foreach tr $tracks {
        if {[llength $o]} {
            set p $TP
            foreach a $tr { foreach b $prev {
                set sa [expr {[lsearch $SENSITIVE $a] >= 0}]; set sb [expr {[lsearch $SENSITIVE $b] >= 0}]
                if {$sa || $sb} { set p [expr {max($p, $sa && $sb ? $SP : $::SPB)}] }
                foreach {u v} $AVOID {
                    if {(($a eq $u && $b eq $v) || ($a eq $v && $b eq $u)) && [spans_overlap $a $b]} { set p [expr {max($p, $AVP)}] }
                }
            } }
            set y [expr {$y + $p}]
        }
        lappend o $y; set prev $tr
    }
    set OFFS($ch) $o
    set LENC($ch) [expr {[llength $o] ? $y : 0.0}]
    set MIDTRK $tracks
    set k 0; foreach tr $tracks { puts "MIDTRACK $k [fmt [lindex $o $k]] $tr"; incr k }
}
# G0 lies below row 0 (track 0 at the top), SD0 above it and MID above row 1 (track 0 at the bottom)
array set ROWABOVE {G0 1 SD0 0 LOW1 1 MID 0}
pack_channel G0; pack_channel SD0; pack_channel LOW1; pack_mid

# ---------------------------------------------------------------- y plan
# channel origin -> track k at ybase(ch) + offset; the channel occupies [ybase - 0.4, ybase + LENC + 0.4]
set y 0.0
set ybase(G0) $y;  set y [expr {$y + $LENC(G0) + 0.8 + $h0}]
set yr0 $y;        set y [expr {$y + $h0}]
set ystrip0 [expr {$y + 0.4}]; set y [expr {$ystrip0 + 0.9}]
set ybase(SD0) $y; set y [expr {$y + $LENC(SD0) + 0.6}]
set ybase(LOW1) $y; set y [expr {$y + $LENC(LOW1) + 0.5}]
# row 1 between its substrate-tap strip (below) and MID; its devices aligned to the row's top edge (gate pads)
set ystrip1 [expr {$y + 0.25}]; set y [expr {$ystrip1 + 0.4}]
set ytop1 [expr {$y + 2*$h1}]; set y [expr {$ytop1 + 0.3}]
set ybase(MID) $y; set y [expr {$y + $LENC(MID) + 0.3}]
# row 2 between MID and its n-tap strip (above); its devices aligned to the row's bottom edge
set ybot2 $y;      set y [expr {$ybot2 + 2*$h2}]
set ystrip2 [expr {$y + 0.4}]; set y [expr {$ystrip2 + 0.9}]
set ytop $y
# tail cap above the n-tap strip; the input pins at the bottom edge
foreach d $DEVICES { if {[lindex $d 1] eq "c"} { set YCT [expr {$ytop + 1.4 + [lindex $d 5]/2.0}] } }
set YPINB -0.35
# a twisted net's track at x: X near (track 0) for x < 0, far (track 1) for x > 0; Y the other way
# y of track k of a channel (track 0 next to the row)
proc ytrk {ch k} {
    global ybase OFFS LENC ROWABOVE
    set o [lindex $OFFS($ch) $k]
    return [expr {$ROWABOVE($ch) ? $ybase($ch) + $LENC($ch) - $o : $ybase($ch) + $o}]
}
proc ytwist {ch n x} {
    set near [expr {($n eq [lindex [dict get $::TWIST $ch] 0]) == ($x < 0)}]
    return [ytrk $ch [expr {$near ? 0 : 1}]]
}
proc ytrack {ch n} { return [ytrk $ch $::TK($ch,$n)] }
puts "PLAN tracks G0 [llength $OFFS(G0)] SD0 [llength $OFFS(SD0)] LOW1 [llength $OFFS(LOW1)] MID [llength $OFFS(MID)] ([fmt $LENC(MID)] um) top [fmt $ytop]"

# ---------------------------------------------------------------- devices
build_row $ROW0 $yr0 -1 SD0 G0
build_row $ROW1 $ytop1 1 MID MID 1
build_row $ROW2 $ybot2 -1 MID MID 1

# ---------------------------------------------------------------- strips (tap diffusion + contact + metal1)
proc strip {kind yc x1 x2} {
    if {$kind eq "p"} { set d hvpsubdiff; set c hvpsubdiffcont } else { set d hvnsubdiff; set c hvnsubdiffcont }
    R $d $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    R $c [expr {$x1 + 0.1}] [expr {$yc - 0.08}] [expr {$x2 - 0.1}] [expr {$yc + 0.08}]
    R metal1 $x1 [expr {$yc - 0.22}] $x2 [expr {$yc + 0.22}]
}
proc rowspan {row} {
    global DEV
    set e [row_x $row]
    set a [lindex $e 0]; set b [lindex $e end]
    return [list [expr {[lindex $a 2] - [lindex $DEV([lindex $a 0]) 7]/2.0 - 0.6}] \
                 [expr {[lindex $b 2] + [lindex $DEV([lindex $b 0]) 7]/2.0 + 0.6}]]
}
lassign [rowspan $ROW0] a0 b0; lassign [rowspan $ROW1] a1 b1; lassign [rowspan $ROW2] a2 b2
set xvl [expr {$XL + 0.5}]    ;# metal1 bar joining the vss strips, left of the rows
strip p $ystrip0 [expr {$xvl - 0.3}] $b0
strip p $ystrip1 [expr {$xvl - 0.3}] $b1
strip n $ystrip2 [expr {$xvl - 0.3}] $b2
# nwell over row 2 and its strip (0.62 enclosure of the tap, as the kit's generator)
R nwell [expr {$xvl - 0.3 - 0.62}] [expr {$ybot2 - 0.1}] [expr {$b2 + 0.62}] [expr {$ystrip2 + 0.25 + 0.62}]

# ---------------------------------------------------------------- terminal verticals
set XMIN {}; set XMAX {}
proc via12 {x y} { V via1 $x $y 0.2; R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
foreach t $terms {
    lassign $t ch n x y kind dir
    if {$ch eq "STRAP"} { lappend STRP($n) [list $x $y]; continue }
    if {$kind eq "g"} {
        # via1 on the gate pad, 0.05 um outwards (metal1 widened outwards: V1 enclosure, M1 area), metal2 pad
        set yp [expr {$y + $dir*0.05}]
        R metal1 [expr {$x-0.25}] [expr {min($y - $dir*0.08, $y + $dir*0.25)}] [expr {$x+0.25}] [expr {max($y - $dir*0.08, $y + $dir*0.25)}]
        V via1 $x $yp 0.2
        # (MID: 0.2 um wide, the source/drain verticals of the same device pass it at 0.24 um)
        set hw [expr {$ch eq "MID" ? 0.1 : 0.14}]
        R metal2 [expr {$x-$hw}] [expr {$yp-0.145}] [expr {$x+$hw}] [expr {$yp+0.145}]
        set y $yp
    }
    if {[onstrip $ch $n]} {
        set yt [expr {$ch eq "SD0" ? $ystrip0 : ($n eq "vss" ? $ystrip1 : $ystrip2)}]
        R metal2 [expr {$x-$TW/2}] [expr {min($y,$yt)-0.15}] [expr {$x+$TW/2}] [expr {max($y,$yt)+0.15}]
        V via1 $x $yt 0.2
        continue
    }
    set yt [expr {[twisted $ch $n] ? [ytwist $ch $n $x] : [ytrack $ch $n]}]
    R metal2 [expr {$x-$TW/2}] [expr {min($y,$yt)-0.15}] [expr {$x+$TW/2}] [expr {max($y,$yt)+0.15}]
    V via2 $x $yt
}
# row straps: metal2 pad + via2 on each contact, metal3 along the row
foreach n [array names STRP] {
    set xs {}
    foreach e $STRP($n) {
        lassign $e x y
        # (0.2 x 0.76 um: M2 area 0.144 with the contact's own metal2 inside it)
        R metal2 [expr {$x-0.1}] [expr {$y-0.38}] [expr {$x+0.1}] [expr {$y+0.38}]
        V via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    R metal3 [expr {[lindex $xs 0]-0.2}] [expr {$y-$TW/2}] [expr {[lindex $xs end]+0.2}] [expr {$y+$TW/2}]
}
# ---------------------------------------------------------------- tracks (metal3, the net's own span)
foreach k [array names NX] {
    lassign [split $k ,] ch n
    if {[twisted $ch $n]} continue
    set xs [lsort -real $NX($k)]
    set yt [ytrack $ch $n]
    set TRY($n) $yt
    set xa [expr {[lindex $xs 0]-0.2}]; set xb [expr {[lindex $xs end]+0.2}]
    # M3 area 0.144 um2: at least 0.8 um long
    if {$xb - $xa < 0.8} { set xm [expr {($xa+$xb)/2.0}]; set xa [expr {$xm-0.4}]; set xb [expr {$xm+0.4}] }
    R metal3 $xa [expr {$yt-$TW/2}] $xb [expr {$yt+$TW/2}]
}
# ---------------------------------------------------------------- twisted pairs (row 0)
# both nets over the same span [-xw, xw] (the outermost terminal of either); at the axis X jogs from its near to its
# far track on metal2 at x = 0, Y crosses it on metal3 half-way between the tracks (metal2 at -/+0.6 down to / up
# from there): per net the same metal3 length and 1.0 um of metal2
dict for {ch pair} $TWIST {
    lassign $pair nx ny
    set xw 0.0
    foreach n $pair { foreach x $NX($ch,$n) { set xw [expr {max($xw, abs($x))}] } }
    set xw [expr {$xw + 0.2}]
    set yxl [ytwist $ch $nx -1]; set yxr [ytwist $ch $nx 1]
    set yyl [ytwist $ch $ny -1]; set yyr [ytwist $ch $ny 1]
    set ym [expr {($yxl + $yxr)/2.0}]
    set h [expr {$TW/2}]
    # X: left track, jog at 0, right track
    R metal3 -$xw [expr {$yxl-$h}] 0.15 [expr {$yxl+$h}]
    R metal3 -0.15 [expr {$yxr-$h}] $xw [expr {$yxr+$h}]
    R metal2 -$h [expr {min($yxl,$yxr)-0.15}] $h [expr {max($yxl,$yxr)+0.15}]
    V via2 0 $yxl; V via2 0 $yxr
    # Y: left track to -0.6, down/up to ym, across, to the right track from +0.6
    R metal3 -$xw [expr {$yyl-$h}] -0.45 [expr {$yyl+$h}]
    R metal3 0.45 [expr {$yyr-$h}] $xw [expr {$yyr+$h}]
    R metal3 -0.75 [expr {$ym-$h}] 0.75 [expr {$ym+$h}]
    R metal2 [expr {-0.6-$h}] [expr {min($yyl,$ym)-0.15}] [expr {-0.6+$h}] [expr {max($yyl,$ym)+0.15}]
    R metal2 [expr {0.6-$h}] [expr {min($yyr,$ym)-0.15}] [expr {0.6+$h}] [expr {max($yyr,$ym)+0.15}]
    V via2 -0.6 $yyl; V via2 -0.6 $ym; V via2 0.6 $ym; V via2 0.6 $yyr
    foreach n $pair { set TRY($n) [ytrack $ch $n] }
}
# ---------------------------------------------------------------- connectors
foreach c $CONN { puts "CONN $c" }
foreach k [lsort [array names NX]] { lassign [split $k ,] ch n; set xs [lsort -real $NX($k)]; puts "TRACK $ch $n [fmt [ytrack $ch $n]] [fmt [lindex $xs 0]] [fmt [lindex $xs end]]" }
foreach c $CONN {
    lassign $c n x lo hi
    set ys {}
    for {set i $lo} {$i <= $hi} {incr i} {
        set ch [lindex $CHANNELS $i]
        if {[info exists TK($ch,$n)]} { lappend ys [ytrack $ch $n] }
    }
    if {$n eq "tl"} { set CTX $x; lappend ys $YCT }
    set ys [lsort -real $ys]
    R metal4 [expr {$x-$TW/2}] [expr {[lindex $ys 0]-0.15}] [expr {$x+$TW/2}] [expr {[lindex $ys end]+0.15}]
    foreach yy $ys { if {$yy != $YCT} { V via3 $x $yy } }
}
# bottom pins: metal4 from the bottom edge up to the track
foreach {n e} $PINEDGE {
    lassign $e ch side
    if {$side ne "B"} continue
    set x $XPINB($n); set yt [ytrack $ch $n]
    # 0.3 um wide: the stub from the far G0 track to the edge is short (M4 area 0.144 um2)
    R metal4 [expr {$x-0.15}] [expr {$YPINB-0.1}] [expr {$x+0.15}] [expr {$yt+0.15}]
    V via3 $x $yt
}
# ---------------------------------------------------------------- tail capacitor above the n-tap strip
# CT left of the tl connector's column: top plate (metal6, tl) strap to the right, via5/via4 down to metal4 on the
# connector; bottom plate (metal5, vss) tab to the left, via4 ... via1 down to metal1, metal1 to the vss bar.
set xbar [expr {$xvl - 1.2}]
foreach d $DEVICES {
    if {[lindex $d 1] ne "c"} continue
    lassign $d nm t plus minus w l
    set yc $YCT
    set xt $CTX
    set xc [expr {$xt - 2.2 - $w/2.0}]
    set xb [expr {$xc - $w/2.0 - 1.3}]
    route_cap $nm $w $l $xc $yc $xb $xt
    R metal3 [expr {$xt-0.25}] [expr {$yc-0.25}] [expr {$xt+0.25}] [expr {$yc+0.25}]
    R metal3 [expr {$xb-0.25}] [expr {$yc-0.25}] [expr {$xb+0.25}] [expr {$yc+0.25}]
    V via2 $xb $yc
    R metal2 [expr {$xb-0.25}] [expr {$yc-0.25}] [expr {$xb+0.25}] [expr {$yc+0.25}]
    V via1 $xb $yc
    R metal1 [expr {min($xb-0.25, $xbar-0.3)}] [expr {$yc-0.25}] [expr {max($xb+0.25, $xbar+0.3)}] [expr {$yc+0.25}]
}
# the vss bar: strip 0 to strip 1 at xvl, then left of the nwell (xbar) up to the CT's vss tab
R metal1 [expr {$xvl - 0.3}] [expr {$ystrip0 - 0.22}] [expr {$xvl + 0.3}] [expr {$ystrip1 + 0.22}]
R metal1 [expr {$xbar - 0.3}] [expr {$ystrip1 - 0.22}] [expr {$xvl + 0.3}] [expr {$ystrip1 + 0.22}]
R metal1 [expr {$xbar - 0.3}] [expr {$ystrip1 - 0.22}] [expr {$xbar + 0.3}] [expr {$YCT + 0.25}]

# ---------------------------------------------------------------- pin pads (labels after the flattening)
via12 $xvl $ystrip0
via12 $xvl $ystrip2

select top cell
flatten -nolabels $cell
load $cell
# ---------------------------------------------------------------- pins and net labels (on the flat cell: the kit
# cells' own D/S/G labels are dropped with the flattening, so only these name nets and ports)
proc pinlabel {n layer x y} {
    box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
    label $n FreeSans 0.2 0 0 0 c $layer
}
set pi 1
foreach p $PINS {
    if {$p eq "vss"} {
        pinlabel vss metal2 $xvl $ystrip0
    } elseif {$p eq "vdd"} {
        pinlabel vdd metal2 $xvl $ystrip2
    } else {
        lassign [dict get $PINEDGE $p] ch side
        if {$side eq "B"} {
            pinlabel $p metal4 $XPINB($p) $YPINB
        } else {
            pinlabel $p metal3 [expr {$side eq "L" ? $XL : $XR}] [ytrack $ch $p]
        }
    }
    port make $pi
    incr pi
}
# internal nets named by a label on their track: the extracted netlists keep the names (pex benches probe x1.<net>)
foreach n {sx dn dp tl t2 go xp xn opb onb sp sn clki clkb} {
    if {![info exists TRY($n)]} { puts "LAYOUT ERROR: no track for internal net $n"; continue }
    foreach ch $CHANNELS { if {[info exists TK($ch,$n)]} break }
    set x0 [lindex [lsort -real $NX($ch,$n)] 0]
    if {[twisted $ch $n]} { set x0 [expr {$XCONN($n) > 0 ? $XCONN($n) + 0.8 : $XCONN($n) - 0.8}] }
    pinlabel $n metal3 $x0 [ytrack $ch $n]
}
select top cell
writeall force
gds write $cell.gds
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "comp_latch layout: $cell written ([llength $placed] transistors)"
puts "LAYOUT $cell bbox $bx1 $by1 $bx2 $by2 area_um2 [format %.1f [expr {($bx2-$bx1)*($by2-$by1)}]]"
quit -noprompt
