# ------------------------------------------------------------------------------
# schematic.py    schematic bus widths and the typed netlist
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from meerkat_bias import kits
from meerkat_bias.sizing import Sizing, load

SCHEMATIC = "meerkat_iref.sch"
SUBCKT    = "meerkat_iref"
PORTS     = ("vdd", "vss", "iout", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]")
BITS      = 5
MIN_COUNT = 2


class SchematicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bus widths
# ------------------------------------------------------------------------------
# A series string of N devices is drawn as one instance NAME[N-1:0] between a
# label "top,net[1:N-1]" on its upper pins and "net[1:N-1],bottom" on its
# lower pins. The I1 stack, R0, the source degeneration and the trim
# segments follow the sizing, and the other counts are fixed in the drawing.

@dataclass(frozen=True)
class Bus:
    instance: str
    top:      str
    net:      str
    bottom:   str
    key:      str


@dataclass(frozen=True)
class Change:
    instance: str
    old:      int
    new:      int


BUSES = (
    Bus("MI1", "i1d", "i1s", "vss", "[device.mi1] series"),
    Bus("XR0", "bms", "r0n", "t5",  "[resistor] r0_units"),
)

# with source degeneration (SG13G2) the I1 stack ends on i1deg, above XRDEG
DEGENERATED_BUSES = (
    Bus("MI1",   "i1d",   "i1s",   "i1deg", "[device.mi1] series"),
    Bus("XR0",   "bms",   "r0n",   "t5",    "[resistor] r0_units"),
    Bus("XRDEG", "i1deg", "rdegn", "vss",   "[resistor] degeneration_units"),
)

# an attribute inside the braces of an xschem element, between blanks or braces
ATTRIBUTE = r"(?<=[{{\s]){}(?=[\s}}])"

# an instance line up to the brace of its attributes: symbol, x, y, rotation, flip
ELEMENT = re.compile(r"^C \{[^}]*\} (\S+) (\S+) (\S+) (\S+) \{", re.MULTILINE)
CLOSING = re.compile(r"(?<!\\)\}")
LABEL   = re.compile(ATTRIBUTE.format(r"lab=([^\s}]+)"))


def buses(sizing):
    return DEGENERATED_BUSES if sizing.resistor["degeneration_units"] else BUSES


def bus_counts(sizing):
    if "mi1" not in sizing.devices:
        raise SchematicError(f"{sizing.path}: no [device.mi1], which the schematic draws as MI1")
    return {"MI1":   sizing.devices["mi1"]["series"],
            "XR0":   sizing.resistor["r0_units"],
            "XRDEG": sizing.resistor["degeneration_units"]}


def _read(path):
    try:
        return path.read_bytes().decode()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such schematic") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: unreadable schematic ({error})") from None


def _one(path, text, pattern, what):
    matches = list(re.finditer(ATTRIBUTE.format(pattern), text))
    if not matches:
        raise SchematicError(f"{path}: no {what}")
    if len(matches) > 1:
        raise SchematicError(f"{path}: {what} appears {len(matches)} times")
    return matches[0]


def _bus_edits(path, text, bus, count):
    # any other instance of the same name would be netlisted beside the bus
    named = re.findall(ATTRIBUTE.format(rf"name={re.escape(bus.instance)}(?:\[[^\]\s}}]*\])?"), text)
    if len(named) > 1:
        raise SchematicError(f"{path}: instance {bus.instance} appears {len(named)} times")

    instance = _one(path, text, rf"name={re.escape(bus.instance)}\[(\d+):0\]",
                    f"instance {bus.instance}[N:0]")
    upper = _one(path, text, rf"lab={re.escape(bus.top)},{re.escape(bus.net)}\[1:(\d+)\]",
                 f"label {bus.top},{bus.net}[1:N]")
    lower = _one(path, text, rf"lab={re.escape(bus.net)}\[1:(\d+)\],{re.escape(bus.bottom)}",
                 f"label {bus.net}[1:N],{bus.bottom}")

    edits = [
        (instance.span(), f"name={bus.instance}[{count - 1}:0]"),
        (upper.span(),    f"lab={bus.top},{bus.net}[1:{count - 1}]"),
        (lower.span(),    f"lab={bus.net}[1:{count - 1}],{bus.bottom}"),
    ]
    return edits, int(instance.group(1)) + 1


