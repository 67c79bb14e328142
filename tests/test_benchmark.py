# ------------------------------------------------------------------------------
# test_benchmark.py    optimiser benchmark ratio, TC table and margins
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from meerkat_bias import benchmark, optimise
from meerkat_bias.benchmark import BenchmarkError
from meerkat_bias.reference import CODES

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "designs" / "sky130" / "iref" / "template.toml"
LIMITS   = optimise.Limits()
KEPT     = {"supply", "reach_low", "reach_high", "step"}


def sizing():
    return tomllib.loads(TEMPLATE.read_text())


def spice_corner(**changes):
    figures = {"reach_low_pct": -21.0, "reach_high_pct": 21.0, "step_max_pct": 1.8}
    entry = {"supply": 4.9e-6, "trim": dict(figures), "trim_edges": {0.0: dict(figures), 100.0: dict(figures)}}
    entry.update(changes)
    return entry


def edges(temp, **changes):
    # both ends of the temperature range inside their limits, one figure changed
    result = spice_corner()["trim_edges"]
    result[temp].update(changes)
    return result


# ------------------------------------------------------------------------------
# Seconds per sizing and their ratio
# ------------------------------------------------------------------------------

def test_ratio_of_seconds_per_sizing():
    assert benchmark.cost_ratio(300.0, 30, 2.0, 40) == pytest.approx(200.0)
    assert benchmark.cost_ratio(2.0, 40, 300.0, 30) == pytest.approx(1 / 200.0)


@pytest.mark.parametrize("seconds, count, message", [
    (10.0, 0,     "at least one"),
    (10.0, True,  "at least one"),
    (10.0, 2.0,   "at least one"),
    (0.0,  5,     "not a positive time"),
    (-1.0, 5,     "not a positive time"),
    (math.nan, 5, "not a positive time"),
    ("ten", 5,    "not a positive time"),
])
def test_ratio_rejects_bad_runs(seconds, count, message):
    with pytest.raises(BenchmarkError, match=message):
        benchmark.cost_ratio(seconds, count, 1.0, 10)
    with pytest.raises(BenchmarkError, match=message):
        benchmark.cost_ratio(1.0, 10, seconds, count)


# ------------------------------------------------------------------------------
# Predicted against simulated TC
# ------------------------------------------------------------------------------

def test_rows_keep_corner_order_and_sign():
    rows, _ = benchmark.tc_differences({"tt": 100.0, "ss": 150.0}, {"ss": 140.0, "tt": 120.0})
    assert rows == [("tt", 100.0, 120.0, 20.0), ("ss", 150.0, 140.0, -10.0)]


@pytest.mark.parametrize("predicted, simulated, largest", [
    ({"tt": 100.0, "ss": 100.0}, {"tt": 130.0, "ss": 80.0}, ("tt", 30.0)),
    ({"tt": 100.0, "ss": 100.0}, {"tt": 80.0, "ss": 130.0}, ("ss", 30.0)),
    ({"tt": 100.0, "ss": 100.0}, {"tt": 120.0, "ss": 70.0}, ("ss", -30.0)),
    ({"tt": 100.0, "ss": 100.0}, {"tt": 70.0, "ss": 120.0}, ("tt", -30.0)),
    ({"tt": 100.0, "ss": 100.0}, {"tt": 90.0, "ss": 110.0}, ("tt", -10.0)),
])
def test_largest_difference(predicted, simulated, largest):
    assert benchmark.tc_differences(predicted, simulated)[1] == pytest.approx(largest)


@pytest.mark.parametrize("predicted, simulated, message", [
    ({"tt": 1.0, "ss": 2.0}, {"tt": 1.0},           "ss has a TC from the tables and none from ngspice"),
    ({"tt": 1.0},            {"tt": 1.0, "ff": 2.0}, "ff has a TC from ngspice and none from the tables"),
    ({},                     {},                     "no corners"),
    ({"tt": "high"},         {"tt": 1.0},            "tables TC at tt is not a number"),
    ({"tt": 1.0},            {"tt": None},           "ngspice TC at tt is not a number"),
    ({"tt": 1.0},            {"tt": math.inf},       "ngspice TC at tt is not finite"),
    ({"tt": True},           {"tt": 1.0},            "tables TC at tt is not a number"),
])
def test_bad_corners_fail(predicted, simulated, message):
    with pytest.raises(BenchmarkError, match=message):
        benchmark.tc_differences(predicted, simulated)


