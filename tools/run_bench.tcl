#!/usr/bin/env tclsh
# Runs ngspice benches over corners, in parallel processes, and collects the figures they print.
#
#   tclsh tools/run_bench.tcl -block B -view schematic|pex -dut NETLIST -corners tt,ss_hot,ff_cold \
#         -jobs N -out build/figures BENCH.spice ...
#
# A bench is an ngspice deck with a .control section. Before it runs, these tokens are replaced:
#   @MOS@ @CAP@ @TEMP@ @VDD@   the corner (tools/corners.tcl)      @CORNER@  the corner's name
#   @DUT@   the netlist under test (schematic or extracted)         @TBDIR@   the bench's own folder
#   @NMC@   Monte Carlo runs (env MC_RUNS, 20 by default)           @SEED@    fixed seed (env MC_SEED, 12345)
#   @RUNDIR@ the run folder
# The bench prints one line per figure:  FIG <parameter> <value>
# Output: one folder per run, <out>/<block>/<view>/<bench>/<corner>/{run.spice,log,figures.tsv,ngspice_cpu}:
# figures.tsv with columns block bench corner view parameter value (one file per run: runs of one bench at other
# corners, in other processes at the same time, never overwrite each other; rerunning one keeps the others);
# ngspice_cpu the CPU seconds (user + system) of the run's ngspice processes. A run that dies prints nothing: the
# checker then fails its rows as missing; this driver only reports it.
#   @NODESET@ (a line of its own) the operating point of a first pass as .nodeset lines: before the bench, the
#           deck's netlist runs an `op` at reltol 3e-3 (op.spice, op.log); its node voltages guide the bench's own
#           operating point (op_nodeset.spice). For decks at a tight reltol whose operating point does not converge
#           from scratch (fir_zero at ff_cold, reltol 1e-3: gmin and source stepping failed; with the guide it
#           converged). A first pass that fails leaves the file empty: the bench then runs unguided. At a
#           mismatch corner (mc_tt) the first pass takes the kit's nominal sections: the bench draws its own mismatch.
#   -ic RAW  every run starts from the operating point in the ascii raw file RAW (@CORNER@ in the path: the run's
#           corner): its node voltages as .ic lines (op_ic.spice, in place of @NODESET@ or after `.include @DUT@`),
#           every `tran` line of the deck with `uic`, so that runs on netlists that differ only in their elements'
#           order or at another reltol start from the same state (fir_zero's view leafpex: where Newton does not
#           converge, the operating point depends on the way the solver reaches it, and the floating switched-
#           capacitor nodes keep their start through the run). A RAW missing, cut or holding a NaN: the run does not
#           start and gives no figure (ERROR in its log). Not with -guide.
#   -guide NETLIST   the first pass runs on NETLIST in place of the netlist under test (the schematic of an extracted
#           view), for every deck (without the token the guide's .include follows the deck's `.include @DUT@`): its
#           node voltages guide the extracted view's operating point where both have the node (ngspice ignores, with
#           a warning, a .nodeset of a node the netlist under test lacks). For fir_zero's view leafpex: at ff_cold
#           its operating point does not converge from scratch (gmin and source stepping and the transient op fail,
#           NaN from the OTA's bias node on); guided by the schematic's, it converges.
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]

# the node voltages of an ascii raw file of an operating point as lines "KIND v(node)=value" (KIND .nodeset or .ic;
# no branch currents, no device-internal nodes); of a transient's raw file, its first point (t = 0: the transient's
# operating point). None when the file is missing, cut, or holds a value that is not a number (NaN)
proc op_lines {raw kind} {
    set lines {}
    if {[file exists $raw]} { set fh [open $raw]; set lines [split [read $fh] \n]; close $fh }
    set names {}; set vals {}; set mode 0; set npts 1
    foreach l $lines {
        if {[regexp {^No\. Points:\s*(\d+)} $l -> npts]} continue
        if {[string match "Variables:*" $l]} { set mode 1; continue }
        if {[string match "Values:*" $l]} { set mode 2; continue }
        if {$mode == 1} { lappend names [list [lindex $l 1] [lindex $l 2]] }
        if {$mode == 2 && [string trim $l] ne ""} { lappend vals [lindex $l end] }
    }
    set out {}
    if {![llength $names] || $npts < 1 || [llength $vals] != $npts * [llength $names]} { return {} }
    set vals [lrange $vals 0 [expr {[llength $names] - 1}]]
    foreach nt $names v $vals {
        lassign $nt nm ty
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $v]} { return {} }
        if {$ty eq "voltage" && [string match v(*) $nm] && [string first # $nm] < 0} { lappend out "$kind $nm=$v" }
    }
    return $out
}
# tclsh run_bench.tcl -nodeset OP_RAW OUT: the .nodeset lines of an operating point's raw file
if {[lindex $argv 0] eq "-nodeset"} {
    lassign [lrange $argv 1 end] raw out
    set fo [open $out w]
    foreach l [op_lines $raw .nodeset] { puts $fo $l }
    close $fo
    exit 0
}

