#!/bin/sh
# The kit's KLayout DRC (run_drc.py, the full deck with --no_density, as blk_drc.sh runs it) repeated on one layout
# with given KLayout thread counts, several runs at once, to count exit statuses (README: KLayout DRC repeated).
#   drc_repeat.sh CELL GDS OUTDIR RUNS PARALLEL THREADS...
# Runs RUNS times per thread count, the counts interleaved, PARALLEL at a time, each in a run folder of its own
# (OUTDIR/t<threads>_<n>). Writes OUTDIR/status.tsv (threads run rc klayout_status seconds markers) and prints per
# thread count: runs, non-zero exits, the statuses seen. Exit 1 when any run exited non-zero or wrote no report.
set -u
[ $# -ge 6 ] || { echo "usage: drc_repeat.sh CELL GDS OUTDIR RUNS PARALLEL THREADS..." >&2; exit 2; }
cell=$1; gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); out=$3; runs=$4; par=$5; shift 5
K=${PDK_ROOT:?}/ihp-sg13g2
# the Python that runs the kit's run_drc.py / run_lvs.py: $PYTHON_EXE (the tools' own, with the klayout module),
# else python3 from PATH; one without the klayout module stops here with a clear error
PY=${PYTHON_EXE:-python3}
"$PY" -c 'import klayout.db' 2>/dev/null || { echo "error: $PY has no klayout module (set PYTHON_EXE)" >&2; exit 2; }
[ -s "$gds" ] || { echo "drc_repeat: no layout $gds" >&2; exit 1; }
mkdir -p "$out"; out=$(cd "$out" && pwd)
if [ "${DRC_REPEAT_ONE:-}" = 1 ]; then
    # one run: THREADS is one count, RUNS is the run number
    t=$1; d=$out/t${t}_$runs; rm -rf "$d"; mkdir -p "$d"
    t0=$(date +%s.%N)
    "$PY" $K/libs.tech/klayout/tech/drc/run_drc.py --path="$gds" --topcell="$cell" --run_dir="$d" \
        --mp=1 --no_density --density_thr="$t" > "$d/drc.log" 2>&1
    rc=$?
    t1=$(date +%s.%N)
    # the status of the klayout process as run_drc.py's check_call reports it (none when every call returned 0)
    ks=$(grep -o -E "returned non-zero exit status -?[0-9]+|died with <Signals\.[A-Z0-9]+: [0-9]+>" "$d/drc.log" \
         | head -1 | grep -o -E -- "-?[0-9]+>?$" | tr -d '>')
    db=$(ls "$d"/*_full.lyrdb 2>/dev/null | head -1)
    if [ -n "$db" ]; then n=$(grep -c "<item>" "$db"); else n=-1; fi
    printf "%s\t%s\t%s\t%s\t%.1f\t%s\n" "$t" "$runs" "$rc" "${ks:-0}" "$(awk "BEGIN { print $t1 - $t0 }")" "$n" >> "$out/status.tsv"
    exit 0
fi
printf "threads\trun\trc\tklayout_status\tseconds\tmarkers\n" > "$out/status.tsv"
i=1
while [ $i -le "$runs" ]; do
    for t in "$@"; do echo "$t $i"; done
    i=$((i + 1))
done | xargs -P "$par" -L 1 sh -c 'DRC_REPEAT_ONE=1 sh "$0" "$1" "$2" "$3" "$5" 1 "$4"' "$0" "$cell" "$gds" "$out"
# a summary per thread count from the table (awk: counting only)
awk -F'\t' 'NR > 1 { n[$1]++; if ($3 != 0 || $6 < 0) { bad[$1]++; st[$1] = st[$1] " rc=" $3 "/klayout=" $4 } }
    END { for (t in n) printf "threads %s: %d runs, %d non-zero exits or no report%s\n", t, n[t], bad[t] + 0,
          (bad[t] ? ":" st[t] : "") }' "$out/status.tsv" | sort -n -k2
[ "$(awk -F'\t' 'NR > 1 && ($3 != 0 || $6 < 0)' "$out/status.tsv" | wc -l)" = 0 ]
