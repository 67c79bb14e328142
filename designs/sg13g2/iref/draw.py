# ------------------------------------------------------------------------------
# draw.py    SG13G2 meerkat_iref schematic from the typed topology
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from meerkat_bias import kits
from meerkat_bias.schematic import SchematicError, check, instances
from meerkat_bias.sizing import SizingError, load

HERE    = Path(__file__).resolve().parent
SIZING  = HERE / "sizing.toml"
OUTPUT  = HERE / "meerkat_iref.sch"
LIBRARY = "sg13g2_pr"

# pin offsets of the kit symbols, in the node order of schematic.instances()
MOS_PINS = {
    "n": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "p": ((20, 30), (-20, 0), (20, -30), (20, 0)),
}
RESISTOR_PINS = ((0, -30), (0, 30))

GROUPS = {
    "XMP1":  "I1 generator",
    "XMPB1": "I2 generator",
    "XM6":   "Translinear loop",
    "XMPO":  "Output and start-up",
    "XXR0":  "Resistor and trim",
}

COLUMN  = 250
ROW     = 200
PER_ROW = 8
BAND    = 120

INDEXED = re.compile(r"^(.*)\[(\d+)\]$")


# ------------------------------------------------------------------------------
# Bus instances
# ------------------------------------------------------------------------------

def _groups(rows):
    # the elements of NAME[N-1:0], upper index first, as xschem expands them
    groups = {}
    for row in rows:
        match = INDEXED.match(row.name)
        base = match.group(1) if match else row.name
        groups.setdefault(base, []).append(row)

    for base, members in groups.items():
        if len(members) > 1:
            indices = [int(INDEXED.match(member.name).group(2)) for member in members]
            if indices != list(reversed(range(len(members)))):
                raise SchematicError(f"{base}: elements {indices} are not N-1 down to 0")
    return groups


def _label(nets):
    if len(set(nets)) == 1:
        return nets[0]

    # runs of one indexed net in steps of one become net[a:b]
    parts = []
    for net in nets:
        match = INDEXED.match(net)
        if not match:
            parts.append([net, None, None])
            continue
        base, index = match.group(1), int(match.group(2))
        if parts and parts[-1][0] == base and parts[-1][1] is not None:
            first, last = parts[-1][1], parts[-1][2]
            step = index - last
            if abs(step) == 1 and (first == last or step == (last - first) // abs(last - first)):
                parts[-1][2] = index
                continue
        parts.append([base, index, index])
    return ",".join(base if first is None else f"{base}[{first}:{last}]" for base, first, last in parts)


def _name(base, members):
    # the typed names carry the spiceprefix X
    name = base[1:]
    return f"{name}[{len(members) - 1}:0]" if len(members) > 1 else name


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, symbol, number, net, x, y):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")

    def mos(self, sizing, base, members, x, y):
        key = members[0].device
        model = sizing.devices[key]["model"]
        kit = kits.get(sizing.kit)
        polarity = kit.mos[kit.drawn[model]].polarity
        self.lines += [
            f"C {{{LIBRARY}/{model}.sym}} {x} {y} 0 0 {{name={_name(base, members)}",
            f'w="tcleval($::sz({key}.w)u)"',
            f'l="tcleval($::sz({key}.l)u)"',
            "ng=1",
            f'm="tcleval($::sz({key}.fingers))"',
            f"model={model}",
            "spiceprefix=X",
            "}",
        ]
        for pin, (dx, dy) in enumerate(MOS_PINS[polarity]):
            nets = [member.nodes[pin] for member in members]
            self.label(_label(nets), x + dx, y + dy, right=dx > 0)

    def resistor(self, sizing, base, members, x, y):
        model = sizing.resistor["model"]
        bodies = {member.nodes[2] for member in members}
        if len(bodies) != 1:
            raise SchematicError(f"{base}: resistor bodies on {sorted(bodies)}, the symbol takes one")
        self.lines += [
            f"C {{{LIBRARY}/{model}.sym}} {x} {y} 0 0 {{name={_name(base, members)}",
            'w="tcleval($::sz(resistor.unit_w)u)"',
            'l="tcleval($::sz(resistor.unit_l)u)"',
            f"model={model}",
            f"body={bodies.pop()}",
            "spiceprefix=X",
            "b=0",
            "m=1",
            "}",
        ]
        for pin, (dx, dy) in enumerate(RESISTOR_PINS):
            nets = [member.nodes[pin] for member in members]
            self.label(_label(nets), x + dx, y + dy, right=False)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def draw(sizing):
    check(sizing)
    drawing = Drawing()
    drawing.text("meerkat_iref    1 uA translinear current reference, SG13G2", 0, -520, 0.6)
    drawing.text("Written by designs/sg13g2/iref/draw.py from meerkat_bias.schematic. "
                 "Do not edit, run draw.py again.", 0, -470, 0.3)
    drawing.text("Sizes come from sizing.toml through the Tcl array ::sz.", 0, -440, 0.3)

    # ports
    for number, (symbol, net) in enumerate((("iopin.sym", "vdd"), ("iopin.sym", "vss"),
                                            ("iopin.sym", "iout"), ("ipin.sym", "trim[4:0]")), start=1):
        drawing.pin(symbol, number, net, 0, -400 + 30 * number)

    # devices, a band of rows for each group
    y = None
    column = 0
    for base, members in _groups(instances(sizing)).items():
        if base in GROUPS:
            y = -150 if y is None else y + ROW + BAND
            column = 0
            drawing.text(GROUPS[base], 0, y - 90, 0.4)
        elif y is None:
            raise SchematicError(f"{base} comes before the first group")
        elif column == PER_ROW:
            y += ROW
            column = 0
        x = 100 + column * COLUMN
        if members[0].device == "resistor":
            drawing.resistor(sizing, base, members, x, y)
        else:
            drawing.mos(sizing, base, members, x, y)
        column += 1

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + drawing.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="draw.py", description="Write the SG13G2 meerkat_iref schematic.")
    parser.add_argument("sizing", nargs="?", default=str(SIZING), metavar="SIZING_TOML")
    parser.add_argument("-o", "--output", default=str(OUTPUT), metavar="SCH")
    args = parser.parse_args(argv)

    try:
        sizing = load(args.sizing)
        if sizing.kit != "sg13g2":
            raise SchematicError(f"{args.sizing}: kit {sizing.kit!r}, draw.py draws sg13g2 only")
        text = draw(sizing)
    except (SizingError, SchematicError) as error:
        print(f"draw.py: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
