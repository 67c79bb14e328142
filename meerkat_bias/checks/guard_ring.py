# ------------------------------------------------------------------------------
# guard_ring.py    p-tap guard ring check on the quad, SKY130 and SG13G2
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from meerkat_bias.checks.gds import CannotJudge, load, report

TOP, CELL = "meerkat_iref", "meerkat_iref_quad"
SIDES = ("left", "right", "top", "bottom")
EUCLID = kdb.Metrics.Euclidian


# ------------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------------
# The check works on eight notions, named as on SKY130: diff, tap, poly, licon,
# li1, psdm, nsdm and nwell. Each kit draws them on its own layers.

@dataclass(frozen=True)
class Kit:
    layers: dict[str, tuple[int, int]]                      # drawn, by the kit's name
    needed: tuple[str, ...]                                 # without these nothing can be judged
    names:  dict[str, str]                                  # notions as the messages name them
    derive: Callable[[dict[str, kdb.Region]], dict[str, kdb.Region]]


def _sg13g2_notions(drawn: dict[str, kdb.Region]) -> dict[str, kdb.Region]:
    # SG13G2 has no tap layer. Activ in pSD is p tap, and every Activ island
    # that holds any Activ outside pSD is a device, measured from its Activ
    # edge, so device Activ that runs into the ring's pSD still counts in full.
    # NWell is not taken off the tap, so an NWell over the ring is reported
    # as such instead of opening the ring.
    activ, psd = drawn["Activ"].merged(), drawn["pSD"]
    return {"diff": activ.interacting(activ - psd), "tap": activ & psd, "poly": drawn["GatPoly"],
            "licon": drawn["Cont"], "li1": drawn["Metal1"], "psdm": psd, "nsdm": drawn["nSD"],
            "nwell": drawn["NWell"]}


