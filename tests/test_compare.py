# ------------------------------------------------------------------------------
# test_compare.py    CACE against the runner on one datasheet
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import dataclasses

import pytest
import yaml
from cace.common.spiceunits import spice_unit_convert

from meerkat_bias import compare, runner
from meerkat_bias.compare import CompareError
from meerkat_bias.runner import Run

ROOT   = Path(__file__).resolve().parent.parent
TOY    = Path(__file__).parent / "cases" / "runner" / "toy" / "cace" / "toyres.yaml"
SKY130 = ROOT / "designs" / "sky130" / "iref" / "cace" / "meerkat_iref.yaml"
SG13G2 = ROOT / "designs" / "sg13g2" / "iref" / "cace" / "meerkat_iref.yaml"
FAULTS = Path(__file__).parent / "faults"


# ------------------------------------------------------------------------------
# Datasheet copy
# ------------------------------------------------------------------------------

def test_copy_keeps_the_corners_asked_for(tmp_path):
    copy, dropped = compare.narrowed_copy(SKY130, ["tt", "ss"], tmp_path)
    document = yaml.safe_load(copy.read_text())
    assert dropped == []
    assert document["paths"]["root"] == str(ROOT)
    assert document["paths"]["runs"] == str((tmp_path / "cace").resolve())
    assert document["paths"]["netlist"] == str((tmp_path / "netlist").resolve())
    corners = {name: parameter["conditions"]["corner"]["enumerate"]
               for name, parameter in document["parameters"].items()}
    assert corners["iout_trimmed"] == ["tt"]
    assert corners["tc_box"] == ["tt", "ss"]
    assert runner.load(copy).root == ROOT


def test_copy_drops_a_parameter_left_without_corners(tmp_path):
    document = yaml.safe_load(SKY130.read_text())
    document["parameters"]["iout_trimmed"]["conditions"]["corner"]["enumerate"] = ["ss"]
    edited = tmp_path / "edited.yaml"
    document["paths"]["root"] = str(ROOT)
    edited.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    (tmp_path / "copy").mkdir()
    copy, dropped = compare.narrowed_copy(edited, ["tt"], tmp_path / "copy")
    assert dropped == ["iout_trimmed"]
    assert "iout_trimmed" not in yaml.safe_load(copy.read_text())["parameters"]


def test_copy_at_other_corners_drops_the_typical_row(tmp_path):
    copy, dropped = compare.narrowed_copy(SKY130, ["ff", "res_low"], tmp_path)
    assert dropped == ["iout_trimmed"]
    document = yaml.safe_load(copy.read_text())
    assert document["parameters"]["tc_box"]["conditions"]["corner"]["enumerate"] == ["ff", "res_low"]


