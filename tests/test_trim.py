# ------------------------------------------------------------------------------
# test_trim.py    trim law, calibration, trim figures and calibrate command
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import pytest

from meerkat_bias.cli import calibrate_command
from meerkat_bias.trim import (CODES, Calibration, TrimError, calibrate, choose_nominal, load_law, trim_figures,
                               trim_margins)

CASES   = Path(__file__).parent / "cases"
LAW_085 = CASES / "trim_law_p085.toml"
LAW_100 = CASES / "trim_law_p100.toml"
HAIR    = 1e-9


def law_formula(exponent, ratio=0.02, nominal=12):
    return [((1 + nominal * ratio) / (1 + code * ratio)) ** exponent for code in range(32)]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_sizing(folder, **trim):
    table = {"nominal_code": 12, "target_ua": 1.0, "law": law_formula(0.85)}
    table.update(trim)
    lines = ["[trim]"]
    for key, value in table.items():
        if value is not None:
            lines.append(f"{key} = {toml_value(value)}")
    path = folder / "sizing.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, exponent", [(LAW_085, 0.85), (LAW_100, 1.0)])
def test_case_file_matches_formula(path, exponent):
    trim_law = load_law(path)
    assert trim_law.nominal_code == 12
    assert trim_law.target_ua == 1.0
    assert trim_law.law == pytest.approx(law_formula(exponent), abs=1e-9)


# ------------------------------------------------------------------------------
# load_law, accepted files
# ------------------------------------------------------------------------------

def test_load_law_nominal_just_inside_tolerance(tmp_path):
    law = law_formula(0.85)
    law[12] = 1.0 + 0.9e-6
    assert load_law(write_sizing(tmp_path, law=law)).law[12] == law[12]


@pytest.mark.parametrize("nominal", [0, 31])
def test_load_law_nominal_at_either_end(tmp_path, nominal):
    law = law_formula(0.85, nominal=nominal)
    assert load_law(write_sizing(tmp_path, nominal_code=nominal, law=law)).nominal_code == nominal


def test_load_law_integer_target(tmp_path):
    assert load_law(write_sizing(tmp_path, target_ua=1)).target_ua == 1.0


# ------------------------------------------------------------------------------
# load_law, rejected files
# ------------------------------------------------------------------------------

def test_load_law_missing_file(tmp_path):
    with pytest.raises(TrimError, match="not found"):
        load_law(tmp_path / "absent.toml")


