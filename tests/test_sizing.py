# ------------------------------------------------------------------------------
# test_sizing.py    sizing file reading and its Tcl view
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias import sizing
from meerkat_bias.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "sky130" / "iref" / "template.toml"

GOOD = """
[block]
name = "cell"
kit  = "sky130"
vdd  = 1.8

[device.m1]
model   = "nfet_01v8"
w       = 2
l       = 0.5
fingers = 4

[device.m2]
model   = "pfet_01v8"
w       = 1.5
l       = 8
series  = 3

[resistor]
model    = "res_high_po_0p35"
unit_l   = 10.9
r0_units = 48

[trim]
nominal_code = 12
target_ua    = 1.0
segments     = [1, 2, 4, 8, 16]
law          = []
"""


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reference_sizing_loads():
    result = sizing.load(REFERENCE)
    assert result.kit == "sky130"
    assert result.devices["m17"]["fingers"] == 48
    assert result.devices["mi1"]["series"] == 13
    assert result.resistor["r0_units"] == 38
    assert result.trim["nominal_code"] == 12
    assert result.trim["segments"] == (1, 2, 4, 8, 16)


def test_defaults_for_counts(tmp_path):
    result = sizing.load(write(tmp_path, GOOD))
    assert result.devices["m1"] == {"model": "nfet_01v8", "w": 2, "l": 0.5,
                                    "fingers": 4, "series": 1, "stacks": 1}
    assert result.devices["m2"]["series"] == 3


