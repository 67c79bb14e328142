# ------------------------------------------------------------------------------
# sg13g2_rule_cases.py    synthetic SG13G2 GDS for LU.b and wide metal
# ------------------------------------------------------------------------------
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
NARROW = {"Metal1": 0.2, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal2": 2.0}
TOP, CORE = "meerkat_iref", "meerkat_iref_core"
TIE = kdb.DBox(0, 0, 1, 10)        # substrate tie Activ, the islands sit beside it
ISLAND = 0.5                       # N+ island width, um, across the distance
LANE_X, LANE_Y, LANE_PITCH = 100.0, 0.0, 30.0
END = 1.0                          # wide line reaches this far past the other line
DECK_DIR = Path(__file__).resolve().parents[2] / "build" / "sg13g2_rules_deck"


def pair(layer: str, width: float, gap: float, run: float, other: float | None = None,
         ind: bool = False, wide_length: float | None = None) -> dict:
    """One wide line and a second line beside it, `gap` um apart over `run` um.

    wide_length: the first line is `width` wide over this length only, from
    the start of the run, and narrow elsewhere, with a straight facing edge.
    """
    return {"layer": layer, "width": width, "gap": gap, "run": run,
            "other": NARROW[layer] if other is None else other, "ind": ind, "wide_length": wide_length}


def build(path, *, nplus=(5.0,), ties=True, slant=None, nwell_island=None, ring=None, pairs=(),
          metal1=True, activ=True, top=TOP, stray_top=False) -> None:
    """Write one case to `path`.

    nplus: largest distances, um, of N+ islands from the tie, placed right,
    left, right...; slant: an island whose far corner lies this far from the
    tie's top-right corner at 22.5 degrees; nwell_island: an N+ island this far
    out inside NWell; ring: a 1 um ring tie, far from the rest, whose opening
    reaches this far from its centre on each side, with a 0.5 um N+ island at
    the centre; pairs: wide-metal lanes from pair(); metal1: the narrow
    Metal1 strip every case carries; stray_top: a second, unplaced top cell.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    core = layout.create_cell(CORE)
    put = lambda lay, box: core.shapes(layout.layer(*lay)).insert(box)

    if activ and ties:
        put(ACTIV, TIE)
        put(PSD, TIE.enlarged(0.2, 0.2))
        for y in (1.0, 4.0, 7.0):
            put(CONT, kdb.DBox(0.42, y, 0.58, y + 0.16))
    islands = []
    for index, distance in enumerate(nplus if activ else ()):
        if index % 2 == 0:
            islands.append(kdb.DBox(TIE.right + distance - ISLAND, 4, TIE.right + distance, 6))
        else:
            islands.append(kdb.DBox(TIE.left - distance, 4, TIE.left - distance + ISLAND, 6))
    if activ and slant:
        angle = math.radians(22.5)
        corner = kdb.DPoint(TIE.right + slant * math.cos(angle), TIE.top + slant * math.sin(angle))
        islands.append(kdb.DBox(corner.x - ISLAND, corner.y - ISLAND, corner.x, corner.y))
    for box in islands:
        put(ACTIV, box)
    if activ and nwell_island:
        box = kdb.DBox(TIE.right + nwell_island - ISLAND, 20, TIE.right + nwell_island, 22)
        put(ACTIV, box)
        put(NWELL, box.enlarged(1.0, 1.0))

    if activ and ring:
        centre = kdb.DPoint(-200, 0)
        opening = kdb.DBox(centre.x - ring, centre.y - ring, centre.x + ring, centre.y + ring)
        for bar in (kdb.DBox(opening.left - 1, opening.bottom - 1, opening.right + 1, opening.bottom),
                    kdb.DBox(opening.left - 1, opening.top, opening.right + 1, opening.top + 1),
                    kdb.DBox(opening.left - 1, opening.bottom, opening.left, opening.top),
                    kdb.DBox(opening.right, opening.bottom, opening.right + 1, opening.top)):
            put(ACTIV, bar)
            put(PSD, bar.enlarged(0.2, 0.2))
            middle = bar.center()
            put(CONT, kdb.DBox(middle.x - 0.08, middle.y - 0.08, middle.x + 0.08, middle.y + 0.08))
        put(ACTIV, kdb.DBox(centre.x - ISLAND / 2, centre.y - ISLAND / 2,
                            centre.x + ISLAND / 2, centre.y + ISLAND / 2))

    if metal1:
        put(METAL["Metal1"], kdb.DBox(-40, -40, -35, -39.8))
    for lane, spec in enumerate(pairs):
        y = LANE_Y + lane * LANE_PITCH * (10 if spec["layer"] == "TopMetal2" else 1)
        wide = kdb.DBox(LANE_X, y, LANE_X + spec["run"] + 2 * END, y + spec["width"])
        bottom = wide.top + spec["gap"]
        other = kdb.DBox(LANE_X + END, bottom, LANE_X + END + spec["run"], bottom + spec["other"])
        if spec["wide_length"]:
            put(METAL[spec["layer"]], kdb.DBox(wide.left, wide.top - NARROW[spec["layer"]], wide.right, wide.top))
            wide = kdb.DBox(LANE_X + END, y, LANE_X + END + spec["wide_length"], wide.top)
        put(METAL[spec["layer"]], wide)
        put(METAL[spec["layer"]], other)
        if spec["ind"]:
            put(IND, wide.enlarged(1.0, 1.0))

    chip = layout.create_cell(top)
    chip.insert(kdb.DCellInstArray(core.cell_index(), kdb.DTrans(10.0, 20.0)))
    if stray_top:
        layout.create_cell("meerkat_iref_spare").shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # same geometry, same bytes: the report records an MD5
    layout.write(str(path), options)


# ------------------------------------------------------------------------------
# Cases run once through the kit deck (doc/sg13g2_rules.rst)
# ------------------------------------------------------------------------------
# The GDS files are not committed (*.gds is ignored); the report records the MD5
# of each file as written here, so a test can tell that it checks the same file.
DECK_CASES = {
    "sg13g2_lu_b_deck.gds": {"nplus": (19.9, 20.6)},
    "sg13g2_m1_e_deck.gds": {"pairs": (pair("Metal1", 0.305, 0.215, 1.05), pair("Metal1", 0.305, 0.22, 1.05),
                                       pair("Metal1", 0.30, 0.215, 1.05), pair("Metal1", 0.305, 0.215, 1.0),
                                       pair("Metal1", 0.305, 0.215, 3.0, wide_length=1.05),
                                       pair("Metal1", 0.305, 0.215, 3.0, wide_length=1.0))},
    "sg13g2_lu_b_partial.gds": {"nplus": (20.1,), "slant": 21.2},
    "sg13g2_m1_e_both_wide.gds": {"pairs": (pair("Metal1", 0.4, 0.215, 1.05, other=0.4),)},
}


def write_deck_cases(folder: Path = DECK_DIR) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    for name, kwargs in DECK_CASES.items():
        build(folder / name, **kwargs)
    return [folder / name for name in DECK_CASES]


if __name__ == "__main__":
    for path in write_deck_cases(*(Path(arg) for arg in sys.argv[1:2])):
        print(path)
