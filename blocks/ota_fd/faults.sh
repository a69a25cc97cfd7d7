#!/bin/sh
# Planted faults for ota_fd; each must be caught. Rows "fault block caught_by verdict" -> $ROOT/build/report/faults/ota_fd.tsv
# Each fault is an edit under tests/cases/faults/ota_fd/ (its first lines say what it does) applied to a COPY of a
# design file in build/ota_fd/faults/<fault>/ (tools/signoff/fault_apply.sh); the flow then runs on that copy. An
# edit that does not apply, or applies to nothing, makes its row missed. Run after `make netlist layout lvs` (the
# lvs_size_tol fault counts against the fault-free layout's netgen row).
#   pair_missized   (pair_missized.patch, device table)  -> schematic benches at tt + mc_tt: a measured row must FAIL
#   mirror_short_l  (mirror_short_l.patch, device table) -> tb_settle at tt: settle_err_dac and settle_err_read_end FAIL
#   net_short       (net_short.patch, layout script)     -> LVS (netgen and KLayout) must fail
#   net_open        (net_open.patch, layout script)      -> LVS must fail
#   metal3_spacing  (metal3_spacing.patch, layout script) -> KLayout DRC: exactly one marker, category M3.b
#   lvs_size_tol    (lvs_size_tol.patch, layout script)  -> netgen: property error (lvs_netgen FAIL), fault-free PASS
# The verdict: tools/signoff/faults_verdict.sh (every fault above in the report once, each caught).
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd); BLK=$ROOT/blocks/ota_fd; B=$ROOT/build/ota_fd/faults
CASES=$ROOT/tests/cases/faults/ota_fd; SIG=$ROOT/tools/signoff
FAULTS="pair_missized mirror_short_l net_short net_open metal3_spacing lvs_size_tol"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2; K=$PDK_ROOT/ihp-sg13g2
REP=$ROOT/build/report/faults/ota_fd.tsv
mkdir -p "$B" "$(dirname "$REP")"; printf "fault\tblock\tcaught_by\tverdict\n" > "$REP"
# on every exit: the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
trap 'tclsh "$SIG/blk_figures.tcl" faults "$REP" "$ROOT/build/figures/ota_fd/layout/faults.tsv"' EXIT
row() { printf "%s\tota_fd\t%s\t%s\n" "$1" "$2" "$3" >> "$REP"; echo "fault $1: $2 $3"; }
# fault NAME ORIGINAL: a fresh folder B/NAME and in it the copy of ORIGINAL with the fault's edit applied; 1 (and the
# row missed) when the edit does not apply
fault() {
    d=$B/$1; rm -rf "$d"; mkdir -p "$d"
    if ! sh "$SIG/fault_apply.sh" "$CASES/$1.patch" "$2" "$d/$(basename "$2")" > "$d/apply.log" 2>&1; then
        cat "$d/apply.log"; row "$1" "edit:$(head -n 1 "$d/apply.log" | cut -c1-200)" missed; return 1
    fi
}
# the LVS of a fault's layout in DIR against the fault-free schematic netlists: rows in DIR/signoff.tsv
lvs() {
    sh "$SIG/blk_lvs.sh" ota_fd "$1" "$1/ota_fd.gds" "$ROOT/build/ota_fd/ota_fd.spice" \
        "$ROOT/build/ota_fd/ota_fd_lvs.spice" "$BLK/ota_fd.sym" "$1/lvs" "$1/signoff.tsv"
}
# a layout copy's Magic run in its folder
magic_run() {
    ( cd "$1" && OTA_FD_DIR=$BLK magic -dnull -noconsole -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc \
        "$1/ota_fd.tcl" > magic.log 2>&1 )
    test -s "$1/ota_fd.gds"
}
# a device-table copy's schematic and netlist in its folder
netlist_copy() {
    tclsh "$ROOT/tools/gen_sch.tcl" ota_fd "$1/ota_fd_devices.tcl" "$1"
    ( cd "$1" && xschem -n -s -q -x --rcfile $K/libs.tech/xschem/xschemrc -o . --tcl 'set top_is_subckt 1' ota_fd.sch > /dev/null 2>&1 )
}
cd "$ROOT"

