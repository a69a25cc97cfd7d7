#!/bin/sh
# Planted faults of qpdac: each must be caught by the check named beside it.
#   sh faults.sh ROOT STEP     (called by the Makefile; ROOT = absolute repository root)
# STEP = sch | lay | other  run one group (make runs them in parallel with the benches); report: write the table
# ROOT/build/report/faults/qpdac.tsv (fault block caught_by verdict, caught | missed) from the groups' rows and exit 0
# only if every fault was caught.
#   cap_unit_sch   schematic netlist COPY with the bank unit CK1A 3 % large in area in both halves (a mis-sized unit
#                  of the device table; one half alone moves the differential charge by half as much)
#                  -> coefficient rows (gain/INL, tt, tb_fault: codes 0 128 255) FAIL
#   cap_unit_lay   layout script COPY with the same unit 3 % large -> LVS (netgen and KLayout) fails AND, extracted
#                  (Magic C) and simulated with tb_fault, the coefficient rows FAIL
#   short_lay      metal2 strap across the vinp and vcm trunks -> LVS
#   open_lay       voutp trunk cut between its pin and its tracks -> LVS
#   spacing_lay    metal2 stub 0.1 um from the vdd trunk -> DRC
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
lay() {  # name script fault
    d=$B/$1; rm -rf "$d"; mkdir -p "$d/layout"
    ( cd "$d/layout" && QPDAC_FAULT=$3 $MAGIC "$2" > magic.log 2>&1 )
    test -s "$d/layout/qpdac.gds" || { echo "faults: $1 layout failed (see $d/layout/magic.log)"; return 1; }
}
lvs() {  # name -> prints the failing LVS checks (empty if LVS passed)
    d=$B/$1
    sh "$ROOT/tools/signoff/blk_lvs.sh" qpdac "$d/layout" "$d/layout/qpdac.gds" "$ROOT/build/qpdac/qpdac.spice" \
        "$ROOT/build/qpdac/qpdac_lvs.spice" "$HERE/qpdac.sym" "$d/lvs" "$d/lvs.tsv" > "$d/lvs.log" 2>&1
    awk -F'\t' '$4=="FAIL"{printf "%s%s", s, $2; s=","}' "$d/lvs.tsv"
}
case $STEP in
sch)
    # 1. schematic: the bank unit CK1A (both halves) 3 % large (w = l = 8 * sqrt(1.03) = 8.119 um)
    d=$B/cap_unit_sch; rm -rf "$d"; mkdir -p "$d"
    sed -e 's/^\(XCK1A[pn] .* cap_cmim\) w=8.0e-6 l=8.0e-6/\1 w=8.119e-6 l=8.119e-6/' "$ROOT/build/qpdac/qpdac.spice" > "$d/qpdac.spice"
    if cmp -s "$ROOT/build/qpdac/qpdac.spice" "$d/qpdac.spice"; then echo "faults: the cap edit did not apply"; row cap_unit_sch edit missed; exit 1; fi
    printf '.include %s\n.subckt qpdac_cu t b vcm\nxc t b cap_cmim w=8u l=8u\n.ends\n' "$d/qpdac.spice" > "$d/dut.spice"
    coef_run "$d" schematic "$d/dut.spice"
    hit=$(coef_fail "$d/spec.tsv" schematic)
    if [ -n "$hit" ]; then row cap_unit_sch "spec:$hit" caught; else row cap_unit_sch spec missed; fi
    ;;
lay)
    # 2. layout: the same unit 3 % large in a copy of the layout script (sourcing the real device table)
    mkdir -p "$B"
    sed -e 's/^\(    lassign \$d nm t plus minus w l\)$/\1\n    if {[string match CK1A? $nm]} { set w [expr {$w*sqrt(1.03)}]; set l $w }/' \
        -e "s#\"\$here/../qpdac_devices.tcl\"#\"$HERE/qpdac_devices.tcl\"#" "$HERE/layout/qpdac.tcl" > "$B/qpdac_capfault.tcl"
    grep -q 'sqrt(1.03)' "$B/qpdac_capfault.tcl" || { echo "faults: the layout cap edit did not apply"; row cap_unit_lay edit missed; exit 1; }
    lay cap_unit_lay "$B/qpdac_capfault.tcl" none || { row cap_unit_lay layout missed; exit 1; }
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
    for f in short open; do
        if lay ${f}_lay "$HERE/layout/qpdac.tcl" $f; then
            by=$(lvs ${f}_lay)
            if [ -n "$by" ]; then row ${f}_lay "$by" caught; else row ${f}_lay lvs missed; fi
        else row ${f}_lay layout missed; fi
    done
    if lay spacing_lay "$HERE/layout/qpdac.tcl" spacing; then
        d=$B/spacing_lay
        if sh "$ROOT/tools/signoff/blk_drc.sh" qpdac "$d/layout/qpdac.gds" "$d/drc" "$d/drc.tsv" > "$d/drc.log" 2>&1; then
            row spacing_lay drc missed
        else row spacing_lay drc caught; fi
    else row spacing_lay layout missed; fi
    ;;
report)
    mkdir -p "$(dirname "$REP")"
    printf "fault\tblock\tcaught_by\tverdict\n" > "$REP"
    for f in cap_unit_sch cap_unit_lay short_lay open_lay spacing_lay; do
        if [ -s "$B/rows/$f" ]; then cat "$B/rows/$f" >> "$REP"; else printf "%s\tqpdac\t-\tmissed\n" $f >> "$REP"; fi
    done
    cat "$REP"
    # the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
    tclsh "$ROOT/tools/signoff/blk_figures.tcl" faults "$REP" "$ROOT/build/figures/qpdac/layout/faults.tsv"
    n=$(grep -c "	caught$" "$REP")
    echo "faults: $n of 5 caught -> $REP"
    [ "$n" = 5 ]
    ;;
*) echo "usage: faults.sh ROOT sch|lay|other|report"; exit 2 ;;
esac
