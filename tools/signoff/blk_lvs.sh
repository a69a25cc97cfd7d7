#!/bin/sh
# LVS of one cell: Magic extraction + netgen (fails on a mismatch and on "Property errors"), and KLayout deep.
#   blk_lvs.sh CELL MAGDIR GDS REF_XLINES REF_MLINES RUNDIR REPORT_TSV
# Appends rows "block check errors verdict" (lvs_netgen, lvs_klayout). Exit 1 if either fails.
set -u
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
ok=1
grep -q "Circuits match uniquely" "$run/netgen.out" || ok=0
grep -q "Property errors" "$run/netgen.out" && ok=0
grep -q "Netlists do not match" "$run/netgen.out" && ok=0
n=$(grep -c -E "Netlists do not match|Property errors|\(no matching" "$run/netgen.out")
v1=PASS; [ $ok = 1 ] || v1=FAIL
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_netgen "$n" "$v1" >> "$rep"
/opt/eda/bin/python $K/libs.tech/klayout/tech/lvs/run_lvs.py --layout="$gds" --netlist="$refm" --topcell="$cell" \
    --run_mode=deep --combine_devices --run_dir="$run/klayout" > "$run/klayout.log" 2>&1
v2=FAIL; n2=1
if grep -q "Congratulations! Netlists match" "$run/klayout.log"; then v2=PASS; n2=0; fi
printf "%s\t%s\t%s\t%s\n" "$cell" lvs_klayout "$n2" "$v2" >> "$rep"
echo "blk_lvs: $cell netgen $v1, klayout $v2 ($run)"
[ $v1 = PASS ] && [ $v2 = PASS ]
