"""Behavioural finite-gain model of the whole filter (never signed off), from the zero module's exact charge
equations (model/zero_module.py), and the numerical proof that capacitor errors move the notches only through a.

  python model/finite_gain.py [--spec spec/spec.tsv] [--figures DIR]

--figures: where the figures go (default build/figures). The planted fault, a C4 unit capacitor 2 % large in every
zero module, is tests/cases/faults/model/finite_gain_c4_unit.patch: tests/run.tcl applies it to a copy, whose
notches move, and the notch position figure must fail the check; its figures go to a folder of the test's.

1. Capacitor errors: every capacitor and Cp drawn with sigma 3 % (several per cent at 3 sigma), ideal OTA: the
   zeros stay on |z| = 1, the notch sits where a = (C4 - C5)/C0 puts it and its depth is unbounded.
2. Gain need: the detector's programmed filter (model/detector_words.txt) with an OTA of gain A in every module,
   sweeping A: ripple, stopband, notch depth and notch position error against the ideal programmed filter; the
   smallest A that keeps all within the budget of Hand analysis, section 5 is the gain need, printed beside the
   paper's 74 dB.
3. Capacitor mismatch on the detector's words and on the paper's: the ripple and stopband spread (figures.py
   spread_figures, the same fixed-seed draws model/coefficients.py judges).
4. The figures at the ota_fd/dc_gain_db limit of the spec table go to the checker (block coeff_model).
"""
import argparse
import sys
import numpy as np
import sympy as sp

import coeffmap as cm
import zero_module as zm
from figures import (PAPER, REPORT, DETECTOR_WORDS, SIGMA_A, SIGMA_BETA_REL, MC_DRAWS, MC_SEED, RIPPLE_PCT,
                     STOPBAND_PCT, cascade, freq_response, ripple_stopband, spread_figures, write_atomic,
                     write_figures)

CU = 100e-15          # unit capacitor (section 7)
CP = 80e-15           # OTA input parasitic: input pair 20 um^2 x 3.3 fF/um^2 (tb_device_gmid cgg) + switches
C1_ZERO = 4 * CU      # zero-module feedback capacitor: section gain (2 + a) C0 / C1 <= 1
C4_UNIT = CU          # unit of the charge-programmed C4

# budget for the finite-gain error (section 5): against the ideal programmed filter
BUDGET = {"ripple_db": 0.05, "stopband_db": 0.1, "notch_depth_db": 60.0, "notch_pos_pct": 0.1}

_sym = None


def section_fn():
    global _sym
    if _sym is None:
        y = zm.solve_module()
        c = zm.coefficients(y)
        args = (zm.A, zm.Cp, zm.CHa, zm.CHb, zm.C0, zm.C1, zm.C4, zm.C5)
        _sym = [sp.lambdify(args, c[k], "numpy") for k in (zm.x0, zm.x1, zm.x2, zm.yprev)]
    return _sym


def zero_section(a_code, A, caps=None):
    """(numerator [c0, c1, c2], denominator [1, -d]) of one zero module; caps overrides nominal values."""
    c = dict(Cp=CP, CHa=CU, CHb=CU, C0=CU, C1=C1_ZERO, C4=C4_UNIT * a_code / 64, C5=2 * CU)
    if caps:
        c.update(caps)
    f = section_fn()
    v = [fn(A, c["Cp"], c["CHa"], c["CHb"], c["C0"], c["C1"], c["C4"], c["C5"]) for fn in f]
    return np.array(v[:3], float), np.array([1.0, -v[3]], float)


def read_gain(A, ch=CU, cp=CP):
    """A hold capacitor read through the OTA (feedback factor ch/(ch+cp)): vo/x = 1/(1 + (1 + cp/ch)/A)."""
    return 1.0 / (1.0 + (1.0 + cp / ch) / A)


def filter_at(A, rows):
    """num, den of the whole programmed filter with OTA gain A in every module."""
    num, den = np.array([1.0]), np.array([1.0])
    for r in rows:
        if r[1] == "a":
            n, d = zero_section(r[4], A)
            num, den = np.convolve(num, n / n[0]), np.convolve(den, d)
    ap = next(r[3] for r in rows if r[1] == "a_p")
    beta = next(r[3] for r in rows if r[1] == "beta")
    g = read_gain(A)   # the pole module reads y(n-1) and y(n-2) from hold caps as the zero module does
    den = np.convolve(den, [1.0, g * ap * beta, g * beta])
    return num, den


def notch_metrics(num, den, a_list):
    """(min notch depth dB below the passband peak, max notch position error %) at the programmed notches."""
    w, h = freq_response(num, den, 20001)
    top = h[w <= 0.3 * np.pi].max()
    depths, errs = [], []
    for a in a_list:
        th = np.arccos(-a / 2)                           # ideal notch of 1 + a z^-1 + z^-2
        lo, hi = th * 0.9, min(th * 1.1, np.pi)
        ww = np.linspace(lo, hi, 20001)
        z1 = np.exp(-1j * ww)
        hh = np.abs(np.polyval(num[::-1], z1) / np.polyval(den[::-1], z1))
        i = np.argmin(hh)
        depths.append(top - 20 * np.log10(hh[i] + 1e-300))
        errs.append(abs(ww[i] - th) / th * 100)
    return min(depths), max(errs)