@pytest.mark.parametrize("old, new, message", [
    ('kit  = "sky130"', 'kit  = "nokit"', "unknown kit 'nokit'"),
    ("vdd  = 1.8", "vdd  = 0", "vdd must be above zero"),
    ("w       = 2\n", "w       = -2\n", "w must be above zero"),
    ("w       = 2\n", 'w       = "2"\n', "w must be a number"),
    ("fingers = 4", "fingers = 4.0", "fingers must be a whole number"),
    ("fingers = 4", "fingers = 0", "fingers must be above zero"),
    ("series  = 3", "series  = true", "series must be a number"),
    ('model   = "nfet_01v8"', 'model   = "nfet_g5v0d10v5"', "is not a sky130 device"),
    ("fingers = 4", "fingers = 4\nwidth = 3", "unknown key 'width'"),
    ("r0_units = 48", "r0_units = 0", "r0_units must be above zero"),
    ("nominal_code = 12", "nominal_code = 32", "nominal_code must be a code 0 to 31"),
    ("nominal_code = 12", "nominal_code = -1", "nominal_code must be a code 0 to 31"),
    ("target_ua    = 1.0", "target_ua    = nan", "target_ua must be above zero"),
])
def test_bad_values_fail(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(SizingError, match=message):
        sizing.load(write(tmp_path, GOOD.replace(old, new, 1)))


@pytest.mark.parametrize("code", [0, 31])
def test_nominal_code_at_the_ends(tmp_path, code):
    text = GOOD.replace("nominal_code = 12", f"nominal_code = {code}")
    assert sizing.load(write(tmp_path, text)).trim["nominal_code"] == code


# ------------------------------------------------------------------------------
# Trim segments
# ------------------------------------------------------------------------------

SEGMENTS = "segments     = [1, 2, 4, 8, 16]"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_design_segments_are_binary(kit):
    for name in ("sizing.toml", "template.toml"):
        result = sizing.load(ROOT / "designs" / kit / "iref" / name)
        assert result.trim["segments"] == (1, 2, 4, 8, 16), name


@pytest.mark.parametrize("segments", ["[2, 2, 4, 8, 16]", "[1, 1, 1, 1, 1]", "[16, 8, 4, 2, 1]"])
def test_any_five_positive_segments_load(tmp_path, segments):
    # a ladder that is not binary is the designer's choice, and the trim benches judge it
    text = GOOD.replace(SEGMENTS, f"segments     = {segments}")
    expected = tuple(int(units) for units in segments.strip("[]").split(","))
    assert sizing.load(write(tmp_path, text)).trim["segments"] == expected


@pytest.mark.parametrize("new, message", [
    ("", r"\[trim\] needs segments"),
    ("segments     = [1, 2, 4, 8]", r"segments must list 5 unit counts, LSB first, not \[1, 2, 4, 8\]"),
    ("segments     = [1, 2, 4, 8, 16, 32]", "segments must list 5 unit counts"),
    ("segments     = []", "segments must list 5 unit counts"),
    ('segments     = "1 2 4 8 16"', "segments must list 5 unit counts"),
    ("segments     = 31", "segments must list 5 unit counts"),
    ("segments     = {lsb = 1}", "segments must list 5 unit counts"),
    ("segments     = [0, 2, 4, 8, 16]", r"segments\[0\] must be above zero, not 0"),
    ("segments     = [1, 2, 4, 8, -16]", r"segments\[4\] must be above zero, not -16"),
    ("segments     = [1, 2.0, 4, 8, 16]", r"segments\[1\] must be a whole number, not 2.0"),
    ("segments     = [1, 2, true, 8, 16]", r"segments\[2\] must be a number, not True"),
    ('segments     = [1, 2, 4, "8", 16]', r"segments\[3\] must be a number, not '8'"),
    ("segments     = [1, 2, 4, [8], 16]", r"segments\[3\] must be a number"),
])
def test_bad_segments_fail(tmp_path, new, message):
    assert SEGMENTS in GOOD
    with pytest.raises(SizingError, match=message):
        sizing.load(write(tmp_path, GOOD.replace(SEGMENTS, new)))


def test_garbled_segments_fail(tmp_path):
    with pytest.raises(SizingError, match="unreadable sizing file"):
        sizing.load(write(tmp_path, GOOD.replace(SEGMENTS, "segments     = [1, 2, 4,")))


@pytest.mark.parametrize("table", ["[block]", "[resistor]", "[trim]"])
def test_missing_table_fails(tmp_path, table):
    text = GOOD.replace(table, "[spare]")
    with pytest.raises(SizingError, match="missing table"):
        sizing.load(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(SizingError, match="unreadable sizing file"):
        sizing.load(write(tmp_path, GOOD + "\n[device.m3\nw = "))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(SizingError, match="unreadable sizing file"):
        sizing.load(path)


# ------------------------------------------------------------------------------
# Optional keys
# ------------------------------------------------------------------------------

SG13G2 = ROOT / "tests" / "cases" / "sizing_sg13g2_small.toml"


def test_optional_keys_default(tmp_path):
    result = sizing.load(write(tmp_path, GOOD))
    assert result.vout is None
    assert result.resistor["degeneration_units"] == 0
    assert result.resistor["unit_w"] == 0.35


def test_optional_keys_read(tmp_path):
    text = GOOD.replace("vdd  = 1.8", "vdd  = 1.8\nvout = 0.7")
    text = text.replace("r0_units = 48", "r0_units = 48\ndegeneration_units = 4\nunit_w = 0.35")
    result = sizing.load(write(tmp_path, text))
    assert result.vout == 0.7
    assert result.resistor["degeneration_units"] == 4
    assert result.resistor["unit_w"] == 0.35


def test_no_degeneration_is_allowed(tmp_path):
    text = GOOD.replace("r0_units = 48", "r0_units = 48\ndegeneration_units = 0")
    assert sizing.load(write(tmp_path, text)).resistor["degeneration_units"] == 0


@pytest.mark.parametrize("old, new, message", [
    ("vdd  = 1.8", 'vdd  = 1.8\nvout = "0.7"', "vout must be a number"),
    ("vdd  = 1.8", "vdd  = 1.8\nvout = 0", "vout must be above zero"),
    ("r0_units = 48", "r0_units = 48\ndegeneration_units = -1", "degeneration_units must not be below zero"),
    ("r0_units = 48", "r0_units = 48\ndegeneration_units = 1.5", "degeneration_units must be a whole number"),
    ("r0_units = 48", 'r0_units = 48\ndegeneration_units = "4"', "degeneration_units must be a whole number"),
    ("r0_units = 48", "r0_units = 48\ndegeneration_units = true", "degeneration_units must be a whole number"),
    ("r0_units = 48", "r0_units = 48\nunit_w = 0", "unit_w must be above zero"),
    ("r0_units = 48", 'r0_units = 48\nunit_w = "wide"', "unit_w must be a number"),
    ("r0_units = 48", "r0_units = 48\nunit_w = 0.5", "unit_w must be 0.35 for res_high_po_0p35"),
])
def test_bad_optional_values_fail(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(SizingError, match=message):
        sizing.load(write(tmp_path, GOOD.replace(old, new, 1)))


def test_sg13g2_unit_width(tmp_path):
    result = sizing.load(SG13G2)
    assert result.kit == "sg13g2"
    assert result.vout == 0.4
    assert result.resistor["unit_w"] == 1
    assert result.resistor["degeneration_units"] == 4

    text = SG13G2.read_text().replace("unit_w             = 1\n", "")
    assert "unit_w" not in text
    assert sizing.load(write(tmp_path, text)).resistor["unit_w"] == 1.0
    text = text.replace("r0_units", "unit_w = 2.5\nr0_units")
    assert sizing.load(write(tmp_path, text)).resistor["unit_w"] == 2.5


# ------------------------------------------------------------------------------
# Tcl view
# ------------------------------------------------------------------------------

def test_tcl_view_reads_back(tmp_path):
    out = tmp_path / "sizing.tcl"
    status = sizing.main(["tcl", str(write(tmp_path, GOOD)), "-o", str(out)])
    assert status == 0
    script = f"source {out}; puts \"$::sz(m1.w) $::sz(m2.series) $::sz(resistor.unit_l) $::sz(block.kit)\""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["2", "3", "10.9", "sky130"]


def test_tcl_view_lists_the_segments(tmp_path):
    text = GOOD.replace(SEGMENTS, "segments     = [2, 2, 4, 8, 16]")
    view = sizing.tcl(sizing.load(write(tmp_path, text)))
    assert re.search(r"^    trim\.segments +\{2 2 4 8 16\}$", view, re.MULTILINE)

    out = tmp_path / "sizing.tcl"
    out.write_text(view)
    script = f"source {out}; puts \"[llength $::sz(trim.segments)] [lindex $::sz(trim.segments) 0]\""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["5", "2"]


def test_tcl_view_holds_the_optional_keys(tmp_path):
    text = GOOD.replace("vdd  = 1.8", "vdd  = 1.8\nvout = 0.7")
    text = text.replace("r0_units = 48", "r0_units = 48\ndegeneration_units = 4")
    view = sizing.tcl(sizing.load(write(tmp_path, text)))
    assert re.search(r"^    block\.vout +0\.7$", view, re.MULTILINE)
    assert re.search(r"^    resistor\.degeneration_units +4$", view, re.MULTILINE)
    assert re.search(r"^    resistor\.unit_w +0\.35$", view, re.MULTILINE)
    assert "block.vout" not in sizing.tcl(sizing.load(write(tmp_path, GOOD)))


def test_command_line_fails_on_bad_file(tmp_path):
    bad = write(tmp_path, GOOD.replace('kit  = "sky130"', 'kit  = "nokit"'))
    result = subprocess.run([sys.executable, "-m", "meerkat_bias.sizing", "tcl", str(bad)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Mirror bank sizing
# ------------------------------------------------------------------------------
# The bank's resistor is a string, upper and lower units about the cascode
# tap with a dummy at each end, and the bank has no trim.

BANK = ROOT / "designs" / "sky130" / "mirrors" / "sizing.toml"


def test_bank_sizing_reads_and_writes_its_string():
    result = sizing.load(BANK)
    assert result.trim == {}
    assert {key: result.resistor[key] for key in ("upper_units", "lower_units", "dummies")} == \
        {"upper_units": 1, "lower_units": 7, "dummies": 2}
    text = sizing.tcl(result)
    assert re.search(r"^\s+resistor\.lower_units\s+7$", text, re.M)
    assert re.search(r"^\s+mi\.fingers\s+2$", text, re.M)
    assert "trim." not in text


@pytest.mark.parametrize("old, new, message", [
    ("lower_units = 7\n", "", "lower_units must be a number"),
    ("upper_units = 1\n", "upper_units = 0\n", "upper_units must be above zero"),
    ("dummies     = 2\n", "dummies     = 2.5\n", "dummies must be a whole number"),
])
def test_garbled_bank_string_fails(tmp_path, old, new, message):
    text = BANK.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        sizing.load(path)
