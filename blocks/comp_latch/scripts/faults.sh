#!/bin/bash
# Planted faults for comp_latch; each must make its check fail. Rows "fault block caught_by verdict" in
# build/report/faults/comp_latch.tsv. A layout fault counts as caught only when the same check passes on the
# fault-free layout (build/report/signoff/comp_latch.tsv): a check that already fails proves nothing.
#   bash scripts/faults.sh        (from blocks/comp_latch, after `make netlist layout drc lvs`)
set -u
cd "$(dirname "$0")/.."
ROOT=$(cd ../.. && pwd); B=$ROOT/build; CELL=comp_latch
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
SIG=$ROOT/tools/signoff; F=$B/$CELL/faults; OUT=$B/report/faults/$CELL.tsv
rm -rf "$F"; mkdir -p "$F" "$(dirname "$OUT")"
printf 'fault\tblock\tcaught_by\tverdict\n' > "$OUT"
# on every exit: the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
trap 'tclsh "$SIG/blk_figures.tcl" faults "$OUT" "$B/figures/$CELL/layout/faults.tsv"' EXIT
lim() { awk -F'\t' -v p="$1" '$1=="comp_latch" && $2==p {print $'"$2"'}' $ROOT/spec/spec.tsv; }
base() { awk -F'\t' -v c="$1" '$2==c {print $4}' $B/report/signoff/$CELL.tsv 2>/dev/null; }

# 1. skewed input device: M1A W 10u -> 20u (one of the two fingers of the inp side doubled) in a copy of the netlist; offset MC (10 runs) vs offset_mean_mv
sed 's/^\(XM1A .*\) w=10u /\1 w=20u /' $B/$CELL/netlist/$CELL.spice > $F/skew.spice
grep -q "^XM1A .* w=20u" $F/skew.spice || { echo "skew: pattern not found"; exit 1; }
# 2.-4. layout faults drawn by the layout script (env FAULT)
for fl in short open spacing; do
    d=$F/layout_$fl; mkdir -p $d
    ( cd $d && FAULT=$fl magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $ROOT/blocks/$CELL/layout/$CELL.tcl > magic.log 2>&1 )
    if [ $fl = spacing ]; then
        sh $SIG/blk_drc.sh $CELL $d/$CELL.gds $d/drc $d/signoff.tsv > $d/check.log 2>&1; rc=$?; chk=drc
    else
        sh $SIG/blk_lvs.sh $CELL $d $d/$CELL.gds $B/$CELL/netlist/$CELL.spice $B/$CELL/netlist/${CELL}_lvs.spice \
            $ROOT/blocks/$CELL/$CELL.sym $d/lvs $d/signoff.tsv > $d/check.log 2>&1; rc=$?; chk=lvs_netgen
    fi
    b=$(base $chk)
    if [ $rc -ne 0 ] && [ "$b" = PASS ]; then v=caught; else v=missed; fi
    echo "$fl: $chk rc=$rc baseline=$b -> $v"
    printf 'layout_%s\t%s\t%s\t%s\n' $fl $CELL "$chk(baseline=${b:-none})" $v >> "$OUT"
done
# one process at a time: this script is one job of make's pool
MC_RUNS=10 tclsh $ROOT/tools/run_bench.tcl -block $CELL -view fault_skew -dut $F/skew.spice -corners mc_tt \
    -jobs 1 -out $F tb/tb_offset.spice > $F/skew.log
m=$(awk -F'\t' '$5=="offset_mean_mv" {print $6}' $F/$CELL/fault_skew/tb_offset/mc_tt/figures.tsv)
lo=$(lim offset_mean_mv 4); hi=$(lim offset_mean_mv 5)
v=missed; [ -n "$m" ] && awk -v m="$m" -v a="$lo" -v b="$hi" 'BEGIN{exit !(m<a || m>b)}' && v=caught
echo "skew: offset_mean_mv=$m (limit $lo..$hi) -> $v"
printf 'skewed_input_M1A_W20u\t%s\toffset_mean_mv=%s\t%s\n' $CELL "$m" $v >> "$OUT"

cat "$OUT"
