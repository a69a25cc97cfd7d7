"""Holds build/report/coefficients.tsv (or the file given) against the programmed column of the paper's Table 1,
read from the reference copy in ../shared. Exit 0 when every word is reproduced, 1 otherwise.

  python tests/test_coefficients.py [REPORT_DIR]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import coeffmap as cm                      # noqa: E402
from figures import PAPER, REPORT          # noqa: E402

rep = Path(sys.argv[1]) if len(sys.argv) > 1 else REPORT
lines = (rep / "coefficients.tsv").read_text().splitlines()
assert lines[0].split("\t") == ["section", "term", "designed", "programmed", "code", "dac6", "bank2"], lines[0]
got = {(f[0], f[1]): f for f in (l.split("\t") for l in lines[1:])}
t1 = cm.read_table1(PAPER)
bad = []
for i in range(4):
    want = f"{t1[i][4]:.4f}"
    have = got[(f"z{i+1}", "a")][3]
    if have != want:
        bad.append(f"z{i+1}/a: programmed {have}, paper {want}")
beta_have, beta_want = got[("p1", "beta")][3], f"{t1[4][5]:.4f}"
if beta_have != beta_want:
    bad.append(f"p1/beta: programmed {beta_have}, paper {beta_want}")
# the pole's z^-1 term: the circuit realises a_p * beta exactly; the paper prints a_p times beta already rounded to
# 4 decimals (-1.296875 * 0.8086 = -1.048653 -> -1.0487). Both must hold.
prod = float(got[("p1", "a_p*beta")][3])
ap = cm.a_from_code(int(got[("p1", "a_p")][4]))
if abs(prod - t1[4][4]) > 1e-4:
    bad.append(f"p1/a_p*beta: {prod} vs paper {t1[4][4]}")
if f"{ap * round(cm.beta_from_code(int(got[('p1', 'beta')][4])), 4):.4f}" != f"{t1[4][4]:.4f}":
    bad.append("p1/a_p*beta: a_p x beta(4 decimals) does not give the paper's figure")
# words and bank/DAC split consistent
for (sec, term), f in got.items():
    if f[4] != "-" and int(f[4]) != 64 * int(f[6]) + int(f[5]):
        bad.append(f"{sec}/{term}: code {f[4]} != 64*bank2 + dac6")
for b in bad:
    print("FAIL", b)
print("coefficients:", "reproduced" if not bad else f"{len(bad)} mismatches")
sys.exit(1 if bad else 0)
