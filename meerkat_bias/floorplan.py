# ------------------------------------------------------------------------------
# floorplan.py    block area of a sizing from its layout generator
# ------------------------------------------------------------------------------

import bisect
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PROJECT    = Path(__file__).resolve().parents[1]
GENERATORS = {"sg13g2": Path("layout") / "sg13g2" / "iref.py"}
PYTHON_EXE = "/opt/eda/bin/python3"


class FloorplanError(Exception):
    pass


# ------------------------------------------------------------------------------
# One layout
# ------------------------------------------------------------------------------

def gds_area(path):
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise FloorplanError(f"{path}: the top cell is empty")
    return box.area()


def layout_area(sizing_text, kit_name, folder, root=None, python=None):
    """Area in um2 of the layout that the kit's generator draws from a sizing file's text."""
    if kit_name not in GENERATORS:
        raise FloorplanError(f"no layout generator for kit {kit_name!r}, known kits are "
                             f"{', '.join(sorted(GENERATORS))}")
    root = Path(root or PROJECT)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing = folder / "sizing.toml"
    gds = folder / "layout.gds"
    sizing.write_text(sizing_text)
    gds.unlink(missing_ok=True)

    # The kit's PCell library writes and deletes a fixed file name in the
    # temporary folder as it loads, so each run gets a folder of its own.
    python = python or os.environ.get("PYTHON_EXE", PYTHON_EXE)
    environment = dict(os.environ, PYTHONPATH=str(root), TMPDIR=str(folder.resolve()))
    try:
        completed = subprocess.run([python, str(root / GENERATORS[kit_name]), str(sizing), "-o", str(gds)],
                                   cwd=root, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise FloorplanError(f"cannot run the {kit_name} layout generator with {python} ({error})") from None
    (folder / "layout.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not gds.is_file():
        tail = (completed.stderr or completed.stdout).strip().splitlines()[-1:] or ["no output"]
        raise FloorplanError(f"{kit_name} layout generator failed on {sizing} "
                             f"(status {completed.returncode}): {tail[0]}")
    return gds_area(gds)


# ------------------------------------------------------------------------------
# Area over the searched variables
# ------------------------------------------------------------------------------
# The optimiser reads the area of a sizing from layouts drawn beforehand at
# every resistor unit width and at loop lengths on a grid, interpolated
# linearly in the loop length. The other variables move the area by a few
# resistor pitches, which the final layout's own area shows.

class AreaGrid:
    def __init__(self, areas):
        self.widths = {}
        for (width, length), area in areas.items():
            self.widths.setdefault(float(width), {})[float(length)] = float(area)
        if not self.widths:
            raise FloorplanError("area grid is empty")
        for width, lengths in self.widths.items():
            if len(lengths) < 2:
                raise FloorplanError(f"area grid at unit width {width:g} has fewer than two loop lengths")

    def __call__(self, sizing):
        width = float(sizing["resistor"]["unit_w"])
        length = float(sizing["device"]["m6"]["l"])
        if width not in self.widths:
            raise FloorplanError(f"area grid has no unit width {width:g}")
        lengths = sorted(self.widths[width])
        if not lengths[0] <= length <= lengths[-1]:
            raise FloorplanError(f"loop length {length:g} um lies outside the area grid "
                                 f"({lengths[0]:g} to {lengths[-1]:g} um)")
        upper = min(max(bisect.bisect_left(lengths, length), 1), len(lengths) - 1)
        low, high = lengths[upper - 1], lengths[upper]
        weight = (length - low) / (high - low)
        table = self.widths[width]
        return (1 - weight) * table[low] + weight * table[high]


def area_grid(sizing, widths, lengths, write, kit_name, folder, root=None, workers=None):
    """Draw the sizing at every unit width and loop length; write turns a sizing dict into file text.

    The unit length keeps the unit's resistance, so it scales with the width.
    """
    import copy

    jobs = {}
    for width in widths:
        for length in lengths:
            variant = copy.deepcopy(sizing)
            variant["resistor"]["unit_l"] = sizing["resistor"]["unit_l"] * width / sizing["resistor"]["unit_w"]
            variant["resistor"]["unit_w"] = width
            for name in ("m6", "m17", "m10", "m18", "mdum"):
                variant["device"][name]["l"] = length
            jobs[(width, length)] = write(variant)

    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(layout_area, text, kit_name, folder / f"w{key[0]:g}_l{key[1]:g}", root)
                   for key, text in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def scratch_folder():
    return Path(tempfile.mkdtemp(prefix="meerkat_floorplan_"))
