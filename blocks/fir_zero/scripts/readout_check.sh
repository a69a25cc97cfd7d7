#!/bin/bash
# The coefficient read-out on unequal hold-capacitor paths. In a COPY of the bench netlist the hold capacitor H0
# (XH0p and XH0n) is drawn 0.5 % large (w = l = 8.02 um for 8 um): the three paths then give different output
# offsets, as mismatch and an extracted netlist do. tb_coeffs_ext (code 249) at tt reads c0..c3 by both methods in
# one run: the impulse pair at one position mod 3 (the figures) and the single impulse against the base line one
# sample before it (the second method). The two palin_err must agree within 2e-4 (a fifth of the palin_err limit)
# on this copy, or the single-impulse read-out is wrong where paths differ.
#   bash scripts/readout_check.sh        (from blocks/fir_zero, after `make netlist seq`): the copy, its run, the verdict
#   bash scripts/readout_check.sh LOG    the verdict on a tb_coeffs_ext log only (the gate's planted cases)
# Writes build/fir_zero/readout/readout.tsv (method, a_err_lsb, palin_err) and prints the verdict; exit 1 when the
# edit does not apply or the log has no figures (an ERROR line, no INFO word 249 line with both read-outs), 3 when
# the methods disagree.
set -u
cd "$(dirname "$0")/.."
ROOT=$(cd ../.. && pwd); B=$ROOT/build; CELL=fir_zero
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
F=$B/$CELL/readout
if [ $# -ge 1 ]; then
    LOG=$(cd "$ROOT" && realpath -m "$1"); mkdir -p "$F"; rm -f "$F/readout.tsv"
else
    rm -rf "$F"; mkdir -p "$F"
    DUT=$B/$CELL/netlist/$CELL.spice
    sed -E 's/^(XH0[pn] .*cap_cmim) w=8u l=8u/\1 w=8.02u l=8.02u/' "$DUT" > "$F/hold_cap.spice"
    n=$(grep -cE '^XH0[pn] .*w=8\.02u l=8\.02u' "$F/hold_cap.spice")
    if [ "$n" != 2 ]; then echo "readout_check: the hold-capacitor edit applied $n times (expected 2: XH0p, XH0n)" >&2; exit 1; fi
    ( cd "$ROOT" && tclsh tools/run_bench.tcl -block $CELL -view hold_cap -dut "$F/hold_cap.spice" -corners tt \
        -jobs 1 -out "$F" blocks/$CELL/tb/tb_coeffs_ext.spice > "$F/run.log" 2>&1 )
    LOG=$F/$CELL/hold_cap/tb_coeffs_ext/tt/log
fi
"$B/venv/bin/python" - "$LOG" "$F/readout.tsv" <<'EOF'
import os, re, sys
log, out = sys.argv[1], sys.argv[2]
if not os.path.isfile(log):
    sys.exit(f"readout_check: no log {log}: no verdict")
t = open(log, errors="replace").read()
if re.search(r"^ERROR ", t, re.M):
    sys.exit(f"readout_check: {log}: the bench stopped (ERROR line): no verdict")
m = re.search(r"^INFO word 249 .* at (\d+) pair a_err (\S+) palin (\S+) single a_err (\S+) palin (\S+) base", t, re.M)
if not m:
    sys.exit(f"readout_check: {log}: no INFO word 249 line with both read-outs: no verdict")
at, pa, pp, sa, sp = int(m[1]), *(float(v) for v in m.groups()[1:])
with open(out, "w") as f:
    f.write("method\ta_err_lsb\tpalin_err\n")
    f.write(f"pair (samples {at}, {at + 3})\t{pa:.4f}\t{pp:.3e}\nsingle (base line sample {at - 1})\t{sa:.4f}\t{sp:.3e}\n")
d = abs(pp - sp)
print(f"code 249 ({log}): palin_err pair {pp:.3e}, single {sp:.3e} (difference {d:.1e},"
      f" limit 2e-4); a_err_lsb pair {pa:+.4f}, single {sa:+.4f}")
sys.exit(0 if d <= 2e-4 else 3)
EOF