def cap_error_check(rng, n=2000, sigma=0.03):
    """Ideal OTA, random capacitor errors: worst |z|-1, worst depth, worst disagreement of the notch with a."""
    worst_r, worst_depth, worst_theta = 0.0, np.inf, 0.0
    for _ in range(n):
        code = rng.integers(1, 255)
        e = 1 + sigma * rng.standard_normal(8)
        caps = dict(Cp=CP * e[0], CHa=CU * e[1], CHb=CU * e[2], C0=CU * e[3], C1=C1_ZERO * e[4],
                    C4=CU * code / 64 * e[5], C5=2 * CU * e[6])
        a = (caps["C4"] - caps["C5"]) / caps["C0"]      # the notch the hand analysis predicts
        if abs(a) >= 1.999:                              # the theorem is for |a| < 2 (complex zeros)
            continue
        num, _ = zero_section(code, 1e30, caps)
        roots = np.roots(num)
        worst_r = max(worst_r, max(abs(abs(roots) - 1)))
        th = np.arccos(-a / 2)
        worst_theta = max(worst_theta, abs(abs(np.angle(roots[0])) - th))
        h = abs(np.polyval(num, np.exp(1j * th))) / abs(np.polyval(num, 1.0))
        worst_depth = min(worst_depth, -20 * np.log10(h + 1e-300))
    return worst_r, worst_depth, worst_theta


def spec_limit(spec, block, param):
    for line in open(spec):
        f = line.rstrip("\n").split("\t")
        if len(f) >= 5 and f[0] == block and f[1] == param:
            return float(f[3])
    raise SystemExit(f"finite_gain: no row {block}/{param} in {spec}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default=str(REPORT.parent.parent / "spec" / "spec.tsv"))
    ap.add_argument("--figures")
    args = ap.parse_args()
    rng = np.random.default_rng(20261216)
    ok = True

    wr, wd, wt = cap_error_check(rng)
    print("1. Capacitor errors (sigma 3 % on every capacitor and Cp, 2000 draws, ideal OTA):")
    print(f"   max | |z| - 1 | = {wr:.2e};  notch angle vs the one a = (C4-C5)/C0 predicts: max diff {wt:.2e} rad;"
          f"  min notch depth {wd:.0f} dB (double-precision floor: unbounded)")
    if wr > 1e-9 or wt > 1e-6 or wd < 200:
        print("   FAIL: capacitor errors move the zeros off the unit circle")
        ok = False

    designed, _ = cm.designed_from_table1(PAPER)
    paper_rows = cm.program(designed)
    rows = cm.program_words(cm.read_lines(DETECTOR_WORDS, "word"))
    zeros, pole = cm.polynomials(rows)
    n0, d0 = cascade(zeros, pole)
    rip0, att0 = ripple_stopband(n0, d0)
    a_list = zeros
    print("2. Gain need: the detector's words, OTA gain A in every module, Cp = 80 fF, C_u = 100 fF")
    print(f"   ideal: ripple {rip0:.3f} dB, stopband {att0:.2f} dB")
    print(f"   {'A dB':>5} {'ripple':>7} {'d ripple':>8} {'stopband':>8} {'d stop':>7} {'notch dB':>8} {'pos err %':>9}  ok")
    lines = ["a_db\tripple_db\tstopband_db\tnotch_depth_db\tnotch_pos_pct\tok"]
    need = None
    for adb in range(40, 101, 2):
        A = 10 ** (adb / 20)
        n, d = filter_at(A, rows)
        rip, att = ripple_stopband(n, d)
        depth, perr = notch_metrics(n, d, a_list)
        good = (abs(rip - rip0) <= BUDGET["ripple_db"] and att0 - att <= BUDGET["stopband_db"]
                and depth >= BUDGET["notch_depth_db"] and perr <= BUDGET["notch_pos_pct"])
        if good and need is None:
            need = adb
        if not good:
            need = None
        lines.append(f"{adb}\t{rip:.4f}\t{att:.3f}\t{depth:.1f}\t{perr:.4f}\t{int(good)}")
        print(f"   {adb:>5} {rip:7.3f} {rip - rip0:8.3f} {att:8.2f} {att - att0:7.2f} {depth:8.1f} {perr:9.4f}  {'y' if good else '-'}")
    print(f"   gain need (smallest A from which every budget holds): {need} dB   (paper: 74 dB)")
    write_atomic(REPORT / "gain_need.tsv", "\n".join(lines) + "\n")

    # 3. capacitor mismatch on the programmed words (sigma of a and beta from section 7: 0.1 % per unit capacitor)
    print(f"3. Mismatch (sigma a = {SIGMA_A}, sigma beta/beta = {SIGMA_BETA_REL}, {MC_DRAWS} draws of seed {MC_SEED}, "
          f"ideal OTA):")
    for name, rs in (("the detector's words", rows), ("the paper's words", paper_rows)):
        zs, pl = cm.polynomials(rs)
        r99, a1 = spread_figures(zs, pl[0] / pl[1], pl[1])
        print(f"   {name}: ripple {r99:.4f} dB at the {RIPPLE_PCT}th percentile, stopband {a1:.2f} dB at the "
              f"{STOPBAND_PCT}st")

    alim = spec_limit(args.spec, "ota_fd", "dc_gain_db")
    n, d = filter_at(10 ** (alim / 20), rows)
    rip, att = ripple_stopband(n, d)
    depth, perr = notch_metrics(n, d, a_list)
    print(f"4. At the ota_fd/dc_gain_db limit, {alim:g} dB: ripple {rip:.3f} dB, stopband {att:.2f} dB, "
          f"notch depth {depth:.1f} dB, notch position error {perr:.4f} %")
    write_figures("coeff_model", "finite_gain", {
        "notch_depth_finite_a": depth, "stopband_finite_a": att, "notch_pos_finite_a": perr,
        "gain_need_db": need if need else float("nan"), "cap_err_radius": wr, "cap_err_notch_depth": wd},
        root=args.figures)
    return 0 if ok and need is not None else 1


if __name__ == "__main__":
    sys.exit(main())
