# ------------------------------------------------------------------------------
# mirrors.py    meerkat_mirrors layout generator, SG13G2
# ------------------------------------------------------------------------------
# Rows, channels, risers and the guard ring are those of iref.py. The matched
# rows share diffusion between neighbouring fingers of one net, so every
# finger stays an ng=1 PCell of its own.

import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import iref  # noqa: E402  (also registers the SG13_dev library)
from iref import (  # noqa: E402
    ACTIV, CONT, CUT, GATE_CLEAR, GATPOLY, HEAD, METAL1, NWELL, PSD, RES_CLEAR, RES_GAP, RING, RING_CLEAR,
    SD_CLEAR, SLOT_GAP, TRACK_STEP, VIA, VIA1, Block, Canvas, Channel, Row, Slot, Terminal, draw_ring, gate_nets,
    length, place_rows, snap,
)
from meerkat_bias.mirrors import topology  # noqa: E402
from meerkat_bias.sizing import load       # noqa: E402

TOP   = "meerkat_mirrors"
NCELL = "meerkat_mirrors_n"
PCELL = "meerkat_mirrors_p"

PORTS     = ("vdd", "vss", "iin", "tail", "load_a", "load_b")
# nets that the benches' node sets reach by name
CORE_NETS = ("cg", "ng", "pg", "ni", "nt", "na", "nb", "gc", "ga", "gb", "pd", "po", "gd", "gt")

# matched rows, outermost pairs first; the device with an odd pair count takes the centre
NMOS_UNITS    = ("ma", "mb", "mt", "mi")
NMOS_CASCODES = ("mca", "mcb", "mct", "mci")
PMOS_UNITS    = ("mpo", "mpd")
PMOS_CASCODES = ("mpco", "mpcd")
SIDES         = ("a", "b", "c")

TALL      = 15.0    # pMOS rows above this get n-tap columns
COLUMN    = 0.40    # n-tap column width
TAP_CLEAR = 0.90    # Activ to an n-tap column


# ------------------------------------------------------------------------------
# PCell outlines
# ------------------------------------------------------------------------------
# The narrowest nMOS PCell is wider than l + 0.68 and starts its poly 30 nm
# further in, so every offset is read from the PCell itself.

@dataclass(frozen=True)
class Outline:
    width: float    # Activ, um
    top:   float
    gate:  tuple    # Activ AND GatPoly, x0 y0 x1 y1 um
    poly:  tuple    # GatPoly, x0 y0 x1 y1 um

    @property
    def pitch(self):
        """Step at which two fingers share one source/drain contact column."""
        return snap(self.width - 0.30)


_PROBE = db.Layout()


@functools.lru_cache(maxsize=None)
def outline(cell, w, l):
    pcell = _PROBE.create_cell(cell, "SG13_dev", {"w": length(w), "l": length(l), "ng": "1"})

    def region(spec):
        shapes = db.Region()
        for index in _PROBE.layer_indexes():
            info = _PROBE.get_info(index)
            if (info.layer, info.datatype) == spec:
                shapes += db.Region(pcell.begin_shapes_rec(index))
        return shapes.merged()

    activ, poly = region(ACTIV), region(GATPOLY)
    scale = _PROBE.dbu

    def um_box(area):
        b = area.bbox()
        return (b.left * scale, b.bottom * scale, b.right * scale, b.top * scale)

    a = um_box(activ)
    return Outline(width=a[2] - a[0], top=a[3], gate=um_box(activ & poly), poly=um_box(poly))


def shape(slot):
    return outline(slot.cell, slot.w, slot.l)


def shares(a, b):
    """Neighbours that share their diffusion: one net between them and one PCell."""
    return a.right == b.left and (a.cell, a.w, a.l) == (b.cell, b.w, b.l)


class Line(Row):
    """Row whose neighbours of one net share their diffusion.

    A pMOS row taller than TALL would leave the far end of its Activ more
    than 20 um from the tap strip (LU.a), so it gets an n-tap column at both
    ends and between every two runs of shared diffusion.
    """

    @property
    def tapped(self):
        return self.polarity == "p" and self.height > TALL

    def steps(self):
        yield COLUMN + TAP_CLEAR if self.tapped else 0.0
        gap = 2 * TAP_CLEAR + COLUMN if self.tapped else SLOT_GAP
        for a, b in zip(self.slots, self.slots[1:]):
            yield shape(a).pitch if shares(a, b) else shape(a).width + gap

    @property
    def span(self):
        ends = TAP_CLEAR + COLUMN if self.tapped else 0.0
        return sum(self.steps()) + shape(self.slots[-1]).width + ends

    @property
    def height(self):
        return max(max(slot.w, shape(slot).top) for slot in self.slots)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def finger(name, device, drain, gate, source, flip=False):
    cell = "pmos" if device["model"].endswith("pmos") else "nmos"
    left, right = (drain, source) if flip else (source, drain)
    return Slot(name, cell, device["w"], device["l"], left, gate, right)


