# ------------------------------------------------------------------------------
# test_optimise.py    optimiser constraints, worst picking and figures
# ------------------------------------------------------------------------------

import copy
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import optimise
from meerkat_bias.optimise import Limits, OptimiseError

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "designs" / "sky130" / "iref" / "template.toml"
SG13G2   = ROOT / "designs" / "sg13g2" / "iref" / "template.toml"
LIMITS   = Limits()


def sizing():
    return tomllib.loads(TEMPLATE.read_text())


def trim_inside():
    return {"reach_low_pct": -21.0, "reach_high_pct": 21.0, "step_max_pct": 1.8}


def corner(**changes):
    # every figure inside its limit by a small margin
    entry = {
        "supply": 4.9e-6,
        "trim": trim_inside(), "trim_edges": {0.0: trim_inside(), 100.0: trim_inside()},
        "law_spread": 0.4, "vgs_sum": 1.0, "margin": 0.05, "inversion": 0.2,
    }
    trim = changes.pop("trim", {})
    edges = changes.pop("trim_edges", {})
    entry.update(changes)
    entry["trim"].update(trim)
    for temp, figures in edges.items():
        entry["trim_edges"][temp].update(figures)
    return entry


def margins(**changes):
    return optimise.constraints({"tt": corner(**changes)}, sizing(), LIMITS, "sky130")


# ------------------------------------------------------------------------------
# Constraints just inside and just past each limit
# ------------------------------------------------------------------------------

def test_all_met_inside():
    assert all(value > 0 for value in margins().values())


@pytest.mark.parametrize("name, inside, past", [
    ("supply@tt",     {"supply": 4.99e-6},                   {"supply": 5.01e-6}),
    ("reach_low@tt",  {"trim": {"reach_low_pct": -20.31}},   {"trim": {"reach_low_pct": -20.29}}),
    ("reach_high@tt", {"trim": {"reach_high_pct": 20.31}},   {"trim": {"reach_high_pct": 20.29}}),
    ("step@tt",       {"trim": {"step_max_pct": 1.89}},      {"trim": {"step_max_pct": 1.91}}),
    ("reach_low@tt/0C",    {"trim_edges": {0.0: {"reach_low_pct": -20.31}}},
                           {"trim_edges": {0.0: {"reach_low_pct": -20.29}}}),
    ("reach_high@tt/100C", {"trim_edges": {100.0: {"reach_high_pct": 20.31}}},
                           {"trim_edges": {100.0: {"reach_high_pct": 20.29}}}),
    ("step@tt/100C",       {"trim_edges": {100.0: {"step_max_pct": 1.89}}},
                           {"trim_edges": {100.0: {"step_max_pct": 1.91}}}),
    ("step@tt/0C",         {"trim_edges": {0.0: {"step_max_pct": 1.89}}},
                           {"trim_edges": {0.0: {"step_max_pct": 1.91}}}),
    ("law_spread@tt", {"law_spread": 0.49},                  {"law_spread": 0.51}),
    ("headroom@tt",   {"vgs_sum": 1.79},                     {"vgs_sum": 1.81}),
    ("saturation@tt", {"margin": 0.001},                     {"margin": -0.001}),
    ("inversion@tt",  {"inversion": 0.29},                   {"inversion": 0.31}),
])
def test_limit_edges(name, inside, past):
    assert margins(**copy.deepcopy(inside))[name] > 0
    assert margins(**copy.deepcopy(past))[name] < 0


def test_quad_area_edge():
    data = sizing()
    area = optimise.quad_area(data)
    assert optimise.constraints({"tt": corner()}, data, Limits(quad_area_um2=area + 1), "sky130")["quad_area"] > 0
    assert optimise.constraints({"tt": corner()}, data, Limits(quad_area_um2=area - 1), "sky130")["quad_area"] < 0


