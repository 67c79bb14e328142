# ------------------------------------------------------------------------------
# iref.py    meerkat_iref layout generator, SG13G2
# ------------------------------------------------------------------------------
# Places the kit's SG13_dev PCells in rows and wires them with klayout.db.
# Every finger is an ng=1 PCell; the devices and nets come from
# meerkat_bias.schematic.instances, so the layout and the schematic share
# one topology.

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meerkat_bias.schematic import instances  # noqa: E402
from meerkat_bias.sizing import load          # noqa: E402

# The kit's PCell library writes and deletes its preprocessed modules under
# fixed names in the temporary folder, so two generators that start together
# remove each other's files. Each run takes a folder of its own.
PRIVATE_TMP = tempfile.mkdtemp(prefix="sg13g2_pcells_")
tempfile.tempdir = PRIVATE_TMP
atexit.register(shutil.rmtree, PRIVATE_TMP, ignore_errors=True)

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

TOP  = "meerkat_iref"
QUAD = "meerkat_iref_quad"

# ------------------------------------------------------------------------------
# Layers and rule values, um
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
M3_PIN   = (30, 2)
M3_TEXT  = (30, 25)
NWELL    = (31, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

GRID       = 0.005
CUT        = 0.16     # Cont
VIA        = 0.19     # Via1, Via2
M1_WIDTH   = 0.16
TRACK      = 0.22     # Metal2 tracks
RISER      = 0.22     # Metal3 risers
POWER      = 2.0      # vdd and vss risers
TRACK_STEP = 0.50
RISER_STEP = 0.50
SLOT_GAP   = 0.40     # Activ to Activ inside a row
SD_CLEAR   = 0.75     # Activ edge to the first track on the source/drain side
HEAD       = 0.60     # gate head, Activ edge to the far poly edge
STRIP_FROM = 0.90     # tap strip, Activ edge to the strip
STRIP      = 0.40
GATE_CLEAR = 1.75     # Activ edge to the first track on a gate side with a strip
ROW_GAP    = 0.60
RING       = 0.50     # quad guard ring width
RING_CLEAR = 1.00     # quad rows to the ring
RES_GAP    = 0.40     # rppd units side by side; their SalBlock and implants merge
RES_CLEAR  = 1.00     # rppd head pad to the first track
BAND_GAP   = 3.00     # rows left of the resistor to its first unit
MIN_SIDE   = 30.0     # narrowest rows worth placing left of the resistor

POWER_NETS = ("vdd", "vss")
PORTS      = ("vdd", "vss", "iout", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]")
# core nets that the start-up benches reach by name
CORE_NETS  = ("i1d", "la", "lb", "lc", "ld", "bma", "bmb", "su", "bms")



def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass
class Slot:
    name:  str
    cell:  str          # nmos, pmos
    w:     float
    l:     float
    left:  str
    gate:  str
    right: str

    @property
    def width(self):
        return self.l + 0.68


@dataclass
class Row:
    slots:    list
    polarity: str       # n or p
    x:        list = field(default_factory=list)
    y:        float = 0.0   # gate-side Activ edge; source and drain face up

    @property
    def height(self):
        return max(slot.w for slot in self.slots)

    @property
    def span(self):
        return sum(slot.width for slot in self.slots) + SLOT_GAP * (len(self.slots) - 1)


def fingers(instance, sizing):
    device = sizing.devices[instance.device]
    drain, gate, source, _ = instance.nodes
    cell = "pmos" if device["model"].endswith("pmos") else "nmos"
    return [Slot(instance.name, cell, device["w"], device["l"], drain, gate, source)
            for _ in range(device["fingers"])]


def interleave(groups):
    """Slots of several devices spread evenly along one line."""
    total = sum(len(group) for group in groups)
    placed = [0] * len(groups)
    order = []
    for step in range(total):
        deficits = [(step + 1) * len(group) / total - placed[index] if placed[index] < len(group) else -1
                    for index, group in enumerate(groups)]
        pick = max(range(len(groups)), key=lambda index: deficits[index])
        order.append(groups[pick][placed[pick]])
        placed[pick] += 1
    return order


def fold(slots, width):
    """Split a line of slots into rows no wider than width, at least one slot each."""
    rows, current, span = [], [], 0.0
    for slot in slots:
        step = slot.width + (SLOT_GAP if current else 0)
        if current and span + step > width:
            rows.append(current)
            current, span = [], 0.0
            step = slot.width
        current.append(slot)
        span += step
    if current:
        rows.append(current)
    return rows


def turned(slots):
    """The line drawn right to left, each finger's drain and source swapped with it."""
    return [Slot(s.name, s.cell, s.w, s.l, s.right, s.gate, s.left) for s in reversed(slots)]


def serpentine(chain, width):
    """A series chain folded over rows; odd rows run right to left."""
    return [turned(row) if index % 2 else row for index, row in enumerate(fold(chain, width))]


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def named(rows, prefix):
    return [row for row in rows if row.name == prefix or row.name.startswith(prefix + "[")]


def in_order(rows, sizing, prefixes):
    return [slot for prefix in prefixes for inst in named(rows, prefix) for slot in fingers(inst, sizing)]


def mixed(rows, sizing, prefixes):
    return interleave([fingers(inst, sizing) for prefix in prefixes for inst in named(rows, prefix)])


def quad_rows(rows, sizing):
    """Point-symmetric quad with a dummy at both ends of every row."""
    active = {name: fingers(named(rows, name)[0], sizing) for name in ("XM6", "XM17", "XM10", "XM18")}
    dummies = in_order(rows, sizing, ("XMDG", "XMDH"))
    for name, slots in active.items():
        if len(slots) % 2:
            raise SystemExit(f"iref.py: {name} has an odd finger count, which a point-symmetric quad cannot hold")
    count = len(dummies) // 2
    if count % 2 or len(dummies) % 2:
        raise SystemExit(f"iref.py: {len(dummies)} dummies do not fill both ends of an even number of rows")

    # the lower half in order; the upper half is its point image
    half = interleave([slots[: len(slots) // 2] for slots in active.values()])
    per_row = [len(half) // (count // 2)] * (count // 2)
    for index in range(len(half) - sum(per_row)):
        per_row[count // 2 - 1 - index] += 1
    lower, start = [], 0
    for index, size in enumerate(per_row):
        line = half[start:start + size]
        start += size
        if index % 2:
            line = list(reversed(line))
        lower.append(line)

    dummy = iter(dummies)
    upper = [turned(line) for line in reversed(lower)]
    return [[next(dummy)] + line + [next(dummy)] for line in lower + upper]


def pmos_line(rows, sizing):
    return (mixed(rows, sizing, ("XMP1", "XMP6")) + mixed(rows, sizing, ("XMPB1", "XMPB2", "XMP10", "XMP2D"))
            + mixed(rows, sizing, ("XMPO", "XMPOUT")) + in_order(rows, sizing, ("XMSP", "XMIP")))


def nmos_line(rows, sizing):
    return mixed(rows, sizing, ("XMN2D", "XMN2S")) + in_order(
        rows, sizing, ("XMSD", "XMSU", "XMSW0", "XMSW1", "XMSW2", "XMSW3", "XMSW4", "XMIN"))


def i2_chain(rows, sizing):
    """M13 stacks around the M15 string, each stack's devices side by side."""
    stacks = []
    for index in range(len(named(rows, "XM13A"))):
        top = named(rows, f"XM13A[{index}]")[0]
        bottom = named(rows, f"XM13B[{index}]")[0]
        stack = fingers(top, sizing) + fingers(bottom, sizing)
        stacks.append(turned(stack) if index % 2 else stack)
    m15 = in_order(rows, sizing, ("XM15",))
    middle = len(stacks) // 2
    return [s for stack in stacks[:middle] for s in stack] + m15 + [s for stack in stacks[middle:] for s in stack]


def i1_chain(rows, sizing):
    return in_order(rows, sizing, ("XMI1",))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.quad = self.layout.create_cell(QUAD)
        self.top.insert(db.CellInstArray(self.quad.cell_index(), db.Trans()))
        self.cells = {}
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(box(x1, y1, x2, y2))

    def text(self, cell, spec, name, x, y):
        cell.shapes(self.layer(spec)).insert(db.Text(name, db.Trans(um(x), um(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"iref.py: the SG13_dev library has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, child, x, y):
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))


def length(value):
    return f"{value:g}u"


@dataclass
class Terminal:
    net:  str
    x:    float
    y:    float     # where the stub starts
    side: int       # +1 up, -1 down
    cut:  bool = False   # the stub covers a contact at y


@dataclass
class Channel:
    side:      int
    edge:      float      # y of the first track
    terminals: list = field(default_factory=list)
    tracks:    dict = field(default_factory=dict)


class Block:
    def __init__(self, canvas):
        self.canvas = canvas
        self.channels = []
        self.ring = None            # inner edges (x) of a ring that the strips run into
        self.usage = {}             # terminals of each net over the block

    # --------------------------------------------------------------------------
    # Transistor rows
    # --------------------------------------------------------------------------

    def row(self, cell, row, x0, y0):
        """Row with its gate-side Activ edge at y0; returns its two channels."""
        c = self.canvas
        row.y = y0
        x = x0
        lower = Channel(-1, 0.0)
        upper = Channel(+1, 0.0)
        for index, slot in enumerate(row.slots):
            c.place(cell, c.pcell(slot.cell, w=length(slot.w), l=length(slot.l), ng=1), x, y0)
            row.x.append(x)

            # gate head below the Activ, widened to hold a contact
            centre = snap(x + 0.34 + slot.l / 2)
            if slot.l >= CUT + 0.14:
                c.rect(cell, GATPOLY, x + 0.34, y0 - HEAD, x + 0.34 + slot.l, y0 - 0.18)
            else:
                c.rect(cell, GATPOLY, centre - 0.15, y0 - HEAD, centre + 0.15, y0 - 0.18)
            cut_y = y0 - (HEAD + 0.30) / 2
            c.rect(cell, CONT, centre - CUT / 2, cut_y - CUT / 2, centre + CUT / 2, cut_y + CUT / 2)
            lower.terminals.append(Terminal(slot.gate, centre, cut_y, -1, cut=True))

            # drain and source strips leave upwards
            top = y0 + slot.w
            for net, strip in ((slot.left, x + 0.15), (slot.right, x + slot.width - 0.15)):
                upper.terminals.append(Terminal(net, strip, top, +1))
            x += slot.width + SLOT_GAP

        if row.polarity == "p":
            c.rect(cell, PSD, x0 - 0.18, y0 - 0.30, x - SLOT_GAP + 0.18, y0 + row.height + 0.30)
        self.jumpers(cell, row, upper)
        self.strip(cell, row, x0, x - SLOT_GAP, lower)
        return lower, upper

    def jumpers(self, cell, row, channel):
        """Adjacent strips of a net that no other terminal of the block uses."""
        kept = []
        skip = set()
        for index in range(len(row.slots) - 1):
            a, b = row.slots[index], row.slots[index + 1]
            if a.right == b.left and self.usage[a.right] == 2:
                right = row.x[index] + a.width - 0.23
                left = row.x[index + 1] + 0.23
                top = row.y + max(a.w, b.w)
                for strip, slot in ((right, a), (left - M1_WIDTH, b)):
                    self.canvas.rect(cell, METAL1, strip, row.y + slot.w - 0.1, strip + M1_WIDTH, top + 0.30)
                self.canvas.rect(cell, METAL1, right, top + 0.05, left, top + 0.30)
                skip.add(a.right)
        for terminal in channel.terminals:
            if terminal.net not in skip:
                kept.append(terminal)
        channel.terminals = kept

    def strip(self, cell, row, x1, x2, channel):
        """Tap strip along the gate side, tied to its track at its left end."""
        c = self.canvas
        y1 = row.y - STRIP_FROM - STRIP
        y2 = row.y - STRIP_FROM
        if self.ring is None:
            left = x1 - 1.0
            start, end, last = left, x2, x2
        else:
            # the tie starts clear of the ring's wide Metal1, the Activ joins the ring
            left = self.ring[0] + 0.6
            start, end = self.ring
            last = max(x2, end - 0.4)
        c.rect(cell, ACTIV, start, y1, end, y2)
        if row.polarity == "n":
            c.rect(cell, PSD, start - 0.18, y1 - 0.18, end + 0.18, y2 + 0.18)
        cut_y = snap((y1 + y2) / 2)
        c.rect(cell, CONT, left + 0.12, cut_y - CUT / 2, left + 0.12 + CUT, cut_y + CUT / 2)
        net = "vss" if row.polarity == "n" else "vdd"
        channel.terminals.append(Terminal(net, left + 0.12 + CUT / 2, cut_y, -1, cut=True))
        self.strip_cuts(cell, row, cut_y, left, last)

    def strip_cuts(self, cell, row, cut_y, left, right):
        """Contacts every few microns, clear of the gate stubs that cross the strip."""
        stubs = [snap(x + 0.34 + slot.l / 2) for x, slot in zip(row.x, row.slots)]
        x = left + 5.0
        while x < right - 0.3:
            near = [stub for stub in stubs if abs(stub - x) < 0.45]
            if near:
                x = snap(max(near) + 0.50)
                continue
            self.tap_cut(cell, x, cut_y)
            x = snap(x + 5.0)
        if right - (x - 5.0) > 4.0:
            x = snap(right - 0.6)
            if not any(abs(stub - x) < 0.45 for stub in stubs):
                self.tap_cut(cell, x, cut_y)

    def tap_cut(self, cell, x, y):
        self.canvas.rect(cell, CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.canvas.rect(cell, METAL1, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    # --------------------------------------------------------------------------
    # Resistor row
    # --------------------------------------------------------------------------

    def resistors(self, cell, units, x0, y0, unit_w, unit_l):
        """Units side by side, each (name, upper net, lower net), joined by shared nets."""
        c = self.canvas
        rppd = c.pcell("rppd", w=length(unit_w), l=length(unit_l), b=0)
        lower, upper = Channel(-1, 0.0), Channel(+1, 0.0)
        pad = {+1: y0 + unit_l + 0.28, -1: y0 - 0.28}
        ends = []
        for index, (name, top_net, bottom_net) in enumerate(units):
            x = x0 + index * (unit_w + RES_GAP)
            c.place(cell, rppd, x, y0)
            ends.append({+1: top_net, -1: bottom_net, "x": x})

        right = x0 + (len(units) - 1) * (unit_w + RES_GAP) + unit_w
        c.rect(cell, PSD, x0 - 0.18, y0 - 0.61, right + 0.18, y0 + unit_l + 0.61)
        c.rect(cell, EXTBLOCK, x0 - 0.2, y0 - 0.61, right + 0.2, y0 + unit_l + 0.61)
        c.rect(cell, SALBLOCK, x0 - 0.2, y0, right + 0.2, y0 + unit_l)

        # a junction is an end net shared with the neighbour at the same side
        for side, channel in ((+1, upper), (-1, lower)):
            index = 0
            while index < len(ends):
                net = ends[index][side]
                x = ends[index]["x"]
                join = index + 1 < len(ends) and ends[index + 1][side] == net and net != "vss"
                if join:
                    c.rect(cell, METAL1, x + 0.02, pad[side] - 0.15, x + 2 * unit_w + RES_GAP - 0.02, pad[side] + 0.15)
                if not self.inner(net):
                    channel.terminals.append(Terminal(net, x + unit_w / 2, pad[side], side))
                index += 2 if join else 1
        return lower, upper

    @staticmethod
    def inner(net):
        return any(net.startswith(prefix) for prefix in ("r0n", "r1n", "r2n", "r3n", "r4n", "rdegn"))

    # --------------------------------------------------------------------------
    # Channels and risers
    # --------------------------------------------------------------------------

    def tracks(self, cell, channel, edge):
        """One Metal2 track per net, the first at edge, stepping away from the row."""
        c = self.canvas
        channel.edge = edge
        nets = sorted({t.net for t in channel.terminals})
        for index, net in enumerate(nets):
            channel.tracks[net] = edge + channel.side * index * TRACK_STEP
        for t in channel.terminals:
            y = channel.tracks[t.net]
            start = t.y - t.side * (CUT / 2 + 0.05) if t.cut else t.y
            c.rect(cell, METAL1, t.x - M1_WIDTH / 2, start, t.x + M1_WIDTH / 2, y + t.side * 0.145)
            c.rect(cell, METAL1, t.x - 0.105, y - 0.145, t.x + 0.105, y + 0.145)
            c.rect(cell, VIA1, t.x - VIA / 2, y - VIA / 2, t.x + VIA / 2, y + VIA / 2)
        self.channels.append((cell, channel))
        return len(nets)

    def depth(self, channel):
        return max(0, len({t.net for t in channel.terminals}) - 1) * TRACK_STEP

    def risers(self, edge):
        """Metal3 risers, one per net that leaves its channel.

        The signal risers run over the right end of the rows, which hold no
        Metal3; vdd and vss run right of edge, where every vss track of the
        quad has crossed the ring and dropped a via onto it.
        """
        c = self.canvas
        seen = {}
        for cell, channel in self.channels:
            for net in channel.tracks:
                seen[net] = seen.get(net, 0) + 1
        nets = sorted(n for n, count in seen.items() if count > 1 or n in PORTS or n in CORE_NETS)
        signals = [n for n in nets if n not in POWER_NETS]
        column = {}
        x = edge - RISER_STEP * len(signals)
        for net in signals:
            column[net] = (x, RISER)
            x += RISER_STEP
        x = edge + 1.0 + POWER / 2
        for net in POWER_NETS:
            column[net] = (x, POWER)
            x += POWER + 0.6

        spans = {}
        for cell, channel in self.channels:
            for net, y in channel.tracks.items():
                xs = [t.x for t in channel.terminals if t.net == net]
                if net in column:
                    via_x = column[net][0]
                    xs.append(via_x)
                    c.rect(cell, VIA2, via_x - VIA / 2, y - VIA / 2, via_x + VIA / 2, y + VIA / 2)
                    low, high = spans.get(net, (y, y))
                    spans[net] = (min(low, y), max(high, y))
                c.rect(cell, METAL2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for net, (x, width) in column.items():
            low, high = spans[net]
            c.rect(c.top, METAL3, x - width / 2, low - 0.4, x + width / 2, high + 0.4)
            if net in PORTS:
                c.rect(c.top, M3_PIN, x - width / 2, high - 0.3, x + width / 2, high + 0.3)
                c.text(c.top, M3_PIN, net, x, high)
            elif net in CORE_NETS:
                c.text(c.top, M3_TEXT, net, x, high)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bottom to top: the resistor row with the pMOS rows (in one n-well) and the
# short nMOS rows on its left, the series chains, and the quad in its guard
# ring. Every channel's tracks run right to the risers at the right edge.

def gate_nets(row):
    return {slot.gate for slot in row.slots} | {"vss" if row.polarity == "n" else "vdd"}


def place_rows(block, cell, rows, y, x_start, span=None):
    """Rows upwards from y, each with its gate tracks below and its drain tracks above.

    With span, every row is centred in it and takes the pitch of the fullest
    row, so that a point-symmetric array keeps its symmetry when drawn.
    """
    if span is not None:
        gate_count = len(set().union(*(gate_nets(row) for row in rows)))
        drain_count = len({net for row in rows for slot in row.slots for net in (slot.left, slot.right)})
    for row in rows:
        count = gate_count if span is not None else len(gate_nets(row))
        y_gate = y + (count - 1) * TRACK_STEP
        y_row = y_gate + GATE_CLEAR
        x = x_start + snap((span - row.span) / 2) if span is not None else x_start
        lower, upper = block.row(cell, row, x, y_row)
        block.tracks(cell, lower, y_gate)
        edge = y_row + row.height + SD_CLEAR
        block.tracks(cell, upper, edge)
        depth = (drain_count - 1) * TRACK_STEP if span is not None else block.depth(upper)
        y = edge + depth + ROW_GAP
    return y


def well_rows(block, cell, rows, y, x_start, width):
    """pMOS rows in one n-well, then nMOS rows."""
    pmos = [row for row in rows if row.polarity == "p"]
    nmos = [row for row in rows if row.polarity == "n"]
    if pmos:
        well_bottom = y
        y = place_rows(block, cell, pmos, y + 0.8, x_start)
        block.canvas.rect(cell, NWELL, x_start - 1.5, well_bottom, x_start + width + 1.0, y + 0.2)
        y += 1.2
    return place_rows(block, cell, nmos, y, x_start)


def usage(rows, sizing):
    """Terminals of each net: every finger's drain, gate and source, every resistor end."""
    count = {}
    for row in rows:
        if row.device == "resistor":
            nets, times = row.nodes[:2], 1
        else:
            nets, times = row.nodes[:3], sizing.devices[row.device]["fingers"]
        for net in nets:
            count[net] = count.get(net, 0) + times
    return count


def band_height(rows, width, counts):
    scratch = Block(Canvas())
    scratch.usage = counts
    return well_rows(scratch, scratch.canvas.top, rows, 0.0, 0.0, width)


def build(sizing_path, out):
    sizing = load(sizing_path)
    rows = instances(sizing)
    canvas = Canvas()
    block = Block(canvas)
    block.usage = usage(rows, sizing)
    top = canvas.top

    # resistor row: dummy, R0 and the trim segments, degeneration, dummy
    resistor = sizing.resistor
    trim = named(rows, "XXR0") + [u for bit in (4, 3, 2, 1, 0) for u in named(rows, f"XXRS{bit}")]
    chain = []
    for string in ([named(rows, "XXRD")[0]], trim, named(rows, "XXRDEG"), [named(rows, "XXRD")[1]]):
        for index, unit in enumerate(string):
            upper, lower = unit.nodes[0], unit.nodes[1]
            chain.append((unit.name, upper, lower) if index % 2 == 0 else (unit.name, lower, upper))
    unit_l = snap(resistor["unit_l"])
    resistor_width = (len(chain) - 1) * (resistor["unit_w"] + RES_GAP) + resistor["unit_w"]

    # The quad sets the block width. The pMOS and the short nMOS rows go left
    # of the resistor, their tracks running over its body, or above it, or
    # the pMOS rows left of it and the nMOS rows above, whichever is lowest.
    # A band taller than the resistor lifts its upper tracks.
    quad = [Row(line, "n") for line in quad_rows(rows, sizing)]
    width = max(row.span for row in quad) + 2 * (RING + RING_CLEAR) + 1.2
    side = width - resistor_width - BAND_GAP
    base = 2.0 + 4 * TRACK_STEP
    above_resistor = base + unit_l + 0.43 + RES_CLEAR

    def pmos_band(limit):
        return [Row(line, "p") for line in fold(pmos_line(rows, sizing), limit)]

    def nmos_band(limit):
        return [Row(line, "n") for line in fold(nmos_line(rows, sizing), limit)]

    def top_of(beside, above):
        lift = base + band_height(beside, side, block.usage) if beside else 0.0
        return max(above_resistor, lift) + (band_height(above, width, block.usage) if above else 0.0)

    arrangements = [([], pmos_band(width) + nmos_band(width))]
    if side >= MIN_SIDE:
        arrangements += [(pmos_band(side) + nmos_band(side), []), (pmos_band(side), nmos_band(width))]
    beside, above = min(arrangements, key=lambda arrangement: top_of(*arrangement))
    chains = ([Row(line, "n") for line in serpentine(i2_chain(rows, sizing), width)]
              + [Row(line, "n") for line in serpentine(i1_chain(rows, sizing), width)])

    # resistor band
    x_resistor = side + BAND_GAP if beside else 0.0
    lower, upper = block.resistors(top, chain, x_resistor, base, resistor["unit_w"], unit_l)
    block.tracks(top, lower, base - 0.43 - RES_CLEAR)
    y = above_resistor
    if beside:
        y = max(y, well_rows(block, top, beside, base, 0.0, side))
    block.tracks(top, upper, y)
    y += block.depth(upper) + ROW_GAP
    if above:
        y = well_rows(block, top, above, y, 0.0, width)

    y = place_rows(block, top, chains, y, 0.0)

    # quad in its ring
    ring_bottom = y + 0.4
    y = ring_bottom + RING + RING_CLEAR
    inner_x = RING + RING_CLEAR + 0.6
    ring_right = width
    block.ring = (RING, ring_right - RING)
    span = max(row.span for row in quad)
    y_quad_end = place_rows(block, canvas.quad, quad, y, inner_x, span)
    block.ring = None
    ring_top = y_quad_end + RING_CLEAR
    draw_ring(canvas, 0.0, ring_bottom, ring_right, ring_top + RING)
    for cell, channel in block.channels:
        if cell is canvas.quad and "vss" in channel.tracks:
            y_vss, x_via = channel.tracks["vss"], ring_right - RING / 2
            canvas.rect(cell, VIA1, x_via - VIA / 2, y_vss - VIA / 2, x_via + VIA / 2, y_vss + VIA / 2)

    block.risers(width)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    return quad


def draw_ring(canvas, x1, y1, x2, y2):
    """Closed p-tap ring, which the quad rows' tap strips join."""
    c = canvas
    cell = c.quad
    for (a, b, d, e) in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                         (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        c.rect(cell, ACTIV, a, b, d, e)
        c.rect(cell, METAL1, a, b, d, e)
        c.rect(cell, PSD, a - 0.18, b - 0.18, d + 0.18, e + 0.18)
    # contacts along the ring, two per micron
    step = 0.5
    for horizontal in (y1 + RING / 2, y2 - RING / 2):
        x = x1 + 0.35
        while x + CUT < x2 - 0.3:
            c.rect(cell, CONT, x, horizontal - CUT / 2, x + CUT, horizontal + CUT / 2)
            x += step
    for vertical in (x1 + RING / 2, x2 - RING / 2):
        y = y1 + 0.85
        while y + CUT < y2 - 0.8:
            c.rect(cell, CONT, vertical - CUT / 2, y, vertical + CUT / 2, y + CUT)
            y += step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SG13G2 meerkat_iref layout.")
    parser.add_argument("sizing", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    build(args.sizing, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
