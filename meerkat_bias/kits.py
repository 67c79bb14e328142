# ------------------------------------------------------------------------------
# kits.py    process kit facts for sizing and simulation
# ------------------------------------------------------------------------------

import hashlib
import math
import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name:     str
    polarity: str
    cell:     str
    probe:    str
    unit:     str
    width:    float
    lengths:  tuple


@dataclass(frozen=True)
class Resistor:
    name:    str
    cell:    str
    unit:    str
    width:   float
    lengths: tuple


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    lines:   tuple


@dataclass(frozen=True)
class Kit:
    name:        str
    pdk:         str
    signoff_kit: str
    vdd:         float
    mos:         dict
    resistors:   dict
    corners:     dict
    init:        tuple
    model_files: tuple
    vds:         tuple
    vsb:         tuple
    vgs_step:    float
    drawn:       dict
    tolerated:   tuple = ()

    def table_device(self, cell_name, width):
        # the table of the same cell whose width is nearest on a log scale, wider on a tie
        matches = [mos for mos in self.mos.values() if mos.name == cell_name or mos.name.startswith(cell_name + "_w")]
        if not matches:
            raise KitError(f"{self.name} has no MOS device {cell_name!r}")
        return min(matches, key=lambda mos: (abs(math.log(mos.width / width)), -mos.width)).name

    def device(self, name):
        if name in self.mos:
            return self.mos[name]
        if name in self.resistors:
            return self.resistors[name]
        known = ", ".join(sorted(self.mos) + sorted(self.resistors))
        raise KitError(f"{self.name} has no device {name!r}, its devices are {known}")

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"{self.name} has no corner {name!r}, its corners are {', '.join(self.corners)}")
        return self.corners[name]


# ------------------------------------------------------------------------------
# SKY130
# ------------------------------------------------------------------------------
# Corners use the combined model library, which is the one signoff simulates.
# Its ll and hh sections are the typical devices with low and high resistors
# and capacitors, the res_low and res_high corners of the specification; sf
# and fs serve the mirror bank.

SKY130_LIB = "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
SKY130_LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 15.0, 20.0)


# ------------------------------------------------------------------------------
# Other finger widths
# ------------------------------------------------------------------------------
# The SKY130 models are binned by finger width, and narrow fingers have their
# own threshold on both kits, so a finger width that the design draws gets a
# table of its own instead of a scaled copy. The 8 um pfet_01v8 finger sits
# about 40 mV of VSG from the 2 um one at 0.26 uA. SKY130 has no 0.42 um
# table, because its ss model of that width at L = 20 um stops on a negative
# pclm.

def finger(mos, width):
    label = f"{width:g}".replace(".", "p")
    return Mos(f"{mos.name}_w{label}", mos.polarity, mos.cell, mos.probe, mos.unit, width, mos.lengths)


def with_fingers(devices, widths):
    table = {}
    for mos in devices:
        table[mos.name] = mos
        for width in widths.get(mos.name, ()):
            variant = finger(mos, width)
            table[variant.name] = variant
    return table


SKY130 = Kit(
    name        = "sky130",
    pdk         = "sky130A",
    signoff_kit = "sky130",
    vdd         = 1.8,
    mos = with_fingers((
        Mos("nfet_01v8", "n", "sky130_fd_pr__nfet_01v8",
            "@m.{instance}.msky130_fd_pr__nfet_01v8", "", 2.0, SKY130_LENGTHS),
        Mos("pfet_01v8", "p", "sky130_fd_pr__pfet_01v8",
            "@m.{instance}.msky130_fd_pr__pfet_01v8", "", 2.0, SKY130_LENGTHS),
    ), {"nfet_01v8": (0.5, 1.0), "pfet_01v8": (8.0,)}),
    resistors = {
        "res_xhigh_po":   Resistor("res_xhigh_po", "sky130_fd_pr__res_xhigh_po", "", 0.35, (5.0, 20.0)),
        "res_high_po":    Resistor("res_high_po", "sky130_fd_pr__res_high_po", "", 0.35, (5.0, 20.0)),
        "res_generic_nd": Resistor("res_generic_nd", "sky130_fd_pr__res_generic_nd", "", 1.0, (5.0, 20.0)),
    },
    corners = {
        "tt":       Corner("tt", "tt", "typical", (f".lib {SKY130_LIB} tt",)),
        "ss":       Corner("ss", "ss", "typical", (f".lib {SKY130_LIB} ss",)),
        "ff":       Corner("ff", "ff", "typical", (f".lib {SKY130_LIB} ff",)),
        "sf":       Corner("sf", "sf", "typical", (f".lib {SKY130_LIB} sf",)),
        "fs":       Corner("fs", "fs", "typical", (f".lib {SKY130_LIB} fs",)),
        "res_low":  Corner("res_low", "tt", "low", (f".lib {SKY130_LIB} ll",)),
        "res_high": Corner("res_high", "tt", "high", (f".lib {SKY130_LIB} hh",)),
    },
    init = (),
    model_files = (
        "sky130A/libs.tech/combined/sky130.lib.spice",
        "sky130A/libs.tech/combined/continuous/*.spice",
        "sky130A/libs.tech/combined/corners/*.spice",
        "sky130A/libs.tech/combined/corners/*/*.spice",
        "sky130A/libs.tech/combined/rescap/*.spice",
    ),
    vds      = (0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.8),
    vsb      = (0.0, 0.2, 0.4),
    vgs_step = 0.01,

    # drawn model names against their table devices; the resistor table holds
    # the body at the drawn width
    drawn = {
        "nfet_01v8":        "nfet_01v8",
        "pfet_01v8":        "pfet_01v8",
        "res_high_po_0p35": "res_high_po",
    },

    # ngspice's R model has no tref, so the diffusion resistors take their
    # tc1 and tc2 about TNOM (27 C) instead of 30 C; the tables record that
    tolerated = (
        r"Warning: Model issue on line \d+ :\n\s*\.model \w+ r [^\n]*\n"
        r"\s*unrecognized parameter \(tref\) - ignored\n",
    ),
)

# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------
# The MOS and resistor models are Verilog-A, compiled to OSDI; ngspice must
# load them before it reads a deck, so they go into the run folder's
# .spiceinit. psp103_nqs is loaded too, because the MOS library names its
# RF models and ngspice warns without it.

SG13G2_MODELS = "{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_OSDI = "{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
SG13G2_LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 15.0, 20.0)


def _sg13g2_corner(name, mos, res, process, res_label):
    return Corner(name, process, res_label, (
        f".lib {SG13G2_MODELS}/cornerMOSlv.lib {mos}",
        f".lib {SG13G2_MODELS}/cornerRES.lib {res}",
    ))


SG13G2 = Kit(
    name        = "sg13g2",
    pdk         = "ihp-sg13g2",
    signoff_kit = "ihp-sg13g2",
    vdd         = 1.2,
    mos = with_fingers((
        Mos("sg13_lv_nmos", "n", "sg13_lv_nmos",
            "@n.{instance}.nsg13_lv_nmos", "u", 2.0, SG13G2_LENGTHS),
        Mos("sg13_lv_pmos", "p", "sg13_lv_pmos",
            "@n.{instance}.nsg13_lv_pmos", "u", 2.0, SG13G2_LENGTHS),
    ), {"sg13_lv_nmos": (0.5, 1.0), "sg13_lv_pmos": (0.5, 1.0)}),
    resistors = {
        "rppd": Resistor("rppd", "rppd", "u", 1.0, (5.0, 20.0)),
    },
    corners = {
        "tt":      _sg13g2_corner("tt", "mos_tt", "res_typ", "tt", "typical"),
        "ss":      _sg13g2_corner("ss", "mos_ss", "res_typ", "ss", "typical"),
        "ff":      _sg13g2_corner("ff", "mos_ff", "res_typ", "ff", "typical"),
        "sf":      _sg13g2_corner("sf", "mos_sf", "res_typ", "sf", "typical"),
        "fs":      _sg13g2_corner("fs", "mos_fs", "res_typ", "fs", "typical"),
        "res_bcs": _sg13g2_corner("res_bcs", "mos_tt", "res_bcs", "tt", "bcs"),
        "res_wcs": _sg13g2_corner("res_wcs", "mos_tt", "res_wcs", "tt", "wcs"),
    },
    init = (
        f"osdi '{SG13G2_OSDI}/psp103.osdi'",
        f"osdi '{SG13G2_OSDI}/psp103_nqs.osdi'",
        f"osdi '{SG13G2_OSDI}/r3_cmc.osdi'",
    ),
    model_files = (
        "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
        "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
        "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib",
        "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib",
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
    ),
    vds      = (0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2),
    vsb      = (0.0, 0.2, 0.4),
    vgs_step = 0.01,
    drawn = {
        "sg13_lv_nmos": "sg13_lv_nmos",
        "sg13_lv_pmos": "sg13_lv_pmos",
        "rppd":         "rppd",
    },
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def get(name):
    if isinstance(name, Kit):
        return name
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, the kits are {', '.join(KITS)}")
    return KITS[name]


def by_pdk(pdk):
    for kit in KITS.values():
        if kit.pdk == pdk:
            return kit
    known = ", ".join(kit.pdk for kit in KITS.values())
    raise KitError(f"no kit is installed as PDK {pdk!r}, the PDKs are {known}")


def pdk_root(root=None):
    return Path(root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def model_lines(kit, corner, root=None):
    kit = get(kit)
    return [line.format(pdk_root=pdk_root(root)) for line in kit.corner(corner).lines]


def init_lines(kit, root=None):
    kit = get(kit)
    return [line.format(pdk_root=pdk_root(root)) for line in kit.init]


def model_files(kit, root=None):
    kit = get(kit)
    base = pdk_root(root)
    files = []
    for pattern in kit.model_files:
        found = sorted(path for path in base.glob(pattern) if path.is_file())
        if not found:
            raise KitError(f"{kit.name}: model file {base / pattern} is missing (PDK_ROOT is {base})")
        files += found
    return files


def model_hash(kit, root=None):
    kit = get(kit)
    base = pdk_root(root)
    digest = hashlib.sha256()
    for path in model_files(kit, root):
        digest.update(str(path.relative_to(base)).encode())
        digest.update(b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Corner library
# ------------------------------------------------------------------------------
# The CACE testbenches read their models as .lib FILE CORNER, with the
# specification's corner names, from this library.

def corner_library(kit, root=None, command=None):
    kit = get(kit)
    lines = [f"* corners.lib    {kit.name} corners by the specification's names",
             "* " + "-" * 78]
    if command:
        lines.append(f"* Generated by {command}")
        lines.append("* from meerkat_bias.kits. Remake it there, never edit it here.")
    for name in kit.corners:
        lines += ["", f".lib {name}", *model_lines(kit, name, root), f".endl {name}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.kits",
                                     description="Kit files for the benches.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    corners = commands.add_parser("corners", help="write the corner library of a kit")
    corners.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    corners.add_argument("-o", "--output", metavar="FILE", required=True, help="library to write")
    args = parser.parse_args(argv)

    output = Path(args.output)
    command = f"python3 -m meerkat_bias.kits corners {args.kit} -o {args.output}"
    try:
        text = corner_library(args.kit, command=command)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except KitError as error:
        print(f"kits corners: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"kits corners: {output}: cannot write ({error.strerror or error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
