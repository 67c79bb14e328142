# ------------------------------------------------------------------------------
# centroid.py    common-centroid check of the matched gate arrays
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from meerkat_bias.checks.gds import CannotJudge, load, report
from meerkat_bias.checks.guard_ring import KITS as RING_KITS

TOLERANCE = 0.005  # um, the Magic grid

# gate = poly AND diffusion, drawn layers by kit
GATE_LAYERS = {
    "sky130": {"poly": RING_KITS["sky130"].layers["poly"], "diff": RING_KITS["sky130"].layers["diff"]},
    "sg13g2": {"GatPoly": RING_KITS["sg13g2"].layers["GatPoly"], "Activ": RING_KITS["sg13g2"].layers["Activ"]},
}


# ------------------------------------------------------------------------------
# Gates file
# ------------------------------------------------------------------------------
# Coordinates are kept as exact fractions, so an offset equal to the
# tolerance is compared exactly and not at the mercy of float rounding.

@dataclass(frozen=True)
class Finger:
    device: str
    box:    tuple[Fraction, Fraction, Fraction, Fraction]  # x0 y0 x1 y1, um
    line:   int

    @property
    def area(self) -> Fraction:
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0)

    @property
    def center(self) -> tuple[Fraction, Fraction]:
        x0, y0, x1, y1 = self.box
        return (x0 + x1) / 2, (y0 + y1) / 2

    def text(self) -> str:
        return " ".join(f"{float(value):.3f}" for value in self.box)


@dataclass
class Array:
    name:    str
    cell:    str
    fingers: list[Finger] = field(default_factory=list)

    def devices(self) -> list[str]:
        return list(dict.fromkeys(finger.device for finger in self.fingers))

    def bounds(self) -> tuple[Fraction, Fraction, Fraction, Fraction]:
        boxes = [finger.box for finger in self.fingers]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def _number(token: str, where: str) -> Fraction:
    try:
        value = float(token)
        if math.isfinite(value):
            return Fraction(token)
    except ValueError:
        raise CannotJudge(f"{where}: {token!r} is not a number") from None
    raise CannotJudge(f"{where}: {token!r} is not a finite number")


