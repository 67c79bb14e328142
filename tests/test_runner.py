# ------------------------------------------------------------------------------
# test_runner.py    plain-ngspice runner of a CACE datasheet
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest
import yaml
from cace.common.spiceunits import spice_unit_convert

from meerkat_bias import runner
from meerkat_bias.runner import Bound, Parameter, Result, Run, RunnerError

ROOT      = Path(__file__).resolve().parent.parent
TOY       = Path(__file__).parent / "cases" / "runner" / "toy"
DATASHEET = TOY / "cace" / "toyres.yaml"
OHMS      = 10e3
KITS      = ("sky130", "sg13g2")


def toy_copy(tmp_path, edit=None):
    folder = tmp_path / "toy"
    shutil.copytree(TOY, folder)
    path = folder / "cace" / "toyres.yaml"
    if edit is not None:
        document = yaml.safe_load(path.read_text())
        edit(document)
        path.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    return path


def run_main(path, tmp_path, *extra):
    return runner.main([str(path), "--run-dir", str(tmp_path / "run"), "--jobs", "2", *extra])


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unit, scale", [
    ("µA", 1e-6), ("uA", 1e-6), ("mV", 1e-3), ("V", 1.0), ("kHz", 1e3), ("%", 1e-2),
    ("ppm/°C", 1e-6), ("%/V", 1e-2), ("°C", 1.0), ("", 1.0), (None, 1.0), ("pA", 1e-12),
])
def test_unit_scales(unit, scale):
    assert runner.unit_scale(unit) == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("unit", ["furlong", "ppm/°C/V", "/V", "uu A", 3])
def test_unknown_unit_is_refused(unit):
    with pytest.raises(RunnerError, match="unit"):
        runner.unit_scale(unit)


# ------------------------------------------------------------------------------
# Limits and worst case
# ------------------------------------------------------------------------------

def parameter(bounds, unit="ppm/°C"):
    result = Result("tc_box", "Box TC", unit, runner.unit_scale(unit), tuple(bounds))
    return Parameter("tc", "TC", Path("tc.sch"), ".data", ("tc_box",), (result,), {})


def runs(param, values, corners=None):
    corners = corners or [f"c{index}" for index in range(len(values))]
    made = []
    for index, (value, corner) in enumerate(zip(values, corners)):
        made.append(Run(param, index, {"corner": corner}, Path("."), "", [{"tc_box": value}]))
    return made


MAXIMUM = Bound("maximum", 400, True, "maximum", "below")
MINIMUM = Bound("minimum", 20, True, "minimum", "above")


@pytest.mark.parametrize("value, status", [(400.001e-6, "fail"), (399.999e-6, "pass")])
def test_maximum_just_past_the_limit_fails(value, status):
    param = parameter([MAXIMUM])
    (check,) = runner.evaluate(param, runs(param, [100e-6, value]))
    assert check.status == status


@pytest.mark.parametrize("value, status", [(0.19999, "fail"), (0.20001, "pass")])
def test_minimum_just_past_the_limit_fails(value, status):
    param = parameter([MINIMUM], unit="%")
    (check,) = runner.evaluate(param, runs(param, [0.5, value]))
    assert check.status == status


def test_zero_result_is_judged():
    # CACE passes over a result of exactly zero when it judges; the runner does not
    param = parameter([Bound("minimum", 1, True, "minimum", "above")])
    (check,) = runner.evaluate(param, runs(param, [0.0, 5e-6]))
    assert check.status == "fail"


@pytest.mark.parametrize("values, corners", [
    ([300e-6, 120e-6], ["ss", "tt"]),
    ([120e-6, 300e-6], ["tt", "ss"]),
])
def test_worst_corner_in_both_orders(values, corners):
    param = parameter([MAXIMUM, Bound("minimum", "any", True, "minimum", "above")])
    maximum, minimum = runner.evaluate(param, runs(param, values, corners))
    assert (maximum.value, maximum.where) == (300e-6, {"corner": "ss"})
    assert (minimum.value, minimum.where) == (120e-6, {"corner": "tt"})
    assert maximum.status == "pass" and minimum.status == "info"


