#!/bin/sh
# Planted faults for ota_fd; each must be caught. Rows "fault block caught_by verdict" -> $ROOT/build/report/faults/ota_fd.tsv
#   spec  : input pair mis-sized (M1/M2 W/L 8u/1u -> 0.8u/10u, 100x smaller W/L: the pair leaves weak inversion,
#           gm and GBW fall by ~3x) -> schematic benches at tt + mc_tt, checker must FAIL a measured row
#   mirror: every current mirror / current source (the devices at L = 8 um: bias, tail, fold sources, bottom
#           sources, CMFB mirrors) at L = 0.5 um, W kept (ratios kept; output resistance and gain fall: slow and a
#           wrong final value) -> tb_settle at tt, both settling rows of the module's read (settle_err_dac,
#           settle_err_read_end) must FAIL
#   short : metal4 bridge vbpc-outn in the layout          -> LVS (netgen and KLayout) must fail
#   open  : via3 of MB1's ibias drain stub removed         -> LVS must fail
#   spacing: metal3 sliver 0.1 um from an outp stub        -> KLayout DRC must report M3.b (absent in the clean layout)
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd); BLK=$ROOT/blocks/ota_fd; B=$ROOT/build/ota_fd/faults
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2; K=$PDK_ROOT/ihp-sg13g2
REP=$ROOT/build/report/faults/ota_fd.tsv
mkdir -p "$B" "$(dirname "$REP")"; printf "fault\tblock\tcaught_by\tverdict\n" > "$REP"
# on every exit: the report's rows as figures fault_<name> (1 caught, 0 missed) for the checker
trap 'tclsh "$ROOT/tools/signoff/blk_figures.tcl" faults "$REP" "$ROOT/build/figures/ota_fd/layout/faults.tsv"' EXIT
row() { printf "%s\tota_fd\t%s\t%s\n" "$1" "$2" "$3" >> "$REP"; echo "fault $1: $2 $3"; }

# --- spec fault -------------------------------------------------------------------------------------------
d=$B/spec; rm -rf "$d"; mkdir -p "$d"
sed -e 's/^  {M1   n fa    inp   tail vss  8    1   4}/  {M1   n fa    inp   tail vss  0.8  10  4}/' \
    -e 's/^  {M2   n fb    inn   tail vss  8    1   4}/  {M2   n fb    inn   tail vss  0.8  10  4}/' \
    "$BLK/ota_fd_devices.tcl" > "$d/ota_fd_devices.tcl"
grep -q "M1   n fa    inp   tail vss  0.8  10" "$d/ota_fd_devices.tcl" || { row pair_missized none missed; exit 1; }
tclsh "$ROOT/tools/gen_sch.tcl" ota_fd "$d/ota_fd_devices.tcl" "$d"
( cd "$d" && xschem -n -s -q -x --rcfile $K/libs.tech/xschem/xschemrc -o . --tcl 'set top_is_subckt 1' ota_fd.sch > /dev/null 2>&1 )
cd "$ROOT"
tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut "$d/ota_fd.spice" -corners tt -jobs 1 -out "$d/figures" \
    $(ls blocks/ota_fd/tb/tb_*.spice | grep -v tb_offset) > "$d/bench.log" 2>&1
tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut "$d/ota_fd.spice" -corners mc_tt -jobs 1 -out "$d/figures/mc" \
    blocks/ota_fd/tb/tb_offset.spice >> "$d/bench.log" 2>&1
build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures "$d/figures" --out "$d/spec.tsv" --block ota_fd > "$d/check.log" 2>&1
# caught only if a row that WAS measured fails (a missing row does not count)
caught=$(awk -F'\t' '$NF=="FAIL" && $5!="" {print $2"@"$3}' "$d/spec.tsv" | sort -u | tr '\n' ' ')
if [ -n "$caught" ]; then row pair_missized "spec:$caught" caught; else row pair_missized none missed; fi

# --- mirror fault: current mirrors at L = 0.5 um, on a copy of the device table ---------------------------
d=$B/mirror; rm -rf "$d"; mkdir -p "$d"
awk '/^  \{/ && $8 == "8" { $8 = "0.5"; print "  " $0; next } { print }' "$BLK/ota_fd_devices.tcl" > "$d/ota_fd_devices.tcl"
n=$(awk '/^  \{/ && $8 == "0.5"' "$d/ota_fd_devices.tcl" | wc -l)
if [ "$n" -eq 0 ]; then row mirror_short_l none missed; exit 1; fi
echo "fault mirror_short_l: $n devices at L = 0.5 um"
tclsh "$ROOT/tools/gen_sch.tcl" ota_fd "$d/ota_fd_devices.tcl" "$d"
( cd "$d" && xschem -n -s -q -x --rcfile $K/libs.tech/xschem/xschemrc -o . --tcl 'set top_is_subckt 1' ota_fd.sch > /dev/null 2>&1 )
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

# --- layout faults ----------------------------------------------------------------------------------------
for f in short open spacing; do
    d=$B/$f; rm -rf "$d"; mkdir -p "$d"
    ( cd "$d" && OTA_FD_DIR=$BLK OTA_FD_FAULT=$f magic -dnull -noconsole -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc \
        "$BLK/layout/ota_fd.tcl" > magic.log 2>&1 )
    if [ $f = spacing ]; then
        sh "$ROOT/tools/signoff/blk_drc.sh" ota_fd "$d/ota_fd.gds" "$d/drc" "$d/signoff.tsv" > /dev/null 2>&1
        n=$(grep -c "<category>'M3.b'</category>" "$d"/drc/*_full.lyrdb 2>/dev/null)
        if [ "${n:-0}" -gt 0 ]; then row metal3_spacing "drc:M3.b($n)" caught; else row metal3_spacing none missed; fi
    else
        if sh "$ROOT/tools/signoff/blk_lvs.sh" ota_fd "$d" "$d/ota_fd.gds" "$ROOT/build/ota_fd/ota_fd.spice" \
              "$ROOT/build/ota_fd/ota_fd_lvs.spice" "$BLK/ota_fd.sym" "$d/lvs" "$d/signoff.tsv" > /dev/null 2>&1; then
            row net_$f none missed
        else
            by=$(awk -F'\t' '$4=="FAIL"{print $2}' "$d/signoff.tsv" | tr '\n' ',' | sed 's/,$//')
            row net_$f "$by" caught
        fi
    fi
done
! grep -q "	missed$" "$REP"
