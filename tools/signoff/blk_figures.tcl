#!/usr/bin/env tclsh
# A block's sign-off results as figures for the checker (tools/check_spec.py): reads the block's sign-off report
# or its planted-fault report and writes FIGURES with the columns block bench corner view parameter value, at
# corner tt and view layout (spec/spec.tsv: the sign-off rows; Hand analysis, section 9).
#   tclsh tools/signoff/blk_figures.tcl signoff REPORT FIGURES
#       REPORT: build/report/signoff/<b>.tsv, columns block check errors verdict (blk_drc.sh, blk_lvs.sh)
#       drc -> drc_markers, lvs_netgen -> lvs_netgen, lvs_klayout -> lvs_klayout, lvs_ports -> lvs_ports: the errors
#       the check counted
#   tclsh tools/signoff/blk_figures.tcl faults REPORT FIGURES
#       REPORT: build/report/faults/<b>.tsv, columns fault block caught_by verdict (the block's faults script)
#       <fault> -> fault_<fault>: 1 caught, 0 missed
# A missing or malformed report is an error that names the file (and line): no header or another one, a row
# with other columns, an unknown check or verdict, a count that is not a whole number, a check or a fault twice,
# rows of two blocks, no row at all, a verdict the count contradicts (FAIL with no error counted: a check that
# did not run to its end counts nothing). Then FIGURES is removed and the exit status is 1: no figure stands for
# a report that cannot be read, and the rows read as missing (FAIL) in the checker.
set usage "usage: blk_figures.tcl signoff|faults REPORT FIGURES"
if {[llength $argv] != 3 || [lindex $argv 0] ni {signoff faults}} { puts stderr $usage; exit 2 }
lassign $argv kind report figures

proc fail {msg} {
    global figures
    file delete -force $figures
    puts stderr "blk_figures: $msg (no figure written: $figures)"
    exit 1
}

if {![file isfile $report]} { fail "no report $report: its check did not run" }
set fh [open $report]; set text [read $fh]; close $fh
set header [dict get {signoff {block check errors verdict} faults {fault block caught_by verdict}} $kind]
set lines [split [string trimright $text \n] \n]
if {[split [lindex $lines 0] \t] ne $header} {
    fail "$report:1: header must be '[join $header \t]' (tab-separated), not '[lindex $lines 0]'"
}
set rows {}; set seen {}; set blk {}
set n 1
foreach line [lrange $lines 1 end] {
    incr n
    set f [split $line \t]
    if {[llength $f] != 4} { fail "$report:$n: [llength $f] columns, need 4 ([join $header { }]): '$line'" }
    if {$kind eq "signoff"} {
        lassign $f b check errors verdict
        set names {drc drc_markers lvs_netgen lvs_netgen lvs_klayout lvs_klayout lvs_ports lvs_ports}
        if {![dict exists $names $check]} { fail "$report:$n: unknown check '$check' (drc, lvs_netgen, lvs_klayout, lvs_ports)" }
        set param [dict get $names $check]
        if {![string is digit -strict $errors]} {
            fail "$report:$n: $check: errors '$errors' is not a count (the check did not run to its end)"
        }
        if {$verdict ni {PASS FAIL}} { fail "$report:$n: $check: verdict '$verdict' is neither PASS nor FAIL" }
        if {($verdict eq "PASS") != ($errors == 0)} {
            fail "$report:$n: $check: verdict $verdict with $errors error(s) counted: the count does not tell the verdict"
        }
        set key $check; set value [scan $errors %d]
    } else {
        lassign $f fault b by verdict
        if {![regexp {^[A-Za-z0-9_]+$} $fault]} { fail "$report:$n: fault name '$fault' (letters, digits, '_')" }
        if {$verdict ni {caught missed}} { fail "$report:$n: $fault: verdict '$verdict' is neither caught nor missed" }
        set key $fault; set param fault_$fault; set value [expr {$verdict eq "caught" ? 1 : 0}]
    }
    if {![regexp {^[A-Za-z0-9_]+$} $b]} { fail "$report:$n: block '$b'" }
    if {$blk eq ""} { set blk $b } elseif {$b ne $blk} { fail "$report:$n: block $b in a report of $blk" }
    if {[dict exists $seen $key]} { fail "$report:$n: $key twice (line [dict get $seen $key]): a report appended by two runs" }
    dict set seen $key $n
    lappend rows [join [list $b $kind tt layout $param $value] \t]
}
if {![llength $rows]} { fail "$report: no row: the checks did not run" }
file mkdir [file dirname $figures]
# written beside and renamed: a reader never sees half a file, and two writers at once (a block's drc and lvs
# targets in parallel) do not share a temporary file
set tmp $figures.[pid].tmp
set fh [open $tmp w]
puts $fh [join {block bench corner view parameter value} \t]
puts $fh [join $rows \n]
close $fh
file rename -force $tmp $figures
puts "blk_figures: $kind of $blk: [llength $rows] figure(s) -> $figures"
