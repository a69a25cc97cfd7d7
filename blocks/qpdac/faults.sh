#!/bin/sh
# Planted faults of qpdac: each must be caught by the check named beside it.
#   sh faults.sh ROOT STEP     (called by the Makefile; ROOT = absolute repository root)
# STEP = sch | lay | other  run one group (make runs them in parallel with the benches); report: write the table
# ROOT/build/report/faults/qpdac.tsv (fault block caught_by verdict, caught | missed) from the groups' rows, and its
# verdict (tools/signoff/faults_verdict.sh: every fault below in it once, each caught); verdict: that verdict alone.
# Each fault is an edit under tests/cases/faults/qpdac/ (its first lines say what it does) applied to a COPY of a
# design file in build/qpdac/faults/<fault>/ (tools/signoff/fault_apply.sh); the flow then runs on that copy. An edit
# that does not apply, or applies to nothing, makes its row missed.
#   cap_unit_sch   (.sed, schematic netlist) the bank unit CK1A 3 % large in area in both halves
#                  -> coefficient rows (gain/INL, tt, tb_fault: codes 0 128 255) FAIL
#   cap_unit_lay   (.patch, layout script) the same unit 3 % large -> LVS (netgen and KLayout) fails AND, extracted
#                  (Magic C) and simulated with tb_fault, the coefficient rows FAIL
#   short_lay      (.patch) metal2 strap across the vinp and vcm trunks -> LVS
#   open_lay       (.patch) voutp trunk cut between its pin and its tracks -> LVS
#   spacing_lay    (.patch) metal2 stub 0.205 um under the vdd trunk -> KLayout DRC: exactly one marker, M2.b
#   lvs_size_tol   (.patch) C_a of half p 1.5 % wide -> netgen property error (lvs_netgen FAIL), fault-free PASS
set -u
ROOT=$1; STEP=$2
HERE=$(cd "$(dirname "$0")" && pwd)
B=$ROOT/build/qpdac/faults
REP=$ROOT/build/report/faults/qpdac.tsv
PINS="vdd vss vinp vinn vcm voutp voutn soc conv eoc sb sbn t c0 c1"
K=${PDK_ROOT:?}/ihp-sg13g2
MAGIC="magic -dnull -noconsole -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc"
mkdir -p "$B/rows"
row() { printf "%s\tqpdac\t%s\t%s\n" "$1" "$2" "$3" > "$B/rows/$1"; echo "faults: $1 caught_by=$2 $3"; }
# coefficient rows at tt in VIEW that FAIL in a check_spec output
coef_fail() {  # spec.tsv view
    awk -F'\t' -v v="$2" '$3=="tt" && $4==v && ($2=="gain_err_pct"||$2=="inl_lsb"||$2=="dnl_lsb") && $5!="" && $5!="-" && $9=="FAIL" {printf "%s%s", s, $2; s=","}' "$1"
}
coef_run() {  # dir view netlist
    ( cd "$ROOT" && tclsh tools/run_bench.tcl -block qpdac -view "$2" -dut "$3" -corners tt -jobs 1 \
        -out "$1/figures" blocks/qpdac/tb/tb_fault.spice > "$1/run.log" 2>&1 )
    ( cd "$ROOT" && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures "$1/figures" \
        --out "$1/spec.tsv" --block qpdac > "$1/check.log" 2>&1 )
}
CASES=$ROOT/tests/cases/faults/qpdac
FAULTS="cap_unit_sch cap_unit_lay short_lay open_lay spacing_lay lvs_size_tol"
# fault NAME EXT ORIGINAL COPY: COPY = ORIGINAL with the fault's edit (NAME.EXT) applied; 1 (row missed) if it does not apply
fault() {
    if ! sh "$ROOT/tools/signoff/fault_apply.sh" "$CASES/$1.$2" "$3" "$4" > "$B/$1.apply.log" 2>&1; then
        cat "$B/$1.apply.log"; row "$1" "edit:$(head -n 1 "$B/$1.apply.log" | cut -c1-200)" missed; return 1
    fi
}
lay() {  # name: the fault's edit on a copy of the layout script, run in B/name/layout (the fault-free device table)
    d=$B/$1; rm -rf "$d"; mkdir -p "$d/layout"
    fault "$1" patch "$HERE/layout/qpdac.tcl" "$d/qpdac.tcl" || return 1
    ( cd "$d/layout" && QPDAC_TABLE=$HERE/qpdac_devices.tcl $MAGIC "$d/qpdac.tcl" > magic.log 2>&1 )
    test -s "$d/layout/qpdac.gds" || { echo "faults: $1 layout failed (see $d/layout/magic.log)"; row "$1" "layout:no GDS" missed; return 1; }
}
# the LVS of a fault's layout against the fault-free schematic netlists: rows in B/name/lvs.tsv
lvs_run() {  # name
    d=$B/$1
    sh "$ROOT/tools/signoff/blk_lvs.sh" qpdac "$d/layout" "$d/layout/qpdac.gds" "$ROOT/build/qpdac/qpdac.spice" \
        "$ROOT/build/qpdac/qpdac_lvs.spice" "$ROOT/blocks/qpdac/qpdac.sym" "$d/lvs" "$d/lvs.tsv" > "$d/lvs.log" 2>&1
}
lvs() {  # name -> prints the failing LVS checks (empty if LVS passed)
    lvs_run "$1"
    awk -F'\t' '$4=="FAIL"{printf "%s%s", s, $2; s=","}' "$B/$1/lvs.tsv"
}
case $STEP in
sch)
    # 1. schematic: the bank unit CK1A (both halves) 3 % large (w = l = 8 * sqrt(1.03) = 8.119 um)
    rm -f "$B/rows/cap_unit_sch"
    d=$B/cap_unit_sch; rm -rf "$d"; mkdir -p "$d"
    fault cap_unit_sch sed "$ROOT/build/qpdac/qpdac.spice" "$d/qpdac.spice" || exit 1
    printf '.include %s\n.subckt qpdac_cu t b vcm\nxc t b cap_cmim w=8u l=8u\n.ends\n' "$d/qpdac.spice" > "$d/dut.spice"
    coef_run "$d" schematic "$d/dut.spice"
    hit=$(coef_fail "$d/spec.tsv" schematic)
    if [ -n "$hit" ]; then row cap_unit_sch "spec:$hit" caught; else row cap_unit_sch spec missed; fi
    ;;
