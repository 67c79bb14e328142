# ------------------------------------------------------------------------------
# test_control_files.py    shared bench control files against hand figures
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from meerkat_bias import spice
from meerkat_bias.trim import CODES, calibrate, load_law, main, spice_number, trim_figures

ROOT       = Path(__file__).resolve().parent.parent
COMMON     = ROOT / "benches" / "common"
CASES      = Path(__file__).parent / "cases"
LAW_085    = CASES / "trim_law_p085.toml"
LAW_TIE    = CASES / "trim_law_tie.toml"
SWEEP_GOOD = CASES / "trim_sweep_good.txt"
HAIR       = 1e-9
EXACT      = 1e-12
TIGHT      = 1e-9

# bench sources, named as in the benches
SOURCES = """Vdd  vdd  0  {vdd}
Vout iout 0  {vout}
Vt4  t4   0  0
Vt3  t3   0  0
Vt2  t2   0  0
Vt1  t1   0  0
Vt0  t0   0  0
"""

# trim code read back from the bit sources, whatever the supply
CODE = "((v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4)) / v(vdd))"

# The toy parts follow the law of the tie case file, law[code] = (76 - code) / 64,
# and give 0.9 uA at its nominal code 12. Its target of 1.0078125 uA then lies
# nearest to 0.9 * 72 / 64 at code 4, a third of a step from the next code.
LAW_UNIT    = 0.9
HAND_CODE   = 4
HAND_OUTPUT = LAW_UNIT * (76 - HAND_CODE) / 64


def law_file(folder, sizing):
    output = folder / f"{sizing.stem}.ctl"
    assert main(["include", str(sizing), "-o", str(output)]) == 0
    return output


def simulate(folder, circuit, body, expect, law=None):
    lines = ["* control file test", circuit, ".control", "set numdgt=17"]
    if law is not None:
        lines.append(f".include {law}")
    lines += [*body, *(f"print {name}" for name in expect), ".endc", ".end", ""]
    job = spice.Job(folder.name, "\n".join(lines), expect=tuple(expect))
    return spice.run(job, folder / "run").figures


# ------------------------------------------------------------------------------
# trim_figures.ctl
# ------------------------------------------------------------------------------

FIGURES = ("iout_untrimmed_ua", "iout_trimmed_ua", "reach_low_pct", "reach_high_pct",
           "step_max_pct", "trim_code", "trim_clamped")

FIXED = "V1 a 0 1\nR1 a 0 1k\n"


def sweep_file(path):
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "#"))]
    outputs = {int(code): float(value) for code, value in rows}
    return [outputs[code] for code in range(CODES)]


def falling(steps):
    # one percent down per code, except the steps given as {code: factor}
    outputs, value = [], 1.2
    for code in range(CODES):
        outputs.append(value)
        value *= steps.get(code, 0.99)
    return outputs


def scaled(outputs, untrimmed):
    return [value * untrimmed / outputs[12] for value in outputs]


def loaded(outputs, length=CODES):
    # before the first analysis, so the vectors go into the constants plot as sweep_codes.ctl leaves them
    lines = [f"let iout_codes_ua = vector({length})"]
    lines += [f"let iout_codes_ua[{code}] = {spice_number(value)}" for code, value in enumerate(outputs)]
    return lines


def run_figures(folder, outputs, sizing, load=None):
    body = (loaded(outputs) if load is None else load) + ["op", f".include {COMMON / 'trim_figures.ctl'}"]
    law = law_file(folder, sizing) if sizing is not None else None
    return simulate(folder, FIXED, body, FIGURES, law)


def python_figures(outputs, sizing):
    trim_law = load_law(sizing)
    figures = trim_figures(outputs, trim_law.nominal_code)
    result = calibrate(outputs[trim_law.nominal_code], trim_law.target_ua, trim_law.law)
    return {
        "iout_untrimmed_ua": outputs[trim_law.nominal_code],
        "iout_trimmed_ua":   outputs[result.code],
        "reach_low_pct":     figures["reach_low_pct"],
        "reach_high_pct":    figures["reach_high_pct"],
        "step_max_pct":      figures["step_max_pct"],
        "trim_code":         result.code,
        "trim_clamped":      int(result.clamped),
    }


# 0.93 uA at code 12 reaches 1 uA best with law[7], as in the calibration tests
GOOD_PART = {"trim_code": 7, "trim_clamped": 0, "iout_untrimmed_ua": 0.93, "iout_trimmed_ua": 1.003109}

LAW_0  = load_law(LAW_085).law[0]
LAW_31 = load_law(LAW_085).law[31]

