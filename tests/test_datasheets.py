# ------------------------------------------------------------------------------
# test_datasheets.py    CACE datasheets against the specification
# ------------------------------------------------------------------------------

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest
import yaml

from meerkat_bias import kits, runner
from meerkat_bias.runner import RunnerError

ROOT  = Path(__file__).resolve().parent.parent
KITS  = ("sky130", "sg13g2")
DECKS = ROOT / "benches" / "iref"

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
    "t90_ramp":       "startup_ramp",
    "t90_zero":       "startup_zero",
}

# the specification's units against the datasheet's
UNITS = {"uA": "µA", "%": "%", "ppm/C": "ppm/°C", "%/V": "%/V", "us": "µs"}

# parameters whose testbench follows a signoff deck template line for line
FOLLOWS_DECK = ("startup", "restart")

# ngspice scale factors, which multiply the mantissa
SCALES       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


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


# ------------------------------------------------------------------------------
# Sweeps of the specification's rows
# ------------------------------------------------------------------------------

def spice_value(text):
    match = SPICE_NUMBER.fullmatch(str(text).strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    number = float(match.group(1))
    return number * SCALES[match.group(2)] if match.group(2) else number


def sweep_problems(parameter, row, defaults):
    # every sweep of the row besides temperature is a condition of its own,
    # with exactly the numbers that ngspice reads from the signoff deck
    at = {name: values for name, values in row.get("at", {}).items() if name != "temp"}
    problems = [f"condition {name} is swept by no row" for name in parameter.conditions
                if name not in defaults and name not in at]
    for name, values in at.items():
        if name not in parameter.conditions:
            problems.append(f"no condition {name}")
            continue
        expected = [spice_value(value) for value in (values if isinstance(values, list) else [values])]
        found = [float(value) for value in parameter.conditions[name].values]
        if found != expected:
            problems.append(f"condition {name} is {found}, the row {expected}")
    return problems


def rows_of(kit):
    return {row["name"]: row for row in specification(kit)["spec"]}


def edited(kit, folder, edit):
    document = yaml.safe_load((ROOT / "designs" / kit / "iref" / "cace" / "meerkat_iref.yaml").read_text())
    document["paths"]["root"] = str(ROOT)
    edit(document)
    path = folder / "meerkat_iref.yaml"
    path.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    return path


@pytest.mark.parametrize("kit", KITS)
def test_sweeps_of_the_rows_are_conditions_with_the_same_numbers(kit):
    defaults = datasheet(kit).defaults
    rows = rows_of(kit)
    for name, (parameter, _) in results(kit).items():
        assert sweep_problems(parameter, rows[ROWS[name]], defaults) == [], name


@pytest.mark.parametrize("kit", KITS)
def test_ramp_given_in_seconds_is_one_bit_off(kit, tmp_path):
    def edit(document):
        document["parameters"]["startup"]["conditions"]["tramp"] = {"unit": "s", "enumerate": [1.0e-6, 10.0e-6]}
    sheet = runner.load(edited(kit, tmp_path, edit))
    startup = {parameter.name: parameter for parameter in sheet.parameters}["startup"]
    (problem,) = sweep_problems(startup, rows_of(kit)["startup_ramp"], sheet.defaults)
    assert problem.startswith("condition tramp is [1e-06, 1e-05]")


@pytest.mark.parametrize("ramps, message", [
    (None,                "no condition tramp"),
    (("1e-06",),          "condition tramp is [1e-06]"),
    (("1e-06", "1.1e-05"), "condition tramp is [1e-06, 1.1e-05]"),
])
def test_ramp_missing_or_off_the_row_fails(ramps, message):
    parameter, _ = results("sky130")["t90_ramp"]
    conditions = dict(parameter.conditions)
    del conditions["tramp"]
    if ramps is not None:
        conditions["tramp"] = runner.Condition("tramp", "Supply ramp time", "s", ramps)
    changed = dataclasses.replace(parameter, conditions=conditions)
    problems = sweep_problems(changed, rows_of("sky130")["startup_ramp"], datasheet("sky130").defaults)
    assert len(problems) == 1 and problems[0].startswith(message)


def test_condition_that_no_row_sweeps_fails():
    parameter, _ = results("sg13g2")["t90_zero"]
    ramp = runner.Condition("tramp", "Supply ramp time", "s", ("1e-06",))
    changed = dataclasses.replace(parameter, conditions={**parameter.conditions, "tramp": ramp})
    problems = sweep_problems(changed, rows_of("sg13g2")["startup_zero"], datasheet("sg13g2").defaults)
    assert problems == ["condition tramp is swept by no row"]


@pytest.mark.parametrize("text, value", [("10u", 10 * 1e-6), ("1U", 1e-6), ("2.5meg", 2.5e6), ("1e-6", 1e-6),
                                         ("3m", 3e-3), (100, 100.0)])
def test_spice_numbers_read_as_ngspice_reads_them(text, value):
    assert spice_value(text) == value


@pytest.mark.parametrize("text", ["10uu", "u", "", "1 u", "ten"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice_value(text)


# ------------------------------------------------------------------------------
# Start-up testbenches against the signoff decks
# ------------------------------------------------------------------------------

def deck_lines(text):
    # element and control lines, in lower case with single spaces
    elements, control, inside = [], [], False
    for line in text.splitlines():
        line = " ".join(line.split()).lower()
        if not line or line.startswith("*"):
            continue
        if line == ".control":
            inside = True
        elif line == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif line[0] in "xvbe":
            elements.append(line)
    return sorted(elements), control


def numparams(lines):
    names = set()
    for line in lines:
        for expression in re.findall(r"\{([^{}]+)\}", line):
            names.update(re.findall(r"[a-z_]\w*", expression))
    return names


@pytest.fixture(scope="module")
def testbench_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    made = {}
    for kit in KITS:
        sheet = datasheet(kit)
        for parameter in sheet.parameters:
            if parameter.name in FOLLOWS_DECK:
                made[kit, parameter.name] = runner.netlist_template(
                    sheet, parameter, folder / kit / parameter.name, folder / "home")
    return made


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", FOLLOWS_DECK)
def test_testbench_measures_as_the_signoff_deck(kit, name, testbench_netlists):
    # an error message names the testbench in place of the deck
    netlist = testbench_netlists[kit, name].lower().replace(f"error: {name}.sch:", f"error: {name}.sp:")
    template = (DECKS / f"{name}.sp").read_text().replace("$ROOT", "CACE{root}").replace("{{kit}}", kit)
    deck_elements, deck_control = deck_lines(template)
    bench_elements, bench_control = deck_lines(netlist)

    # same sources and load, same numparams
    assert bench_elements == deck_elements
    given = dict(re.findall(r"(\w+)=cace\{(\w+)\}", " ".join(line for line in netlist.splitlines()
                                                              if line.startswith(".param"))))
    assert given == {name: name for name in numparams(deck_elements)}

    # same simulator options
    def options(text):
        return [" ".join(line.split()).lower() for line in text.splitlines() if line.lower().startswith(".option")]
    assert options(netlist) == options(template)

    # same initial state
    for field in ("nodeset", "offstate"):
        assert (f"{{{{{field}}}}}" in template) == (f"cace{{root}}/benches/{kit}/iref/{field}.sp" in netlist)

    # same control lines up to the settling time
    end = next(index for index, line in enumerate(deck_control) if line.endswith("/benches/common/t90.ctl"))
    assert bench_control[:end + 1] == deck_control[:end + 1]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", FOLLOWS_DECK)
def test_testbench_writes_the_row_figure_in_si_in_datasheet_order(kit, name, testbench_netlists):
    parameter = {parameter.name: parameter for parameter in datasheet(kit).parameters}[name]
    (result,) = parameter.results
    row = rows_of(kit)[ROWS[result.name]]
    bench, figure = row["figure"].split(".")
    assert bench == parameter.template.stem == name

    template = (DECKS / f"{name}.sp").read_text()
    (vector,) = re.findall(rf'echo "{figure} = \$&(\w+)"', template)
    _, control = deck_lines(testbench_netlists[kit, name].lower())
    (factor,) = [line.split(" * ")[1] for line in control if line.startswith(f"let {result.name} = {vector} * ")]
    assert float(factor) == runner.unit_scale(row["unit"]) == result.scale

    written = control[-1].split(" > ")[0].split()
    assert written == ["echo"] + [f"$&{variable}" for variable in parameter.variables]


# ------------------------------------------------------------------------------
# Start-up testbench runs
# ------------------------------------------------------------------------------

def one_run(document, name):
    # the typical corner at 0 C and the shorter ramp only
    document["parameters"] = {name: document["parameters"][name]}
    conditions = document["parameters"][name]["conditions"]
    conditions["corner"]["enumerate"] = ["tt"]
    conditions["temperature"]["enumerate"] = [0]
    if "tramp" in conditions:
        conditions["tramp"]["enumerate"] = [1]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", FOLLOWS_DECK)
def test_start_up_testbench_runs_and_settles(kit, name, tmp_path):
    path = edited(kit, tmp_path, lambda document: one_run(document, name))
    _, (run,), checks = runner.run(path, tmp_path / "run", jobs=1)
    (row,) = run.rows
    (result,) = run.parameter.results
    assert row["t90_settled"] == 1
    assert 0.5e-6 < row["iout_on"] < 2e-6
    assert 0 < row[result.name] < 50e-6
    assert [check.status for check in checks] == ["pass"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("offstate, message", [
    (None, "could not find include file .*offstate.sp"),
    ("* offstate.sp    no .ic line\n", "does not start from the zero-current state"),
])
def test_restart_without_the_zero_current_state_fails(kit, offstate, message, tmp_path):
    root = tmp_path / "root"
    for part in (f"designs/{kit}/iref", f"build/{kit}/iref", "benches/common", f"benches/{kit}/iref/nodeset.sp"):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        (root / part).symlink_to(ROOT / part)
    if offstate is not None:
        (root / "benches" / kit / "iref" / "offstate.sp").write_text(offstate)

    def edit(document):
        one_run(document, "restart")
        document["paths"]["root"] = str(root)
    path = edited(kit, tmp_path, edit)
    with pytest.raises(RunnerError, match="parameter restart, run 0"):
        runner.run(path, tmp_path / "run", jobs=1)
    assert re.search(message, (tmp_path / "run" / "restart" / "run_0" / "run.log").read_text(), re.IGNORECASE)
