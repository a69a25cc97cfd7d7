"""The one reader of the qpdac bench logs (tb/gen_tb.tcl prints them), used by full.py, cbpar.py and plots.py:
  INFO code <c> q_lsb <q> inl <inl> qp_lsb <qp> qn_lsb <qn>     one line per code, in the order simulated
  INFO qref_fC <qref>                                           the reference charge 4 C_u ve of the run"""
import re
from pathlib import Path

LINE = re.compile(r"INFO code (\S+) q_lsb (\S+) inl (\S+)(?: qp_lsb (\S+) qn_lsb (\S+))?")
QREF = re.compile(r"INFO qref_fC (\S+)")


def codes(log):
    """[(code, q_lsb, inl, qp_lsb, qn_lsb)] in log order (qp/qn None when the line has no halves)"""
    out = []
    for m in LINE.finditer(Path(log).read_text()):
        qp, qn = (float(m.group(4)), float(m.group(5))) if m.group(4) else (None, None)
        out.append((int(float(m.group(1))), float(m.group(2)), float(m.group(3)), qp, qn))
    return out


def qref(log):
    return [float(v) for v in QREF.findall(Path(log).read_text())]
