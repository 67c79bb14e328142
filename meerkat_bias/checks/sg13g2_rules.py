# ------------------------------------------------------------------------------
# sg13g2_rules.py    LU.b and wide-metal spacing on SG13G2 GDS
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from meerkat_bias.checks.gds import CannotJudge, load, report

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21),
          "Metal4": (50, 0), "DigiSub": (60, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
NEEDED = ("Activ", "Metal1")  # without these in the top cell nothing can be judged

# ------------------------------------------------------------------------------
# Rule values, um (sg13g2_tech_default.json of the kit)
# ------------------------------------------------------------------------------
LU_B = 20.0

# name       layer        space  width  run
WIDE_RULES = (
    ("M1.e",   "Metal1",     0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",     0.60, 10.00, 10.0),
    ("M2.e",   "Metal2",     0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",     0.60, 10.00, 10.0),
    ("M3.e",   "Metal3",     0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",     0.60, 10.00, 10.0),
    ("M4.e",   "Metal4",     0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",     0.60, 10.00, 10.0),
    ("M5.e",   "Metal5",     0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",     0.60, 10.00, 10.0),
    ("TM2.bR", "TopMetal2",  5.00,  5.00, 50.0),
)
RULE_NAMES = ("LU.b",) + tuple(rule[0] for rule in WIDE_RULES)
SEARCH = 4.0        # spacing margins are searched out to this many times the rule
DISK_POINTS = 512   # sides of a 20 um disk within 0.4 nm of the circle
EUCLID = kdb.Metrics.Euclidian


@dataclass
class Result:
    ok: bool = True
    findings: list[str] = field(default_factory=list)  # one printed line each
    reasons: list[str] = field(default_factory=list)   # why it could not judge
    counts: dict[str, int] = field(default_factory=lambda: dict.fromkeys(RULE_NAMES, 0))
    figures: dict[str, float | str | None] = field(default_factory=dict)
    judged: bool = True                                 # False: could not run

    @property
    def exit_code(self) -> int:
        return 0 if self.ok else 1 if self.judged else 2

    def summary(self) -> str:
        if not self.judged:
            return f"sg13g2_rules: FAIL cannot judge: {'; '.join(self.reasons)}"
        lu_b, wide = self.figures.get("lu_b_margin_um"), self.figures.get("wide_margin_um")
        lu_text = "none" if lu_b is None else f"{lu_b:.3f}um"
        wide_text = "none" if wide is None else f"{wide:.3f}um({self.figures['wide_rule']})"
        counts = " ".join(f"{name}={count}" for name, count in self.counts.items())
        verdict = "PASS" if self.ok else "FAIL"
        return f"sg13g2_rules: {verdict} lu_b_margin={lu_text} wide_margin={wide_text} violations {counts}"

    def lines(self) -> list[str]:
        return self.findings + [self.summary()]

    def good(self, rule: str, text: str) -> None:
        self.findings.append(f"ok   {rule:<6} {text}")

    def note(self, rule: str, text: str) -> None:
        self.findings.append(f"note {rule:<6} {text}")

    def bad(self, rule: str, text: str) -> None:
        self.ok = False
        self.counts[rule] += 1
        self.findings.append(f"FAIL {rule:<6} {text}")


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def _top_cell(layout: kdb.Layout, name: str | None, path: Path) -> kdb.Cell:
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CannotJudge(f"cell {name} not found in {path.name}")
        return cell
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        listed = ", ".join(sorted(tops)) or "none"
        raise CannotJudge(f"{path.name} has {len(tops)} top cells ({listed}), name one with --top")
    return layout.cell(tops[0])


def _regions(layout: kdb.Layout, top: kdb.Cell) -> dict[str, kdb.Region]:
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
    return regions


def _at(box: kdb.Box, um: float) -> str:
    return f"({box.left * um:.3f},{box.bottom * um:.3f};{box.right * um:.3f},{box.top * um:.3f})"


# ------------------------------------------------------------------------------
# LU.b, N+ Activ outside NWell to substrate ties
# ------------------------------------------------------------------------------
def _disk(radius: int) -> kdb.Polygon:
    step = 2 * math.pi / DISK_POINTS
    return kdb.Polygon([kdb.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                        for k in range(DISK_POINTS)])


def _grown(ties: kdb.Region, radius: int) -> kdb.Region:
    """The ties grown by a disk of radius (dbu)."""
    # Region.minkowski_sum takes seconds on a ring tie with holes, so the sum is
    # built as the ties, a strip along every edge and a disk on every vertex.
    disk, shapes = _disk(radius), ties.dup()
    for edge in ties.edges().each():
        length = edge.length()
        nx, ny = round(-edge.dy() / length * radius), round(edge.dx() / length * radius)
        p1, p2 = edge.p1, edge.p2
        shapes.insert(kdb.Polygon([kdb.Point(p1.x + nx, p1.y + ny), kdb.Point(p2.x + nx, p2.y + ny),
                                   kdb.Point(p2.x - nx, p2.y - ny), kdb.Point(p1.x - nx, p1.y - ny)]))
        shapes.insert(disk.moved(p1.x, p1.y))
    return shapes.merged()


def _beyond(nplus: kdb.Region, ties: kdb.Region, radius: int) -> kdb.Region:
    """The part of nplus farther than radius (dbu) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    return nplus - _grown(ties, radius)


def _point_to_edge(point: kdb.Point, edge: kdb.Edge) -> float:
    dx, dy = edge.dx(), edge.dy()
    square = dx * dx + dy * dy
    t = 0.0 if not square else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / square))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def _farthest_vertex(nplus: kdb.Region, ties: kdb.Region) -> float:
    """Largest distance (dbu) from an N+ vertex to the nearest tie edge."""
    edges = list(ties.edges().each())
    return max(min(_point_to_edge(point, edge) for edge in edges)
               for poly in nplus.each() for point in poly.each_point_hull())


def _largest_distance(nplus: kdb.Region, ties: kdb.Region) -> int:
    """Smallest radius (dbu) at which the ties, grown by it, cover all of nplus."""
    # The farthest point is most often a vertex, so the search starts there and
    # then grows the ties once or twice instead of fifteen times.
    seed = _farthest_vertex(nplus, ties)
    low, high = max(0, math.floor(seed) - 2), math.ceil(seed) + 1
    while not _beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if _beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def _lu_b(res: Result, reg: dict[str, kdb.Region], um: float) -> None:
    # Layers derived as in the kit deck (ihp-sg13g2.drc, common derivations).
    # P-well is everything outside NWell and PWell:block, less a 1 nm cut along
    # DigiSub edges. N+ Activ is Activ outside pSD and nSD:block, and a tie is
    # Activ in pSD, both within p-well. The kit's ptap asks for no Cont, so
    # neither does this check.
    chip = kdb.Region(reg["Activ"].bbox())
    digisub_edge = reg["DigiSub"] - reg["DigiSub"].sized(-max(1, round(0.001 / um)))
    pwell = chip - reg["PWell.block"] - reg["NWell"] - digisub_edge
    nplus = ((reg["Activ"] - (reg["pSD"] + reg["nSD.block"])) & pwell).merged()
    ties = (reg["Activ"] & reg["pSD"] & pwell).merged()
    if nplus.is_empty():
        raise CannotJudge("no N+ Activ outside NWell, LU.b has nothing to measure")

    uncontacted = ties.not_interacting(reg["Cont"]).count()
    if uncontacted:
        res.note("LU.b", f"{uncontacted} tie polygon(s) carry no Cont and still count, as in the kit")

    # The rule reads "any portion", so every point of the N+ area is held to
    # 20 um, not just its nearest point (the kit's LU.b tests only the latter).
    limit = round(LU_B / um)
    beyond = _beyond(nplus, ties, limit)
    for poly in nplus.each():
        part = beyond & kdb.Region(poly)
        if part.is_empty():
            continue
        where = f"N+ Activ {_at(poly.bbox(), um)}"
        if ties.is_empty():
            res.bad("LU.b", f"{where}: no substrate tie in the cell")
        else:
            res.bad("LU.b", f"{where}: part {_at(part.bbox(), um)} beyond {LU_B:g} um of any tie")
    if ties.is_empty():
        res.figures.update(lu_b_distance_um=None, lu_b_margin_um=None)
        return
    largest = _largest_distance(nplus, ties) * um
    res.figures.update(lu_b_distance_um=round(largest, 6), lu_b_margin_um=round(LU_B - largest, 6))
    text = f"{nplus.count()} N+ Activ polygon(s), {ties.count()} tie(s), largest distance {largest:.3f} um"
    if res.counts["LU.b"]:
        res.note("LU.b", text)
    else:
        res.good("LU.b", f"{text} (limit {LU_B:g} um)")


# ------------------------------------------------------------------------------
# Wide-metal spacing, M1.e M1.f Mn.e Mn.f TM2.bR
# ------------------------------------------------------------------------------
def _overlap(a: kdb.Edge, b: kdb.Edge) -> tuple[float, float]:
    """Start and end (dbu along a) of b projected onto a and clipped to a."""
    length = a.length()
    if not length:
        return 0.0, 0.0
    dx, dy = a.dx() / length, a.dy() / length
    along = sorted(((p.x - a.p1.x) * dx + (p.y - a.p1.y) * dy) for p in (b.p1, b.p2))
    start, end = max(0.0, along[0]), min(length, along[1])
    return start, max(start, end)


def _run_beside_wide(pair: kdb.EdgePair, wide_edges: kdb.Edges) -> tuple[float, int, kdb.DPoint]:
    """Longest parallel run (dbu) of a wide edge part against the other edge, its spacing and middle."""
    best = (0.0, 0, kdb.DPoint())
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (kdb.Edges(own) & wide_edges).each():
            start, end = _overlap(part, other)
            back_start, back_end = _overlap(other, part)
            run = min(end - start, back_end - back_start)
            if run > best[0]:
                middle = (start + end) / 2 / part.length()
                point = kdb.DPoint(part.p1.x + middle * part.dx(), part.p1.y + middle * part.dy())
                best = (run, kdb.EdgePair(part, other).distance(), point)
    return best


def _wide_spacing(res: Result, reg: dict[str, kdb.Region], um: float) -> None:
    margins = []
    for rule, layer, space, width, run in WIDE_RULES:
        metal = reg[layer]
        if metal.is_empty():
            res.good(rule, f"no {layer} drawn")
            continue
        # Wide parts as the kit derives them: an opening by half the width, so a
        # line of exactly the rule width is not wide. TopMetal2 over IND is left out.
        source = metal - reg["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / um)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            res.good(rule, f"no {layer} wider than {width:g} um")
            continue

        # A space check on the whole layer keeps all metal shapes as shields, so
        # a narrow line between two wide ones hides them from each other. The run
        # is then measured along the wide part only, as the kit does.
        required, window = round(space / um), round(SEARCH * space / um)
        least_run = round(run / um)
        pairs = metal.space_check(window, False, EUCLID, None, least_run + 1, None)
        wide_edges = wide.edges()
        least = None
        for pair in pairs.each():
            parallel, spacing, middle = _run_beside_wide(pair, wide_edges)
            if parallel <= least_run:
                continue
            least = spacing if least is None else min(least, spacing)
            if spacing < required:
                res.bad(rule, f"{layer} space {spacing * um:.3f} um < {space:g} um beside wide {layer}, "
                              f"run {parallel * um:.3f} um at ({middle.x * um:.3f},{middle.y * um:.3f})")
        if least is None:
            res.good(rule, f"no wide {layer} pair with run over {run:g} um within {SEARCH * space:g} um")
            continue
        margins.append((round((least - required) * um, 6), rule))
        text = f"least space beside wide {layer} {least * um:.3f} um (rule {space:g} um)"
        if res.counts[rule]:
            res.note(rule, text)
        else:
            res.good(rule, text)
    if margins:
        margin, rule = min(margins)
        res.figures.update(wide_margin_um=margin, wide_rule=rule)
    else:
        res.figures.update(wide_margin_um=None, wide_rule=None)


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------
def check_sg13g2_rules(gds_path, top: str | None = None) -> Result:
    """Judge LU.b and the wide-metal spacing rules on the GDS at gds_path; never raises on bad input."""
    try:
        return _check(Path(gds_path), top)
    except CannotJudge as exc:
        return Result(ok=False, reasons=[str(exc)], judged=False)


def _check(path: Path, top_name: str | None) -> Result:
    layout = load(path)
    top = _top_cell(layout, top_name, path)
    reg = _regions(layout, top)
    for name in NEEDED:
        if reg[name].is_empty():
            layer, datatype = LAYERS[name]
            raise CannotJudge(f"no {name} {layer}/{datatype} in cell {top.name}")
    res = Result()
    _lu_b(res, reg, layout.dbu)
    _wide_spacing(res, reg, layout.dbu)
    return res


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.checks.sg13g2_rules",
                                     description="Measure LU.b and the wide-metal spacing rules on an SG13G2 GDS.")
    parser.add_argument("gds", help="GDS file, e.g. build/gds/sg13g2/meerkat_iref.gds")
    parser.add_argument("--top", help="top cell (default: the only top cell of the file)")
    args = parser.parse_args(argv)
    return report("sg13g2_rules", lambda: check_sg13g2_rules(args.gds, args.top))


if __name__ == "__main__":
    sys.exit(main())