# ------------------------------------------------------------------------------
# Trim segments
# ------------------------------------------------------------------------------
# Segment k is the instance XRSk. One unit is a plain instance between the
# labels top and bottom, N units are XRSk[N-1:0] between "top,inner" and
# "inner,bottom". The labels of a one-unit segment name nets that other pins
# share, so apply finds them by position, on the resistor pins 30 above and
# below the origin of both kits' symbols.

SEGMENT_NETS  = ("t1", "t2", "t3", "t4", "t5")
SEGMENT_INNER = ("rs0n", "r1n", "r2n", "r3n", "r4n")
RESISTOR_PINS = (("upper", 0, -30), ("lower", 0, 30))


@dataclass(frozen=True)
class Element:
    x:      float
    y:      float
    turned: bool
    start:  int
    end:    int


def _segment_bottom(bit):
    return SEGMENT_NETS[bit - 1] if bit else "vss"


def segment_inner(bit, count):
    return _inner(SEGMENT_INNER[bit], count)


def segment_drawing(bit, count):
    name, top, bottom = f"XRS{bit}", SEGMENT_NETS[bit], _segment_bottom(bit)
    if count == 1:
        return name, top, bottom
    inner = SEGMENT_INNER[bit] if count == 2 else f"{SEGMENT_INNER[bit]}[1:{count - 1}]"
    return f"{name}[{count - 1}:0]", f"{top},{inner}", f"{inner},{bottom}"


def _line_number(text, offset):
    return text.count("\n", 0, offset) + 1


def _elements(path, text):
    elements = []
    for match in ELEMENT.finditer(text):
        line = _line_number(text, match.start())
        closing = CLOSING.search(text, match.end())
        if closing is None:
            raise SchematicError(f"{path}: the element on line {line} has no closing brace")
        try:
            x, y = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise SchematicError(f"{path}: unreadable position on line {line}") from None
        turned = (match.group(3), match.group(4)) != ("0", "0")
        elements.append(Element(x, y, turned, match.end() - 1, closing.end()))
    return elements


def _pin_label(path, text, elements, instance, pin, dx, dy, name):
    x, y = instance.x + dx, instance.y + dy
    labels = []
    for element in elements:
        at = math.isclose(element.x, x, abs_tol=1e-6) and math.isclose(element.y, y, abs_tol=1e-6)
        if at and element is not instance:
            labels += LABEL.finditer(text, element.start, element.end)
    if not labels:
        raise SchematicError(f"{path}: no label on the {pin} pin of {name} at {x:g} {y:g}")
    if len(labels) > 1:
        raise SchematicError(f"{path}: {len(labels)} labels on the {pin} pin of {name} at {x:g} {y:g}")
    return labels[0]


def _segment_edits(path, text, elements, bit, count):
    name = f"XRS{bit}"
    named = re.findall(ATTRIBUTE.format(rf"name={name}(?:\[[^\]\s}}]*\])?"), text)
    if len(named) > 1:
        raise SchematicError(f"{path}: instance {name} appears {len(named)} times")
    instance = _one(path, text, rf"name={name}(?:\[(\d+):0\])?", f"instance {name} or {name}[N:0]")
    old = int(instance.group(1)) + 1 if instance.group(1) else 1

    element = next((element for element in elements if element.start < instance.start() < element.end), None)
    if element is None:
        raise SchematicError(f"{path}: {name} is not an instance line")
    if element.turned:
        raise SchematicError(f"{path}: {name} is rotated or flipped, apply reads its pins upright only")

    new_name, *new_labels = segment_drawing(bit, count)
    _, *old_labels = segment_drawing(bit, old)
    edits = [(instance.span(), f"name={new_name}")]
    for (pin, dx, dy), drawn, wanted in zip(RESISTOR_PINS, old_labels, new_labels):
        label = _pin_label(path, text, elements, element, pin, dx, dy, name)
        if label.group(1) != drawn:
            units = "unit" if old == 1 else "units"
            raise SchematicError(f"{path}: the {pin} label of {name} is {label.group(1)}, "
                                 f"not {drawn} as drawn for {old} {units}")
        edits.append((label.span(), f"lab={wanted}"))
    return edits, old


