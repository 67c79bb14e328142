# ------------------------------------------------------------------------------
# write_schematic.py    types out meerkat_mirrors.sch from sizing.toml
# ------------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent

# unit groups: sizing key, instance name, column, row, drain gate source body
MOS = (
    ("mci",  "MCI",  300,  100,  ("ng", "cg", "ni", "vss")),
    ("mi",   "MI",   300,  260,  ("ni", "ng", "vss", "vss")),
    ("mct",  "MCT",  600,  100,  ("pg", "cg", "nt", "vss")),
    ("mt",   "MT",   600,  260,  ("nt", "ng", "vss", "vss")),
    ("mca",  "MCA",  1000, 100,  ("load_a", "cg", "na", "vss")),
    ("ma",   "MA",   1000, 260,  ("na", "ng", "vss", "vss")),
    ("mcb",  "MCB",  1300, 100,  ("load_b", "cg", "nb", "vss")),
    ("mb",   "MB",   1300, 260,  ("nb", "ng", "vss", "vss")),
    ("mpd",  "MPD",  1800, -200, ("pd", "pg", "vdd", "vdd")),
    ("mpcd", "MPCD", 1800, -40,  ("pg", "pg", "pd", "vdd")),
    ("mpo",  "MPO",  2100, -200, ("po", "pg", "vdd", "vdd")),
    ("mpco", "MPCO", 2100, -40,  ("tail", "pg", "po", "vdd")),
    ("mdc",  "MDC",  2600, 100,  ("vss", "vss", "vss", "vss")),
    ("mdn",  "MDN",  2600, 260,  ("vss", "ng", "vss", "vss")),
    ("mdp",  "MDP",  2600, -200, ("vdd", "pg", "vdd", "vdd")),
    ("mdpc", "MDPC", 2600, -40,  ("vdd", "vdd", "vdd", "vdd")),
)

TITLES = (("Input", 0), ("Tail copy", 500), ("Loads", 900), ("pMOS tail mirror", 1700), ("Dummies", 2500))
PINS   = (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "iin"), ("opin", "tail"), ("opin", "load_a"), ("opin", "load_b"))


class Schematic:
    def __init__(self):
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
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={instance}\n"
                          f"W={size['w']:g}\nL={size['l']:g}\nnf=1\nmult=1\nmodel={model}\nspiceprefix=X\n}}")

        # nMOS drain and pMOS source sit at the top pin
        drain, gate, source, body = nets
        top, bottom = (drain, source) if model.startswith("n") else (source, drain)
        self.label(x + 20, y - 30, 1, top)
        self.label(x - 20, y, 0, gate)
        self.label(x + 20, y + 30, 1, bottom)
        self.label(x + 20, y, 1, body)

    def resistor(self, resistor, name, count, x, y, top, bottom):
        instance = f"{name}[{count - 1}:0]" if count > 1 else name
        self.lines.append(f"C {{sky130_fd_pr/{resistor['model']}.sym}} {x} {y} 0 0 {{name={instance}\n"
                          f"L={resistor['unit_l']:g}\nmodel={resistor['model']}\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, 0, top)
        self.label(x, y + 30, 0, bottom)
        self.label(x - 20, y, 0, "vss")


def chain(start, end, prefix, count):
    # nets of count units in series from start to end
    if count == 1:
        return start, end
    inner = f"{prefix}[1:{count - 1}]"
    return f"{start},{inner}", f"{inner},{end}"


def schematic(sizing):
    devices, resistor = sizing["device"], sizing["resistor"]
    drawing = Schematic()

    # titles and pins
    drawing.text("meerkat_mirrors    amplifier bias mirror bank, SKY130", 0, -520, 0.6)
    drawing.text("Typed out by write_schematic.py from sizing.toml; change the sizing and rerun.", 0, -470, 0.3)
    for text, x in TITLES:
        drawing.text(text, x, -380, 0.4)
    for index, (symbol, net) in enumerate(PINS):
        drawing.lines.append(f"C {{{symbol}.sym}} 0 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # input resistor, tapped at cg
    drawing.resistor(resistor, "RU", resistor["upper_units"], 100, -200, *chain("iin", "cg", "ru", resistor["upper_units"]))
    drawing.resistor(resistor, "RL", resistor["lower_units"], 100, -50, *chain("cg", "ng", "rl", resistor["lower_units"]))

    # units and cascodes
    for key, name, x, y, nets in MOS:
        drawing.mos(devices[key], name, x, y, nets)

    drawing.resistor(resistor, "RD", resistor["dummies"], 2900, -200, "vss", "vss")
    return "\n".join(drawing.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 designs/sky130/mirrors/write_schematic.py")
    parser.add_argument("sizing", nargs="?", default=HERE / "sizing.toml")
    parser.add_argument("-o", "--output", default=HERE / "meerkat_mirrors.sch")
    args = parser.parse_args(argv)

    try:
        with open(args.sizing, "rb") as handle:
            text = schematic(tomllib.load(handle))
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"write_schematic: {args.sizing}: {error!r}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