def centred(sizing, nets, order, dummy):
    """Drain-sharing pairs mirrored about the row's centre, half the dummies at each end."""
    halves, middle = {}, []
    for name in order:
        count = sizing.devices[name]["fingers"]
        if count % 2:
            raise SystemExit(f"mirrors.py: {name} has {count} fingers, which drain-sharing pairs cannot hold")
        pairs = count // 2
        if pairs % 2:
            middle.append(name)
        halves[name] = pairs // 2
    if len(middle) > 1:
        raise SystemExit(f"mirrors.py: {', '.join(middle)} each have an odd number of pairs, "
                         "and only one device can take the centre of the row")
    dummies = sizing.devices[dummy]["fingers"]
    if dummies % 2:
        raise SystemExit(f"mirrors.py: {dummy} has {dummies} fingers, which do not split over both ends")

    def pair(name):
        drain, gate, source, _ = nets[name]
        device = sizing.devices[name]
        return [finger(name, device, drain, gate, source), finger(name, device, drain, gate, source, flip=True)]

    left = iref.interleave([[name] * halves[name] for name in order if halves[name]])
    line = [s for name in left for s in pair(name)]
    line += [s for name in middle for s in pair(name)]
    line += [s for name in reversed(left) for s in pair(name)]

    drain, gate, source, _ = nets[dummy]
    left = [finger(dummy, sizing.devices[dummy], drain, gate, source) for _ in range(dummies // 2)]
    right = [finger(dummy, sizing.devices[dummy], drain, gate, source, flip=True) for _ in range(dummies // 2)]
    return left + line + right


def singles(sizing, nets, names):
    """Every finger of the devices in turn, each turned to share a net with a neighbour where it can."""
    items = [name for name in names for _ in range(sizing.devices[name]["fingers"])]
    line = []
    for index, name in enumerate(items):
        drain, gate, source, _ = nets[name]
        if line and line[-1].right in (drain, source):
            flip = line[-1].right == drain
        elif index + 1 < len(items):
            following = nets[items[index + 1]]
            flip = source in (following[0], following[2])
        else:
            flip = False
        line.append(finger(name, sizing.devices[name], drain, gate, source, flip=flip))
    return line


def per_side(*prefixes):
    return tuple(f"{prefix}{side}" for side in SIDES for prefix in prefixes)


def nmos_rows(sizing, nets):
    extras = singles(sizing, nets, ("mkd", "mkt") + per_side("ml", "mo"))
    return [Line(centred(sizing, nets, NMOS_UNITS, "mdn"), "n"),
            Line(centred(sizing, nets, NMOS_CASCODES, "mdc"), "n"),
            Line(extras, "n")]


def pmos_rows(sizing, nets):
    extras = singles(sizing, nets, ("mxd", "mxt") + per_side("mi", "mf") + per_side("ms") + per_side("mq"))
    return [Line(centred(sizing, nets, PMOS_UNITS, "mdp"), "p"),
            Line(centred(sizing, nets, PMOS_CASCODES, "mdpc"), "p"),
            Line(extras, "p")]


def string(resistor):
    """Units left to right as (name, upper net, lower net), dummies at both ends."""
    upper, lower, dummies = resistor["upper_units"], resistor["lower_units"], resistor["dummies"]
    nodes = (["iin"] + [f"ru{index}" for index in range(1, upper)] + ["cg"]
             + [f"rl{index}" for index in range(1, lower)] + ["ng"])
    chain = []
    for index in range(upper + lower):
        a, b = nodes[index], nodes[index + 1]
        chain.append((f"R{index}", a, b) if index % 2 == 0 else (f"R{index}", b, a))
    ends = [(f"RD{index}", "vss", "vss") for index in range(dummies)]
    return ends[: dummies // 2] + chain + ends[dummies // 2:]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet(Canvas):
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.nmos = self.layout.create_cell(NCELL)
        self.pmos = self.layout.create_cell(PCELL)
        for child in (self.nmos, self.pmos):
            self.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        self.quad = self.nmos       # iref.draw_ring draws into the quad cell
        self.cells = {}
        self.layers = {}


class Bank(Block):
    def __init__(self, canvas):
        super().__init__(canvas)
        self.gates = {}             # gate boxes of each row, by id

    def row(self, cell, row, x0, y0):
        """Row with its gate-side Activ edge at y0; returns its two channels."""
        c = self.canvas
        row.y = y0
        lower, upper = Channel(-1, 0.0), Channel(+1, 0.0)
        boxes = []
        x = x0
        for index, (slot, step) in enumerate(zip(row.slots, row.steps())):
            x = snap(x + step)
            outline = shape(slot)
            c.place(cell, c.pcell(slot.cell, w=length(slot.w), l=length(slot.l), ng=1), x, y0)
            row.x.append(x)
            g = outline.gate
            boxes.append((slot.name, x + g[0], y0 + g[1], x + g[2], y0 + g[3]))

            # gate head below the Activ, as wide as the gate, holding one contact
            left, right = x + outline.poly[0], x + outline.poly[2]
            centre = snap((left + right) / 2)
            c.rect(cell, GATPOLY, left, y0 - HEAD, right, y0 + outline.poly[1] + 0.05)
            cut_y = y0 - (HEAD + 0.30) / 2
            c.rect(cell, CONT, centre - CUT / 2, cut_y - CUT / 2, centre + CUT / 2, cut_y + CUT / 2)
            lower.terminals.append(Terminal(slot.gate, centre, cut_y, -1, cut=True))

            # source and drain strips leave upwards, a shared one once
            top = y0 + slot.w
            if index == 0 or not shares(row.slots[index - 1], slot):
                upper.terminals.append(Terminal(slot.left, x + 0.15, top, +1))
            upper.terminals.append(Terminal(slot.right, x + outline.width - 0.15, top, +1))

        # implant and taps run by run, a run being fingers of one diffusion
        runs = [[0]]
        for index in range(1, len(row.slots)):
            if shares(row.slots[index - 1], row.slots[index]):
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            first, last = run[0], run[-1]
            right = row.x[last] + shape(row.slots[last]).width
            height = max(max(row.slots[i].w, shape(row.slots[i]).top) for i in run)
            if row.polarity == "p":
                c.rect(cell, PSD, row.x[first] - 0.18, y0 - 0.30, right + 0.18, y0 + height + 0.30)
            if row.tapped:
                if first == 0:
                    self.column(cell, row, row.x[first] - TAP_CLEAR - COLUMN, upper)
                self.column(cell, row, right + TAP_CLEAR, upper)
        end = row.x[-1] + shape(row.slots[-1]).width + (TAP_CLEAR + COLUMN if row.tapped else 0.0)
        self.strip(cell, row, x0, end, lower)
        self.gates[id(row)] = boxes
        return lower, upper

    def column(self, cell, row, x, channel):
        """n-tap column from the tap strip to the row's top, tied to vdd above it."""
        c = self.canvas
        top = row.y + row.height
        c.rect(cell, ACTIV, x, row.y - iref.STRIP_FROM - iref.STRIP, x + COLUMN, top)
        centre = snap(x + COLUMN / 2)
        c.rect(cell, METAL1, centre - 0.13, row.y, centre + 0.13, top)
        y = row.y + 0.2
        while y + CUT < top - 0.1:
            c.rect(cell, CONT, centre - CUT / 2, y, centre + CUT / 2, y + CUT)
            y = snap(y + 1.0)
        channel.terminals.append(Terminal("vdd", centre, top, +1))

    @staticmethod
    def inner(net):
        return net.startswith(("ru", "rl"))


# ------------------------------------------------------------------------------
# Side by side
# ------------------------------------------------------------------------------
# Pieces placed left to right share one centre line. The tracks of each
# piece run right over the bodies of the taller pieces beyond it, which hold
# Metal1 only, so each piece's tracks must fall between the first tracks of
# every piece to its right.

@dataclass
class Piece:
    low:   float    # first lower track above the piece's origin
    high:  float    # first upper track
    below: int      # lower tracks
    above: int      # upper tracks
    width: float
    draw:  object   # draw(x, y) places the piece with its origin at y

    def extent(self, y):
        return y + self.low - (self.below - 1) * TRACK_STEP, y + self.high + (self.above - 1) * TRACK_STEP

    def window(self, y):
        return y + self.low + TRACK_STEP, y + self.high - TRACK_STEP

    def origin(self):
        return -(self.low + self.high) / 2


def row_piece(block, cell, row):
    drains = {net for slot in row.slots for net in (slot.left, slot.right)} | ({"vdd"} if row.tapped else set())

    def draw(x, y):
        lower, upper = block.row(cell, row, x, y)
        block.tracks(cell, lower, y - GATE_CLEAR)
        block.tracks(cell, upper, y + row.height + SD_CLEAR)

    return Piece(-GATE_CLEAR, row.height + SD_CLEAR, len(gate_nets(row)), len(drains), row.span, draw)


def resistor_piece(block, cell, units, unit_w, unit_l):
    clear = 0.43 + RES_CLEAR
    ends = {side: {net for unit in units for net in [unit[side]] if not block.inner(net)} for side in (1, 2)}

    def draw(x, y):
        lower, upper = block.resistors(cell, units, x, y, unit_w, unit_l)
        block.tracks(cell, lower, y - clear)
        block.tracks(cell, upper, y + unit_l + clear)

    return Piece(-clear, unit_l + clear, len(ends[2]), len(ends[1]), len(units) * (unit_w + RES_GAP) - RES_GAP, draw)


def side_by_side(pieces, bottom):
    """Draws (gap, piece) pairs left to right above bottom; returns each one's x and extent."""
    for index, (_, piece) in enumerate(pieces):
        low, high = piece.extent(piece.origin())
        for _, other in pieces[index + 1:]:
            floor, ceiling = other.window(other.origin())
            if low < floor or high > ceiling:
                raise SystemExit("mirrors.py: a piece's tracks do not pass over the taller pieces right of it")
    lift = bottom - min(piece.extent(piece.origin())[0] for _, piece in pieces)
    placed, x = [], 0.0
    for gap, piece in pieces:
        x = snap(x + gap)
        y = snap(piece.origin() + lift)
        piece.draw(x, y)
        placed.append((x, piece.extent(y)))
        x += piece.width
    return placed


def n_well(canvas, cell, placed, pieces):
    x = [p[0] for p in placed]
    low = min(p[1][0] for p in placed)
    high = max(p[1][1] for p in placed)
    canvas.rect(cell, NWELL, x[0] - 1.5, low - 0.8, x[-1] + pieces[-1].width + 1.0, high + 0.8)
    return high + 0.8


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bottom to top: the pMOS rows and the resistor string side by side, and the
# nMOS rows in their guard ring. Every channel's tracks run right to the
# risers at the right edge. The pMOS units sit in an n-well of their own left
# of the string, and the cascodes and the rest right of it.

def build(sizing_path, out):
    sizing = load(sizing_path)
    nets = topology({"device": sizing.devices})
    nmos, pmos = nmos_rows(sizing, nets), pmos_rows(sizing, nets)

    canvas = Sheet()
    block = Bank(canvas)
    span = max(row.span for row in nmos)
    width = span + 2 * (RING + RING_CLEAR) + 1.2

    # pMOS rows and resistor string
    resistor = sizing.resistor
    string_piece = resistor_piece(block, canvas.top, string(resistor), resistor["unit_w"], snap(resistor["unit_l"]))
    pieces = [(0.0, row_piece(block, canvas.pmos, pmos[0])), (RES_CLEAR + 2.0, string_piece),
              (RES_CLEAR + 2.5, row_piece(block, canvas.pmos, pmos[1])),
              (2 * TAP_CLEAR, row_piece(block, canvas.pmos, pmos[2]))]
    placed = side_by_side(pieces, 2.0)
    top = max(n_well(canvas, canvas.pmos, placed[:1], [pieces[0][1]]),
              n_well(canvas, canvas.pmos, placed[2:], [piece for _, piece in pieces[2:]]))
    if placed[-1][0] + pieces[-1][1].width > width:
        raise SystemExit("mirrors.py: the pMOS rows and the string are wider than the nMOS unit row")

    # nMOS rows in their ring, each centred
    ring_bottom = top + 1.6
    y = ring_bottom + RING + RING_CLEAR
    inner_x = RING + RING_CLEAR + 0.6
    block.ring = (RING, width - RING)
    for row in nmos:
        y = place_rows(block, canvas.nmos, [row], y, inner_x + snap((span - row.span) / 2))
    block.ring = None
    draw_ring(canvas, 0.0, ring_bottom, width, y + RING_CLEAR + RING)
    for cell, channel in block.channels:
        if cell is canvas.nmos and "vss" in channel.tracks:
            y_vss, x_via = channel.tracks["vss"], width - RING / 2
            canvas.rect(cell, VIA1, x_via - VIA / 2, y_vss - VIA / 2, x_via + VIA / 2, y_vss + VIA / 2)

    # Block.risers takes its port and label lists from iref's globals, so
    # they are pointed at the bank's before the risers are drawn.
    iref.PORTS, iref.CORE_NETS = PORTS, CORE_NETS
    block.risers(width)

    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    write_gates(out.with_name(f"{TOP}_n.gates"), NCELL, "nmos_units", block.gates[id(nmos[0])])
    write_gates(out.with_name(f"{TOP}_p.gates"), PCELL, "pmos_units", block.gates[id(pmos[0])])
    return canvas


def write_gates(path, cell, array, boxes):
    lines = [f"# gates of {cell}, written by the layout generator", f"cell {cell}", f"array {array}"]
    lines += [f"device {name} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}" for name, x0, y0, x1, y1 in boxes]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SG13G2 meerkat_mirrors layout.")
    parser.add_argument("sizing", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    build(args.sizing, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
