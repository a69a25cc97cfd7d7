#!/bin/sh
# LVS of one cell, three terms, each a row "block check errors verdict" appended to REPORT_TSV:
#   lvs_netgen   Magic's extraction against the X-line schematic netlist, netgen with the kit's setup (W and L
#                within 1 %, after parallel merging); fails on a mismatch and on property errors
#   lvs_klayout  KLayout deep LVS (the kit's run_lvs.py) of the GDS against the M/C-line netlist (W and L exact)
#   lvs_ports    the port order: the `.subckt CELL` line of the X-line netlist, of the M/C-line netlist and of the
#                extraction (Magic writes the port indices the layout script set) against the symbol's pin order
#                (netgen and KLayout match top-level pins by name, so a parent that instantiates the cell by
#                position is checked here only)
#   blk_lvs.sh [--ext EXT_SPICE] CELL MAGDIR GDS REF_XLINES REF_MLINES SYM RUNDIR REPORT_TSV
# --ext: compare against an extraction made before (the fault-free one) instead of running Magic in MAGDIR
# (MAGDIR is then not read: give -). Exit 1 if any term fails.
# A tool that exits non-zero fails its check whatever its report says (errors: the count the report gives, or -1
# when it gives none); the output line gives each tool's exit status.
#   blk_lvs.sh --verdict NETGEN_REPORT
# prints the verdict of a netgen report as the run reads it ("PASS 0" or "FAIL N"), exit 0 on PASS, 1 on FAIL.
#   blk_lvs.sh --ports CELL EXT_SPICE REF_XLINES REF_MLINES SYM
# prints the port-order verdict ("PASS 0" or "FAIL N") and one line per list that differs, exit 0 on PASS.
# KLayout's LVS deck (sg13g2.lvs) sets no thread count and run_lvs.py has no option for one: the deck's engine
# runs its deep-mode operations with its default of 1 thread (README: KLayout thread count).
set -u

# netgen report -> "PASS 0" or "FAIL N": PASS needs "Circuits match uniquely" and no "Netlists do not match", no
# "property errors" in any case (netgen also prints "Netlists match uniquely with property errors.") and no pin
# failure. N counts the items the report names: each "(no matching net|instance|pin)", each "(no pin, node is"
# of the pin table, each property delta line ("delta=..."); a failing report that names no item counts 1; -1 when
# there is no report
netgen_verdict() {
    if [ ! -s "$1" ]; then echo "FAIL -1"; return 1; fi
    n=$(grep -o -i -E "\(no matching (net|instance|pin)\)|\(no pin, node is|\(delta=" "$1" | wc -l)
    bad=$(grep -c -i -E "Netlists do not match|property errors|failed pin matching" "$1")
    if grep -q "Circuits match uniquely" "$1" && [ "$bad" = 0 ] && [ "$n" = 0 ]; then echo "PASS 0"; return 0; fi
    [ "$n" = 0 ] && n=1
    echo "FAIL $n"; return 1
}

