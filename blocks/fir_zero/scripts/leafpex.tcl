#!/usr/bin/env tclsh
# The zero module's view leafpex: its schematic netlist with its leaves bound to their extracted views.
#
#   tclsh leafpex.tcl -sch SCH.spice -leaf CELL=EXT.spice ... [-unit W,L=CELL=EXT.spice ...] [-reverse] -out OUT.spice
#
# SCH.spice is the bench netlist of fir_zero as xschem writes it (X-lines, every subcircuit of the hierarchy in it).
# Each -leaf names a subcircuit of it (ota_fd, qpdac) and its Magic C-only extraction as tools/signoff/blk_pex.sh
# writes it: the extracted subcircuit CELL_x, then a wrapper CELL with the schematic's pin order whose one instance
# binds CELL_x's ports by name. Each -unit names a cap_cmim size of the module (w=W l=L in SCH.spice) and the
# extracted cell that stands for each capacitor of that size (pins t b vcm: plus plate, minus plate, the shield).
# The binding is checked before anything is written; each failure prints a line "leafpex: BIND ERROR ..." and the
# script exits 1 without an output (a missing or unreadable file, a subcircuit missing, a garbled wrapper):
#   ports     the wrapper's pins are the schematic subcircuit's, in the same order (a parent binds by position);
#             the wrapper's instance names CELL_x's ports in CELL_x's own order (so each pin reaches the extracted
#             net of its own name); CELL_x's ports are the schematic's pins as a set
#   devices   for each device model (sg13_hv_nmos, sg13_hv_pmos, cap_cmim) the schematic subcircuit's devices, each
#             counted m x ng times (subcircuits it instantiates expanded), equal the extracted devices (one per
#             line, times m)
#   units     every cap_cmim of the module's own subcircuits has a -unit of its size; each unit's extraction holds
#             exactly one cap_cmim, of that size
# OUT.spice: SCH.spice without the leaves' schematic subcircuits, each module capacitor an instance of its unit
# (without any -unit, the module's capacitors stay the schematic's bare cap_cmim: the leaves-only study of the README)
# (the unit's vcm pin on the module's vcm net), then the extracted netlists (the units' substrate node, which has
# no tie in a unit cell, on ground as in qpdac's pex view). -reverse writes every extracted subcircuit's elements
# in reverse order (the convergence check: the figures must not depend on the order Magic writes them in).
set opt(-sch) ""; set opt(-out) ""; set opt(-reverse) 0
set leaves {}; set units {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -sch - -out { set opt($a) [lindex $argv [incr i]] }
        -leaf { lappend leaves [split [lindex $argv [incr i]] =] }
        -unit { lappend units [split [lindex $argv [incr i]] =] }
        -reverse { set opt(-reverse) 1 }
        default { puts stderr "leafpex: unknown argument $a"; exit 2 }
    }
}
if {$opt(-sch) eq "" || $opt(-out) eq "" || ![llength $leaves]} {
    puts stderr "usage: leafpex.tcl -sch SCH.spice -leaf CELL=EXT.spice ... \[-unit W,L=CELL=EXT.spice ...\] \[-reverse\] -out OUT.spice"
    exit 2
}
set errors {}
proc bind_error {msg} { lappend ::errors $msg }
proc finish {} {
    if {[llength $::errors]} {
        foreach e $::errors { puts "leafpex: BIND ERROR $e" }
        file delete $::opt(-out)
        exit 1
    }
}
# the lines of a netlist, continuation lines joined; {} and a BIND ERROR when it cannot be read
proc read_lines {path} {
    if {![file readable $path] || [file size $path] == 0} { bind_error "$path: missing or empty"; return {} }
    set fh [open $path]; set text [read $fh]; close $fh
    return [split [regsub -all {\n\+} $text " "] \n]
}
# {name ports body} of each subcircuit of a netlist (body: its element lines, comments dropped)
proc subckts {lines} {
    set out [dict create]; set cur ""
    foreach l $lines {
        set w [string tolower [lindex [split [string trim $l]] 0]]
        if {$w eq ".subckt"} {
            set f [regexp -all -inline {\S+} $l]
            set cur [lindex $f 1]; dict set out $cur [list [lrange $f 2 end] {}]
        } elseif {$w eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string trim $l] ne "" && ![string match {\**} [string trim $l]]} {
            dict set out $cur [list [lindex [dict get $out $cur] 0] [concat [lindex [dict get $out $cur] 1] [list $l]]]
        }
    }
    return $out
}
set PRIM {sg13_hv_nmos sg13_hv_pmos cap_cmim}
# {model nodes m x ng} of an X line: its words after the name that are not parameters (k=v) are the nodes, then the
# model (the last of them)
proc xline {l} {
    set m 1; set ng 1; set words {}
    foreach w [lrange [regexp -all -inline {\S+} $l] 1 end] {
        if {[regexp {^([A-Za-z]+)=(\S+)$} $w -> k v]} {
            switch -- [string tolower $k] { m { set m $v } ng { set ng $v } }
        } else { lappend words $w }
    }
    return [list [lindex $words end] [lrange $words 0 end-1] [expr {$m * $ng}]]
}
# devices per primitive model of subcircuit NAME of the dict SUBS, the subcircuits it instantiates expanded
proc count_devices {subs name {depth 0}} {
    set n [dict create]
    if {$depth > 20 || ![dict exists $subs $name]} { return $n }
    foreach l [lindex [dict get $subs $name] 1] {
        if {![string match -nocase x* $l]} continue
        lassign [xline $l] model nodes mult
        if {$model in $::PRIM} {
            dict incr n $model $mult
        } elseif {[dict exists $subs $model]} {
            dict for {k v} [count_devices $subs $model [expr {$depth + 1}]] { dict incr n $k [expr {$v * $mult}] }
        }
    }
    return $n
}

