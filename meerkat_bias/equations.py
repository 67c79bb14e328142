# ------------------------------------------------------------------------------
# equations.py    paper equations and the mobility cancellation proof
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from sympy import (Eq, Mul, Poly, Q, Rational, Symbol, exp, expand, log, refine,
                   simplify, solve, sqrt, sstr, symbols)

COMMAND     = "meerkat-bias prove --report doc/mobility_proof.rst"
PAPER_IO_UA = 25.06
CLOCKWISE   = (6, 10)
COUNTER     = (17, 18)
LOOP        = CLOCKWISE + COUNTER


# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

mu, mu0, Cox, VDD, R = symbols("mu_h mu0 Cox VDD R", positive=True)
VT, eta, T, T0 = symbols("VT eta T T0", positive=True)
VTH, VTH0, alpha_TH = symbols("VTH VTH0 alpha_TH", real=True)

WL = {device: Symbol(f"WL{device}", positive=True)
      for device in (1, 2, 6, 10, 13, 15, 17, 18)}
beta1, beta2, beta3, beta4 = symbols("beta1 beta2 beta3 beta4", positive=True)

I1, I2, I_M1, I_M13, I_M14 = symbols("I1 I2 I_M1 I_M13 I_M14", positive=True)

# output current and pre-exponential current
# The pre-exponential current I0 of eq. 8 and the output Io look alike in the
# paper's print. They are separate symbols here and must not be merged.
Io = Symbol("Io", positive=True)
I0 = Symbol("I0", positive=True)

# translinear elements
I, V = Symbol("I", positive=True), Symbol("V", real=True)
I_loop  = {device: Symbol(f"I{device}", positive=True) for device in LOOP}
I0_loop = {device: Symbol(f"I0_{device}", positive=True) for device in LOOP}
V_loop  = {device: Symbol(f"V{device}", real=True) for device in LOOP}

# weak-inversion MOS devices
I_ST  = Symbol("I_ST", positive=True)
WL_ST = Symbol("WL", positive=True)
VGS   = Symbol("VGS", real=True)
I_ST_loop = {device: Symbol(f"I_ST{device}", positive=True) for device in LOOP}
VGS_loop  = {device: Symbol(f"VGS{device}", real=True) for device in LOOP}
VTH_loop  = {device: Symbol(f"VTH{device}", real=True) for device in LOOP}
dVTH      = Symbol("dVTH", real=True)

# threshold magnitudes of the real-device forms
VTH1, VTH2, VTH13, VTH15 = symbols("VTH1 VTH2 VTH13 VTH15", positive=True)
dVT = Symbol("dVT", real=True)
VG  = Symbol("VG", positive=True)

MOBILITY = (mu, mu0)
ALPHA    = mu * Cox * VT**2 * (eta - 1)

# physical operating point
# M13 wider than M15 is the only case in which eq. 5 has a nonzero current,
# and VDD above both diode thresholds keeps the stack on. Both facts reach
# sympy through refine(), which otherwise keeps Abs() around square roots.
OPERATING = Q.positive(1 - sqrt(WL[15] / WL[13])) & Q.positive(VDD - VTH1 - VTH2)


# ------------------------------------------------------------------------------
# Paper equations
# ------------------------------------------------------------------------------

# The sums and products of eqs. 9, 11, 12 and 15 to 18 are written for the
# paper's own loop, M6 and M10 clockwise, M17 and M18 counter-clockwise, so
# eq. 19 repeats eq. 18.