# Every large step is a ratio of 1.05 or 1.06 against the lower output, so a
# rule that takes one side by position gives 5 / 1.05 % in one of the two directions.
SWEEPS = {
    "good part":           (sweep_file(SWEEP_GOOD),                              GOOD_PART),
    "largest step rises":  (falling({20: 1.05}),                                 {"step_max_pct": 5.0}),
    "largest step falls":  (falling({20: 1 / 1.05}),                             {"step_max_pct": 5.0}),
    "larger step first":   (falling({5: 1 / 1.06, 20: 1 / 1.04}),                {"step_max_pct": 6.0}),
    "larger step second":  (falling({5: 1 / 1.04, 20: 1 / 1.06}),                {"step_max_pct": 6.0}),
    "inside code 0":       (scaled(sweep_file(SWEEP_GOOD), (1 + HAIR) / LAW_0),  {"trim_code": 0, "trim_clamped": 0}),
    "past code 0":         (scaled(sweep_file(SWEEP_GOOD), (1 - HAIR) / LAW_0),  {"trim_code": 0, "trim_clamped": 1}),
    "inside code 31":      (scaled(sweep_file(SWEEP_GOOD), (1 - HAIR) / LAW_31), {"trim_code": 31, "trim_clamped": 0}),
    "past code 31":        (scaled(sweep_file(SWEEP_GOOD), (1 + HAIR) / LAW_31), {"trim_code": 31, "trim_clamped": 1}),
}


@pytest.mark.parametrize("name", list(SWEEPS))
def test_trim_figures_match_python(tmp_path, name):
    outputs, hand = SWEEPS[name]
    expected = python_figures(outputs, LAW_085)
    for key, value in hand.items():
        assert expected[key] == pytest.approx(value, rel=TIGHT)

    figures = run_figures(tmp_path, outputs, LAW_085)
    assert figures == pytest.approx(expected, rel=EXACT)


