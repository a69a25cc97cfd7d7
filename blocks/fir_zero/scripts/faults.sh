#!/bin/bash
# Planted fault of fir_zero (the requirements'): a mis-sized C4 unit moves a notch. The edit
# tests/cases/faults/fir_zero/c4_unit.sed, applied to a COPY of the bench netlist (tools/signoff/fault_apply.sh), draws
# the bank bit-0 unit of the qpdac (XCK0p and XCK0n, one C_u per half) 2 % large (w = l = 8.08 um for 8 um); an edit
# that does not apply (or changes another number of lines) makes the row missed.
#   bash scripts/faults.sh              (from blocks/fir_zero, after `make netlist seq`; CI): tb_coeffs_fault, the
#       impulse bench with code 249 (the paper's z1: bank 3, so it uses that unit). Caught when a_err_lsb fails its
#       limit for 249; the row names the notch that moves (from the measured c1/c0: f = fs acos(-a/2) / 2 pi,
#       fs = 16 kHz). Writes the report anew.
#   bash scripts/faults.sh fs GOOD_LOG  (make full): tb_notch_fault, the full-scale step of tb_notch with code 249,
#       gives the realised notch at full scale (the zero of c0 + c1 z^-1 + c2 z^-2). Caught when its position
#       against the programmed notch fails notch_pos_err; the row names the move in Hz from the fault-free realised
#       notch of GOOD_LOG (tb_notch_249 at tt). Appends its row to the report.
# Rows "fault block caught_by verdict" in build/report/faults/fir_zero.tsv; the verdict, tools/signoff/faults_verdict.sh:
# the report holds c4_unit_2pct (and, after fs, c4_unit_2pct_fs) once each, caught.
set -u
cd "$(dirname "$0")/.."
ROOT=$(cd ../.. && pwd); B=$ROOT/build; CELL=fir_zero
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
F=$B/$CELL/faults; OUT=$B/report/faults/$CELL.tsv
MODE=${1:-coeffs}
if [ "$MODE" = fs ]; then
    GOOD=${2:?faults.sh fs: give the fault-free tb_notch_249 log}
    F=$F/fs; NAME=c4_unit_2pct_fs; BENCH=tb_notch_fault; ROW=notch_pos_err
else
    NAME=c4_unit_2pct; BENCH=tb_coeffs_fault; ROW=a_err_lsb
    rm -rf "$F"; mkdir -p "$(dirname "$OUT")"
    printf 'fault\tblock\tcaught_by\tverdict\n' > "$OUT"
fi
rm -rf "$F"; mkdir -p "$F"
# on every exit: the report's rows as figures fault_<name> (1 caught, 0 missed, view layout: the sign-off rows) for
# the checker, under build/figures/fir_zero_runs (which `make ci` clears first)
trap 'tclsh "$ROOT/tools/signoff/blk_figures.tcl" faults "$OUT" "$B/figures/fir_zero_runs/faults/faults.tsv"' EXIT
DUT=$B/$CELL/netlist/$CELL.spice
if ! sh "$ROOT/tools/signoff/fault_apply.sh" "$ROOT/tests/cases/faults/$CELL/c4_unit.sed" "$DUT" "$F/c4_unit.spice" > "$F/apply.log" 2>&1; then
    cat "$F/apply.log"
    printf '%s\t%s\tedit\tmissed\n' $NAME $CELL >> "$OUT"; exit 1
fi
( cd "$ROOT" && tclsh tools/run_bench.tcl -block $CELL -view fault_c4_unit -dut "$F/c4_unit.spice" -corners tt \
    -jobs 1 -out "$F" blocks/$CELL/tb/$BENCH.spice > "$F/run.log" 2>&1 )
LOG=$F/$CELL/fault_c4_unit/$BENCH/tt/log
lim=$(awk -F'\t' -v r=$ROW '$1=="fir_zero" && $2==r {print $5}' "$ROOT/spec/spec.tsv")
row=$("$B/venv/bin/python" - "$MODE" "$LOG" "$lim" "${GOOD:-}" <<'EOF'
import math, os, re, sys
mode, log, lim, good = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
hz_a = lambda a: 16000 * math.acos(-a / 2) / (2 * math.pi)
hz_th = lambda th: 16000 * th / (2 * math.pi)
def text(path):
    t = open(path, errors="replace").read() if os.path.exists(path) else ""
    return "" if re.search(r"^ERROR ", t, re.M) else t
def theta(path):
    m = re.search(r"^INFO code 249 theta_prog (\S+) theta_tone (\S+)$", text(path), re.M)
    return (float(m[1]), float(m[2])) if m else None
if mode == "fs":
    f, g = theta(log), theta(good)
    if f is None or g is None:
        print(f"no figures ({'fault bench' if f is None else 'fault-free ' + good} failed)\tmissed"); sys.exit()
    pos = (f[1] / f[0] - 1) * 100
    print(f"notch_pos_err(249, full scale)={pos:+.3f} % (limit {lim:g}): the realised notch of z1 (code 249) moves "
          f"{hz_th(g[1]):.1f} -> {hz_th(f[1]):.1f} Hz ({hz_th(f[1]) - hz_th(g[1]):+.1f} Hz; programmed "
          f"{hz_th(f[0]):.1f} Hz)\t{'caught' if abs(pos) > lim else 'missed'}")
else:
    w = {int(m[1]): (float(m[2]), float(m[3])) for m in
         re.finditer(r"^INFO word (\d+) a_prog (\S+) a_meas (\S+) ", text(log), re.M)}
    if 249 not in w:
        print("no figures (bench failed)\tmissed"); sys.exit()
    ap, am = w[249]
    e = (am - ap) * 64
    print(f"a_err_lsb(249)={e:+.3f} (limit {lim:g}): the notch of z1 (code 249) moves {hz_a(ap):.1f} -> "
          f"{hz_a(am):.1f} Hz\t{'caught' if abs(e) > lim else 'missed'}")
EOF
)
printf '%s\t%s\t%s\n' $NAME $CELL "$row" >> "$OUT"
cat "$OUT"
if [ "$MODE" = fs ]; then WANT="c4_unit_2pct c4_unit_2pct_fs"; else WANT=c4_unit_2pct; fi
sh "$ROOT/tools/signoff/faults_verdict.sh" "$OUT" $WANT