def apply(sizing_path, schematic_path):
    sizing = load(sizing_path)
    path = Path(schematic_path)
    text = _read(path)

    edits = []
    changes = []
    counts = bus_counts(sizing)
    for bus in buses(sizing):
        count = counts[bus.instance]
        if count < MIN_COUNT:
            raise SchematicError(f"{sizing.path}: {bus.key} is {count}, "
                                 f"the bus {bus.instance} needs at least {MIN_COUNT}")
        bus_edits, old = _bus_edits(path, text, bus, count)
        edits += bus_edits
        if old != count:
            changes.append(Change(bus.instance, old, count))

    elements = _elements(path, text)
    for bit in reversed(range(BITS)):
        count = sizing.trim["segments"][bit]
        segment_edits, old = _segment_edits(path, text, elements, bit, count)
        edits += segment_edits
        if old != count:
            changes.append(Change(f"XRS{bit}", old, count))

    # splice from the end, so earlier spans keep their offsets
    new_text = text
    for (start, end), replacement in sorted(edits, reverse=True):
        new_text = new_text[:start] + replacement + new_text[end:]

    # an unchanged file is not written, so its time stamp and bytes stay
    if new_text != text:
        path.write_bytes(new_text.encode())
    return changes


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# The instances and nets of meerkat_iref.sch as xschem netlists them, with the
# instance names after the spiceprefix X. MOS nodes are drain, gate, source,
# body; resistor nodes are the upper pin, the lower pin and the body.

@dataclass(frozen=True)
class Instance:
    name:   str
    device: str
    nodes:  tuple


P_DEVICES = {"mp1", "mp6", "msp", "mpb1", "mpb2", "mp10", "mp2d", "mpo", "mpout", "mip"}
N_DEVICES = {"mi1", "m15", "m13", "mn2d", "mn2s", "m6", "m17", "m10", "m18", "mdum",
             "msd", "msu", "min"} | {f"msw{bit}" for bit in range(BITS)}

# series and stacks drawn in each kit's schematic; mi1 series follows the sizing
DRAWN_COUNTS = {
    "sky130": {"m15": (4, 1), "m13": (4, 4)},
    "sg13g2": {"m15": (2, 1), "m13": (2, 4)},
}

# gate of the start-up sense device MSD in each kit's schematic
START_UP_SENSE = {"sky130": "d2", "sg13g2": "bmb"}

# M13 rows from bma down to bms, and the nets between them
M13_ROWS = ("XM13A", "XM13B", "XM13C", "XM13D")
M13_NETS = ("m13s", "m13t", "m13u")


def drawn_counts(sizing):
    if sizing.kit not in DRAWN_COUNTS:
        raise SchematicError(f"{sizing.path}: no {SUBCKT} schematic is drawn for kit {sizing.kit!r}")
    return DRAWN_COUNTS[sizing.kit]


def _bus(net, count):
    return [f"{net}[{index}]" for index in range(1, count)]


def _inner(net, count):
    # a string of two has one inner net, drawn without an index (m15s, r1n)
    if count == 2:
        return [net]
    return _bus(net, count)


def _string(name, device, nets, gate=None, body="vss"):
    # NAME[N-1] is the upper end, as xschem expands a bus from its first index
    count = len(nets) - 1
    rows = []
    for step in range(count):
        label = f"{name}[{count - 1 - step}]" if count > 1 else name
        upper, lower = nets[step], nets[step + 1]
        nodes = (upper, gate, lower, body) if gate else (upper, lower, body)
        rows.append(Instance(label, device, nodes))
    return rows


def _array(name, device, count, nodes):
    return [Instance(f"{name}[{index}]", device, nodes(index)) for index in reversed(range(count))]


def _stacks(names, device, count, top, inner, bottom, gate, body="vss"):
    # row k of stack j runs from level k to level k + 1 of that stack's nets
    rows = []
    for step, name in enumerate(names):
        for index in reversed(range(count)):
            levels = [top, *(f"{net}[{index}]" for net in inner), bottom]
            rows.append(Instance(f"{name}[{index}]", device, (levels[step], gate, levels[step + 1], body)))
    return rows


def _mos(name, device, drain, gate, source, body):
    return [Instance(name, device, (drain, gate, source, body))]


