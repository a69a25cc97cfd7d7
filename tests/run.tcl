#!/usr/bin/env tclsh
# The project's tests (make test, CI). Each test runs commands and asserts on their exit status and output;
# every check here has a planted case that it must catch. Ends with 'N passed, M failed'; exit 1 on any failure.
# Run from the repository root. Environment: PDK_ROOT, PDK (set by the Makefile), SHARED.
set PY build/venv/bin/python
# every core of the machine (.ci/run passes nproc): the size of the one job pool the blocks' runs share
set JOBS [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]
set T0 [clock seconds]
# the blocks this run builds (the top Makefile's BLOCKS, exported): their own CI target runs below
set BUILT [expr {[info exists env(BLOCKS)] ? $env(BLOCKS) : {}}]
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
    expect {[regexp {designed\t1\.00\d+\t51\.7\d+} $r]} "designed filter does not give the paper's 1.0 dB / 51.7 dB: $r"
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

# the detector's words: the committed file is what the model judges (its header's spread is the figure
# coefficients.py writes), and the words program through --words like any set
test detector_words_judged {
    set fh [open model/detector_words.txt]; set dtext [read $fh]; close $fh
    expect {[regexp {with mismatch \([^)]*\): ripple ([0-9.]+) dB at the 99th percentile, stopband ([0-9.]+) dB} \
                 $dtext -> hdr_rip hdr_att]} "no spread line in model/detector_words.txt"
    set fh [open build/report/response.tsv]; set rtext [read $fh]; close $fh
    expect {[regexp -line {^detector\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\t} $rtext -> r0 a0 r99 a1]} \
        "no detector row in response.tsv: $rtext"
    expect {abs($r99 - $hdr_rip) < 6e-4 && abs($a1 - $hdr_att) < 6e-3} \
        "detector_words.txt says $hdr_rip dB / $hdr_att dB, the model judges $r99 dB / $a1 dB: run make words"
    file delete -force build/test/dwords
    lassign [run $PY model/coefficients.py --words model/detector_words.txt --out build/test/dwords] rc out
    expect {$rc == 0} $out
    set fh [open build/test/dwords/response.tsv]; set wtext [read $fh]; close $fh
    expect {[regexp -line "^programmed\t$r0\t$a0\t" $wtext]} "--words gives other figures: $wtext (detector $r0 $a0)"
}
# the judged tails: the ripple's upper and the stopband's lower percentile, whatever the order of the draws
test spread_tails_order {
    foreach {rips atts} {
        {[0.9]*98 + [1.2, 1.5]}   {[52.0]*98 + [51.0, 50.0]}
        {[1.5, 1.2] + [0.9]*98}   {[50.0, 51.0] + [52.0]*98}
    } {
        lassign [run $PY -c "import sys; sys.path.insert(0, 'model'); import figures as F; \
            print('%.4f %.4f' % F.tail_figures($rips, $atts))"] rc out
        expect {$rc == 0} $out
        lassign $out r a
        # numpy's linear percentile of 100 values: p99 between the two largest, p1 between the two smallest
        expect {$r > 1.2 && $r < 1.5 && $a > 50.0 && $a < 51.0} "tails of $rips / $atts read $out"
    }
}
# second method: expanded polynomials by FFT against the product of sections; one code off in one word of one set
# (the other set intact) fails the row that word moves, and only through its set
proc resp_copy {name} {
    file delete -force build/test/resp_$name build/test/respfig_$name
    file mkdir build/test/resp_$name
    file copy build/report/words.tsv build/report/response.tsv build/test/resp_$name
}
proc resp_patch {name set sec term} {
    set fh [open build/test/resp_$name/words.tsv]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set n 0; set out {}
    foreach l $lines {
        lassign [split $l \t] s1 s2 s3 code
        if {$s1 eq $set && $s2 eq $sec && $s3 eq $term} { set l [join [list $s1 $s2 $s3 [expr {$code + 1}]] \t]; incr n }
        lappend out $l
    }
    if {$n != 1} { error "no $set $sec $term in words.tsv" }
    set fh [open build/test/resp_$name/words.tsv w]; puts $fh [join $out \n]; close $fh
}
proc resp_verdicts {name} {
    global PY
    lassign [run $PY model/response_check.py --report build/test/resp_$name --figures build/test/respfig_$name] rc out
    if {$rc != 0} { error "response_check exit $rc: $out" }
    lassign [run $PY tools/check_spec.py --figures build/test/respfig_$name --out build/test/resp_$name.tsv \
                 --block coeff_model] rc out
    set v {}
    foreach p {ripple_agree_db stopband_agree_db} {
        if {![regexp -line "^coeff_model\\s+$p\\s+tt\\s+model\\s+\\S+.*\\s(PASS|FAIL)\$" $out -> x]} {
            error "no verdict for $p: $out"
        }
        lappend v $x
    }
    return $v
}
test coefficients_second_method {
    lassign [run $PY model/response_check.py] rc out
    expect {$rc == 0} $out
    resp_copy intact
    expect {[resp_verdicts intact] eq {PASS PASS}} "the intact copy: [resp_verdicts intact]"
    resp_copy paper_z1
    resp_patch paper_z1 paper z1 a
    expect {[resp_verdicts paper_z1] eq {PASS FAIL}} "the paper's z1 one code off: [resp_verdicts paper_z1]"
    resp_copy detector_z4
    resp_patch detector_z4 detector z4 a
    expect {[resp_verdicts detector_z4] eq {FAIL FAIL}} "the detector's z4 one code off: [resp_verdicts detector_z4]"
    # a broken report: an error naming it, no figure
    resp_copy broken
    set fh [open build/test/resp_broken/words.tsv a]; puts $fh "detector\tz1\ta\t2x5"; close $fh
    lassign [run $PY model/response_check.py --report build/test/resp_broken --figures build/test/respfig_broken] rc out
    expect {$rc == 2 && [string match "*words.tsv*malformed row*" $out]} "a malformed words.tsv: exit $rc: $out"
    expect {![file exists build/test/respfig_broken]} "a figure written from a malformed report"
}
# no limit weaker than the customer's figure it answers; planted copies of the table, each one limit just past it
proc spec_copy {name from to} {
    set fh [open spec/spec.tsv]; set t [read $fh]; close $fh
    set n [regsub -line -- $from $t $to t]
    if {$n != 1} { error "spec_copy $name: pattern matched $n times" }
    set fh [open build/test/spec_$name.tsv w]; puts -nonewline $fh $t; close $fh
    return build/test/spec_$name.tsv
}
test spec_limits_hold_required {
    file mkdir build/test
    lassign [run $PY tools/check_spec.py --check-required] rc out
    expect {$rc == 0 && [regexp {(\d+) rows with a numeric customer's figure, 0 with a weaker} $out -> n] && $n >= 9} \
        "the table: exit $rc: $out"
    foreach {name from to verdict} {
        ripple_past   {^(detector\tripple_db\tdB\t-\t)1\.0(\t)}     {\11.01\2}    1
        stop_past     {^(detector\tstopband_db\tdB\t)51\.7(\t)}     {\151.69\2}   1
        mc_stop_past  {^(coeff_model\tstopband_mc1\tdB\t)51\.7(\t)} {\151.69\2}   1
        gain_past     {^(ota_fd\tdc_gain_db\tdB\t)80(\t)}          {\173.9\2}    1
        ripple_inside {^(detector\tripple_db\tdB\t-\t)1\.0(\t)}     {\10.99\2}    0
        stop_inside   {^(detector\tstopband_db\tdB\t)51\.7(\t)}     {\151.71\2}   0
    } {
        lassign [run $PY tools/check_spec.py --check-required --spec [spec_copy $name $from $to]] rc out
        expect {$rc == $verdict} "$name: exit $rc, want $verdict: $out"
        if {$verdict} {
            expect {[regexp {(\d+) with a weaker limit} $out -> nb] && $nb == 1} "$name: $out"
        }
    }
}

# ---------------------------------------------------------------- proofs and the gain need
test zero_module_palindromic {
    lassign [run $PY model/zero_module.py] rc out
    expect {$rc == 0 && [string match "*RESULT: palindromic for any capacitor values*" $out]} $out
}
# the planted model faults are patches (tests/cases/faults/model/) applied to a copy of the model script in build/test/,
# run beside the model's other modules (PYTHONPATH=model)
proc model_fault_copy {patch script dir} {
    file delete -force $dir
    lassign [run sh tools/signoff/fault_apply.sh tests/cases/faults/model/$patch model/$script $dir/$script] rc out
    if {$rc != 0} { error "the planted fault $patch did not apply: $out" }
    return $dir/$script
}
test zero_module_fault_caught {
    set zm_copy [model_fault_copy zero_module_two_caps.patch zero_module.py build/test/model_fault_zm]
    lassign [run env PYTHONPATH=model $PY $zm_copy] rc out
    expect {$rc == 1 && [string match "*NOT palindromic*" $out]} "the two-capacitor fault was not caught: $out"
}
test finite_gain_model {
    lassign [run $PY model/finite_gain.py] rc out
    expect {$rc == 0} $out
    expect {[regexp {gain need \(smallest A from which every budget holds\): (\d+) dB} $out -> need]} $out
    expect {$need >= 40 && $need <= 74} "gain need $need dB"
    lassign [run $PY tools/check_spec.py --block coeff_model --out build/report/spec_model.tsv] rc out
    expect {$rc == 0 && [regexp {check_spec: 13 PASS, 0 FAIL, 1 UNMET} $out]} "coeff_model rows: $out"
}
test fault_c4_unit_moves_notch {
    set fg_copy [model_fault_copy finite_gain_c4_unit.patch finite_gain.py build/test/model_fault_c4]
    file delete -force build/faults/c4
    lassign [run env PYTHONPATH=model $PY $fg_copy --spec spec/spec.tsv --figures build/faults/c4] rc out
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
    expect {$rc == 0 && [regexp {check_spec: 18 PASS, 0 FAIL, 0 UNMET} $out]} $out
}

# ---------------------------------------------------------------- the checker on planted cases
# figures (tests/cases/checker/<figs>) against the planted table spec.tsv and a planted unmet list (unmet/<list>.tsv)
set C tests/cases/checker
proc check_case {figs list args} {
    global PY C
    return [run $PY tools/check_spec.py --spec $C/spec.tsv --unmet $C/unmet/$list.tsv --figures $C/$figs \
                --out build/test/checker_${figs}_$list.tsv {*}$args]
}
foreach {case figs list rc_want pattern} {
    pass             pass    default         0 {check_spec: 2 PASS, 0 FAIL, 1 UNMET}
    fail             fail    default         1 {^blk\s+gain\s+ss_hot\s+schematic\s+79.9\s.*FAIL$}
    missing          missing default         1 {^blk\s+gain\s+ss_hot\s+schematic\s+dB.*FAIL \(missing\)$}
    nan              nan     default         1 {FAIL \(NaN\)$}
    dup              dup     default         1 {FAIL \(measured twice, differing\)$}
    listed_fail      fail    listed_fail     0 {^blk\s+gain\s+ss_hot\s+schematic\s+79.9\s.*UNMET \(listed\)$}
    listed_pass      pass    listed_pass     1 {^blk\s+gain\s+ss_hot\s+schematic\s+81.5\s.*FAIL \(passes: remove it from spec/unmet.tsv\)$}
    unlisted_nofig   pass    empty           1 {^notbuilt\s+gain\s+tt\s+schematic\s+dB.*FAIL \(missing\)$}
    unknown_param    pass    unknown_param   1 {^blk\s+loss\s+tt\s+schematic\s.*line 4: no such row in the table\)$}
    bad_corner       pass    bad_corner      1 {^blk\s+gain\s+ff_cold\s.*corner ff_cold is not one of the row's \(tt,ss_hot\)\)$}
    bad_view         pass    bad_view        1 {^blk\s+gain\s+tt\s+pex\s.*view pex is not one of the row's \(schematic\)\)$}
    bad_limit        fail    bad_limit       1 {limit '>= 79' differs from the table's '>= 80'\)$}
    stale_not_built  fail    stale_not_built 1 {^blk\s+gain\s+ss_hot\s.*FAIL \(listed as 'not built' but measured now}
    stale_not_run    fail    stale_not_run   1 {^blk\s+gain\s+ss_hot\s.*FAIL \(listed as 'not run' but measured now}
    listed_not_run   missing listed_not_run  0 {^blk\s+gain\s+ss_hot\s+schematic\s+dB.*UNMET \(listed\)$}
} {
    test checker_$case [list apply {{figs list rc_want pattern} {
        lassign [check_case $figs $list] rc out
        expect {$rc == $rc_want} "exit $rc, expected $rc_want: $out"
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
        if {$list ne "empty"} {
            expect {[regexp -line {^notbuilt\s+gain\s+tt\s+schematic\s+dB.*UNMET \(listed\)$} $out]} "listed row not shown: $out"
        }
    }} $figs $list $rc_want $pattern]
}
# the main job measures a part of the table (tt, schematic): rows it did not reach read 'not run', not FAIL;
# a row it did reach and lacks still fails
test checker_job_scope {
    lassign [check_case missing default --job-corners tt --job-views schematic] rc out
    expect {$rc == 0 && [regexp -line {^blk\s+gain\s+ss_hot\s+schematic\s+dB.*not run$} $out]} "exit $rc: $out"
    lassign [check_case missing default --job-corners ss_hot --job-views schematic] rc out
    expect {$rc == 1 && [regexp -line {^blk\s+gain\s+ss_hot\s+schematic\s+dB.*FAIL \(missing\)$} $out]} "exit $rc: $out"
}
foreach {case pattern} {malformed {8 columns, need 9} badlimit {min 'eighty' is not a number}} {
    test checker_table_$case [list apply {{case pattern} {
        global PY C
        lassign [run $PY tools/check_spec.py --spec $C/spec_$case.tsv --figures $C/pass --out build/test/c.tsv] rc out
        expect {$rc == 2 && [string first $pattern $out] >= 0} "exit $rc: $out"
    }} $case $pattern]
}
foreach {case pattern} {
    malformed    {9 columns, need 10}
    bad_measured {measured 'low' is neither a number nor 'not built'}
    duplicate    {notbuilt/gain/tt/schematic listed twice (line 3)}
    reach_half   {analysis and attempts go together}
    no_such_file {unmet/no_such_file.tsv'}
} {
    test checker_unmet_$case [list apply {{case pattern} {
        lassign [check_case pass $case] rc out
        expect {$rc == 2 && [string first $pattern $out] >= 0} "exit $rc: $out"
    }} $case $pattern]
}
# the project's own table and list: well formed, and with no figures every row is either listed or a failure
test spec_table_well_formed {
    lassign [run $PY tools/check_spec.py --figures build/test/none --out build/test/empty.tsv] rc out
    expect {$rc == 1} "exit $rc: $out"
    expect {[regexp {check_spec: 0 PASS, (\d+) FAIL, (\d+) UNMET} $out -> nf nu] && $nf + $nu > 150 && $nu > 0} $out
    expect {[count $out {(FAIL \(missing\)|UNMET \(listed\))$}] == $nf + $nu} "a row that is neither missing nor listed: $out"
}

# ---------------------------------------------------------------- release guard (make release) on planted lists
# in a scratch repository (GIT_DIR), so that the test tags nothing in this one: refused and nothing tagged while
# the list holds a row (the row printed); tagged with an empty list; a malformed version refused
proc release {list version} {
    global env
    set env(GIT_DIR) [file normalize build/test/release_repo/.git]
    set r [run make -s release VERSION=$version UNMET=tests/cases/unmet_release/$list.tsv]
    unset env(GIT_DIR)
    return $r
}
proc scratch_tags {} {
    return [lindex [run git --git-dir=build/test/release_repo/.git tag -l] 1]
}
test release_guard {
    file delete -force build/test/release_repo
    lassign [run git init -q build/test/release_repo] rc out
    lassign [run git -C build/test/release_repo -c user.name=test -c user.email=test@localhost \
                 commit -q --allow-empty -m scratch] rc out
    expect {$rc == 0} "scratch repository: $out"
    lassign [release one_row 0.1] rc out
    expect {$rc != 0 && [string match "*refused*" $out]} "release not refused with a listed row: exit $rc: $out"
    expect {[regexp -line {comp_latch/energy_pj ff_cold pex: listed 1.52} $out]} "the listed row is not named: $out"
    expect {[scratch_tags] eq ""} "tagged although refused: [scratch_tags]"
    lassign [release empty 1.2.3] rc out
    expect {$rc != 0 && [string match "*VERSION must be x.y*" $out] && [scratch_tags] eq ""} "bad version: $rc $out"
    lassign [release empty 0.1] rc out
    expect {$rc == 0 && [string match "*tagged v0.1*" $out]} "release refused with an empty list: exit $rc: $out"
    expect {[scratch_tags] eq "v0.1"} "tag v0.1 not made: [scratch_tags]"
    lassign [release empty 0.1] rc out
    expect {$rc != 0 && [string match "*tag v0.1 exists*" $out]} "a second v0.1 not refused: $out"
    # a row shown out of reach (best figure, analysis by title and section, three attempts) passes, and is printed;
    # each missing term refuses
    lassign [release three_attempts 0.2] rc out
    expect {$rc == 0 && [regexp -line {^unmet: out of reach: comp_latch/energy_pj ff_cold pex: best 1.52} $out]} \
        "a row shown out of reach refused: exit $rc: $out"
    expect {[lsort [scratch_tags]] eq {v0.1 v0.2}} "tag v0.2 not made: [scratch_tags]"
    foreach {list why} {
        two_attempts        {2 attempt(s) recorded, 3 needed}
        no_analysis_section {does not name a document and its section}
        no_best_figure      {no best figure}
        mixed               {comp_latch/energy_pj tt pex: no analysis and no attempts recorded}
    } {
        lassign [release $list 0.3] rc out
        expect {$rc != 0 && [string first $why $out] >= 0 && [string match "*refused*" $out]} \
            "$list: exit $rc: $out"
        expect {[lsort [scratch_tags]] eq {v0.1 v0.2}} "$list: tagged although refused: [scratch_tags]"
    }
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
# the blocks listed in the top Makefile's BLOCKS, all at once in one job pool of JOBS (make -j: N cores run N jobs,
# longest runs first); each block's verdict is its `ci` target's exit status (build/ci/<block>.status)
if {[llength $BUILT]} {
    puts "blocks: make -j$JOBS ci-blocks ($BUILT)"
    lassign [run make -j$JOBS ci-blocks BLOCKS=$BUILT] rc pool_out
}
foreach b $BUILT {
    test block_$b [list apply {{b} {
        expect {[file exists build/ci/$b.status]} "no status of make -C blocks/$b ci (build/ci): the pool did not run it"
        set fh [open build/ci/$b.status]; lassign [split [string trim [read $fh]] \t] rc t0 t1; close $fh
        set fh [open build/ci/$b.log]; set out [read $fh]; close $fh
        expect {$rc == 0} "make -C blocks/$b ci exit $rc:\n[string range $out end-3000 end]"
    }} $b]
}
# what CI runs never depends on the core count: the dry run of every block's ci (make -n) lists the same commands
# under -j2 and -j8; and it lists the bench runs (run_bench) it claims to
test ci_runs_same_on_any_core_count {
    foreach j {2 8} {
        file delete -force build/test/ci-n$j
        lassign [run make -n -j$j ci-blocks JOBS=$j CI_OUT=build/test/ci-n$j] rc out
        expect {$rc == 0} "make -n -j$j ci-blocks exit $rc: [string range $out end-2000 end]"
    }
    foreach b [list {*}$BUILT] {
        foreach j {2 8} {
            expect {[file exists build/test/ci-n$j/$b.log]} "no dry run of $b at -j$j"
            set fh [open build/test/ci-n$j/$b.log]; set dry($j) [lsort [split [read $fh] \n]]; close $fh
        }
        expect {$dry(2) eq $dry(8)} "$b: the dry runs at -j2 and -j8 differ"
        set n [llength [lsearch -all $dry(2) *run_bench.tcl*]]
        expect {$n >= 3} "$b: the dry run lists $n bench runs"
    }
}

# The main job (`make`) measures nothing that CI does not: then a row listed 'not run' that the main job measures is
# measured in CI too, and spec_every_row fails it there ("listed as 'not run' that has a figure now"). From the dry
# runs (make -n): each bench run (tools/run_bench.tcl: block, view, corners, decks) of the main job is run by CI at
# that block, view and corner, or its deck prints no spec row of that block that a CI deck there does not; and each
# measuring script (model/, blocks/) the main job runs is run by CI (a block's ci, or a test that runs it without
# arguments, as `make model` does).
proc spec_rows {} {
    set rows {}
    set fh [open spec/spec.tsv]
    foreach l [split [read $fh] \n] {
        set f [split $l \t]
        if {[llength $f] > 2 && ![string match #* $l] && [lindex $f 0] ne "block"} { lappend rows [lindex $f 0]/[lindex $f 1] }
    }
    close $fh; return $rows
}
proc job_runs {text} {
    # {runs scripts}: runs = list of {block view corner deck}; scripts = repository paths of measuring scripts
    set root [pwd]
    set runs {}
    foreach l [split [string map [list "\\\n" " "] $text] \n] {
        if {[regexp {run_bench\.tcl\s(.*)$} $l -> args]} {
            set args [lindex [split $args ";&|>"] 0]
            set o(-block) ""; set o(-view) schematic; set o(-corners) ""; set decks {}
            for {set i 0} {$i < [llength $args]} {incr i} {
                set a [lindex $args $i]
                if {[string match -* $a]} { set o($a) [lindex $args [incr i]] } elseif {[string match *.spice $a]} { lappend decks $a }
            }
            if {$o(-block) eq "" || $o(-corners) eq "" || ![llength $decks]} { error "an unparsed bench run: $l" }
            foreach d $decks {
                set d [string map [list $root/ ""] $d]
                foreach c [split $o(-corners) ,] { lappend runs [list $o(-block) $o(-view) $c $d] }
            }
        }
    }
    return [list $runs [job_scripts $text]]
}
proc job_scripts {text} {
    # the measuring scripts a text names (model/*.py, blocks/<b>/*.py, blocks/<b>/scripts/*.py)
    return [lsort -unique [regexp -all -inline {(?:model|blocks/[A-Za-z0-9_]+(?:/scripts)?)/[A-Za-z0-9_]+\.py} $text]]
}
proc deck_rows {deck block} {
    # the spec rows of BLOCK whose parameter the deck prints (FIG <name>)
    if {![file exists $deck]} { error "no deck $deck" }
    set fh [open $deck]; set t [read $fh]; close $fh
    set r {}
    foreach {-> p} [regexp -all -inline {FIG\s+([A-Za-z0-9_]+)} $t] { if {"$block/$p" in $::SPEC_ROWS} { lappend r $p } }
    return [lsort -unique $r]
}
proc job_subset {main ci} {
    # what the main job measures and CI does not: a list of sentences (empty: none)
    lassign $main mruns mscripts; lassign $ci cruns cscripts
    set bad {}
    foreach r $mruns {
        lassign $r b v c d
        if {$r in $cruns} continue
        set have {}
        foreach x $cruns { lassign $x xb xv xc xd; if {$xb eq $b && $xv eq $v && $xc eq $c} { lappend have {*}[deck_rows $xd $b] } }
        foreach p [deck_rows $d $b] { if {$p ni $have} { lappend bad "$b/$p ($v, $c) from $d" } }
    }
    foreach sc $mscripts { if {$sc ni $cscripts} { lappend bad "script $sc" } }
    return $bad
}
set SPEC_ROWS [spec_rows]
# (the dry runs take the Makefile's own BLOCKS, all blocks, whatever BLOCKS this test run was given)
test main_job_inside_ci {
    lassign [run env -u BLOCKS make -n datasheet CORNERS=tt] rc mtext
    expect {$rc == 0} "make -n datasheet: exit $rc: [string range $mtext end-2000 end]"
    lassign [run env -u BLOCKS make -n devices CORNERS=tt,ss_hot,ff_cold] rc dtext
    expect {$rc == 0} "make -n devices: exit $rc: $dtext"
    file delete -force build/test/ci-main
    lassign [run env -u BLOCKS make -n ci-blocks CI_OUT=build/test/ci-main] rc ctext
    expect {$rc == 0} "make -n ci-blocks: exit $rc: [string range $ctext end-2000 end]"
    foreach f [glob build/test/ci-main/*.log] { set fh [open $f]; append ctext \n [read $fh]; close $fh }
    set fh [open tests/run.tcl]; set ttext [read $fh]; close $fh
    set main [job_runs $mtext]
    set ci [job_runs "$ctext\n$dtext"]
    # the scripts the tests run as the product does (no arguments: the model's figures); one the tests run on planted
    # inputs measures nothing of the product
    set tscripts {}
    foreach {-> sc} [regexp -all -inline {\[run \$PY ((?:model|blocks/[A-Za-z0-9_]+(?:/scripts)?)/[A-Za-z0-9_]+\.py)\]} $ttext] {
        lappend tscripts $sc
    }
    expect {[llength $tscripts] >= 3} "the tests run [llength $tscripts] model scripts as the product does: $tscripts"
    lset ci 1 [lsort -unique [concat [lindex $ci 1] $tscripts]]
    expect {[llength [lindex $main 0]] >= 10 && [llength [lindex $ci 0]] >= 30} \
        "the dry runs list [llength [lindex $main 0]] main-job and [llength [lindex $ci 0]] CI bench runs"
    set bad [job_subset $main $ci]
    expect {![llength $bad]} "the main job measures what CI does not: [join $bad {; }]"
    # planted: a main job that runs the model's second opinion (predict_a.py, make full's) while CI does not; a
    # main-job deck at a corner CI does not run it at (tb_coeffs at ss_hot: a_err_lsb is measured there by
    # tb_coeffs_ext, so the same deck moved to sf, a corner CI's fir_zero never runs)
    set ci_nomodel [list [lindex $ci 0] [lsearch -all -inline -not [lindex $ci 1] model/predict_a.py]]
    set main_model [list [lindex $main 0] [lsort -unique [concat [lindex $main 1] model/predict_a.py]]]
    set bad [job_subset $main_model $ci_nomodel]
    expect {[llength $bad] == 1 && [string match "script model/predict_a.py" [lindex $bad 0]]} "predict_a.py left out of CI: $bad"
    set extra [list [concat [lindex $main 0] [list {fir_zero schematic sf blocks/fir_zero/tb/tb_coeffs.spice}]] [lindex $main 1]]
    set bad [job_subset $extra $ci]
    expect {[llength $bad] >= 1 && [string match "fir_zero/a_err_lsb (schematic, sf)*" [lindex $bad 0]]} "a deck at sf: $bad"
    # an unparsed bench run fails the check
    expect {[catch {job_runs "tclsh tools/run_bench.tcl -view pex x.spice"}]} "a bench run without -block read"
}

# ---------------------------------------------------------------- comp_latch: the S-curve noise is seeded
# the S-curve bench twice at tt (schematic, 6 decisions per input), in parallel run folders: the same noise figure
# and the same curve, and the noise acts (some input decides both ways). With the comp_latch block (BLOCKS).
if {"comp_latch" in $BUILT} {
test comp_latch_scurve_seeded {
    lassign [run make -s -C blocks/comp_latch netlist] rc out
    expect {$rc == 0} "comp_latch netlist: $out"
    set env(MC_RUNS) 6
    foreach r {a b} {
        file delete -force build/test/scurve_$r
        set ch($r) [open "|tclsh tools/run_bench.tcl -block comp_latch -dut build/comp_latch/netlist/comp_latch.spice\
                         -corners tt -jobs 1 -out build/test/scurve_$r blocks/comp_latch/tb/tb_scurve.spice 2>@1" r]
    }
    unset env(MC_RUNS)
    foreach r {a b} {
        read $ch($r); catch {close $ch($r)}
        set fh [open build/test/scurve_$r/comp_latch/schematic/tb_scurve/tt/log]; set log($r) [read $fh]; close $fh
        expect {[regexp -line {^FIG noise_rms_mv (\S+)} $log($r) -> fig($r)]} "run $r gave no figure: $log($r)"
        set curve($r) [regexp -all -inline -line {^SCURVE .*$} $log($r)]
    }
    expect {$fig(a) == $fig(b) && $curve(a) eq $curve(b)} "two runs differ: $fig(a) / $fig(b)\n$curve(a)\n$curve(b)"
    expect {[llength $curve(a)] == 7 && [regexp {SCURVE \S+ 0\.\d} $curve(a)]} "no input decided both ways: $curve(a)"
}
}

# ---------------------------------------------------------------- fir_zero: its gates, second opinion, fault verdict
# the figure of a gate case for a row with limits lo, hi ("-": none): {x inside} with x just past the limit (1e-3
# of the limit, at least 1e-6) on the side of set past_hi / past_lo, or inside it (set inside); {} when the row has
# no limit on that side
proc gate_values {set lo hi} {
    set m [expr {max(1e-3 * max($lo eq "-" ? 0 : abs($lo), $hi eq "-" ? 0 : abs($hi)), 1e-6)}]
    set in [expr {$hi eq "-" ? $lo + $m : ($lo eq "-" ? $hi - $m : ($lo + $hi) / 2.0)}]
    if {$set eq "past_hi" && $hi ne "-"} { return [list [expr {$hi + $m}] $in] }
    if {$set eq "past_lo" && $lo ne "-"} { return [list [expr {$lo - $m}] $in] }
    if {$set eq "inside"} { return [list $in $in] }
    return {}
}
# every fir_zero row of spec/spec.tsv at each of its corners (first view): a figure just past each side of its limit
# (1e-3 of the limit, at least 1e-6) at ONE corner, the row's last, FAILS while the other corners, just inside,
# PASS; a set with every corner just inside PASSES
test fir_zero_gates_just_past {
    global PY
    set rows {}
    set fh [open spec/spec.tsv]
    foreach line [split [read $fh] \n] {
        set f [split $line \t]
        if {[lindex $f 0] ne "fir_zero"} continue
        lassign $f b p unit lo hi required corners views
        lappend rows [list $p $lo $hi [split $corners ,] [lindex [split $views ,] 0]]
    }
    close $fh
    expect {[llength $rows] >= 12} "fir_zero rows in spec/spec.tsv: [llength $rows]"
    foreach set {past_hi past_lo inside} {
        set d build/test/fz_gates/$set
        file delete -force $d; file mkdir $d
        set fo [open $d/figures.tsv w]
        puts $fo "block\tbench\tcorner\tview\tparameter\tvalue"
        set want($set) {}
        foreach r $rows {
            lassign $r p lo hi cs v
            if {![llength [set xi [gate_values $set $lo $hi]]]} continue
            lassign $xi x in
            foreach c $cs {
                set last [expr {$c eq [lindex $cs end]}]
                set val [expr {$last ? $x : $in}]
                set verdict [expr {$last && $set ne "inside" ? "FAIL" : "PASS"}]
                puts $fo "fir_zero\tgates\t$c\t$v\t$p\t$val"
                lappend want($set) [list $p $c $v $val $verdict]
            }
        }
        close $fo
        lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --unmet $C/unmet/empty.tsv --out $d/spec.tsv] rc out
        foreach w $want($set) {
            lassign $w p c v x verdict
            expect {[regexp -line "^fir_zero\\s+$p\\s+$c\\s+$v\\s+\\S+\\s.*\\s$verdict\$" $out]} \
                "$set: $p = $x at $c/$v not $verdict:\n[join [regexp -all -inline -line "^fir_zero\\s+$p\\s.*$" $out] \n]"
        }
    }
    expect {[llength $want(past_hi)] >= 20 && [llength $want(past_lo)] >= 3} "too few gates: $want(past_hi) / $want(past_lo)"
}
# the second opinion (scripts/step_fit.py) on planted logs: consistent benches agree; a c1 of the wrong sign, an
# idd twice as large, a switched energy twice as large, fail their rows; a step transient that stopped early gives an error and no figures
foreach {case rc_want pattern} {
    good    0 {^fir_zero\s+a_agree_lsb\s+tt\s+schematic\s+\S+\s.*PASS$}
    sign    0 {^fir_zero\s+a_agree_lsb\s+tt\s+schematic\s+\S+\s.*FAIL$}
    factor2 0 {^fir_zero\s+idd_agree_pct\s+tt\s+schematic\s+\S+\s.*FAIL$}
    energy  0 {^fir_zero\s+energy_sw_agree_pct\s+tt\s+schematic\s+\S+\s.*FAIL$}
    early   2 {step bench: transient stopped early}
} {
    test fir_zero_agree_$case [list apply {{case rc_want pattern} {
        global PY
        set c tests/cases/fir_zero_agree/$case
        set d build/test/fz_agree/$case
        file delete -force $d
        lassign [run $PY blocks/fir_zero/scripts/step_fit.py $c/step.log $c/coeffs.log $c/idd.log $d/figures.tsv] rc out
        expect {$rc == $rc_want} "step_fit exit $rc, expected $rc_want: $out"
        if {$rc == 0} {
            lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --out $d/spec.tsv] rc out
        } else {
            expect {![file exists $d/figures.tsv]} "figures written although the step bench failed"
        }
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
    }} $case $rc_want $pattern]
}
# the behavioural model's second opinion on a (model/predict_a.py) on planted logs (tests/cases/fir_zero_model):
# the parameters measured at tt (ac.log, charge.log) with the four-word coefficient log agree; a circuit whose a is
# 0.3 LSB off for one word, or whose c1 has the wrong sign, fails the row; an ERROR line in a parameter log, a run
# of another corner, a word the charge bench did not measure, a word of --words the coefficient log lacks, a
# malformed INFO word line give an error naming it and no figure (a figure file left from an earlier run is removed)
foreach {case ac charge coeffs words rc_want pattern} {
    good    ac.log charge.log    coeffs.log      249,199,140,108 0 {^fir_zero\s+a_model_agree_lsb\s+tt\s+schematic\s+\S+\s.*PASS$}
    off03   ac.log charge.log    coeffs_off03.log     - 0 {^fir_zero\s+a_model_agree_lsb\s+tt\s+schematic\s+\S+\s.*FAIL$}
    sign    ac.log charge.log    coeffs_sign.log      - 0 {^fir_zero\s+a_model_agree_lsb\s+tt\s+schematic\s+\S+\s.*FAIL$}
    error   ac.log charge_error.log coeffs.log        - 2 {tb_model_charge: ERROR line in \S*charge_error.log}
    corner  ac_ss_hot.log charge.log coeffs.log       - 2 {tb_model_ac: \S*ac_ss_hot.log is a run at ss_hot, not tt}
    noword  ac.log charge_ci.log coeffs.log           - 2 {tb_model_charge: word 199 missing from \S*charge_ci.log}
    badline ac.log charge.log    coeffs_malformed.log 249,108,199 2 {coefficient bench: malformed line \S*coeffs_malformed.log:3}
    ciword  ac.log charge_ci.log coeffs_ci.log   249,199 2 {coefficient bench: word 199 missing from \S*coeffs_ci.log}
} {
    test fir_zero_model_$case [list apply {{case ac charge coeffs words rc_want pattern} {
        global PY C
        set c tests/cases/fir_zero_model
        set d build/test/fz_model/$case
        file delete -force $d
        file mkdir $d
        # a figure from an earlier run: it must not survive a run that stops on an error
        set fh [open $d/figures.tsv w]
        puts $fh "block\tbench\tcorner\tview\tparameter\tvalue\nfir_zero\tpredict_a\ttt\tschematic\ta_model_agree_lsb\t0.01"
        close $fh
        set opt [expr {$words eq "-" ? {} : [list --words $words]}]
        lassign [run $PY model/predict_a.py --ac $c/$ac --charge $c/$charge --coeffs $c/$coeffs {*}$opt $d/figures.tsv] rc out
        expect {$rc == $rc_want} "predict_a exit $rc, expected $rc_want: $out"
        if {$rc == 0} {
            # every word of the log printed with its prediction
            foreach w {249 199 140 108} {
                expect {[regexp -line "^\\s+$w\\s+\\S+\\s+\\S+\\s+\\S+" $out]} "no line for word $w: $out"
            }
            # the row's own verdict, not the list's (the list holds a_model_agree_lsb as make full only)
            lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --unmet $C/unmet/empty.tsv --out $d/spec.tsv] rc out
        } else {
            expect {![file exists $d/figures.tsv]} "a figure file is left although predict_a stopped on an error"
        }
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
    }} $case $ac $charge $coeffs $words $rc_want $pattern]
}
# the model's agreement is the largest difference over the words, whichever word comes first: the log with word 108
# 0.3 LSB off gives the same figure with its words in either order, above the fault-free log's (the smallest
# difference would fall below it)
# the coefficient deck's gain error of largest magnitude (with its sign) over its words, whatever their order: the
# deck's own lines (tb_coeffs.spice, from 'let gworst' to the end of its loop) on planted errors in ngspice
test fir_zero_gain_worst_order {
    set fh [open blocks/fir_zero/tb/tb_coeffs.spice]; set t [read $fh]; close $fh
    expect {[regexp {\n(let gworst = gerr\[0\]\n.*?\nend\n)} $t -> snip]} "no gain-error selection in tb_coeffs.spice"
    file mkdir build/test/gain_worst
    foreach {name vals} {large_last {0.1 0.2 0.05 -0.5} large_first {-0.5 0.05 0.2 0.1}} {
        set fo [open build/test/gain_worst/$name.spice w]
        set lets "let gerr = vector([llength $vals])\n"; set i 0
        foreach v $vals { append lets "let gerr\[$i\] = $v\n"; incr i }
        puts $fo "* gain-error selection on planted errors\nv1 1 0 1\nr1 1 0 1\n.control\nop\n${lets}${snip}echo \"GWORST \$&gworst\"\n.endc\n.end"
        close $fo
        lassign [run sh -c "cd build/test/gain_worst && ngspice -b $name.spice"] rc out
        expect {[regexp -line {^GWORST (\S+)} $out -> g] && $g == -0.5} "$name ($vals): gain error read '[expr {[info exists g] ? $g : {}}]', want -0.5: $out"
        unset -nocomplain g
    }
}
test fir_zero_model_worst_order {
    global PY
    set c tests/cases/fir_zero_model
    foreach {k coeffs} {off coeffs_off03.log rev coeffs_off03_rev.log good coeffs.log} {
        set d build/test/fz_model_order/$k
        file delete -force $d; file mkdir $d
        lassign [run $PY model/predict_a.py --ac $c/ac.log --charge $c/charge.log --coeffs $c/$coeffs $d/figures.tsv] rc out
        expect {$rc == 0} "predict_a on $coeffs: exit $rc: $out"
        set fh [open $d/figures.tsv]; set t [read $fh]; close $fh
        expect {[regexp -line {\ta_model_agree_lsb\t(\S+)$} $t -> fm($k)]} "no a_model_agree_lsb from $coeffs: $t"
    }
    expect {$fm(off) == $fm(rev)} "the word order moves the figure: $fm(off) / reversed $fm(rev)"
    expect {$fm(off) > 0.3 && $fm(off) > $fm(good)} "word 108 0.3 LSB off gives $fm(off) (fault-free $fm(good)): not the largest difference"
}
# the capacitor mismatch reaches cap_cmim (tests/cases/cap_mismatch/tb_cap_ratio.spice): with the cap section of
# corner mc_tt (tools/corners.tcl) the ratio of two capacitors spreads as the kit's 1 %.um says (sqrt(2) 0.01 /
# sqrt(W L): 0.177 % at 8 x 8 um, 0.252 % at 5.62 x 5.62 um inside a subcircuit) within 20 %, 200 draws; the same
# seed gives the same draws; the planted set-up without the mismatch section (cap_typ) spreads nothing and fails
proc cap_ratio {cap seed} {
    global env
    set d build/test/cap_mismatch/$cap-$seed
    file delete -force $d; file mkdir $d
    set fh [open tests/cases/cap_mismatch/tb_cap_ratio.spice]; set t [read $fh]; close $fh
    set fo [open $d/run.spice w]
    puts -nonewline $fo [string map [list @LIB@ $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
        @CAP@ $cap @SEED@ $seed @NRUN@ 200] $t]
    close $fo
    lassign [run sh -c "cd $d && ngspice -b run.spice"] rc out
    expect {[regexp -line {^RATIO 8x8 sigma_pct (\S+) mean \S+ first (\S+)$} $out -> su first]} "$cap: no RATIO line: $out"
    expect {[regexp -line {^RATIO 5.62x5.62 sigma_pct (\S+) } $out -> sp]} "$cap: no RATIO line: $out"
    return [list $su $sp $first]
}
proc cap_ratio_ok {su sp} {
    set eu [expr {sqrt(2) * 1.0 / 8.0}]; set ep [expr {sqrt(2) * 1.0 / 5.62}]
    return [expr {abs($su / $eu - 1) <= 0.2 && abs($sp / $ep - 1) <= 0.2}]
}
test cap_mismatch_reaches_cmim {
    source tools/corners.tcl
    set cap [dict get [dict get $CORNERS mc_tt] cap]
    lassign [cap_ratio $cap 4242] su sp first
    expect {[cap_ratio_ok $su $sp]} "$cap: ratio sigma $su % (8 um), $sp % (5.62 um) against 0.177 / 0.252 % (kit, within 20 %)"
    lassign [cap_ratio $cap 4242] su2 sp2 first2
    expect {$su2 == $su && $first2 == $first} "seed 4242 twice: $su / $su2, first ratio $first / $first2"
    lassign [cap_ratio cap_typ 4242] su0 sp0
    expect {![cap_ratio_ok $su0 $sp0]} "the planted set-up without mismatch (cap_typ) passes: $su0 % / $sp0 %"
}

# the Monte Carlo's draws (tb_coeffs_mc at corner mc_tt): the deck's own start (setseed, reset) followed by an
# operating point instead of its transient (without the nominal guide of tools/run_bench.tcl). The same seed twice gives the same module (the differential output at
# the operating point to the last digit), the next seed another; the planted copy without the `reset` (the draw of
# the parse, made before setseed) fails one of the two
# noop_ok: the planted deck draws from an unseeded generator, so now and then it draws a circuit without an
# operating point unguided (as seeds 12346 and 12347 did at 100 Newton iterations, blocks/fir_zero/README.md,
# Mismatch): such a run is no draw of the seed and reads as its own token, never equal to another run; the product
# deck's seeded draws must always reach their point
# the operating point of one fir_zero Monte Carlo draw (tb_coeffs_mc's netlist and draw, then op): mc_draw_deck
# writes it, mc_draws runs every deck written (JOBS at a time, each in its own folder), mc_draw_vo reads one
proc mc_draw_deck {deck seed tag} {
    global env
    source tools/corners.tcl
    set c [dict get $CORNERS mc_tt]
    set d build/test/fz_mc_draw/$tag-$seed
    file delete -force $d; file mkdir $d
    file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d/.spiceinit
    set fo [open $d/.spiceinit a]; puts $fo "set num_threads=1"; close $fo
    set t [string range $deck 0 [expr {[string first "let tend = 0" $deck] - 1}]]
    set t [string map [list @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] \
        @DUT@ [file normalize build/fir_zero/netlist/fir_zero.spice] @TBDIR@ [file normalize blocks/fir_zero/tb] @SEED@ $seed \
        @NODESET@ "* (no guide: seeds 12345 and 12346 reach their operating points without it)"] $t]
    set fo [open $d/run.spice w]; puts $fo "${t}op\nlet vo = v(outp) - v(outn)\necho \"OPMC \$&vo\"\n.endc\n.end"; close $fo
}
proc mc_draws {} {
    global JOBS
    run sh -c "ls -d build/test/fz_mc_draw/*/ | xargs -P $JOBS -I@ sh -c 'cd @ && ngspice -b run.spice > log 2>&1'"
}
proc mc_draw_vo {seed tag {noop_ok 0}} {
    set f build/test/fz_mc_draw/$tag-$seed/log
    set out ""
    if {[file exists $f]} { set fh [open $f]; set out [read $fh]; close $fh }
    if {![regexp -line {^OPMC (\S+)$} $out -> vo]} {
        expect {$noop_ok} "$tag seed $seed: no operating point: [string range $out end-1500 end]"
        set vo "no-operating-point:$tag-$seed"
    }
    return $vo
}
test fir_zero_mc_draws_seeded {
    lassign [run make -s -C blocks/fir_zero netlist] rc out
    expect {$rc == 0} "fir_zero netlist: $out"
    set fh [open blocks/fir_zero/tb/tb_coeffs_mc.spice]; set deck [read $fh]; close $fh
    expect {[regexp -line {^setseed @SEED@\nreset$} $deck]} "tb_coeffs_mc does not draw by setseed @SEED@ and reset"
    set pl [regsub -line {^reset$} $deck {}]
    file delete -force build/test/fz_mc_draw
    foreach {seed tag} {12345 good 12345 again 12346 good} { mc_draw_deck $deck $seed $tag }
    foreach {seed tag} {12345 planted 12345 planted2 12346 planted} { mc_draw_deck $pl $seed $tag }
    mc_draws
    set a [mc_draw_vo 12345 good]; set b [mc_draw_vo 12345 again]; set c [mc_draw_vo 12346 good]
    expect {$a == $b && $a != $c} "seed 12345 twice: $a / $b; seed 12346: $c"
    set a [mc_draw_vo 12345 planted 1]; set b [mc_draw_vo 12345 planted2 1]; set c [mc_draw_vo 12346 planted 1]
    expect {!($a == $b && $a != $c)} "the planted deck without reset passes: $a / $b / $c"
}

# the read-out gate (scripts/readout_check.sh LOG): the impulse pair's and the single impulse's palin_err of one run
# agree within 2e-4; planted logs with the single one 2.01e-4 above or below the pair's FAIL (exit 3), 1.99e-4
# PASS; a log with an ERROR line and a missing log give an error and no verdict (exit 1)
test fir_zero_readout_gate {
    foreach {case want_rc} {single_high_past 3 single_high_inside 0 single_low_past 3 single_low_inside 0 stopped 1 missing 1} {
        lassign [run bash blocks/fir_zero/scripts/readout_check.sh tests/cases/fir_zero_readout/$case] rc out
        expect {$rc == $want_rc} "$case: exit $rc, expected $want_rc: $out"
        if {$want_rc == 1} { expect {[regexp {no verdict} $out]} "$case: the error does not say there is no verdict: $out" }
    }
}

# the Monte Carlo gathered (scripts/coeffs_mc.py) on planted runs (tests/cases/fir_zero_mc): the worst palin and the
# larger sigma are the same whichever run and word come first (order_a; order_b has runs 0 and 1 swapped and word 108
# first): palin 9e-4 of run 1's word 249, sigma 0.1 of word 249 (word 108: 0.0058); the smallest palin (1e-4) or the
# smaller sigma would fall below them
proc coeffs_mc {case runs} {
    global PY
    set d build/test/fz_mc/$case
    file delete -force $d; file mkdir $d
    lassign [run $PY blocks/fir_zero/scripts/coeffs_mc.py --runs $runs --seed 12345 --logs tests/cases/fir_zero_mc/$case \
        --report $d/runs.tsv $d/figures.tsv] rc out
    expect {$rc == 0} "coeffs_mc on $case: exit $rc: $out"
    set fh [open $d/figures.tsv]; set t [read $fh]; close $fh
    set f {}
    foreach {- p v} [regexp -all -inline -line {^fir_zero\ttb_coeffs_mc\tmc_tt\tschematic\t(\S+)\t(\S+)$} $t] { dict set f $p $v }
    return [list $f $out $d]
}
test fir_zero_mc_worst_order {
    foreach case {order_a order_b} {
        lassign [coeffs_mc $case 3] mcf($case) out
        expect {[dict size $mcf($case)] == 3} "$case: [dict size $mcf($case)] figures: $mcf($case)"
        expect {abs([dict get $mcf($case) palin_err_mc] - 9e-4) < 1e-9} "$case: palin_err_mc [dict get $mcf($case) palin_err_mc], not 9e-4"
        expect {abs([dict get $mcf($case) a_err_sigma_lsb] - 0.1) < 1e-6} "$case: a_err_sigma_lsb [dict get $mcf($case) a_err_sigma_lsb], not 0.1"
        expect {[dict get $mcf($case) mc_failed_runs] == 0} "$case: failed runs [dict get $mcf($case) mc_failed_runs]"
    }
    expect {$mcf(order_a) eq $mcf(order_b)} "the order moves the figures: $mcf(order_a) / $mcf(order_b)"
}
# a run with an ERROR line (no operating point), a missing run and a run of another seed are each counted as failed,
# never skipped: 3 of 6, and mc_failed_runs fails its row (limit 0); the three good runs still give their figures
test fir_zero_mc_failed_counted {
    global PY
    lassign [coeffs_mc failed 6] mf out d
    expect {[dict get $mf mc_failed_runs] == 3} "failed runs [dict get $mf mc_failed_runs], not 3: $out"
    foreach k {1 2 3} { expect {[regexp -line "^coeffs_mc: run $k \\(seed [expr {12345 + $k}]\\) failed: " $out]} "run $k not reported failed: $out" }
    expect {[regexp {no log} $out] && [regexp {seed 12352 where 12348 was due} $out] && [regexp {transient stopped early} $out]} \
        "the reasons not named: $out"
    expect {abs([dict get $mf palin_err_mc] - 9e-4) < 1e-9} "palin_err_mc of the good runs: $mf"
    lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --unmet $::C/unmet/empty.tsv --out $d/spec.tsv] rc out
    expect {[regexp -line {^fir_zero\s+mc_failed_runs\s+mc_tt\s+schematic\s+.*FAIL$} $out]} "mc_failed_runs 3 does not fail: $out"
    expect {[regexp -line {^fir_zero\s+palin_err_mc\s+mc_tt\s+schematic\s+.*PASS$} $out]} "palin_err_mc 9e-4 does not pass: $out"
    # fewer than two runs with figures: only the count is written (the other rows then read missing)
    lassign [coeffs_mc failed 2] mf out d
    expect {[dict keys $mf] eq "mc_failed_runs" && [dict get $mf mc_failed_runs] == 1} "one good run of two: $mf"
}
# the gate over runs and words: ONE word of ONE run just past the palin limit (1.001e-3) fails the row while the
# rest pass; just inside (0.999e-3) passes
test fir_zero_mc_gate_one_run {
    global PY C
    foreach {case verdict} {past FAIL inside PASS} {
        lassign [coeffs_mc $case 3] mf out d
        lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --unmet $C/unmet/empty.tsv --out $d/spec.tsv] rc out
        expect {[regexp -line "^fir_zero\\s+palin_err_mc\\s+mc_tt\\s+schematic\\s+.*$verdict\$" $out]} "$case: palin_err_mc not $verdict: $out"
    }
}

# the full-scale fit (scripts/notch_fit.py) on planted logs (tests/cases/fir_zero_notch, ideal FIRs written as the
# decks print them): ideal modules pass every row; a tone residue the coefficients do not describe fails
# notch_depth_agree_db; one sample 0.6 code off fails fullscale_err_lsb; with the input from sample 4 (the base line and
# the fitted samples follow it) one Nyquist sample 0.45 code off passes and 0.55 code off fails; a theta that does not follow from c0..c2, a log with an ERROR
# line and one cut short give an error and no figures
proc notch_fit {d args} {
    global PY
    file delete -force $d
    set l {}
    foreach a $args { lappend l [expr {[string match *.log $a] ? "tests/cases/fir_zero_notch/$a" : $a}] }
    return [run $PY blocks/fir_zero/scripts/notch_fit.py --corner tt --out $d/figures.tsv {*}$l]
}
foreach {case logs rc_want pattern} {
    good    {--notch good_249.log good_108.log --stop stop_good.log stop_late_good.log} 0 {^fir_zero\s+notch_depth_db\s+tt\s+schematic\s+\S+\s.*PASS$}
    residue {--notch residue_249.log}  0 {^fir_zero\s+notch_depth_agree_db\s+tt\s+schematic\s+\S+\s.*FAIL$}
    bump    {--stop stop_bump.log}     0 {^fir_zero\s+fullscale_err_lsb\s+tt\s+schematic\s+\S+\s.*FAIL$}
    late_in   {--stop stop_late_in.log}    0 {^fir_zero\s+fullscale_err_lsb\s+tt\s+schematic\s+0\.4\d*\s.*PASS$}
    late_past {--stop stop_late_past.log}  0 {^fir_zero\s+fullscale_err_lsb\s+tt\s+schematic\s+0\.5\d*\s.*FAIL$}
    late_short {--stop stop_late_short.log} 2 {7 SAMPLE and 7 PHASE lines, need 8}
    theta   {--notch theta_249.log}    2 {does not follow from c0..c2}
    error   {--notch error_249.log}    2 {transient stopped early}
    early   {--notch early_249.log}    2 {10 samples of amplitude 1.0, need 11}
} {
    test fir_zero_notch_fit_$case [list apply {{case logs rc_want pattern} {
        global PY C
        set d build/test/fz_notch/$case
        lassign [notch_fit $d {*}$logs] rc out
        expect {$rc == $rc_want} "notch_fit exit $rc, expected $rc_want: $out"
        if {$rc == 0} {
            lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --unmet $C/unmet/empty.tsv --out $d/spec.tsv] rc out
            if {$case in {good tran}} {
                foreach p {notch_depth_db notch_pos_err notch_depth_agree_db notch_pos_agree_pct fullscale_err_lsb read_step_v} {
                    expect {[regexp -line "^fir_zero\\s+$p\\s+tt\\s+schematic\\s+\\S+\\s.*PASS\$" $out]} "good: $p does not pass: $out"
                }
            }
        } else {
            expect {![file exists $d/figures.tsv]} "figures written for a failed log"
        }
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
    }} $case $logs $rc_want $pattern]
}
# the least depth, the largest notch position error and the largest read step and full-scale error are the same
# whichever log comes first, and each is the value of the worse log alone
proc fig_of {d p} {
    set fh [open $d/figures.tsv]; set t [read $fh]; close $fh
    expect {[regexp -line "\t$p\t(\\S+)\$" $t -> v]} "no $p in $d/figures.tsv"
    return $v
}
test fir_zero_notch_fit_worst_order {
    foreach {opt a b p worse} {
        --notch good_249.log good_108.log notch_depth_db good_108.log
        --notch good_249.log good_108.log notch_pos_err good_249.log
        --stop stop_rise.log stop_good.log read_step_v stop_rise.log
        --stop stop_good.log stop_fall.log read_step_v stop_fall.log
        --stop stop_good.log stop_bump.log fullscale_err_lsb stop_bump.log
    } {
        set d build/test/fz_order
        lassign [notch_fit $d/ab $opt $a $b] rc out; expect {$rc == 0} $out
        lassign [notch_fit $d/ba $opt $b $a] rc out; expect {$rc == 0} $out
        lassign [notch_fit $d/w $opt $worse] rc out; expect {$rc == 0} $out
        lassign [notch_fit $d/o $opt [expr {$worse eq $a ? $b : $a}]] rc out; expect {$rc == 0} $out
        set vab [fig_of $d/ab $p]; set vba [fig_of $d/ba $p]; set vw [fig_of $d/w $p]; set vo [fig_of $d/o $p]
        expect {$vw != $vo} "$p: the planted logs do not differ ($vw)"
        expect {$vab == $vw && $vba == $vw} "$p of $a, $b: $vab / reversed $vba, the worse log alone $vw (the other $vo)"
    }
}
# make full's convergence gate: the same logs agree; a depth 21 dB apart is not converged
test fir_zero_notch_fit_converge {
    lassign [notch_fit build/test/fz_conv --notch good_249.log --stop stop_good.log --converge good_249.log stop_good.log] rc out
    expect {$rc == 0 && [count $out {^CONVERGE .* ok$}] == 6} "identical runs: exit $rc: $out"
    lassign [notch_fit build/test/fz_conv --notch good_249.log --stop stop_good.log --converge residue_249.log stop_good.log] rc out
    expect {$rc == 1 && [regexp -line {^CONVERGE notch_depth_db .* NOT CONVERGED$} $out]} "21 dB apart passed: exit $rc: $out"
}
# the fault verdict gate: a report with the C4-unit fault missed fails, one with it caught passes
test fir_zero_fault_verdict {
    lassign [run make -s -C blocks/fir_zero faults-verdict FAULTS=[file normalize tests/cases/fir_zero_faults/missed.tsv]] rc out
    expect {$rc != 0 && [string match "*c4_unit_2pct: missed*0 of 1 caught FAIL*" $out]} "a missed fault passed: exit $rc: $out"
    lassign [run make -s -C blocks/fir_zero faults-verdict FAULTS=[file normalize tests/cases/fir_zero_faults/caught.tsv]] rc out
    expect {$rc == 0 && [string match "*: 1 of 1 caught" $out]} "a caught fault failed: exit $rc: $out"
}
# ---------------------------------------------------------------- fir_zero's view leafpex (its leaves extracted)
# scripts/leafpex.tcl binds the extracted ota_fd and qpdac (fir_zero's ci extracts them in build/fir_zero/leafpex) by
# port name and checks the device counts: the fault-free extractions bind; planted copies (tests/cases/leafpex: the
# wrapper's vinp and vinn exchanged, the extracted subcircuit's exchanged, one pmos of ota_fd missing, one capacitor of
# qpdac missing, the unit cell's capacitor 1 % wide), a missing and a cut extraction are each refused with their BIND
# ERROR, and no netlist is written
proc leafpex_args {dir {subst {}}} {
    set L build/fir_zero/leafpex
    set f(ota_fd) $L/ota_fd/pex/ota_fd_pex_c.spice; set f(qpdac) $L/qpdac/pex/qpdac_pex_c.spice
    set f(fz_cu) $L/fz_cu/pex/fz_cu_pex_c.spice; set f(fz_cuh) $L/fz_cuh/pex/fz_cuh_pex_c.spice
    array set f $subst
    return [list -sch build/fir_zero/netlist/fir_zero.spice -leaf ota_fd=$f(ota_fd) -leaf qpdac=$f(qpdac) \
                -unit 8u,8u=fz_cu=$f(fz_cu) -unit 5.62u,5.62u=fz_cuh=$f(fz_cuh) -out $dir/leafpex.spice]
}
if {"fir_zero" in $BUILT} {
test leafpex_bind_planted {
    set d build/test/leafpex_bind
    file delete -force $d; file mkdir $d
    lassign [run tclsh blocks/fir_zero/scripts/leafpex.tcl {*}[leafpex_args $d]] rc out
    expect {$rc == 0 && [file exists $d/leafpex.spice]} "the fault-free extractions: exit $rc: $out"
    set fh [open $d/leafpex.spice]; set net [read $fh]; close $fh
    expect {[count $net {^X\S+ \S+ \S+ vcm fz_cuh?$}] == 22 && [count $net {^\.subckt (ota_fd|qpdac)_x }] == 2 &&
            [count $net {cap_cmim w=}] == 0} "the netlist does not hold 22 unit instances and the two extracted leaves"
    set L build/fir_zero/leafpex
    foreach {case leaf pattern} {
        swap_wrapper   qpdac  {BIND ERROR qpdac: the wrapper's pins (vdd vss vinn vinp }
        swap_extracted qpdac  {BIND ERROR qpdac: the wrapper's instance (vdd vss vinp vinn }
        device_missing ota_fd {BIND ERROR ota_fd: 35 sg13_hv_pmos in the schematic, 34 in the extraction}
        cap_missing    qpdac  {BIND ERROR qpdac: 18 cap_cmim in the schematic, 17 in the extraction}
        unit_size      fz_cu   {BIND ERROR fz_cu: 1 cap_cmim (X0 t b cap_cmim l=8u w=8.08u), not one of w=8u l=8u}
    } {
        set copy $d/$case/${leaf}_pex_c.spice
        lassign [run sh tools/signoff/fault_apply.sh tests/cases/leafpex/$case.sed $L/$leaf/pex/${leaf}_pex_c.spice $copy] rc out
        expect {$rc == 0} "$case: the planted edit does not apply: $out"
        lassign [run tclsh blocks/fir_zero/scripts/leafpex.tcl {*}[leafpex_args $d/$case [list $leaf $copy]]] rc out
        expect {$rc == 1 && [string first $pattern $out] >= 0} "$case: exit $rc, want 1 and '$pattern': $out"
        expect {![file exists $d/$case/leafpex.spice]} "$case: a netlist was written"
    }
    # a cut extraction (its first 40 lines: no wrapper), a missing one
    file mkdir $d/cut
    set fh [open $L/qpdac/pex/qpdac_pex_c.spice]; set lines [lrange [split [read $fh] \n] 0 39]; close $fh
    set fh [open $d/cut/qpdac_pex_c.spice w]; puts $fh [join $lines \n]; close $fh
    foreach {case subst pattern} [list \
        cut     [list qpdac $d/cut/qpdac_pex_c.spice] {BIND ERROR build/test/leafpex_bind/cut/qpdac_pex_c.spice: no wrapper qpdac} \
        missing [list ota_fd $d/missing/ota_fd_pex_c.spice] {BIND ERROR build/test/leafpex_bind/missing/ota_fd_pex_c.spice: missing or empty} \
    ] {
        file mkdir $d/$case
        lassign [run tclsh blocks/fir_zero/scripts/leafpex.tcl {*}[leafpex_args $d/$case $subst]] rc out
        expect {$rc == 1 && [string first $pattern $out] >= 0} "$case: exit $rc, want 1 and '$pattern': $out"
        expect {![file exists $d/$case/leafpex.spice]} "$case: a netlist was written"
    }
}
}
# make leafpex-verify: every run of the view gave its four figures. Planted figure sets (FIGS=): all four at each
# corner pass; one figure missing at one corner, one NaN, one corner's file missing fail, naming it
# the view's bench at a corner, as fir_zero's Makefile sets it (LP_TB.<corner>); ERROR when it sets none
proc lp_bench {c} {
    set fh [open blocks/fir_zero/Makefile]; set t [read $fh]; close $fh
    return [expr {[regexp -line "^LP_TB\\.$c\\s*:=\\s*(\\S+)\\s*\$" $t -> b] ? $b : "ERROR"}]
}
proc leafpex_figs {dir vals {bench ""}} {
    # vals: corner -> {a_err_lsb palin_err gain_err_pct memory} ("-" leaves the figure out; "none" leaves the file
    # out); the bench: the corner's own (lp_bench) unless given
    foreach {c v} $vals {
        if {$v eq "none"} continue
        set b [expr {$bench eq "" ? [lp_bench $c] : $bench}]
        set f $dir/fir_zero_runs/leafpex-$c/fir_zero/leafpex/$b/$c
        file mkdir $f
        set fh [open $f/figures.tsv w]
        puts $fh "block\tbench\tcorner\tview\tparameter\tvalue"
        foreach p {a_err_lsb palin_err gain_err_pct memory} x $v {
            if {$x ne "-"} { puts $fh "fir_zero\t$b\t$c\tleafpex\t$p\t$x" }
        }
        close $fh
    }
}
test leafpex_verify_planted {
    set good {0.3 5e-4 0.1 4e-4}
    foreach {case vals pattern} [list \
        good    [list tt $good ss_hot $good ff_cold $good] {} \
        missing [list tt $good ss_hot {0.3 - 0.1 4e-4} ff_cold $good] {no figure palin_err at ss_hot} \
        nan     [list tt $good ss_hot $good ff_cold {0.3 5e-4 0.1 nan}] {no figure memory at ff_cold} \
        nofile  [list tt none ss_hot $good ff_cold $good] {no figure a_err_lsb at tt} \
        ss_hot_other_bench [list ss_hot $good] {no figure a_err_lsb at ss_hot} \
    ] {
        set d [file normalize build/test/leafpex_verify/$case]
        file delete -force $d
        leafpex_figs $d $vals
        # a run of another bench than the corner's (tb_coeffs_ext at ss_hot, where the view's bench is its
        # tb_coeffs_ext_tight) stands in for no run
        if {$case eq "ss_hot_other_bench"} {
            expect {[lp_bench ss_hot] eq "tb_coeffs_ext_tight" && [lp_bench tt] eq "tb_coeffs_ext"} "LP_TB: [lp_bench ss_hot]"
            leafpex_figs $d [list tt $good ff_cold $good]
            leafpex_figs $d [list ss_hot $good] tb_coeffs_ext
            file delete -force $d/fir_zero_runs/leafpex-ss_hot/fir_zero/leafpex/tb_coeffs_ext_tight
        }
        lassign [run make -s -C blocks/fir_zero leafpex-verify FIGS=$d] rc out
        if {$pattern eq ""} {
            expect {$rc == 0} "$case: exit $rc: $out"
        } else {
            expect {$rc != 0 && [string first $pattern $out] >= 0} "$case: exit $rc, want a failure naming '$pattern': $out"
        }
    }
}
# scripts/leafpex_converge.py: the view's figures against its two reruns (extracted elements reversed; a third of the
# reltol or less) within a tenth of each limit. Planted sets: equal figures pass; ONE figure of one rerun at one corner a tenth of its
# limit plus 1e-3 of it away (above, and below) fails naming it while the rest pass; the same just inside passes; a
# rerun's file missing and a NaN give exit 2, never a pass
proc leafpex_conv_case {d base alt} {
    # base, alt: {corner {view values} ...}: values a_err_lsb palin_err gain_err_pct memory
    file delete -force $d
    leafpex_figs $d/figs [list tt $base ss_hot $base ff_cold $base]
    foreach {c views} $alt {
        foreach {v vals} $views {
            set bench [expr {$v eq "leafpex_tight" ? "tb_coeffs_ext_tight" : "tb_coeffs_ext"}]
            if {$vals eq "none"} continue
            file mkdir $d/conv/fir_zero/$v/$bench/$c
            set fh [open $d/conv/fir_zero/$v/$bench/$c/figures.tsv w]
            puts $fh "block\tbench\tcorner\tview\tparameter\tvalue"
            foreach p {a_err_lsb palin_err gain_err_pct memory} x $vals { puts $fh "fir_zero\t$bench\t$c\t$v\t$p\t$x" }
            close $fh
        }
    }
    return [run $::PY blocks/fir_zero/scripts/leafpex_converge.py --figures $d/figs/fir_zero_runs --converge $d/conv --out $d/converge.tsv]
}
test leafpex_converge_gate {
    set b {0.30 5.0e-4 0.10 4.0e-4}
    # a tenth of the limits: 0.05 LSB, 1e-4, 0.1 %, 1e-4
    foreach {case palin_tight rc_want pattern} {
        equal     5.0e-4     0 {24 of 24 within}
        past_hi   6.001e-4   1 {^ff_cold\tleafpex_tight\tpalin_err\t0.0005\t0.0006001\t.*NOT CONVERGED$}
        past_lo   3.999e-4   1 {^ff_cold\tleafpex_tight\tpalin_err\t0.0005\t0.0003999\t.*NOT CONVERGED$}
        inside_hi 5.999e-4   0 {24 of 24 within}
        inside_lo 4.001e-4   0 {24 of 24 within}
        nan       nan        2 {FAIL .*palin_err is NaN}
    } {
        set alt {}
        foreach c {tt ss_hot ff_cold} {
            set t [expr {$c eq "ff_cold" ? [lreplace $b 1 1 $palin_tight] : $b}]
            lappend alt $c [list leafpex_rev $b leafpex_tight $t]
        }
        lassign [leafpex_conv_case build/test/leafpex_conv/$case $b $alt] rc out
        expect {$rc == $rc_want && [regexp -line -- $pattern $out]} "$case: exit $rc, want $rc_want and {$pattern}: $out"
        if {$rc_want == 1} { expect {[count $out {NOT CONVERGED}] == 1} "$case: not exactly one item failed: $out" }
    }
    # a rerun missing at one corner: no comparison, exit 2
    lassign [leafpex_conv_case build/test/leafpex_conv/missing $b [list tt [list leafpex_rev $b leafpex_tight $b] \
        ss_hot [list leafpex_rev none leafpex_tight $b] ff_cold [list leafpex_rev $b leafpex_tight $b]]] rc out
    expect {$rc == 2 && [regexp -line {^ss_hot\tleafpex_rev\ta_err_lsb\t.*FAIL \(no figure file } $out]} "a missing rerun: exit $rc: $out"
    # a second bench's run beside the rerun at one corner (a stale run of another reltol): which to compare is not
    # decided, exit 2
    set d build/test/leafpex_conv/two_benches
    set alt {}
    foreach c {tt ss_hot ff_cold} { lappend alt $c [list leafpex_rev $b leafpex_tight $b] }
    leafpex_conv_case $d $b $alt
    file copy $d/conv/fir_zero/leafpex_tight/tb_coeffs_ext_tight $d/conv/fir_zero/leafpex_tight/tb_coeffs_ext_fine
    file delete -force $d/conv/fir_zero/leafpex_tight/tb_coeffs_ext_fine/tt $d/conv/fir_zero/leafpex_tight/tb_coeffs_ext_fine/ff_cold
    lassign [run $::PY blocks/fir_zero/scripts/leafpex_converge.py --figures $d/figs/fir_zero_runs --converge $d/conv --out $d/converge.tsv] rc out
    expect {$rc == 2 && [regexp -line {^ss_hot\tleafpex_tight\tpalin_err\t.*FAIL \(2 benches run at ss_hot in } $out]
            && [count $out FAIL] == 4} "two benches at ss_hot: exit $rc: $out"
}
# tools/run_bench.tcl -ic: a run starts from the node voltages of a given operating point (an RC whose capacitor node
# starts at 0.3 V from the file, where its own operating point would be 1 V: every tran line with uic), or from a
# transient's first point (0.3 V at t = 0, 0.5 V after); a file missing, cut, or with a NaN: the run does not start
# (ERROR in its log, no figure); -ic with -guide: usage error
test run_bench_ic_start {
    set d [file normalize build/test/run_bench_ic]
    file delete -force $d; file mkdir $d/tt
    set fh [open $d/dut.spice w]; puts $fh "r1 a b 1k\nc1 b 0 1n"; close $fh
    set fh [open $d/deck.spice w]
    puts $fh "* run_bench -ic test deck\n.include @DUT@\nvin a 0 1\n.control\ntran 1u 10u\nlet v0 = v(b)\[0\]\necho \"FIG v0 \$&v0\"\n.endc\n.end"
    close $fh
    set icraw "Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n\t2\ti(vin)\tcurrent\nValues:\n 0\t1.0e+00\n\t3.0e-01\n\t-7.0e-04\n"
    # a transient's raw file (two points): its first point, t = 0
    set ictraw "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nValues:\n 0\t0.0e+00\n\t1.0e+00\n\t3.0e-01\n 1\t1.0e-09\n\t1.0e+00\n\t5.0e-01\n"
    foreach {case ictext} [list good $icraw tran $ictraw nan [string map {3.0e-01 nan} $icraw] cut [string range $icraw 0 [expr {[string first Values $icraw] + 12}]] \
                             tran_cut [string range $ictraw 0 end-12] missing {}] {
        file delete -force $d/$case
        if {$case ne "missing"} { file mkdir $d/$case/tt; set fh [open $d/$case/tt/op.raw w]; puts -nonewline $fh $ictext; close $fh }
        lassign [run tclsh tools/run_bench.tcl -block t -view v -jobs 1 -dut $d/dut.spice -ic $d/$case/@CORNER@/op.raw \
            -corners tt -out $d/$case/out $d/deck.spice] rc out
        set icrd $d/$case/out/t/v/deck/tt
        set iclog ""; if {[file exists $icrd/log]} { set fh [open $icrd/log]; set iclog [read $fh]; close $fh }
        if {$case in {good tran}} {
            set fh [open $icrd/run.spice]; set icdeck [read $fh]; close $fh
            expect {[regexp -line {^tran 1u 10u uic$} $icdeck] && [regexp -line "^\\.include $icrd/op_ic.spice\$" $icdeck]} "good: no uic or no .ic include: $icdeck"
            expect {[regexp -line {^FIG v0 (\S+)$} $iclog -> icv0] && abs($icv0 - 0.3) < 0.01} "good: the run did not start from the file's 0.3 V: $iclog"
        } else {
            expect {$rc == 0 && [regexp -line {^ERROR no operating point to start from} $iclog] && ![regexp -line {^FIG } $iclog]} "$case: exit $rc: $out / $iclog"
        }
    }
    lassign [run tclsh tools/run_bench.tcl -block t -jobs 1 -dut $d/dut.spice -guide $d/dut.spice -ic $d/good/@CORNER@/op.raw \
        -corners tt -out $d/both $d/deck.spice] rc out
    expect {$rc == 2 && [string match "*-ic takes -dut and no -guide*" $out]} "-ic with -guide: exit $rc: $out"
}
# a run of the view without an operating point gives no figure: tb_coeffs_ext's own transient check (from 'let tend = 0'
# to the output vector) on a circuit whose operating point is NaN reruns with the 10 ns transient op, then prints its
# ERROR line and no FIG line
test leafpex_no_op_no_figure {
    set fh [open blocks/fir_zero/tb/tb_coeffs_ext.spice]; set t [read $fh]; close $fh
    expect {[regexp {\n(let tend = 0\n.*?\nlet y = v\(outp\) - v\(outn\)\n)} $t -> snip]} "no transient check in tb_coeffs_ext.spice"
    set d build/test/leafpex_noop
    file delete -force $d; file mkdir $d
    set fh [open $d/deck.spice w]
    puts $fh "* no operating point: a source whose value is NaN\nv1 a 0 1\nb1 b 0 v=sqrt(v(a) - 2)\nr1 b 0 1k\n.control\n${snip}echo \"FIG a_err_lsb 0.1\"\n.endc\n.end"
    close $fh
    lassign [run sh -c "cd $d && ngspice -b deck.spice"] rc out
    expect {[regexp -line {^INFO no operating point: rerun with the transient op in steps of 10 ns$} $out]} "no rerun with the 10 ns transient op: [string range $out end-1500 end]"
    expect {[regexp -line {^ERROR no operating point \(the transient did not start\): no figures$} $out]} "no ERROR line: [string range $out end-1500 end]"
    expect {![regexp -line {^FIG } $out]} "a FIG line without an operating point"
}

# the zero-module sequencer in ngspice (d_cosim + Verilator): the hold-capacitor rotation of docs/hand-analysis.md
# section 1 over four samples; a planted copy with the two read selections swapped must be caught
proc seq_zero_rot {so} {
    file mkdir build/test/seq_zero
    set fh [open rtl/tb/tb_seq_zero_ngspice.spice]; set deck [read $fh]; close $fh
    set fh [open build/test/seq_zero/deck.spice w]; puts $fh [string map [list @SO@ [file normalize $so]] $deck]; close $fh
    lassign [run sh -c "cd build/test/seq_zero && ngspice -b deck.spice"] rc out
    set bad {}; set n 0
    foreach {- s ph p1 p2 p3 s0 s1 s2 r0 r1 r2} [regexp -all -inline -line {^ROT (\d+) (\d) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $out] {
        incr n
        set m [expr {$s % 3}]
        set got {}
        foreach v [list $p1 $p2 $p3 $s0 $s1 $s2 $r0 $r1 $r2] { lappend got [expr {$v > 1.65}] }
        set want [lrepeat 9 0]
        lset want [expr {$ph - 1}] 1
        if {$ph == 1} { lset want [expr {3 + $m}] 1; lset want [expr {6 + ($m + 1) % 3}] 1 }
        if {$ph == 2} { lset want [expr {6 + ($m + 2) % 3}] 1 }
        if {$got ne $want} { lappend bad "sample $s phase $ph: $got, want $want" }
    }
    if {$n != 12} { lappend bad "$n ROT lines (12 expected)" }
    return $bad
}
test seq_zero_rotation {
    lassign [run make -s -C blocks/fir_zero seq] rc out
    expect {$rc == 0} "seq_zero.so: $out"
    set bad [seq_zero_rot build/rtl/seq_zero.so]
    expect {![llength $bad]} [join $bad \n]
    # planted: x(n-2) and x(n-1) read from each other's capacitor
    set fh [open rtl/seq_zero.v]; set src [read $fh]; close $fh
    set map {{(sel1 & {3{phi1}}) | (sel2 & {3{phi2}})} {(sel2 & {3{phi1}}) | (sel1 & {3{phi2}})}}
    expect {[string first [lindex $map 0] $src] >= 0} "fault anchor not found in rtl/seq_zero.v"
    set d build/test/seq_zero_fault
    file delete -force $d; file mkdir $d
    set fh [open $d/seq_zero.v w]; puts $fh [string map $map $src]; close $fh
    file copy -force rtl/seq.v $d/seq.v
    lassign [run sh -c "cd $d && ngspice vlnggen seq_zero.v seq.v > vlnggen.log 2>&1"] rc out
    expect {[file exists $d/seq_zero.so]} "fault build failed: $out"
    set bad [seq_zero_rot $d/seq_zero.so]
    expect {[llength $bad] > 0} "the swapped read selections were not caught"
}

# ---------------------------------------------------------------- ota_fd: settling rows of the module's read
# the settling rows (ota_fd/settle_*) at every corner and view: a figure just past each side of a limit (1e-3 of the
# limit, at least 1e-6) FAILS, one just inside PASSES
test ota_fd_settle_gates {
    global PY C
    # per settling row: the figure just past each side of its limit at ONE corner/view (the row's last) while the
    # others sit just inside, and a set with all just inside
    set rows {}
    set fh [open spec/spec.tsv]
    foreach line [split [read $fh] \n] {
        lassign [split $line \t] b p unit lo hi required corners views
        if {$b ne "ota_fd" || ![string match settle_* $p]} continue
        set cv {}
        foreach c [split $corners ,] { foreach v [split $views ,] { lappend cv [list $c $v] } }
        lappend rows [list $p $lo $hi $cv]
    }
    close $fh
    expect {[lsearch -index 0 $rows settle_err_dac] >= 0} "no settle_err_dac gate in spec/spec.tsv"
    expect {[lsearch -index 0 $rows settle_err_read_end] >= 0} "no settle_err_read_end gate"
    foreach set {past_hi past_lo inside} {
        set d build/test/ota_gates/$set
        file delete -force $d; file mkdir $d
        set fo [open $d/figures.tsv w]
        puts $fo "block\tbench\tcorner\tview\tparameter\tvalue"
        set owant {}
        foreach r $rows {
            lassign $r p lo hi cv
            if {![llength [set xi [gate_values $set $lo $hi]]]} continue
            lassign $xi x in
            foreach k $cv {
                lassign $k c v
                set last [expr {$k eq [lindex $cv end]}]
                set val [expr {$last ? $x : $in}]
                puts $fo "ota_fd\tgates\t$c\t$v\t$p\t$val"
                lappend owant [list $p $c $v $val [expr {$last && $set ne "inside" ? "FAIL" : "PASS"}]]
            }
        }
        close $fo
        lassign [run $PY tools/check_spec.py --figures $d --block ota_fd --unmet $C/unmet/empty.tsv --out $d/spec.tsv] rc out
        foreach w $owant {
            lassign $w p c v x verdict
            expect {[regexp -line "^ota_fd\\s+$p\\s+$c\\s+$v\\s+\\S+\\s.*\\s$verdict\$" $out]} "$set: $p = $x at $c/$v not $verdict"
        }
        if {$set eq "past_hi"} { expect {[llength $owant] >= 24} "too few settling gates: [llength $owant]" }
    }
}
# the worst case over tb_settle's cases (blocks/ota_fd/tb/settle_worst.ctl) on planted, unequal cases in both orders
# (and with the DAC errors' signs flipped): every figure is the largest, never the smallest
proc settle_worst_run {name e1ck eph ebit eend} {
    set d build/test/ota_settle_worst
    file mkdir $d
    set deck "* settle_worst.ctl on planted cases\nr1 a 0 1\nv1 a 0 1\n.control\nop\n"
    foreach {vec vals} [list e1ck $e1ck eph $eph ebit $ebit eend $eend] {
        append deck "let $vec = vector([llength $vals])\n"
        set i 0
        foreach x $vals { append deck "let $vec\[$i\] = $x\n"; incr i }
    }
    append deck "source [file normalize blocks/ota_fd/tb/settle_worst.ctl]\n.endc\n.end\n"
    set fh [open $d/$name.spice w]; puts $fh $deck; close $fh
    lassign [run sh -c "cd $d && ngspice -b $name.spice"] rc out
    set figs {}
    foreach {- p x} [regexp -all -inline -line {^FIG (\S+) (\S+)$} $out] { dict set figs $p $x }
    return $figs
}
proc dac_worst {ebit} {
    set w {}
    for {set i 0} {$i < [llength $ebit]} {incr i 6} {
        set pos 0.0; set neg 0.0
        foreach e [lrange $ebit $i [expr {$i + 5}]] k {0 1 2 3 4 5} {
            if {$e > 0} { set pos [expr {$pos + 2**$k * $e}] } else { set neg [expr {$neg - 2**$k * $e}] }
        }
        lappend w [expr {max($pos, $neg)}]
    }
    return $w
}
test ota_fd_settle_worst_order {
    set a {0.05 -1e-4 2e-4 0 0 1e-5}
    set b {-0.01 -2e-3 -1e-4 -1e-4 -1e-4 -1e-4}
    set flip {}
    foreach e [concat $a $b] { lappend flip [expr {-$e}] }
    set bad {}
    foreach {name e1ck eph ebit eend} [list \
        ab {0.02 0.09} {0.0011 0.004} [concat $a $b] {3e-5 8e-5} \
        ba {0.09 0.02} {0.004 0.0011} [concat $b $a] {8e-5 3e-5} \
        signs {0.09 0.02} {0.004 0.0011} $flip {8e-5 3e-5}] {
        set figs [settle_worst_run $name $e1ck $eph $ebit $eend]
        set dac [dac_worst $ebit]
        foreach {p vals} [list settle_err_1ck $e1ck settle_err_phase $eph settle_err_dac $dac settle_err_read_end $eend] {
            set hi [tcl::mathfunc::max {*}$vals]; set lo [tcl::mathfunc::min {*}$vals]
            if {$hi == $lo} { lappend bad "$name $p: planted cases equal" }
            if {![dict exists $figs $p]} { lappend bad "$name $p: no figure"; continue }
            set x [dict get $figs $p]
            if {abs($x - $hi) > 1e-6 * $hi} { lappend bad "$name $p = $x: not the largest $hi (smallest $lo)" }
        }
    }
    expect {![llength $bad]} [join $bad \n]
}
# the settling bench on a transient that ends early (a copy of tb_settle with the stop time cut to 20 us, as a
# "timestep too small" stop leaves it): an ERROR line and no figure. With the ota_fd block (BLOCKS).
if {"ota_fd" in $BUILT} {
test ota_fd_settle_early_stop {
    global JOBS
    lassign [run make -s -C blocks/ota_fd netlist] rc out
    expect {$rc == 0} "ota_fd netlist: $out"
    set d build/test/ota_settle_early
    file delete -force $d; file mkdir $d/tb
    set fh [open blocks/ota_fd/tb/tb_settle.spice]; set deck [read $fh]; close $fh
    set cut [string map {{tran 5n $&tend 0 20n} {tran 5n 20u 0 20n}} $deck]
    expect {$cut ne $deck} "anchor 'tran 5n \$&tend 0 20n' not found in tb_settle.spice"
    set fh [open $d/tb/tb_settle.spice w]; puts -nonewline $fh $cut; close $fh
    file copy -force blocks/ota_fd/tb/settle_worst.ctl $d/tb/settle_worst.ctl
    lassign [run tclsh tools/run_bench.tcl -block ota_fd -dut build/ota_fd/ota_fd.spice -corners tt -jobs 1 \
                 -out $d/figures $d/tb/tb_settle.spice] rc out
    set fh [open $d/figures/ota_fd/schematic/tb_settle/tt/log]; set slog [read $fh]; close $fh
    expect {[regexp -line {^ERROR transient stopped early at \S+ s} $slog]} "no ERROR line: $slog"
    expect {![regexp -line {^FIG } $slog]} "figures written after an early stop: [regexp -all -inline -line {^FIG .*$} $slog]"
}
}

# ---------------------------------------------------------------- sign-off results as figures (blk_figures.tcl)
# planted ota_fd reports (tests/cases/signoff/<case>/: signoff.tsv as make drc lvs writes it, faults.tsv as
# faults.sh writes it, damage.tsv as the damage report of tools/signoff/damage.mk writes it) written as figures and held against the project's table: every row of view layout with a
# figure passes, except the one planted to fail; the rows listed 'not built' stay listed
proc signoff_layout_rows {case} {
    global PY
    set dir build/test/signoff/$case
    file delete -force $dir
    foreach {kind rep} {signoff signoff faults faults faults damage} {
        lassign [run tclsh tools/signoff/blk_figures.tcl $kind tests/cases/signoff/$case/$rep.tsv \
                     $dir/figures/ota_fd/layout/$rep.tsv] rc out
        if {$rc != 0} { error "blk_figures $kind of case $case ($rep.tsv): exit $rc: $out" }
    }
    run $PY tools/check_spec.py --figures $dir/figures --block ota_fd --out $dir/spec.tsv
    set fh [open $dir/spec.tsv]; set table [split [string trim [read $fh]] \n]; close $fh
    set rows {}
    foreach line $table {
        lassign [split $line \t] b p c v m - - - verdict
        if {$b eq "ota_fd" && $v eq "layout"} { dict set rows $p [list $m $verdict] }
    }
    return $rows
}
foreach {case planted planted_value} {
    clean        -              -
    drc_one      drc_markers    1
    lvs_one      lvs_netgen     1
    ports_one    lvs_ports      2
    fault_missed fault_net_open 0
    swap_missed  fault_port_swap 0
} {
    test signoff_figures_$case [list apply {{case planted planted_value} {
        set rows [signoff_layout_rows $case]
        set npass 0
        foreach {p mv} $rows {
            lassign $mv m verdict
            if {$p eq $planted} {
                expect {$m eq $planted_value && $verdict eq "FAIL"} "$p: measured '$m' $verdict, planted $planted_value to fail"
            } elseif {$verdict eq "PASS"} {
                incr npass
            } else {
                expect {$verdict eq "UNMET (listed)" && $m eq ""} "$p: measured '$m' $verdict"
            }
        }
        # 4 sign-off figures, 6 faults and the port swap in each planted case, one of them failing where planted
        expect {$npass == ($planted eq "-" ? 11 : 10)} "$npass rows PASS: $rows"
        expect {$planted eq "-" || [dict exists $rows $planted]} "no row $planted: $rows"
    }} $case $planted $planted_value]
}
# malformed or missing reports: a clear error naming the report (and line), exit 1, and no figure file (a stale
# one from an earlier run is removed)
foreach {case pattern} {
    signoff_header     {:1: header must be}
    signoff_columns    {:2: 3 columns, need 4}
    signoff_no_count   {:2: drc: errors '-1' is not a count}
    signoff_fail_zero  {:3: lvs_netgen: verdict FAIL with 0 error(s) counted}
    signoff_twice      {:4: lvs_netgen twice (line 2)}
    faults_verdict     {:2: net_short: verdict 'maybe' is neither caught nor missed}
    faults_two_blocks  {:3: block qpdac in a report of ota_fd}
    faults_empty       {: no row}
    faults_missing     {no report tests/cases/signoff/malformed/faults_missing.tsv}
} {
    test signoff_figures_malformed_$case [list apply {{case pattern} {
        set kind [lindex [split $case _] 0]
        set figfile build/test/signoff/malformed/$case.tsv
        file mkdir [file dirname $figfile]
        set fh [open $figfile w]; puts $fh "a stale figure file"; close $fh
        lassign [run tclsh tools/signoff/blk_figures.tcl $kind tests/cases/signoff/malformed/$case.tsv $figfile] rc out
        expect {$rc == 1} "exit $rc: $out"
        expect {[string first "malformed/$case.tsv$pattern" $out] >= 0 || [string first $pattern $out] >= 0 &&
                [string first "malformed/$case.tsv" $out] >= 0} "the error does not name the report and its fault: $out"
        expect {![file exists $figfile]} "a figure file stands after: $out"
    }} $case $pattern]
}

# ---------------------------------------------------------------- sign-off tools: thread count and exit status
# blk_drc.sh and blk_lvs.sh on tiny layouts made here by Magic (a metal1 rectangle for DRC, one kit nmos for LVS),
# with the tools' exit status planted by a wrapper first on PATH: a tool that exits non-zero fails its check
proc signoff_tiny {} {
    global env signoff_tiny_made
    set dir build/test/signoff_tools
    # made once per run of this file, by the tests that need them
    if {[info exists signoff_tiny_made]} { return [file normalize $dir] }
    file delete -force $dir
    file mkdir $dir/rect $dir/mos
    set rc "$env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    set fh [open $dir/rect/tiny.tcl w]
    puts $fh "load tiny\nbox 0 0 1um 1um\npaint metal1\nwriteall force tiny\ngds write tiny.gds\nquit -noprompt"
    close $fh
    # the nmos flattened into the top cell, its terminal labels made ports (m1.D m1.G m1.S m1.B)
    set fh [open $dir/mos/tinym.tcl w]
    puts $fh "load tmp\nbox 0 0 0 0\nmagic::gencell sg13g2::sg13_hv_nmos m1 w 1 l 0.45 nf 1 guard 1\nload tmp"
    puts $fh "select top cell\nflatten tinym\nload tinym\nselect top cell\nport makeall"
    puts $fh "writeall force tinym\ngds write tinym.gds\nquit -noprompt"
    close $fh
    foreach {sub script} {rect tiny.tcl mos tinym.tcl} {
        lassign [run sh -c "cd $dir/$sub && magic -dnull -noconsole -rcfile $rc $script"] r out
        if {$r != 0 || ![file exists $dir/$sub/[file rootname $script].gds]} { error "magic $sub: exit $r: $out" }
    }
    # the ports in the order Magic's extraction gives them (port makeall: B D S G), the device's terminals D G S B
    set pins {m1.B m1.D m1.S m1.G}
    set terms {m1.D m1.G m1.S m1.B}
    set fh [open $dir/mos/ref_x.spice w]
    puts $fh ".subckt tinym $pins\nXM1 $terms sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n.ends"; close $fh
    set fh [open $dir/mos/ref_m.spice w]
    puts $fh ".subckt tinym $pins\nM1 $terms sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n.ends"; close $fh
    set fh [open $dir/mos/tinym.sym w]
    set y 0
    foreach p $pins { puts $fh "B 5 -2.5 [expr {$y - 2.5}] 2.5 [expr {$y + 2.5}] \{name=$p dir=inout\}"; incr y 20 }
    close $fh
    set signoff_tiny_made 1
    return [file normalize $dir]
}
# a wrapper TOOL in DIR that runs the real TOOL with its arguments, then exits STATUS
proc signoff_wrapper {dir tool status} {
    set real [lindex [auto_execok $tool] 0]
    if {$real eq "" || [string match [file normalize $dir]/* [file normalize $real]]} { error "no $tool on PATH" }
    file mkdir $dir
    set fh [open $dir/$tool w]; puts $fh "#!/bin/sh\n$real \"\$@\"\nexit $status"; close $fh
    file attributes $dir/$tool -permissions 0755
    return [file normalize $dir]
}
proc signoff_rows {file} {
    set rows {}
    if {[file exists $file]} {
        set fh [open $file]
        foreach line [split [string trim [read $fh]] \n] { lassign [split $line \t] b c n v; dict set rows $c [list $n $v] }
        close $fh
    }
    return $rows
}
# KLayout runs with a fixed thread count: the decks' `threads` is run_drc.py's --density_thr, os.cpu_count() unless
# given. (KLayout's LVS deck sets none and run_lvs.py takes none: its engine's default of 1; README.)
test signoff_drc_fixed_threads {
    set fh [open tools/signoff/blk_drc.sh]; set text [string map [list "\\\n" " "] [read $fh]]; close $fh
    set runline [lsearch -inline -regexp [split $text \n] {^[^#]*run_drc\.py}]
    expect {$runline ne ""} "no run_drc.py line in blk_drc.sh"
    expect {[regexp {\s--density_thr=1(\s|$)} $runline]} "run_drc.py runs without --density_thr=1: $runline"
}
# a layout KLayout cannot read: FAIL, exit non-zero, run_drc.py's exit status in the output line
test signoff_drc_garbled_gds {
    set dir build/test/signoff_garbled
    file delete -force $dir; file mkdir $dir
    set fh [open $dir/tiny.gds w]; fconfigure $fh -translation binary
    for {set i 0} {$i < 4096} {incr i} { puts -nonewline $fh [binary format c [expr {($i * 97 + 13) % 256 - 128}]] }
    close $fh
    lassign [run sh tools/signoff/blk_drc.sh tiny $dir/tiny.gds $dir/run $dir/report.tsv] rc out
    set rows [signoff_rows $dir/report.tsv]
    expect {$rc != 0} "exit 0 on a garbled layout: $out"
    expect {[dict exists $rows drc] && [lindex [dict get $rows drc] 1] eq "FAIL"} "row: $rows ($out)"
    expect {[regexp {run_drc\.py exit [1-9]} $out]} "the output line gives no non-zero exit status: $out"
}
# klayout that writes its report and then exits 11: FAIL; the same wrapper exiting 0 on the clean rectangle: PASS
test signoff_drc_klayout_exit {
    set dir [signoff_tiny]
    foreach {status verdict} {11 FAIL 0 PASS} {
        set bin [signoff_wrapper $dir/bin$status klayout $status]
        set rep $dir/drc$status.tsv; file delete $rep
        lassign [run env PATH=$bin:$::env(PATH) sh tools/signoff/blk_drc.sh tiny $dir/rect/tiny.gds $dir/drc$status $rep] rc out
        set rows [signoff_rows $rep]
        expect {[dict exists $rows drc] && [lindex [dict get $rows drc] 1] eq $verdict} \
            "klayout exit $status: row [expr {[dict exists $rows drc] ? [dict get $rows drc] : {none}}], want $verdict: $out"
        expect {($rc == 0) == ($verdict eq "PASS")} "klayout exit $status: blk_drc.sh exit $rc: $out"
        if {$status} {
            expect {[string first "klayout exit $status" $out] >= 0 && [regexp {run_drc\.py exit [1-9]} $out]} \
                "the output line does not give the exit status: $out"
        } else {
            expect {[lindex [dict get $rows drc] 0] eq "0"} "clean rectangle: [dict get $rows drc]"
        }
    }
}
# netgen and klayout that write their reports ("Circuits match uniquely", "Congratulations! Netlists match") and then
# exit 11: both rows FAIL; the same wrappers exiting 0: both PASS
test signoff_lvs_tool_exit {
    set dir [signoff_tiny]
    foreach {status verdict} {0 PASS 11 FAIL} {
        set bin [signoff_wrapper $dir/lbin$status klayout $status]
        signoff_wrapper $dir/lbin$status netgen $status
        set rep $dir/lvs$status.tsv; file delete $rep
        lassign [run env PATH=$bin:$::env(PATH) sh tools/signoff/blk_lvs.sh tinym $dir/mos $dir/mos/tinym.gds \
                     $dir/mos/ref_x.spice $dir/mos/ref_m.spice $dir/mos/tinym.sym $dir/lvs$status $rep] rc out
        set rows [signoff_rows $rep]
        # the port order is read from files, not from a tool: it passes on both
        expect {[dict exists $rows lvs_ports] && [dict get $rows lvs_ports] eq {0 PASS}} \
            "tools exit $status: lvs_ports [expr {[dict exists $rows lvs_ports] ? [dict get $rows lvs_ports] : {no row}}]: $out"
        foreach check {lvs_netgen lvs_klayout} {
            expect {[dict exists $rows $check] && [lindex [dict get $rows $check] 1] eq $verdict} \
                "tools exit $status: $check [expr {[dict exists $rows $check] ? [dict get $rows $check] : {no row}}], want $verdict: $out"
        }
        expect {($rc == 0) == ($verdict eq "PASS")} "tools exit $status: blk_lvs.sh exit $rc: $out"
        if {$status} {
            expect {[string first "netgen exit $status" $out] >= 0 && [string first "run_lvs.py exit $status" $out] >= 0} \
                "the output line does not give the exit statuses: $out"
        }
    }
}
# the netgen verdict and error count on saved reports (tests/fixtures/signoff/README.md): property errors in any case
# fail; the count is the items the report names (unmatched nets, instances and pins, property deltas), never 0 on a
# FAIL; planted reports (tests/cases/signoff/netgen/): a mismatch named by no item counts 1, an empty report -1
test signoff_lvs_netgen_verdict {
    foreach {report nv_want} {
        fixtures/signoff/netgen_qpdac_clean.out          {PASS 0}
        fixtures/signoff/netgen_qpdac_property.out       {FAIL 1}
        fixtures/signoff/netgen_qpdac_property_lower.out {FAIL 1}
        fixtures/signoff/netgen_ota_fd_open.out          {FAIL 2}
        fixtures/signoff/netgen_ota_fd_short.out         {FAIL 33}
        fixtures/signoff/netgen_ota_fd_w_over.out        {FAIL 1}
        fixtures/signoff/netgen_ota_fd_l_over.out        {FAIL 1}
        fixtures/signoff/netgen_ota_fd_w_inside.out      {PASS 0}
        fixtures/signoff/netgen_ota_fd_swap_pair.out     {PASS 0}
        cases/signoff/netgen/open_no_items.out           {FAIL 1}
        cases/signoff/netgen/empty.out                   {FAIL -1}
        cases/signoff/netgen/absent.out                  {FAIL -1}
    } {
        lassign [run sh tools/signoff/blk_lvs.sh --verdict tests/$report] rc out
        set first [lindex [split $out \n] 0]
        expect {$first eq $nv_want && ($rc == 0) == ([lindex $nv_want 0] eq "PASS")} "$report: '$out' exit $rc, want $nv_want"
    }
}
# the port order (blk_lvs.sh --ports) on planted files (tests/cases/signoff/ports/: a cell pc with ports a b c d; the
# extraction's .subckt line continued on a '+' line): equal lists pass; one list with two ports exchanged, one port
# short, a file without the .subckt line, a symbol without pins, or a missing file fail
test signoff_lvs_ports {
    set pd tests/cases/signoff/ports
    foreach {what ext x m sym pv_want} {
        clean     ext.spice      x.spice      m.spice       pc.sym       {PASS 0}
        x_swap    ext.spice      x_swap.spice m.spice       pc.sym       {FAIL 2}
        m_swap    ext.spice      x.spice      m_swap.spice  pc.sym       {FAIL 2}
        ext_swap  ext_swap.spice x.spice      m.spice       pc.sym       {FAIL 2}
        m_short   ext.spice      x.spice      m_short.spice pc.sym       {FAIL 1}
        no_subckt ext.spice      x.spice      no_subckt.spice pc.sym     {FAIL -1}
        sym_nopin ext.spice      x.spice      m.spice       nopin.sym    {FAIL -1}
        absent    absent.spice   x.spice      m.spice       pc.sym       {FAIL -1}
    } {
        lassign [run sh tools/signoff/blk_lvs.sh --ports pc $pd/$ext $pd/$x $pd/$m $pd/$sym] rc out
        set first [lindex [split $out \n] 0]
        expect {$first eq $pv_want && ($rc == 0) == ([lindex $pv_want 0] eq "PASS")} "$what: '$out' exit $rc, want $pv_want"
    }
}

# CI's LVS damages (tools/signoff/blk_damage.sh, damage.mk): what each case's three terms must give. W and L 1.1 %
# over: netgen (1 % tolerance) and KLayout (exact) fail; W 0.9 % over: KLayout alone; W 1.1 % over in netgen's
# netlist only: netgen alone; two ports exchanged: the port order alone. LVS (any term) fails on every case.
set DAMAGE_WANT {
    w_over    {FAIL FAIL PASS}
    l_over    {FAIL FAIL PASS}
    w_inside  {PASS FAIL PASS}
    w_over_x  {FAIL PASS PASS}
    swap_pair {PASS PASS FAIL}
    swap_far  {PASS PASS FAIL}
}
# a damage table (block case lvs_netgen lvs_klayout lvs_ports lvs) -> the list of its departures from DAMAGE_WANT
# (empty: every case as it must be); a missing table, another header, a row that does not parse, a case missing or
# twice, or a column that is not PASS/FAIL is a departure
proc damage_judge {file block} {
    global DAMAGE_WANT
    if {![file isfile $file]} { return [list "no damage table $file"] }
    set fh [open $file]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set bad {}
    if {[lindex $lines 0] ne [join {block case lvs_netgen lvs_klayout lvs_ports lvs} \t]} { lappend bad "header: [lindex $lines 0]" }
    set seen {}
    foreach line [lrange $lines 1 end] {
        set f [split $line \t]
        if {[llength $f] != 6} { lappend bad "not 6 columns: '$line'"; continue }
        lassign $f b c n k p lvs
        if {$b ne $block} { lappend bad "$c: block $b" }
        if {![dict exists $DAMAGE_WANT $c]} { lappend bad "unknown case '$c'"; continue }
        if {[dict exists $seen $c]} { lappend bad "$c twice" }
        dict set seen $c 1
        set want [dict get $DAMAGE_WANT $c]
        foreach term {lvs_netgen lvs_klayout lvs_ports} got [list $n $k $p] w $want {
            if {$got ne $w} { lappend bad "$c: $term $got, must $w" }
        }
        if {$lvs ne "FAIL"} { lappend bad "$c: LVS $lvs, must FAIL" }
    }
    foreach c [dict keys $DAMAGE_WANT] { if {![dict exists $seen $c]} { lappend bad "$c: no row" } }
    return $bad
}
# a damage that changes nothing, or more than it names, is no case: blk_damage.sh exits 1 and writes 'edit' in every
# column (the judge then fails the block), before any tool runs. Planted on the cell pc (tests/cases/signoff/ports/):
# a device that is not there, a port that is not there, and (the good edit) M1's W
test lvs_damage_edit_applies {
    set pd tests/cases/signoff/ports
    set dd build/test/damage_edit; file delete -force $dd
    foreach {what cs dev pair rc_want} {
        no_device w_over  M9 {a b} 1
        no_port   swap_pair M1 {a z} 1
    } {
        lassign [run sh tools/signoff/blk_damage.sh $cs pc $pd/none.gds $pd/x.spice $pd/m.spice $pd/pc.sym $pd/ext.spice \
                     $dev $pair {a b} $dd/$what] rc out
        set fh [open $dd/$what/$cs.tsv]; set row [string trim [read $fh]]; close $fh
        set row_want [join [list pc $cs edit edit edit edit] \t]
        expect {$rc == $rc_want && $row eq $row_want} "$what: exit $rc, row '$row': $out"
    }
    # the edit that applies: both copies changed on M1's line only, each headed by the line naming the damage
    run sh tools/signoff/blk_damage.sh w_over pc $pd/none.gds $pd/x.spice $pd/m.spice $pd/pc.sym $pd/ext.spice M1 {a b} {a c} $dd/good
    foreach {f line} {x.spice "XM1 a b c d sg13_hv_nmos w=1.011u l=1u ng=1 m=1" m.spice "MM1 a b c d sg13_hv_nmos w=1.011u l=1u ng=1 m=1"} {
        set fh [open $dd/good/w_over/$f]; set t [read $fh]; close $fh
        expect {[string match "\* deliberate test damage*" $t] && [string first $line $t] >= 0} "the damaged $f:\n$t"
    }
}
# the judge on planted tables (tests/cases/signoff/damage/good.tsv, ota_fd's table of a run, and copies of it made
# here): the good one passes; every single term or verdict of every case turned to the other value, one at a time
# (each side: a term that must fail passing, one that must pass failing), fails; so do a missing table, a case
# removed, a case twice, a '-' column (a case that did not run), a short row and another header
test lvs_damage_judge {
    set good tests/cases/signoff/damage/good.tsv
    expect {[damage_judge $good ota_fd] eq {}} "the good table: [damage_judge $good ota_fd]"
    set dd build/test/damage_judge; file delete -force $dd; file mkdir $dd
    set fh [open $good]; set glines [split [string trimright [read $fh] \n] \n]; close $fh
    set variants {}
    for {set i 1} {$i < [llength $glines]} {incr i} {
        set f [split [lindex $glines $i] \t]
        for {set col 2} {$col <= 5} {incr col} {
            set g $f; lset g $col [expr {[lindex $f $col] eq "PASS" ? "FAIL" : "PASS"}]
            lappend variants "[lindex $f 1]_col$col" [lreplace $glines $i $i [join $g \t]]
        }
    }
    set f1 [split [lindex $glines 1] \t]
    lappend variants removed [lreplace $glines 1 1] twice [linsert $glines 1 [lindex $glines 2]] \
        not_run [lreplace $glines 1 1 [join [lreplace $f1 2 5 - - - -] \t]] short [lreplace $glines 1 1 [join [lrange $f1 0 4] \t]] \
        header [lreplace $glines 0 0 "block case netgen klayout ports lvs"]
    set passed_bad {}
    foreach {name lines} $variants {
        set fh [open $dd/$name.tsv w]; puts $fh [join $lines \n]; close $fh
        if {[damage_judge $dd/$name.tsv ota_fd] eq {}} { lappend passed_bad $name }
    }
    expect {[llength $variants] == 2 * (6 * 4 + 5)} "[expr {[llength $variants] / 2}] planted tables"
    expect {$passed_bad eq {}} "planted tables judged as good: $passed_bad"
    expect {[damage_judge $dd/absent.tsv ota_fd] ne {}} "a missing table judged as good"
}

# ---------------------------------------------------------------- planted faults: edits on copies, one verdict
# Every planted fault is an edit under tests/cases/faults/<block>/ that the block's fault script applies to a copy
# (tools/signoff/fault_apply.sh); every block's fault report is judged by tools/signoff/faults_verdict.sh.
# the fault list a block's fault script plants (its FAULTS="..." line; fir_zero: the list of its full-scale mode)
proc fault_list {b} {
    set f [expr {$b in {comp_latch fir_zero} ? "blocks/$b/scripts/faults.sh" : "blocks/$b/faults.sh"}]
    set fh [open $f]; set txt [read $fh]; close $fh
    set re [expr {$b eq "fir_zero" ? {WANT="([^"]+)"} : {(?n)^FAULTS="([^"]+)"}}]
    if {![regexp $re $txt -> names]} { error "no fault list in $f" }
    return $names
}
# planted reports (tests/cases/faults/verdict/): each block's shape all caught passes, the same with exactly one
# missed fails
foreach b {ota_fd comp_latch qpdac fir_zero} {
    test faults_verdict_shape_$b [list apply {{b} {
        set names [fault_list $b]
        expect {[llength $names] >= 2} "$b plants [llength $names] faults: $names"
        lassign [run sh tools/signoff/faults_verdict.sh tests/cases/faults/verdict/${b}_caught.tsv {*}$names] rc out
        set n [llength $names]
        expect {$rc == 0 && [string match "*: $n of $n caught" $out]} "$b, all caught: exit $rc: $out"
        lassign [run sh tools/signoff/faults_verdict.sh tests/cases/faults/verdict/${b}_one_missed.tsv {*}$names] rc out
        expect {$rc == 1 && [count $out {: missed \(}] == 1 && [string match "*: [expr {$n - 1}] of $n caught FAIL*" $out]} \
            "$b, one missed: exit $rc: $out"
    }} $b]
}
# malformed or incomplete reports (ota_fd's faults): each fails, naming what is wrong
foreach {case pattern} {
    fault_missing {metal3_spacing: no row}
    row_twice     {:6: net_open twice (line 5)}
    garbled       {:4: 3 field(s), need 4}
    unexpected    {:8: port_swap: not a fault of this block}
    bad_header    {:1: header must be}
    nothere       {nothere.tsv: no report (missing or empty) FAIL}
} {
    test faults_verdict_$case [list apply {{case pattern} {
        lassign [run sh tools/signoff/faults_verdict.sh tests/cases/faults/verdict/ota_fd_$case.tsv {*}[fault_list ota_fd]] rc out
        expect {$rc == 1 && [string first $pattern $out] >= 0} "exit $rc, want 1 and '$pattern': $out"
    }} $case $pattern]
}
# every fault a block plants has its edit, whose first line says it is a deliberate test fault
test faults_edits_present {
    foreach {b edits} {ota_fd {} comp_latch {} qpdac {} fir_zero {c4_unit.sed}} {
        if {![llength $edits]} { foreach f [fault_list $b] { lappend edits [lindex [glob -nocomplain -tails -directory tests/cases/faults/$b $f.*] 0] } }
        foreach e $edits {
            expect {$e ne "" && [file exists tests/cases/faults/$b/$e]} "$b: a fault of [fault_list $b] has no edit in tests/cases/faults/$b"
            set fh [open tests/cases/faults/$b/$e]; gets $fh first; close $fh
            expect {[string match "# deliberate test fault*" $first]} "$b/$e: first line '$first'"
        }
    }
}
# fault_apply.sh refuses an edit that does not apply, applies to nothing, changes another number of lines than it
# says, or does not say it is a test fault; and leaves no copy behind. One that applies gives a copy that differs.
test fault_apply_refuses {
    set dst build/test/fault_apply/copy.tcl
    foreach {edit orig pattern} {
        stale.patch    blocks/ota_fd/layout/ota_fd.tcl  {does not apply}
        empty.patch    blocks/ota_fd/layout/ota_fd.tcl  {does not apply}
        noheader.patch blocks/ota_fd/layout/ota_fd.tcl  {does not say it is a deliberate test fault}
        count.sed      blocks/ota_fd/ota_fd_devices.tcl {changed 2 line(s) of blocks/ota_fd/ota_fd_devices.tcl, expected 1}
        nothing.sed    blocks/ota_fd/ota_fd_devices.tcl {applies to nothing}
    } {
        file delete -force [file dirname $dst]
        lassign [run sh tools/signoff/fault_apply.sh tests/cases/faults/apply/$edit $orig $dst] rc out
        expect {$rc == 1 && [string first $pattern $out] >= 0} "$edit: exit $rc, want 1 and '$pattern': $out"
        expect {![file exists $dst]} "$edit: a copy was left: $out"
    }
    lassign [run sh tools/signoff/fault_apply.sh tests/cases/faults/ota_fd/net_short.patch blocks/ota_fd/layout/ota_fd.tcl $dst] rc out
    expect {$rc == 0 && [file exists $dst]} "net_short.patch: exit $rc: $out"
    lassign [run cmp -s blocks/ota_fd/layout/ota_fd.tcl $dst] rc out
    expect {$rc == 1} "the copy with net_short.patch is the layout script itself"
}
# the product files hold the design only: no fault switch (the ones the faults were planted with before they became
# patches) in the layout scripts, tools/ or model/; a planted layout script that holds one is named
proc fault_switch_hits {files} {
    set hits {}
    foreach f $files {
        set fh [open $f]; fconfigure $fh -translation binary; set txt [read $fh]; close $fh
        foreach s {OTA_FD_FAULT QPDAC_FAULT env(FAULT) route_fault --fault fault-c4 fault_c4} {
            if {[string first $s $txt] >= 0} { lappend hits "$f: $s" }
        }
    }
    return $hits
}
proc files_below {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} { if {[file tail $f] ne "__pycache__"} { lappend out {*}[files_below $f] } } else { lappend out $f }
    }
    return $out
}
test faults_no_switch_in_product {
    set prod [concat [glob -nocomplain blocks/*/layout/*.tcl] [files_below tools] [files_below model]]
    expect {[llength [glob -nocomplain blocks/*/layout/*.tcl]] >= 3 && [llength $prod] >= 20} "the scan reads [llength $prod] files: $prod"
    set hits [fault_switch_hits $prod]
    expect {![llength $hits]} "fault switches in product files: [join $hits {; }]"
    set hits [fault_switch_hits [list tests/cases/faults/switch/ota_fd_switch.tcl]]
    expect {$hits eq {{tests/cases/faults/switch/ota_fd_switch.tcl: OTA_FD_FAULT}}} "the planted layout script: $hits"
}
# the DRC spacing faults sit one grid step under their rule: exactly one marker, in the rule's category
# (tools/signoff/drc_one_marker.sh). Planted cases: the blk_drc.sh row of each under tests/cases/faults/drc_single/,
# its merged report written here (drc_planted_lyrdb: KLayout's report-database layout, one <item> per category
# given, cut = no end tag); one M3.b marker passes; two markers, none, one in another category, a report cut short
# and no report fail
proc drc_planted_lyrdb {dir cats cut} {
    file mkdir $dir
    set fh [open $dir/ota_fd_ota_fd_full.lyrdb w]
    puts $fh "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <top-cell>ota_fd</top-cell>\n <items>"
    foreach c $cats {
        puts $fh "  <item>\n   <tags />\n   <category>'$c'</category>\n   <cell>ota_fd</cell>\n   <multiplicity>1</multiplicity>"
        if {!$cut} { puts $fh "  </item>" }
    }
    if {!$cut} { puts $fh " </items>\n</report-database>" }
    close $fh
}
test drc_single_marker_cases {
    foreach {case cats cut rc_want pattern} {
        one     {M3.b}      0 0 {1 marker(s) [M3.b]}
        two     {M3.b M3.b} 0 1 {2 marker(s) [M3.b M3.b]}
        zero    {}          0 1 {0 marker(s) [none]}
        other   {M2.b}      0 1 {want category M3.b}
        cut     {M3.b}      1 1 {no end tag}
        missing -           0 1 {no merged report}
    } {
        set d build/test/drc_single/$case
        file delete -force $d; file mkdir $d
        file copy tests/cases/faults/drc_single/$case/drc.tsv $d/drc.tsv
        if {$cats ne "-"} { drc_planted_lyrdb $d/drc $cats $cut }
        lassign [run sh tools/signoff/drc_one_marker.sh $d/drc.tsv $d/drc M3.b] rc out
        expect {$rc == $rc_want && [string first $pattern $out] >= 0} "$case: exit $rc, want $rc_want and '$pattern': $out"
    }
    lassign [run sh tools/signoff/drc_one_marker.sh build/test/no_such_run/drc.tsv build/test/no_such_run/drc M3.b] rc out
    expect {$rc == 1 && [string first "no DRC row" $out] >= 0} "no row at all: exit $rc: $out"
}
# each laid-out block's spacing fault, from the report its fault run (make faults) leaves in build/
foreach {b f cat} {ota_fd metal3_spacing M3.b comp_latch layout_spacing M2.b qpdac spacing_lay M2.b} {
    test drc_single_marker_$b [list apply {{b f cat} {
        set d build/$b/faults/$f
        lassign [run sh tools/signoff/drc_one_marker.sh $d/drc.tsv $d/drc $cat] rc out
        expect {$rc == 0} "$b $f: $out"
    }} $b $f $cat]
}

# ---------------------------------------------------------------- layout regenerated: the same GDS from its script
# make -C blocks/qpdac repeat runs layout/qpdac.tcl twice and compares the two GDS byte for byte (cmp) and in every
# layer (KLayout XOR, tools/signoff/gds_same.py), both in tools/signoff/layout_same.sh: its row PASS with count 0
test layout_repeat_qpdac {
    file delete build/report/signoff/qpdac.repeat.tsv
    lassign [run make -C blocks/qpdac repeat] rc out
    set rep_line [lindex [regexp -all -inline -line {^layout_same: .*$} $out] end]
    if {$rep_line eq ""} { set rep_line [string range $out end-300 end] }
    expect {$rc == 0} "make -C blocks/qpdac repeat exit $rc: $rep_line"
    expect {[file exists build/report/signoff/qpdac.repeat.tsv]} "no row build/report/signoff/qpdac.repeat.tsv: $out"
    set fh [open build/report/signoff/qpdac.repeat.tsv]; set rep_row [read $fh]; close $fh
    expect {$rep_row eq "layout_repeat\t0\tPASS\n"} "row: $rep_row"
}
# the planted layouts, made in DIR from qpdac's GDS (the first run of `make repeat`, made here when missing): a.gds
# and same.gds its copies, moved.gds one shape of its top cell moved by 5 nm (tests/cases/layout_repeat/move_shape.py,
# written by KLayout), date.gds the library's modification date one second later (bytes 32-33: the seconds of the
# BGNLIB record's second date), cut.gds its first half
proc layout_repeat_planted {dir} {
    set src build/qpdac/repeat/a/qpdac.gds
    if {![file exists $src]} { run make -C blocks/qpdac repeat }
    if {![file exists $src]} { error "no GDS of qpdac ($src): make -C blocks/qpdac repeat wrote none" }
    file delete -force $dir; file mkdir $dir
    file copy $src $dir/a.gds; file copy $src $dir/same.gds
    lassign [run klayout -b -rd src=$src -rd dst=$dir/moved.gds -r tests/cases/layout_repeat/move_shape.py] rc out
    if {$rc != 0 || ![file exists $dir/moved.gds]} { error "move_shape.py exit $rc: $out" }
    set fh [open $src rb]; set data [read $fh]; close $fh
    binary scan $data @8cc rtype dtype
    if {$rtype != 1 || $dtype != 2} { error "$src: no BGNLIB record at byte 6" }
    binary scan $data @32S sec
    set fh [open $dir/date.gds wb]
    puts -nonewline $fh [string replace $data 32 33 [binary format S [expr {($sec + 1) % 60}]]]; close $fh
    set fh [open $dir/cut.gds wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    return $dir
}
# gds_same.py: {exit count output}; count -1 when its summary line is missing
proc gds_same_run {a b} {
    lassign [run klayout -b -rd a=$a -rd b=$b -r tools/signoff/gds_same.py] rc out
    if {![regexp -line {^gds_same: (\d+) shape\(s\) differ } $out -> n]} { set n -1 }
    return [list $rc $n $out]
}
# the KLayout XOR alone: the copy 0 shapes and exit 0; the moved shape 1 or more and exit 1; the date and only the
# date changed 0 (geometry only); a missing file and a cut one exit 2 without a count; each pair either way round
test gds_same_planted {
    set gs_dir [layout_repeat_planted build/test/gds_same]
    foreach {gs_case gs_want} {same 0 moved 1 date 0 none 2 cut 2} {
        lassign [gds_same_run $gs_dir/a.gds $gs_dir/$gs_case.gds] rc gs_n out
        lassign [gds_same_run $gs_dir/$gs_case.gds $gs_dir/a.gds] gs_rc2 gs_n2 gs_out2
        expect {$rc == $gs_want} "$gs_case: exit $rc, want $gs_want: $out"
        expect {$gs_rc2 == $rc && $gs_n2 == $gs_n} \
            "$gs_case the other way round: exit $gs_rc2 count $gs_n2, against exit $rc count $gs_n: $gs_out2"
        switch $gs_want {
            0 { expect {$gs_n == 0} "$gs_case: count $gs_n, want 0: $out" }
            1 { expect {$gs_n >= 1} "$gs_case: count $gs_n, want 1 or more: $out" }
            2 { expect {$gs_n == -1 && [string first "gds_same: cannot compare" $out] >= 0} "$gs_case: $out" }
        }
    }
}
# the comparison of `make repeat` (tools/signoff/layout_same.sh): PASS only for the byte-identical copy; a GDS that
# differs in a date stamp only fails on the bytes (shapes 0), the moved shape fails, a missing or cut file fails
# with count -1; every failure exits 1
test layout_same_planted {
    set ls_dir [layout_repeat_planted build/test/layout_same]
    foreach {ls_case ls_verdict} {same PASS date FAIL moved FAIL none FAIL cut FAIL} {
        lassign [run sh tools/signoff/layout_same.sh $ls_dir/a.gds $ls_dir/$ls_case.gds $ls_dir/$ls_case.tsv] rc out
        expect {[file exists $ls_dir/$ls_case.tsv]} "$ls_case: no row: $out"
        set fh [open $ls_dir/$ls_case.tsv]; lassign [split [string trim [read $fh] \n] \t] ls_check ls_n ls_v; close $fh
        expect {$ls_check eq "layout_repeat" && $ls_v eq $ls_verdict && ($rc == 0) == ($ls_verdict eq "PASS")} \
            "$ls_case: row $ls_check $ls_n $ls_v, exit $rc; want $ls_verdict: $out"
        switch $ls_case {
            same  { expect {$ls_n == 0} "same: count $ls_n" }
            date  { expect {$ls_n >= 1 && [regexp {bytes [1-9]\d* \(cmp\), shapes 0 } $out]} "date: count $ls_n: $out" }
            moved { expect {$ls_n >= 1 && [regexp {shapes [1-9]} $out]} "moved: count $ls_n: $out" }
            default { expect {$ls_n == -1} "$ls_case: count $ls_n, want -1" }
        }
    }
}
# gds_dates_fixed (tools/layout/gds_dates.tcl, traced on Magic's `gds write`) on the planted date: the copy back to
# qpdac's bytes; on the cut file an error, the file left as it was
test gds_dates_fixed_planted {
    set gd_dir [layout_repeat_planted build/test/gds_dates]
    set gd_interp [interp create]
    $gd_interp eval [list source tools/layout/gds_dates.tcl]
    $gd_interp eval [list gds_dates_fixed [list gds write $gd_dir/date.gds] 0 {} leave]
    set gd_fail [catch {$gd_interp eval [list gds_dates_fixed [list gds write $gd_dir/cut] 0 {} leave]} gd_err]
    interp delete $gd_interp
    lassign [run cmp $gd_dir/a.gds $gd_dir/date.gds] rc out
    expect {$rc == 0} "the planted date not copied back: $out"
    expect {$gd_fail && [string match "gds_dates_fixed: *no GDS stream*" $gd_err]} "cut file: $gd_err"
    expect {[file size $gd_dir/cut.gds] == [file size $gd_dir/a.gds] / 2 + 1} \
        "cut file rewritten: [file size $gd_dir/cut.gds] bytes"
}

# ---------------------------------------------------------------- benches with a sequencer: no figure unmeasured
# (tools/bench_guard.tcl) A bench whose sequencer gave no phase, or one of whose meas failed, prints an ERROR line and
# no FIG line: ngspice 45 goes on after a failed meas, with the vector undefined or at its previous value.
# Every committed deck with a d_cosim sequencer: each meas is followed by its check (the vector set to 1e300 before,
# ERROR and quit when still there), each phase maximum starts from 0, a phase check is present, and every FIG line
# comes after the last meas.
test bench_guard_decks {
    set bad {}; set n 0; set early {}
    foreach deck [lsort [glob blocks/*/tb/*.spice]] {
        set fh [open $deck]; set text [read $fh]; close $fh
        if {[string first d_cosim $text] < 0} continue
        incr n
        set lines [split $text \n]
        set lastmeas -1; set firstfig -1
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            if {[regexp {^\s*meas\s+tran\s+(\S+)} $l -> v]} {
                set lastmeas $i
                if {![regexp "^\\s*let $v = 1e300\$" [lindex $lines [expr {$i - 1}]]] ||
                    ![regexp "^\\s*if $v = 1e300\$" [lindex $lines [expr {$i + 1}]]] ||
                    ![regexp {^\s*echo "ERROR .*: no figures"$} [lindex $lines [expr {$i + 2}]]] ||
                    ![regexp {^\s*quit$} [lindex $lines [expr {$i + 3}]]]} {
                    lappend bad "$deck:[expr {$i + 1}]: meas $v without its check"
                }
                if {[regexp {\sto=(\S+)} $l -> to] && ![regexp "^\\s*if guard_tend < [string map {. \\.} $to]\$" \
                        [lindex $lines [expr {$i + 7}]]]} {
                    lappend bad "$deck:[expr {$i + 1}]: meas $v without the check of its window's end"
                }
            }
            if {[regexp {^\s*let (\S+) = vecmax\(v\(} $l -> v] &&
                ![regexp "^\\s*let $v = 0\$" [lindex $lines [expr {$i - 1}]]]} {
                lappend bad "$deck:[expr {$i + 1}]: $v = vecmax(...) not set to 0 before"
            }
            if {$firstfig < 0 && [regexp {^\s*echo "FIG } $l]} { set firstfig $i }
        }
        # a deck whose transients all end before the reset does (5 us: no phase can rise yet) has no phase to check:
        # tb_op_ext, the one-step transient of an operating point (a sequencer that does not load stops it there)
        set tmax 0
        foreach {-> ts} [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} $text] {
            set v [string map {u e-6 n e-9 p e-12 m e-3} $ts]
            set tmax [expr {[string is double -strict $v] ? max($tmax, $v) : 1}]
        }
        if {$tmax < 5e-6} { lappend early [file tail $deck]; continue }
        if {![regexp -line {^\s*echo "ERROR [^"]*no phase} $text]} { lappend bad "$deck: no phase check" }
        if {$firstfig >= 0 && $firstfig < $lastmeas} {
            lappend bad "$deck:[expr {$firstfig + 1}]: a FIG line before the meas of line [expr {$lastmeas + 1}]"
        }
    }
    expect {$n >= 20} "only $n decks with a sequencer found in blocks/*/tb"
    expect {$early eq "tb_op_ext.spice"} "decks without a transient past the reset: $early (tb_op_ext.spice alone)"
    expect {![llength $bad]} [join $bad \n]
}
# the guard lines themselves (tools/bench_guard.tcl) on a small deck of ngspice's own (a pulse into a resistor, 5 us):
# a good read and a rising node pass; a read past the end, a crossing never reached, the second pass of a loop that
# fails (its vector would keep the first pass's value), an avg window past the end (ngspice cuts it and reads 0) and
# a node that never rises each give their ERROR line and no FIG line
test bench_guard_ngspice {
    source tools/bench_guard.tcl
    set d build/test/bench_guard
    file delete -force $d; file mkdir $d
    set loop "let k = 0\nwhile k < 2\n  let kk = k + 1\n"
    append loop [meas_checked tr {when v(a)=0.5 rise=$&kk} {rise $&kk} {  }] "  let k = k + 1\nend\n"
    foreach {case body pattern} [list \
        good    "[meas_checked va {find v(a) at=2u} {a at 2 us}][meas_checked vm {avg v(a) from=0 to=4u} {mean of a}][phases_checked a 0.5 {pulse}]" {} \
        late    [meas_checked va {find v(a) at=6u} {a at 6 us}] {^ERROR meas va \(a at 6 us\) failed: no figures$} \
        never   [meas_checked tr {when v(a)=2 rise=1} {a crossing 2 V}] {^ERROR meas tr \(a crossing 2 V\) failed: no figures$} \
        loop    $loop {^ERROR meas tr \(rise 2\) failed: no figures$} \
        window  [meas_checked vm {avg v(a) from=6u to=8u} {mean of a}] {^ERROR meas vm \(mean of a\): its window ends at 8u, the transient at 5e-06 s: no figures$} \
        nophase [phases_checked {a b} 0.5 {pulse}] {^ERROR no phase from the sequencer \(pulse\): b at most 0 V: no figures$}] {
        set fh [open $d/$case.spice w]
        puts $fh "* bench_guard_ngspice: $case\nv1 a 0 pulse(0 1 1u 1n 1n 2u 10u)\nr1 a 0 1k\nv2 b 0 0\nr2 b 0 1k
.control\ntran 10n 5u\n${body}echo \"FIG x 1\"\n.endc\n.end"
        close $fh
        lassign [run sh -c "cd $d && ngspice -b $case.spice"] rc out
        if {$pattern eq ""} {
            expect {[regexp -line {^FIG x 1$} $out] && ![regexp -line {^ERROR} $out]} "$case: [string range $out end-800 end]"
        } else {
            expect {[regexp -line -nocase $pattern $out]} "$case: no ERROR line {$pattern}: [string range $out end-800 end]"
            expect {![regexp -line {^FIG } $out]} "$case: a FIG line after the ERROR line"
        }
    }
}
# qpdac's tb_codes run through tools/run_bench.tcl: {rc log} of DECK at tt, out of build/test/qpdac_guard/NAME
proc qpdac_guard_run {name deck} {
    lassign [run make -s -C blocks/qpdac netlist seq] rc out
    if {$rc != 0} { error "qpdac netlist seq: $out" }
    set d build/test/qpdac_guard/$name
    file delete -force $d/figures
    lassign [run tclsh tools/run_bench.tcl -block qpdac -dut build/qpdac/qpdac_dut.spice -corners tt -jobs 1 \
                 -out $d/figures $deck] rc out
    set log $d/figures/qpdac/schematic/[file rootname [file tail $deck]]/tt/log
    if {![file exists $log]} { error "no log $log: $out" }
    set fh [open $log]; set text [read $fh]; close $fh
    return [list $rc $text]
}
# a copy of a deck in build/test/qpdac_guard/NAME/tb with the planted edit tests/cases/qpdac_guard/MAP applied (its
# comment lines dropped, the rest pairs {text} {replacement}, each text found once); the sequencer named by its path
proc qpdac_guard_plant {name src map} {
    set fh [open $src]; set deck [read $fh]; close $fh
    set deck [string map [list @TBDIR@/../../../build/rtl/seq.so [file normalize build/rtl/seq.so]] $deck]
    set fh [open tests/cases/qpdac_guard/$map]; set t [read $fh]; close $fh
    set pairs [join [lsearch -all -inline -not -regexp [split $t \n] {^#}] \n]
    foreach {from to} $pairs {
        set k [llength [regexp -all -inline -indices -- "***=$from" $deck]]
        if {$k != 1} { error "$map: the text to replace is found $k times in $src (once expected): $from" }
    }
    set d build/test/qpdac_guard/$name/tb
    file delete -force $d; file mkdir $d
    set fh [open $d/tb_codes.spice w]; puts -nonewline $fh [string map $pairs $deck]; close $fh
    return $d/tb_codes.spice
}
proc qpdac_guard_refused {text pattern} {
    expect {[regexp -line $pattern $text]} "no ERROR line {$pattern}: [string range $text end-1500 end]"
    expect {![regexp -line {^FIG } $text]} "figures printed: [regexp -all -inline -line {^FIG .*$} $text]"
}
# the clock held at 0 V (the sequencer gets no clock edge): no phase, ERROR, no figure
test qpdac_guard_no_phase {
    set deck [qpdac_guard_plant no_phase blocks/qpdac/tb/tb_codes.spice clock_held.map]
    lassign [qpdac_guard_run no_phase $deck] rc text
    qpdac_guard_refused $text {^ERROR no phase from the sequencer .*: no figures$}
}
# the phases fine, one meas past the end of the transient (the last code's read after EOC): ERROR, no figure.
# On a deck of codes 0 and 255 that gen_tb.tcl writes (the transient is the cost: tb_codes' 8 codes take 2.6 min)
test qpdac_guard_meas_failed {
    file mkdir build/test/qpdac_guard/meas_failed
    set src build/test/qpdac_guard/meas_failed/tb_codes_2.spice
    lassign [run tclsh blocks/qpdac/tb/gen_tb.tcl -codes "0 255" $src] rc out
    expect {$rc == 0} "gen_tb.tcl -codes: $out"
    set deck [qpdac_guard_plant meas_failed $src meas_late.map]
    lassign [qpdac_guard_run meas_failed $deck] rc text
    expect {[regexp -line {^ERROR meas pb \(voutp integrator after EOC 2\) failed: no figures$} $text]} \
        "not the planted meas: [string range $text end-1500 end]"
    qpdac_guard_refused $text {^ERROR meas .*: no figures$}
}
# the deck as gen_tb.tcl writes it, run unmodified by qpdac's ci (tb_codes at tt, schematic): its four figures,
# numbers in range, its eight codes read, no ERROR line (the checks refuse no good run). With the qpdac block.
if {"qpdac" in $BUILT} {
test qpdac_guard_figures {
    set gfig_log build/figures/qpdac/runs/sch-tt/qpdac/schematic/tb_codes/tt/log
    expect {[file exists $gfig_log]} "no log of qpdac's ci at tt ($gfig_log)"
    set fh [open $gfig_log]; set text [read $fh]; close $fh
    expect {![regexp -line {^ERROR } $text]} "ERROR: [regexp -all -inline -line {^ERROR .*$} $text]"
    foreach {p lim} {inl_lsb 0.5 dnl_lsb 0.5 gain_err_pct 1 offset_lsb 0.5} {
        expect {[regexp -line "^FIG $p (\\S+)\$" $text -> v] && [string is double -strict $v] && abs($v) < $lim} \
            "figure $p: [regexp -inline -line "^FIG $p.*\$" $text] (|value| < $lim expected)"
    }
    expect {[count $text {^FIG }] == 4} "[count $text {^FIG }] FIG lines, 4 expected"
    expect {[count $text {^INFO code }] == 8} "[count $text {^INFO code }] codes read, 8 expected"
}
}

# qpdac/area_um2 by a second bench: the figure (Magic's bounding box of the cell, `make layout`) against KLayout's
# bounding box of the GDS that run wrote (tests/cases/layout_area/bbox.py), within 0.5 %. area_agree judges a pair;
# planted pairs: equal and 0.4 % apart (pass); 0.6 % apart either way, a factor of 2 either way, a value that is no
# number (fail)
proc area_agree {fig ref} {
    if {![string is double -strict $fig] || ![string is double -strict $ref] || $ref <= 0} { return FAIL }
    return [expr {abs($fig - $ref) <= 0.005 * $ref ? "PASS" : "FAIL"}]
}
test area_agree_planted {
    foreach {aa_fig aa_ref aa_want} {16280.3 16280.3 PASS 16345.4 16280.3 PASS 16378.0 16280.3 FAIL
                                     16182.6 16280.3 FAIL 32560.6 16280.3 FAIL 8140.2 16280.3 FAIL
                                     16280.3 16280.3 PASS x 16280.3 FAIL 16280.3 {} FAIL} {
        expect {[area_agree $aa_fig $aa_ref] eq $aa_want} "area_agree $aa_fig $aa_ref: want $aa_want"
    }
}
if {"qpdac" in $BUILT} {
test qpdac_area_second_bench {
    set qa_fig build/figures/qpdac/area/figures.tsv
    expect {[file exists $qa_fig]} "no area figure of qpdac's ci ($qa_fig)"
    set fh [open $qa_fig]; set qa_text [read $fh]; close $fh
    expect {[regexp -line {^qpdac\tlayout_bbox\ttt\tpex\tarea_um2\t(\S+)$} $qa_text -> qa_v]} "no area_um2 row: $qa_text"
    lassign [run klayout -b -rd gds=build/qpdac/layout/qpdac.gds -r tests/cases/layout_area/bbox.py] rc out
    expect {$rc == 0 && [regexp -line {^bbox: (\S+) (\S+) (\S+)$} $out -> qa_w qa_h qa_a]} "KLayout bbox exit $rc: $out"
    expect {[area_agree $qa_v $qa_a] eq "PASS"} "area_um2 $qa_v (Magic) against $qa_a (KLayout, $qa_w x $qa_h um)"
    # a GDS that is not there: no measure
    lassign [run klayout -b -rd gds=build/qpdac/layout/none.gds -r tests/cases/layout_area/bbox.py] rc out
    expect {$rc == 2 && [string match "*bbox: cannot measure*" $out]} "missing GDS: exit $rc: $out"
}
}

# ---------------------------------------------------------------- the whole table at once
# every block folder with a Makefile is in the Makefile's BLOCKS: nothing is left out of CI
test blocks_all_in_ci {
    set fh [open Makefile]; set mk [read $fh]; close $fh
    expect {[regexp -line {^BLOCKS\s*\?=\s*(.*?)\s*$} $mk -> listed]} "no 'BLOCKS ?=' line in the Makefile"
    set have {}
    foreach d [glob -directory blocks -type d *] {
        if {[file exists $d/Makefile]} { lappend have [file tail $d] }
    }
    expect {[lsort $listed] eq [lsort $have]} "blocks with a Makefile: [lsort $have]; BLOCKS in the Makefile: $listed"
}
# CI time is a figure: the last run on 2 cores that the README's section "CI time" records (its table: commit, date,
# cores, command, result, wall min, ngspice CPU min, the blocks' wall in the pool), written as ci/time_2core_min
# (spec/spec.tsv, view record) for spec_every_row. A README without the section, a row of the table that does not
# parse, or no run on 2 cores: an error, no figure.
proc ci_record {readme} {
    set fh [open $readme]; set t [read $fh]; close $fh
    if {![regexp {\n## CI time\n(.*?)(?:\n## |$)} $t -> sec]} { error "$readme: no section 'CI time'" }
    set two {}; set n 0
    foreach l [split $sec \n] {
        if {![string match |* $l] || [regexp {^\|[-| ]+\|$} $l] || [string match "| commit |*" $l]} continue
        set f {}
        foreach x [split [string trim $l |] |] { lappend f [string trim $x] }
        if {[llength $f] != 8} { error "$readme: CI time: a row of [llength $f] columns, not 8: $l" }
        lassign $f commit date cores cmd result wall cpu pool
        if {![regexp {^[0-9a-f]{7,40}$} $commit] || ![string is integer -strict $cores] ||
            ![string is double -strict $wall] || ![string is double -strict $cpu]} {
            error "$readme: CI time: a row that does not parse (commit, cores, wall min, CPU min): $l"
        }
        incr n
        if {$cores == 2} { set two $wall }
    }
    if {!$n} { error "$readme: CI time: no run in the table" }
    if {$two eq ""} { error "$readme: CI time: no run on 2 cores" }
    return $two
}
proc ci_record_fig {dir v} {
    file mkdir $dir
    set fo [open $dir/figures.tsv w]
    puts $fo "block\tbench\tcorner\tview\tparameter\tvalue\nci\treadme\ttt\trecord\ttime_2core_min\t$v"
    close $fo
}
test ci_time_recorded {
    file delete -force build/figures/ci
    ci_record_fig build/figures/ci/record [ci_record README.md]
    # planted READMEs: each an error and no figure (no2core: every 2-core row made a 3-core one)
    set fh [open README.md]; set t [read $fh]; close $fh
    file mkdir build/test/ci_record
    expect {[regexp {\n(\| [0-9a-f]{7,40} \|[^\n]*\| 2 \|[^\n]*)\n} $t -> row2]} "no 2-core row in README.md"
    foreach {name text pattern} [list \
        nosection [string map [list "\n## CI time\n" "\n## CI times\n"] $t] {no section 'CI time'} \
        garbled   [string map [list $row2 [regsub {\| 2 \|} $row2 {| 2 | - |}]] $t] {not 8} \
        nominutes [string map [list $row2 [regsub {\| 2 \|([^|]*\|[^|]*\|) [0-9.]+ \|} $row2 {| 2 |\1 72 min |}]] $t] {does not parse} \
        no2core   [regsub -all -line {^(\| [0-9a-f]{7,40} \|[^|\n]*\|) 2 \|} $t {\1 3 |}] {no run on 2 cores}] {
        set fo [open build/test/ci_record/$name.md w]; puts -nonewline $fo $text; close $fo
        expect {[catch {ci_record build/test/ci_record/$name.md} err] && [regexp $pattern $err]} "$name: [expr {[info exists err] ? $err : {read}}]"
        unset -nocomplain err
    }
    # the limit: 60.1 min fails, 59.9 passes (an empty list of figures not met)
    set fo [open build/test/ci_record/unmet_empty.tsv w]
    puts $fo [join {block parameter corner view measured limit why closes analysis attempts} \t]; close $fo
    foreach {v lim_want} {60.1 FAIL 59.9 PASS} {
        file delete -force build/test/ci_record/fig
        ci_record_fig build/test/ci_record/fig $v
        lassign [run $PY tools/check_spec.py --figures build/test/ci_record/fig --unmet build/test/ci_record/unmet_empty.tsv \
                     --block ci --out build/test/ci_record/spec.tsv] rc out
        expect {[regexp -line "^ci\\s+time_2core_min\\s+tt\\s+record\\s+\\S+.*\\s$lim_want\$" $out]} "$v min: want $lim_want: $out"
    }
}
# every laid-out block this run built: LVS passes on the undamaged copy (its three rows PASS with 0 errors) and fails
# on each damage as DAMAGE_WANT says (the block's ci writes build/report/damage/<block>.tsv)
foreach b $BUILT {
    if {![llength [glob -nocomplain blocks/$b/layout/*.tcl]]} continue
    test lvs_damage_$b [list apply {{b} {
        set rows [signoff_rows build/report/signoff/$b.tsv]
        foreach check {lvs_netgen lvs_klayout lvs_ports} {
            expect {[dict exists $rows $check] && [dict get $rows $check] eq {0 PASS}} \
                "undamaged $b: $check [expr {[dict exists $rows $check] ? [dict get $rows $check] : {no row}}]"
        }
        set bad [damage_judge build/report/damage/$b.tsv $b]
        expect {$bad eq {}} [join $bad "; "]
    }} $b]
}
# after the blocks' own CI: every row of spec/spec.tsv has its figure and passes, or is listed in spec/unmet.tsv.
# Judged: the rows of every table block without a folder of its own (model, devices, detector) and of the blocks
# this run built (env BLOCKS; blocks_all_in_ci holds that list to the Makefile's).
test spec_every_row {
    set sel {}
    set fh [open spec/spec.tsv]
    foreach line [split [read $fh] \n] {
        set b [lindex [split $line \t] 0]
        if {$b eq "" || [string match "#*" $b] || $b eq "block" || "--block $b" in $sel} continue
        if {![file exists blocks/$b/Makefile] || $b in $BUILT} { lappend sel "--block $b" }
    }
    close $fh
    lassign [run $PY tools/check_spec.py --out build/report/spec_ci.tsv {*}[join $sel]] rc out
    expect {$rc == 0 && [regexp {check_spec: \d+ PASS, 0 FAIL, \d+ UNMET} $out]} \
        "exit $rc: [join [regexp -all -inline -line {^.*FAIL.*$} $out] \n]"
}

puts ""
# CI time: the cores, each block's wall time in the pool and the ngspice CPU time of its runs (tools/run_bench.tcl
# writes each run's ngspice_cpu: the CPU seconds of its ngspice processes), and the whole run's
proc cpu_between {t0 t1} {
    # {block seconds ...} of the run folders written from t0 to t1 (a run folder: <out>/<block>/<view>/<bench>/<corner>)
    set sum [dict create]
    foreach f [split [exec find build -name ngspice_cpu -newermt @$t0 ! -newermt @$t1] \n] {
        if {$f eq ""} continue
        set fh [open $f]; set v [string trim [read $fh]]; close $fh
        if {![string is double -strict $v] || $v < 0} { set v 0 }
        set blk [lindex [file split $f] end-4]
        dict set sum $blk [expr {([dict exists $sum $blk] ? [dict get $sum $blk] : 0) + $v}]
    }
    return $sum
}
puts "CI time: $JOBS cores, [expr {([clock seconds] - $T0) / 60.0}] min in all"
foreach b $BUILT {
    if {![file exists build/ci/$b.status]} { puts [format "  %-11s no status" $b]; continue }
    set fh [open build/ci/$b.status]; lassign [split [string trim [read $fh]] \t] rc t0 t1; close $fh
    set c [cpu_between [expr {$t0 - 1}] [expr {$t1 + 1}]]
    puts [format "  %-11s %6d s wall in the pool, ngspice %7.1f CPU min" $b [expr {$t1 - $t0}] \
              [expr {([dict exists $c $b] ? [dict get $c $b] : 0) / 60.0}]]
}
set tot 0
dict for {k v} [cpu_between [expr {$T0 - 1}] [expr {[clock seconds] + 1}]] { set tot [expr {$tot + $v}] }
puts [format "  ngspice CPU in all (every run through run_bench since the start): %.1f min" [expr {$tot / 60.0}]]
# the list of figures not met yet, with this run's figures beside the listed ones
puts [lindex [run $PY tools/check_spec.py --list-unmet] 1]
if {[llength $failures]} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
