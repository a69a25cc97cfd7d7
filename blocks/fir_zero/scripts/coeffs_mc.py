"""The fir_zero Monte Carlo gathered: the runs of tb_coeffs_mc (corner mc_tt, one mismatch draw per run from seed
SEED + k), each with c0..c3 of its words from impulse pairs.

  python blocks/fir_zero/scripts/coeffs_mc.py --runs N --seed SEED --logs DIR [--words 249,108] [--report TSV] OUT

Run k's log is DIR/run-k/fir_zero/schematic/tb_coeffs_mc/mc_tt/log; it prints, per word, a line
`MC seed S INFO word W a_prog .. a_meas .. c0 .. c1 .. c2 .. c3 .. at P pair a_err X palin Y single a_err X' palin Y'
base ..`. A run counts as failed when its log is missing, holds an ERROR line (no operating point, a transient that
stopped, no sequencer), names another seed than SEED + k, or lacks a word: it is counted, never skipped. Written to
OUT (figure-file columns, block fir_zero, bench tb_coeffs_mc, corner mc_tt):
  palin_err_mc     the largest |c2 - c0|/c0 (pair read-out) over the runs and the words
  a_err_sigma_lsb  the largest over the words of the sample standard deviation (N - 1) of a_err over the runs (LSB)
  mc_failed_runs   the runs without figures (no operating point or no complete transient)
With fewer than two runs with figures, only mc_failed_runs is written (the other rows then read missing). The
report (--report) has one row per run and word, and the failed runs with their reason. Bad arguments stop the
script with an error naming them and nothing is written.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import logs

NUM = r"[-+0-9.eE]+"
LINE = re.compile(rf"^MC seed (\d+) INFO word (\d+) a_prog ({NUM}) a_meas ({NUM}) c0 ({NUM}) c1 ({NUM}) c2 ({NUM}) "
                  rf"c3 ({NUM}) at (\d+) pair a_err ({NUM}) palin ({NUM}) single a_err ({NUM}) palin ({NUM})(\s.*)?$")


def die(msg):
    logs.die("coeffs_mc", msg)


def run_log(logs, k):
    return Path(logs) / f"run-{k}" / "fir_zero" / "schematic" / "tb_coeffs_mc" / "mc_tt" / "log"


def read_run(path, seed, words):
    """-> (dict word -> figures, None) or (None, reason)"""
    if not path.is_file():
        return None, f"no log {path}"
    text = path.read_text(errors="replace")
    err = re.search(r"^ERROR (.*)$", text, re.M)
    if err:
        return None, err[1]
    got = {}
    for line in text.splitlines():
        if not line.startswith("MC seed"):
            continue
        m = LINE.match(line)
        if not m:
            return None, f"malformed MC line: {line[:80]}"
        if int(m[1]) != seed:
            return None, f"seed {m[1]} where {seed} was due"
        v = [float(x) for x in m.groups()[2:13]]
        got[int(m[2])] = dict(c0=v[2], a_err=v[7], palin=v[8], a_err_single=v[9], palin_single=v[10])
    for w in words:
        if w not in got:
            return None, f"no MC line for word {w} (a run that stopped?)"
    for w, f in got.items():
        if not all(math.isfinite(x) for x in f.values()):
            return None, f"word {w}: a figure is not a number"
    return got, None


def sigma(xs):
    m = sum(xs) / len(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", type=int, required=True)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--logs", required=True)
    ap.add_argument("--words", default="249,108")
    ap.add_argument("--report")
    ap.add_argument("out")
    a = ap.parse_args()
    if a.runs < 1:
        die(f"--runs {a.runs}: at least one run")
    try:
        words = [int(w) for w in a.words.split(",")]
    except ValueError:
        die(f"--words {a.words}: not a list of codes")
    out = Path(a.out)
    out.unlink(missing_ok=True)
    good, failed = {}, {}
    for k in range(a.runs):
        figs, why = read_run(run_log(a.logs, k), a.seed + k, words)
        if figs is None:
            failed[k] = why
        else:
            good[k] = figs
    figs = {"mc_failed_runs": float(len(failed))}
    for k, why in failed.items():
        print(f"coeffs_mc: run {k} (seed {a.seed + k}) failed: {why}")
    if len(good) >= 2:
        figs["palin_err_mc"] = max(f[w]["palin"] for f in good.values() for w in words)
        sig = {w: sigma([f[w]["a_err"] for f in good.values()]) for w in words}
        figs["a_err_sigma_lsb"] = max(sig.values())
        for w in words:
            ae = [f[w]["a_err"] for f in good.values()]
            c0 = [f[w]["c0"] for f in good.values()]
            print(f"coeffs_mc: word {w}, {len(good)} runs: a_err mean {sum(ae) / len(ae):+.4f} sigma {sig[w]:.4f} LSB "
                  f"(pair), {sigma([f[w]['a_err_single'] for f in good.values()]):.4f} (single); palin worst "
                  f"{max(f[w]['palin'] for f in good.values()):.2e} (pair), "
                  f"{max(f[w]['palin_single'] for f in good.values()):.2e} (single); c0 sigma "
                  f"{sigma(c0) / (sum(c0) / len(c0)) * 100:.3f} %")
    else:
        print(f"coeffs_mc: {len(good)} runs with figures: palin_err_mc and a_err_sigma_lsb not computed")
    if a.report:
        rows = ["run\tseed\tword\ta_err_lsb\tpalin_err\ta_err_single\tpalin_single\tc0\tfailed"]
        for k in range(a.runs):
            if k in failed:
                rows.append(f"{k}\t{a.seed + k}\t-\t-\t-\t-\t-\t-\t{failed[k]}")
                continue
            for w in words:
                f = good[k][w]
                rows.append(f"{k}\t{a.seed + k}\t{w}\t{f['a_err']:.5f}\t{f['palin']:.4e}\t{f['a_err_single']:.5f}\t"
                            f"{f['palin_single']:.4e}\t{f['c0']:.6f}\t-")
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text("\n".join(rows) + "\n")
    for k, v in figs.items():
        print(f"coeffs_mc: {k} {v:.4g}")
    logs.write_figures(out, "tb_coeffs_mc", "mc_tt", figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