def test_block_area_edge():
    data = sizing()
    inside = optimise.constraints({"tt": corner()}, data, LIMITS, "sky130", lambda _: 19999.9)
    past = optimise.constraints({"tt": corner()}, data, LIMITS, "sky130", lambda _: 20000.1)
    assert inside["block_area"] == pytest.approx(0.1)
    assert past["block_area"] == pytest.approx(-0.1)
    assert "block_area" not in optimise.constraints({"tt": corner()}, data, LIMITS, "sky130")


def test_block_area_weighs_less_than_a_binding_row():
    # 1000 um2 over the area row costs as much as a 0.01% step miss
    evaluation = optimise.Evaluation({}, constraints={"block_area": -1000.0}, worst_tc=0.0)
    step = optimise.Evaluation({}, constraints={"step@tt": -0.01}, worst_tc=0.0)
    assert evaluation.cost() == pytest.approx(step.cost())


def test_miss_makes_evaluation_infeasible():
    evaluation = optimise.Evaluation({}, constraints={"supply@tt": 0.1, "step@ss": -0.01}, worst_tc=100.0)
    assert not evaluation.feasible
    assert evaluation.cost() == pytest.approx(100.0 + optimise.PENALTY * 0.01 / optimise.SCALES["step"])
    assert optimise.Evaluation({}, constraints={"supply@tt": 0.1}, worst_tc=100.0).cost() == 100.0


# ------------------------------------------------------------------------------
# Worst picking
# ------------------------------------------------------------------------------

def test_worst_either_order():
    assert optimise.worst({"tt": 120.0, "ss": 310.0}) == ("ss", 310.0)
    assert optimise.worst({"ss": 310.0, "tt": 120.0}) == ("ss", 310.0)


def test_worst_tie_takes_first():
    assert optimise.worst({"ff": 5.0, "tt": 5.0}) == ("ff", 5.0)


def test_worst_of_nothing_fails():
    with pytest.raises(OptimiseError):
        optimise.worst({})


# ------------------------------------------------------------------------------
# Figures against hand calculation
# ------------------------------------------------------------------------------

def test_box_tc_by_hand():
    # (1.01 - 0.995) / (1.0 * 100 K) = 150 ppm/K
    assert optimise.box_tc(np.array([0.0, 50.0, 100.0]), [1.0, 1.01, 0.995], 1.0) == pytest.approx(150.0)


def test_edge_miss_leaves_27c_met():
    # a step past its limit at 100 C alone is a miss at 100 C only
    result = margins(trim_edges={100.0: {"step_max_pct": 2.05}})
    assert result["step@tt/100C"] < 0
    assert result["step@tt"] > 0 and result["step@tt/0C"] > 0


def test_apply_rounds_integers():
    variables = optimise.VARIABLES["sky130"]
    result = optimise.apply(sizing(), variables, [12.6, 1.4, 1.6, 37.4, 12.2])
    assert result["device"]["mi1"]["series"] == 13
    assert result["device"]["mi1"]["l"] == 15.0
    assert result["device"]["m13"]["l"] == result["device"]["m15"]["l"] == 20.0
    assert result["resistor"]["r0_units"] == 37
    assert result["trim"]["nominal_code"] == 12


def test_apply_sets_every_sg13g2_loop_length():
    data = tomllib.loads(SG13G2.read_text())
    result = optimise.apply(data, optimise.VARIABLES["sg13g2"], [12.3012, 22.4, 24.4, 12.2, 5])
    assert {result["device"][name]["l"] for name in ("m6", "m17", "m10", "m18", "mdum")} == {12.3}
    assert result["device"]["mi1"]["series"] == data["device"]["mi1"]["series"]
    assert result["resistor"]["degeneration_units"] == 22
    assert result["resistor"]["r0_units"] == 24
    assert result["trim"]["nominal_code"] == 12


@pytest.mark.parametrize("index, width", [(0, 0.5), (5, 1.0), (2, 0.7)])
def test_apply_unit_width_keeps_the_unit_resistance(index, width):
    data = tomllib.loads(SG13G2.read_text())
    result = optimise.apply(data, optimise.VARIABLES["sg13g2"], [12.0, 22, 24, 12, index])
    assert result["resistor"]["unit_w"] == width
    assert result["resistor"]["unit_l"] / width == pytest.approx(data["resistor"]["unit_l"] / data["resistor"]["unit_w"])