# --- pair_missized: the input pair W/L 100 times smaller, in a copy of the device table ---------------------
if fault pair_missized "$BLK/ota_fd_devices.tcl"; then
    netlist_copy "$d"
    tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut "$d/ota_fd.spice" -corners tt -jobs 1 -out "$d/figures" \
        $(ls blocks/ota_fd/tb/tb_*.spice | grep -v tb_offset) > "$d/bench.log" 2>&1
    tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut "$d/ota_fd.spice" -corners mc_tt -jobs 1 -out "$d/figures/mc" \
        blocks/ota_fd/tb/tb_offset.spice >> "$d/bench.log" 2>&1
    build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures "$d/figures" --out "$d/spec.tsv" --block ota_fd > "$d/check.log" 2>&1
    # caught only if a row that WAS measured fails (a missing row does not count)
    caught=$(awk -F'\t' '$NF=="FAIL" && $5!="" {print $2"@"$3}' "$d/spec.tsv" | sort -u | tr '\n' ' ')
    if [ -n "$caught" ]; then row pair_missized "spec:$caught" caught; else row pair_missized none missed; fi
fi

# --- mirror_short_l: the current mirrors at L = 0.5 um, in a copy of the device table ---------------------
if fault mirror_short_l "$BLK/ota_fd_devices.tcl"; then
    echo "fault mirror_short_l: $(awk '/^  \{/ && $8 == "0.5"' "$d/ota_fd_devices.tcl" | wc -l) devices at L = 0.5 um"
    netlist_copy "$d"
    tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut "$d/ota_fd.spice" -corners tt -jobs 1 -out "$d/figures" \
        blocks/ota_fd/tb/tb_settle.spice > "$d/bench.log" 2>&1
    build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures "$d/figures" --out "$d/spec.tsv" --block ota_fd > "$d/check.log" 2>&1
    caught=$(awk -F'\t' '$NF=="FAIL" && $5!="" {print $2"@"$3"="$5}' "$d/spec.tsv" | sort -u | tr '\n' ' ')
    if grep -q "^ota_fd	settle_err_dac	tt	schematic	[^	]*	.*	FAIL$" "$d/spec.tsv" &&
       grep -q "^ota_fd	settle_err_read_end	tt	schematic	[^	]*	.*	FAIL$" "$d/spec.tsv"; then
        row mirror_short_l "spec:$caught" caught
    else
        row mirror_short_l "spec:${caught:-none}" missed
    fi
fi

# --- layout faults, each in a copy of the layout script -----------------------------------------------------
for f in net_short net_open; do
    fault $f "$BLK/layout/ota_fd.tcl" || continue
    if ! magic_run "$d"; then row $f "layout:no GDS" missed; continue; fi
    if lvs "$d" > "$d/lvs.log" 2>&1; then
        row $f "lvs:PASS" missed
    else
        by=$(awk -F'\t' '$4=="FAIL"{print $2}' "$d/signoff.tsv" | tr '\n' ',' | sed 's/,$//')
        if [ -n "$by" ]; then row $f "$by" caught; else row $f "lvs:no row" missed; fi
    fi
done
if fault metal3_spacing "$BLK/layout/ota_fd.tcl"; then
    if magic_run "$d"; then
        sh "$SIG/blk_drc.sh" ota_fd "$d/ota_fd.gds" "$d/drc" "$d/drc.tsv" > "$d/drc.log" 2>&1
        one=$(sh "$SIG/drc_one_marker.sh" "$d/drc.tsv" "$d/drc" M3.b); rc=$?
        echo "$one"
        n=$(awk -F'\t' '{print $3}' "$d/drc.tsv" 2>/dev/null)
        if [ $rc = 0 ]; then row metal3_spacing "drc:M3.b(1)" caught; else row metal3_spacing "drc:${n:-none}(not one M3.b)" missed; fi
    else row metal3_spacing "layout:no GDS" missed; fi
fi
if fault lvs_size_tol "$BLK/layout/ota_fd.tcl"; then
    base=$(awk -F'\t' '$2=="lvs_netgen" {print $4}' "$ROOT/build/report/signoff/ota_fd.lvs.tsv" 2>/dev/null)
    if ! magic_run "$d"; then row lvs_size_tol "layout:no GDS" missed
    else
        lvs "$d" > "$d/lvs.log" 2>&1
        nv=$(awk -F'\t' '$2=="lvs_netgen" {print $4}' "$d/signoff.tsv" 2>/dev/null)
        # the property error, on netlists that match otherwise
        if [ "$nv" = FAIL ] && [ "$base" = PASS ] && grep -q -i "match uniquely with property errors" "$d/lvs/netgen.out"; then
            row lvs_size_tol "lvs_netgen:property(baseline=PASS)" caught
        else
            row lvs_size_tol "lvs_netgen:${nv:-none}(baseline=${base:-none})" missed
        fi
    fi
fi
sh "$SIG/faults_verdict.sh" "$REP" $FAULTS