def _equations():
    stack = mu * Cox * WL[1] * VDD**2 / (2 * (1 + sqrt(WL[1] / WL[2]))**2)
    multiplier = 2 * (1 - sqrt(WL[15] / WL[13]))**2 / (mu * Cox * R**2 * WL[15])

    def ratio(device):
        return I_ST_loop[device] / (ALPHA * WL[device])

    def weighted(device):
        return I_ST_loop[device] / WL[device]

    def element(device):
        return log(I_loop[device] / I0_loop[device])

    return {
        1:  Eq(mu, mu0 * (T / T0)**Rational(-3, 2)),
        2:  Eq(VTH, VTH0 + alpha_TH * (T - T0)),

        # current sources
        3:  Eq(I_M1, stack),
        4:  Eq(I1, stack),
        5:  Eq(I_M13, multiplier),
        6:  Eq(I_M14, I2),
        7:  Eq(I2, multiplier),

        # translinear principle
        8:  Eq(I, I0 * exp(V / VT)),
        9:  Eq(sum(V_loop[d] for d in CLOCKWISE), sum(V_loop[d] for d in COUNTER)),
        10: Eq(V, VT * log(I / I0)),
        11: Eq(sum(element(d) for d in CLOCKWISE), sum(element(d) for d in COUNTER)),
        12: Eq(Mul(*(I_loop[d] / I0_loop[d] for d in CLOCKWISE)),
               Mul(*(I_loop[d] / I0_loop[d] for d in COUNTER))),

        # weak-inversion MOS loop
        13: Eq(I_ST, ALPHA * WL_ST * exp((VGS - VTH) / (eta * VT))),
        14: Eq(VGS, eta * VT * log(I_ST / (ALPHA * WL_ST)) + VTH),
        15: Eq(sum(VGS_loop[d] for d in CLOCKWISE), sum(VGS_loop[d] for d in COUNTER)),
        16: Eq(sum(log(ratio(d)) for d in CLOCKWISE), sum(log(ratio(d)) for d in COUNTER)),
        17: Eq(log(Mul(*(ratio(d) for d in CLOCKWISE))),
               log(Mul(*(ratio(d) for d in COUNTER)))),
        18: Eq(Mul(*(weighted(d) for d in CLOCKWISE)), Mul(*(weighted(d) for d in COUNTER))),
        19: Eq(Mul(*(weighted(d) for d in CLOCKWISE)), Mul(*(weighted(d) for d in COUNTER))),
        20: Eq(I1 * I2 / (WL[6] * WL[10]), Io**2 / (WL[17] * WL[18])),
        21: Eq(Io, sqrt(WL[17] * WL[18] / (WL[6] * WL[10])) * sqrt(I1 * I2)),

        # output current
        22: Eq(Io, sqrt(beta1 * beta2) * (1 - sqrt(beta3)) * VDD / (R * (1 + sqrt(beta4)))),
        23: Eq(beta1, WL[17] * WL[18] / (WL[6] * WL[10])),
        24: Eq(beta2, WL[1] / WL[15]),
        25: Eq(beta3, WL[15] / WL[13]),
        26: Eq(beta4, WL[1] / WL[2]),
    }


EQUATIONS = _equations()
BETAS = {EQUATIONS[number].lhs: EQUATIONS[number].rhs for number in (23, 24, 25, 26)}


# ------------------------------------------------------------------------------
# Derivations
# ------------------------------------------------------------------------------

def same(first, second):
    return simplify(first - second) == 0


def mobility_symbols(expression):
    return sorted(str(symbol) for symbol in expression.free_symbols if symbol in MOBILITY)


def holds_mobility(expression):
    return bool(mobility_symbols(expression))


def equals_eq22(expression):
    return same(expression, EQUATIONS[22].rhs.subs(BETAS))


def physical(expression):
    return refine(expression, OPERATING)


def derive_output(i1=None, i2=None):
    i1 = EQUATIONS[4].rhs if i1 is None else i1
    i2 = EQUATIONS[7].rhs if i2 is None else i2
    output = EQUATIONS[21].rhs.subs({I1: i1, I2: i2})
    return simplify(physical(output))


def output_from_eq20():
    return solve(EQUATIONS[20], Io)[0]


def derive_loop(thresholds=None):
    thresholds = thresholds or dict.fromkeys(LOOP, VTH)
    currents = {6: I1, 10: I2, 17: Io, 18: Io}

    # eq. 14 per loop device into eq. 15
    def gate(device):
        return EQUATIONS[14].rhs.subs({I_ST: currents[device], WL_ST: WL[device],
                                       VTH: thresholds[device]})

    loop = (sum(gate(d) for d in CLOCKWISE) - sum(gate(d) for d in COUNTER)) / (eta * VT)

    # exponentiate, leaving the product law
    product = expand(exp(expand(loop)))
    return solve(Eq(product, 1), Io)[0]