def test_tie_names_the_first_run():
    param = parameter([MAXIMUM])
    (check,) = runner.evaluate(param, runs(param, [200e-6, 200e-6], ["tt", "ss"]))
    assert check.where == {"corner": "tt"}


def test_typical_is_the_median_and_not_judged():
    param = parameter([Bound("typical", 100, False, "median", "exact")])
    (check,) = runner.evaluate(param, runs(param, [1e-6, 5e-6, 3e-6]))
    assert check.value == 3e-6 and check.status == "info"


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_toy_datasheet_loads():
    datasheet = runner.load(DATASHEET)
    (param,) = datasheet.parameters
    assert datasheet.name == "toyres" and datasheet.root == TOY.resolve()
    assert param.conditions["vdd"].values == ("0.5", "2")
    assert param.conditions["temperature"].values == ("0", "100")
    assert [bound.entry for bound in param.results[0].bounds] == ["minimum", "maximum"]


def test_condition_sets_step_the_first_condition_fastest():
    (param,) = runner.load(DATASHEET).parameters
    assert runner.condition_sets(param) == [
        {"vdd": "0.5", "temperature": "0"}, {"vdd": "2", "temperature": "0"},
        {"vdd": "0.5", "temperature": "100"}, {"vdd": "2", "temperature": "100"}]


def garble(text):
    def edit(document):
        exec(text, {}, {"document": document})
    return edit


@pytest.mark.parametrize("edit, message", [
    (garble("document['parameters']['current']['conditon'] = {}"), "unknown key 'conditon'"),
    (garble("document['cace_format'] = 4.0"), "cace_format"),
    (garble("document['parameters']['current']['spec']['power'] = {'maximum': {'value': 1}}"),
     "result power: the tool's variables do not list it"),
    (garble("document['parameters']['current']['conditions']['vdd'] = {'enumerate': [True]}"), "not a number or a name"),
    (garble("document['parameters']['current']['conditions']['corner'] = {'enumerate': ['tt']}"),
     "condition corner is not used by current.sch"),
    (garble("document['parameters']['current']['spec']['current']['maximum']['calculation'] = 'worst'"),
     "calculation 'worst'"),
    (garble("document['parameters']['current']['spec']['current']['unit'] = 'furlong'"), "unit 'furlong'"),
    (garble("document['parameters']['current']['tool'] = {'magic_drc': {}}"), "only ngspice"),
    (garble("del document['paths']['templates']"), "paths.templates"),
    (garble("document['parameters']['current']['conditions']['vdd'] = {'minimum': 0.5, 'maximum': 2, 'step': 'linear'}"),
     "step is a CACE option that meerkat-bias run does not serve"),
    (garble("document['parameters']['current']['tool']['ngspice']['script'] = 'post.py'"),
     "script is a CACE option that meerkat-bias run does not serve"),
])
def test_garbled_datasheet_fails(tmp_path, capsys, edit, message):
    path = toy_copy(tmp_path, edit)
    assert run_main(path, tmp_path) == 2
    error = capsys.readouterr().err
    assert error.startswith("meerkat-bias run: ") and message in error


def test_datasheet_that_is_not_yaml_fails(tmp_path, capsys):
    path = toy_copy(tmp_path)
    path.write_text("name: toyres\nparameters: [current:\n  spec: {\n")
    assert run_main(path, tmp_path) == 2
    assert "not YAML" in capsys.readouterr().err


def test_missing_datasheet_fails(tmp_path, capsys):
    assert run_main(tmp_path / "none.yaml", tmp_path) == 2
    assert "no such datasheet" in capsys.readouterr().err