set opt(-block) ""; set opt(-view) schematic; set opt(-dut) ""; set opt(-corners) tt
set opt(-jobs) 2; set opt(-out) build/figures; set opt(-guide) ""; set opt(-ic) ""
set benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[info exists opt($a)]} { set opt($a) [lindex $argv [incr i]] } else { lappend benches $a }
}
if {$opt(-block) eq "" || ![llength $benches]} {
    puts stderr "usage: run_bench.tcl -block B \[-view V\] \[-dut NETLIST\] \[-guide NETLIST | -ic RAW\] \[-corners c1,c2\] \[-jobs N\] \[-out DIR\] BENCH..."
    exit 2
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "run_bench: PDK_ROOT must point at a tree holding ihp-sg13g2"; exit 2
}
set env(PDK) ihp-sg13g2
set nmc  [expr {[info exists env(MC_RUNS)] ? $env(MC_RUNS) : 20}]
set seed [expr {[info exists env(MC_SEED)] ? $env(MC_SEED) : 12345}]
set spiceinit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
set dut [expr {$opt(-dut) eq "" ? "" : [file normalize $opt(-dut)]}]
set guide [expr {$opt(-guide) eq "" ? "" : [file normalize $opt(-guide)]}]
if {$guide ne "" && (![file readable $guide] || $dut eq "")} { puts stderr "run_bench: -guide $guide: no such netlist, or no -dut"; exit 2 }
if {$opt(-ic) ne "" && ($guide ne "" || $dut eq "")} { puts stderr "run_bench: -ic takes -dut and no -guide"; exit 2 }
set viewdir [file normalize [file join $opt(-out) $opt(-block) $opt(-view)]]

# queue of jobs: {bench corner rundir}
set queue {}
foreach b $benches {
    set bname [file rootname [file tail $b]]
    set fh [open $b]; set text [read $fh]; close $fh
    foreach c [split $opt(-corners) ,] {
        if {![dict exists $CORNERS $c]} { puts stderr "run_bench: unknown corner $c"; exit 2 }
        set cd [dict get $CORNERS $c]
        set rundir [file join $viewdir $bname $c]
        file delete -force $rundir; file mkdir $rundir
        # the older single file per bench would stand beside the runs' own: remove it
        file delete [file join $viewdir $bname figures.tsv]
        set map [list @MOS@ [dict get $cd mos] @CAP@ [dict get $cd cap] @TEMP@ [dict get $cd temp] \
                     @VDD@ [dict get $cd vdd] @CORNER@ $c @DUT@ $dut @TBDIR@ [file dirname [file normalize $b]] \
                     @NMC@ $nmc @SEED@ $seed @RUNDIR@ $rundir]
        set deck [string map $map $text]
        set pre ""
        if {$opt(-ic) ne ""} {
            # the start from a given operating point: its node voltages as .ic lines, every transient with uic (no
            # operating point of its own); without them the run does not start (no figures, an ERROR in its log)
            set raw [string map [list @CORNER@ $c] $opt(-ic)]
            set ic [op_lines $raw .ic]
            set fo [open [file join $rundir op_ic.spice] w]; puts $fo [join $ic \n]; close $fo
            set inc ".include [file join $rundir op_ic.spice]"
            if {[regexp -line {^@NODESET@$} $deck]} {
                set deck [regsub -all -line {^@NODESET@$} $deck $inc]
            } else {
                set at [string first "\n.include $dut\n" $deck]
                if {$at < 0} { puts stderr "run_bench: -ic: $b has no line .include @DUT@"; exit 2 }
                set at [expr {$at + [string length "\n.include $dut\n"]}]
                set deck "[string range $deck 0 [expr {$at - 1}]]$inc\n[string range $deck $at end]"
            }
            set deck [regsub -all -line {^(\s*tran\s.*\S)\s*$} $deck {\1 uic}]
            if {![llength $ic]} {
                set pre "echo 'ERROR no operating point to start from ($raw: missing, cut or not a number): no figures' > log && false && "
            }
        }
        if {$guide ne "" && ![regexp -line {^@NODESET@$} $deck]} {
            set at [string first "\n.include $dut\n" $deck]
            if {$at < 0} { puts stderr "run_bench: -guide: $b has no line .include @DUT@"; exit 2 }
            set at [expr {$at + [string length "\n.include $dut\n"]}]
            set deck "[string range $deck 0 [expr {$at - 1}]]@NODESET@\n[string range $deck $at end]"
        }
        if {[regexp -line {^@NODESET@$} $deck]} {
            set net [string range $deck 0 [expr {[string first "\n.control" $deck] - 1}]]
            if {$guide ne ""} { set net [string map [list "\n.include $dut\n" "\n.include $guide\n"] $net] }
            set fo [open [file join $rundir op.spice] w]
            # every node of the operating point: the deck's .save lines dropped. At a mismatch corner the guide is
            # the nominal module (the kit's sections without _mismatch): a Monte Carlo deck draws its mismatch by
            # setseed and reset in its control section, and some draws reach no operating point from scratch
            set net [regsub -all -line {^\.save .*$} [regsub -all -line {^@NODESET@$} $net {}] {}]
            set net [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $net {\1}]
            puts $fo "$net\n.option reltol=3e-3\n.control\nop\nset filetype=ascii
write op.raw all\n.endc\n.end"
            close $fo
            set deck [regsub -all -line {^@NODESET@$} $deck ".include [file join $rundir op_nodeset.spice]"]
            set pre "ngspice -b op.spice > op.log 2>&1; tclsh [file join $here run_bench.tcl] -nodeset op.raw op_nodeset.spice; "
        }
        set fo [open [file join $rundir run.spice] w]; puts -nonewline $fo $deck; close $fo
        # the kit's .spiceinit, plus one thread per ngspice: parallelism comes from -jobs, and two OpenMP threads
        # per job spin against each other on a 2-core CI machine (ngspice here ignores OMP_NUM_THREADS)
        file copy -force $spiceinit [file join $rundir .spiceinit]
        set fo [open [file join $rundir .spiceinit] a]; puts $fo "set num_threads=1"; close $fo
        lappend queue [list $bname $c $rundir $pre]
    }
}