def test_load_law_folder_instead_of_file(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        load_law(tmp_path)


@pytest.mark.parametrize("text", [
    "[trim\nnominal_code = 12\n",
    "[trim]\nnominal_code = = 12\n",
    "\x00\xff\xfe",
])
def test_load_law_garbled_file(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(TrimError, match="not valid TOML"):
        load_law(path)


def test_load_law_no_trim_table(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[mirror]\nratio = 4\n")
    with pytest.raises(TrimError, match=r"no \[trim\] table"):
        load_law(path)


def test_load_law_trim_not_a_table(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("trim = 3\n")
    with pytest.raises(TrimError, match="must be a table"):
        load_law(path)


@pytest.mark.parametrize("key", ["nominal_code", "target_ua", "law"])
def test_load_law_missing_key(tmp_path, key):
    with pytest.raises(TrimError, match=f"has no {key}"):
        load_law(write_sizing(tmp_path, **{key: None}))


@pytest.mark.parametrize("trim, message", [
    ({"nominal_code": 12.0},                 "nominal_code must be an integer"),
    ({"nominal_code": True},                 "nominal_code must be an integer"),
    ({"nominal_code": "12"},                 "nominal_code must be an integer"),
    ({"nominal_code": -1},                   "nominal_code must lie in 0 to 31"),
    ({"nominal_code": 32},                   "nominal_code must lie in 0 to 31"),
    ({"target_ua": 0.0},                     "target_ua must be above zero"),
    ({"target_ua": -1.0},                    "target_ua must be above zero"),
    ({"target_ua": math.nan},                "target_ua must be finite"),
    ({"target_ua": math.inf},                "target_ua must be finite"),
    ({"target_ua": "1.0"},                   "target_ua must be a number"),
    ({"law": "1.0"},                         "law must be a list"),
    ({"law": 1.0},                           "law must be a list"),
    ({"law": law_formula(0.85)[:31]},        "law must hold 32 numbers, got 31"),
    ({"law": law_formula(0.85) + [0.79]},    "law must hold 32 numbers, got 33"),
])
def test_load_law_bad_value(tmp_path, trim, message):
    with pytest.raises(TrimError, match=message):
        load_law(write_sizing(tmp_path, **trim))


@pytest.mark.parametrize("code, value, message", [
    (31, 0.0,      r"law\[31\] must be above zero"),
    (31, -0.8,     r"law\[31\] must be above zero"),
    (5,  math.nan, r"law\[5\] must be finite"),
    (0,  math.inf, r"law\[0\] must be finite"),
    (20, "0.9",    r"law\[20\] must be a number"),
    (20, True,     r"law\[20\] must be a number"),
])
def test_load_law_bad_law_entry(tmp_path, code, value, message):
    law = law_formula(0.85)
    law[code] = value
    with pytest.raises(TrimError, match=message):
        load_law(write_sizing(tmp_path, law=law))


@pytest.mark.parametrize("offset", [1.1e-6, -1.1e-6])
def test_load_law_nominal_just_past_tolerance(tmp_path, offset):
    law = law_formula(0.85)
    law[12] = 1.0 + offset
    with pytest.raises(TrimError, match=r"law\[12\] at the nominal code must be 1"):
        load_law(write_sizing(tmp_path, law=law))


@pytest.mark.parametrize("code, value", [(20, law_formula(0.85)[19]), (27, 0.9), (1, 1.3)])
def test_load_law_not_falling(tmp_path, code, value):
    law = law_formula(0.85)
    law[code] = value
    with pytest.raises(TrimError, match="must fall strictly with code"):
        load_law(write_sizing(tmp_path, law=law))


def test_load_law_rising_law(tmp_path):
    law = law_formula(-0.85)
    with pytest.raises(TrimError, match="must fall strictly with code"):
        load_law(write_sizing(tmp_path, law=law))


# ------------------------------------------------------------------------------
# calibrate, range ends
# ------------------------------------------------------------------------------

@pytest.fixture
def law_085():
    return load_law(LAW_085).law


def test_calibrate_hair_above_code_0_clamps(law_085):
    result = calibrate(0.9, 0.9 * law_085[0] * (1 + HAIR), law_085)
    assert (result.code, result.clamped) == (0, True)
    assert result.predicted == 0.9 * law_085[0]


@pytest.mark.parametrize("scale", [1 - HAIR, 1.0])
def test_calibrate_at_or_below_code_0_is_inside(law_085, scale):
    result = calibrate(0.9, 0.9 * law_085[0] * scale, law_085)
    assert (result.code, result.clamped) == (0, False)


def test_calibrate_hair_below_code_31_clamps(law_085):
    result = calibrate(1.1, 1.1 * law_085[31] * (1 - HAIR), law_085)
    assert (result.code, result.clamped) == (31, True)
    assert result.predicted == 1.1 * law_085[31]


@pytest.mark.parametrize("scale", [1 + HAIR, 1.0])
def test_calibrate_at_or_above_code_31_is_inside(law_085, scale):
    result = calibrate(1.1, 1.1 * law_085[31] * scale, law_085)
    assert (result.code, result.clamped) == (31, False)


@pytest.mark.parametrize("measured, code", [(0.5, 0), (2.0, 31)])
def test_calibrate_far_outside_clamps(law_085, measured, code):
    result = calibrate(measured, 1.0, law_085)
    assert (result.code, result.clamped) == (code, True)


# ------------------------------------------------------------------------------
# calibrate, nearest code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper", [(6, 7), (20, 21)])
def test_calibrate_either_side_of_midpoint(law_085, lower, upper):
    measured = 0.93
    midpoint = measured * (law_085[lower] + law_085[upper]) / 2
    above = calibrate(measured, midpoint * (1 + HAIR), law_085)
    below = calibrate(measured, midpoint * (1 - HAIR), law_085)
    assert (above.code, above.clamped) == (lower, False)
    assert (below.code, below.clamped) == (upper, False)


def test_calibrate_exact_tie_takes_lower_code():
    # steps of 1/64 and a target of 1 + 1/128 are exact in binary, so the tie is exact
    law = [1 + (12 - code) / 64 for code in range(32)]
    target = 1 + 1 / 128
    assert abs(law[11] - target) == abs(law[12] - target)
    result = calibrate(1.0, target, law)
    assert (result.code, result.clamped) == (11, False)
    assert result.predicted == law[11]


def test_calibrate_hand_calculation_p100():
    # with p = 1, Ru/R0 = 0.02 and nominal 12, a part measuring 0.9 uA needs
    # R(code)/R(12) = 0.9, so 1 + 0.02 code = 0.9 * 1.24 = 1.116 and code = 5.8, nearest 6.
    # Code 6 predicts 0.9 * 1.24 / 1.12 = 0.996429 uA and code 5 predicts
    # 0.9 * 1.24 / 1.10 = 1.014545 uA, so 6 is nearer.
    result = calibrate(0.9, 1.0, load_law(LAW_100).law)
    assert result == Calibration(code=6, clamped=False, predicted=pytest.approx(0.996429, abs=1e-6))


def test_calibrate_realistic_p085(law_085):
    # (1.24 / R)^0.85 = 1 / 0.93 gives R = 1.1385 and code 6.93, nearest 7.
    # Code 7 predicts 0.93 * (1.24 / 1.14)^0.85 = 0.998901 uA.
    result = calibrate(0.93, 1.0, law_085)
    assert (result.code, result.clamped) == (7, False)
    assert result.predicted == pytest.approx(0.998901, abs=1e-6)


def test_calibrate_error_within_half_step_over_range(law_085):
    # a target midway between codes k and k + 1 is missed by (r - 1) / (r + 1), r = law[k] / law[k + 1]
    ratios = [law_085[k] / law_085[k + 1] for k in range(31)]
    bound = max((ratio - 1) / (ratio + 1) for ratio in ratios)
    low = 1.0 / law_085[0]
    high = 1.0 / law_085[31]
    for index in range(1001):
        measured = low + (high - low) * index / 1000
        result = calibrate(measured, 1.0, law_085)
        assert not result.clamped
        assert abs(result.predicted - 1.0) <= bound * (1 + 1e-9)


def test_calibration_is_frozen(law_085):
    result = calibrate(0.93, 1.0, law_085)
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.code = 3


# ------------------------------------------------------------------------------
# calibrate, rejected inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0.0, -0.9, math.nan, math.inf, "0.9", None, True])
def test_calibrate_bad_measured(law_085, value):
    with pytest.raises(TrimError, match="measured current"):
        calibrate(value, 1.0, law_085)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "1.0", None])
def test_calibrate_bad_target(law_085, value):
    with pytest.raises(TrimError, match="target current"):
        calibrate(0.93, value, law_085)


@pytest.mark.parametrize("law, message", [
    (None,                                   "must be a list"),
    ("1.0",                                  "must be a list"),
    (law_formula(0.85)[:31],                 "must hold 32 numbers"),
    (law_formula(0.85) + [0.7],              "must hold 32 numbers"),
    (law_formula(0.85)[:31] + [0.0],         r"law\[31\] must be above zero"),
    (law_formula(0.85)[:31] + [math.nan],    r"law\[31\] must be finite"),
    (law_formula(-0.85),                     "must fall strictly"),
    ([1.0] * 32,                             "must fall strictly"),
])
def test_calibrate_bad_law(law, message):
    with pytest.raises(TrimError, match=message):
        calibrate(0.93, 1.0, law)


# ------------------------------------------------------------------------------
# trim_figures
# ------------------------------------------------------------------------------

def test_trim_figures_hand_calculation_p100():
    # with p = 1 the outputs are 1.24 / (1 + 0.02 code) against code 12, so the low
    # reach is 1.24 / 1.62 - 1 = -23.4568 %, the high reach 1.24 - 1 = 24 % and the
    # largest step is between codes 0 and 1, 1.02 - 1 = 2 %.
    figures = trim_figures(load_law(LAW_100).law, 12)
    assert figures["reach_low_pct"] == pytest.approx(-23.4568, abs=1e-4)
    assert figures["reach_high_pct"] == pytest.approx(24.0, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["step_max_codes"] == (0, 1)


def test_trim_figures_falling_and_rising():
    falling = [0.93 * value for value in law_formula(0.85)]
    rising = falling[::-1]

    down = trim_figures(falling, 12)
    assert down["reach_low_pct"] == pytest.approx((falling[31] / falling[12] - 1) * 100)
    assert down["reach_high_pct"] == pytest.approx((falling[0] / falling[12] - 1) * 100)
    assert down["step_max_codes"] == (0, 1)

    up = trim_figures(rising, 12)
    assert up["reach_low_pct"] == pytest.approx((rising[0] / rising[12] - 1) * 100)
    assert up["reach_high_pct"] == pytest.approx((rising[31] / rising[12] - 1) * 100)
    assert up["step_max_codes"] == (30, 31)
    assert up["step_max_pct"] == pytest.approx(down["step_max_pct"])


def geometric(step_pct, jumps):
    outputs = [1.0]
    for code in range(1, 32):
        outputs.append(outputs[-1] / (1 + jumps.get(code - 1, step_pct) / 100))
    return outputs


@pytest.mark.parametrize("jumps, pair, step", [
    ({2: 3.0, 28: 2.5},  (2, 3),   3.0),
    ({2: 2.5, 28: 3.0},  (28, 29), 3.0),
    ({0: 1.2, 30: 4.0},  (30, 31), 4.0),
    ({0: 4.0, 30: 1.2},  (0, 1),   4.0),
])
def test_trim_figures_worst_step(jumps, pair, step):
    figures = trim_figures(geometric(1.0, jumps), 12)
    assert figures["step_max_codes"] == pair
    assert figures["step_max_pct"] == pytest.approx(step)


def test_trim_figures_step_against_lower_output():
    outputs = geometric(1.0, {})
    outputs[20] = outputs[19] * 1.05
    outputs[21:] = [outputs[20] / 1.01 ** (code - 20) for code in range(21, 32)]
    figures = trim_figures(outputs, 12)
    assert figures["step_max_codes"] == (19, 20)
    assert figures["step_max_pct"] == pytest.approx(5.0)


def test_trim_figures_extremes_inside_range():
    outputs = [1.0 + 0.001 * code for code in range(32)]
    outputs[17] = 1.5
    outputs[3] = 0.6
    figures = trim_figures(outputs, 12)
    assert figures["reach_high_pct"] == pytest.approx((1.5 / outputs[12] - 1) * 100)
    assert figures["reach_low_pct"] == pytest.approx((0.6 / outputs[12] - 1) * 100)


@pytest.mark.parametrize("outputs, message", [
    ([1.0] * 31,                   "must hold 32 numbers, got 31"),
    ([1.0] * 33,                   "must hold 32 numbers, got 33"),
    ([1.0] * 31 + [math.nan],      r"outputs\[31\] must be finite"),
    ([math.inf] + [1.0] * 31,      r"outputs\[0\] must be finite"),
    ([1.0] * 16 + [0.0] * 16,      r"outputs\[16\] must be above zero"),
    ([1.0] * 31 + [-1.0],          r"outputs\[31\] must be above zero"),
    ([1.0] * 31 + ["1.0"],         r"outputs\[31\] must be a number"),
    (None,                         "must be a list"),
])
def test_trim_figures_bad_outputs(outputs, message):
    with pytest.raises(TrimError, match=message):
        trim_figures(outputs, 12)


@pytest.mark.parametrize("nominal", [-1, 32, 12.0, True])
def test_trim_figures_bad_nominal(nominal):
    with pytest.raises(TrimError, match="nominal_code"):
        trim_figures([1.0 - 0.01 * code for code in range(32)], nominal)


# ------------------------------------------------------------------------------
# calibrate command
# ------------------------------------------------------------------------------

def test_calibrate_command_prints_code(capsys):
    assert calibrate_command([str(LAW_100), "--measured", "0.9"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "trim_code = 6\npredicted_ua = 0.996429\n"
    assert captured.err == ""


def test_calibrate_command_target_option(capsys):
    # 1.24 / (1 + 0.02 code) = 0.9 gives code 18.9, and code 19 predicts 1.24 / 1.38 = 0.898551 uA
    assert calibrate_command([str(LAW_100), "--measured", "1.0", "--target", "0.9"]) == 0
    assert capsys.readouterr().out == "trim_code = 19\npredicted_ua = 0.898551\n"


@pytest.mark.parametrize("measured", ["0.7", "1.5"])
def test_calibrate_command_clamp_is_an_error(capsys, measured):
    assert calibrate_command([str(LAW_100), "--measured", measured]) == 3
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "outside the trim range" in captured.err


@pytest.mark.parametrize("argv", [
    [str(CASES / "absent.toml"), "--measured", "0.9"],
    [str(LAW_100), "--measured", "nan"],
    [str(LAW_100), "--measured", "0"],
    [str(LAW_100), "--measured", "0.9", "--target", "-1"],
])
def test_calibrate_command_bad_input(capsys, argv):
    assert calibrate_command(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("meerkat-bias calibrate: ")
    assert captured.err.count("\n") == 1


@pytest.mark.parametrize("argv", [[str(LAW_100)], [str(LAW_100), "--measured", "lots"], []])
def test_calibrate_command_usage_error(capsys, argv):
    assert calibrate_command(argv) == 2
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Nominal code from every corner's law
# ------------------------------------------------------------------------------

def power_law(units, exponent=1.0):
    return [(units + code) ** -exponent for code in range(CODES)]


def test_choose_nominal_by_hand():
    # 54 units: code 12 gives -22.35% and +22.22%, code 11 only +20.37% up
    code, margin, worst, _ = choose_nominal({"tt": power_law(54)}, range(10, 15), step_pct=5.0)
    assert code == 12
    assert worst == "reach_high@tt"
    assert margin == pytest.approx((66 / 54 - 1) * 100 - 20, abs=1e-9)


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_choose_nominal_takes_the_worse_corner(order):
    # the weaker exponent at ff closes its reach first, whichever order the corners come in
    laws = {"tt": power_law(54), "ff": power_law(54, 0.9)}
    code, margin, worst, margins = choose_nominal({name: laws[name] for name in order}, range(10, 15),
                                                  step_pct=5.0)
    assert worst.endswith("@ff")
    assert margin == min(margins.values())


def test_margin_just_past_the_reach():
    # 60 units: code 12 reaches 20.0% up exactly, code 11 18.3%
    outputs = power_law(60)
    assert trim_margins(outputs, 12)["reach_high"] == pytest.approx(0.0, abs=1e-9)
    assert trim_margins(outputs, 11)["reach_high"] < 0


def test_choose_nominal_needs_corners_and_codes():
    with pytest.raises(TrimError, match="no corner"):
        choose_nominal({}, range(10, 15))
    with pytest.raises(TrimError, match="no candidate"):
        choose_nominal({"tt": power_law(54)}, [])
    with pytest.raises(TrimError, match="0 to 31"):
        choose_nominal({"tt": power_law(54)}, [40])
