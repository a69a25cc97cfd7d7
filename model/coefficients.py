"""make coefficients: designed coefficients (paper Table 1) -> programmed 8-bit words through the circuit's mapping
(model/coeffmap.py), the frequency response of both filters, and the model's figures for the checker.

  python model/coefficients.py [--designed FILE | --words FILE] [--out DIR] [--no-plots]

Writes build/report/coefficients.tsv (section term designed programmed code dac6 bank2),
build/report/response.tsv (filter ripple_db stopband_db passband_edge stopband_edge), docs/plots/*.png and
build/figures/coeff_model/model/coefficients.tsv. On any error nothing is written and the exit status is 2.
"""
import argparse
import sys
from pathlib import Path
import numpy as np

import coeffmap as cm
from figures import (PAPER, REPORT, PLOTS, PASS_EDGE, STOP_EDGE, cascade, freq_response, ripple_stopband,
                     write_atomic, write_figures)

PAPER_RIPPLE_DB, PAPER_STOPBAND_DB = 1.0, 51.7   # the paper's section 4 figures, printed beside ours


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--designed", help="file of 'section term value' lines (terms a, a_p, beta)")
    ap.add_argument("--words", help="file of 'section term word' lines: program these words instead")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--out", default=str(REPORT), help="report folder (build/report)")
    args = ap.parse_args()
    out = Path(args.out)
    try:
        table1 = None
        if args.words:
            rows = cm.program_words(cm.read_lines(args.words, "word"))
        else:
            if args.designed:
                designed = cm.read_designed(args.designed)
            else:
                designed, table1 = cm.designed_from_table1(PAPER)
            rows = cm.program(designed)
        zeros_p, pole_p = cm.polynomials(rows)
    except (cm.CoefficientError, StopIteration, OSError) as e:
        print(f"coefficients: error: {e}", file=sys.stderr)
        return 2

    # derived pole term a_p * beta (the z^-1 coefficient of the denominator)
    ap_row = next(r for r in rows if r[1] == "a_p")
    b_row = next(r for r in rows if r[1] == "beta")
    rows.append(("p1", "a_p*beta", ap_row[2] * b_row[2], ap_row[3] * b_row[3], "-", "-", "-"))

    paper_prog = {}
    if table1:
        for i in range(4):
            paper_prog[(f"z{i+1}", "a")] = table1[i][4]
        paper_prog[("p1", "a_p*beta")] = table1[4][4]
        paper_prog[("p1", "beta")] = table1[4][5]

    def fmt(v):
        return "-" if isinstance(v, str) else ("nan" if v != v else f"{v:.4f}")

    lines = ["section\tterm\tdesigned\tprogrammed\tcode\tdac6\tbank2"]
    for r in rows:
        lines.append("\t".join([r[0], r[1], fmt(r[2]), fmt(r[3]), *[str(x) for x in r[4:]]]))

    # responses
    resp = {}
    num_p, den_p = cascade(zeros_p, pole_p)
    resp["programmed"] = (num_p, den_p)
    if not args.words:
        zd = [r[2] for r in rows if r[1] == "a"]
        resp["designed"] = cascade(zd, (ap_row[2] * b_row[2], b_row[2]))
    rlines = ["filter\tripple_db\tstopband_db\tpassband_edge\tstopband_edge"]
    figs = {}
    for name, (n, d) in resp.items():
        rip, att = ripple_stopband(n, d)
        rlines.append(f"{name}\t{rip:.3f}\t{att:.2f}\t{PASS_EDGE}\t{STOP_EDGE}")
        if name == "programmed":
            figs["ripple_prog"], figs["stopband_prog"] = rip, att
    # every programmed zero on |z| = 1; every word the nearest code
    radius_err = max(abs(abs(z) - 1) for a in zeros_p for z in np.roots([1.0, a, 1.0]))
    figs["notch_radius_err"] = radius_err
    if not args.words:
        werr = []
        for r in rows:
            if r[1] in ("a", "a_p"):
                werr.append(abs(r[3] - r[2]) / cm.A_STEP)
            elif r[1] == "beta":
                werr.append(abs(r[3] - r[2]) / cm.B_STEP)
        figs["word_err_max"] = max(werr)

    # everything computed: now write
    write_atomic(out / "coefficients.tsv", "\n".join(lines) + "\n")
    write_atomic(out / "response.tsv", "\n".join(rlines) + "\n")
    if not args.designed and not args.words and out == REPORT:
        write_figures("coeff_model", "coefficients", figs)
    if not args.no_plots and out == REPORT:
        plots(resp, zeros_p, pole_p)

    # print
    print("Coefficients (8-bit words: code = 64*bank2 + dac6; a = code/64 - 2, beta = code/256)")
    print(f"{'section':8} {'term':9} {'designed':>9} {'programmed':>10} {'paper':>8} {'code':>5} {'dac6':>5} {'bank2':>5}")
    for r in rows:
        pp = paper_prog.get((r[0], r[1]))
        print(f"{r[0]:8} {r[1]:9} {fmt(r[2]):>9} {fmt(r[3]):>10} {fmt(pp) if pp is not None else '':>8} "
              f"{r[4]!s:>5} {r[5]!s:>5} {r[6]!s:>5}")
    print(f"\nResponse (band edges normalised to fs/2: passband 0..{PASS_EDGE}, stopband {STOP_EDGE}..1)")
    print(f"{'filter':11} {'ripple dB':>9} {'paper':>6} {'stopband dB':>11} {'paper':>6}")
    for l in rlines[1:]:
        f = l.split("\t")
        print(f"{f[0]:11} {f[1]:>9} {PAPER_RIPPLE_DB:>6} {f[2]:>11} {PAPER_STOPBAND_DB:>6}")
    print(f"max | |z| - 1 | over the programmed zeros: {radius_err:.2e}")
    return 0


def plots(resp, zeros_p, pole_p):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    for name, (n, d) in resp.items():
        w, h = freq_response(n, d, 4001)
        ax.plot(w / np.pi, h - h[w <= PASS_EDGE * np.pi].max(), label=name, lw=1)
    ax.axvline(PASS_EDGE, color="grey", lw=0.5)
    ax.axvline(STOP_EDGE, color="grey", lw=0.5)
    ax.axhline(-PAPER_STOPBAND_DB, color="grey", lw=0.5, ls="--")
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency / (fs/2)")
    ax.set_ylabel("|H| dB")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "magnitude.png")
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(3.4, 3.4), dpi=90)
    t = np.linspace(0, 2 * np.pi, 400)
    ax.plot(np.cos(t), np.sin(t), color="grey", lw=0.5)
    zs = np.concatenate([np.roots([1.0, a, 1.0]) for a in zeros_p])
    ps = np.roots([1.0, *pole_p])
    ax.plot(zs.real, zs.imag, "o", mfc="none", label="zeros")
    ax.plot(ps.real, ps.imag, "x", label="poles")
    ax.set_aspect("equal")
    ax.legend(fontsize=7)
    ax.set_title("programmed filter", fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOTS / "pole_zero.png")
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
