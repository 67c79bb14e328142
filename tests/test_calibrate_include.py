# ------------------------------------------------------------------------------
# test_calibrate_include.py    ngspice calibration include against calibrate()
# ------------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias import spice
from meerkat_bias.trim import CODES, calibrate, load_law, main, spice_number

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases"
CALIBRATE = ROOT / "benches" / "common" / "calibrate.ctl"
SIZING    = ROOT / "designs" / "sky130" / "iref" / "sizing.toml"
LAW_085   = CASES / "trim_law_p085.toml"
LAW_TIE   = CASES / "trim_law_tie.toml"
HAIR      = 1e-9

CIRCUIT = """V1 a 0 1
R1 a 0 1k
"""


def law_file(folder, sizing):
    output = folder / f"{Path(sizing).stem}.ctl"
    assert main(["include", str(sizing), "-o", str(output)]) == 0
    return output


def calibration_lines(measured, target, label=""):
    lines = ["op", f"let trim_measured_ua = {spice_number(measured)}"]
    if target is not None:
        lines.append(f"let trim_target_ua = {spice_number(target)}")
    lines += [f".include {CALIBRATE}", "op",
              f'echo "code{label} = $&trim_code"',
              f'echo "clamped{label} = $&trim_clamped"']
    return lines


def deck(law, body):
    lines = ["* calibrate include", CIRCUIT, ".control"]
    if law is not None:
        lines.append(f".include {law}")
    lines += [*body, ".endc", ".end", ""]
    return "\n".join(lines)


def run_include(folder, law, measured, target=None):
    job = spice.Job("calibrate", deck(law, calibration_lines(measured, target)), expect=("code", "clamped"))
    figures = spice.run(job, folder / "run").figures
    return int(figures["code"]), bool(figures["clamped"])


def python_side(sizing, measured, target=None):
    trim_law = load_law(sizing)
    result = calibrate(measured, trim_law.target_ua if target is None else target, trim_law.law)
    return result.code, result.clamped


# ------------------------------------------------------------------------------
# Same code and clamp flag as calibrate()
# ------------------------------------------------------------------------------

# targets are given relative to a prediction, "above code 0" meaning above measured * law[0]

def edge(code, measured, scale):
    return measured, measured * load_law(LAW_085).law[code] * scale


def midpoint(lower, upper, measured, scale):
    law = load_law(LAW_085).law
    return measured, measured * (law[lower] + law[upper]) / 2 * scale


CASES_085 = {
    "normal":               ((0.93, 1.0),                       (7, False)),
    "inside code 0":        (edge(0, 0.9, 1 - HAIR),            (0, False)),
    "at code 0":            (edge(0, 0.9, 1.0),                 (0, False)),
    "past code 0":          (edge(0, 0.9, 1 + HAIR),            (0, True)),
    "inside code 31":       (edge(31, 1.1, 1 + HAIR),           (31, False)),
    "at code 31":           (edge(31, 1.1, 1.0),                (31, False)),
    "past code 31":         (edge(31, 1.1, 1 - HAIR),           (31, True)),
    "far above code 0":     ((0.5, 1.0),                        (0, True)),
    "far below code 31":    ((2.0, 1.0),                        (31, True)),
    "above 6/7 midpoint":   (midpoint(6, 7, 0.93, 1 + HAIR),    (6, False)),
    "below 6/7 midpoint":   (midpoint(6, 7, 0.93, 1 - HAIR),    (7, False)),
    "above 20/21 midpoint": (midpoint(20, 21, 0.93, 1 + HAIR),  (20, False)),
    "below 20/21 midpoint": (midpoint(20, 21, 0.93, 1 - HAIR),  (21, False)),
}


@pytest.mark.parametrize("name", list(CASES_085))
def test_include_matches_calibrate(tmp_path, name):
    (measured, target), expected = CASES_085[name]
    assert python_side(LAW_085, measured, target) == expected
    assert run_include(tmp_path, law_file(tmp_path, LAW_085), measured, target) == expected


