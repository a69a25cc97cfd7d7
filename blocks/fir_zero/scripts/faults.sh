#!/bin/bash
# Planted fault of fir_zero (the brief's): a mis-sized C4 unit moves a notch. In a COPY of the bench netlist the
# bank bit-0 unit of the qpdac (XCK0p and XCK0n, one C_u per half) is drawn 2 % large (w = l = 8.08 um for 8 um).
# tb_coeffs_fault runs the impulse bench with code 249 (the paper's z1: bank 3, so it uses that unit). Caught when
# a_err_lsb fails its limit for 249; the row names the notch that moves (from the measured c1/c0:
# f = fs acos(-a/2) / 2 pi, fs = 16 kHz).
#   bash scripts/faults.sh           (from blocks/fir_zero, after `make netlist seq`)
# Row "fault block caught_by verdict" in build/report/faults/fir_zero.tsv.
set -u
cd "$(dirname "$0")/.."
ROOT=$(cd ../.. && pwd); B=$ROOT/build; CELL=fir_zero
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
F=$B/$CELL/faults; OUT=$B/report/faults/$CELL.tsv
rm -rf "$F"; mkdir -p "$F" "$(dirname "$OUT")"
printf 'fault\tblock\tcaught_by\tverdict\n' > "$OUT"
DUT=$B/$CELL/netlist/$CELL.spice
sed -E 's/^(XCK0[pn] .*cap_cmim) w=8\.0e-6 l=8\.0e-6/\1 w=8.08e-6 l=8.08e-6/' "$DUT" > "$F/c4_unit.spice"
n=$(grep -cE '^XCK0[pn] .*w=8\.08e-6 l=8\.08e-6' "$F/c4_unit.spice")
if [ "$n" != 2 ]; then
    echo "faults: the C4 unit edit applied $n times (expected 2: XCK0p, XCK0n)"
    printf 'c4_unit_2pct\t%s\tedit\tmissed\n' $CELL >> "$OUT"; exit 1
fi
( cd "$ROOT" && tclsh tools/run_bench.tcl -block $CELL -view fault_c4_unit -dut "$F/c4_unit.spice" -corners tt \
    -jobs 1 -out "$F" blocks/$CELL/tb/tb_coeffs_fault.spice > "$F/run.log" 2>&1 )
LOG=$F/$CELL/fault_c4_unit/tb_coeffs_fault/tt/log
lim=$(awk -F'\t' '$1=="fir_zero" && $2=="a_err_lsb" {print $5}' "$ROOT/spec/spec.tsv")
row=$("$B/venv/bin/python" - "$LOG" "$lim" <<'EOF'
import math, os, re, sys
log, lim = sys.argv[1], float(sys.argv[2])
text = open(log, errors="replace").read() if os.path.exists(log) else ""
w = {int(m[1]): (float(m[2]), float(m[3])) for m in
     re.finditer(r"^INFO word (\d+) a_prog (\S+) a_meas (\S+) ", text, re.M)}
if 249 not in w or re.search(r"^ERROR ", text, re.M):
    print("no figures (bench failed)\tmissed"); sys.exit()
f = lambda a: 16000 * math.acos(-a / 2) / (2 * math.pi)
e = {c: (am - ap) * 64 for c, (ap, am) in w.items()}
ap, am = w[249]
verdict = "caught" if abs(e[249]) > lim else "missed"
print(f"a_err_lsb(249)={e[249]:+.3f} (limit {lim:g}): the notch of z1 (code 249) moves {f(ap):.1f} -> {f(am):.1f} Hz"
      f"\t{verdict}")
EOF
)
printf 'c4_unit_2pct\t%s\t%s\n' $CELL "$row" >> "$OUT"
cat "$OUT"
