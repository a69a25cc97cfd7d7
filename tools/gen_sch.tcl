#!/usr/bin/env tclsh
# Writes CELL.sch (devices on a grid, every device pin tied to its net by a label) and CELL.sym from a device
# table (a Tcl file setting PINS and DEVICES: {name n|p d g s b w l ng} or {name c plus minus w l}).
#   tclsh tools/gen_sch.tcl CELL TABLE.tcl OUTDIR
if {[llength $argv] != 3} { puts stderr "usage: gen_sch.tcl CELL TABLE.tcl OUTDIR"; exit 2 }
lassign $argv cell table outdir
source $table
set hdr "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set fo [open $outdir/$cell.sch w]
puts -nonewline $fo $hdr
set i 0; set k 0
foreach p $PINS {
    puts $fo "C {iopin.sym} -400 [expr {$k*40}] 0 0 {name=p$k lab=$p}"
    incr k
}
foreach d $DEVICES {
    set x [expr {($i % 10) * 240}]; set y [expr {($i / 10) * 240}]
    if {[lindex $d 1] eq "c"} {
        lassign $d name t plus minus w l
        puts $fo "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=${w}e-6 l=${l}e-6 m=1 spiceprefix=X}"
        set pins [list $plus 0 -30 $minus 0 30]
    } else {
        lassign $d name t dr g s b w l ng
        if {$t eq "n"} {
            set sym sg13g2_pr/sg13_hv_nmos.sym; set model sg13_hv_nmos
            set pins [list $dr 20 -30 $g -20 0 $s 20 30 $b 20 0]
        } else {
            set sym sg13g2_pr/sg13_hv_pmos.sym; set model sg13_hv_pmos
            set pins [list $s 20 -30 $g -20 0 $dr 20 30 $b 20 0]
        }
        puts $fo "C {$sym} $x $y 0 0 {name=$name l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X}"
    }
    foreach {net px py} $pins {
        puts $fo "C {lab_pin.sym} [expr {$x+$px}] [expr {$y+$py}] 0 0 {name=l$k sig_type=std_logic lab=$net}"
        incr k
    }
    incr i
}
close $fo
set fo [open $outdir/$cell.sym w]
puts $fo "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"
set n [llength $PINS]
puts $fo "B 4 -100 -[expr {$n*10+10}] 100 [expr {$n*10+10}] {}"
set k 0
foreach p $PINS {
    set y [expr {-$n*10 + $k*20 + 10}]
    puts $fo "B 5 -122.5 [expr {$y-2.5}] -117.5 [expr {$y+2.5}] {name=$p dir=inout}"
    puts $fo "L 4 -120 $y -100 $y {}"
    puts $fo "T {$p} -95 [expr {$y-6}] 0 0 0.2 0.2 {}"
    incr k
}
puts $fo "T {@symname} -60 [expr {-$n*10-30}] 0 0 0.3 0.3 {}"
puts $fo "T {@name} -60 [expr {$n*10+15}] 0 0 0.3 0.3 {}"
close $fo
