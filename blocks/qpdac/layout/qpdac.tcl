# qpdac layout (Magic, IHP SG13G2), generated from the device table ../qpdac_devices.tcl.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc qpdac.tcl
# Run it in the output folder (build/qpdac/layout): it writes qpdac.mag, the generated device cells and qpdac.gds.
# Environment: QPDAC_TABLE (device table, default ../qpdac_devices.tcl next to this script), QPDAC_CELL (top cell
# name, default qpdac).
#
# Floor plan (y grows upwards; the router is tools/layout/tile.tcl):
#   capacitor array  3 x 6 unit cap_cmim: the p half's 3 x 3 block left, the n half's mirrored right
#   channel 6        capacitor plate lanes (top) | vcm shield | nmos gate lanes of tile S (g_*) and vss
#   tile S           the switches: nmos row over pmos row, each transmission gate one column (its two source/drain
#                    verticals join the nmos and the pmos directly); the p half's 16 switches left of the axis, the
#                    n half's mirrored right of it, under their capacitors
#   channel 5        the switched-capacitor nodes (na nb ma mb nk mk vin vout vcm) of both halves on shared lanes
#   channel 4        pmos gate lanes of tile S (gb_*), vdd
#   tile D2, D1      the drivers (delay chains, non-overlap gates, buffers), an inverter / a NAND input / a NOR input
#                    per column
#   trunk column     left of the tiles: the pins and the nets that cross tiles (vinn, voutn on the right)
set here [file dirname [file normalize [info script]]]
set table [expr {[info exists env(QPDAC_TABLE)] ? $env(QPDAC_TABLE) : "$here/../qpdac_devices.tcl"}]
set cell  [expr {[info exists env(QPDAC_CELL)] ? $env(QPDAC_CELL) : "qpdac"}]
source $table
# tools/layout/route.tcl (fmt R V route_begin route_cap) and tile.tcl: in the first folder upwards from this script
# (or, for a copy of the script elsewhere, from the run folder under build/) that has them, i.e. the repository root
foreach root [list $here [pwd]] {
    while {![file exists $root/tools/layout/tile.tcl] && [file dirname $root] ne $root} { set root [file dirname $root] }
    if {[file exists $root/tools/layout/tile.tcl]} break
}
source $root/tools/layout/route.tcl
source $root/tools/layout/tile.tcl

route_begin $cell

set TW 0.2      ;# metal2/metal3 wire width
set TP 0.5      ;# lane pitch
set SP 2.0      ;# lane pitch next to a switched-capacitor node (a vcm shield in the middle)
set SENSITIVE {}
foreach h {p n} { foreach x {na ma nb mb nk0 nk1 mk0 mk1 vout vin} { lappend SENSITIVE $x$h } }
if {[info exists EXTRA_SENSITIVE]} { lappend SENSITIVE {*}$EXTRA_SENSITIVE }
set RIGHTPINS {vinn voutn}

