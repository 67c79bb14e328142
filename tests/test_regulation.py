# ------------------------------------------------------------------------------
# test_regulation.py    phase margin of the bank's regulation loops
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, mirrors, regulation
from meerkat_bias.regulation import RegulationError

ROOT   = Path(__file__).resolve().parents[1]
SG13G2 = ROOT / "designs" / "sg13g2" / "mirrors" / "sizing.toml"


# ------------------------------------------------------------------------------
# By hand
# ------------------------------------------------------------------------------
# L(s) = A / ((1 + s/p1)(1 + s/p2)) with A = 1000 and p1 = 1 kHz. The gain
# falls through one where (1 + (f/p1)^2)(1 + (f/p2)^2) = A^2, and the margin
# is 180 - atan(f/p1) - atan(f/p2) in degrees.

def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def crossing(gain=1000.0, first=1e3, second=1e6):
    # |L| = 1: (1 + (f/p1)^2)(1 + (f/p2)^2) = A^2, a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    f2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(f2)


@pytest.mark.parametrize("second", [1e6, 3e5])
def test_two_pole_margin_by_hand(second):
    frequency = np.logspace(0, 9, 2000)
    result = regulation.analyse(frequency, two_pole(frequency, second=second))
    f = crossing(second=second)
    margin = 180 - math.degrees(math.atan(f / 1e3) + math.atan(f / second))
    assert result.gain_db == pytest.approx(60.0, abs=0.01)
    assert result.crossover == pytest.approx(f, rel=0.01)
    assert result.margin == pytest.approx(margin, abs=0.5)


def test_single_pole_margin_by_hand():
    frequency = np.logspace(0, 9, 500)
    result = regulation.analyse(frequency, 100 / (1 + 1j * frequency / 1e4))
    crossover = 1e4 * math.sqrt(100 ** 2 - 1)
    assert result.crossover == pytest.approx(crossover, rel=0.01)
    assert result.margin == pytest.approx(180 - math.degrees(math.atan(crossover / 1e4)), abs=0.2)


@pytest.mark.parametrize("frequency, gain, message", [
    ([1, 10, 100], [0.5, 0.2, 0.1], "not above one"),
    ([1, 10, 100], [50, 20, 10], "stays above one"),
    ([1, 10], [50, 0.5], "three or more"),
    ([1, 10, 10], [50, 5, 0.5], "does not rise"),
    ([1, 10, 100], [50, float("nan"), 0.5], "not a number"),
])
def test_garbled_loop_fails(frequency, gain, message):
    with pytest.raises(RegulationError, match=message):
        regulation.analyse(frequency, gain)


# ------------------------------------------------------------------------------
# Broken loops
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads(SG13G2.read_text())


def test_sg13g2_sizing_is_regulated(sizing):
    topology = mirrors.topology(sizing)
    assert topology["mca"] == ("load_a", "ga", "na", "vss")
    assert topology["mpco"] == ("tail", "gt", "po", "vdd")
    assert topology["mqa"] == ("vdd", "ga", "vdd", "vdd")


@pytest.mark.parametrize("loop", list(regulation.LOOPS))
def test_broken_netlist_cuts_one_gate(sizing, loop):
    device, sensed, _ = regulation.LOOPS[loop]
    text = regulation.broken_netlist(sizing, kits.get("sg13g2"), loop)
    broken = [line.split() for line in text.splitlines() if line.split()[:1] and
              line.split()[0].startswith(f"X{device.upper()}")]
    assert broken and all(words[2] == "broken" for words in broken)
    assert f"Lbreak broken {sensed} 1e+09" in text


def test_plain_sizing_has_no_loop():
    plain = tomllib.loads((ROOT / "designs" / "sky130" / "mirrors" / "sizing.toml").read_text())
    with pytest.raises(RegulationError, match="no regulator"):
        regulation.broken_netlist(plain, kits.get("sky130"), "a")


# ------------------------------------------------------------------------------
# Node sets from the benches' file
# ------------------------------------------------------------------------------

def test_bench_nodes_read_the_sg13g2_file():
    nodes = regulation.bench_nodes(ROOT / "benches" / "sg13g2" / "mirrors" / "nodeset.sp")
    assert nodes["iin"] == 0.42 and nodes["ga"] == 0.32 and nodes["gt"] == 0.6
    assert len(nodes) == 15


@pytest.mark.parametrize("text, message", [
    ("* comments only\n", "no node sets"),
    (".nodeset v(x1.ga)=0.32 v(x1.gb)\n", "unparsed line"),
    (".ic v(x1.ga)=0.32\n", "unparsed line"),
    (".nodeset\n", "unparsed line"),
])
def test_garbled_node_sets_fail(tmp_path, text, message):
    path = tmp_path / "nodeset.sp"
    path.write_text(text)
    with pytest.raises(RegulationError, match=message):
        regulation.bench_nodes(path)


def test_missing_node_sets_fail(tmp_path):
    with pytest.raises(RegulationError, match="unreadable"):
        regulation.bench_nodes(tmp_path / "nodeset.sp")
