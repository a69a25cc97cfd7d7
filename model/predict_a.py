"""Second opinion on fir_zero's a_err_lsb from the behavioural model: the zero module's exact charge equations
(model/zero_module.py, through model/finite_gain.py zero_section) fed with the OTA gain, the summing-node parasitic
and the capacitances measured in the circuit, against the coefficient bench (tb_coeffs / tb_coeffs_ci).

  python model/predict_a.py --ac AC_LOG --charge CHARGE_LOG --coeffs COEFFS_LOG [--words 249,108] [--corner tt]
                            [--report TSV] OUT_FIGURES_TSV

Inputs (run logs of tools/run_bench.tcl):
  AC_LOG      blocks/fir_zero/tb/tb_model_ac.spice: FIG ch_fF c0a_fF c0b_fF c1_fF c5_fF (the capacitors as drawn),
              cp_ota_fF cp_phi1_fF cp_phi2_fF (summing-node parasitic: the OTA alone; OTA and network in the phi1
              and phi2 switch states), INFO gain lines (the OTA's DC gain at four input common modes)
  CHARGE_LOG  blocks/fir_zero/tb/tb_model_charge.spice: FIG c0x_fF, c0o_fF (C0 for x(n) and for the output sampled
              in phi1) and c45_<code>_fF (C4 - C5 per word), charges per volt of the module's network with every
              switch and the qpdac, the OTA replaced by ideal integrators and sources
  COEFFS_LOG  the coefficient bench: INFO word <code> a_prog .. a_meas .. c0 .. c1 .. c2 .. c3 .. lines and its
              FIG a_err_lsb (a run that ended)
The model, per word: zero_section(code, A, caps) with A the least DC gain over the common modes, Cp the larger of
the two switch states, CHa = CHb = ch, C0 = c0x, C1 = c1, C5 = c5, C4 = c45 + c5; a_model = c1/c0 of its numerator.
Printed per word: a programmed, a circuit (c1/c0 of the log), a model, their difference in LSB (1/64), and the terms
that make up the model's error (C0 against C_u, the qpdac's charge against code/64 C_u, the OTA's finite gain).
Written to OUT (figure-file columns, block fir_zero, bench predict_a, view schematic, corner --corner):
  a_model_agree_lsb   max over the words the coefficient log holds of |a_err(circuit) - a_err(model)|
A missing or malformed log, an ERROR line in a log, a log of another corner, a word of --words missing from the
coefficient log, or a word of the coefficient log without its C4 - C5 in the charge log stops the script with an
error naming it (exit 2); OUT is then removed, never left from an earlier run.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import finite_gain as fg  # noqa: E402

LSB = 1 / 64
FF = 1e-15
AC_FIGS = ["ch_fF", "c0a_fF", "c0b_fF", "c1_fF", "c5_fF", "cp_ota_fF", "cp_phi1_fF", "cp_phi2_fF"]
CHARGE_FIGS = ["c0x_fF", "c0o_fF"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def read_log(path, what, corner=None):
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{what}: no log {path}")
    text = p.read_text(errors="replace")
    m = re.search(r"^ERROR\b(.*)$", text, re.M)
    if m:
        raise InputError(f"{what}: ERROR line in {path}:{m[1]}")
    if corner is not None:
        c = re.findall(r"^INFO corner (\S+)$", text, re.M)
        if len(c) != 1:
            raise InputError(f"{what}: no 'INFO corner' line in {path}")
        if c[0] != corner:
            raise InputError(f"{what}: {path} is a run at {c[0]}, not {corner}")
    return text


def number(text, what):
    if not re.fullmatch(NUM, text):
        raise InputError(f"{what}: {text!r} is not a number")
    v = float(text)
    if not math.isfinite(v):
        raise InputError(f"{what}: {text!r} is not finite")
    return v


def figs(text, path, what, names):
    """{name: value} of the FIG lines named; each exactly once."""
    out = {}
    for n in names:
        m = re.findall(rf"^FIG {re.escape(n)} (\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise InputError(f"{what}: FIG {n} found {len(m)} times in {path}")
        out[n] = number(m[0], f"{what}: FIG {n} in {path}")
    return out


def read_params(ac_path, charge_path, corner):
    ac = read_log(ac_path, "tb_model_ac", corner)
    ch = read_log(charge_path, "tb_model_charge", corner)
    p = figs(ac, ac_path, "tb_model_ac", AC_FIGS)
    p.update(figs(ch, charge_path, "tb_model_charge", CHARGE_FIGS))
    gains = re.findall(rf"^INFO gain cm (\S+) dc_gain_db (\S+)\s*$", ac, re.M)
    if not gains:
        raise InputError(f"tb_model_ac: no INFO gain lines in {ac_path}")
    p["gains"] = [(number(c, f"tb_model_ac: gain cm in {ac_path}"), number(g, f"tb_model_ac: dc_gain_db in {ac_path}"))
                  for c, g in gains]
    p["a_db"] = min(g for _, g in p["gains"])
    c45 = {}
    for code, v in re.findall(r"^FIG c45_(\d+)_fF (\S+)\s*$", ch, re.M):
        if int(code) in c45:
            raise InputError(f"tb_model_charge: FIG c45_{code}_fF twice in {charge_path}")
        c45[int(code)] = number(v, f"tb_model_charge: FIG c45_{code}_fF in {charge_path}")
    p["c45"] = c45
    for k in AC_FIGS[:5] + CHARGE_FIGS:
        if p[k] <= 0:
            raise InputError(f"capacitance {k} = {p[k]} is not positive")
    return p


def read_coeffs(path):
    text = read_log(path, "coefficient bench")
    words = {}
    pat = re.compile(rf"^INFO word (\d+) a_prog ({NUM}) a_meas ({NUM}) c0 ({NUM}) c1 ({NUM}) c2 ({NUM}) c3 ({NUM})(\s.*)?$")
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("INFO word"):
            continue
        m = pat.match(line)
        if not m:
            raise InputError(f"coefficient bench: malformed line {path}:{n}: {line[:80]!r}")
        code = int(m[1])
        ap, am, c0, c1, c2, c3 = (number(m[i], f"coefficient bench: {path}:{n}") for i in range(2, 8))
        if code in words:
            raise InputError(f"coefficient bench: word {code} twice in {path} (line {n})")
        if not 0 <= code <= 255 or abs(ap - (code / 64 - 2)) > 1e-5 * max(1.0, abs(ap)):
            raise InputError(f"coefficient bench: {path}:{n}: a_prog {ap} is not code/64 - 2 for word {code}")
        if c0 <= 0:
            raise InputError(f"coefficient bench: {path}:{n}: c0 = {c0} (word {code})")
        if abs(am - c1 / c0) > 1e-5 * max(1.0, abs(am)):
            raise InputError(f"coefficient bench: {path}:{n}: a_meas {am} is not c1/c0 = {c1 / c0:.6g} (word {code})")
        words[code] = dict(a_prog=code / 64 - 2, a=c1 / c0, c0=c0, c1=c1, c2=c2, c3=c3)
    if not words:
        raise InputError(f"coefficient bench: no INFO word lines in {path}")
    if not re.search(rf"^FIG a_err_lsb {NUM}\s*$", text, re.M):
        raise InputError(f"coefficient bench: no FIG a_err_lsb in {path} (a run that did not end)")
    return words


def model_a(code, p, A=None, c0=None, c45=None):
    """(a, c0) of the model for one word; A, c0 (C0 in fF), c45 (C4 - C5 in fF) override the measured values."""
    A = 10 ** (p["a_db"] / 20) if A is None else A
    caps = dict(Cp=max(p["cp_phi1_fF"], p["cp_phi2_fF"]) * FF, CHa=p["ch_fF"] * FF, CHb=p["ch_fF"] * FF,
                C0=(p["c0x_fF"] if c0 is None else c0) * FF, C1=p["c1_fF"] * FF, C5=p["c5_fF"] * FF,
                C4=((p["c45"][code] if c45 is None else c45) + p["c5_fF"]) * FF)
    num, _ = fg.zero_section(code, A, caps)
    return num[1] / num[0], num[0]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ac", required=True)
    ap.add_argument("--charge", required=True)
    ap.add_argument("--coeffs", required=True)
    ap.add_argument("--words", help="words the coefficient log must hold, e.g. 249,108")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--report", help="per-word table (TSV)")
    ap.add_argument("out")
    args = ap.parse_args()
    out = Path(args.out)
    if out.exists():
        out.unlink()                    # never a stale figure
    try:
        p = read_params(args.ac, args.charge, args.corner)
        words = read_coeffs(args.coeffs)
        if args.words:
            try:
                want = [int(w) for w in args.words.split(",")]
            except ValueError:
                raise InputError(f"--words {args.words!r}: not a list of codes")
            for w in want:
                if w not in words:
                    raise InputError(f"coefficient bench: word {w} missing from {args.coeffs}")
        for w in words:
            if w not in p["c45"]:
                raise InputError(f"tb_model_charge: word {w} missing from {args.charge} (no FIG c45_{w}_fF)")
    except InputError as e:
        print(f"predict_a: {e}", file=sys.stderr)
        return 2

    cu = p["ch_fF"]
    cp = max(p["cp_phi1_fF"], p["cp_phi2_fF"])
    c0_drawn = p["c0a_fF"] + p["c0b_fF"]
    print(f"predict_a: measured ({args.corner}): A = {p['a_db']:.2f} dB (least of "
          + ", ".join(f"{g:.2f} at {c:g} V" for c, g in p["gains"]) + ")")
    print(f"  Cp = {cp:.2f} fF (OTA alone {p['cp_ota_fF']:.2f}, phi1 state {p['cp_phi1_fF']:.2f}, phi2 state "
          f"{p['cp_phi2_fF']:.2f}); C_H = C_u = {cu:.3f} fF; C1 = {p['c1_fF']:.2f} fF; C5 = {p['c5_fF']:.2f} fF")
    print(f"  C0: drawn C0A + C0B = {c0_drawn:.3f} fF; in the network: x(n) {p['c0x_fF']:.3f} fF "
          f"(+{p['c0x_fF'] - c0_drawn:.3f}), phi1 output {p['c0o_fF']:.3f} fF "
          f"(+{p['c0o_fF'] - c0_drawn:.3f}); (c0o - c0x)/c0x = {(p['c0o_fF'] - p['c0x_fF']) / p['c0x_fF']:+.2e}")
    hdr = ["word", "a_prog", "a_circuit", "a_model", "err_circuit_lsb", "err_model_lsb", "diff_lsb",
           "c4_err_lsb", "c0_err_lsb", "gain_err_lsb", "c0_circuit", "c0_model"]
    print("  " + " ".join(f"{h:>15}" for h in hdr))
    rows, worst = [], 0.0
    for code in sorted(words, reverse=True):
        w = words[code]
        a_m, c0_m = model_a(code, p)
        e_c = (w["a"] - w["a_prog"]) / LSB
        e_m = (a_m - w["a_prog"]) / LSB
        # the model's error, term by term: the qpdac's charge against code/64 C_u (C5 as drawn, C0 as measured),
        # C0 against C_u, and the OTA (finite gain and Cp) as the rest
        a_inf = p["c45"][code] / p["c0x_fF"]
        c4_err = (p["c45"][code] + p["c5_fF"] - code / 64 * cu) / p["c0x_fF"] / LSB
        c0_err = ((code / 64 * cu - p["c5_fF"]) / p["c0x_fF"] - w["a_prog"]) / LSB
        g_err = (a_m - a_inf) / LSB
        d = e_c - e_m
        worst = max(worst, abs(d))
        row = [code, w["a_prog"], w["a"], a_m, e_c, e_m, d, c4_err, c0_err, g_err, w["c0"], c0_m]
        rows.append(row)
        print("  " + " ".join(f"{v:>15}" if isinstance(v, int) else f"{v:>15.6f}" for v in row))
    if not np.isfinite(worst):
        print("predict_a: a_model_agree_lsb is not a number", file=sys.stderr)
        return 2
    # the summing-node memory the model does not hold (blocks/fir_zero/README.md, "Findings and open points": each
    # coefficient carries k times the one before, k = c3/c2 from the same log): c1 gets k c0, a gets k
    k = [words[c]["c3"] / words[c]["c2"] for c in words]
    print(f"  summing-node memory k = c3/c2 = {min(k):.3g}..{max(k):.3g}: adds k to a, {64 * min(k):.3f}.."
          f"{64 * max(k):.3f} LSB of diff_lsb")
    print(f"predict_a: a_model_agree_lsb {worst:.4g} (max over words {', '.join(str(c) for c in sorted(words, reverse=True))})")
    if args.report:
        rp = Path(args.report)
        rp.parent.mkdir(parents=True, exist_ok=True)
        rp.write_text("\t".join(hdr) + "\n" + "".join("\t".join(str(v) if isinstance(v, int) else f"{v:.6g}"
                                                                for v in r) + "\n" for r in rows))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("block\tbench\tcorner\tview\tparameter\tvalue\n"
                   f"fir_zero\tpredict_a\t{args.corner}\tschematic\ta_model_agree_lsb\t{worst:.6g}\n")
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