# ---------------------------------------------------------------- columns
# the n and p device of a column: same name but for N/P (inverter, switch: xN/xP; NAND/NOR input: xNA/xPA)
set nmos {}; set pmos {}; set caps {}
foreach d $DEVICES {
    switch [lindex $d 1] { n { lappend nmos $d } p { lappend pmos $d } c { lappend caps $d } }
}
proc colkey {name} {
    if {[regexp {^(.*)[NP]([A-C])$} $name -> a b]} { return $a$b }
    return [string range $name 0 end-1]
}
foreach d $pmos { set PDEV([colkey [lindex $d 0]]) $d }
set cols {}
foreach d $nmos {
    set k [colkey [lindex $d 0]]
    if {![info exists PDEV($k)]} { puts "LAYOUT ERROR: no pmos for [lindex $d 0]"; continue }
    lappend cols [list $k $d $PDEV($k)]
}
# switches by half (table order), the drivers
set swp {}; set swn {}; set drv {}
foreach c $cols {
    set k [lindex $c 0]
    if {[regexp {^(SW|DM).*p$} $k]} { lappend swp $c } elseif {[regexp {^(SW|DM).*n$} $k]} { lappend swn $c } else { lappend drv $c }
}
# the n half mirrored: reverse order, drain and source exchanged (the same device seen in a mirror)
proc mirror {d} { lassign $d nm t dr g s b w l ng; return [list $nm $t $s $g $dr $b $w $l $ng] }
set colS {}
foreach c $swp { lappend colS [list [lindex $c 1] [lindex $c 2]] }
set SGAP 3.0
if {[llength $swp]} { lappend colS +$SGAP }
foreach c [lreverse $swn] { lappend colS [list [mirror [lindex $c 1]] [mirror [lindex $c 2]] m] }
# the axis of the halves (tile S from x = 0): every tile, the capacitor array and the trunk columns are centred on it
set pcols {}
foreach c $swp { lappend pcols [list [lindex $c 1] [lindex $c 2]] }
set AXIS [expr {[llength $swp] ? [tl_width $pcols] + (1.0 + $SGAP)/2.0 : 0.0}]
# a net of the p half and its mirror image in the n half: the same lane, mirrored spines
foreach x {na ma nb mb nk0 nk1 mk0 mk1 vout vin} { set MIRRORNET(${x}p) ${x}n; set MIRRORNET(${x}n) ${x}p }
# the T switch joins C_a's and C_b's top plates: a vcm shield between its two verticals (na to nb 1.16 fF without it:
# while S charges C_a, the floating C_b takes 1 % of na's step, the sharing ratio becomes 0.505, DNL 0.53 LSB at
# 31/32, pex, tt)
set SHIELDCOL {nap nbp nan nbn}
# the trunk columns from the inside out: the analogue pins next to the tiles (vinp voutp left, vinn voutn right at
# the same distance), then vcm, the supplies and the digital nets
set TRUNKFIRST {vinp voutp vinn voutn vcm vss vdd}
# drivers in two tiles of about equal length, table order (each chain next to its gates)
set wsum 0.0
foreach c $drv { set wsum [expr {$wsum + [lindex $c 1 7] + 2.4}] }
set colD1 {}; set colD2 {}; set acc 0.0
foreach c $drv {
    set w [expr {[lindex $c 1 7] + 2.4}]
    if {$acc + $w/2 < $wsum/2} { lappend colD1 [list [lindex $c 1] [lindex $c 2]] } else { lappend colD2 [list [lindex $c 1] [lindex $c 2]] }
    set acc [expr {$acc + $w}]
}

# ---------------------------------------------------------------- tiles, bottom up
set ntile 0
if {[llength $colD1]} {
    tl_tile D1 [expr {$AXIS - [tl_width $colD1]/2.0}] n $colD1
    tl_tile D2 [expr {$AXIS - [tl_width $colD2]/2.0}] p $colD2
    set ntile 2
}
if {[llength $colS]} { tl_tile S 0.0 n $colS; incr ntile }
tl_terms

# ---------------------------------------------------------------- capacitor array (x only here; y after the plan)
# 3 rows x 6 columns: the p half's 3 x 3 block on the left, the n half's block mirrored on the right (symmetric about
# the tile S axis): middle row C_a C_b C_k0 | C_k0 C_b C_a, the 2-unit bank bit above and below C_k0 (common centroid
# with bit 0), dummies above and below C_a and C_b. Each unit's bottom-plate tab leaves left, its top-plate strap
# right, staggered by row; both drop on metal2 to their lanes in the top channel.
set CPX 16.0                  ;# column pitch
set CPY 11.0                  ;# row pitch
set CG  8.0                   ;# extra space at the axis (the two halves' bank bit 1 columns: nk1p to mk1n 0.47 fF at 2 um)
set order {CD1p CD2p CK1Ap CK1An CD2n CD1n CAp CBp CK0p CK0n CBn CAn CD3p CD4p CK1Bp CK1Bn CD4n CD3n}
if {[llength $caps] != 18} { set order {}; foreach d $caps { lappend order [lindex $d 0] } }
set ncol [expr {min(6, [llength $order])}]
set ax $AXIS

