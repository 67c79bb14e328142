# ------------------------------------------------------------------------------
# test_datasheets.py    CACE datasheets against the specification
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from meerkat_bias import kits, runner

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")

# datasheet result against the specification's row
ROWS = {
    "iout_trimmed":   "iout_trimmed",
    "iout_untrimmed": "untrimmed",
    "reach_low":      "trim_reach_low",
    "reach_high":     "trim_reach_high",
    "step_max":       "trim_step",
    "tc_box":         "tc_box",
    "idd_max":        "idd",
    "sensitivity":    "line",
}

# the specification's units against the datasheet's
UNITS = {"uA": "µA", "%": "%", "ppm/C": "ppm/°C", "%/V": "%/V"}


def datasheet(kit):
    return runner.load(ROOT / "designs" / kit / "iref" / "cace" / "meerkat_iref.yaml")


def specification(kit):
    return tomllib.loads((ROOT / "signoff" / f"iref_{kit}.limits.toml").read_text())


def results(kit):
    return {result.name: (parameter, result) for parameter in datasheet(kit).parameters
            for result in parameter.results}


@pytest.mark.parametrize("kit", KITS)
def test_every_result_has_its_row_and_limits(kit):
    rows = {row["name"]: row for row in specification(kit)["spec"]}
    found = results(kit)
    assert set(found) == set(ROWS)
    for name, (_, result) in found.items():
        row = rows[ROWS[name]]
        assert result.unit == UNITS[row["unit"]]
        bounds = {bound.entry: bound for bound in result.bounds}
        if row.get("stretch"):
            assert all(bound.value == "any" for bound in bounds.values()), name
            continue
        limits = {entry: bound.value for entry, bound in bounds.items() if bound.value != "any"}
        expected = {entry: row[key] for entry, key in (("minimum", "min"), ("maximum", "max")) if key in row}
        assert limits == expected, name
        assert all(bounds[entry].fail for entry in expected)


@pytest.mark.parametrize("kit", KITS)
def test_corners_supply_and_temperatures_follow_the_specification(kit):
    spec = specification(kit)
    corners = [corner["name"] for corner in spec["corner"]]
    rows = {row["name"]: row for row in spec["spec"]}
    for name, (parameter, _) in results(kit).items():
        row = rows[ROWS[name]]
        assert list(parameter.conditions["corner"].values) == row.get("corners", corners), name
        temperatures = [str(value) for value in row.get("at", {}).get("temp", [])]
        if temperatures:
            assert list(parameter.conditions["temperature"].values) == temperatures, name
        else:
            assert parameter.conditions["temperature"].values == ("27",), name
        assert parameter.conditions["vdd"].values == (str(spec["corner"][0]["vdd"]),)
        assert parameter.conditions["vout"].values == (str(spec["corner"][0]["params"]["vout"]),)


@pytest.mark.parametrize("kit", KITS)
def test_every_corner_is_a_section_of_the_corner_library(kit):
    library = kits.corner_library(kit)
    for parameter in datasheet(kit).parameters:
        for corner in parameter.conditions["corner"].values:
            assert f"\n.lib {corner}\n" in library


@pytest.mark.parametrize("kit", KITS)
def test_testbenches_read_this_kit_only(kit):
    other = {"sky130": "sg13g2", "sg13g2": "sky130"}[kit]
    for testbench in (ROOT / "designs" / kit / "iref" / "cace").glob("*.sch"):
        text = testbench.read_text()
        assert other not in text, testbench.name
        assert f"CACE\\{{root\\}}/build/{kit}/iref/corners.lib CACE\\{{corner\\}}" in text
        assert f"CACE\\{{root\\}}/benches/{kit}/iref/nodeset.sp" in text
