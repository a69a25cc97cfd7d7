"""The circuit's own coefficient mapping: 8-bit word = 2-bit fixed bank (MSBs) + 6-bit charge-programmed DAC (LSBs).

Zero module (docs/hand-analysis.md, section 1):  a = (C4 - C5) / C0
    C4 = C_u * (bank2 + dac6/64)   (bank: 0..3 unit capacitors, DAC: C_b charged to K = dac6/64 of the input)
    C5 = 2 C_u,  C0 = C_u           ->  a = code/64 - 2,     code = 64*bank2 + dac6 in 0..255, a in [-2, 1.984375]
Pole module (section 2): feedback -(beta) (a_p z^-1 + z^-2)
    beta = C0p / C1p with C0p = C_u (bank2 + dac6/64), C1p = 4 C_u   ->  beta = code/256 in [0, 0.99609375]
    a_p  = (C4 - C5) / C3 as in the zero module                   ->  a_p  = code/64 - 2
"""
import re
from pathlib import Path

A_STEP = 1 / 64      # zero and a_p coefficient step (full scale 4 over 256 codes)
B_STEP = 1 / 256     # beta step (full scale 1 over 256 codes)


class CoefficientError(ValueError):
    """A coefficient that the circuit cannot realise, or a malformed word."""


def split(code):
    """8-bit code -> (dac6, bank2)."""
    return code & 0x3F, code >> 6


def parse_word(word, name):
    """A programmed word given as 8 binary digits ('11111001') or a decimal integer 0..255."""
    w = str(word).strip()
    if re.fullmatch(r"[01]{8}", w):
        return int(w, 2)
    if re.fullmatch(r"\d+", w) and int(w) <= 255:
        return int(w)
    raise CoefficientError(f"{name}: malformed word {w!r} (need 8 binary digits or an integer 0..255)")


def a_from_code(code):
    return code * A_STEP - 2.0


def beta_from_code(code):
    return code * B_STEP


def code_for_a(a, name):
    code = round((a + 2.0) / A_STEP)
    if not -2.0 - A_STEP / 2 <= a <= 2.0 - A_STEP / 2 or not 0 <= code <= 255:
        raise CoefficientError(f"{name}: a = {a} outside the realisable range [-2, {a_from_code(255)}] "
                               f"(C4 from 0 to 4 C_u against C5 = 2 C_u)")
    return code


def code_for_beta(beta, name):
    code = round(beta / B_STEP)
    if not 0.0 <= beta < 1.0 or code > 255:
        raise CoefficientError(f"{name}: beta = {beta} outside the realisable (and stable) range [0, 1)")
    return code


def read_table1(paper):
    """Table 1 of the paper, read from the reference copy: rows of six numbers (designed z^0 z^-1 z^-2,
    programmed z^0 z^-1 z^-2), four zero sections then the pole section."""
    rows = []
    lines = Path(paper).read_text(encoding="utf-8").splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith("Tabela 1"))
    for line in lines[start:]:
        nums = re.findall(r"-?\d+\.\d+", line)
        if len(nums) == 6 and len(line.split()) == 6:
            rows.append([float(x) for x in nums])
        if len(rows) == 5:
            break
    if len(rows) != 5:
        raise CoefficientError(f"{paper}: Table 1 not found whole ({len(rows)} of 5 rows)")
    return rows


def read_lines(path, what):
    """A coefficient file (tests/cases): lines 'section term <what>', '#' comments. Returns [(sec, term, text)]."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) != 3:
            raise CoefficientError(f"{path}:{n}: need 'section term {what}', got {line!r}")
        out.append((f[0], f[1], f[2]))
    return out


def read_designed(path):
    """Designed coefficients: lines 'section term value' with terms a (zero), a_p, beta."""
    out = []
    for sec, term, text in read_lines(path, "value"):
        try:
            out.append((sec, term, float(text)))
        except ValueError:
            raise CoefficientError(f"{path}: {sec} {term}: malformed value {text!r}") from None
    return out


def program(designed):
    """designed: list of (section, term, value) with term in a, a_p, beta.
    Returns rows (section, term, designed, programmed, code, dac6, bank2); raises CoefficientError on the first
    coefficient that cannot be realised, before anything is written."""
    rows = []
    for sec, term, v in designed:
        name = f"{sec}/{term}"
        if term in ("a", "a_p"):
            code = code_for_a(v, name)
            rows.append((sec, term, v, a_from_code(code), code, *split(code)))
        elif term == "beta":
            code = code_for_beta(v, name)
            rows.append((sec, term, v, beta_from_code(code), code, *split(code)))
        else:
            raise CoefficientError(f"{name}: unknown term (a, a_p or beta)")
    return rows


def program_words(words):
    """words: list of (section, term, word). Same rows as program(), from given words."""
    rows = []
    for sec, term, w in words:
        code = parse_word(w, f"{sec}/{term}")
        val = beta_from_code(code) if term == "beta" else a_from_code(code)
        rows.append((sec, term, float("nan"), val, code, *split(code)))
    return rows


def designed_from_table1(paper):
    t = read_table1(paper)
    d = [(f"z{i+1}", "a", t[i][1]) for i in range(4)]
    pole = t[4]
    beta = pole[2]
    d += [("p1", "a_p", pole[1] / beta), ("p1", "beta", beta)]
    return d, t


def polynomials(rows):
    """(numerator sections [a...], (z^-1, z^-2) of the pole section) from programmed rows."""
    zeros = [r[3] for r in rows if r[1] == "a"]
    ap = next(r[3] for r in rows if r[1] == "a_p")
    beta = next(r[3] for r in rows if r[1] == "beta")
    return zeros, (ap * beta, beta)