BROKEN = {
    "no outputs":         [],
    "31 outputs":         loaded(sweep_file(SWEEP_GOOD)[:31], length=31),
    "33 outputs":         loaded(sweep_file(SWEEP_GOOD) + [0.72], length=33),
    "zero output":        loaded(sweep_file(SWEEP_GOOD)[:20] + [0.0] + sweep_file(SWEEP_GOOD)[21:]),
    "negative output":    loaded(sweep_file(SWEEP_GOOD)[:20] + [-0.8] + sweep_file(SWEEP_GOOD)[21:]),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_trim_figures_refuse_outputs(tmp_path, name):
    with pytest.raises(spice.SpiceError, match="iout_codes_ua"):
        run_figures(tmp_path, None, LAW_085, load=BROKEN[name])


def test_trim_figures_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_"):
        run_figures(tmp_path, sweep_file(SWEEP_GOOD), None)


# ------------------------------------------------------------------------------
# sweep_codes.ctl
# ------------------------------------------------------------------------------

# Output 1 uA from the supply plus 0.1 uA per code unit from the bit sources,
# supply current 1 uA plus a table of extra current in uA.
SWEEP_PART = SOURCES.format(vdd=1.8, vout=0) + """Rbase vdd iout 1.8Meg
R0    t0  iout 18Meg
R1    t1  iout 9Meg
R2    t2  iout 4.5Meg
R3    t3  iout 2.25Meg
R4    t4  iout 1.125Meg
Bextra vdd 0 I = 1e-6 * pwl({code}, {table})
"""


def sweep_part(extra):
    # flat a quarter code either side, so the table value holds exactly at every code
    points = [f"{code + side}, {value!r}" for code, value in enumerate(extra) for side in (-0.25, 0.25)]
    return SWEEP_PART.format(code=CODE, table=", ".join(points))


def extra_table(peaks, floor=0.0):
    extra = [floor + 0.01 * (code % 8) for code in range(CODES)]
    for code, value in peaks.items():
        extra[code] = value
    return extra


SWEEP_NAMES = ([f"iout_codes_ua[{code}]" for code in range(CODES)]
               + [f"idd_codes_ua[{code}]" for code in range(CODES)] + ["idd_max_ua", "idd_worst_code"])


def run_sweep(folder, extra, body=("let supply = 1.8",)):
    lines = [*body, f".include {COMMON / 'sweep_codes.ctl'}"]
    return simulate(folder, sweep_part(extra), lines, SWEEP_NAMES)


PEAKS = {
    "tie":           ({9: 0.5, 22: 0.5},  9),
    "first higher":  ({9: 0.6, 22: 0.5},  9),
    "second higher": ({9: 0.5, 22: 0.6},  22),
    "code 0":        ({0: 0.6, 31: 0.5},  0),
    "code 31":       ({0: 0.5, 31: 0.6},  31),
}


@pytest.mark.parametrize("name", list(PEAKS))
def test_sweep_codes_by_hand(tmp_path, name):
    peaks, worst = PEAKS[name]
    extra = extra_table(peaks)
    figures = run_sweep(tmp_path, extra)

    iout = [figures[f"iout_codes_ua[{code}]"] for code in range(CODES)]
    idd = [figures[f"idd_codes_ua[{code}]"] for code in range(CODES)]
    assert iout == pytest.approx([1 + 0.1 * code for code in range(CODES)], rel=TIGHT)
    assert idd == pytest.approx([1 + value for value in extra], rel=TIGHT)
    assert figures["idd_worst_code"] == worst
    assert figures["idd_max_ua"] == idd[worst] == pytest.approx(1 + extra[worst], rel=TIGHT)
    if name == "tie":
        assert idd[9] == idd[22]


def test_sweep_codes_supply_sinks_current(tmp_path):
    extra = extra_table({9: -2.4, 22: -2.5}, floor=-3.0)
    figures = run_sweep(tmp_path, extra)
    assert figures["idd_worst_code"] == 9
    assert figures["idd_max_ua"] == pytest.approx(1 - 2.4, rel=TIGHT)


def test_sweep_codes_after_an_earlier_analysis(tmp_path):
    # the bench may have run an op before, which makes a new plot current
    extra = extra_table({9: 0.6, 22: 0.5})
    figures = run_sweep(tmp_path, extra, body=("let supply = 1.8", "op"))
    assert figures["idd_worst_code"] == 9
    assert figures["idd_max_ua"] == pytest.approx(1 + extra[9], rel=TIGHT)


def test_sweep_codes_without_supply(tmp_path):
    with pytest.raises(spice.SpiceError, match="supply"):
        run_sweep(tmp_path, extra_table({}), body=())


def test_sweep_codes_without_bit_source(tmp_path):
    part = sweep_part(extra_table({})).replace("Vt2  t2   0  0\n", "Rt2  t2   0  1k\n")
    body = ["let supply = 1.8", f".include {COMMON / 'sweep_codes.ctl'}"]
    with pytest.raises(spice.SpiceError, match="vt2"):
        simulate(tmp_path, part, body, SWEEP_NAMES)


# ------------------------------------------------------------------------------
# set_code.ctl
# ------------------------------------------------------------------------------

def run_set_code(folder, code):
    body = ["let supply = 1.8", f"let code = {code}", f".include {COMMON / 'set_code.ctl'}", "op",
            f"let driven = {CODE}"]
    return simulate(folder, sweep_part(extra_table({})), body, ("driven",))


@pytest.mark.parametrize("code", [0, 21, 31])
def test_set_code_drives_the_bits(tmp_path, code):
    assert run_set_code(tmp_path, code)["driven"] == pytest.approx(code, abs=1e-9)


@pytest.mark.parametrize("code", ["32", "-1", "2.5"])
def test_set_code_outside_the_trim_range_voids_the_run(tmp_path, code):
    with pytest.raises(spice.SpiceError, match=f"code = {code} is not a whole number from 0 to 31"):
        run_set_code(tmp_path, code)


# ------------------------------------------------------------------------------
# trimmed_tc.ctl
# ------------------------------------------------------------------------------

# output law[code] * 0.9 uA through a resistor of 1 Mohm at 27 C with tc1 and tc2
TC_PART = SOURCES.format(vdd=1.8, vout=0) + """Bcore core 0 V = {unit} * (76 - {code}) / 64
Rout  core iout 1Meg tc1={tc1!r} tc2={tc2!r}
"""

TC_NAMES = ("tc_box_ppm", "iout_27_ua", "iout_min_ua", "iout_max_ua", "trim_code", "trim_clamped")
TEMPS    = range(0, 101, 10)

# tc1, tc2, and the grid temperatures of the highest and lowest output
TC_CASES = {
    "resistance rises":         (1e-3,  0.0,  0,   100),
    "resistance falls":         (-1e-3, 0.0,  100, 0),
    "resistance least inside":  (0.0,   1e-5, 30,  100),
}


def resistance(tc1, tc2, temp):
    return 1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2


def run_tc(folder, tc1, tc2, law=True):
    part = TC_PART.format(unit=LAW_UNIT, code=CODE, tc1=tc1, tc2=tc2)
    body = ["let supply = 1.8", f".include {COMMON / 'trimmed_tc.ctl'}"]
    return simulate(folder, part, body, TC_NAMES, law_file(folder, LAW_TIE) if law else None)


@pytest.mark.parametrize("name", list(TC_CASES))
def test_trimmed_tc_by_hand(tmp_path, name):
    tc1, tc2, highest, lowest = TC_CASES[name]
    outputs = {temp: HAND_OUTPUT / resistance(tc1, tc2, temp) for temp in TEMPS}
    assert max(outputs, key=outputs.get) == highest
    assert min(outputs, key=outputs.get) == lowest
    box = (outputs[highest] - outputs[lowest]) / (HAND_OUTPUT * 100) * 1e6

    figures = run_tc(tmp_path, tc1, tc2)
    assert figures["trim_code"] == HAND_CODE
    assert figures["trim_clamped"] == 0
    assert figures["iout_27_ua"] == pytest.approx(HAND_OUTPUT, rel=TIGHT)
    assert figures["iout_max_ua"] == pytest.approx(outputs[highest], rel=TIGHT)
    assert figures["iout_min_ua"] == pytest.approx(outputs[lowest], rel=TIGHT)
    assert figures["tc_box_ppm"] == pytest.approx(box, rel=TIGHT)


def test_trimmed_tc_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_"):
        run_tc(tmp_path, 1e-3, 0.0, law=False)


# ------------------------------------------------------------------------------
# tc_codes.ctl
# ------------------------------------------------------------------------------

# output law[code] * 0.9 uA at 27 C, with a slope in temperature that is
# proportional to (code - 12), so it changes sign at code 12, and a bow
CODES_PART = SOURCES.format(vdd=1.8, vout=0) + """Bcore core 0 V = {unit} * (76 - {code}) / 64 * (1 + {slope!r} * ({code} - 12) * (temper - 27) + {bow!r} * (temper - 27)^2)
Rout  core iout 1Meg
"""

CODES_NAMES = ([f"tc_codes_ppm[{code}]" for code in range(CODES)]
               + [f"iout_27_codes_ua[{code}]" for code in range(CODES)]
               + [f"iout_min_codes_ua[{code}]" for code in range(CODES)]
               + [f"iout_max_codes_ua[{code}]" for code in range(CODES)]
               + ["tc_trimmed_ppm", "trim_code", "trim_clamped"])

# slope per code step and bow
CODES_CASES = {
    "slope rises with code":  (2e-5,  0.0),
    "slope falls with code":  (-2e-5, 0.0),
    "bow, least inside":      (2e-5,  1e-6),
    "bow, greatest inside":   (-2e-5, -1e-6),
}


def toy_output(code, temp, slope, bow):
    return LAW_UNIT * (76 - code) / 64 * (1 + slope * (code - 12) * (temp - 27) + bow * (temp - 27) ** 2)


def toy_box(code, slope, bow):
    outputs = [toy_output(code, temp, slope, bow) for temp in TEMPS]
    return (max(outputs) - min(outputs)) / (toy_output(code, 27, slope, bow) * 100) * 1e6


def run_codes(folder, slope, bow, law=True, body=("let supply = 1.8",), part=None):
    circuit = part or CODES_PART.format(unit=LAW_UNIT, code=CODE, slope=slope, bow=bow)
    lines = [*body, f".include {COMMON / 'tc_codes.ctl'}"]
    return simulate(folder, circuit, lines, CODES_NAMES, law_file(folder, LAW_TIE) if law else None)


def test_tc_codes_toy_law_by_hand():
    # 20 ppm/C per code away from code 12, largest at code 31
    assert toy_box(0, 2e-5, 0.0) == pytest.approx(240, rel=TIGHT)
    assert toy_box(31, -2e-5, 0.0) == pytest.approx(380, rel=TIGHT)
    assert toy_box(12, 2e-5, 0.0) == 0

    # with the bow, the extreme of code 10 lies at 47 C
    least = [toy_output(10, temp, 2e-5, 1e-6) for temp in TEMPS]
    greatest = [toy_output(10, temp, -2e-5, -1e-6) for temp in TEMPS]
    assert least.index(min(least)) == greatest.index(max(greatest)) == TEMPS.index(50)


@pytest.mark.parametrize("name", list(CODES_CASES))
def test_tc_codes_by_hand(tmp_path, name):
    slope, bow = CODES_CASES[name]
    figures = run_codes(tmp_path, slope, bow)

    for code in range(CODES):
        outputs = [toy_output(code, temp, slope, bow) for temp in TEMPS]
        assert figures[f"iout_27_codes_ua[{code}]"] == pytest.approx(toy_output(code, 27, slope, bow), rel=TIGHT)
        assert figures[f"iout_min_codes_ua[{code}]"] == pytest.approx(min(outputs), rel=TIGHT)
        assert figures[f"iout_max_codes_ua[{code}]"] == pytest.approx(max(outputs), rel=TIGHT)
        assert figures[f"tc_codes_ppm[{code}]"] == pytest.approx(toy_box(code, slope, bow), rel=1e-7, abs=1e-6)

    assert figures["trim_code"] == HAND_CODE
    assert figures["trim_clamped"] == 0
    assert figures["tc_trimmed_ppm"] == pytest.approx(toy_box(HAND_CODE, slope, bow), rel=1e-7)


def test_tc_codes_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_"):
        run_codes(tmp_path, 2e-5, 0.0, law=False)


def test_tc_codes_without_supply(tmp_path):
    with pytest.raises(spice.SpiceError, match="supply"):
        run_codes(tmp_path, 2e-5, 0.0, body=())


def test_tc_codes_without_bit_source(tmp_path):
    part = CODES_PART.format(unit=LAW_UNIT, code=CODE, slope=2e-5, bow=0.0).replace("Vt2  t2   0  0\n", "Rt2  t2   0  1k\n")
    with pytest.raises(spice.SpiceError, match="vt2"):
        run_codes(tmp_path, 2e-5, 0.0, part=part)


@pytest.mark.parametrize("last_positive, failing", [(30, 31), (0, 1)])
def test_tc_codes_output_not_above_zero_voids_the_run(tmp_path, last_positive, failing):
    # the output crosses zero between two codes, so the first code past it fails
    part = CODES_PART.format(unit=LAW_UNIT, code=CODE, slope=0.0, bow=0.0).replace(
        "(76 - ", f"({last_positive + 0.5} - ", 1)
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        run_codes(tmp_path, 0.0, 0.0, part=part)
    log = (tmp_path / "run" / "run.log").read_text()
    assert f"Error: tc_codes.ctl: the output at 27 C and code {failing} is not above zero" in log


# ------------------------------------------------------------------------------
# line.ctl
# ------------------------------------------------------------------------------

# output (vdd - vout) / R scaled by law[code], 0.9 uA at the nominal supply and code
LINE_PART = SOURCES + """Bout vdd iout I = (v(vdd) - v(iout)) * (76 - {code}) / (64 * {resistance!r})
"""

LINE_NAMES = ("sensitivity_pct_per_v", "iout_low_ua", "iout_mid_ua", "iout_high_ua", "trim_code",
              "trim_clamped", "supply", "v(vdd)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "iout_after_ua")

# nominal supply and output voltage
LINE_CASES = {
    "1.8 V": (1.8, 0.6),
    "1.2 V": (1.2, 0.3),
}


def line_part(vdd, vout):
    return LINE_PART.format(vdd=vdd, vout=vout, code=CODE, resistance=(vdd - vout) / (LAW_UNIT * 1e-6))


def run_line(folder, vdd, vout, law=True, body=None):
    lines = [f"let supply = {vdd}"] if body is None else body
    lines += [f".include {COMMON / 'line.ctl'}", "op", "let iout_after_ua = i(vout) * 1e6"]
    return simulate(folder, line_part(vdd, vout), lines, LINE_NAMES, law_file(folder, LAW_TIE) if law else None)


@pytest.mark.parametrize("name", list(LINE_CASES))
def test_line_by_hand(tmp_path, name):
    vdd, vout = LINE_CASES[name]
    figures = run_line(tmp_path, vdd, vout)
    assert figures["trim_code"] == HAND_CODE
    assert figures["trim_clamped"] == 0
    for key, scale in (("iout_low_ua", 0.9), ("iout_mid_ua", 1.0), ("iout_high_ua", 1.1)):
        assert figures[key] == pytest.approx(HAND_OUTPUT * (scale * vdd - vout) / (vdd - vout), rel=TIGHT)
    assert figures["sensitivity_pct_per_v"] == pytest.approx(100 / (vdd - vout), rel=TIGHT)


@pytest.mark.parametrize("name", list(LINE_CASES))
def test_line_leaves_part_at_nominal(tmp_path, name):
    vdd, vout = LINE_CASES[name]
    figures = run_line(tmp_path, vdd, vout)
    assert figures["supply"] == figures["v(vdd)"] == vdd
    assert [figures[f"v(t{bit})"] for bit in range(5)] == [vdd * ((HAND_CODE >> bit) & 1) for bit in range(5)]
    assert figures["iout_after_ua"] == pytest.approx(figures["iout_mid_ua"], rel=TIGHT)


def test_line_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_"):
        run_line(tmp_path, 1.8, 0.6, law=False)


def test_line_without_supply(tmp_path):
    with pytest.raises(spice.SpiceError, match="supply"):
        run_line(tmp_path, 1.8, 0.6, body=[])


# ------------------------------------------------------------------------------
# t90.ctl
# ------------------------------------------------------------------------------
# The toy output is a piecewise-linear voltage read as uA, so each entry into
# the band falls on a straight segment and its time is exact by hand.

WINDOW     = 20e-6
T90        = ("t90_us", "t90_settled")
RC_SECONDS = 1e-6


def run_t90(folder, output, on_ua, window=WINDOW, stop=None, measured="v(o)", start=0):
    circuit = f"V1 o 0 {output}\nR1 o 0 1k\n"
    body = [f"let on_ua = {on_ua}", f"let t90_window = {window}", f"let t90_start = {start}",
            f"tran 10n {stop or start + window} 0 10n",
            f"let output_ua = {measured}", f".include {COMMON / 't90.ctl'}"]
    return simulate(folder, circuit, body, T90)


def pwl(*points):
    return "pwl(" + " ".join(f"{time}u {value}" for time, value in points) + ")"


# (output, on_ua, t90_us, settled)
T90_CASES = {
    "ramp enters low edge":      (pwl((0, 0), (10, 1)),                             1.0,    9.0,    1),
    "fall enters high edge":     (pwl((0, 2), (10, 1)),                             1.0,    9.0,    1),
    "in band from the start":    ("dc 1",                                           1.0,    0.0,    1),
    "never rises":               ("dc 0",                                           1.0,    20.0,   0),
    "ends just under the band":  (pwl((0, 0), (5, 0.8999)),                         1.0,    20.0,   0),
    "ends just inside the band": (pwl((0, 0), (5, 0.9001)),                         1.0,    5 * 0.9 / 0.9001, 1),
    "ends just over the band":   (pwl((0, 0), (5, 1.1001)),                         1.0,    20.0,   0),
    "on state just under 0.5":   (pwl((0, 0), (5, 0.4999)),                         0.4999, 20.0,   0),
    "on state just over 0.5":    (pwl((0, 0), (5, 0.5001)),                         0.5001, 4.5,    1),
    "overshoot then dip":        (pwl((0, 0), (2, 1), (4, 1.3), (6, 1), (10, 1), (12, 0.6), (14, 1)),
                                  1.0, 12 + 2 * 0.3 / 0.4, 1),
    "dip then overshoot":        (pwl((0, 0), (2, 1), (4, 0.6), (6, 1), (10, 1), (12, 1.3), (14, 1)),
                                  1.0, 12 + 2 * 0.2 / 0.3, 1),
}


@pytest.mark.parametrize("name", list(T90_CASES))
def test_t90_by_hand(tmp_path, name):
    output, on_ua, t90_us, settled = T90_CASES[name]
    figures = run_t90(tmp_path, output, on_ua)
    assert figures["t90_us"] == pytest.approx(t90_us, rel=1e-6, abs=1e-9)
    assert figures["t90_settled"] == settled


# (output, on_ua, start in us, t90_us from the start, settled)
T90_LATE_CASES = {
    "band left before the start":    (pwl((0, 1), (2, 0), (4, 1)),           1.0, 5, 0.0,  1),
    "fall and rise after the start": (pwl((0, 1), (6, 1), (7, 0), (17, 1)), 1.0, 5, 11.0, 1),
    "rise from before the start":    (pwl((0, 0), (10, 1)),                  1.0, 5, 4.0,  1),
    "never rises after the start":   (pwl((0, 1), (4, 1), (5, 0)),           1.0, 5, 20.0, 0),
    "enters as the window ends":     (pwl((0, 1), (4.99, 1), (5, 0), (24.98, 0), (24.99, 1)),
                                      1.0, 5, 24.98 + 0.9 * 0.01 - 5, 1),
}


@pytest.mark.parametrize("name", list(T90_LATE_CASES))
def test_t90_from_a_later_start_by_hand(tmp_path, name):
    output, on_ua, start, t90_us, settled = T90_LATE_CASES[name]
    figures = run_t90(tmp_path, output, on_ua, start=start * 1e-6)
    assert figures["t90_us"] == pytest.approx(t90_us, rel=1e-6, abs=1e-9)
    assert figures["t90_settled"] == settled


def test_t90_of_an_rc_charge_is_tau_ln10(tmp_path):
    circuit = "V1 a 0 pwl(0 0 1p 1)\nR1 a o 1k\nC1 o 0 1n\n"
    body = ["let on_ua = 1", f"let t90_window = {WINDOW}", "let t90_start = 0", f"tran 10n {WINDOW} 0 10n",
            "let output_ua = v(o)", f".include {COMMON / 't90.ctl'}"]
    figures = simulate(tmp_path, circuit, body, T90)
    assert figures["t90_us"] == pytest.approx(RC_SECONDS * 1e6 * math.log(10), rel=1e-3)


def test_t90_transient_shorter_than_the_window_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not span 0 to the end of the window"):
        run_t90(tmp_path, pwl((0, 0), (5, 1)), 1.0, stop=WINDOW / 2)


def test_t90_window_just_past_the_transient_end_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not span 0 to the end of the window"):
        run_t90(tmp_path, pwl((0, 0), (5, 1)), 1.0, start=5e-6, stop=WINDOW + 4.9e-6)


def test_t90_window_ending_on_the_transient_end_runs(tmp_path):
    assert run_t90(tmp_path, pwl((0, 0), (5, 1)), 1.0, start=5e-6, stop=WINDOW + 5e-6)["t90_settled"] == 1


def test_t90_negative_start_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not span 0 to the end of the window"):
        run_t90(tmp_path, pwl((0, 0), (5, 1)), 1.0, start=-1e-6, stop=WINDOW)


def test_t90_without_start(tmp_path):
    circuit = f"V1 o 0 {pwl((0, 0), (5, 1))}\nR1 o 0 1k\n"
    body = ["let on_ua = 1", f"let t90_window = {WINDOW}", f"tran 10n {WINDOW} 0 10n",
            "let output_ua = v(o)", f".include {COMMON / 't90.ctl'}"]
    with pytest.raises(spice.SpiceError, match="t90_start"):
        simulate(tmp_path, circuit, body, T90)


def test_t90_without_output_vector(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_t90(tmp_path, pwl((0, 0), (5, 1)), 1.0, measured="v(nonode)")


def test_t90_without_on_state(tmp_path):
    circuit = f"V1 o 0 {pwl((0, 0), (5, 1))}\nR1 o 0 1k\n"
    body = [f"let t90_window = {WINDOW}", "let t90_start = 0", f"tran 10n {WINDOW} 0 10n",
            "let output_ua = v(o)", f".include {COMMON / 't90.ctl'}"]
    with pytest.raises(spice.SpiceError, match="on_ua"):
        simulate(tmp_path, circuit, body, T90)


# ------------------------------------------------------------------------------
# zero_state.ctl
# ------------------------------------------------------------------------------

def run_zero_state(folder, bma, bmb, su, vdd=1.2):
    circuit = "\n".join([
        f"Vdd vdd 0 {vdd}",
        "X1 vdd toy",
        ".subckt toy vdd",
        f"Vbma bma 0 {bma}", f"Vbmb bmb 0 {bmb}", f"Vsu su 0 {su}",
        "R1 bma 0 1k", "R2 bmb 0 1k", "R3 su 0 1k",
        ".ends", ""])
    body = ["tran 1n 10n", f".include {COMMON / 'zero_state.ctl'}", "let started_off = 1"]
    return simulate(folder, circuit, body, ("started_off",))


@pytest.mark.parametrize("bma, bmb, su", [
    (1.2, 0.0, 0.0),
    (1.2 * 0.991, 1.2 * 0.009, 1.2 * 0.009),
])
def test_zero_state_passes_the_off_state(tmp_path, bma, bmb, su):
    assert run_zero_state(tmp_path, bma, bmb, su)["started_off"] == 1


@pytest.mark.parametrize("bma, bmb, su", [
    (1.2 * 0.989, 0.0, 0.0),
    (1.2, 1.2 * 0.011, 0.0),
    (1.2, 0.0, 1.2 * 0.011),
    (0.78, 0.42, 0.0),
])
def test_zero_state_voids_a_run_that_started_elsewhere(tmp_path, bma, bmb, su):
    with pytest.raises(spice.SpiceError, match="exit status 1.*does not start from the zero-current state"):
        run_zero_state(tmp_path, bma, bmb, su)


def test_zero_state_without_core_net(tmp_path):
    circuit = "Vdd vdd 0 1.2\nR1 vdd 0 1k\n"
    body = ["tran 1n 10n", f".include {COMMON / 'zero_state.ctl'}", "let started_off = 1"]
    with pytest.raises(spice.SpiceError):
        simulate(tmp_path, circuit, body, ("started_off",))


# ------------------------------------------------------------------------------
# noise.ctl
# ------------------------------------------------------------------------------
# The toy part is the noiseless law part of the line tests, with noisy parts
# added between the output pin and a source at vout, so a resistor there
# carries no DC and its whole thermal current flows through Vout.

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
BAND      = (0.5, 500.0)

NOISE_PART = SOURCES.replace("Vdd  vdd  0  {vdd}", "Vdd  vdd  0  dc {vdd} ac 1") + """Bout   vdd iout I = (v(vdd) - v(iout)) * (76 - {code}) / (64 * {resistance!r})
Hsense sense 0 Vout 1
Vnoisy noisy 0 {vout}
"""

NOISE_NAMES = ("in_rms_pa", "spot_1hz_pa", "spot_100hz_pa", "noise_iout_ua", "trim_code", "trim_clamped")


def thermal(resistance):
    return 4 * BOLTZMANN * KELVIN / resistance


def noise_part(elements, vdd=1.8, vout=0.6):
    resistance = (vdd - vout) / (LAW_UNIT * 1e-6)
    return NOISE_PART.format(vdd=vdd, vout=vout, code=CODE, resistance=resistance) + elements


def run_noise(folder, elements, law=True, body=None, part=None, after=(), expect=NOISE_NAMES):
    lines = ["let supply = 1.8"] if body is None else body
    lines += [f".include {COMMON / 'noise.ctl'}", *after]
    circuit = noise_part(elements) if part is None else part
    return simulate(folder, circuit, lines, expect, law_file(folder, LAW_TIE) if law else None)


def voided_log(folder, elements, **options):
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        run_noise(folder, elements, **options)
    return (folder / "run" / "run.log").read_text()


@pytest.mark.parametrize("resistance", [1e3, 47e3])
def test_noise_of_a_resistor_by_hand(tmp_path, resistance):
    figures = run_noise(tmp_path, f"Rnoisy noisy iout {resistance!r}\n")
    assert figures["trim_code"] == HAND_CODE
    assert figures["trim_clamped"] == 0
    assert figures["noise_iout_ua"] == pytest.approx(HAND_OUTPUT, rel=TIGHT)
    spot = math.sqrt(thermal(resistance)) * 1e12
    assert figures["in_rms_pa"] == pytest.approx(spot * math.sqrt(BAND[1] - BAND[0]), rel=1e-4)
    assert figures["spot_1hz_pa"] == pytest.approx(spot, rel=1e-5)
    assert figures["spot_100hz_pa"] == pytest.approx(spot, rel=1e-5)


# 1 Mohm into the output pin through 15.9 nF, a high pass at 10 Hz, so the
# spot noise at 1 Hz is a tenth of that at 100 Hz
FILTER_OHMS  = 1e6
FILTER_FARAD = 1 / (2 * math.pi * 10 * FILTER_OHMS)


def filtered_power(frequency):
    x = 2 * math.pi * FILTER_OHMS * FILTER_FARAD * frequency
    return thermal(FILTER_OHMS) * x * x / (1 + x * x)


def filtered_integral(low, high):
    rate = 2 * math.pi * FILTER_OHMS * FILTER_FARAD
    return thermal(FILTER_OHMS) * ((high - low) - (math.atan(rate * high) - math.atan(rate * low)) / rate)


def test_noise_of_a_filtered_resistor_by_hand(tmp_path):
    elements = f"Rfilter node 0 {FILTER_OHMS!r}\nCfilter node iout {FILTER_FARAD!r}\n"
    figures = run_noise(tmp_path, elements)
    assert figures["spot_1hz_pa"] == pytest.approx(math.sqrt(filtered_power(1.0)) * 1e12, rel=1e-5)
    assert figures["spot_100hz_pa"] == pytest.approx(math.sqrt(filtered_power(100.0)) * 1e12, rel=1e-5)
    assert figures["spot_100hz_pa"] > 9 * figures["spot_1hz_pa"]
    assert figures["in_rms_pa"] == pytest.approx(math.sqrt(filtered_integral(*BAND)) * 1e12, rel=1e-3)


def test_noise_leaves_the_contribution_list_current(tmp_path):
    after = ["let listed_power = onoise_total_rnoisy", "let listed_total = onoise_total"]
    figures = run_noise(tmp_path, "Rnoisy noisy iout 1e3\n", after=after,
                        expect=("listed_power", "listed_total", "in_rms_pa"))
    power = thermal(1e3) * (BAND[1] - BAND[0])
    assert figures["listed_power"] == pytest.approx(power, rel=1e-4)
    assert figures["listed_total"] == pytest.approx(power, rel=1e-4)
    assert figures["in_rms_pa"] == pytest.approx(math.sqrt(figures["listed_total"]) * 1e12, rel=TIGHT)


# A negative resistor has negative thermal noise, as the kit's fully-on
# nfet_g5v0d10v5 has. Beside a larger positive one the total stays positive.
CONTRIBUTIONS = {
    "negative listed first":    "Ra noisy iout -2e3\nRz noisy iout 1e3\n",
    "negative listed last":     "Ra noisy iout 1e3\nRz noisy iout -2e3\n",
    "just below zero":          "Ra noisy iout 1e3\nRz noisy iout -1e12\n",
}


@pytest.mark.parametrize("name", list(CONTRIBUTIONS))
def test_noise_negative_contribution_voids_the_run(tmp_path, name):
    log = voided_log(tmp_path, CONTRIBUTIONS[name])
    assert "Error: noise.ctl: a contribution of the noise plot is negative or not a number" in log
    assert "in_rms_pa = " not in log


def test_noise_tiny_positive_contribution_passes(tmp_path):
    figures = run_noise(tmp_path, "Ra noisy iout 1e3\nRz noisy iout 1e12\n")
    power = (thermal(1e3) + thermal(1e12)) * (BAND[1] - BAND[0])
    assert figures["in_rms_pa"] == pytest.approx(math.sqrt(power) * 1e12, rel=1e-4)


# A diode of 1 A saturation current carries about 2.5e8 A at 0.5 V, and its
# flicker noise of kf = 1e300 and af = 400 overflows, which makes the total nan.
TOTALS = {
    "negative total":  "Rnoisy noisy iout -1e3\n",
    "zero total":      "Ra noisy iout 1e3\nRz noisy iout -1e3\n",
    "nan total":       "Vanode anode 0 1.1\nDnoisy anode iout overflow\n.model overflow d is=1 kf=1e300 af=400\n",
}


@pytest.mark.parametrize("name", list(TOTALS))
def test_noise_total_not_positive_and_finite_voids_the_run(tmp_path, name):
    log = voided_log(tmp_path, TOTALS[name])
    assert "Error: noise.ctl: the integrated noise power is" in log
    assert "not a positive finite number" in log


def test_noise_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_"):
        run_noise(tmp_path, "Rnoisy noisy iout 1e3\n", law=False)


def test_noise_with_a_short_law_voids_the_run(tmp_path):
    body = ["let trim_law = vector(31)", "let supply = 1.8"]
    with pytest.raises(spice.SpiceError, match="trim_law holds 31 values, not 32"):
        run_noise(tmp_path, "Rnoisy noisy iout 1e3\n", body=body)


def test_noise_without_supply(tmp_path):
    with pytest.raises(spice.SpiceError, match="supply"):
        run_noise(tmp_path, "Rnoisy noisy iout 1e3\n", body=[])


def test_noise_without_ac_input_voids_the_run(tmp_path):
    part = noise_part("Rnoisy noisy iout 1e3\n").replace("dc 1.8 ac 1", "dc 1.8")
    log = voided_log(tmp_path, None, part=part)
    assert "Error: noise.ctl: the integrated noise power is 0 A^2" in log


def test_noise_without_sense_source(tmp_path):
    part = noise_part("Rnoisy noisy iout 1e3\n").replace("Hsense sense 0 Vout 1\n", "")
    with pytest.raises(spice.SpiceError):
        run_noise(tmp_path, None, part=part)