KITS = {
    "sky130": Kit(
        layers={"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
                "li1": (67, 20), "psdm": (94, 20), "nsdm": (93, 44), "nwell": (64, 20)},
        needed=("diff", "tap"),
        names={"diff": "diff (65/20)", "devices": "diff+poly", "tap": "tap", "li1": "li1",
               "licon": "licon", "psdm": "psdm", "nsdm": "nsdm", "nwell": "nwell"},
        derive=dict),
    "sg13g2": Kit(
        layers={"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
                "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)},
        needed=("Activ", "pSD"),
        names={"diff": "Activ (1/0) outside pSD (14/0)", "devices": "Activ+GatPoly",
               "tap": "tap (Activ in pSD)", "li1": "Metal1", "licon": "Cont", "psdm": "pSD",
               "nsdm": "nSD", "nwell": "NWell"},
        derive=_sg13g2_notions),
}


@dataclass
class Result:
    ok: bool
    findings: list[str] = field(default_factory=list)  # one printed line each
    reasons: list[str] = field(default_factory=list)   # why it failed, short
    figures: dict[str, float | int] = field(default_factory=dict)
    judged: bool = True                                # False: could not run
    cuts: str = "licon"                                # contact layer in the summary

    @property
    def exit_code(self) -> int:
        return 0 if self.ok else 1 if self.judged else 2

    def summary(self) -> str:
        if self.ok:
            f = self.figures
            return (f"guard_ring: PASS ring_width={f['ring_width_um']:.3f}um "
                    f"device_spacing={f['device_spacing_um']:.3f}um {self.cuts}={f['licon_on_ring']}")
        head = "" if self.judged else "cannot judge: "
        return f"guard_ring: FAIL {head}{'; '.join(self.reasons)}"

    def lines(self) -> list[str]:
        return self.findings + [self.summary()]

    def good(self, text: str) -> None:
        self.findings.append(f"ok   {text}")

    def bad(self, reason: str, text: str | None = None) -> None:
        self.ok = False
        self.reasons.append(reason)
        self.findings.append(f"FAIL {text or reason}")


def _rings(region: kdb.Region, devices: kdb.Region) -> list[tuple[int, kdb.Region, kdb.Region]]:
    """Polygons of region that have a hole, as (devices outside, polygon, outline), best first."""
    found = []
    for poly in region.merged().each():
        if poly.holes():
            outline = kdb.Region(kdb.Polygon(list(poly.each_point_hull())))
            found.append((devices.not_inside(outline).count(), outline.area(), kdb.Region(poly), outline))
    found.sort(key=lambda t: t[:2])  # fewest devices left out, then the innermost ring
    return [(n, ring, outline) for n, _, ring, outline in found]


def _least(pairs: kdb.EdgePairs) -> int | None:
    return min((ep.distance() for ep in pairs.each()), default=None)


def check_guard_ring(gds_path, top: str = TOP, cell: str = CELL, *, kit: str) -> Result:
    """Judge the guard ring of `cell` in the GDS at gds_path; never raises on bad input."""
    try:
        if kit not in KITS:
            raise CannotJudge(f"unknown kit {kit!r} (known: {', '.join(KITS)})")
        return _check(Path(gds_path), top, cell, KITS[kit])
    except CannotJudge as exc:
        return Result(ok=False, reasons=[str(exc)], judged=False)


def _check(path: Path, top: str, cell: str, kit: Kit) -> Result:
    layout = load(path)
    um = layout.dbu
    for name in (top, cell):
        if layout.cell(name) is None:
            raise CannotJudge(f"cell {name} not found in {path.name}")
    for name in kit.needed:
        if layout.find_layer(*kit.layers[name]) is None:
            raise CannotJudge(f"layer {name} {kit.layers[name][0]}/{kit.layers[name][1]} absent from {path.name}")
    quad = layout.cell(cell)

    def region(name: str) -> kdb.Region:
        index = layout.find_layer(*kit.layers[name])
        return kdb.Region() if index is None else kdb.Region(quad.begin_shapes_rec(index))

    reg = kit.derive({name: region(name) for name in kit.layers})
    said = kit.names
    if reg["diff"].is_empty():
        raise CannotJudge(f"no {said['diff']} in cell {cell}")
    devices = (reg["diff"] + reg["poly"]).merged()

    res = Result(ok=True, cuts=said["licon"].lower())
    if quad.cell_index() in layout.cell(top).called_cells():
        res.good(f"cell {cell} is placed under {top}")
    else:
        res.bad(f"{cell} not placed under {top}")

    # 1. closed ring around every device, none touching it
    rings = _rings(reg["tap"], devices)
    if not rings:
        what = f"no {said['tap']} in the quad" if reg["tap"].is_empty() else f"no {said['tap']} polygon encloses a hole"
        res.bad("guard ring not closed", f"guard ring not closed: {what}")
        return res
    outside, ring, outline = rings[0]
    if outside:
        res.bad("devices outside the ring", f"{outside} device polygon(s) ({said['devices']}) lie outside the ring")
    else:
        res.good(f"tap ring closed around all {devices.count()} device polygons ({said['devices']})")
    touching = devices.interacting(ring).count()
    if touching:
        res.bad("devices touch or overlap the ring", f"{touching} device polygon(s) touch or overlap the ring tap")
    big = max(outline.bbox().width(), outline.bbox().height()) + 1
    width = _least(ring.width_check(big, False, EUCLID))
    res.figures["ring_width_um"] = round(width * um, 6)
    res.good(f"ring tap width least {width * um:.3f} um")
    inner = devices.inside(outline)
    spacing = 0 if touching else _least(inner.separation_check(ring, big, False, EUCLID))
    if spacing is not None:
        res.figures["device_spacing_um"] = round(spacing * um, 6)
        res.findings.append(f"{'FAIL' if touching else 'ok  '} device to ring inner edge least {spacing * um:.3f} um")

    # 2. p tap: wholly in psdm, clear of nsdm and nwell
    bare = (ring - reg["psdm"]).area()
    if bare:
        res.bad(f"ring not in {said['psdm']}", f"ring tap not wholly in {said['psdm']}: {bare * um * um:.4f} um2 uncovered")
    for name in ("nsdm", "nwell"):
        shared = (ring & reg[name]).area()
        if shared:
            res.bad(f"ring in {said[name]}", f"ring tap overlaps {said[name]}: {shared * um * um:.4f} um2")
    if not bare and not (ring & (reg["nsdm"] + reg["nwell"])).area():
        res.good(f"ring tap wholly in {said['psdm']}, clear of {said['nsdm']} and {said['nwell']}")

    # 3. li1 strap closed over the ring, licon on every side
    straps = _rings(reg["li1"] & ring, inner)  # devices outside were reported above
    if straps and not straps[0][0]:
        res.good(f"{said['li1']} over the ring tap is a closed ring around the devices")
    else:
        res.bad(f"{said['li1']} ring open", f"{said['li1']} over the ring tap is not a closed ring around the devices")
    cuts = reg["licon"].inside(ring)
    box, count = ring.bbox(), dict.fromkeys(SIDES, 0)
    for cut in cuts.each():
        c = cut.bbox().center()
        gap = {"left": c.x - box.left, "right": box.right - c.x, "top": box.top - c.y, "bottom": c.y - box.bottom}
        for side in SIDES:  # a cut as near two sides (a corner) counts for both
            count[side] += gap[side] == min(gap.values())
    res.figures["licon_on_ring"] = cuts.count()
    sides = ", ".join(f"{s} {count[s]}" for s in SIDES)
    missing = [s for s in SIDES if not count[s]]
    if missing:
        res.bad(f"no {said['licon']} on ring {'/'.join(missing)}",
                f"{said['licon']} on ring {cuts.count()} ({sides}): none on {', '.join(missing)}")
    else:
        res.good(f"{said['licon']} on ring {cuts.count()} ({sides})")
    return res


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.checks.guard_ring",
                                     description="Check the p-tap guard ring around the quad cell.")
    parser.add_argument("gds", help="GDS file, e.g. build/gds/meerkat_iref.gds")
    parser.add_argument("--top", default=TOP, help=f"top cell (default {TOP})")
    parser.add_argument("--cell", default=CELL, help=f"quad cell (default {CELL})")
    parser.add_argument("--kit", required=True, metavar="{" + ",".join(KITS) + "}",
                        help="kit whose layers the GDS is drawn on")
    args = parser.parse_args(argv)
    return report("guard_ring", lambda: check_guard_ring(args.gds, args.top, args.cell, kit=args.kit))


if __name__ == "__main__":
    sys.exit(main())