def test_include_exact_tie_takes_lower_code(tmp_path):
    # measured 1 uA, target 1 + 1/128 from the case file, codes 11 and 12 at exactly 1/128 each
    law = load_law(LAW_TIE).law
    assert abs(law[11] - 1.0078125) == abs(law[12] - 1.0078125)
    assert python_side(LAW_TIE, 1.0) == (11, False)
    assert run_include(tmp_path, law_file(tmp_path, LAW_TIE), 1.0) == (11, False)


def test_include_over_the_design_law(tmp_path):
    # one run, 81 parts from 0.7 uA to 1.5 uA, both clamps included
    trim_law = load_law(SIZING)
    parts = [0.7 + 0.01 * index for index in range(81)]
    body = []
    for index, measured in enumerate(parts):
        body += calibration_lines(measured, None, label=f"_{index}")
    names = [f"{kind}_{index}" for index in range(len(parts)) for kind in ("code", "clamped")]
    job = spice.Job("design", deck(law_file(tmp_path, SIZING), body), expect=tuple(names))
    figures = spice.run(job, tmp_path / "run").figures

    expected = [calibrate(measured, trim_law.target_ua, trim_law.law) for measured in parts]
    got = [(int(figures[f"code_{index}"]), bool(figures[f"clamped_{index}"])) for index in range(len(parts))]
    assert got == [(result.code, result.clamped) for result in expected]
    assert {clamped for _, clamped in got} == {False, True}


def test_outputs_survive_later_analyses(tmp_path):
    body = calibration_lines(0.93, 1.0) + ["op", "op", 'echo "later = $&trim_code"']
    job = spice.Job("later", deck(law_file(tmp_path, LAW_085), body), expect=("later",))
    assert spice.run(job, tmp_path / "run").figures["later"] == 7


# ------------------------------------------------------------------------------
# Inputs the include cannot use
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("measured", [0.0, -0.93])
def test_include_rejects_measurement(tmp_path, measured):
    with pytest.raises(spice.SpiceError, match="trim_measured_ua = .* is not above zero"):
        run_include(tmp_path, law_file(tmp_path, LAW_085), measured)


def test_include_without_law_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="trim_law"):
        run_include(tmp_path, None, 0.93, 1.0)


def test_include_short_law(tmp_path):
    short = tmp_path / "short.ctl"
    text = law_file(tmp_path, LAW_085).read_text()
    short.write_text(text.replace(f"vector({CODES})", f"vector({CODES - 1})").replace("let trim_law[31]", "* "))
    with pytest.raises(spice.SpiceError, match="holds 31 values, not 32"):
        run_include(tmp_path, short, 0.93)


# ------------------------------------------------------------------------------
# Law file
# ------------------------------------------------------------------------------

def readback(folder, law, names):
    body = ["set numdgt=17", "op"]
    for index, name in enumerate(names):
        body += [f"let value_{index} = {name}", f"print value_{index}"]
    job = spice.Job("readback", deck(law, body), expect=tuple(f"value_{index}" for index in range(len(names))))
    figures = spice.run(job, folder / "readback").figures
    return [figures[f"value_{index}"] for index in range(len(names))]


def test_law_file_holds_the_sizing_doubles(tmp_path):
    trim_law = load_law(SIZING)
    names = ["trim_nominal", "trim_target_ua"] + [f"trim_law[{code}]" for code in range(CODES)]
    values = readback(tmp_path, law_file(tmp_path, SIZING), names)
    assert values == [trim_law.nominal_code, trim_law.target_ua, *trim_law.law]


