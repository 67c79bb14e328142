# ------------------------------------------------------------------------------
# test_floorplan.py    block area from the layout generator
# ------------------------------------------------------------------------------

import sys
import textwrap
import tomllib
from pathlib import Path

import pytest

from meerkat_bias import floorplan
from meerkat_bias.floorplan import AreaGrid, FloorplanError, gds_area, layout_area

ROOT   = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "sg13g2" / "iref" / "sizing.toml"

# a stand-in generator: one box of the size that its sizing file asks for
FAKE = textwrap.dedent("""\
    import sys, tomllib
    import klayout.db as db
    sizing = tomllib.loads(open(sys.argv[1]).read())
    if sizing.get("fail"):
        sys.exit("fake generator: asked to fail")
    layout = db.Layout()
    top = layout.create_cell("top")
    for name in sizing.get("tops", []):
        layout.create_cell(name)
    if sizing["width"] > 0:
        box = db.DBox(0, 0, sizing["width"], sizing["height"])
        top.shapes(layout.layer(1, 0)).insert(box)
    layout.write(sys.argv[3])
""")


def fake_root(tmp_path):
    generator = tmp_path / floorplan.GENERATORS["sg13g2"]
    generator.parent.mkdir(parents=True)
    generator.write_text(FAKE)
    return tmp_path


def fake_area(tmp_path, text):
    return layout_area(text, "sg13g2", tmp_path / "run", root=fake_root(tmp_path), python=sys.executable)


# ------------------------------------------------------------------------------
# One layout
# ------------------------------------------------------------------------------

def test_area_of_a_drawn_box(tmp_path):
    assert fake_area(tmp_path, "width = 12.5\nheight = 8.0\n") == pytest.approx(100.0)


@pytest.mark.parametrize("text, message", [
    ("fail = true\n", "generator failed .* asked to fail"),
    ("width = 0\nheight = 0\n", "top cell is empty"),
    ('width = 1\nheight = 1\ntops = ["other"]\n', "2 top cells"),
])
def test_bad_layout_fails(tmp_path, text, message):
    with pytest.raises(FloorplanError, match=message):
        fake_area(tmp_path, text)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no layout generator for kit 'nokit'"):
        layout_area("", "nokit", tmp_path)


def test_missing_interpreter_fails(tmp_path):
    with pytest.raises(FloorplanError, match="cannot run"):
        layout_area("width = 1\n", "sg13g2", tmp_path / "run", root=fake_root(tmp_path),
                    python=str(tmp_path / "no_python"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(FloorplanError, match="unreadable GDS"):
        gds_area(path)


def test_generator_area_matches_the_built_layout(tmp_path):
    # the committed sizing through the real generator, against the GDS that make layouts built
    built = ROOT / "build" / "gds" / "sg13g2" / "meerkat_iref.gds"
    if not built.is_file():
        pytest.fail(f"{built} not built; run make layouts")
    assert layout_area(SIZING.read_text(), "sg13g2", tmp_path) == pytest.approx(gds_area(built))


# ------------------------------------------------------------------------------
# Area grid
# ------------------------------------------------------------------------------

GRID = {(0.5, 12.0): 20000.0, (0.5, 14.0): 22000.0, (1.0, 12.0): 30000.0, (1.0, 14.0): 33000.0}


def sizing(width, length):
    return {"resistor": {"unit_w": width}, "device": {"m6": {"l": length}}}


@pytest.mark.parametrize("width, length, area", [
    (0.5, 12.0, 20000.0), (0.5, 14.0, 22000.0), (0.5, 13.0, 21000.0),
    (1.0, 12.5, 30750.0), (1.0, 14.0, 33000.0),
])
def test_grid_interpolates_in_the_loop_length(width, length, area):
    assert AreaGrid(GRID)(sizing(width, length)) == pytest.approx(area)


@pytest.mark.parametrize("width, length, message", [
    (0.5, 11.99, "outside the area grid"),
    (0.5, 14.01, "outside the area grid"),
    (0.7, 13.0, "no unit width 0.7"),
])
def test_grid_refuses_what_it_did_not_draw(width, length, message):
    with pytest.raises(FloorplanError, match=message):
        AreaGrid(GRID)(sizing(width, length))


@pytest.mark.parametrize("areas, message", [
    ({}, "empty"),
    ({(0.5, 12.0): 1.0}, "fewer than two loop lengths"),
])
def test_thin_grid_fails(areas, message):
    with pytest.raises(FloorplanError, match=message):
        AreaGrid(areas)


def test_grid_draws_every_width_and_length(tmp_path):
    def write(variant):
        resistor, loop = variant["resistor"], variant["device"]["m6"]["l"]
        return f"width = {resistor['unit_w'] * 10}\nheight = {loop}\nunit_l = {resistor['unit_l']}\n"

    start = tomllib.loads(SIZING.read_text())
    areas = floorplan.area_grid(start, (0.5, 1.0), (12.0, 14.0), write, "sg13g2", tmp_path / "grid",
                                root=fake_root(tmp_path), workers=2)
    assert areas == pytest.approx({(0.5, 12.0): 60.0, (0.5, 14.0): 70.0, (1.0, 12.0): 120.0, (1.0, 14.0): 140.0})
