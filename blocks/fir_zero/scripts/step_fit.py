"""Second opinion on the fir_zero figures: the step bench (tb_step) fitted by least squares, held against the
impulse bench (tb_coeffs) and the supply-current bench (tb_idd).

  python blocks/fir_zero/scripts/step_fit.py STEP_LOG COEFFS_LOG IDD_LOG OUT_FIGURES_TSV

The step bench prints every sample as `SAMPLE n x word y` (x the differential input, y the output of sample n).
The fit: y(n) = c0 x(n) + c1[word(n)] x(n-1) + c2[word(n-1)] x(n-2) + c3 x(n-3) + y_off[word(n)] over every sample
from n = 1, by least squares (numpy.linalg.lstsq): one c1 and one output offset per word (the DAC converts x(n-1)
with the word of sample n; its charge at zero input depends on the word), one c2 per word of the sample before (c2
follows c1 of the sample before: README, "Findings"). With one word (CI) it is one c0, c1, c2, c3 and offset. From it, per
word: a = c1/c0 against the programmed code/64 - 2, palin = |c2 - c0|/c0, gain = c0 against C0/C1 = 1/4,
memory = |c3|/c0 (palin with the word's own c2). The impulse bench reads the same quantities sample by sample from single impulses (INFO word
lines and its FIG lines). Written to OUT (figure-file columns, block fir_zero, bench agree, corner tt):
  a_agree_lsb    max over the words both benches ran of |a_err(impulse) - a_err(step)| (LSB = 1/64)
  palin_agree    max over those words of |palin(impulse) - palin(step)|
  gain_agree_pct max over those words of |gain(impulse) - gain(step)| (%)
  memory_agree   |memory(impulse) - memory(step)|
  idd_agree_pct  |idd_ua(tb_idd) - idd over the step run| / idd_ua(tb_idd) (%)
  energy_sw_agree_pct  |energy_sw_pj(tb_idd) - the switched energy of the step run's sample 3| / energy_sw_pj (%)
A missing or malformed log, a word the impulse bench did not run, or a deck that printed an ERROR line (a
transient that stopped early, no sequencer) or too few SAMPLE lines stops the script with an error naming it; OUT
is written only when every figure was computed.
"""
import re
import sys
from pathlib import Path

import numpy as np

import logs

C0_OVER_C1 = 0.25


def die(msg):
    logs.die("step_fit", msg)


def read(path, what):
    return logs.read("step_fit", path, what)


def fig(text, name, what):
    m = re.findall(rf"^FIG {name} (\S+)$", text, re.M)
    if len(m) != 1:
        die(f"{what}: FIG {name} found {len(m)} times")
    return float(m[0])


def step_fit(text):
    rows = [tuple(float(v) for v in m) for m in re.findall(r"^SAMPLE (\d+) (\S+) (\d+) (\S+)$", text, re.M)]
    if len(rows) < 8:
        die(f"step bench: {len(rows)} SAMPLE lines (a transient that stopped early?)")
    n = np.array([r[0] for r in rows], int)
    if list(n) != list(range(len(n))):
        die("step bench: SAMPLE lines not numbered 0, 1, 2, ...")
    x = np.array([r[1] for r in rows])
    w = np.array([int(r[2]) for r in rows])
    y = np.array([r[3] for r in rows])
    words = sorted(set(w[2:]), key=lambda c: list(w).index(c))
    xp = lambda k: np.concatenate([np.zeros(k), x[:-k]])
    wp = np.concatenate([[w[0]], w[:-1]])                     # the word of the sample before
    nw = len(words)
    cols = ([x] + [xp(1) * (w == c) for c in words] + [xp(2) * (wp == c) for c in words] + [xp(3)] +
            [1.0 * (w == c) for c in words])
    A = np.array(cols).T[1:]
    sol, res, rank, _ = np.linalg.lstsq(A, y[1:], rcond=None)
    if rank < A.shape[1]:
        die(f"step bench: the fit is singular (rank {rank} of {A.shape[1]})")
    resid = y[1:] - A @ sol
    c0, c3 = sol[0], sol[1 + 2 * nw]
    per = {}
    for i, c in enumerate(words):
        a, c2 = sol[1 + i] / c0, sol[1 + nw + i]
        per[c] = dict(a_err=(a - (c / 64 - 2)) * 64, palin=abs(c2 - c0) / c0, gain=(c0 / C0_OVER_C1 - 1) * 100)
        print(f"step_fit: word {c}: a {a:.6f} (programmed {c / 64 - 2:.6f}) a_err {per[c]['a_err']:+.4f} LSB, "
              f"c2 {c2:.6f}")
    mem = abs(c3) / c0
    offs = " ".join(f"{v:.2e}" for v in sol[2 + 2 * nw:])
    print(f"step_fit: c0 {c0:.6f} c3 {c3:.3e} offsets {offs} V; rms residual {np.std(resid):.2e} V")
    return per, mem


def main():
    if len(sys.argv) != 5:
        die("usage: step_fit.py STEP_LOG COEFFS_LOG IDD_LOG OUT_FIGURES_TSV")
    step_log, coeffs_log, idd_log, out = sys.argv[1:]
    st = read(step_log, "step bench")
    co = read(coeffs_log, "impulse bench")
    idd_text = read(idd_log, "supply-current bench")
    per, mem_s = step_fit(st)
    imp = {}
    for m in re.finditer(r"^INFO word (\d+) a_prog (\S+) a_meas (\S+) c0 (\S+) c1 \S+ c2 (\S+) c3 \S+", co, re.M):
        code, ap, am, c0, c2 = int(m[1]), float(m[2]), float(m[3]), float(m[4]), float(m[5])
        imp[code] = dict(a_err=(am - ap) * 64, palin=abs(c2 - c0) / c0, gain=(c0 / C0_OVER_C1 - 1) * 100)
    for c in per:
        if c not in imp:
            die(f"impulse bench: no INFO line for word {c}")
    m = re.findall(r"^INFO idd_ua (\S+)$", st, re.M)
    if len(m) != 1:
        die("step bench: no INFO idd_ua line")
    idd_step = float(m[0])
    idd = fig(idd_text, "idd_ua", "supply-current bench")
    m = re.findall(r"^INFO sample \d+: static .* switched (\S+) pJ$", st, re.M)
    if len(m) != 1:
        die("step bench: no INFO line with the switched energy of a sample")
    esw_step = float(m[0])
    esw = fig(idd_text, "energy_sw_pj", "supply-current bench")
    d = lambda k: max(abs(imp[c][k] - per[c][k]) for c in per)
    figs = {
        "a_agree_lsb": d("a_err"),
        "palin_agree": d("palin"),
        "gain_agree_pct": d("gain"),
        "memory_agree": abs(fig(co, "memory", "impulse bench") - mem_s),
        "idd_agree_pct": abs(idd - idd_step) / idd * 100,
        "energy_sw_agree_pct": abs(esw - esw_step) / esw * 100,
    }
    for k, v in figs.items():
        if not np.isfinite(v):
            die(f"{k} is not a number")
        print(f"step_fit: {k} {v:.4g}")
    logs.write_figures(out, "agree", "tt", figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
