# comp_latch layout, drawn with the kit's device generators and routed by this script.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc comp_latch.tcl
# Run it in the output folder (build/comp_latch/layout): it writes comp_latch.mag (+ generated cells) and
# comp_latch.gds there. Env FAULT = short | open | spacing draws a planted fault (tools/signoff faults).
#
# Floor plan: row 0 (below a routing channel) holds the nmos devices, mirrored so that their gate contacts face
# away from the channel; row 1 (above) holds the pmos devices and the rest of the nmos. The input pair is
# interdigitated A B B A (M1A M2A M2B M1B), each with its own guard ring (as every device); the latch and the
# reset devices are placed as mirror pairs around the stage-2 axis. Every device terminal drops a metal2
# vertical into the channel: drain/source straight from the diffusion strip, gate and body through a
# metal3 jog to the right/left edge of the device. Each net owns one metal3 track in the channel; pins are
# labelled on their metal3 track. The tail capacitor (cap_cmim, metal5/TopMetal1) sits right of the channel.

set cell comp_latch
set fault [expr {[info exists env(FAULT)] ? $env(FAULT) : "none"}]

# name type d g s w l row   (type n/p; the bulk is vss for n, vdd for p)
set devs {
  MR3  n xp   clkb vss 0.5 0.45 0
  MR1  n op   clkb vss 0.5 0.45 0
  M9   n op   on   vss 1   0.45 0
  MT   n sx   clki tl  0.5 4    0
  M1A  n dn   inp  sx  10  4    0
  M2A  n dp   inn  sx  10  4    0
  M2B  n dp   inn  sx  10  4    0
  M1B  n dn   inp  sx  10  4    0
  MTR  n tl   clkb vss 1   0.45 0
  M10  n on   op   vss 1   0.45 0
  MR2  n on   clkb vss 0.5 0.45 0
  MR4  n xn   clkb vss 0.5 0.45 0
  MI1N n clkn clk  vss 0.5 0.45 1
  MG1N n clki pd   vss 0.5 0.45 1
  MG2N n clki clkn vss 0.5 0.45 1
  MI2N n clkb clki vss 0.5 0.45 1
  MB1N n opb  op   vss 0.5 2    1
  MS1N n q    opb  s1 0.5 1    1
  MS2N n s1   qb   vss 0.5 1    1
  MS4N n s2   q    vss 0.5 1    1
  MS3N n qb   onb  s2 0.5 1    1
  MB2N n onb  on   vss 0.5 2    1
  MI1P p clkn clk  vdd 1   0.4  1
  MG1P p g1   pd   vdd 1   0.4  1
  MG2P p clki clkn g1  1   0.4  1
  MI2P p clkb clki vdd 1   0.4  1
  M3   p dn   clki vdd 1   0.4  1
  M5   p xp   dn   vdd 4   1    1
  M7   p op   on   xp  1   0.4  1
  MB1P p opb  op   vdd 1   0.4  1
  MS1P p q    opb  vdd 0.5 1    1
  MS2P p q    qb   vdd 0.5 1    1
  MS4P p qb   q    vdd 0.5 1    1
  MS3P p qb   onb  vdd 0.5 1    1
  MB2P p onb  on   vdd 1   0.4  1
  M8   p on   op   xn  1   0.4  1
  M6   p xn   dp   vdd 4   1    1
  M4   p dp   clki vdd 1   0.4  1
}
set pins {vdd vss inp inn clk pd q qb}
set WW 0.3      ;# metal2 vertical / metal3 track width
set VP 0.4      ;# via pad (metal2/metal4 minimum area 0.144 um2)
set GAP 1.5     ;# space between device cells (hosts the gate and body verticals)
set PGAP 2.5    ;# space between an nmos and a pmos cell in row 1 (well to active)
set PITCH 0.6   ;# channel track pitch