set running 0; set results {}
proc launch {} {
    global queue running opt
    while {$running < $opt(-jobs) && [llength $queue]} {
        set job [lindex $queue 0]; set queue [lrange $queue 1 end]
        lassign $job bname c rundir pre
        # the shell's `times` after the run: its children's CPU time (second line, user and system)
        set ch [open "|sh -c {cd '$rundir' && ${pre}ngspice -b run.spice > log 2>&1; echo rc=\$?; times}" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list finished $ch $job]
        incr running
    }
}
proc finished {ch job} {
    global running results done
    set out [read $ch]
    if {![eof $ch]} { append ::partial($ch) $out; return }
    catch {close $ch}
    lassign $job bname c rundir
    set text [append ::partial($ch) $out]
    set rc [expr {[regexp {rc=(\d+)} $text -> r] ? $r : -1}]
    # CPU seconds of the run's children: user + system, from `times` (e.g. 0m12.340000s 0m0.560000s)
    set cpu -1
    if {[regexp {\n(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$} $text -> um us sm ss]} {
        set cpu [format %.2f [expr {60 * $um + $us + 60 * $sm + $ss}]]
    }
    set fo [open [file join $rundir ngspice_cpu] w]; puts $fo $cpu; close $fo
    set n 0
    set fo [open [file join $rundir figures.tsv] w]
    puts $fo "block\tbench\tcorner\tview\tparameter\tvalue"
    # no log (the run never started): no figure, as for a run that printed none
    set fh [open [expr {[file exists [file join $rundir log]] ? [file join $rundir log] : "/dev/null"}]]
    while {[gets $fh line] >= 0} {
        if {[regexp {^FIG\s+(\S+)\s+(\S+)} $line -> p v]} {
            lappend results [list $bname $c $p $v]; incr n
            puts $fo "$::opt(-block)\t$bname\t$c\t$::opt(-view)\t$p\t$v"
        }
    }
    close $fh; close $fo
    puts [format "  %-22s %-9s rc=%-3s %3d figures  %8.1f s CPU" $bname $c $rc $n $cpu]
    if {$rc != 0 || $n == 0} { puts "  ** $bname at $c: see [file join $rundir log]" }
    incr running -1
    launch
    if {$running == 0 && ![llength $::queue]} { set done 1 }
}
puts "run_bench: $opt(-block) ($opt(-view)), [llength $queue] runs, $opt(-jobs) at a time"
launch
if {$running} { vwait done }

# the older single file per view would hide reruns: remove it
file delete [file join $viewdir figures.tsv]
puts "run_bench: [llength $results] figures -> [file join $viewdir <bench> <corner> figures.tsv]"