set k 0
foreach nm $order {
    set col [expr {$k % 6}]; set row [expr {$k / 6}]
    set cx($nm) [expr {$ax + ($col - ($ncol - 1)/2.0)*$CPX + ($col >= 3 ? $CG/2 : ($ncol > 1 ? -$CG/2 : 0.0))}]
    set crow($nm) $row
    incr k
}
set ctop [expr {2*$ntile}]
foreach d $caps {
    lassign $d nm t plus minus w l
    set x $cx($nm); set row $crow($nm)
    # (the n half mirrored: tab right, strap left)
    set sg [expr {[string match *n $nm] ? -1 : 1}]
    set xb($nm) [expr {$x - $sg*($w/2.0 + 1.3 + $row*0.7)}]
    set xt($nm) [expr {$x + $sg*($w/2.0 + 2.2 + $row*0.7)}]
    # cap pad y above the top channel: 5 um to the first row's centre
    set dyc [expr {5.0 + $w/2.0 + $row*$CPY}]
    set cdy($nm) $dyc
    lappend VT [list $minus $xb($nm) cap $ctop t - $dyc] [list $plus $xt($nm) cap $ctop t - $dyc]
}

# ---------------------------------------------------------------- lanes, spines, y plan
tl_needs
set XL 1e9; set XR -1e9
foreach v $VT { set XL [expr {min($XL, [lindex $v 1])}]; set XR [expr {max($XR, [lindex $v 1])}] }
for {set k 0} {$k < $TL(ntiles)} {incr k} { set XL [expr {min($XL, $TL($k,x0))}]; set XR [expr {max($XR, $TL($k,x1))}] }
lassign [tl_spines [expr {$XL - 1.5}] [expr {$XR + 1.5}]] xl xr
# C_a and C_b top plates (na, nb) of each half: the same lane length in all (the sharing ratio C_a : C_b): the
# shorter lengthened in the top channel
if {$ntile} { tl_equalise {nap nbp nan nbn} $ctop t }
foreach key [array names NEED] { foreach e $NEED($key) { set HALVES($e) 1 } }
foreach e [array names HALVES] { lassign [split $e ,] c s; tl_pack $c $s }
set ytop [tl_yplan]

tl_draw_devices
tl_draw_wires
foreach d $caps {
    lassign $d nm t plus minus w l
    set yy [expr {$CYHI($ctop) + $cdy($nm)}]
    route_cap $nm $w $l $cx($nm) $yy $xb($nm) $xt($nm)
    foreach xv [list $xb($nm) $xt($nm)] {
        R metal3 [expr {$xv - 0.25}] [expr {$yy - 0.25}] [expr {$xv + 0.25}] [expr {$yy + 0.25}]
        V via2 $xv $yy
    }
}
# the transistors flattened in place (the capacitor units stay instances): Magic's extraction then gives every
# transistor its own junction area and perimeter (with the kit cells as instances it handed a node's whole diffusion,
# guard rings included, to one device: vss 135 um2 / 1.65 mm on one nmos drain, which left the extracted netlist's
# operating point to chance). A flat capacitor unit with both plates on vcm (a dummy) would be dropped by KLayout's
# extraction, the schematic's not. The labels the kit cells bring (D, G, S, B of each device) are erased with them.
foreach d [concat $nmos $pmos] { flatten -doinplace [lindex $d 0] }
select top cell
erase labels
select clear
route_pins SPX

select top cell
writeall force
# the same GDS bytes on every run (make repeat): every date in it 1970-01-01 00:00:00 UTC. Magic writes the creation
# dates from `gds datestamp` (without it, each cell's .mag timestamp) and the modification dates as the current
# time, whatever the option: gds_dates_fixed (tools/layout/gds_dates.tcl) copies the first over the second
source $root/tools/layout/gds_dates.tcl
set env(TZ) UTC
gds datestamp 0
trace add execution gds leave gds_dates_fixed
gds write $cell.gds
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "qpdac layout: $cell written ([llength $nmos] nmos, [llength $pmos] pmos, [llength $caps] caps)"
puts "LAYOUT $cell bbox $bx1 $by1 $bx2 $by2 area_um2 [format %.1f [expr {($bx2-$bx1)*($by2-$by1)}]]"
quit -noprompt