def read_gates(path: Path) -> list[Array]:
    """Arrays of a gates file in file order; anything not understood raises CannotJudge."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CannotJudge(f"no such gates file: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CannotJudge(f"cannot read gates file {path}: {exc}") from None

    arrays: dict[str, Array] = {}
    cell = array = None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path.name} line {number}"
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "cell" and len(words) == 2:
            cell, array = words[1], None
        elif keyword == "array" and len(words) == 2:
            if cell is None:
                raise CannotJudge(f"{where}: array {words[1]} before any cell line")
            if words[1] in arrays:
                raise CannotJudge(f"{where}: array {words[1]} given twice")
            array = arrays[words[1]] = Array(words[1], cell)
        elif keyword == "device" and len(words) == 6:
            if array is None:
                raise CannotJudge(f"{where}: device {words[1]} before any array line")
            x0, y0, x1, y1 = (_number(token, where) for token in words[2:])
            if x1 <= x0 or y1 <= y0:
                raise CannotJudge(f"{where}: box of {words[1]} is empty or reversed")
            array.fingers.append(Finger(words[1], (x0, y0, x1, y1), number))
        else:
            raise CannotJudge(f"{where}: not understood: {raw.strip()!r}")

    if cell is None:
        raise CannotJudge(f"{path.name}: no cell line")
    if not arrays:
        raise CannotJudge(f"{path.name}: no array")
    return list(arrays.values())


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Result:
    ok: bool
    findings: list[str] = field(default_factory=list)  # one printed line each
    reasons:  list[str] = field(default_factory=list)  # why it failed, short
    figures:  dict[str, dict] = field(default_factory=dict)  # by array
    judged:   bool = True                              # False: could not run

    @property
    def exit_code(self) -> int:
        return 0 if self.ok else 1 if self.judged else 2

    def summary(self) -> str:
        if self.ok:
            spans = " ".join(f"{name} largest_offset={f['largest_offset_um']:.4f}um"
                             for name, f in self.figures.items())
            return f"centroid: PASS {spans}"
        head = "" if self.judged else "cannot judge: "
        return f"centroid: FAIL {head}{'; '.join(self.reasons)}"

    def lines(self) -> list[str]:
        return self.findings + [self.summary()]

    def good(self, text: str) -> None:
        self.findings.append(f"ok   {text}")

    def bad(self, reason: str, *texts: str) -> None:
        self.ok = False
        self.reasons.append(reason)
        self.findings.extend(f"FAIL {text}" for text in texts or (reason,))


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check_centroid(gds_path, gates_path, *, kit: str, dummies=(), tolerance: float = TOLERANCE) -> Result:
    """Judge the arrays of a gates file against the GDS at gds_path; never raises on bad input."""
    try:
        if kit not in GATE_LAYERS:
            raise CannotJudge(f"unknown kit {kit!r} (known: {', '.join(GATE_LAYERS)})")
        if not (math.isfinite(tolerance) and tolerance >= 0):
            raise CannotJudge(f"tolerance {tolerance} um is not a length")
        return _check(Path(gds_path), Path(gates_path), GATE_LAYERS[kit], set(dummies),
                      Fraction(str(float(tolerance))))
    except CannotJudge as exc:
        return Result(ok=False, reasons=[str(exc)], judged=False)


def _gate_region(layout: kdb.Layout, cell: kdb.Cell, layers: dict, name: str) -> kdb.Region:
    regions = []
    for layer, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise CannotJudge(f"layer {layer} {number}/{datatype} absent from {name}")
        regions.append(kdb.Region(cell.begin_shapes_rec(index)))
    return (regions[0] & regions[1]).merged()


def _check(gds: Path, gates: Path, layers: dict, dummies: set[str], tolerance: Fraction) -> Result:
    layout = load(gds)
    arrays = read_gates(gates)
    strangers = sorted(dummies - {f.device for a in arrays for f in a.fingers})
    if strangers:
        raise CannotJudge(f"dummy {', '.join(strangers)} in no array of {gates.name}")
    for array in arrays:
        if not set(array.devices()) - dummies:
            raise CannotJudge(f"array {array.name} in {gates.name} has no judged device")
    regions = {}
    for cell in dict.fromkeys(array.cell for array in arrays):
        if layout.cell(cell) is None:
            raise CannotJudge(f"cell {cell} not found in {gds.name}")
        regions[cell] = _gate_region(layout, layout.cell(cell), layers, gds.name)

    res = Result(ok=True)
    dbu = Fraction(str(layout.dbu))
    for cell, region in regions.items():
        _match(res, cell, region, [a for a in arrays if a.cell == cell], dbu)
    for array in arrays:
        _place(res, array, dummies, tolerance)
    return res


# ------------------------------------------------------------------------------
# Listed boxes against the GDS
# ------------------------------------------------------------------------------
# A listed box matches a gate region that is a rectangle with every edge
# within one database unit of it. Every gate region overlapping an array's
# bounding box must be listed in some array of the same cell.

def _match(res: Result, cell: str, region: kdb.Region, arrays: list[Array], dbu: Fraction) -> None:
    boxes = {(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each() if p.is_box())}

    claimed: dict[tuple, Finger] = {}
    missing, doubled = [], []
    for finger in (f for a in arrays for f in a.fingers):
        scaled = [value / dbu for value in finger.box]
        steps = [[round(value) + step for step in (-1, 0, 1)] for value in scaled]
        near = [key for key in itertools.product(*steps)
                if key in boxes and all(abs(value - k) <= 1 for value, k in zip(scaled, key))]
        if not near:
            missing.append(f"listed gate of {finger.device} ({finger.text()}, line {finger.line}) "
                           f"is no gate region of {cell}")
            continue
        key = min(near, key=lambda k: sum(abs(value - c) for value, c in zip(scaled, k)))
        if key in claimed:
            first = claimed[key]
            doubled.append(f"gate {finger.text()} of {cell} listed twice "
                           f"(line {first.line} {first.device}, line {finger.line} {finger.device})")
        claimed[key] = finger
    if missing:
        res.bad(f"{len(missing)} listed gate(s) not in {cell}", *_first(missing))
    if doubled:
        res.bad(f"{len(doubled)} gate(s) of {cell} listed twice", *_first(doubled))
    if not missing and not doubled:
        listed = sum(len(a.fingers) for a in arrays)
        res.good(f"all {listed} listed gates match gate regions of {cell} (poly AND diff)")

    for array in arrays:
        x0, y0, x1, y1 = array.bounds()
        frame = kdb.Box(math.floor(x0 / dbu), math.floor(y0 / dbu), math.ceil(x1 / dbu), math.ceil(y1 / dbu))
        unlisted = []
        for polygon in region.overlapping(kdb.Region(frame)).each():
            box = polygon.bbox()
            if not polygon.is_box() or (box.left, box.bottom, box.right, box.top) not in claimed:
                unlisted.append(box)
        if unlisted:
            texts = [f"gate {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} inside array {array.name}"
                     f" is not listed" for b in (box.to_dtype(float(dbu)) for box in
                                                 sorted(unlisted, key=lambda box: (box.bottom, box.left)))]
            res.bad(f"{len(unlisted)} unlisted gate(s) inside array {array.name}", *_first(texts))
        else:
            res.good(f"no unlisted gate inside array {array.name}")


def _first(texts: list[str], count: int = 20) -> list[str]:
    return texts if len(texts) <= count else texts[:count] + [f"... and {len(texts) - count} more"]


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def _place(res: Result, array: Array, dummies: set[str], tolerance: Fraction) -> None:
    x0, y0, x1, y1 = array.bounds()
    center = ((x0 + x1) / 2, (y0 + y1) / 2)
    width = max(map(len, array.devices()))
    res.findings.append(f"--   {array.name} centre x {float(center[0]):9.4f} y {float(center[1]):9.4f} um"
                        f" (bounding box of {len(array.fingers)} gates)")

    centroids, offsets, largest = {}, {}, None
    for name in array.devices():
        fingers = [f for f in array.fingers if f.device == name]
        area = sum(f.area for f in fingers)
        centroid = tuple(sum(f.area * f.center[axis] for f in fingers) / area for axis in (0, 1))
        offset = (centroid[0] - center[0], centroid[1] - center[1])
        text = (f"{array.name} {name:<{width}} centroid x {float(centroid[0]):9.4f} y {float(centroid[1]):9.4f} um"
                f"  offset x {float(offset[0]):+.4f} y {float(offset[1]):+.4f} um  {len(fingers)} gates")
        if name in dummies:
            res.findings.append(f"--   {text}  dummy")
            continue
        centroids[name], offsets[name] = centroid, offset
        for axis, value in zip("xy", offset):
            if largest is None or abs(value) > largest[0]:
                largest = (abs(value), name, axis)
        off = [axis for axis, value in zip("xy", offset) if abs(value) > tolerance]
        if off:
            res.bad(f"{array.name} {name} off centre in {' and '.join(off)}", text)
        else:
            res.good(text)

    value, name, axis = largest
    line = f"{array.name} largest offset {float(value):.4f} um ({name} {axis}), tolerance {float(tolerance):.4f} um"
    res.findings.append(f"{'ok  ' if value <= tolerance else 'FAIL'} {line}")
    res.figures[array.name] = {
        "largest_offset_um": round(float(value), 6),
        "largest":           f"{name} {axis}",
        "center_um":         tuple(round(float(v), 6) for v in center),
        "centroids_um":      {n: tuple(round(float(v), 6) for v in c) for n, c in centroids.items()},
        "offsets_um":        {n: tuple(round(float(v), 6) for v in o) for n, o in offsets.items()},
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.checks.centroid",
                                     description="Check the common centroid of the matched gate arrays.")
    parser.add_argument("gds", help="GDS file, e.g. build/gds/meerkat_iref.gds")
    parser.add_argument("gates", help="gates file, e.g. build/gds/meerkat_iref_quad.gates")
    parser.add_argument("--dummies", default="", metavar="NAME,NAME",
                        help="devices that are placed but not judged")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, metavar="UM",
                        help=f"largest centroid offset in x and y (default {TOLERANCE} um)")
    parser.add_argument("--kit", required=True, metavar="{" + ",".join(GATE_LAYERS) + "}",
                        help="kit whose layers the GDS is drawn on")
    args = parser.parse_args(argv)
    dummies = [name.strip() for name in args.dummies.split(",") if name.strip()]
    return report("centroid", lambda: check_centroid(args.gds, args.gates, kit=args.kit, dummies=dummies,
                                                     tolerance=args.tolerance))


if __name__ == "__main__":
    sys.exit(main())