def test_missing_testbench_fails(tmp_path, capsys):
    path = toy_copy(tmp_path)
    (path.parent / "current.sch").unlink()
    assert run_main(path, tmp_path) == 2
    assert "current.sch: no such testbench" in capsys.readouterr().err


def test_placeholder_without_value_fails():
    with pytest.raises(RunnerError, match=r"CACE\{vout\} has no value"):
        runner.substitute("Vout iout 0 CACE{vout}", {"vdd": "1.8"}, "bench")


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("1.0 2.0 3.0\n", "3 values where the datasheet names 2"),
    ("1.0 abc\n", "not a row of numbers"),
    ("1.0 nan\n", "not finite"),
    ("\n \n", "empty result"),
])
def test_garbled_result_fails(tmp_path, text, message):
    path = tmp_path / "current_0.data"
    path.write_text(text)
    with pytest.raises(RunnerError, match=message):
        runner.read_result(path, ["current", None])


def test_result_rows_skip_null_columns(tmp_path):
    path = tmp_path / "current_0.data"
    path.write_text("1.5E-06 7 0\n2.5E-06 8 1\n")
    assert runner.read_result(path, ["current", None, "flag"]) == [
        {"current": 1.5e-6, "flag": 0.0}, {"current": 2.5e-6, "flag": 1.0}]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_toy_run_gives_ohms_law(tmp_path, capsys):
    assert run_main(DATASHEET, tmp_path) == 0
    text = capsys.readouterr().out
    assert "current maximum 200 µA at vdd=2, temperature=0, at most 250: pass" in text
    assert text.rstrip().endswith("run: PASS, 2 limits met")

    _, made, _ = runner.run(DATASHEET, tmp_path / "again", jobs=2)
    for run in made:
        (row,) = run.rows
        supply = float(run.values["vdd"])
        assert row["voltage"] == pytest.approx(supply, rel=1e-5)
        assert row["current"] == pytest.approx(supply / OHMS, rel=1e-5)


@pytest.mark.parametrize("limit, verdict", [(199.999, 1), (200.001, 0)])
def test_toy_limit_just_past_the_figure(tmp_path, limit, verdict):
    def edit(document):
        document["parameters"]["current"]["spec"]["current"]["maximum"]["value"] = limit
    path = toy_copy(tmp_path, edit)
    assert run_main(path, tmp_path) == verdict


def test_run_that_prints_no_result_fails(tmp_path, capsys):
    def edit(document):
        document["parameters"]["current"]["tool"]["ngspice"]["template"] = "silent.sch"
    path = toy_copy(tmp_path, edit)
    assert run_main(path, tmp_path) == 2
    error = capsys.readouterr().err
    assert "silent_0.data: ngspice printed no result" in error


def test_given_netlist_is_simulated(tmp_path):
    netlist = tmp_path / "half.spice"
    netlist.write_text(".subckt toyres a b\nR1 a b 20k\n.ends\n")
    _, made, checks = runner.run(DATASHEET, tmp_path / "run", jobs=2, netlist=netlist)
    for run in made:
        assert run.rows[0]["current"] == pytest.approx(float(run.values["vdd"]) / 20e3, rel=1e-5)
    assert [check.status for check in checks] == ["fail", "pass"]


def test_unknown_parameter_is_refused(tmp_path, capsys):
    assert run_main(DATASHEET, tmp_path, "--parameter", "power") == 2
    assert "no parameter power" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Start-up parameters of the kits' datasheets
# ------------------------------------------------------------------------------

def kit_parameter(kit, name):
    datasheet = runner.load(ROOT / "designs" / kit / "iref" / "cace" / "meerkat_iref.yaml")
    return {parameter.name: parameter for parameter in datasheet.parameters}[name]


@pytest.mark.parametrize("unit, values", [("µs", [1, 10]), ("us", [2.5, 100]), ("s", [1e-6, "10u"]),
                                           ("ns", [50, 7])])
