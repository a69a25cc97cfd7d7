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
        global PY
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
            lassign [run $PY tools/check_spec.py --figures $d --block fir_zero --out $d/spec.tsv] rc out
        } else {
            expect {![file exists $d/figures.tsv]} "a figure file is left although predict_a stopped on an error"
        }
        expect {[regexp -line -- $pattern $out]} "no line matching {$pattern}: $out"
    }} $case $ac $charge $coeffs $words $rc_want $pattern]
}