def test_parameter_at_a_default_corner_left_out_fails(tmp_path):
    document = yaml.safe_load(SKY130.read_text())
    del document["parameters"]["tc_box"]["conditions"]["corner"]
    edited = tmp_path / "edited.yaml"
    edited.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    (tmp_path / "copy").mkdir()
    with pytest.raises(CompareError, match="parameter tc_box runs at the default corner, which is not one of ff"):
        compare.narrowed_copy(edited, ["ff"], tmp_path / "copy")
    copy, _ = compare.narrowed_copy(edited, ["tt", "ff"], tmp_path / "copy")
    assert "corner" not in yaml.safe_load(copy.read_text())["parameters"]["tc_box"]["conditions"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(values):
    return {("current", (("temperature", "0"), ("vdd", vdd))): [{"current": value, "voltage": float(vdd)}]
            for vdd, value in values.items()}


@pytest.mark.parametrize("first, second", [(1.0, 1.0002), (1.0002, 1.0)])
def test_difference_past_the_tolerance_in_both_orders(first, second):
    assert compare.differs(first, second)
    assert not compare.differs(first, first * (1 + 0.5e-4))


def test_equal_figures_pass_and_one_difference_fails():
    datasheet = runner.load(TOY)
    cace = figures({"0.5": 50e-6, "2": 200e-6})
    lines, failures = compare.compare(datasheet, cace, figures({"0.5": 50e-6, "2": 200e-6}))
    assert failures == 0 and len(lines) == 4
    lines, failures = compare.compare(datasheet, cace, figures({"0.5": 50e-6, "2": 200.03e-6}))
    assert failures == 1
    assert [line[-1] for line in lines].count("DIFFERS") == 1


@pytest.mark.parametrize("missing_in", ["cace", "runner"])
def test_run_missing_on_one_side_fails(missing_in):
    datasheet = runner.load(TOY)
    full = figures({"0.5": 50e-6, "2": 200e-6})
    short = figures({"0.5": 50e-6})
    cace, ours = (short, full) if missing_in == "cace" else (full, short)
    side = "CACE" if missing_in == "cace" else "the runner"
    with pytest.raises(CompareError, match=f"^{side} has no run of current"):
        compare.compare(datasheet, cace, ours)


def cace_tree(tmp_path, data="5e-05 0.5\n"):
    run = tmp_path / "RUN_1" / "parameters" / "current" / "run_0"
    run.mkdir(parents=True)
    (run / "conditions.yaml").write_text(yaml.safe_dump(
        {"N": 0, "vdd": "0.5", "temperature": "0", "root": "/x", "simpath": str(run), "filename": "current"}))
    (run / "current_0.data").write_text(data)
    return tmp_path / "RUN_1"


def test_cace_figures_are_keyed_like_the_runner(tmp_path):
    found = compare.cace_figures(runner.load(TOY), cace_tree(tmp_path))
    assert found == {("current", (("temperature", "0"), ("vdd", "0.5"))): [{"current": 5e-05, "voltage": 0.5}]}


def test_garbled_cace_result_fails(tmp_path):
    with pytest.raises(CompareError, match="CACE: .*not a row of numbers"):
        compare.cace_figures(runner.load(TOY), cace_tree(tmp_path, "5e-05 x\n"))


def test_cace_without_runs_fails(tmp_path):
    (tmp_path / "RUN_1" / "parameters").mkdir(parents=True)
    with pytest.raises(CompareError, match="CACE ran no simulation of current"):
        compare.cace_figures(runner.load(TOY), tmp_path / "RUN_1")


# ------------------------------------------------------------------------------
# Start-up parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("datasheet", [SKY130, SG13G2])
def test_copy_keeps_the_start_up_sweeps(datasheet, tmp_path):
    copy, dropped = compare.narrowed_copy(datasheet, ["tt", "ss"], tmp_path)
    assert dropped == []
    parameters = {parameter.name: parameter for parameter in runner.load(copy).parameters}
    startup = runner.condition_sets(parameters["startup"])
    assert {(sets["corner"], sets["temperature"], sets["tramp"]) for sets in startup} == {
        (corner, temperature, tramp) for corner in ("tt", "ss") for temperature in ("0", "100")
        for tramp in ("1e-06", "9.999999999999999e-06")}
    assert len(startup) == 8
    assert len(runner.condition_sets(parameters["restart"])) == 4


def start_up_sheet():
    sheet = runner.load(SKY130)
    startup = next(parameter for parameter in sheet.parameters if parameter.name == "startup")
    return dataclasses.replace(sheet, parameters=(startup,)), startup


def cace_start_up_tree(tmp_path, index, values, data):
    # conditions.yaml as CACE writes it: every value converted from the
    # condition's unit, and the names it fills in itself
    run = tmp_path / "RUN_1" / "parameters" / "startup" / f"run_{index}"
    run.mkdir(parents=True)
    units = {"corner": "", "temperature": "°C", "vdd": "V", "vout": "V", "tramp": "µs"}
    conditions = {name: spice_unit_convert((unit, str(values[name]))) for name, unit in units.items()}
    conditions.update({"N": index, "root": str(ROOT), "simpath": str(run), "filename": "startup"})
    (run / "conditions.yaml").write_text(yaml.dump(conditions, default_flow_style=False, allow_unicode=True))
    (run / f"startup_{index}.data").write_text(data)
    return tmp_path / "RUN_1"


def test_cace_start_up_run_is_keyed_like_the_runner(tmp_path):
    sheet, startup = start_up_sheet()
    sets = runner.condition_sets(startup)
    index = sets.index({"corner": "tt", "temperature": "0", "vdd": "1.8", "vout": "0.7",
                        "tramp": "9.999999999999999e-06"})
    tree = cace_start_up_tree(tmp_path, index, {"corner": "tt", "temperature": 0, "vdd": 1.8, "vout": 0.7,
                                                "tramp": 10}, "1.21796E-05 1.00225E-06 1\n")
    theirs = compare.cace_figures(sheet, tree)
    rows = [{"t90_ramp": 1.21796e-05, "iout_on": 1.00225e-06, "t90_settled": 1.0}]
    ours = compare.runner_figures([Run(startup, index, sets[index], tmp_path, "", rows)])
    assert theirs == ours


def test_ramp_one_bit_apart_is_not_the_same_run():
    sheet, startup = start_up_sheet()
    rows = [{"t90_ramp": 1.21796e-05, "iout_on": 1.00225e-06, "t90_settled": 1.0}]
    values = {"corner": "tt", "temperature": "0", "vdd": "1.8", "vout": "0.7", "tramp": "9.999999999999999e-06"}
    ours = compare.runner_figures([Run(startup, 0, values, Path("."), "", rows)])
    theirs = compare.runner_figures([Run(startup, 0, {**values, "tramp": "1e-05"}, Path("."), "", rows)])
    with pytest.raises(CompareError, match="^the runner has no run of startup at .*'tramp': '1e-05'"):
        compare.compare(sheet, theirs, ours)


@pytest.mark.parametrize("first, second", [(12.1796e-6, 11.9073e-6), (11.9073e-6, 12.1796e-6),
                                           (5.53735e-6, 5.53735e-6 * (1 + 1.2e-4)),
                                           (5.53735e-6 * (1 + 1.2e-4), 5.53735e-6)])
def test_start_up_time_apart_in_both_orders_differs(first, second):
    sheet, startup = start_up_sheet()
    values = {"corner": "tt", "temperature": "0", "vdd": "1.8", "vout": "0.7", "tramp": "1e-06"}

    def figures(seconds):
        return compare.runner_figures([Run(startup, 0, values, Path("."), "",
                                           [{"t90_ramp": seconds, "iout_on": 1e-6, "t90_settled": 1.0}])])
    lines, failures = compare.compare(sheet, figures(first), figures(second))
    assert failures == 1
    assert [line[1] for line in lines if line[-1] == "DIFFERS"] == ["t90_ramp"]
    assert [line[6] for line in lines if line[1] == "t90_ramp"] == ["µs"]


def test_start_up_time_within_the_tolerance_is_equal():
    sheet, startup = start_up_sheet()
    values = {"corner": "tt", "temperature": "0", "vdd": "1.8", "vout": "0.7", "tramp": "1e-06"}
    rows = [{"t90_ramp": 5.53735e-6, "iout_on": 1e-6, "t90_settled": 1.0}]
    near = [{"t90_ramp": 5.53735e-6 * (1 + 0.8e-4), "iout_on": 1e-6, "t90_settled": 1.0}]
    lines, failures = compare.compare(sheet, compare.runner_figures([Run(startup, 0, values, Path("."), "", rows)]),
                                      compare.runner_figures([Run(startup, 0, values, Path("."), "", near)]))
    assert failures == 0 and len(lines) == 3


def test_garbled_cace_start_up_result_fails(tmp_path):
    sheet, startup = start_up_sheet()
    values = {"corner": "tt", "temperature": 0, "vdd": 1.8, "vout": 0.7, "tramp": 1}
    tree = cace_start_up_tree(tmp_path, 0, values, "1.21796E-05 1.00225E-06\n")
    with pytest.raises(CompareError, match="CACE: .*2 values where the datasheet names 3"):
        compare.cace_figures(sheet, tree)


# ------------------------------------------------------------------------------
# signoff values
# ------------------------------------------------------------------------------

VALUES = "row,where,value,unit,netlist\ntc_box,tt,136.777,ppm/C,schematic\ntc_box,ss,287.87,ppm/C,schematic\n"


def test_signoff_value_of_the_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert compare.read_values(path, "tc_box", "tt") == (136.777, "ppm/C")
    assert compare.read_values(path, "tc_box", "ss") == (287.87, "ppm/C")


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("tc_box,tt", "tc_box,ff"), "0 schematic values of row tc_box at tt"),
    (VALUES + "tc_box,tt,136.8,ppm/C,schematic\n", "2 schematic values"),
    (VALUES.replace("136.777", "n/a"), "is not a number"),
    ("figure;value\ntc_box;1\n", "no row, where, value and netlist columns"),
])
def test_garbled_signoff_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.read_values(path, "tc_box", "tt")