def test_scaled_condition_is_passed_as_cace_passes_it(unit, values):
    condition = runner._condition("tramp", {"unit": unit, "enumerate": values}, "test")
    assert condition.values == tuple(spice_unit_convert((unit, str(value))) for value in values)


def test_ramp_time_in_microseconds_is_the_number_ngspice_reads_from_10u():
    # ngspice multiplies the mantissa by the scale factor, so 10u is one bit
    # below 1e-05 and the ramp must end exactly there, as in the signoff deck
    values = kit_parameter("sky130", "startup").conditions["tramp"].values
    assert [float(value) for value in values] == [1 * 1e-6, 10 * 1e-6]
    assert float(values[1]) != 1e-05


@pytest.mark.parametrize("kit", KITS)
def test_start_up_condition_sets_step_corners_fastest_and_ramps_slowest(kit):
    startup = runner.condition_sets(kit_parameter(kit, "startup"))
    corners = kit_parameter(kit, "startup").conditions["corner"].values
    assert len(startup) == len(corners) * 2 * 2
    assert [sets["corner"] for sets in startup[:len(corners)]] == list(corners)
    assert [sets["temperature"] for sets in startup[::len(corners)]] == ["0", "100", "0", "100"]
    assert [sets["tramp"] for sets in startup[::2 * len(corners)]] == ["1e-06", "9.999999999999999e-06"]

    restart = runner.condition_sets(kit_parameter(kit, "restart"))
    assert len(restart) == len(corners) * 2
    assert all("tramp" not in sets for sets in restart)


def start_up_runs(param, rows, ramps):
    made = []
    for index, (row, tramp) in enumerate(zip(rows, ramps)):
        values = {"corner": "tt", "temperature": "0", "tramp": tramp}
        made.append(Run(param, index, values, Path("."), "", [row]))
    return made


def settled(seconds):
    return {"t90_ramp": seconds, "iout_on": 1e-6, "t90_settled": 1.0}


@pytest.mark.parametrize("seconds, status", [(50.001e-6, "fail"), (49.999e-6, "pass")])
def test_start_up_time_just_past_50_us_fails(seconds, status):
    param = kit_parameter("sky130", "startup")
    (check,) = runner.evaluate(param, start_up_runs(param, [settled(5e-6), settled(seconds)], ["1e-06", "1e-05"]))
    assert check.status == status


@pytest.mark.parametrize("first, second, slowest", [(12e-6, 5e-6, "1e-06"), (5e-6, 12e-6, "1e-05")])
def test_slowest_start_up_is_picked_in_both_orders(first, second, slowest):
    param = kit_parameter("sg13g2", "startup")
    (check,) = runner.evaluate(param, start_up_runs(param, [settled(first), settled(second)], ["1e-06", "1e-05"]))
    assert check.value == 12e-6 and check.where["tramp"] == slowest


def test_output_that_never_settles_fails_at_the_window():
    # t90.ctl gives the 200 us window when the output ends outside the band
    param = kit_parameter("sky130", "restart")
    row = {"t90_zero": 200e-6, "iout_on": 1e-6, "t90_settled": 0.0}
    (check,) = runner.evaluate(param, [Run(param, 0, {"corner": "tt"}, Path("."), "", [row])])
    assert check.status == "fail"


@pytest.mark.parametrize("text, message", [
    ("5.5e-06 1.0e-06\n", "2 values where the datasheet names 3"),
    ("5.5e-06 1.0e-06 1 0\n", "4 values where the datasheet names 3"),
    ("t90_ramp_us = 5.5\n", "not a row of numbers"),
    ("", "empty result"),
])
def test_garbled_start_up_result_fails(tmp_path, text, message):
    path = tmp_path / "startup_0.data"
    path.write_text(text)
    with pytest.raises(RunnerError, match=message):
        runner.read_result(path, kit_parameter("sky130", "startup").variables)
