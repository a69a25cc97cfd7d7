#!/bin/sh
# KLayout sign-off DRC (kit full deck, --no_density) of one cell; appends "block check errors verdict".
#   blk_drc.sh CELL GDS RUNDIR REPORT_TSV [check-name]
# Written for ota_fd while the shared sign-off flow was not there yet; prefix blk_ to avoid name clashes.
# KLayout runs with 1 thread: run_drc.py hands --density_thr to the decks as their `threads` (default
# os.cpu_count(), which ignores taskset); the CI job pool, not KLayout, decides how many cores are busy.
# PASS only when run_drc.py exits 0 and its merged report holds no marker. A non-zero exit (a violation, a crash of
# klayout, an unreadable layout) is a FAIL whatever the report says: errors = the markers counted, or -1 when there
# is no report or it holds none; the output line gives the exit status (and klayout's, when run_drc.py names it).
set -u
cell=$1; gds=$2; run=$3; rep=$4; name=${5:-drc}
K=${PDK_ROOT:?}/ihp-sg13g2
# the Python that runs the kit's run_drc.py / run_lvs.py: $PYTHON_EXE (the tools' own, with the klayout module),
# else python3 from PATH; one without the klayout module stops here with a clear error
PY=${PYTHON_EXE:-python3}
"$PY" -c 'import klayout.db' 2>/dev/null || { echo "error: $PY has no klayout module (set PYTHON_EXE)" >&2; exit 2; }
abs() { mkdir -p "$(dirname "$1")"; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
gds=$(abs "$gds"); run=$(abs "$run"); rep=$(abs "$rep")
rm -rf "$run"; mkdir -p "$run" "$(dirname "$rep")"
"$PY" $K/libs.tech/klayout/tech/drc/run_drc.py --path="$gds" --topcell="$cell" --run_dir="$run" \
    --mp=1 --no_density --density_thr=1 > "$run/drc.log" 2>&1
rc=$?
db=$(ls "$run"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$db" ]; then n=-1; else n=$(grep -c "<item>" "$db"); fi
v=PASS; { [ "$n" = 0 ] && [ $rc = 0 ]; } || v=FAIL
[ $v = FAIL ] && [ "$n" = 0 ] && n=-1
# klayout's own status, from run_drc.py's CalledProcessError line (none when every klayout call returned 0)
ks=$(grep -o -E "returned non-zero exit status -?[0-9]+|died with <Signals\.[A-Z0-9]+: [0-9]+>" "$run/drc.log" \
     | head -1 | grep -o -E -- "-?[0-9]+>?$" | tr -d '>')
printf "%s\t%s\t%s\t%s\n" "$cell" "$name" "$n" "$v" >> "$rep"
echo "blk_drc: $cell $name errors=$n $v (run_drc.py exit $rc${ks:+, klayout exit $ks}; report ${db:-none}; log $run/drc.log)"
[ "$v" = PASS ]
