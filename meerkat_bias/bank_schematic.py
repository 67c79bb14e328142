# ------------------------------------------------------------------------------
# bank_schematic.py    types the bank's xschem schematic out of its sizing
# ------------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from meerkat_bias import mirrors

SYMBOL = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=iin dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=tail dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=load_a dir=out}
B 5 117.5 37.5 122.5 42.5 {name=load_b dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.25 0.25 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {iin} -95 -5 0 0 0.2 0.2 {}
T {tail} 60 -45 0 0 0.2 0.2 {}
T {load_a} 45 -5 0 0 0.2 0.2 {}
T {load_b} 45 35 0 0 0.2 0.2 {}
"""

PINS = (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "iin"), ("opin", "tail"), ("opin", "load_a"), ("opin", "load_b"))


# ------------------------------------------------------------------------------
# Kit symbols
# ------------------------------------------------------------------------------
# Each kit's own symbols: the instance attributes, and the offsets of the MOS
# pins (drain, gate, source, body) and of the resistor's two ends and body.

@dataclass(frozen=True)
class Symbols:
    library:  str
    title:    str
    mos:      str
    resistor: str
    mos_pins: dict
    body_pin: tuple


SKY130 = Symbols(
    library  = "sky130_fd_pr",
    title    = "SKY130",
    mos      = "W={w}\nL={l}\nnf=1\nmult=1\nmodel={model}\nspiceprefix=X\n",
    resistor = "L={l}\nmodel={model}\nspiceprefix=X\nmult=1",
    mos_pins = {"n": ((20, -30), (-20, 0), (20, 30), (20, 0)), "p": ((20, 30), (-20, 0), (20, -30), (20, 0))},
    body_pin = (-20, 0),
)

SG13G2 = Symbols(
    library  = "sg13g2_pr",
    title    = "SG13G2",
    mos      = "w={w}u\nl={l}u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n",
    resistor = "w={width}u\nl={l}u\nmodel={model}\nbody=vss\nspiceprefix=X\nb=0\nm=1",
    mos_pins = {"n": ((20, -30), (-20, 0), (20, 30), (20, 0)), "p": ((20, 30), (-20, 0), (20, -30), (20, 0))},
    body_pin = None,
)

SYMBOLS = {"sky130": SKY130, "sg13g2": SG13G2}

# columns of the drawing, by the first letters of the device groups
COLUMNS = (("Input and copy", ("mi", "mci", "mt", "mct")), ("Loads", ("ma", "mca", "mb", "mcb")),
           ("pMOS tail mirror", ("mpd", "mpcd", "mpo", "mpco", "mxd", "mkd", "mxt", "mkt")),
           ("Regulators", ("mic", "mfc", "mlc", "moc", "msc", "mqc", "mia", "mfa", "mla", "moa", "msa", "mqa",
                           "mib", "mfb", "mlb", "mob", "msb", "mqb")),
           ("Dummies", ("mdn", "mdc", "mdp", "mdpc")))
PITCH = 180
COLUMN = 500


class Schematic:
    def __init__(self, symbols):
        self.symbols = symbols
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, text, x, y, size):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, flip, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, size, name, x, y, nets):
        count = size["fingers"]
        instance = f"{name}[{count - 1}:0]" if count > 1 else name
        model = size["model"]
        attributes = self.symbols.mos.format(w=f"{size['w']:g}", l=f"{size['l']:g}", model=model)
        self.lines.append(f"C {{{self.symbols.library}/{model}.sym}} {x} {y} 0 0 {{name={instance}\n{attributes}}}")
        polarity = "p" if "pfet" in model or "pmos" in model else "n"
        for (dx, dy), net in zip(self.symbols.mos_pins[polarity], nets):
            self.label(x + dx, y + dy, int(dx > 0), net)

    def resistor(self, resistor, name, count, x, y, top, bottom):
        instance = f"{name}[{count - 1}:0]" if count > 1 else name
        attributes = self.symbols.resistor.format(l=f"{resistor['unit_l']:g}", model=resistor["model"],
                                                  width=f"{resistor.get('unit_w', 0):g}")
        self.lines.append(f"C {{{self.symbols.library}/{resistor['model']}.sym}} {x} {y} 0 0 "
                          f"{{name={instance}\n{attributes}}}")
        self.label(x, y - 30, 0, top)
        self.label(x, y + 30, 0, bottom)
        if self.symbols.body_pin:
            self.label(x + self.symbols.body_pin[0], y + self.symbols.body_pin[1], 0, "vss")


def chain(start, end, prefix, count):
    # nets of count units in series from start to end
    if count == 1:
        return start, end
    inner = f"{prefix}[1:{count - 1}]"
    return f"{start},{inner}", f"{inner},{end}"


def schematic(sizing):
    kit = sizing["block"]["kit"]
    if kit not in SYMBOLS:
        raise KeyError(f"no symbols for kit {kit!r}")
    devices, resistor = sizing["device"], sizing["resistor"]
    topology = mirrors.topology(sizing)
    drawing = Schematic(SYMBOLS[kit])

    # titles and pins
    drawing.text(f"meerkat_mirrors    amplifier bias mirror bank, {SYMBOLS[kit].title}", 0, -520, 0.6)
    drawing.text("Typed out by meerkat_bias.bank_schematic from sizing.toml; change the sizing and rerun.",
                 0, -470, 0.3)
    for index, (symbol, net) in enumerate(PINS):
        drawing.lines.append(f"C {{{symbol}.sym}} 0 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # input string, tapped at cg
    drawing.resistor(resistor, "RU", resistor["upper_units"], 100, -200,
                     *chain("iin", "cg", "ru", resistor["upper_units"]))
    drawing.resistor(resistor, "RL", resistor["lower_units"], 100, -50,
                     *chain("cg", "ng", "rl", resistor["lower_units"]))
    drawing.resistor(resistor, "RD", resistor["dummies"], 100, 100, "vss", "vss")

    # device groups in columns
    placed = set()
    for column, (title, names) in enumerate(COLUMNS, start=1):
        drawing.text(title, column * COLUMN, -380, 0.4)
        row = 0
        for key in names:
            if key in topology:
                drawing.mos(devices[key], key.upper(), column * COLUMN + 100, -250 + row * PITCH, topology[key])
                placed.add(key)
                row += 1
    missing = sorted(set(topology) - placed)
    if missing:
        raise KeyError(f"no column for device groups {missing}")
    return "\n".join(drawing.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.bank_schematic")
    parser.add_argument("sizing", help="designs/KIT/mirrors/sizing.toml")
    parser.add_argument("-o", "--output", help="schematic, default meerkat_mirrors.sch beside the sizing; "
                                                "the symbol goes beside it")
    args = parser.parse_args(argv)
    output = Path(args.output) if args.output else Path(args.sizing).with_name("meerkat_mirrors.sch")

    try:
        with open(args.sizing, "rb") as handle:
            text = schematic(tomllib.load(handle))
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"bank_schematic: {args.sizing}: {error!r}", file=sys.stderr)
        return 1

    output.write_text(text)
    output.with_suffix(".sym").write_text(SYMBOL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
