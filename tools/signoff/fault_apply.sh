#!/bin/sh
# Build one planted fault: apply its edit to a COPY of a design file (the design file itself is only read).
#   fault_apply.sh EDIT ORIGINAL COPY
# EDIT is a file under tests/cases/faults/<block>/ whose first line says it is a deliberate test fault:
#   NAME.patch  a unified diff, applied to COPY with `patch --fuzz=0` (its context must match exactly)
#   NAME.sed    a sed -E script; a line "# lines changed: N" in its header gives how many lines it must change
# Exit 0 when the edit applied and COPY differs from ORIGINAL. Anything else (no edit, no first-line statement, a
# patch that does not apply, a sed script that changes another number of lines or nothing) removes COPY, prints
# "fault_apply: EDIT: <why>" and exits 1: the caller counts that fault missed.
set -u
[ $# = 3 ] || { echo "usage: fault_apply.sh EDIT ORIGINAL COPY" >&2; exit 2; }
edit=$1; orig=$2; copy=$3
fail() { rm -f "$copy" "$copy.rej" "$copy.orig"; echo "fault_apply: $edit: $1"; exit 1; }
[ -s "$edit" ] || fail "no edit file"
[ -s "$orig" ] || fail "no file $orig to apply it to"
head -n 1 "$edit" | grep -q "deliberate test fault" || fail "its first line does not say it is a deliberate test fault"
mkdir -p "$(dirname "$copy")"
case $edit in
*.patch)
    cp "$orig" "$copy" || fail "cannot copy $orig"
    out=$(patch --batch --fuzz=0 --no-backup-if-mismatch -r - "$copy" < "$edit" 2>&1) || fail "does not apply to $orig: $out"
    ;;
*.sed)
    want=$(sed -n 's/^# lines changed: \([0-9][0-9]*\)$/\1/p' "$edit" | head -n 1)
    [ -n "$want" ] || fail "no line '# lines changed: N'"
    sed -E -f "$edit" "$orig" > "$copy" || fail "sed failed on $orig"
    got=$(diff "$orig" "$copy" | grep -c '^>')
    [ "$got" = "$want" ] || fail "changed $got line(s) of $orig, expected $want"
    ;;
*) fail "neither a .patch nor a .sed file" ;;
esac
cmp -s "$orig" "$copy" && fail "applies to nothing: the copy is the same as $orig"
echo "fault_apply: $edit -> $copy"
exit 0