# ------------------------------------------------------------------------------
# ngspice margins
# ------------------------------------------------------------------------------

def test_only_simulated_margins_are_kept():
    margins = benchmark.spice_constraints({"tt": spice_corner(), "ss": spice_corner()}, sizing(), LIMITS)
    names = {name.partition("@")[0] for name in margins}
    assert names == KEPT | {"quad_area"}
    assert all(math.isfinite(margin) for margin in margins.values())


def test_margins_match_the_optimiser():
    entry = spice_corner(law_spread=0.4, vgs_sum=1.0, margin=0.05, inversion=0.2)
    full = optimise.constraints({"tt": entry}, sizing(), LIMITS, "sky130")
    for name, margin in benchmark.spice_constraints({"tt": spice_corner()}, sizing(), LIMITS).items():
        assert margin == full[name]


@pytest.mark.parametrize("name, inside, past", [
    ("supply@tt",     {"supply": 4.99e-6},   {"supply": 5.01e-6}),
    ("reach_low@tt",  {"trim": {"reach_low_pct": -20.31, "reach_high_pct": 21.0, "step_max_pct": 1.8}},
                      {"trim": {"reach_low_pct": -20.29, "reach_high_pct": 21.0, "step_max_pct": 1.8}}),
    ("step@tt",       {"trim": {"reach_low_pct": -21.0, "reach_high_pct": 21.0, "step_max_pct": 1.89}},
                      {"trim": {"reach_low_pct": -21.0, "reach_high_pct": 21.0, "step_max_pct": 1.91}}),
    ("step@tt/100C",  {"trim_edges": edges(100.0, step_max_pct=1.89)}, {"trim_edges": edges(100.0, step_max_pct=1.91)}),
    ("reach_low@tt/0C", {"trim_edges": edges(0.0, reach_low_pct=-20.31)},
                        {"trim_edges": edges(0.0, reach_low_pct=-20.29)}),
])
def test_margin_edges(name, inside, past):
    assert benchmark.spice_constraints({"tt": spice_corner(**inside)}, sizing(), LIMITS)[name] > 0
    assert benchmark.spice_constraints({"tt": spice_corner(**past)}, sizing(), LIMITS)[name] < 0


@pytest.mark.parametrize("figure", ["supply", "trim", "trim_edges"])
def test_corner_without_a_figure_fails(figure):
    entry = spice_corner()
    del entry[figure]
    with pytest.raises(BenchmarkError, match=f"corner ss has no simulated {figure}"):
        benchmark.spice_constraints({"tt": spice_corner(), "ss": entry}, sizing(), LIMITS)


# ------------------------------------------------------------------------------
# The optimiser section's glue, with the searches and ngspice replaced
# ------------------------------------------------------------------------------

def test_optimiser_section_writes_its_report(tmp_path, monkeypatch):
    from meerkat_bias import size, tables

    template = tomllib.loads((ROOT / "designs" / "sky130" / "iref" / "template.toml").read_text())
    template["trim"]["law"] = [1.0] * CODES
    corners = optimise.CORNERS["sky130"]

    def evaluation(tc):
        entry = optimise.Evaluation(template, corners={corner: {"tc": tc} for corner in corners},
                                    constraints={"supply@tt": 1.0}, worst_tc=tc, worst_tc_at="tt")
        return entry

    class Table:
        path = Path("sky130-test.npz")

    monkeypatch.setattr(tables, "load_or_build", lambda kit, workers=None: Table())
    monkeypatch.setattr(optimise, "optimise", lambda *args, **kwargs: (evaluation(100.0), 4))
    monkeypatch.setattr(benchmark, "spice_search", lambda *args, **kwargs: (evaluation(120.0), 4, []))
    monkeypatch.setattr(size, "check", lambda kit, path, corners, workers, folder: (
        {corner: {"tc": 130.0} for corner in corners}, None))

    lines = benchmark.optimiser_benchmark(tmp_path, 1, 1, 1)
    text = (tmp_path / "optimiser.txt").read_text()
    assert text.splitlines() == lines
    assert "largest absolute difference 30.0 ppm/C" in text