# the port list of `.subckt CELL` in a SPICE file (continuation lines "+" joined, parameters a=b dropped)
subckt_ports() {
    awk -v c="$2" '
        on && /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) if ($i !~ /=/) printf " %s", $i; next }
        on { exit }
        tolower($1) == ".subckt" && $2 == c { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) printf " %s", $i }
        END { if (on) print ""; else exit 1 }' "$1" 2> /dev/null | sed 's/^ //'
}
# the pin order of an xschem symbol: its "B 5 ... {name=P ...}" boxes in file order
sym_ports() {
    awk '$1 == "B" && $2 == 5 { if (match($0, /[{ ]name=[^ }]+/)) { s = substr($0, RSTART + 6, RLENGTH - 6); printf "%s%s", sep, s; sep = " "; n++ } }
         END { if (n) print ""; else exit 1 }' "$1"
}
# "PASS 0" or "FAIL N" (N = positions, summed over the three lists, where a list differs from the symbol's order;
# -1 when a list cannot be read), then a line per list that differs or is missing
ports_verdict() {  # cell ext refx refm sym
    want=$(sym_ports "$5") || { echo "FAIL -1"; echo "no pin in the symbol $5"; return 1; }
    tot=0; msg=""; miss=0
    for f in "$2" "$3" "$4"; do
        if ! got=$(subckt_ports "$f" "$1") || [ -z "$got" ]; then
            miss=1; msg="$msg
no .subckt $1 line in $f"; continue
        fi
        d=$(printf '%s\n%s\n' "$want" "$got" | awk 'NR == 1 { n = split($0, a) } NR == 2 { m = split($0, b) }
            END { k = (n > m ? n : m); for (i = 1; i <= k; i++) if (a[i] != b[i]) d++; print d + 0 }')
        if [ "$d" != 0 ]; then tot=$((tot + d)); msg="$msg
$f: .subckt $1 $got (symbol: $want)"; fi
    done
    if [ $miss = 1 ]; then echo "FAIL -1"; elif [ $tot = 0 ]; then echo "PASS 0"; else echo "FAIL $tot"; fi
    [ -n "$msg" ] && printf '%s\n' "$msg" | sed '/^$/d'
    [ $miss = 0 ] && [ $tot = 0 ]
}

if [ "${1:-}" = --verdict ]; then
    [ $# = 2 ] || { echo "usage: blk_lvs.sh --verdict NETGEN_REPORT" >&2; exit 2; }
    netgen_verdict "$2"; exit $?
fi
if [ "${1:-}" = --ports ]; then
    [ $# = 6 ] || { echo "usage: blk_lvs.sh --ports CELL EXT_SPICE REF_XLINES REF_MLINES SYM" >&2; exit 2; }
    ports_verdict "$2" "$3" "$4" "$5" "$6"; exit $?
fi
ext_in=""
if [ "${1:-}" = --ext ]; then ext_in=$2; shift 2; fi
[ $# = 8 ] || { echo "usage: blk_lvs.sh [--ext EXT_SPICE] CELL MAGDIR GDS REF_XLINES REF_MLINES SYM RUNDIR REPORT_TSV" >&2; exit 2; }

cell=$1; magdir=$2; gds=$3; refx=$4; refm=$5; sym=$6; run=$7; rep=$8
K=${PDK_ROOT:?}/ihp-sg13g2
# the Python that runs the kit's run_drc.py / run_lvs.py: $PYTHON_EXE (the tools' own, with the klayout module),
# else python3 from PATH; one without the klayout module stops here with a clear error
PY=${PYTHON_EXE:-python3}
"$PY" -c 'import klayout.db' 2>/dev/null || { echo "error: $PY has no klayout module (set PYTHON_EXE)" >&2; exit 2; }
abs() { mkdir -p "$(dirname "$1")"; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
here=$(cd "$(dirname "$0")" && pwd)
gds=$(abs "$gds"); refx=$(abs "$refx"); refm=$(abs "$refm"); sym=$(abs "$sym"); run=$(abs "$run"); rep=$(abs "$rep")
[ -n "$ext_in" ] && ext_in=$(abs "$ext_in")
rm -rf "$run"; mkdir -p "$run" "$(dirname "$rep")"
ext=$run/${cell}_ext.spice
if [ -n "$ext_in" ]; then
    # the extraction made before; a missing one leaves no file here, and netgen and the port check then fail
    cp "$ext_in" "$ext" 2> "$run/ext.log"
else
    magdir=$(cd "$magdir" && pwd)
    ( cd "$magdir" && BLK_CELL=$cell BLK_MODE=lvs BLK_OUT=$ext magic -dnull -noconsole \
        -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc $here/blk_ext.tcl > "$run/ext.log" 2>&1 )
fi
netgen -batch lvs "$ext $cell" "$refx $cell" $K/libs.tech/netgen/ihp-sg13g2_setup.tcl "$run/netgen.out" -json \
    > "$run/netgen.log" 2>&1
rc1=$?
set -- $(netgen_verdict "$run/netgen.out"); v1=$1; n=$2
if [ $rc1 != 0 ]; then v1=FAIL; [ "$n" = 0 ] && n=-1; fi
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_netgen "$n" "$v1" >> "$rep"
"$PY" $K/libs.tech/klayout/tech/lvs/run_lvs.py --layout="$gds" --netlist="$refm" --topcell="$cell" \
    --run_mode=deep --combine_devices --run_dir="$run/klayout" > "$run/klayout.log" 2>&1
rc2=$?
v2=FAIL; n2=1
if grep -q "Congratulations! Netlists match" "$run/klayout.log"; then v2=PASS; n2=0; fi
if [ $rc2 != 0 ]; then
    # a run that stopped: 1 only when KLayout's comparison said the netlists differ, else no count
    v2=FAIL; n2=-1
    grep -q "Netlists don't match" "$run/klayout.log" && n2=1
fi
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_klayout "$n2" "$v2" >> "$rep"
ports_verdict "$cell" "$ext" "$refx" "$refm" "$sym" > "$run/ports.out"
set -- $(head -1 "$run/ports.out"); v3=$1; n3=$2
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_ports "$n3" "$v3" >> "$rep"
echo "blk_lvs: $cell netgen $v1 (errors=$n, netgen exit $rc1), klayout $v2 (errors=$n2, run_lvs.py exit $rc2)," \
     "ports $v3 (errors=$n3) ($run)"
[ $v1 = PASS ] && [ $v2 = PASS ] && [ $v3 = PASS ]
