"""Charge-conservation equations of the zero module (docs/hand-analysis.md, section 1), solved with sympy.

One fully differential OTA multiplexed over three phases of each sample n (single-ended equivalent; a cross-
connection of the differential pair is a sign change). Capacitors: hold caps CHa/CHb (rotating set of three),
C0 (sum), C4 (charge-programmed), C5 (fixed), C1 (feedback); Cp is the parasitic at the OTA input (vg node).
  phi1: CHa (holding x(n-2)) is the OTA feedback: the OTA reads it. C0 samples x(n) on one plate and the crossed
        OTA output on the other, so C0 holds x(n) + read(x(n-2)). A third hold cap samples x(n).
  phi2: CHb (holding x(n-1)) is read; C4 (DAC conversion, 6 S/T pulses) and C5 sample the read voltage; C1 reset.
  phi3: C1 is the feedback; C0, C4 (straight) and C5 (crossed) dump their charge: the output y(n) is valid.
The OTA is a gain A: vo = -A vg. The vg node keeps its charge on Cp from one phase to the next (memory).

  python model/zero_module.py
(the planted fault, x(n-2) through a capacitor of its own, is tests/cases/faults/model/zero_module_two_caps.patch:
tests/run.tcl applies it to a copy and the check must fail)
"""
import sys
import sympy as sp

A, Cp, CHa, CHb, C0, C1, C4, C5 = sp.symbols("A C_p C_Ha C_Hb C_0 C_1 C_4 C_5", positive=True)
x0, x1, x2, yprev = sp.symbols("x_n x_n1 x_n2 y_n1")


def solve_module():
    """y(n) as a linear function of x(n), x(n-1), x(n-2) and y(n-1) (through the charge left on Cp)."""
    vprev = -yprev / A                     # vg at the end of phi3 of sample n-1
    v1, v2, v3, y = sp.symbols("v1 v2 v3 y")
    # phi1: read CHa. Charge on the vg node: CHa's plate (sampled at x2 against 0) and Cp.
    vo1 = -A * v1
    e1 = sp.Eq(CHa * (v1 - vo1) + Cp * v1, -CHa * x2 + Cp * vprev)
    s1 = sp.solve(e1, v1)[0]
    vo1 = (-A * s1)
    # C0 holds x(n) against the crossed output (-vo1): V_C0 = x(n) + vo1
    q_c0 = C0 * (x0 + vo1)
    c_sum = C0
    # phi2: read CHb
    e2 = sp.Eq(CHb * (v2 + A * v2) + Cp * v2, -CHb * x1 + Cp * s1)
    s2 = sp.solve(e2, v2)[0]
    vo2 = -A * s2
    # phi3: transfer into C1 (reset in phi2). Charge on vg before = after.
    before = -q_c0 - C4 * vo2 + C5 * vo2 + Cp * s2
    after = (c_sum + C4 + C5 + Cp) * v3 + C1 * (v3 - y)
    s3 = sp.solve([sp.Eq(after, before), sp.Eq(y, -A * v3)], [v3, y])
    return sp.expand(s3[y])


def coefficients(expr):
    return {k: sp.simplify(expr.coeff(k)) for k in (x0, x1, x2, yprev)}


def main():
    y = solve_module()
    c = coefficients(y)
    ok = True
    print("Zero module, finite gain A, input parasitic Cp (exact charge equations):")
    for k, v in c.items():
        print(f"  d y(n) / d {k} = {sp.factor(v)}")
    ideal = {k: sp.simplify(sp.limit(v, A, sp.oo)) for k, v in c.items()}
    print("Ideal OTA (A -> oo):")
    for k, v in ideal.items():
        print(f"  d y(n) / d {k} = {v}")
    pal = sp.simplify(ideal[x0] - ideal[x2])
    print(f"z^0 - z^-2 coefficient, ideal OTA: {pal}")
    if pal != 0:
        print("FAIL: the z^0 and z^-2 terms do not come from the same capacitor ratio: not palindromic")
        ok = False
    a = sp.simplify(ideal[x1] / ideal[x0]) if pal == 0 else None
    if a is not None:
        print(f"a = (z^-1 coefficient) / (z^0 coefficient) = {a}; hold caps, Cp and C1 do not appear.")
        for s in (CHa, CHb, Cp, C1):
            if sp.diff(a, s) != 0 or sp.diff(sp.simplify(ideal[x2] / ideal[x0]), s) != 0:
                print(f"FAIL: the section shape depends on {s}")
                ok = False
        # zeros of 1 + a z^-1 + z^-2 for |a| < 2: put a = -2 cos(th), th real; z = exp(+-i th) are its two roots
        th = sp.symbols("theta", real=True)
        for zr in (sp.exp(sp.I * th), sp.exp(-sp.I * th)):
            res = sp.simplify(sp.expand((zr**2 - 2 * sp.cos(th) * zr + 1).rewrite(sp.cos)))
            mod = sp.simplify(sp.Abs(zr))
            print(f"  z = {zr}: z^2 + a z + 1 = {res}, |z| = {mod}")
            if res != 0 or mod != 1:
                ok = False
        if sp.simplify(ideal[x2] / ideal[x0]) != 1:
            ok = False
    print("RESULT:", "palindromic for any capacitor values" if ok else "NOT palindromic")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