def test_missing_signoff_values_fail(tmp_path):
    with pytest.raises(CompareError, match="unreadable"):
        compare.read_values(tmp_path / "values.csv", "tc_box", "tt")


# ------------------------------------------------------------------------------
# Whole comparison
# ------------------------------------------------------------------------------

def test_toy_datasheet_agrees_in_cace_and_the_runner(tmp_path, capsys):
    assert compare.main([str(TOY), "--output", str(tmp_path / "compare"), "--jobs", "2"]) == 0
    text = capsys.readouterr().out
    assert "compare: PASS, 8 figures within 1e-04 relative" in text
    assert "current    current  temperature=100, vdd=2    200   200" in text


def compare_copy(tmp_path, patch, datasheet, *extra):
    # the copy is run from its own folder, so that it and not the project is imported
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "meerkat_bias", copy / "meerkat_bias")
    if patch is not None:
        assert (FAULTS / patch).read_text().lower().startswith("# deliberate test bug")
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "meerkat_bias.compare", str(datasheet), "--output",
                           str(tmp_path / "compare"), "--jobs", "4", *extra],
                          env=environment, cwd=copy, capture_output=True, text=True)


def test_clean_copy_agrees(tmp_path):
    completed = compare_copy(tmp_path, None, TOY)
    assert completed.returncode == 0, completed.stderr
    assert "compare: PASS" in completed.stdout


def test_runner_that_lets_defaults_win_is_caught(tmp_path):
    completed = compare_copy(tmp_path, "runner_defaults_win.patch", TOY)
    assert completed.returncode == 2
    assert "compare: the runner has no run of current" in completed.stderr


def test_runner_without_the_kit_spiceinit_is_caught(tmp_path):
    completed = compare_copy(tmp_path, "runner_no_spiceinit.patch", SKY130, "--corners", "ss")
    assert completed.returncode == 1, completed.stderr
    differing = [line for line in completed.stdout.splitlines() if line.endswith("DIFFERS")]
    assert any(line.startswith("tc_box ") for line in differing)
    assert "compare: FAIL" in completed.stdout
