#!/usr/bin/env tclsh
# The project's tests (make test, CI). Each test runs commands and asserts on their exit status and output;
# every check here has a planted case that it must catch. Ends with 'N passed, M failed'; exit 1 on any failure.
# Run from the repository root. Environment: PDK_ROOT, PDK (set by the Makefile), SHARED.
set PY build/venv/bin/python
set JOBS [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set passed 0; set failed 0; set failures {}

# run a command; returns {rc output} (stdout and stderr together)
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $rc $out]
}
proc expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }
proc test {name body} {
    global passed failed failures
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} err]} {
        incr failed; lappend failures $name
        puts [format "FAIL  %-34s %s" $name [string range $err 0 400]]
    } else {
        incr passed
        puts [format "ok    %-34s %5.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
}
proc count {text pattern} { return [regexp -all -line -- $pattern $text] }

# ---------------------------------------------------------------- coefficient model
test coefficients_reproduce_table1 {
    lassign [run $PY model/coefficients.py] rc out
    expect {$rc == 0} "model/coefficients.py exit $rc: $out"
    lassign [run $PY tests/test_coefficients.py] rc out
    expect {$rc == 0} $out
    expect {[file exists build/report/response.tsv]} "no response.tsv"
    set fh [open build/report/response.tsv]; set r [read $fh]; close $fh
    expect {[regexp {designed\t1\.00\d\t51\.7\d} $r]} "designed filter does not give the paper's 1.0 dB / 51.7 dB: $r"
}
test coefficients_from_words {
    file delete -force build/test/words
    lassign [run $PY model/coefficients.py --words tests/cases/words_paper.txt --out build/test/words] rc out
    expect {$rc == 0} $out
    lassign [run $PY tests/test_coefficients.py build/test/words] rc out
    expect {$rc == 0} $out
}
foreach {case file pattern} {
    out_of_range   designed_out_of_range.txt  {z2/a: a = 2.3 outside the realisable range}
    unstable_beta  designed_unstable_beta.txt {p1/beta: beta = 1.02 outside}
    malformed_word words_malformed.txt        {z2/a: malformed word '110001110'}
} {
    test coefficients_error_$case [list apply {{file pattern} {
        global PY
        file delete -force build/test/err
        set opt [expr {[string match words* $file] ? "--words" : "--designed"}]
        lassign [run $PY model/coefficients.py $opt tests/cases/$file --out build/test/err] rc out
        expect {$rc == 2} "expected exit 2, got $rc"
        expect {[string first $pattern $out] >= 0} "error does not name the coefficient: $out"
        expect {![file exists build/test/err]} "something was written: [glob -nocomplain build/test/err/*]"
    }} $file $pattern]
}

# ---------------------------------------------------------------- proofs and the gain need
test zero_module_palindromic {
    lassign [run $PY model/zero_module.py] rc out
    expect {$rc == 0 && [string match "*RESULT: palindromic for any capacitor values*" $out]} $out
}
test zero_module_fault_caught {
    lassign [run $PY model/zero_module.py --fault] rc out
    expect {$rc == 1 && [string match "*NOT palindromic*" $out]} "the two-capacitor fault was not caught: $out"
}
test finite_gain_model {
    lassign [run $PY model/finite_gain.py] rc out
    expect {$rc == 0} $out
    expect {[regexp {gain need \(smallest A from which every budget holds\): (\d+) dB} $out -> need]} $out
    expect {$need >= 40 && $need <= 74} "gain need $need dB"
    lassign [run $PY tools/check_spec.py --block coeff_model --out build/report/spec_model.tsv] rc out
    expect {$rc == 0 && [regexp {check_spec: 10 PASS, 0 FAIL, 0 pending} $out]} "coeff_model rows: $out"
}
test fault_c4_unit_moves_notch {
    file delete -force build/faults/c4
    lassign [run $PY model/finite_gain.py --fault-c4 0.02 --figures build/faults/c4] rc out
    lassign [run $PY tools/check_spec.py --block coeff_model --figures build/faults/c4 --out build/faults/c4/spec.tsv] rc out
    expect {$rc == 1} "check passed with a mis-sized C4 unit"
    expect {[regexp -line {notch_pos_finite_a\s.*FAIL$} $out]} "notch position not failed: $out"
}

# ---------------------------------------------------------------- device benches at tt and two extremes
test device_benches_three_corners {
    file delete -force build/figures/devices
    lassign [run tclsh tools/run_bench.tcl -block devices -corners tt,ss_hot,ff_cold -jobs $JOBS \
                 -out build/figures blocks/devices/tb/tb_device_gmid.spice] rc out
    expect {$rc == 0 && [count $out {rc=0\s+26 figures}] == 3} $out
    lassign [run $PY tools/check_spec.py --block devices --out build/report/spec_devices.tsv] rc out
    expect {$rc == 0 && [regexp {check_spec: 18 PASS, 0 FAIL, 0 pending} $out]} $out
}

# ---------------------------------------------------------------- the checker on planted cases
set C tests/cases/checker
foreach {case rc_want pattern} {
    pass    0 {check_spec: 2 PASS, 0 FAIL, 1 pending}
    fail    1 {ss_hot\s+schematic\s+79.9\s.*FAIL$}
    missing 1 {ss_hot\s+schematic\s+dB.*FAIL \(missing\)$}
    nan     1 {FAIL \(NaN\)$}
    dup     1 {FAIL \(measured twice, differing\)$}
} {
    test checker_$case [list apply {{case rc_want pattern} {
        global PY C
        lassign [run $PY tools/check_spec.py --spec $C/spec.tsv --figures $C/$case --out build/test/checker_$case.tsv] rc out
        expect {$rc == $rc_want} "exit $rc, expected $rc_want: $out"
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
        expect {[regexp -line {^notbuilt\s+gain\s+tt\s+schematic\s+dB.*pending$} $out]} "pending row not shown: $out"
    }} $case $rc_want $pattern]
}
foreach {case pattern} {malformed {8 columns, need 9} badlimit {min 'eighty' is not a number}} {
    test checker_table_$case [list apply {{case pattern} {
        global PY C
        lassign [run $PY tools/check_spec.py --spec $C/spec_$case.tsv --figures $C/pass --out build/test/c.tsv] rc out
        expect {$rc == 2 && [string first $pattern $out] >= 0} "exit $rc: $out"
    }} $case $pattern]
}
test spec_table_well_formed {
    lassign [run $PY tools/check_spec.py --figures build/test/none --out build/test/empty.tsv] rc out
    expect {$rc == 0} $out
    expect {[regexp {check_spec: 0 PASS, 0 FAIL, (\d+) pending} $out -> n] && $n > 150} $out
}

# ---------------------------------------------------------------- sequencer (rtl/seq.v)
proc seq_icarus {src words} { return [run make -s seq-check SEQ_SRC=$src SEQ_WORDS=$words] }
test seq_icarus_words {
    lassign [seq_icarus rtl/seq.v tests/cases/seq_words.txt] rc out
    expect {$rc == 0 && [regexp {seq: 12 words checked, 0 errors} $out]} $out
}
test seq_icarus_word_too_big {
    lassign [seq_icarus rtl/seq.v tests/cases/seq_word_too_big.txt] rc out
    expect {$rc != 0 && [regexp {word 300 does not fit in 8 bits} $out]} "exit $rc: $out"
}
# planted faults: copies of the sequencer with the bits MSB first, and with the phase non-overlap removed
# (overlap: phi2 held to the falling edge inside phi3, and phi3 raised on the rising edge)
foreach {fault map pattern} {
    msb_first {{bit_s <= word[slot];} {bit_s <= word[3'd5 - slot];}} {bit order}
    overlap   {{(ph == 2'd2) && (ph_n == 2'd2)} {(ph == 2'd2) || (ph_n == 2'd2)}
               {(ph == 2'd3) && (ph_n == 2'd3)} {(ph == 2'd3)}} {phases overlap}
} {
    test seq_fault_$fault [list apply {{fault map pattern} {
        set fh [open rtl/seq.v]; set src [read $fh]; close $fh
        foreach {from to} $map {
            expect {[string first $from $src] >= 0} "fault anchor not found in rtl/seq.v: $from"
        }
        file mkdir build/faults/seq
        set fh [open build/faults/seq/seq_$fault.v w]; puts $fh [string map $map $src]; close $fh
        lassign [seq_icarus build/faults/seq/seq_$fault.v tests/cases/seq_words.txt] rc out
        expect {[regexp {seq: \d+ words checked, [1-9]\d* errors} $out] && [string first $pattern $out] >= 0} \
            "fault $fault not caught: $out"
    }} $fault $map $pattern]
}
test seq_in_ngspice_dcosim {
    lassign [run make -s build/rtl/seq.so] rc out
    expect {$rc == 0} $out
    set fh [open rtl/tb/tb_seq_ngspice.spice]; set deck [read $fh]; close $fh
    set fh [open build/rtl/tb_seq_ngspice.spice w]
    puts $fh [string map [list @SO@ [file normalize build/rtl/seq.so]] $deck]; close $fh
    lassign [run sh -c "cd build/rtl && ngspice -b tb_seq_ngspice.spice"] rc out
    foreach {p lo hi} {sample_us 62.49 62.51 tck_us 2.975 2.977 n_sb 3.95 4.05 n_sbn 1.95 2.05 n_t 5.95 6.05 gap_ns 1400 1600} {
        expect {[regexp "FIG $p (\\S+)" $out -> v] && $v >= $lo && $v <= $hi} "$p not in $lo..$hi: $out"
    }
}

# ---------------------------------------------------------------- qpdac 256-code merge (full.py) on planted decks
# two decks (codes 0..127 + 255 and 0 + 127..255) with q = code + 0.001 (code mod 7): INL 0.0059 at code 6, DNL 0.0060;
# planted: the decks disagree on code 255 by 0.1 LSB (clash), code 200 is missing
foreach {case rc_want pattern} {
    good    0 {full: schematic tt\s+INL 0.0059 at 6, DNL 0.0060}
    clash   1 {clashes \[\(255,}
    missing 1 {1 codes missing: no figures}
} {
    test qpdac_full_merge_$case [list apply {{case rc_want pattern} {
        global PY
        file delete -force build/test/qpdac_full
        file mkdir build/test/qpdac_full
        file copy tests/cases/qpdac_full/$case/qpdac build/test/qpdac_full/
        lassign [run $PY blocks/qpdac/full.py build/test/qpdac_full] rc out
        expect {$rc == $rc_want} "exit $rc, expected $rc_want: $out"
        expect {[regexp -- $pattern $out]} "no match for {$pattern}: $out"
        expect {($rc == 0) == [file exists build/test/qpdac_full/qpdac/schematic/tb_codes_full/figures.tsv]} \
            "figures written for a rejected merge (or none for a good one): $out"
    }} $case $rc_want $pattern]
}

# ---------------------------------------------------------------- blocks: each block's own CI target
# the blocks listed in the top Makefile's BLOCKS
foreach b [expr {[info exists env(BLOCKS)] ? $env(BLOCKS) : {}}] {
    test block_$b [list apply {{b} {
        global JOBS
        lassign [run make -C blocks/$b ci JOBS=$JOBS] rc out
        expect {$rc == 0} "make -C blocks/$b ci exit $rc:\n[string range $out end-3000 end]"
    }} $b]
}

puts ""
if {[llength $failures]} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
