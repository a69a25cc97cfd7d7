# Control-section lines that keep a bench from printing figures it could not measure; sourced by the bench
# generators (blocks/*/tb/gen_*.tcl).
#
# What ngspice 45 does in batch mode (measured on a small deck): a `meas` that fails ("out of interval" for an at=
# or a when past the transient or never reached, "no such vector") prints an error and "meas ... failed!", and the
# control section goes on. The failed meas leaves its vector undefined when the name is new and at its old value
# when it exists (a meas in a loop keeps the previous pass's value); a `let` whose right-hand side fails also keeps
# the old value; an `if` on an undefined vector takes its else branch; `echo $&v` of an undefined v prints nothing.
# So a check of the form "if v < limit: error" passes when v was never measured. The lines below set each vector
# to a value no measurement gives before they measure it, and end the run (ERROR line, `quit`) when it is still
# there. Every measurement a figure depends on goes through them, and every FIG line comes after them.
# A vector named like an operator of ngspice's expressions (gt, lt, ge, le, eq, ne, and, or, not) makes an `if` on it
# a syntax error ("PPerror"), also taken as false: the names below avoid them.

# the value no measurement gives (volts, seconds, amperes)
set GUARD_UNSET 1e300

# a guarded `meas tran NAME SPEC`; WHAT names it in the ERROR line (may hold $&vector references); IND indents.
# A window (avg, integ: `to=`) that ends past the transient does not fail: ngspice cuts it at the last time point
# (a window wholly past the end gave 0). The window's end is therefore held to the transient's last time point.
proc meas_checked {name spec what {ind ""}} {
    global GUARD_UNSET
    set s "${ind}let $name = $GUARD_UNSET
${ind}meas tran $name $spec
${ind}if $name = $GUARD_UNSET
${ind}  echo \"ERROR meas $name ($what) failed: no figures\"
${ind}  quit
${ind}end
"
    if {[regexp {(?:^|\s)to=(\S+)} $spec -> to]} {
        append s "${ind}let guard_tend = 0
${ind}let guard_tend = time\[length(time)-1\]
${ind}if guard_tend < $to
${ind}  echo \"ERROR meas $name ($what): its window ends at $to, the transient at \$&guard_tend s: no figures\"
${ind}  quit
${ind}end
"
    }
    return $s
}

# the sequencer's outputs rose: each node of PHASES above VHALF (a number or an expression of the deck's tokens)
# at some time of the transient. A clock that never reaches the sequencer, a missing or broken sequencer, or a
# transient that never started leaves them at 0 V (or their vectors undefined: the maximum then keeps 0).
proc phases_checked {phases vhalf what {ind ""}} {
    set s "${ind}let phase_half = $vhalf\n"
    foreach p $phases {
        append s "${ind}let phase_max = 0
${ind}let phase_max = vecmax(v($p))
${ind}if phase_max < phase_half
${ind}  echo \"ERROR no phase from the sequencer ($what): $p at most \$&phase_max V: no figures\"
${ind}  quit
${ind}end
"
    }
    return $s
}