def instances(sizing):
    series = sizing.devices["mi1"]["series"]
    units = sizing.resistor["r0_units"]
    degeneration = sizing.resistor["degeneration_units"]
    drawn = drawn_counts(sizing)
    m15_series, _ = drawn["m15"]
    m13_series, stacks = drawn["m13"]
    i1_bottom = "i1deg" if degeneration else "vss"
    rows = []

    # I1 generator
    rows += _mos("XMP1", "mp1", "i1d", "i1d", "vdd", "vdd")
    rows += _mos("XMP6", "mp6", "la", "i1d", "vdd", "vdd")
    rows += _mos("XMSP", "msp", "su", "i1d", "vdd", "vdd")
    rows += _string("XMI1", "mi1", ["i1d", *_bus("i1s", series), i1_bottom], gate="vdd")
    if degeneration:
        rows += _string("XXRDEG", "resistor", ["i1deg", *_bus("rdegn", degeneration), "vss"])

    # I2 generator
    rows += _mos("XMPB1", "mpb1", "bma", "bma", "vdd", "vdd")
    rows += _mos("XMPB2", "mpb2", "bmb", "bma", "vdd", "vdd")
    rows += _mos("XMP10", "mp10", "lc", "bma", "vdd", "vdd")
    rows += _mos("XMP2D", "mp2d", "d2", "bma", "vdd", "vdd")
    rows += _string("XM15", "m15", ["bmb", *_inner("m15s", m15_series), "vss"], gate="bmb")
    rows += _stacks(M13_ROWS[:m13_series], "m13", stacks, "bma", M13_NETS[:m13_series - 1], "bms", gate="bmb")
    rows += _mos("XMN2D", "mn2d", "d2", "d2", "vss", "vss")
    rows += _mos("XMN2S", "mn2s", "lb", "d2", "vss", "vss")

    # Translinear loop
    rows += _mos("XM6", "m6", "la", "la", "vss", "vss")
    rows += _mos("XM17", "m17", "ld", "la", "lb", "vss")
    rows += _mos("XM10", "m10", "lc", "lc", "lb", "vss")
    rows += _mos("XM18", "m18", "lb", "lc", "vss", "vss")
    rows += _array("XMDG", "mdum", 4, lambda index: ("vss", "vss", "vss", "vss"))
    rows += _array("XMDH", "mdum", 8, lambda index: ("lb", "vss", "lb", "vss"))

    # Output and start-up
    rows += _mos("XMPO", "mpo", "ld", "ld", "vdd", "vdd")
    rows += _mos("XMPOUT", "mpout", "iout", "ld", "vdd", "vdd")
    rows += _mos("XMSD", "msd", "su", START_UP_SENSE[sizing.kit], "vss", "vss")
    rows += _mos("XMSU", "msu", "bma", "su", "vss", "vss")

    # Resistor and trim
    rows += _string("XXR0", "resistor", ["bms", *_bus("r0n", units), "t5"])
    for bit in reversed(range(BITS)):
        inner = segment_inner(bit, sizing.trim["segments"][bit])
        rows += _string(f"XXRS{bit}", "resistor", [SEGMENT_NETS[bit], *inner, _segment_bottom(bit)])
    rows += _array("XXRD", "resistor", 2, lambda index: ("vss", "vss", "vss"))
    for bit in reversed(range(BITS)):
        rows += _mos(f"XMSW{bit}", f"msw{bit}", SEGMENT_NETS[bit], f"tg[{bit}]", _segment_bottom(bit), "vss")
    rows += _array("XMIP", "mip", BITS, lambda index: (f"tg[{index}]", f"trim[{index}]", "vdd", "vdd"))
    rows += _array("XMIN", "min", BITS, lambda index: (f"tg[{index}]", f"trim[{index}]", "vss", "vss"))
    return rows


# ------------------------------------------------------------------------------
# Sizing checks
# ------------------------------------------------------------------------------