def loop_with_mismatch():
    # dVTH is the clockwise threshold sum less the counter-clockwise one,
    # VTH6 + VTH10 - VTH17 - VTH18, so that a positive dVTH raises Io.
    return sqrt(beta1 * I1 * I2) * exp(dVTH / (2 * eta * VT))


def loop_imbalance():
    return VTH_loop[6] + VTH_loop[10] - VTH_loop[17] - VTH_loop[18]


# ------------------------------------------------------------------------------
# Real-device forms
# ------------------------------------------------------------------------------

def two_diode_current():
    overdrive1, overdrive2 = symbols("Vov1 Vov2", positive=True)
    current1 = mu * Cox * WL[1] * overdrive1**2 / 2
    current2 = mu * Cox * WL[2] * overdrive2**2 / 2

    # equal currents, then the stack across VDD
    overdrive2_solved = solve(Eq(current1, current2), overdrive2)[0]
    stack = Eq(VTH1 + overdrive1 + VTH2 + overdrive2_solved, VDD)
    overdrive1_solved = solve(stack, overdrive1)[0]
    return simplify(current1.subs(overdrive1, overdrive1_solved))


def single_device_current():
    return mu * Cox * WL[1] * (VG - VTH)**2 / 2


def beta_multiplier_current():
    # Solve in root = sqrt(I), where the law is a quadratic. Its linear
    # coefficient is held as a positive symbol while solving, since it is
    # positive exactly when M13 is wider than M15. Of the two roots the one
    # that stays nonzero at dVT = 0 is the operating point; the other goes to
    # the zero-current state.
    root, slope = symbols("root slope", positive=True)
    law = (sqrt(2 * root**2 / (mu * Cox * WL[15])) + VTH15
           - sqrt(2 * root**2 / (mu * Cox * WL[13])) - VTH13 - R * root**2)
    law = expand(law.subs(VTH15, VTH13 + dVT))
    quadratic, linear, constant = Poly(law, root).all_coeffs()

    # write the linear coefficient with the factor whose sign OPERATING fixes
    scale = sqrt(2 / (mu * Cox * WL[15]))
    linear = scale * expand(linear / scale)

    for candidate in solve(quadratic * root**2 + slope * root + constant, root):
        if candidate.subs(dVT, 0) != 0:
            return (candidate**2).subs(slope, linear)
    raise ArithmeticError("beta multiplier law has no nonzero root at dVT = 0")


def output_with_thresholds():
    return derive_output(i1=two_diode_current())


# ------------------------------------------------------------------------------
# Table 1
# ------------------------------------------------------------------------------

TABLE1 = {
    WL[1]:  Rational(1, 10), WL[15]: Rational(1, 10),
    WL[2]:  10,              WL[13]: 10,
    WL[6]:  10,              WL[10]: 10,
    WL[17]: 10,              WL[18]: 10,
    R:      100_000,
    VDD:    1,
}


@dataclass(frozen=True)
class Table1:
    computed_ua: float
    paper_ua:    float
    ratio:       float


def evaluate_table1():
    current = EQUATIONS[22].rhs.subs(BETAS).subs(TABLE1)
    computed_ua = float(current) * 1e6
    return Table1(computed_ua, PAPER_IO_UA, computed_ua / PAPER_IO_UA)


# ------------------------------------------------------------------------------
# Proof and report
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Proof:
    output:      object
    mobility:    list
    equals_eq22: bool


def prove():
    output = derive_output()
    return Proof(output, mobility_symbols(output), equals_eq22(output))


def _line(name, expression, factor=None):
    text = sstr(expression)
    if factor is not None:
        text = f"{factor}*({text})" if expression.is_Add else f"{factor}*{text}"
    return f"   {name:<10} = {text}"


def _literal(*lines):
    return "::\n\n" + "\n".join(lines) + "\n"


