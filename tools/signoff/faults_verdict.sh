#!/bin/sh
# The verdict of a block's planted faults, one script for every block's `faults` target.
#   faults_verdict.sh REPORT FAULT...
# REPORT is the block's fault report (build/report/faults/<block>.tsv: header "fault block caught_by verdict", one
# row per fault); FAULT... the names the block plants (the report's first column). Exit 0 only when the report is
# well formed (the header, then rows of four non-empty tab-separated fields, verdict caught or missed, one block),
# holds each expected fault exactly once and no other, and every one is caught. Anything else exits 1 and names the
# report, the line and what is wrong: a missing or empty report, a garbled line, a fault missing, a row twice, a
# fault not expected, a missed fault. The last line: "faults_verdict: REPORT: N of M caught" or "... FAIL (...)".
set -u
[ $# -ge 2 ] || { echo "usage: faults_verdict.sh REPORT FAULT..." >&2; exit 2; }
rep=$1; shift
if [ ! -s "$rep" ]; then echo "faults_verdict: $rep: no report (missing or empty) FAIL"; exit 1; fi
awk -F'\t' -v rep="$rep" -v want="$*" '
    BEGIN { n = split(want, w, " "); for (i = 1; i <= n; i++) { if (w[i] in wanted) dupw = w[i]; wanted[w[i]] = 1 } }
    function bad(msg) { print "faults_verdict: " rep ":" NR ": " msg; nbad++ }
    NR == 1 { if ($0 != "fault\tblock\tcaught_by\tverdict") bad("header must be fault<TAB>block<TAB>caught_by<TAB>verdict, is \"" $0 "\""); next }
    {
        if (NF != 4) { bad(NF " field(s), need 4: \"" $0 "\""); next }
        for (i = 1; i <= 4; i++) if ($i == "") { bad("field " i " empty: \"" $0 "\""); next }
        if ($1 !~ /^[A-Za-z0-9_]+$/) { bad("fault name \"" $1 "\" is not a name"); next }
        if ($4 != "caught" && $4 != "missed") { bad($1 ": verdict \"" $4 "\" is neither caught nor missed"); next }
        if (blk == "") blk = $2; else if ($2 != blk) { bad($1 ": block " $2 " in a report of " blk); next }
        if ($1 in seen) { bad($1 " twice (line " seen[$1] ")"); next }
        seen[$1] = NR
        if (!($1 in wanted)) { bad($1 ": not a fault of this block (expected: " want ")"); next }
        rows++
        if ($4 == "caught") caught++; else bad($1 ": missed (" $3 ")")
    }
    END {
        if (dupw != "") { print "faults_verdict: " dupw " given twice as an expected fault"; nbad++ }
        for (i = 1; i <= n; i++) if (!(w[i] in seen)) { print "faults_verdict: " rep ": " w[i] ": no row"; nbad++ }
        if (NR < 2) { print "faults_verdict: " rep ": no row"; nbad++ }
        printf "faults_verdict: %s: %d of %d caught%s\n", rep, caught, n, (nbad ? " FAIL (" nbad " problem(s))" : "")
        exit (nbad > 0 || caught != n)
    }' "$rep"