@pytest.mark.parametrize("kit, template", [("sky130", TEMPLATE), ("sg13g2", SG13G2)])
def test_template_inside_the_ranges(kit, template):
    data = tomllib.loads(template.read_text())
    for variable in optimise.VARIABLES[kit]:
        value = data
        for key in variable.path:
            value = value[key]
        if variable.choices:
            assert value in variable.choices, variable.name
        else:
            assert variable.low <= value <= variable.high, variable.name


def test_apply_missing_table_fails():
    data = sizing()
    del data["resistor"]
    with pytest.raises(OptimiseError, match="resistor"):
        optimise.apply(data, optimise.VARIABLES["sky130"], [13, 2, 0, 48, 12])


# ------------------------------------------------------------------------------
# Offsets of ngspice against the tables
# ------------------------------------------------------------------------------

def test_corrections_by_hand():
    # the window's worst TC is not the code's own, and the offset takes the own
    evaluation = optimise.Evaluation({}, corners={"tt": {
        "tc": 310.0, "tc_own": 250.0, "supply": 3.5e-6,
        "trim": {"reach_low_pct": -21.5, "reach_high_pct": 22.0, "step_max_pct": 1.9}}})
    simulated = {"tt": {"tc": 90.0, "supply": 3.6e-6,
                        "trim": {"reach_low_pct": -20.2, "reach_high_pct": 21.4, "step_max_pct": 1.85}}}
    offsets = optimise.corrections_from(evaluation, simulated)["tt"]
    assert offsets["tc"] == pytest.approx(-160.0)
    assert offsets["supply"] == pytest.approx(0.1e-6)
    assert offsets["reach_low_pct"] == pytest.approx(1.3)
    assert offsets["reach_high_pct"] == pytest.approx(-0.6)
    assert offsets["step_max_pct"] == pytest.approx(-0.05)


def test_corrections_by_code_by_hand():
    evaluation = optimise.Evaluation({}, corners={"tt": {
        "tc": 280.0, "tc_own": 250.0, "tc_window": {11: 200.0, 12: 250.0, 13: 280.0}, "supply": 3.5e-6,
        "trim": {"reach_low_pct": -21.5, "reach_high_pct": 22.0, "step_max_pct": 1.9}}})
    simulated = {"tt": {"tc": 90.0, "tc_by_code": {10: 700.0, 11: 300.0, 12: 90.0, 13: 500.0}, "supply": 3.6e-6,
                        "trim": {"reach_low_pct": -20.2, "reach_high_pct": 21.4, "step_max_pct": 1.85}}}
    offsets = optimise.corrections_from(evaluation, simulated)["tt"]
    assert offsets["tc_by_code"] == pytest.approx({11: 100.0, 12: -160.0, 13: 220.0})
    assert offsets["tc"] == pytest.approx(-160.0)


def test_corrections_at_both_ends_by_hand():
    figures = {"reach_low_pct": -21.5, "reach_high_pct": 22.0, "step_max_pct": 1.9}
    evaluation = optimise.Evaluation({}, corners={"tt": {
        "tc": 310.0, "tc_own": 250.0, "supply": 3.5e-6, "trim": dict(figures),
        "trim_edges": {0.0: dict(figures), 100.0: {"reach_low_pct": -23.0, "reach_high_pct": 25.0,
                                                     "step_max_pct": 2.05}}}})
    simulated = {"tt": {"tc": 90.0, "supply": 3.6e-6, "trim": dict(figures),
                        "trim_edges": {0.0: {"reach_low_pct": -19.5, "reach_high_pct": 21.0, "step_max_pct": 1.85},
                                       100.0: {"reach_low_pct": -22.0, "reach_high_pct": 24.0,
                                               "step_max_pct": 2.10}}}}
    offsets = optimise.corrections_from(evaluation, simulated)["tt"]
    assert offsets["edges"][0.0] == pytest.approx({"reach_low_pct": 2.0, "reach_high_pct": -1.0,
                                                   "step_max_pct": -0.05})
    assert offsets["edges"][100.0] == pytest.approx({"reach_low_pct": 1.0, "reach_high_pct": -1.0,
                                                     "step_max_pct": 0.05})
    assert offsets["step_max_pct"] == pytest.approx(0.0)