lay)
    # 2. layout: the same unit 3 % large in a copy of the layout script (the fault-free device table)
    rm -f "$B/rows/cap_unit_lay"
    lay cap_unit_lay || exit 1
    d=$B/cap_unit_lay
    by=$(lvs cap_unit_lay)
    sh "$ROOT/tools/signoff/blk_pex.sh" qpdac "$d/layout" "$d/pex" "$PINS" > "$d/pex.log" 2>&1
    # the reference unit is the good drawn unit of `make pex` (build/qpdac/pex/qpdac_pex_dut.spice minus its include)
    { echo ".include $d/pex/qpdac_pex_c.spice"; grep -v '^\.include' "$ROOT/build/qpdac/pex/qpdac_pex_dut.spice"; } > "$d/dut.spice"
    coef_run "$d" pex "$d/dut.spice"
    hit=$(coef_fail "$d/spec.tsv" pex)
    if [ -n "$by" ] && [ -n "$hit" ]; then row cap_unit_lay "$by,spec(pex):$hit" caught
    else row cap_unit_lay "lvs:[$by] spec(pex):[$hit]" missed; fi
    ;;
other)
    rm -f "$B/rows/short_lay" "$B/rows/open_lay" "$B/rows/spacing_lay" "$B/rows/lvs_size_tol"
    for f in short_lay open_lay; do
        if lay $f; then
            by=$(lvs $f)
            if [ -n "$by" ]; then row $f "$by" caught; else row $f lvs missed; fi
        fi
    done
    if lay spacing_lay; then
        d=$B/spacing_lay
        sh "$ROOT/tools/signoff/blk_drc.sh" qpdac "$d/layout/qpdac.gds" "$d/drc" "$d/drc.tsv" > "$d/drc.log" 2>&1
        if sh "$ROOT/tools/signoff/drc_one_marker.sh" "$d/drc.tsv" "$d/drc" M2.b >> "$d/drc.log" 2>&1; then
            row spacing_lay "drc:M2.b(1)" caught
        else row spacing_lay "drc:$(awk -F'\t' '{print $3}' "$d/drc.tsv" 2>/dev/null)(not one M2.b)" missed; fi
        tail -n 1 "$d/drc.log"
    fi
    # the size fault: netgen's property error (netlists that match otherwise), the fault-free layout passing netgen
    if lay lvs_size_tol; then
        d=$B/lvs_size_tol
        lvs_run lvs_size_tol
        nv=$(awk -F'\t' '$2=="lvs_netgen" {print $4}' "$d/lvs.tsv" 2>/dev/null)
        base=$(awk -F'\t' '$2=="lvs_netgen" {print $4}' "$ROOT/build/report/signoff/qpdac.lvs.tsv" 2>/dev/null)
        if [ "$nv" = FAIL ] && [ "$base" = PASS ] && grep -q -i "match uniquely with property errors" "$d/lvs/netgen.out"; then
            row lvs_size_tol "lvs_netgen:property(baseline=PASS)" caught
        else row lvs_size_tol "lvs_netgen:${nv:-none}(baseline=${base:-none})" missed; fi
    fi
    ;;
report)
    mkdir -p "$(dirname "$REP")"
    printf "fault\tblock\tcaught_by\tverdict\n" > "$REP"
    for f in $FAULTS; do
        if [ -s "$B/rows/$f" ]; then cat "$B/rows/$f" >> "$REP"; else printf "%s\tqpdac\t-\tmissed\n" $f >> "$REP"; fi
    done
    cat "$REP"
    # the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
    tclsh "$ROOT/tools/signoff/blk_figures.tcl" faults "$REP" "$ROOT/build/figures/qpdac/layout/faults.tsv"
    sh "$ROOT/tools/signoff/faults_verdict.sh" "$REP" $FAULTS
    ;;
verdict) sh "$ROOT/tools/signoff/faults_verdict.sh" "$REP" $FAULTS ;;
*) echo "usage: faults.sh ROOT sch|lay|other|report|verdict"; exit 2 ;;
esac