def check(sizing):
    kit = kits.get(sizing.kit)
    where = sizing.path

    names = set(sizing.devices)
    missing = sorted((P_DEVICES | N_DEVICES) - names)
    if missing:
        raise SchematicError(f"{where}: no [device.{missing[0]}], which the schematic draws")
    extra = sorted(names - P_DEVICES - N_DEVICES)
    if extra:
        raise SchematicError(f"{where}: [device.{extra[0]}] is not drawn in {SUBCKT}")

    for name, device in sorted(sizing.devices.items()):
        cell = kit.mos.get(kit.drawn.get(device["model"]))
        polarity = "p" if name in P_DEVICES else "n"
        if cell is None or cell.polarity != polarity:
            raise SchematicError(f"{where}: [device.{name}] model {device['model']} is not "
                                 f"a {polarity}-channel {kit.name} transistor")
        drawn = (device["series"], device["stacks"])
        expected = drawn_counts(sizing).get(name, (1, 1))
        if name == "mi1":
            expected = (device["series"], 1)
        if drawn != expected:
            raise SchematicError(f"{where}: [device.{name}] series {drawn[0]} and stacks {drawn[1]}, the "
                                 f"{kit.name} schematic draws series {expected[0]} and stacks {expected[1]}")

    if kit.drawn.get(sizing.resistor["model"]) not in kit.resistors:
        raise SchematicError(f"{where}: [resistor] model {sizing.resistor['model']} is not a {kit.name} resistor")
    # one degeneration unit is a plain instance, which only apply refuses
    counts = bus_counts(sizing)
    for bus in BUSES:
        if counts[bus.instance] < MIN_COUNT:
            raise SchematicError(f"{where}: {bus.key} is {counts[bus.instance]}, "
                                 f"the bus {bus.instance} needs at least {MIN_COUNT}")


# ------------------------------------------------------------------------------
# Kit syntax
# ------------------------------------------------------------------------------
# Instance lines follow the format of each kit's own xschem symbols
# (sky130_fd_pr/nfet_01v8.sym and res_high_po_0p35.sym, sg13g2_pr/sg13_lv_nmos.sym
# and rppd.sym). Parallel fingers are the cell's m, every finger one gate.

SKY130_MOS = (
    "{name} {nodes} sky130_fd_pr__{model} L={l} W={w} nf=1"
    " ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
    "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
    " nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={m} m={m}"
)
# the cell fixes the width of res_high_po_0p35, so no W is written
SKY130_RESISTOR = "{name} {nodes} sky130_fd_pr__{model} L={l} mult=1 m=1"

SG13G2_MOS      = "{name} {nodes} {model} w={w}u l={l}u ng=1 m={m}"
SG13G2_RESISTOR = "{name} {nodes} {model} w={w}u l={l}u m=1 b=0"


@dataclass(frozen=True)
class Syntax:
    mos:      str
    resistor: str
    pins:     tuple


# resistor pins in the order of each symbol: M P B on SKY130, P M and the body on SG13G2
SYNTAX = {
    "sky130": Syntax(SKY130_MOS, SKY130_RESISTOR, (1, 0, 2)),
    "sg13g2": Syntax(SG13G2_MOS, SG13G2_RESISTOR, (0, 1, 2)),
}


def _number(value):
    return f"{value:.12g}"


def _line(syntax, sizing, instance):
    if instance.device == "resistor":
        resistor = sizing.resistor
        nodes = " ".join(instance.nodes[pin] for pin in syntax.pins)
        return syntax.resistor.format(name=instance.name, nodes=nodes, model=resistor["model"],
                                      w=_number(resistor["unit_w"]), l=_number(resistor["unit_l"]))
    device = sizing.devices[instance.device]
    return syntax.mos.format(name=instance.name, nodes=" ".join(instance.nodes), model=device["model"],
                             w=_number(device["w"]), l=_number(device["l"]), m=device["fingers"])


# ------------------------------------------------------------------------------
# Typed netlist
# ------------------------------------------------------------------------------

def netlist(sizing):
    if not isinstance(sizing, Sizing):
        sizing = load(sizing)
    if sizing.kit not in SYNTAX:
        raise SchematicError(f"{sizing.path}: no netlist syntax for kit {sizing.kit!r}")
    check(sizing)
    syntax = SYNTAX[sizing.kit]

    lines = [
        f"* {SUBCKT}    typed netlist of {Path(sizing.path).name}, {sizing.kit}",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
    ]
    lines += [_line(syntax, sizing, instance) for instance in instances(sizing)]
    lines += [".ends", ""]
    return "\n".join(lines)
