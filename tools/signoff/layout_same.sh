#!/bin/sh
# Two GDS files of one layout the same: byte for byte (cmp) and shape for shape (KLayout XOR of every layer,
# gds_same.py). A block's `repeat` target gives it the GDS of two runs of its layout script.
#   layout_same.sh GDS_A GDS_B ROW_TSV [CHECK]
# Writes the row `CHECK count verdict` (CHECK: layout_repeat unless given) to ROW_TSV. count: the bytes that differ
# (cmp -l, plus the difference in length) plus the shapes that differ (gds_same.py); -1 when a file is missing or a
# comparison gives no count it can read. PASS only when both are 0; exit 1 unless PASS.
set -u
[ $# -ge 3 ] || { echo "usage: layout_same.sh GDS_A GDS_B ROW_TSV [CHECK]" >&2; exit 2; }
a=$1; b=$2; row=$3; check=${4:-layout_repeat}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$(dirname "$row")"; rm -f "$row"

# bytes
if [ ! -f "$a" ] || [ ! -f "$b" ]; then
    nb=-1
elif cmp -s "$a" "$b"; then
    nb=0
else
    la=$(wc -c < "$a"); lb=$(wc -c < "$b")
    nb=$(cmp -l "$a" "$b" 2>/dev/null | wc -l)
    nb=$((nb + (la > lb ? la - lb : lb - la)))
    # files that differ never count 0
    [ "$nb" -gt 0 ] || nb=-1
fi

# shapes: gds_same.py exits 0 with a count of 0, 1 with a count above 0; anything else is no count
out=$(klayout -b -rd a="$a" -rd b="$b" -r "$here/gds_same.py" 2>&1); rc=$?
ns=$(printf "%s\n" "$out" | sed -n 's/^gds_same: \([0-9][0-9]*\) shape(s) differ .*/\1/p' | tail -1)
if [ -z "$ns" ] || { [ $rc = 0 ] && [ "$ns" != 0 ]; } || { [ $rc = 1 ] && [ "$ns" = 0 ]; } || [ $rc -gt 1 ]; then
    ns=-1
fi

if [ "$nb" = 0 ] && [ "$ns" = 0 ]; then v=PASS; n=0
elif [ "$nb" -lt 0 ] || [ "$ns" -lt 0 ]; then v=FAIL; n=-1
else v=FAIL; n=$((nb + ns)); fi
printf "%s\t%s\t%s\n" "$check" "$n" "$v" > "$row"
printf "%s\n" "$out" | grep -v '^gds_same: [0-9]* shape(s) differ '
echo "layout_same: $check: bytes $nb (cmp), shapes $ns (KLayout XOR, exit $rc): $v"
[ "$v" = PASS ]
