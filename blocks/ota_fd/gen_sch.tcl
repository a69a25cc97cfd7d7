#!/usr/bin/env tclsh
# Writes ota_fd.sch (devices placed on a grid, nets by labels) and ota_fd.sym from ota_fd_devices.tcl.
#   tclsh gen_sch.tcl [table.tcl] [outdir]
set here [file dirname [file normalize [info script]]]
set table [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$here/ota_fd_devices.tcl"}]
set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : $here}]
source $table
set hdr "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set fo [open $outdir/ota_fd.sch w]
puts -nonewline $fo $hdr
set i 0; set k 0
foreach p $PINS {
    puts $fo "C {iopin.sym} [expr {-400}] [expr {$k*40}] 0 0 {name=p$k lab=$p}"
    incr k
}
foreach d $DEVICES {
    lassign $d name t dr g s b w l ng
    set x [expr {($i % 8) * 240}]; set y [expr {($i / 8) * 240}]
    if {$t eq "n"} {
        set sym sg13g2_pr/sg13_hv_nmos.sym; set model sg13_hv_nmos
        set pins [list $dr 20 -30 $g -20 0 $s 20 30 $b 20 0]
    } else {
        set sym sg13g2_pr/sg13_hv_pmos.sym; set model sg13_hv_pmos
        set pins [list $s 20 -30 $g -20 0 $dr 20 30 $b 20 0]
    }
    puts $fo "C {$sym} $x $y 0 0 {name=$name l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X}"
    foreach {net px py} $pins {
        puts $fo "C {lab_pin.sym} [expr {$x+$px}] [expr {$y+$py}] 0 0 {name=l$k sig_type=std_logic lab=$net}"
        incr k
    }
    incr i
}
close $fo
# symbol: pins left (inputs) and right (outputs), in the PINS order
set fo [open $outdir/ota_fd.sym w]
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
