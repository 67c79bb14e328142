# ------------------------------------------------------------------------------
# test_layout.py    guard-ring check on the generated layouts
# ------------------------------------------------------------------------------

import dataclasses
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias import sizing
from meerkat_bias.checks.guard_ring import check_guard_ring

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def copy_layout(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    return copy


def build_copy(tmp_path, patch=None, design=None):
    copy = copy_layout(tmp_path, patch)
    if design is None:
        design = sizing.load(ROOT / "designs/sky130/iref/sizing.toml")

    sizing_tcl = copy / "build" / "sizing.tcl"
    sizing_tcl.parent.mkdir(parents=True)
    sizing_tcl.write_text(sizing.tcl(design))

    out = copy / "build" / "gds"
    environment = dict(os.environ, SIZING_TCL=str(sizing_tcl), OUT_DIR=str(out))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/sky130/iref.tcl"],
        cwd=copy, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    gds = out / "meerkat_iref.gds"
    assert gds.is_file()
    return gds


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_copy(tmp_path_factory.mktemp("layout"))


def test_built_layout_has_a_closed_guard_ring(built):
    result = check_guard_ring(built, kit="sky130")
    assert result.ok, result.lines()
    assert result.figures["licon_on_ring"] > 0
    assert result.figures["ring_width_um"] >= 0.4


def test_check_command_passes_on_built_layout(built):
    result = subprocess.run([sys.executable, "-m", "meerkat_bias.checks.guard_ring", str(built),
                             "--kit", "sky130"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("guard_ring: PASS")


# The sizing tool picks the M13 and M15 finger length and the resistor unit
# from ranges; the generator draws both ends of them.
@pytest.mark.parametrize("length, units, unit_l", [(15.0, 34, 20.0), (20.0, 44, 30.0)])
def test_generator_draws_the_sizing_ranges(tmp_path, length, units, unit_l):
    design = sizing.load(ROOT / "designs/sky130/iref/sizing.toml")
    devices = {**design.devices, "m13": {**design.devices["m13"], "l": length},
               "m15": {**design.devices["m15"], "l": length}}
    resistor = {**design.resistor, "r0_units": units, "unit_l": unit_l}
    design = dataclasses.replace(design, devices=devices, resistor=resistor)
    result = check_guard_ring(build_copy(tmp_path, design=design), kit="sky130")
    assert result.ok, result.lines()


# MSD's fingers share their drains in pairs, with the sources on vss outside.
@pytest.mark.parametrize("fingers, drawn", [(3, False), (2, True)])
def test_generator_draws_msd_in_pairs_only(tmp_path, fingers, drawn):
    design = sizing.load(ROOT / "designs/sky130/iref/sizing.toml")
    devices = {**design.devices, "msd": {**design.devices["msd"], "fingers": fingers}}
    design = dataclasses.replace(design, devices=devices)
    if drawn:
        assert check_guard_ring(build_copy(tmp_path, design=design), kit="sky130").ok
        return
    with pytest.raises(AssertionError, match="msd needs an even finger count"):
        build_copy(tmp_path, design=design)


def test_open_ring_fault_fails(tmp_path):
    patch = FAULTS / "guard_ring_open.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("# deliberate test bug")
    result = check_guard_ring(build_copy(tmp_path, patch), kit="sky130")
    assert not result.ok
    assert result.judged
    assert result.exit_code == 1
    assert "guard ring not closed" in result.reasons


# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------

def build_sg13g2_copy(tmp_path, patch=None):
    copy = copy_layout(tmp_path, patch)
    gds = copy / "build" / "meerkat_iref.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        [PYTHON_EXE, "layout/sg13g2/iref.py", str(ROOT / "designs/sg13g2/iref/sizing.toml"), "-o", str(gds)],
        cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert gds.is_file()
    return gds


def test_sg13g2_layout_has_a_closed_guard_ring(tmp_path):
    result = check_guard_ring(build_sg13g2_copy(tmp_path), kit="sg13g2")
    assert result.ok, result.lines()
    assert result.figures["licon_on_ring"] > 0


def test_sg13g2_generators_keep_the_kit_files_apart(tmp_path):
    # two imports of the generator get two temporary folders, each gone at exit
    probe = ("import sys, tempfile; sys.path.insert(0, 'layout/sg13g2'); import iref; "
             "print(tempfile.gettempdir())")
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    folders = []
    for _ in range(2):
        result = subprocess.run([PYTHON_EXE, "-c", probe], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr[-2000:]
        folders.append(Path(result.stdout.strip().splitlines()[-1]))
    assert folders[0] != folders[1]
    assert all(folder.parent == tmp_path and not folder.exists() for folder in folders)
    assert list(tmp_path.iterdir()) == []


def test_sg13g2_open_ring_fault_fails(tmp_path):
    patch = FAULTS / "guard_ring_open_sg13g2.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("# deliberate test bug")
    result = check_guard_ring(build_sg13g2_copy(tmp_path, patch), kit="sg13g2")
    assert not result.ok
    assert result.judged
    assert result.exit_code == 1
    assert "guard ring not closed" in result.reasons


def test_sg13g2_quad_is_common_centroid(tmp_path):
    spec = importlib.util.spec_from_file_location("sg13g2_iref", ROOT / "layout/sg13g2/iref.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    rows = generator.build(ROOT / "designs/sg13g2/iref/sizing.toml", tmp_path / "meerkat_iref.gds")

    centres = {}
    for row in rows:
        for x, slot in zip(row.x, row.slots):
            centres.setdefault(slot.name, []).append((x + slot.width / 2, row.y + slot.w / 2))
    loop = {name: tuple(sum(axis) / len(points) for axis in zip(*points))
            for name, points in centres.items() if name in ("XM6", "XM17", "XM10", "XM18")}
    assert len(loop) == 4
    first = loop["XM17"]
    for name, centre in loop.items():
        assert centre == pytest.approx(first, abs=0.003), name
    assert len(centres["XM6"]) == 4 and len(centres["XM17"]) == 16


# ------------------------------------------------------------------------------
# SKY130 mirror bank
# ------------------------------------------------------------------------------

BANK_SIZING = ROOT / "designs/sky130/mirrors/sizing.toml"


def build_bank_copy(tmp_path, patch=None, edit=None):
    copy = copy_layout(tmp_path, patch)
    text = sizing.tcl(sizing.load(BANK_SIZING))
    if edit is not None:
        old, new = edit
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    sizing_tcl = copy / "build" / "sizing.tcl"
    sizing_tcl.parent.mkdir(parents=True)
    sizing_tcl.write_text(text)

    out = copy / "build" / "gds"
    environment = dict(os.environ, SIZING_TCL=str(sizing_tcl), OUT_DIR=str(out))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/sky130/mirrors.tcl"],
        cwd=copy, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        timeout=600)
    return result, out


def centroid(out, cell, dummies):
    from meerkat_bias.checks.centroid import check_centroid

    return check_centroid(out / "meerkat_mirrors.gds", out / f"{cell}.gates", kit="sky130", dummies=dummies)


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    result, out = build_bank_copy(tmp_path_factory.mktemp("bank"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out


def test_bank_nmos_cell_has_a_closed_guard_ring(bank):
    result = check_guard_ring(bank / "meerkat_mirrors.gds", top="meerkat_mirrors", cell="meerkat_mirrors_n",
                              kit="sky130")
    assert result.ok, result.lines()


@pytest.mark.parametrize("cell, dummies", [("meerkat_mirrors_n", ["mdn"]), ("meerkat_mirrors_p", ["mdp"])])
def test_bank_unit_rows_are_common_centroid(bank, cell, dummies):
    result = centroid(bank, cell, dummies)
    assert result.ok, result.lines()


def test_unmirrored_unit_row_fault_fails(tmp_path):
    patch = FAULTS / "centroid_order_sky130.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("# deliberate test bug")
    result, out = build_bank_copy(tmp_path, patch)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    nmos = centroid(out, "meerkat_mirrors_n", ["mdn"])
    assert not nmos.ok and nmos.judged, nmos.lines()
    assert centroid(out, "meerkat_mirrors_p", ["mdp"]).ok


@pytest.mark.parametrize("edit, message", [
    (("    mi.fingers            2", "    mi.fingers            3"), "mi needs an even finger count"),
    (("    ma.fingers            4", "    ma.fingers            6"), "ma needs an even count of pairs"),
    (("    mca.fingers           4", "    mca.fingers           6"), "mca needs a finger count that is a multiple of 4"),
])
def test_bank_generator_refuses_counts_it_cannot_centre(tmp_path, edit, message):
    result, out = build_bank_copy(tmp_path, edit=edit)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr[-2000:]
    assert not (out / "meerkat_mirrors.gds").exists()


# A listed miss of the M13/M15 fault on SKY130: the generator draws M15 in the
# row of the M13 stacks, which holds one finger width, so it refuses the
# widened M15 and the fault cannot reach the extracted netlist.
def test_widened_m15_is_refused_by_the_generator(tmp_path):
    patch = FAULTS / "m13_m15_sky130.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("# deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    (copy / "designs" / "sky130" / "iref").mkdir(parents=True)
    shutil.copy(ROOT / "designs/sky130/iref/sizing.toml", copy / "designs/sky130/iref/sizing.toml")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)

    sizing_tcl = copy / "build" / "sizing.tcl"
    sizing_tcl.parent.mkdir(parents=True)
    sizing_tcl.write_text(sizing.tcl(sizing.load(copy / "designs/sky130/iref/sizing.toml")))
    environment = dict(os.environ, SIZING_TCL=str(sizing_tcl), OUT_DIR=str(copy / "build" / "gds"))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/sky130/iref.tcl"],
        cwd=copy, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "m15.w differs from m13.w" in result.stderr
