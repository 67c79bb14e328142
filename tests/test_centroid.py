# ------------------------------------------------------------------------------
# test_centroid.py    common-centroid check on synthetic gate arrays
# ------------------------------------------------------------------------------
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from meerkat_bias.checks.centroid import check_centroid

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "centroid"
CELL  = "meerkat_test_array"
TOP   = "meerkat_test_top"
DUMMY = ("dummy_end",)


def listed(path):
    """Device lines of a gates file as (device, x0, y0, x1, y1)."""
    rows = (line.split() for line in path.read_text().splitlines())
    return [(words[1], *map(float, words[2:])) for words in rows if words and words[0] == "device"]


# two rows of m1 and m2 between taller dummies, centre (2.75, 1.5)
FINGERS = listed(CASES / "symmetric.gates")


# ------------------------------------------------------------------------------
# Case writers
# ------------------------------------------------------------------------------

def draw(path, cells=None, layers=((66, 20), (65, 20))):
    """GDS with each finger as a placed unit of poly over diff, its cell placed under TOP."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    poly, diff = (layout.layer(*layer) for layer in layers)
    top = layout.create_cell(TOP)
    units = {}
    for name, fingers in (cells or {CELL: FINGERS}).items():
        cell = layout.create_cell(name)
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(10, 20))))
        for _, x0, y0, x1, y1 in fingers:
            size = (round(x1 - x0, 6), round(y1 - y0, 6))
            if size not in units:
                unit = units[size] = layout.create_cell(f"meerkat_test_unit{len(units)}")
                unit.shapes(diff).insert(kdb.DBox(-0.2, 0, size[0] + 0.2, size[1]))
                unit.shapes(poly).insert(kdb.DBox(0, -0.2, size[0], size[1] + 0.2))
            cell.insert(kdb.DCellInstArray(units[size].cell_index(), kdb.DTrans(kdb.DVector(x0, y0))))
    layout.write(str(path))
    return path


def write_gates(path, cells=None):
    """Gates file of {cell: {array: fingers}}."""
    lines = ["# gates written by the test"]
    for cell, arrays in (cells or {CELL: {"quad": FINGERS}}).items():
        lines.append(f"cell {cell}")
        for array, fingers in arrays.items():
            lines.append(f"array {array}")
            lines += [f"device {name} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}" for name, x0, y0, x1, y1 in fingers]
    path.write_text("\n".join(lines) + "\n")
    return path


def shift(fingers, moves):
    """Fingers with every box of a device moved by {device: (dx, dy)} um."""
    out = []
    for name, x0, y0, x1, y1 in fingers:
        dx, dy = moves.get(name, (0, 0))
        out.append((name, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    return out


def judge(tmp_path, drawn=FINGERS, written=None, dummies=DUMMY, **kwargs):
    gds = draw(tmp_path / "case.gds", {CELL: drawn})
    gates = write_gates(tmp_path / "case.gates", {CELL: {"quad": drawn if written is None else written}})
    return check_centroid(gds, gates, kit="sky130", dummies=dummies, **kwargs)


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(REPO), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "meerkat_bias.checks.centroid", *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Symmetric array and tolerance
# ------------------------------------------------------------------------------

def test_symmetric_array_passes(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    res = check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=DUMMY)
    assert res.ok and res.exit_code == 0, res.lines()
    figures = res.figures["quad"]
    assert figures["center_um"] == (2.75, 1.5)
    assert figures["centroids_um"] == {"m1": (2.75, 1.5), "m2": (2.75, 1.5)}
    assert figures["largest_offset_um"] == 0
    assert res.summary() == "centroid: PASS quad largest_offset=0.0000um"
    assert "ok   all 12 listed gates match gate regions of meerkat_test_array (poly AND diff)" in res.findings
    assert not any(line.startswith("FAIL") for line in res.findings)
    assert any(line.startswith("--   quad dummy_end ") for line in res.findings)


# case name: (move of m1 in um, passes)
LIMITS = {
    "x_inside":       ((0.004, 0), True),
    "x_at_tolerance": ((0.005, 0), True),
    "x_past":         ((0.006, 0), False),
    "x_past_left":    ((-0.006, 0), False),
    "y_inside":       ((0, 0.004), True),
    "y_at_tolerance": ((0, -0.005), True),
    "y_past":         ((0, 0.006), False),
    "y_past_down":    ((0, -0.006), False),
}


@pytest.mark.parametrize("name", LIMITS)
def test_tolerance_limit(tmp_path, name):
    move, passes = LIMITS[name]
    res = judge(tmp_path, shift(FINGERS, {"m1": move}))
    axis = "x" if move[0] else "y"
    assert res.judged and res.ok == passes, res.lines()
    assert res.exit_code == (0 if passes else 1)
    assert res.figures["quad"]["largest_offset_um"] == pytest.approx(abs(sum(move)), abs=1e-9)
    assert res.figures["quad"]["largest"] == f"m1 {axis}"
    assert res.figures["quad"]["offsets_um"]["m1"] == pytest.approx(move, abs=1e-9)
    if not passes:
        assert res.summary() == f"centroid: FAIL quad m1 off centre in {axis}"


def test_tolerance_option(tmp_path):
    res = judge(tmp_path, shift(FINGERS, {"m1": (0.006, -0.009)}), tolerance=0.01)
    assert res.ok, res.lines()
    res = judge(tmp_path, shift(FINGERS, {"m1": (0.006, -0.009)}), tolerance=0.008)
    assert res.summary() == "centroid: FAIL quad m1 off centre in y"


def test_both_axes_past(tmp_path):
    res = judge(tmp_path, shift(FINGERS, {"m2": (0.01, 0.02)}))
    assert res.summary() == "centroid: FAIL quad m2 off centre in x and y"


# case name: (moves, largest offset in um, device and axis)
LARGEST = {
    "m1_x_larger":   ({"m1": (0.004, 0), "m2": (0.002, 0)}, 0.004, "m1 x"),
    "m2_x_larger":   ({"m1": (0.002, 0), "m2": (0.004, 0)}, 0.004, "m2 x"),
    "m2_y_larger":   ({"m1": (0.002, 0), "m2": (0, -0.003)}, 0.003, "m2 y"),
    "m1_y_larger":   ({"m1": (0, 0.003), "m2": (-0.001, 0)}, 0.003, "m1 y"),
    "x_over_own_y":  ({"m1": (-0.004, 0.001)}, 0.004, "m1 x"),
    "y_over_own_x":  ({"m1": (0.001, -0.004)}, 0.004, "m1 y"),
}


@pytest.mark.parametrize("name", LARGEST)
def test_largest_offset_is_picked(tmp_path, name):
    moves, value, where = LARGEST[name]
    res = judge(tmp_path, shift(FINGERS, moves))
    assert res.ok, res.lines()
    assert res.figures["quad"]["largest_offset_um"] == pytest.approx(value, abs=1e-9)
    assert res.figures["quad"]["largest"] == where
    assert f"ok   quad largest offset {value:.4f} um ({where}), tolerance 0.0050 um" in res.findings
    assert res.summary() == f"centroid: PASS quad largest_offset={value:.4f}um"


def test_dummies_are_not_judged(tmp_path):
    fingers = FINGERS + [("dummy_mid", 1.0, 1.3, 1.5, 1.7)]
    res = judge(tmp_path, fingers, dummies=("dummy_end", "dummy_mid"))
    assert res.ok, res.lines()
    assert set(res.figures["quad"]["centroids_um"]) == {"m1", "m2"}
    res = judge(tmp_path, fingers)
    assert res.summary() == "centroid: FAIL quad dummy_mid off centre in x"


def test_dummies_count_for_the_centre(tmp_path):
    res = judge(tmp_path, FINGERS + [("dummy_end", 6.0, 0.0, 6.5, 1.0)])
    assert res.figures["quad"]["center_um"] == (3.25, 1.5)
    assert not res.ok and res.exit_code == 1


# ------------------------------------------------------------------------------
# Listed boxes against the GDS
# ------------------------------------------------------------------------------

def widen(fingers, index, um):
    name, x0, y0, x1, y1 = fingers[index]
    return fingers[:index] + [(name, x0, y0, x1 + um, y1)] + fingers[index + 1:]


def test_listed_gate_missing_from_gds(tmp_path):
    res = judge(tmp_path, FINGERS[:2] + FINGERS[3:], written=FINGERS)
    assert not res.ok and res.exit_code == 1
    assert res.summary() == "centroid: FAIL 1 listed gate(s) not in meerkat_test_array"
    assert ("FAIL listed gate of m2 (2.000 0.000 2.500 1.000, line 6) is no gate region of meerkat_test_array"
            in res.findings)


def test_listed_gate_two_units_off(tmp_path):
    res = judge(tmp_path, written=widen(FINGERS, 1, 0.002))
    assert res.summary() == ("centroid: FAIL 1 listed gate(s) not in meerkat_test_array; "
                             "1 unlisted gate(s) inside array quad")


def test_listed_gate_one_unit_off_matches(tmp_path):
    res = judge(tmp_path, written=widen(FINGERS, 1, 0.001))
    assert res.ok, res.lines()


def test_unlisted_gate_inside_array(tmp_path):
    res = judge(tmp_path, FINGERS + [("stray", 1.0, 1.3, 1.5, 1.7)], written=FINGERS)
    assert not res.ok and res.exit_code == 1
    assert res.summary() == "centroid: FAIL 1 unlisted gate(s) inside array quad"
    assert "FAIL gate 1.000 1.300 1.500 1.700 inside array quad is not listed" in res.findings


def test_unlisted_gate_across_array_edge(tmp_path):
    res = judge(tmp_path, FINGERS + [("stray", 5.3, 1.3, 6.3, 1.7)], written=FINGERS)
    assert res.summary() == "centroid: FAIL 1 unlisted gate(s) inside array quad"


def test_unlisted_gate_outside_array_is_ignored(tmp_path):
    res = judge(tmp_path, FINGERS + [("stray", 8.0, 0.0, 8.5, 1.0)], written=FINGERS)
    assert res.ok, res.lines()


def test_gate_listed_twice(tmp_path):
    res = judge(tmp_path, written=FINGERS + [("m1", *FINGERS[1][1:])])
    assert res.summary().startswith("centroid: FAIL 1 gate(s) of meerkat_test_array listed twice")


def test_two_cells(tmp_path):
    cells = {"meerkat_test_n": FINGERS, "meerkat_test_p": shift(FINGERS, {"m1": (0.006, 0)})}
    gds = draw(tmp_path / "two.gds", cells)
    gates = write_gates(tmp_path / "two.gates", {"meerkat_test_n": {"nmos_units": cells["meerkat_test_n"]},
                                                 "meerkat_test_p": {"pmos_units": cells["meerkat_test_p"]}})
    res = check_centroid(gds, gates, kit="sky130", dummies=DUMMY)
    assert res.summary() == "centroid: FAIL pmos_units m1 off centre in x", res.lines()
    assert res.figures["nmos_units"]["largest_offset_um"] == 0
    assert res.figures["pmos_units"]["largest_offset_um"] == pytest.approx(0.006, abs=1e-9)

    gds = draw(tmp_path / "two.gds", {"meerkat_test_n": FINGERS, "meerkat_test_p": FINGERS})
    gates = write_gates(tmp_path / "two.gates", {"meerkat_test_n": {"nmos_units": FINGERS},
                                                 "meerkat_test_p": {"pmos_units": FINGERS}})
    res = check_centroid(gds, gates, kit="sky130", dummies=DUMMY)
    assert res.summary() == "centroid: PASS nmos_units largest_offset=0.0000um pmos_units largest_offset=0.0000um"


# ------------------------------------------------------------------------------
# Cannot judge
# ------------------------------------------------------------------------------

def cannot(res, message):
    assert not res.ok and res.exit_code == 2, res.lines()
    assert res.lines() == [res.summary()]
    assert res.summary().startswith("centroid: FAIL cannot judge: ") and message in res.summary(), res.summary()


def test_missing_gds(tmp_path):
    cannot(check_centroid(tmp_path / "none.gds", CASES / "symmetric.gates", kit="sky130", dummies=DUMMY),
           "no such GDS file")


@pytest.mark.parametrize("content", [b"", random.Random(130).randbytes(4096)], ids=["empty", "garbled"])
def test_unreadable_gds(tmp_path, content):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=DUMMY), "cannot read GDS")


def test_truncated_gds(tmp_path):
    gds = draw(tmp_path / "cut.gds")
    gds.write_bytes(gds.read_bytes()[:300])
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=DUMMY), "cannot read GDS")


def test_missing_cell(tmp_path):
    gds = draw(tmp_path / "other.gds", {"meerkat_other": FINGERS})
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=DUMMY),
           "cell meerkat_test_array not found in other.gds")


def test_unknown_kit(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="nokit", dummies=DUMMY),
           "unknown kit 'nokit' (known: sky130, sg13g2)")


def test_layer_absent(tmp_path):
    layout = kdb.Layout()
    layout.create_cell(CELL).shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 5500, 3000))
    layout.write(str(tmp_path / "diff.gds"))
    cannot(check_centroid(tmp_path / "diff.gds", CASES / "symmetric.gates", kit="sky130", dummies=DUMMY),
           "layer poly 66/20 absent from diff.gds")


def test_sg13g2_gate_layers(tmp_path):
    gds = draw(tmp_path / "sg13g2.gds", layers=((5, 0), (1, 0)))
    res = check_centroid(gds, CASES / "symmetric.gates", kit="sg13g2", dummies=DUMMY)
    assert res.ok, res.lines()
    assert "ok   all 12 listed gates match gate regions of meerkat_test_array (poly AND diff)" in res.findings
    cannot(check_centroid(draw(tmp_path / "sky130.gds"), CASES / "symmetric.gates", kit="sg13g2", dummies=DUMMY),
           "layer GatPoly 5/0 absent from sky130.gds")


def test_missing_gates_file(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    cannot(check_centroid(gds, tmp_path / "none.gates", kit="sky130", dummies=DUMMY), "no such gates file")


def test_dummy_in_no_array(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=("dummy_end", "dummy_x")),
           "dummy dummy_x in no array of symmetric.gates")


def test_negative_tolerance(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    cannot(check_centroid(gds, CASES / "symmetric.gates", kit="sky130", dummies=DUMMY, tolerance=-0.005),
           "tolerance -0.005 um is not a length")


# gates file in tests/cases/centroid: message
GARBLED = {
    "unparsed_line":       "unparsed_line.gates line 10: not understood: 'finger m1 1.000 2.000 1.500 3.000'",
    "short_device":        "short_device.gates line 9: not understood",
    "bad_number":          "bad_number.gates line 5: '1.5OO' is not a number",
    "nan_coordinate":      "nan_coordinate.gates line 5: 'nan' is not a finite number",
    "device_before_array": "device_before_array.gates line 3: device dummy_end before any array line",
    "no_array":            "no_array.gates: no array",
    "no_cell":             "no_cell.gates line 2: array quad before any cell line",
    "array_twice":         "array_twice.gates line 10: array quad given twice",
    "empty_array":         "array spare in empty_array.gates has no judged device",
    "only_dummies":        "array quad in only_dummies.gates has no judged device",
    "reversed_box":        "reversed_box.gates line 5: box of m1 is empty or reversed",
    "flat_box":            "flat_box.gates line 5: box of m1 is empty or reversed",
    "empty":               "empty.gates: no cell line",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_gates_file(tmp_path, name):
    gds = draw(tmp_path / "ok.gds")
    cannot(check_centroid(gds, CASES / f"{name}.gates", kit="sky130", dummies=DUMMY), GARBLED[name])


def test_every_case_file_is_used():
    assert {path.stem for path in CASES.glob("*.gates")} == set(GARBLED) | {"symmetric"}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_exit_codes(tmp_path):
    gds = draw(tmp_path / "ok.gds")
    out = run_cli(gds, CASES / "symmetric.gates", "--dummies", "dummy_end", "--kit", "sky130")
    assert out.returncode == 0, out.stdout + out.stderr
    assert "ok   quad largest offset 0.0000 um (m1 x), tolerance 0.0050 um" in out.stdout
    assert out.stdout.strip().splitlines()[-1] == "centroid: PASS quad largest_offset=0.0000um"

    moved = write_gates(tmp_path / "moved.gates", {CELL: {"quad": shift(FINGERS, {"m1": (0.006, 0)})}})
    draw(gds, {CELL: shift(FINGERS, {"m1": (0.006, 0)})})
    out = run_cli(gds, moved, "--dummies", "dummy_end", "--kit", "sky130")
    assert out.returncode == 1, out.stdout + out.stderr
    out = run_cli(gds, moved, "--dummies", "dummy_end", "--tolerance", "0.006", "--kit", "sky130")
    assert out.returncode == 0, out.stdout + out.stderr

    out = run_cli(gds, moved, "--dummies", "dummy_end", "--kit", "nokit")
    assert out.returncode == 2
    assert out.stdout.strip() == "centroid: FAIL cannot judge: unknown kit 'nokit' (known: sky130, sg13g2)"


def test_cli_needs_kit(tmp_path):
    out = run_cli(tmp_path / "ok.gds", CASES / "symmetric.gates")
    assert out.returncode == 2 and "--kit" in out.stderr


# ------------------------------------------------------------------------------
# Built quad
# ------------------------------------------------------------------------------

def test_built_quad_passes():
    gds, gates = REPO / "build" / "gds" / "meerkat_iref.gds", REPO / "build" / "gds" / "meerkat_iref_quad.gates"
    absent = [str(path.relative_to(REPO)) for path in (gds, gates) if not path.is_file()]
    if absent:
        pytest.fail(f"{', '.join(absent)} not built; run `make build/gds/meerkat_iref.gds` first")
    res = check_centroid(gds, gates, kit="sky130", dummies=("dummy_h", "dummy_g"))
    assert res.ok and res.exit_code == 0, "\n".join(res.lines())
    assert set(res.figures["quad"]["centroids_um"]) == {"m6", "m17", "m10", "m18"}
    assert res.figures["quad"]["largest_offset_um"] <= 0.005