# the subcircuits of an extraction as blk_pex.sh writes it (a wrapper CELL and the extracted CELL_x); {} and a BIND
# ERROR when it cannot be read or lacks either
proc extraction {cell path} {
    set el [read_lines $path]
    if {![llength $el]} { return {} }
    set E [subckts $el]
    if {![dict exists $E $cell] || ![dict exists $E ${cell}_x]} { bind_error "$path: no wrapper $cell or no extracted ${cell}_x"; return {} }
    return [list $el $E]
}

set sch [read_lines $opt(-sch)]
finish
set S [subckts $sch]
if {![dict exists $S fir_zero]} { bind_error "$opt(-sch): no subcircuit fir_zero" }
set extracted {}
foreach lv $leaves {
    lassign $lv cell path
    if {![dict exists $S $cell]} { bind_error "$opt(-sch): no subcircuit $cell"; continue }
    if {![llength [set x [extraction $cell $path]]]} continue
    lassign $x el E
    set sp [lindex [dict get $S $cell] 0]
    set wp [lindex [dict get $E $cell] 0]
    set xp [lindex [dict get $E ${cell}_x] 0]
    if {$wp ne $sp} { bind_error "$cell: the wrapper's pins ($wp) are not the schematic's ($sp), in order" }
    set inst [lindex [dict get $E $cell] 1]
    if {[llength $inst] != 1} {
        bind_error "$cell: the wrapper holds [llength $inst] lines, not one instance of ${cell}_x"
    } else {
        lassign [xline [lindex $inst 0]] model nodes mult
        if {$model ne "${cell}_x" || $nodes ne $xp} {
            bind_error "$cell: the wrapper's instance ($nodes $model) does not bind ${cell}_x's ports ($xp) by name"
        }
    }
    if {[lsort $xp] ne [lsort $sp]} { bind_error "$cell: the extracted ports ($xp) are not the schematic's pins ($sp)" }
    set ns [count_devices $S $cell]; set ne [count_devices $E ${cell}_x]
    foreach model [lsort -unique [concat [dict keys $ns] [dict keys $ne]]] {
        set a [expr {[dict exists $ns $model] ? [dict get $ns $model] : 0}]
        set b [expr {[dict exists $ne $model] ? [dict get $ne $model] : 0}]
        if {$a != $b} { bind_error "$cell: $a $model in the schematic, $b in the extraction" }
    }
    if {![dict size $ns]} { bind_error "$cell: no device in the schematic subcircuit" }
    lappend extracted [list $cell $path $el]
    puts "leafpex: $cell bound by name: pins $sp; devices [join [lmap {k v} $ns {list $v $k}] {, }]"
}
# the module's capacitors: each size's unit
set unitmap [dict create]
foreach u $units {
    lassign $u size cell path
    lassign [split $size ,] w l
    if {![llength [set x [extraction $cell $path]]]} continue
    lassign $x el E
    if {[lindex [dict get $E $cell] 0] ne {t b vcm}} { bind_error "$cell: pins [lindex [dict get $E $cell] 0], not t b vcm" }
    set caps [lsearch -all -inline -regexp [lindex [dict get $E ${cell}_x] 1] {cap_cmim}]
    set wu ""; set lu ""
    if {[llength $caps] == 1} { regexp {w=(\S+)} [lindex $caps 0] -> wu; regexp {l=(\S+)} [lindex $caps 0] -> lu }
    if {[llength $caps] != 1 || $wu ne $w || $lu ne $l} {
        bind_error "$cell: [llength $caps] cap_cmim ([join $caps {; }]), not one of w=$w l=$l"
    }
    dict set unitmap $w,$l $cell
    lappend extracted [list $cell $path $el]
}
# the output: the schematic without the leaves, the module's capacitors as unit instances
set leafnames [lmap lv $leaves {lindex $lv 0}]
set out {}; set skip 0; set cur ""; set nunit 0
foreach l $sch {
    set f [regexp -all -inline {\S+} $l]
    set w [string tolower [lindex $f 0]]
    if {$w eq ".subckt"} { set cur [lindex $f 1]; if {$cur in $leafnames} { set skip 1 } }
    if {$skip} { if {$w eq ".ends"} { set skip 0; lappend out "* $cur: the extracted view below" }; continue }
    if {$w eq ".ends"} { set cur "" }
    if {$cur ne "" && [llength $units] && [string match -nocase x* $l] && [regexp {cap_cmim} $l]} {
        lassign [xline $l] model nodes mult
        regexp {w=(\S+)} $l -> w; regexp {l=(\S+)} $l -> lv
        if {[llength $nodes] != 2 || $mult != 1} {
            bind_error "$cur: [lindex $f 0]: a capacitor with [llength $nodes] nodes or m x ng = $mult"
        } elseif {![dict exists $unitmap $w,$lv]} {
            bind_error "$cur: [lindex $f 0] (w=$w l=$lv) has no unit cell (-unit $w,$lv=CELL=EXT)"
        } else {
            if {"vcm" ni [lindex [dict get $S $cur] 0]} { bind_error "$cur: no pin vcm for the units' shield" }
            lappend out "[lindex $f 0] [join $nodes] vcm [dict get $unitmap $w,$lv]"
            incr nunit
            continue
        }
    }
    lappend out $l
}
finish
foreach x $extracted {
    lassign $x cell path el
    lappend out "" "* ---- extracted view of $cell: $path[expr {$opt(-reverse) ? " (elements in reverse order)" : ""}]"
    set blk {}; set body {}; set insub 0
    foreach l $el {
        set w [string tolower [lindex [split [string trim $l]] 0]]
        if {$w eq ".subckt" || $w eq ".ends"} {
            if {$opt(-reverse)} { lappend blk {*}[lreverse $body] }
            set body {}; set insub [expr {$w eq ".subckt"}]
            lappend blk $l
        } elseif {$insub && $opt(-reverse)} {
            lappend body $l
        } else {
            lappend blk $l
        }
    }
    # a unit cell has no substrate tie: its substrate node on ground
    if {$cell ni $leafnames} { set blk [lmap l $blk {regsub -all {(\s)sub(?=\s|$)} $l {\10}}] }
    lappend out {*}$blk
}
set fo [open $opt(-out) w]; puts $fo [join $out \n]; close $fo
puts "leafpex: $opt(-out): [llength $leaves] leaves, $nunit capacitors as unit cells[expr {$opt(-reverse) ? ", extracted elements reversed" : ""}]"