proc um {v} { return "${v}um" }
proc rect {x0 y0 x1 y1 layer} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc via {x y layer} {
    set h [expr {$::VP/2.0}]
    rect [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $layer
}
proc vwire {x y0 y1 layer} {
    set h [expr {$::WW/2.0}]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect [expr {$x-$h}] [expr {$y0-$h}] [expr {$x+$h}] [expr {$y1+$h}] $layer
}
proc hwire {y x0 x1 layer} {
    set h [expr {$::WW/2.0}]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect [expr {$x0-$h}] [expr {$y-$h}] [expr {$x1+$h}] [expr {$y+$h}] $layer
}

load $cell
# --- generate one cell per distinct device size and read its geometry (relative bbox and port labels)
array set geo {}
proc devgeo {type w l} {
    global geo cell
    set key $type/$w/$l
    if {[info exists geo($key)]} { return $geo($key) }
    set gen [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
    box 0 0 0 0
    set inst probe_[string map {. p / _} $key]
    magic::gencell $gen $inst w $w l $l nf 1 guard 1
    select cell $inst
    set def [instance list celldef $inst]
    delete
    load $def
    select top cell
    set bb [box values]
    set labs {}
    foreach p {D G S B} { findlabel $p; lappend labs $p [lrange [box values] 0 1] }
    load $cell
    set geo($key) [list $def $bb $labs]
    return $geo($key)
}

# --- place the rows
set x(0) 0.0; set x(1) 0.0; set last(1) ""
set ymax0 0.0
foreach {nm t d g s w l row} $devs { lassign [lindex [devgeo $t $w $l] 1] bx0 by0 bx1 by1; set h [expr {$by1-$by0}]
    if {$row == 0 && $h > $ymax0} { set ymax0 $h } }
set wellgaps {}
set term {}   ;# list of {net x y row kind}: kind ds (straight), jog
set verts {}
foreach {nm t d g s w l row} $devs {
    lassign [devgeo $t $w $l] def bb labs
    lassign $bb bx0 by0 bx1 by1
    if {$row == 1 && $last(1) ne "" && $last(1) ne $t} { set x(1) [expr {$x(1) - $GAP + $PGAP}] }
    set X $x($row)
    # row 0 cells hang from the channel edge (top aligned), row 1 cells stand on y1 (set later): use Y = 0 now
    if {$row == 0} { set Y [expr {$ymax0 - ($by1-$by0)}] } else { set Y 0.0 }
    box [um $X] [um $Y] [um $X] [um $Y]
    getcell $def
    identify $nm
    if {$row == 0} { upsidedown }
    set pl($nm) [list $X $Y [expr {$X+$bx1-$bx0}] [expr {$Y+$by1-$by0}] $row $t $def]
    if {$row == 1 && $t eq "p" && $last(1) eq "p"} { lappend wellgaps [list $xprevr $X [expr {$by1-$by0}]] }
    if {$row == 1} { set xprevr [expr {$X + $bx1 - $bx0}] }
    set x($row) [expr {$X + $bx1 - $bx0 + $GAP}]
    set last($row) $t
    set tl($nm) [list $d $g $s $labs $bb]
}
set width [expr {max($x(0),$x(1)) - $GAP}]
set y0top $ymax0
set bulknet [dict create n vss p vdd]

# --- nets and channel tracks
set nets {}
foreach {nm t d g s w l row} $devs { foreach n [list $d $g $s [dict get $bulknet $t]] { if {[lsearch $nets $n] < 0} { lappend nets $n } } }
foreach n $pins { if {[lsearch $nets $n] < 0} { lappend nets $n } }
set ntr [llength $nets]
set chan0 [expr {$y0top + 1.2}]
set chan1 [expr {$chan0 + ($ntr-1)*$PITCH}]
set y1bot [expr {$chan1 + 1.2}]
set i 0
foreach n $nets { set ty($n) [expr {$chan0 + $i*$PITCH}]; incr i }

# move row 1 up onto the channel
foreach {nm t d g s w l row} $devs {
    if {$row != 1} continue
    select cell $nm
    move up [um $y1bot]
    lassign $pl($nm) X0 Y0 X1 Y1 r tt def
    set pl($nm) [list $X0 [expr {$Y0+$y1bot}] $X1 [expr {$Y1+$y1bot}] $r $tt $def]
}

# n-well bridges between neighbouring pmos cells of row 1 (one well: no NW.b1 spacing)
foreach wg $wellgaps { lassign $wg xa xb hh; rect [expr {$xa-0.3}] [expr {$y1bot+0.05}] [expr {$xb+0.3}] [expr {$y1bot+$hh-0.05}] nwell }

# --- terminals: absolute positions
set segs {}   ;# {net x ytrack yterm}
foreach {nm t d g s w l row} $devs {
    lassign $pl($nm) X0 Y0 X1 Y1
    lassign $tl($nm) dn gn sn labs bb
    lassign $bb bx0 by0 bx1 by1
    foreach {p xy} $labs { lassign $xy lx ly; set rx($p) [expr {$lx-$bx0}]; set ry($p) [expr {$ly-$by0}] }
    set H [expr {$by1-$by0}]
    if {$row == 0} { foreach p {D G S B} { set ay($p) [expr {$Y0 + $H - $ry($p)}] } } else { foreach p {D G S B} { set ay($p) [expr {$Y0 + $ry($p)}] } }
    foreach p {D G S B} { set ax($p) [expr {$X0 + $rx($p)}] }
    # drain and source: via1 on the strip, metal2 straight to the channel
    foreach {p n} [list D $dn S $sn] {
        via $ax($p) $ay($p) via1
        lappend segs [list $n $ax($p) $ay($p)]
    }
    # gate: via1+via2 on the contact (far side), metal3 jog to the right of the cell
    set xr [expr {$X1 + 0.45}]
    via $ax(G) $ay(G) via1; via $ax(G) $ay(G) via2
    hwire $ay(G) $ax(G) $xr metal3
    via $xr $ay(G) via2
    lappend segs [list $gn $xr $ay(G)]
    # body: the guard ring segment on the far side, via stack at its left end, metal3 jog left of the cell
    set inset $ry(B)
    if {$row == 0} { set yb [expr {$Y0 + $inset}] } else { set yb [expr {$Y1 - $inset}] }
    set xbl [expr {$X0 + $inset}]
    set xl [expr {$X0 - 0.45}]
    via $xbl $yb via1; via $xbl $yb via2
    hwire $yb $xbl $xl metal3
    via $xl $yb via2
    lappend segs [list [dict get $bulknet $t] $xl $yb]
}

# --- tail capacitor right of the channel
set cx0 [expr {$width + 3.0}]
set cy0 [expr {($chan0+$chan1)/2.0 - 3.6}]
box [um $cx0] [um $cy0] [um $cx0] [um $cy0]
magic::gencell sg13g2::cap_cmim CT w 6 l 6
select cell CT
lassign [box values] cbx0 cby0 cbx1 cby1
# bottom plate (metal5): via stack down to the tl track at the plate's left part
set xs [expr {$cbx0 + 1.2}]
foreach lay {via3 via4} { via $xs $ty(tl) $lay }
lappend segs [list tl $xs $ty(tl) track]
# top plate (TopMetal1 over the cap centre): strap right, TopVia1 / via4 / via3 down to the vss track
set ccx [expr {($cbx0+$cbx1)/2.0}]; set ccy [expr {($cby0+$cby1)/2.0}]
set xt [expr {$cbx1 + 2.0}]
rect [expr {$ccx-1.0}] [expr {$ccy-1.0}] [expr {$xt+0.8}] [expr {$ccy+1.0}] metal6
vwire $xt $ccy $ty(vss) metal5
set h 0.8
rect [expr {$xt-$h}] [expr {$ccy-$h}] [expr {$xt+$h}] [expr {$ccy+$h}] via5
foreach lay {via3 via4} { via $xt $ty(vss) $lay }
lappend segs [list vss $xt $ty(vss) track]

# --- channel: metal2 verticals to the tracks, metal3 tracks
foreach sg $segs {
    lassign $sg n xx yy kind
    if {$kind ne "track"} {
        vwire $xx $yy $ty($n) metal2
        via $xx $ty($n) via2
    }
    lappend xs_of($n) $xx
}
foreach n $nets {
    set xl [tcl::mathfunc::min {*}$xs_of($n) 0.0]
    set xr [tcl::mathfunc::max {*}$xs_of($n)]
    if {[lsearch $pins $n] >= 0} { set xl [expr {-2.0}] }
    hwire $ty($n) $xl $xr metal3
    set trx0($n) $xl
}
# --- pins: labels on the metal3 tracks at the left end
foreach n $pins {
    box [um [expr {$trx0($n)-0.1}]] [um [expr {$ty($n)-0.1}]] [um [expr {$trx0($n)+0.1}]] [um [expr {$ty($n)+0.1}]]
    label $n c metal3
    port make
}

# internal nets named on their tracks (plain labels, not ports): benches probe them in the extracted view
foreach n {sx dn dp op on} {
    box [um [expr {$trx0($n)+0.2}]] [um [expr {$ty($n)-0.1}]] [um [expr {$trx0($n)+0.4}]] [um [expr {$ty($n)+0.1}]]
    label $n c metal3
}

# --- planted faults (layout copies only; see tools/signoff)
switch $fault {
    short {
        # metal3 bridge between the op and on tracks (adjacent or not: a vertical strap at the left end)
        set xa [expr {-1.2}]
        vwire $xa $ty(op) $ty(on) metal3
        hwire $ty(op) $xa 0.5 metal3
        hwire $ty(on) $xa 0.5 metal3
    }
    open {
        # cut the dn track in the middle of its span
        set xm [expr {($trx0(dn) + [tcl::mathfunc::max {*}$xs_of(dn)])/2.0}]
        set xm [expr {[lindex [lsort -real $xs_of(dn)] 1] + 0.5}]
        box [um [expr {$xm}]] [um [expr {$ty(dn)-0.3}]] [um [expr {$xm+0.3}]] [um [expr {$ty(dn)+0.3}]]
        erase metal3
    }
    spacing {
        # a metal1 island 0.1 um from another one (Metal1 space rule 0.18 um)
        set xa [expr {$width + 1.0}]
        rect $xa [expr {$chan0}] [expr {$xa+0.5}] [expr {$chan0+0.5}] metal1
        rect [expr {$xa+0.6}] [expr {$chan0}] [expr {$xa+1.1}] [expr {$chan0+0.5}] metal1
    }
}

select top cell
puts "LAYOUT bbox [box values] area_um2 [expr {([lindex [box values] 2]-[lindex [box values] 0])*([lindex [box values] 3]-[lindex [box values] 1])}]"
writeall force
gds write $cell.gds
quit -noprompt
