#!/bin/sh
# Planted faults of qpdac: each must be caught by the check named beside it.
#   sh faults.sh ROOT          (called by `make faults`; ROOT = absolute repository root)
# Writes ROOT/build/report/faults/qpdac.tsv with rows: fault block caught_by verdict (CAUGHT | MISSED).
#   cap_unit_sch   schematic netlist COPY with the bank unit CK1A 3 % large in area -> spec check (gain/INL/DNL, tt)
#   cap_unit_lay   layout script COPY with the bank unit CK1A 3 % large                -> LVS (netgen and KLayout)
#   short_lay      metal2 strap across the vin and vcm trunks                            -> LVS
#   open_lay       vout trunk cut between its pin and its tracks                          -> LVS
#   spacing_lay    metal2 stub 0.1 um from the vdd trunk                                  -> DRC
set -u
ROOT=$1
HERE=$(cd "$(dirname "$0")" && pwd)
B=$ROOT/build/qpdac/faults
REP=$ROOT/build/report/faults/qpdac.tsv
K=${PDK_ROOT:?}/ihp-sg13g2
MAGIC="magic -dnull -noconsole -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc"
rm -rf "$B"; mkdir -p "$B" "$(dirname "$REP")"
printf "fault\tblock\tcaught_by\tverdict\n" > "$REP"
row() { printf "%s\tqpdac\t%s\t%s\n" "$1" "$2" "$3" >> "$REP"; echo "faults: $1 caught_by=$2 $3"; }
missed=0

# 1. schematic: a bank unit 3 % large (w = l = 8 * sqrt(1.03) = 8.119 um)
mkdir -p "$B/cap_unit_sch"
sed -e 's/^\(XCK1A .* cap_cmim\) w=8.0e-6 l=8.0e-6/\1 w=8.119e-6 l=8.119e-6/' "$ROOT/build/qpdac/qpdac.spice" \
    > "$B/cap_unit_sch/qpdac.spice"
if cmp -s "$ROOT/build/qpdac/qpdac.spice" "$B/cap_unit_sch/qpdac.spice"; then echo "faults: the cap edit did not apply"; exit 2; fi
( cd "$ROOT" && tclsh tools/run_bench.tcl -block qpdac -view schematic -dut "$B/cap_unit_sch/qpdac.spice" -corners tt \
    -jobs 1 -out "$B/cap_unit_sch/figures" blocks/qpdac/tb/tb_codes.spice > "$B/cap_unit_sch/run.log" 2>&1 )
( cd "$ROOT" && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures "$B/cap_unit_sch/figures" \
    --out "$B/cap_unit_sch/spec.tsv" --block qpdac > "$B/cap_unit_sch/check.log" 2>&1 )
# caught if a coefficient row (gain_err_pct, inl_lsb, dnl_lsb) measured at tt in the schematic view FAILs
hit=$(awk -F'\t' '$3=="tt" && $4=="schematic" && ($2=="gain_err_pct"||$2=="inl_lsb"||$2=="dnl_lsb") && $5!="" && $5!="-" && $9=="FAIL" {printf "%s%s", s, $2; s=","}' "$B/cap_unit_sch/spec.tsv")
if [ -n "$hit" ]; then row cap_unit_sch "spec:$hit" CAUGHT; else row cap_unit_sch "spec" MISSED; missed=1; fi

# layout faults: a copy of the layout script / a fault switch, built in its own folder, then LVS or DRC
lay() {  # name script fault
    d=$B/$1; mkdir -p "$d/layout"
    ( cd "$d/layout" && QPDAC_FAULT=$3 $MAGIC "$2" > magic.log 2>&1 )
    test -s "$d/layout/qpdac.gds" || { echo "faults: $1 layout failed (see $d/layout/magic.log)"; return 1; }
}
# 2. layout: the same unit 3 % large
sed -e 's/^\(    lassign \$d nm t plus minus w l\)$/\1\n    if {$nm eq "CK1A"} { set w [expr {$w*sqrt(1.03)}]; set l $w }/' \
    "$HERE/layout/qpdac.tcl" > "$B/qpdac_capfault.tcl"
grep -q 'sqrt(1.03)' "$B/qpdac_capfault.tcl" || { echo "faults: the layout cap edit did not apply"; exit 2; }
# the copy sources the table from the real block folder
sed -i "s#\"\$here/../qpdac_devices.tcl\"#\"$HERE/qpdac_devices.tcl\"#" "$B/qpdac_capfault.tcl"
lvsrow() {  # name
    d=$B/$1
    if sh "$ROOT/tools/signoff/blk_lvs.sh" qpdac "$d/layout" "$d/layout/qpdac.gds" "$ROOT/build/qpdac/qpdac.spice" \
        "$ROOT/build/qpdac/qpdac_lvs.spice" "$d/lvs" "$d/lvs.tsv" > "$d/lvs.log" 2>&1; then
        row "$1" lvs MISSED; missed=1
    else
        by=$(awk -F'\t' '$4=="FAIL"{printf "%s%s", s, $2; s=","}' "$d/lvs.tsv")
        row "$1" "$by" CAUGHT
    fi
}
lay cap_unit_lay "$B/qpdac_capfault.tcl" none && lvsrow cap_unit_lay
lay short_lay "$HERE/layout/qpdac.tcl" short && lvsrow short_lay
lay open_lay "$HERE/layout/qpdac.tcl" open && lvsrow open_lay
# 5. spacing -> DRC
if lay spacing_lay "$HERE/layout/qpdac.tcl" spacing; then
    d=$B/spacing_lay
    if sh "$ROOT/tools/signoff/blk_drc.sh" qpdac "$d/layout/qpdac.gds" "$d/drc" "$d/drc.tsv" > "$d/drc.log" 2>&1; then
        row spacing_lay drc_klayout MISSED; missed=1
    else
        row spacing_lay drc_klayout CAUGHT
    fi
fi
n=$(grep -c CAUGHT "$REP")
echo "faults: $n of 5 caught -> $REP"
[ "$missed" = 0 ] && [ "$n" = 5 ]
