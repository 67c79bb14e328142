# ------------------------------------------------------------------------------
# test_m15_study.py    widths and report of the M15 width study
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from meerkat_bias import m15_study
from meerkat_bias.m15_study import StudyError

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_widths_run_from_m15_to_all_of_m13(kit):
    sizing = tomllib.loads((ROOT / "designs" / kit / "iref" / "sizing.toml").read_text())
    # M15 is one 0.5 um stack, M13 four of them
    assert m15_study.widths(sizing) == [0.5, 0.875, 1.25, 1.625, 2.0]


@pytest.mark.parametrize("edit, message", [
    (lambda devices: devices.pop("m15"), "no \\[device.m13\\] or \\[device.m15\\]"),
    (lambda devices: devices["m13"].update(stacks=1), "not above"),
])
def test_bad_sizing_fails(edit, message):
    sizing = tomllib.loads((ROOT / "designs" / "sky130" / "iref" / "sizing.toml").read_text())
    edit(sizing["device"])
    with pytest.raises(StudyError, match=message):
        m15_study.widths(sizing)


@pytest.mark.parametrize("first, second", [(380.0, 420.0), (420.0, 380.0)])
def test_report_names_the_worst_corner_in_both_orders(first, second):
    rows = [(2.0, "tt", 12, 0, first, first > 400), (2.0, "ss", 12, 1, second, second > 400)]
    text = m15_study.report(rows, "test", 400.0)
    corner = "ss" if second > first else "tt"
    assert f"# M15 2 um: worst 420.0 ppm/C at {corner}" in text
    assert "2 ss 12 1" in text