def report(proof=None):
    proof = prove() if proof is None else proof
    headroom = VDD - VTH1 - VTH2
    stack = two_diode_current()
    thresholds = output_with_thresholds()
    threshold_eq22 = same(thresholds, EQUATIONS[22].rhs.subs(BETAS).subs(VDD, headroom))
    multiplier = simplify(mu * beta_multiplier_current())
    table = evaluate_table1()
    rule = ".. " + "-" * 76
    title = "Mobility cancellation of the translinear reference"

    def left(expression):
        return ", ".join(mobility_symbols(expression)) or "none"

    return "\n".join([
        rule,
        f".. mobility_proof.rst    generated by {COMMAND}, do not edit",
        rule,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Description",
        "=============",
        "",
        "This page is generated by",
        f"``{COMMAND}`` and must not be edited",
        "by hand. It proves with sympy that the output current of the translinear",
        "reference holds no carrier mobility (Design of translinear circuit-based",
        "temperature-independent reference current, section 2). I1 rises with",
        "mobility and I2 falls with it, and the weak-inversion loop takes their",
        "geometric mean, so mobility leaves the product.",
        "",
        "Symbols follow the paper. WLn is (W/L) of device Mn, mu_h the carrier",
        "mobility and Cox the gate capacitance per area. The proof takes M13 wider",
        "than M15, the only case in which the beta multiplier carries a nonzero",
        "current, and VDD above the two diode thresholds.",
        "",
        "2 Equations used",
        "================",
        "",
        "The current sources of equations 4 and 7 are substituted into the loop",
        "law of equation 21.",
        "",
        _literal(_line("I1", EQUATIONS[4].rhs),
                 _line("I2", EQUATIONS[7].rhs),
                 _line("Io", EQUATIONS[21].rhs)),
        "3 Result",
        "========",
        "",
        "After simplification the output current is as follows.",
        "",
        _literal(_line("Io", proof.output)),
        "The proof holds when no mobility symbol is left and the result equals",
        "equation 22 with the beta ratios of equations 23 to 26.",
        "",
        _literal(f"   mobility symbols left          {left(proof.output)}",
                 f"   equal to equation 22           {str(proof.equals_eq22).lower()}"),
        "4 Thresholds",
        "============",
        "",
        "With the thresholds of the two stacked diodes kept, equal square-law",
        "currents give I1 below. Mobility still cancels in the output, but the",
        "diode headroom VDD - VTH1 - VTH2 takes the place of VDD.",
        "",
        _literal(_line("I1", simplify(stack / headroom**2), "(VDD - VTH1 - VTH2)**2"),
                 _line("Io", simplify(thresholds / headroom), "(VDD - VTH1 - VTH2)"),
                 "",
                 f"   mobility symbols left          {left(thresholds)}",
                 f"   equation 22, headroom for VDD  {str(threshold_eq22).lower()}"),
        "The cancellation is exact only while the beta multiplier devices have",
        "equal thresholds. With dVT = VTH15 - VTH13, negative when body effect",
        "raises the threshold of M13, the product mu_h*I2 keeps mobility. A",
        "threshold imbalance dVTH in the loop, the clockwise sum less the",
        "counter-clockwise one, scales the output through the thermal voltage.",
        "",
        _literal(_line("mu_h*I2", multiplier),
                 _line("Io", loop_with_mismatch())),
        "5 Table 1 evaluation",
        "====================",
        "",
        "Equation 22 at the transistor sizes of the paper's Table 1, with",
        "R = 100 kohm and VDD = 1 V, is set beside the output that the paper",
        "reports. The paper's figure comes from its own simulation models and is",
        "context, not a target.",
        "",
        _literal(f"   equation 22                {table.computed_ua:8.4f} uA",
                 f"   paper, section 3           {table.paper_ua:8.4f} uA",
                 f"   ratio                      {table.ratio:8.4f}"),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meerkat-bias prove",
        description="Prove that mobility cancels in the output of the translinear reference.")
    parser.add_argument("--report", metavar="FILE",
                        help="write the reStructuredText report to FILE instead of stdout")
    args = parser.parse_args(argv)

    proof = prove()
    if proof.mobility:
        print(f"meerkat-bias prove: mobility left in Io ({', '.join(proof.mobility)})",
              file=sys.stderr)
        return 1
    if not proof.equals_eq22:
        print("meerkat-bias prove: derived Io differs from equation 22", file=sys.stderr)
        return 1

    text = report(proof)
    if args.report is None:
        sys.stdout.write(text)
        return 0

    try:
        Path(args.report).write_text(text)
    except OSError as error:
        print(f"meerkat-bias prove: cannot write {args.report} ({error.strerror or error})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