def test_corrections_without_simulated_ends_fail():
    figures = {"reach_low_pct": -21.5, "reach_high_pct": 22.0, "step_max_pct": 1.9}
    evaluation = optimise.Evaluation({}, corners={"tt": {
        "tc": 310.0, "tc_own": 250.0, "supply": 3.5e-6, "trim": dict(figures),
        "trim_edges": {0.0: dict(figures), 100.0: dict(figures)}}})
    simulated = {"tt": {"tc": 90.0, "supply": 3.6e-6, "trim": dict(figures)}}
    with pytest.raises(OptimiseError, match="0 and 100 C at corner tt"):
        optimise.corrections_from(evaluation, simulated)


def test_corrections_need_every_corner():
    entry = {"tc": 1.0, "tc_own": 1.0, "supply": 0.0,
             "trim": {"reach_low_pct": -21.0, "reach_high_pct": 21.0, "step_max_pct": 1.9}}
    evaluation = optimise.Evaluation({}, corners={"tt": entry, "ss": entry})
    with pytest.raises(OptimiseError, match="corner ss"):
        optimise.corrections_from(evaluation, {"tt": entry})


def test_grid_variable_lands_on_the_grid():
    variable = optimise.Variable("length", ("device", "m6", "l"), 10.0, 14.0, integer=False, grid=0.005)
    assert variable.value(12.3733) == 12.375
    assert variable.value(12.3724) == 12.37
    assert optimise.key_of((variable,), (12.3733,)) == (12.375,)
    assert optimise.key_of((variable,), (12.3733,)) == optimise.key_of((variable,), (12.3751,))


# ------------------------------------------------------------------------------
# TC over the codes that mismatch can reach
# ------------------------------------------------------------------------------
# A law falling 0.02 a code from 1 at code 12: an output 9.6% high (3 sigma
# of 3.2%) wants law 0.912, nearest at code 16, and one 9.6% low wants 1.106,
# nearest at code 7.

LAW = [1.0 - 0.02 * (code - 12) for code in range(32)]


def test_code_window_by_hand():
    window = optimise.code_window(1.0, 1.0, LAW, "sky130")
    assert window == list(range(7, 17))


# 1.25 uA: 1.370 and 1.130 uA want law 0.730 and 0.885, nearest at codes 26 and
# 18; 0.75 uA: 0.822 uA wants law 1.217 (code 1), 0.678 uA lies past code 0.
@pytest.mark.parametrize("untrimmed, window", [(1.25, range(18, 27)), (0.75, range(0, 2))])
def test_code_window_stops_at_the_ends(untrimmed, window):
    assert optimise.code_window(untrimmed, 1.0, LAW, "sky130") == list(window)


def test_code_window_is_wider_for_the_larger_spread():
    assert len(optimise.code_window(1.0, 1.0, LAW, "sg13g2")) > len(optimise.code_window(1.0, 1.0, LAW, "sky130"))


def test_code_window_unknown_kit_fails():
    with pytest.raises(KeyError):
        optimise.code_window(1.0, 1.0, LAW, "nokit")


def test_tc_of_takes_its_own_27c_output():
    temps = np.array([0.0, 27.0, 50.0, 100.0])
    outputs = np.array([1.00, 1.01, 1.02, 1.03])
    in_span = np.ones(4, dtype=bool)
    assert optimise.tc_of(temps, outputs, in_span) == pytest.approx(0.03 / (1.01 * 100) * 1e6)
