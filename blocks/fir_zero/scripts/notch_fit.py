"""The full-scale figures of fir_zero from the logs of tb_notch_* and tb_stop (docs/hand-analysis.md section 8,
"Full-scale figures").

  python blocks/fir_zero/scripts/notch_fit.py --corner C --out FIGURES_TSV [--notch LOG ...] [--stop LOG ...]
                                               [--report REPORT_TSV] [--converge LOG ... --spec spec/spec.tsv]

tb_notch (one word per log). Transient 1 prints `SAMPLE1 n x y` for a full-scale step x = 0 ... 0 A A A A (A =
full scale; the decks step at sample 5, the planted logs of tests/cases at 3), the step at n0: the base line
b = y(n0 - 1); c0 = (y(n0) - b)/A, c_k = (y(n0 + k) - y(n0 + k - 1))/A for k = 1..3, the DC output y(n0 + 3) - b;
the realised notch theta_r: cos theta_r = -c1 / (2 sqrt(c0 c2)) (the deck computes it too and prints the
value it used for the tone: `INFO code K theta_prog P theta_tone T`). Transient 2 prints `SAMPLE2 n amp y`: the tone
x(n) = amp cos(T (n - 2)), N_WARM + N_MEAS samples per amplitude; over the last N_MEAS of them,
y(n) = P cos + Q sin + offset is fitted by least squares (numpy.linalg.lstsq), so H_tone = (P - jQ)/amp is the
module's response at T.
  depth (tone)     20 log10(|H_dc| / |H_tone|), H_dc = (y(n0 + 3) - b)/A the DC output of the same run at full scale
  position (tone)  T + d, d = -Re(H_tone conj(H'))/|H'|^2 with H'(theta) = sum_k -j k c_k e^(-j k theta): the angle
                   where the measured response, continued along the realised polynomial's slope, is smallest;
                   in % of the programmed angle theta_p = acos(-a/2), a = code/64 - 2 (f = theta fs / 2 pi)
  depth (formula)  the same ratio from the ideal FIR formula with c0..c3 of transient 1: |H_c(0)| / |H_c(T)|
  position (formula) T against theta_p
Figures (block fir_zero, bench notch, corner --corner, view schematic):
  notch_depth_db       least depth over every word and amplitude
  notch_pos_err        largest |position (tone)| at full scale over the words (%)
  notch_depth_agree_db largest |depth (tone) - depth (formula)| at full scale over the words
  notch_pos_agree_pct  largest |position (tone) - position (formula)| at full scale over the words (%)
tb_stop prints `SAMPLE n x code y` and `PHASE n y1 y2 y3` (the OTA output at the end of phi1, phi2,
phi3). With the input from sample n0 on (the first x that is not 0; b = y(n0 - 1), the base line), over the samples
from n0 + 2 (the first whose x(n-2) is the tone's), y(n) - b against the ideal FIR of the programmed word,
g (x(n) + a x(n-1) + x(n-2)), with g the least-squares gain of the run (the gain error is gain_err_pct's):
  fullscale_err_lsb    largest |y(n) - b - g y_i(n)| / (g A / 64): in units of 1/64 of a at full-scale input
  read_step_v      the largest step of the OTA output from one phase's end to the next, rise or fall (differential,
                   V; each sign printed): the read step ota_fd's settling bench must cover
A missing log, an ERROR line, too few SAMPLE lines or a theta that does not follow from the printed c0..c2 stops
the script with an error naming the log; OUT is written only when every figure was computed.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import logs

N_WARM, N_MEAS = 3, 8   # samples per tone amplitude: settling (c0..c3), then fitted (tb/gen_tb.tcl)


def die(msg):
    logs.die("notch_fit", msg)


def read(path):
    return logs.read("notch_fit", path)


def rows(text, tag, ncols, path):
    out = []
    for line in re.findall(rf"^{tag} (.*)$", text, re.M):
        f = line.split()
        if len(f) != ncols:
            die(f"malformed {tag} line {line!r} ({path})")
        try:
            out.append([float(v) for v in f])
        except ValueError:
            die(f"malformed {tag} line {line!r} ({path})")
    if [int(r[0]) for r in out] != list(range(len(out))):
        die(f"{tag} lines not numbered 0..{len(out) - 1} ({path})")
    return out


def first_input(x):
    """Index of the first sample whose input is not 0 (None if there is none)."""
    return next((k for k, v in enumerate(x) if v != 0), None)


def resp(c, th):
    return sum(ck * np.exp(-1j * k * th) for k, ck in enumerate(c))


def notch(path):
    text = read(path)
    m = re.search(r"^INFO code (\d+) theta_prog (\S+) theta_tone (\S+)$", text, re.M)
    if not m:
        die(f"no 'INFO code' line: transient 1 did not finish ({path})")
    code, thp, th = int(m[1]), float(m[2]), float(m[3])
    s1 = rows(text, "SAMPLE1", 3, path)
    x1, y1 = [r[1] for r in s1], [r[2] for r in s1]
    n0 = first_input(x1)
    if n0 is None or n0 < 1 or len(s1) != n0 + 4 or len(set(x1[n0:])) != 1:
        die(f"transient 1 is not a step held four samples after a zero: x = {x1} ({path})")
    amp = x1[n0]
    b = y1[n0 - 1]
    c = [(y1[n0] - b) / amp] + [(y1[k + 1] - y1[k]) / amp for k in range(n0, n0 + 3)]
    h_dc = (y1[n0 + 3] - b) / amp
    th_c = math.acos(-c[1] / (2 * math.sqrt(c[0] * c[2])))
    if abs(th_c - th) > 2e-5 * th:
        die(f"the tone's theta {th} does not follow from c0..c2 ({th_c:.6f}) ({path})")
    s2 = rows(text, "SAMPLE2", 3, path)
    amps = sorted({r[1] for r in s2 if r[1] != 0}, reverse=True)
    if not amps:
        die(f"no tone samples ({path})")
    dh = sum(-1j * k * ck * np.exp(-1j * k * th) for k, ck in enumerate(c))
    hc = resp(c, th)
    depth_f = 20 * math.log10(abs(resp(c, 0.0)) / abs(hc))
    pos_f = (th / thp - 1) * 100
    out = []
    for a in amps:
        idx = [i for i, r in enumerate(s2) if r[1] == a]
        if len(idx) != N_WARM + N_MEAS:
            die(f"{len(idx)} samples of amplitude {a}, need {N_WARM + N_MEAS} "
                f"(a transient that stopped early?) ({path})")
        idx = idx[-N_MEAS:]
        n = np.array([s2[i][0] for i in idx]) - 2
        y = np.array([s2[i][2] for i in idx])
        A = np.column_stack([np.cos(th * n), np.sin(th * n), np.ones_like(n)])
        (p, q, off), *_ = np.linalg.lstsq(A, y, rcond=None)
        resid = y - A @ np.array([p, q, off])
        h = complex(p, -q) / a
        d = -(h * dh.conjugate()).real / abs(dh) ** 2
        depth_t = 20 * math.log10(abs(h_dc) / abs(h))
        pos_t = ((th + d) / thp - 1) * 100
        out.append(dict(code=code, amp=a, depth=depth_t, pos=pos_t, depth_f=depth_f, pos_f=pos_f,
                        h=h, off=off, rms=float(np.sqrt(np.mean(resid ** 2))), c=c, h_dc=h_dc, base=b))
    return out


def stop(path, corner):
    text = read(path)
    s = rows(text, "SAMPLE", 4, path)
    ph = rows(text, "PHASE", 4, path)
    x = [r[1] for r in s]
    n0 = first_input(x)
    if n0 is None or n0 < 1:
        die(f"no zero sample before the input starts ({path})")
    if len(s) < n0 + 4 or len(ph) != len(s):
        die(f"{len(s)} SAMPLE and {len(ph)} PHASE lines, need {n0 + 4} or more of each (the input from sample "
            f"{n0}, two fitted samples after two more) ({path})")
    code = int(s[0][2])
    a = code / 64 - 2
    y = np.array([r[3] for r in s])
    amp = max(abs(v) for v in x)
    b = y[n0 - 1]
    n = np.arange(n0 + 2, len(s))
    yi = np.array([x[k] + a * x[k - 1] + x[k - 2] for k in n])
    g = float(np.dot(yi, y[n] - b) / np.dot(yi, yi))
    e = (y[n] - b - g * yi) / (g * amp / 64)
    k = int(np.argmax(np.abs(e)))
    seq = []
    for r in ph:
        seq += r[1:]
    steps = np.diff(seq)
    return dict(code=code, err=float(abs(e[k])), at=int(n[k]), gain=g, up=float(steps.max()),
                down=float(-steps.min()), e=e)


def figures(notch_logs, stop_logs, corner):
    """(figures, report lines) of the notch and stop logs of one corner."""
    figs, lines = [], []
    res = [r for p in notch_logs for r in notch(p)]
    for r in res:
        lines.append(f"{corner}\tnotch\t{r['code']}\t{r['amp']:g}\tdepth_db {r['depth']:.2f} formula "
                     f"{r['depth_f']:.2f}\tpos_pct {r['pos']:+.4f} formula {r['pos_f']:+.4f}\t"
                     f"c {' '.join(f'{v:.6f}' for v in r['c'])} fit_rms_v {r['rms']:.2e}")
    if res:
        fs = [r for r in res if r["amp"] == max(q["amp"] for q in res if q["code"] == r["code"])]
        figs += [("notch_depth_db", min(r["depth"] for r in res)),
                 ("notch_pos_err", max(abs(r["pos"]) for r in fs)),
                 ("notch_depth_agree_db", max(abs(r["depth"] - r["depth_f"]) for r in fs)),
                 ("notch_pos_agree_pct", max(abs(r["pos"] - r["pos_f"]) for r in fs))]
    st = [stop(p, corner) for p in stop_logs]
    for r in st:
        lines.append(f"{corner}\tstop\t{r['code']}\t-\tfullscale_err_lsb {r['err']:.3f} at n={r['at']}\t"
                     f"gain {r['gain']:.6f}\tread steps +{r['up']:.3f} / -{r['down']:.3f} V")
    if st:
        figs += [("fullscale_err_lsb", max(r["err"] for r in st)),
                 ("read_step_v", max(max(r["up"], r["down"]) for r in st))]
    return figs, lines


def converge(a, b, spec):
    """Hold every figure of two figure sets (the same benches at reltol R and R/3) within a tenth of its limit."""
    lim = {}
    for line in Path(spec).read_text().splitlines():
        f = line.split("\t")
        if len(f) > 4 and f[0] == "fir_zero":
            lim[f[1]] = max(abs(float(v)) for v in f[3:5] if v != "-")
    bad = 0
    for p, va in a:
        vb = dict(b).get(p)
        if vb is None or p not in lim:
            die(f"converge: {p} missing from the second run or from the table")
        ok = abs(va - vb) <= lim[p] / 10
        bad += not ok
        print(f"CONVERGE {p} {va:.6g} {vb:.6g} diff {abs(va - vb):.3g} tenth-of-limit {lim[p] / 10:g} "
              f"{'ok' if ok else 'NOT CONVERGED'}")
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--notch", nargs="*", default=[])
    ap.add_argument("--stop", nargs="*", default=[])
    ap.add_argument("--report")
    ap.add_argument("--converge", nargs="+", metavar="LOG",
                    help="the same benches at a third of the reltol, notch logs first (as many as --notch), then "
                         "stop logs: every figure within a tenth of its limit, else exit 1 (no figure file)")
    ap.add_argument("--spec", default="spec/spec.tsv")
    ap.add_argument("--out", required=True)
    o = ap.parse_args()
    if not o.notch and not o.stop:
        die("no log given (--notch, --stop)")
    figs, lines = figures(o.notch, o.stop, o.corner)
    if o.converge:
        if len(o.converge) != len(o.notch) + len(o.stop):
            die(f"--converge: {len(o.converge)} logs for {len(o.notch) + len(o.stop)}")
        k = len(o.notch)
        sys.exit(1 if converge(figs, figures(o.converge[:k], o.converge[k:], o.corner)[0], o.spec) else 0)
    out = Path(o.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as f:
        f.write("block\tbench\tcorner\tview\tparameter\tvalue\n")
        for p, v in figs:
            f.write(f"fir_zero\tnotch\t{o.corner}\tschematic\t{p}\t{v:.6g}\n")
    if o.report:
        Path(o.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for p, v in figs:
        print(f"FIG {p} {v:.6g}")


if __name__ == "__main__":
    main()
