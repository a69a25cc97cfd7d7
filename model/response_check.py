"""Second method for the filter figures of make coefficients: ripple and stopband of every word set in
build/report/words.tsv, from the expanded numerator and denominator polynomials (figures.cascade, by convolution)
evaluated by an FFT on N_FFT points of the unit circle (w_k = 2 pi k / N_FFT: another grid than the first method's
linspace), plus the two band edges evaluated directly; against build/report/response.tsv, which model/coefficients.py
computes from the product of the sections in closed form.

  python model/response_check.py [--report DIR] [--figures DIR]

Writes <figures>/coeff_model/model/response_check.tsv: ripple_agree_db and stopband_agree_db, the largest
difference over the sets (the checker holds them to their limits). A missing or malformed report is an error
(exit 2, nothing written).
"""
import argparse
import sys
from pathlib import Path
import numpy as np

import coeffmap as cm
from figures import REPORT, PASS_EDGE, STOP_EDGE, cascade, write_figures

N_FFT = 2 ** 18


def expand(codes):
    """codes {term: code} of one set -> (numerator, denominator) coefficients in z^-1, multiplied out."""
    zeros = [cm.a_from_code(codes[(f"z{i}", "a")]) for i in range(1, 5)]
    beta = cm.beta_from_code(codes[("p1", "beta")])
    return cascade(zeros, (cm.a_from_code(codes[("p1", "a_p")]) * beta, beta))


def edge_db(num, den, w):
    """|H| in dB at one frequency w, the polynomials evaluated directly (the band edges, not on the FFT grid)."""
    z = np.exp(-1j * w)
    return 20 * np.log10(abs(np.polyval(num[::-1], z) / np.polyval(den[::-1], z)))


def figures_fft(num, den):
    h_n = np.fft.rfft(num, N_FFT)
    h_d = np.fft.rfft(den, N_FFT)
    w = 2 * np.pi * np.arange(len(h_n)) / N_FFT
    h = 20 * np.log10(np.abs(h_n / h_d) + 1e-300)
    pb = np.append(h[w < PASS_EDGE * np.pi], edge_db(num, den, PASS_EDGE * np.pi))
    sb = np.append(h[w > STOP_EDGE * np.pi], edge_db(num, den, STOP_EDGE * np.pi))
    top = pb.max()
    return top - pb.min(), top - sb.max()


def read_report(rep):
    """({set: {(section, term): code}}, {set: (ripple, stopband)}) from the report folder."""
    words, resp = {}, {}
    lines = (rep / "words.tsv").read_text().splitlines()
    if not lines or lines[0].split("\t") != ["set", "section", "term", "code"]:
        raise ValueError(f"{rep / 'words.tsv'}: header must be set section term code")
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        if len(f) != 4 or not f[3].isdigit() or int(f[3]) > 255:
            raise ValueError(f"{rep / 'words.tsv'}:{n}: malformed row {line!r}")
        words.setdefault(f[0], {})[(f[1], f[2])] = int(f[3])
    lines = (rep / "response.tsv").read_text().splitlines()
    if not lines or lines[0].split("\t")[:3] != ["filter", "ripple_db", "stopband_db"]:
        raise ValueError(f"{rep / 'response.tsv'}: header must start filter ripple_db stopband_db")
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        try:
            resp[f[0]] = (float(f[1]), float(f[2]))
        except (ValueError, IndexError):
            raise ValueError(f"{rep / 'response.tsv'}:{n}: malformed row {line!r}") from None
    if not words:
        raise ValueError(f"{rep / 'words.tsv'}: no words")
    for name, codes in words.items():
        if name not in resp:
            raise ValueError(f"{rep / 'response.tsv'}: no row for the set {name!r} of words.tsv")
        need = {(f"z{i}", "a") for i in range(1, 5)} | {("p1", "a_p"), ("p1", "beta")}
        if set(codes) != need:
            raise ValueError(f"{rep / 'words.tsv'}: set {name!r} needs the terms z1..z4 a, p1 a_p, p1 beta")
    return words, resp


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--figures", help="figure root (build/figures)")
    args = ap.parse_args()
    try:
        words, resp = read_report(Path(args.report))
    except (OSError, ValueError) as e:
        print(f"response_check: error: {e}", file=sys.stderr)
        return 2
    d_rip, d_att = 0.0, 0.0
    print(f"{'set':9} {'ripple dB':>10} {'(sections)':>10} {'stopband dB':>11} {'(sections)':>10}")
    for name, codes in words.items():
        rip, att = figures_fft(*expand(codes))
        r1, a1 = resp[name]
        d_rip, d_att = max(d_rip, abs(rip - r1)), max(d_att, abs(att - a1))
        print(f"{name:9} {rip:10.4f} {r1:10.4f} {att:11.3f} {a1:10.3f}")
    print(f"largest difference: ripple {d_rip:.4f} dB, stopband {d_att:.4f} dB")
    write_figures("coeff_model", "response_check", {"ripple_agree_db": d_rip, "stopband_agree_db": d_att},
                  root=args.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