def test_spice_number_is_read_exactly(tmp_path):
    # ngspice reads about one decimal in five one unit off in the last place
    draw = random.Random(5)
    numbers = [draw.uniform(0.5, 2.0) for _ in range(60)] + [round(draw.uniform(0.7, 1.3), 6) for _ in range(60)]
    numbers += [1.0, 12.0, 0.1, 1e-6, 2.0 ** 60 + 2.0 ** 8, 3.0 * 2.0 ** -60, -0.93]
    law = tmp_path / "numbers.ctl"
    law.write_text("".join(f"let number_{index} = {spice_number(value)}\n" for index, value in enumerate(numbers)))
    assert readback(tmp_path, law, [f"number_{index}" for index in range(len(numbers))]) == numbers


@pytest.mark.parametrize("value, text", [
    (1.0,            "1"),
    (12,             "12"),
    (1.0078125,      "129 / 2^7"),
    (0.75,           "3 / 2^2"),
    (2.0 ** 60,      "4503599627370496 * 2^8"),
])
def test_spice_number_text(value, text):
    assert spice_number(value) == text


def test_law_file_says_it_is_generated(tmp_path):
    output = tmp_path / "trim_law.ctl"
    assert main(["include", str(LAW_085), "-o", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "* trim_law.ctl    trim law for the benches, generated"
    assert f"* Generated by python3 -m meerkat_bias.trim include {LAW_085} -o {output}" in lines


def test_module_runs_as_a_command(tmp_path):
    output = tmp_path / "law.ctl"
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "meerkat_bias.trim", "include", str(LAW_085), "-o", str(output)],
                            cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == result.stderr == ""
    commands = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    same = [line for line in law_file(tmp_path, LAW_085).read_text().splitlines() if not line.startswith("*")]
    assert commands == same


# ------------------------------------------------------------------------------
# Sizing files the generator refuses
# ------------------------------------------------------------------------------

def law_lines(values):
    return "law = [" + ", ".join(repr(value) for value in values) + "]\n"


FALLING = [1.24 / (1 + 0.02 * code) for code in range(CODES)]

REFUSED = {
    "missing":       (None,                                                              "sizing file not found"),
    "not toml":      ("[trim\nnominal_code = 12\n",                                      "not valid TOML"),
    "binary":        ("\x00\xff\xfe",                                                    "not valid TOML"),
    "no trim table": ("[resistor]\nmodel = 1\n",                                         r"no \[trim\] table"),
    "no law":        ("[trim]\nnominal_code = 12\ntarget_ua = 1.0\n",                    "has no law"),
    "short law":     ("[trim]\nnominal_code = 12\ntarget_ua = 1.0\n" + law_lines(FALLING[:31]),
                      "law must hold 32 numbers, got 31"),
    "rising law":    ("[trim]\nnominal_code = 12\ntarget_ua = 1.0\n" + law_lines(FALLING[::-1]),
                      "must fall strictly"),
    "word in law":   ("[trim]\nnominal_code = 12\ntarget_ua = 1.0\n"
                      + law_lines(FALLING).replace(repr(FALLING[3]), '"high"'),     r"law\[3\] must be a number"),
}


@pytest.mark.parametrize("name", list(REFUSED))
def test_generator_refuses_sizing(tmp_path, capsys, name):
    text, message = REFUSED[name]
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_bytes(text.encode("latin-1"))
    output = tmp_path / "build" / "trim_law.ctl"
    output.parent.mkdir()
    output.write_text("earlier law\n")

    assert main(["include", str(sizing), "-o", str(output)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"trim include: {sizing}: ")
    assert captured.err.count("\n") == 1
    assert re.search(message, captured.err)
    assert output.read_text() == "earlier law\n"
    assert sorted(path.name for path in output.parent.iterdir()) == ["trim_law.ctl"]


def test_generator_output_is_a_folder(tmp_path, capsys):
    folder = tmp_path / "taken"
    folder.mkdir()
    assert main(["include", str(LAW_085), "-o", str(folder)]) == 1
    assert "cannot write" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["taken"]


@pytest.mark.parametrize("argv", [[], ["include"], ["include", str(LAW_085)], ["table", str(LAW_085), "-o", "x"]])
def test_generator_usage_error(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
