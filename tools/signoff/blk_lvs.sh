#!/bin/sh
# LVS of one cell: Magic extraction + netgen (fails on a mismatch and on "Property errors"), and KLayout deep.
#   blk_lvs.sh CELL MAGDIR GDS REF_XLINES REF_MLINES RUNDIR REPORT_TSV
# Appends rows "block check errors verdict" (lvs_netgen, lvs_klayout). Exit 1 if either fails.
# A tool that exits non-zero fails its check whatever its report says (errors: the count the report gives, or -1
# when it gives none); the output line gives each tool's exit status.
#   blk_lvs.sh --verdict NETGEN_REPORT
# prints the verdict of a netgen report as the run reads it ("PASS 0" or "FAIL N"), exit 0 on PASS, 1 on FAIL.
# KLayout's LVS deck (sg13g2.lvs) sets no thread count and run_lvs.py has no option for one: the deck's engine
# runs its deep-mode operations with its default of 1 thread (README: KLayout thread count).
set -u

# netgen report -> "PASS 0" or "FAIL N": PASS needs "Circuits match uniquely" and no "Netlists do not match" and no
# "property errors" in any case (netgen also prints "Netlists match uniquely with property errors."); N counts the
# lines naming a mismatch or property errors, -1 when there is no report or it names none
netgen_verdict() {
    if [ ! -s "$1" ]; then echo "FAIL -1"; return 1; fi
    n=$(grep -c -i -E "Netlists do not match|property errors|\(no matching" "$1")
    if grep -q "Circuits match uniquely" "$1" && [ "$n" = 0 ]; then echo "PASS 0"; return 0; fi
    [ "$n" = 0 ] && n=-1
    echo "FAIL $n"; return 1
}
if [ "${1:-}" = --verdict ]; then
    [ $# = 2 ] || { echo "usage: blk_lvs.sh --verdict NETGEN_REPORT" >&2; exit 2; }
    netgen_verdict "$2"; exit $?
fi

cell=$1; magdir=$2; gds=$3; refx=$4; refm=$5; run=$6; rep=$7
K=${PDK_ROOT:?}/ihp-sg13g2
abs() { mkdir -p "$(dirname "$1")"; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
here=$(cd "$(dirname "$0")" && pwd)
magdir=$(cd "$magdir" && pwd); gds=$(abs "$gds"); refx=$(abs "$refx"); refm=$(abs "$refm"); run=$(abs "$run"); rep=$(abs "$rep")
rm -rf "$run"; mkdir -p "$run" "$(dirname "$rep")"
ext=$run/${cell}_ext.spice
( cd "$magdir" && BLK_CELL=$cell BLK_MODE=lvs BLK_OUT=$ext magic -dnull -noconsole \
    -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc $here/blk_ext.tcl > "$run/ext.log" 2>&1 )
netgen -batch lvs "$ext $cell" "$refx $cell" $K/libs.tech/netgen/ihp-sg13g2_setup.tcl "$run/netgen.out" -json \
    > "$run/netgen.log" 2>&1
rc1=$?
set -- $(netgen_verdict "$run/netgen.out"); v1=$1; n=$2
if [ $rc1 != 0 ]; then v1=FAIL; [ "$n" = 0 ] && n=-1; fi
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_netgen "$n" "$v1" >> "$rep"
/opt/eda/bin/python $K/libs.tech/klayout/tech/lvs/run_lvs.py --layout="$gds" --netlist="$refm" --topcell="$cell" \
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
echo "blk_lvs: $cell netgen $v1 (errors=$n, netgen exit $rc1), klayout $v2 (errors=$n2, run_lvs.py exit $rc2) ($run)"
[ $v1 = PASS ] && [ $v2 = PASS ]
