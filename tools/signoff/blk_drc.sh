#!/bin/sh
# KLayout sign-off DRC (kit full deck, --no_density) of one cell; appends "block check errors verdict".
#   blk_drc.sh CELL GDS RUNDIR REPORT_TSV [check-name]
# Written for ota_fd while the shared sign-off flow was not there yet; prefix blk_ to avoid name clashes.
set -u
cell=$1; gds=$2; run=$3; rep=$4; name=${5:-drc}
K=${PDK_ROOT:?}/ihp-sg13g2
abs() { mkdir -p "$(dirname "$1")"; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
gds=$(abs "$gds"); run=$(abs "$run"); rep=$(abs "$rep")
rm -rf "$run"; mkdir -p "$run" "$(dirname "$rep")"
/opt/eda/bin/python $K/libs.tech/klayout/tech/drc/run_drc.py --path="$gds" --topcell="$cell" --run_dir="$run" \
    --mp=1 --no_density > "$run/drc.log" 2>&1
db=$(ls "$run"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$db" ]; then n=-1; else n=$(grep -c "<item>" "$db"); fi
v=PASS; [ "$n" = 0 ] || v=FAIL
printf "%s\t%s\t%s\t%s\n" "$cell" "$name" "$n" "$v" >> "$rep"
echo "blk_drc: $cell $name errors=$n $v ($db)"
[ "$v" = PASS ]
