#!/bin/sh
# The verdict of a planted spacing fault's DRC: exactly one marker, in the expected rule's category.
#   drc_one_marker.sh ROW_TSV RUNDIR CATEGORY
# ROW_TSV is the report blk_drc.sh appended its row to, RUNDIR its run folder (the merged report *_full.lyrdb).
# Exit 0 only when ROW_TSV holds exactly one row, "CELL drc 1 FAIL", and the lyrdb exactly one item, whose category
# is CATEGORY (e.g. M3.b). A missing or unreadable row or report, another count, another category, an item without
# a category: exit 1, with the reason. The output line: "drc_one_marker: <markers> <categories> OK|FAIL (...)".
set -u
[ $# = 3 ] || { echo "usage: drc_one_marker.sh ROW_TSV RUNDIR CATEGORY" >&2; exit 2; }
rows=$1; run=$2; cat=$3
fail() { echo "drc_one_marker: FAIL ($1)"; exit 1; }
[ -s "$rows" ] || fail "no DRC row $rows"
[ "$(grep -c . "$rows")" = 1 ] || fail "$rows holds $(grep -c . "$rows") lines, want one row"
row=$(awk -F'\t' 'NF == 4 && $2 == "drc" {print $3 " " $4}' "$rows")
[ -n "$row" ] || fail "$rows: not a drc row: $(head -n 1 "$rows")"
db=$(ls "$run"/*_full.lyrdb 2>/dev/null | head -n 1)
[ -n "$db" ] && [ -s "$db" ] || fail "no merged report $run/*_full.lyrdb"
grep -q "</report-database>" "$db" || fail "$db: no end tag (unreadable or cut)"
# the items' categories: each <item> ... </item> of the <items> section has one <category>
cats=$(awk '/<items>/ {on = 1} /<\/items>/ {on = 0}
            on && /<item>/ {n++; c[n] = ""}
            on && n && /<category>/ {s = $0; sub(/.*<category>/, "", s); sub(/<\/category>.*/, "", s); gsub(/\047/, "", s); c[n] = s}
            END {for (i = 1; i <= n; i++) printf "%s%s", (i > 1 ? " " : ""), (c[i] == "" ? "(none)" : c[i])}' "$db")
n=$(grep -c "<item>" "$db")
msg="$n marker(s) [${cats:-none}] in $db, row: $row"
[ "$row" = "1 FAIL" ] || fail "$msg; want the row drc 1 FAIL"
[ "$n" = 1 ] || fail "$msg; want one marker"
[ "$cats" = "$cat" ] || fail "$msg; want category $cat"
echo "drc_one_marker: $msg OK"
