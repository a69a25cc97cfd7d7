#!/bin/bash
# Planted faults for comp_latch; each must make its check fail. Rows "fault block caught_by verdict" in
# build/report/faults/comp_latch.tsv. Each fault is an edit under tests/cases/faults/comp_latch/ (its first lines say
# what it does) applied to a COPY of a design file in build/comp_latch/faults/<fault>/ (tools/signoff/fault_apply.sh);
# the flow then runs on that copy. An edit that does not apply, or applies to nothing, makes its row missed. A layout
# fault counts as caught only when the same check passes on the fault-free layout (build/report/signoff/comp_latch.tsv):
# a check that already fails proves nothing.
#   bash scripts/faults.sh          (from blocks/comp_latch, after `make netlist layout drc lvs`)
#   bash scripts/faults.sh verdict  the verdict of the last run's report alone (make verify)
#   skewed_input_M1A_W20u  (.sed, schematic netlist)  -> offset MC (10 runs) offset_mean_mv out of its limit
#   layout_short, layout_open (.patch, layout script)  -> lvs_netgen FAIL
#   layout_spacing         (.patch, layout script)    -> KLayout DRC: exactly one marker, category M2.b
#   lvs_size_tol           (.patch, layout script)    -> lvs_netgen FAIL on a property error
# The verdict: tools/signoff/faults_verdict.sh (every fault above in the report once, each caught).
set -u
cd "$(dirname "$0")/.."
ROOT=$(cd ../.. && pwd); B=$ROOT/build; CELL=comp_latch
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
SIG=$ROOT/tools/signoff; F=$B/$CELL/faults; OUT=$B/report/faults/$CELL.tsv; CASES=$ROOT/tests/cases/faults/$CELL
FAULTS="skewed_input_M1A_W20u layout_short layout_open layout_spacing lvs_size_tol"
if [ "${1:-}" = verdict ]; then sh $SIG/faults_verdict.sh "$OUT" $FAULTS; exit; fi
rm -rf "$F"; mkdir -p "$F" "$(dirname "$OUT")"
printf 'fault\tblock\tcaught_by\tverdict\n' > "$OUT"
# on every exit: the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
trap 'tclsh "$SIG/blk_figures.tcl" faults "$OUT" "$B/figures/$CELL/layout/faults.tsv"' EXIT
lim() { awk -F'\t' -v p="$1" '$1=="comp_latch" && $2==p {print $'"$2"'}' $ROOT/spec/spec.tsv; }
base() { awk -F'\t' -v c="$1" '$2==c {print $4}' $B/report/signoff/$CELL.tsv 2>/dev/null; }
row() { printf '%s\t%s\t%s\t%s\n' "$1" $CELL "$2" "$3" >> "$OUT"; echo "$1: $2 -> $3"; }
# fault NAME EXT ORIGINAL COPY: COPY = ORIGINAL with the fault's edit (NAME.EXT) applied; 1 (row missed) if it does not apply
fault() {
    mkdir -p "$F/$1"
    if ! sh "$SIG/fault_apply.sh" "$CASES/$1.$2" "$3" "$4" > "$F/$1/apply.log" 2>&1; then
        cat "$F/$1/apply.log"; row "$1" "edit:$(head -n 1 "$F/$1/apply.log" | cut -c1-200)" missed; return 1
    fi
}
# the LVS of a fault's layout in DIR against the fault-free schematic netlists: rows in DIR/signoff.tsv
lvs() {
    sh $SIG/blk_lvs.sh $CELL "$1" "$1/$CELL.gds" $B/$CELL/netlist/$CELL.spice $B/$CELL/netlist/${CELL}_lvs.spice \
        "$ROOT/blocks/$CELL/$CELL.sym" "$1/lvs" "$1/signoff.tsv"
}

# 1. skewed input device: M1A W 10u -> 20u in a copy of the netlist; offset MC (10 runs) vs offset_mean_mv
fault skewed_input_M1A_W20u sed $B/$CELL/netlist/$CELL.spice $F/skew.spice && skew=1 || skew=0
# 2.-5. layout faults, each in a copy of the layout script (beside a copy of the device table it reads)
for fl in layout_short layout_open layout_spacing lvs_size_tol; do
    d=$F/$fl; mkdir -p $d/layout
    cp $ROOT/blocks/$CELL/${CELL}_devices.tcl $d/
    fault $fl patch $ROOT/blocks/$CELL/layout/$CELL.tcl $d/layout/$CELL.tcl || continue
    ( cd $d/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $d/layout/$CELL.tcl > magic.log 2>&1 )
    if [ ! -s $d/layout/$CELL.gds ]; then row $fl "layout:no GDS" missed; continue; fi
    if [ $fl = layout_spacing ]; then
        sh $SIG/blk_drc.sh $CELL $d/layout/$CELL.gds $d/drc $d/drc.tsv > $d/check.log 2>&1
        sh $SIG/drc_one_marker.sh $d/drc.tsv $d/drc M2.b >> $d/check.log 2>&1; rc=$?; chk=drc
        tail -n 1 $d/check.log
        b=$(base drc)
        if [ $rc -eq 0 ] && [ "$b" = PASS ]; then v=caught; by="drc:M2.b(1)"; else v=missed; by="drc:not one M2.b"; fi
    else
        lvs $d/layout > $d/check.log 2>&1; chk=lvs_netgen
        nv=$(awk -F'\t' '$2=="lvs_netgen" {print $4}' $d/layout/signoff.tsv 2>/dev/null)
        b=$(base lvs_netgen); by=lvs_netgen
        v=missed; [ "$nv" = FAIL ] && [ "$b" = PASS ] && v=caught
        # the size fault: the property error, on netlists that match otherwise
        if [ $fl = lvs_size_tol ]; then
            by=lvs_netgen:property
            grep -q -i "match uniquely with property errors" $d/layout/lvs/netgen.out 2>/dev/null || v=missed
        fi
    fi
    row $fl "$by(baseline=${b:-none})" $v
done
# one process at a time: this script is one job of make's pool
if [ $skew = 1 ]; then
    MC_RUNS=10 tclsh $ROOT/tools/run_bench.tcl -block $CELL -view fault_skew -dut $F/skew.spice -corners mc_tt \
        -jobs 1 -out $F tb/tb_offset.spice > $F/skew.log
    m=$(awk -F'\t' '$5=="offset_mean_mv" {print $6}' $F/$CELL/fault_skew/tb_offset/mc_tt/figures.tsv)
    lo=$(lim offset_mean_mv 4); hi=$(lim offset_mean_mv 5)
    v=missed; [ -n "$m" ] && awk -v m="$m" -v a="$lo" -v b="$hi" 'BEGIN{exit !(m<a || m>b)}' && v=caught
    echo "skew: offset_mean_mv=$m (limit $lo..$hi) -> $v"
    row skewed_input_M1A_W20u "offset_mean_mv=${m:-none}" $v
fi

cat "$OUT"
sh $SIG/faults_verdict.sh "$OUT" $FAULTS
