# ------------------------------------------------------------------------------
# test_equations.py    paper equations and the mobility proof
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from sympy import Eq, Symbol, log, simplify, sqrt

from meerkat_bias import equations
from meerkat_bias.equations import (BETAS, EQUATIONS, I0, VDD, VG, VT, VTH, VTH1, VTH2, VTH13,
                                    VTH_loop, WL, Cox, Io, R, beta1, dVT, dVTH, mu,
                                    beta_multiplier_current, derive_loop, derive_output,
                                    equals_eq22, evaluate_table1, holds_mobility,
                                    loop_imbalance, loop_with_mismatch, main, output_from_eq20,
                                    output_with_thresholds, physical, same,
                                    single_device_current, two_diode_current)

REPORT   = Path(__file__).resolve().parent.parent / "doc" / "mobility_proof.rst"
HAND_UA  = 0.9 / (1.1 * 100e3) * 1e6
PTAT_I2  = VT * log(Symbol("K", positive=True)) / R


# ------------------------------------------------------------------------------
# Proof
# ------------------------------------------------------------------------------

def test_output_holds_no_mobility_and_equals_eq22():
    output = derive_output()
    assert not holds_mobility(output)
    assert equals_eq22(output)


def test_ptat_i2_keeps_mobility():
    output = derive_output(i2=PTAT_I2)
    assert holds_mobility(output)
    assert not equals_eq22(output)


@pytest.mark.parametrize("i2, message", [
    (PTAT_I2, "mobility left"),
    (2 * EQUATIONS[7].rhs, "differs from equation 22"),
])
def test_failing_proof_returns_1(monkeypatch, capsys, tmp_path, i2, message):
    derive = equations.derive_output
    monkeypatch.setattr(equations, "derive_output", lambda: derive(i2=i2))
    assert main(["--report", str(tmp_path / "proof.rst")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "proof.rst").exists()


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_eq21_follows_from_eq20_and_the_loop():
    assert same(output_from_eq20(), EQUATIONS[21].rhs)
    assert same(derive_loop(), EQUATIONS[21].rhs)


def test_loop_mismatch_reduces_to_eq21():
    mismatch = loop_with_mismatch().subs(beta1, BETAS[beta1])
    assert same(mismatch.subs(dVTH, 0), EQUATIONS[21].rhs)
    assert same(derive_loop(VTH_loop), mismatch.subs(dVTH, loop_imbalance()))


# ------------------------------------------------------------------------------
# Real-device forms
# ------------------------------------------------------------------------------

def test_two_diode_current_reduces_to_eq4():
    current = two_diode_current()
    expected = mu * Cox * WL[1] * (VDD - VTH1 - VTH2)**2 / (2 * (1 + sqrt(WL[1] / WL[2]))**2)
    assert same(current, expected)
    assert same(current.subs({VTH1: 0, VTH2: 0}), EQUATIONS[4].rhs)


def test_single_device_output_holds_no_mobility():
    assert same(single_device_current(), mu * Cox * WL[1] * (VG - VTH)**2 / 2)
    assert not holds_mobility(derive_output(i1=single_device_current()))


def test_beta_multiplier_reduces_to_eq7():
    current = beta_multiplier_current()
    assert same(physical(current.subs(dVT, 0)), EQUATIONS[7].rhs)
    assert holds_mobility(simplify(mu * current))


def test_beta_multiplier_root_meets_its_law():
    values = {mu: 0.01, Cox: 0.008, WL[15]: 0.1, WL[13]: 10, R: 100e3, dVT: -0.005, VTH13: 0.4}
    current = float(beta_multiplier_current().subs(values))
    gain = values[mu] * values[Cox]
    left = (2 * current / (gain * values[WL[15]]))**0.5 + values[VTH13] + values[dVT]
    right = (2 * current / (gain * values[WL[13]]))**0.5 + values[VTH13] + current * values[R]
    assert current > 0
    assert left == pytest.approx(right, rel=1e-9)


def test_threshold_output_replaces_vdd_by_headroom():
    output = output_with_thresholds()
    assert not holds_mobility(output)
    assert same(output, EQUATIONS[22].rhs.subs(BETAS).subs(VDD, VDD - VTH1 - VTH2))


# ------------------------------------------------------------------------------
# Table 1 and equation set
# ------------------------------------------------------------------------------

def test_table1_against_hand_calculation():
    table = evaluate_table1()
    assert table.computed_ua == pytest.approx(8.1818, rel=1e-4)
    assert table.computed_ua == pytest.approx(HAND_UA, rel=1e-9)
    assert table.paper_ua == 25.06
    assert table.ratio == pytest.approx(HAND_UA / 25.06, rel=1e-9)


def test_every_equation_is_present():
    assert sorted(EQUATIONS) == list(range(1, 27))
    assert all(isinstance(equation, Eq) for equation in EQUATIONS.values())
    assert I0 != Io
    assert I0 in EQUATIONS[8].free_symbols and Io not in EQUATIONS[8].free_symbols
    assert Io in EQUATIONS[22].free_symbols and I0 not in EQUATIONS[22].free_symbols


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_committed_report_is_current(capsys, tmp_path):
    written = tmp_path / "mobility_proof.rst"
    assert main(["--report", str(written)]) == 0
    assert written.read_text() == REPORT.read_text()
    assert capsys.readouterr().out == ""


def test_report_goes_to_stdout_without_option(monkeypatch, capsys):
    monkeypatch.setattr(equations, "report", lambda proof: "report text\n")
    assert main([]) == 0
    assert capsys.readouterr().out == "report text\n"


def test_unknown_option_exits_non_zero(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--bogus"])
    assert stop.value.code != 0
