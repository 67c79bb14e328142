# ------------------------------------------------------------------------------
# sizing.py    block sizing files and their Tcl view
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from meerkat_bias import kits

MODELS = {name: set(kit.drawn) for name, kit in kits.KITS.items()}

DEVICE_KEYS = {"model", "w", "l", "fingers", "series", "stacks"}

# resistor models whose cell fixes the drawn width, um
FIXED_WIDTHS = {"res_high_po_0p35": 0.35}

# trim segments, LSB first
SEGMENTS = 5

# the mirror bank's sizing holds a resistor string and no trim
BANK = "meerkat_mirrors"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Sizing:
    path: Path
    name: str
    kit: str
    vdd: float
    devices: dict
    resistor: dict
    trim: dict
    vout: float | None = None


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        text = f"{value:.6f}".rstrip("0")
        return text + "0" if text.endswith(".") else text
    return str(value)


def toml_table(name, entries):
    width = max(len(key) for key in entries)
    lines = [f"[{name}]"]
    for key, value in entries.items():
        if isinstance(value, list) and all(isinstance(item, int) for item in value):
            lines.append(f"{key:<{width}} = [{', '.join(toml_value(item) for item in value)}]")
        elif isinstance(value, list):
            lines.append(f"{key:<{width}} = [")
            for start in range(0, len(value), 8):
                lines.append("  " + ", ".join(f"{item:.6f}" for item in value[start:start + 8]) + ",")
            lines.append("]")
        else:
            lines.append(f"{key:<{width}} = {toml_value(value)}")
    return lines


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _positive(where, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} must be a number, not {value!r}")
    if integer and not isinstance(value, int):
        raise SizingError(f"{where} must be a whole number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where} must be above zero, not {value!r}")
    return value


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where} must be a whole number, not {value!r}")
    if value < 0:
        raise SizingError(f"{where} must not be below zero, not {value!r}")
    return value


def _unit_width(where, kit, model, value):
    fixed = FIXED_WIDTHS.get(model)
    if value is None:
        return fixed if fixed is not None else kits.KITS[kit].device(kits.KITS[kit].drawn[model]).width
    value = _positive(f"{where} unit_w", value)
    if fixed is not None and not math.isclose(value, fixed):
        raise SizingError(f"{where} unit_w must be {fixed:g} for {model}, whose width is fixed, not {value!r}")
    return value


def read_segments(where, value):
    if value is None:
        raise SizingError(f"{where} needs segments, the units of each trim segment LSB first")
    if not isinstance(value, list) or len(value) != SEGMENTS:
        raise SizingError(f"{where} segments must list {SEGMENTS} unit counts, LSB first, not {value!r}")
    return tuple(_positive(f"{where} segments[{index}]", units, integer=True)
                 for index, units in enumerate(value))


def _table(data, key, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise SizingError(f"{where}: missing table [{key}]")
    return table


def read_toml(path, what, error=SizingError):
    # a missing file and an unreadable one are told apart, in the caller's error
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as reason:
        raise error(f"{path}: unreadable {what} ({reason})") from None


def load(path):
    path = Path(path)
    data = read_toml(path, "sizing file")

    block = _table(data, "block", path)
    for key in ("name", "kit"):
        if not isinstance(block.get(key), str):
            raise SizingError(f"{path}: [block] needs a text {key}")
    kit = block["kit"]
    if kit not in MODELS:
        raise SizingError(f"{path}: unknown kit {kit!r}, known kits are {', '.join(sorted(MODELS))}")
    vdd = _positive(f"{path}: [block] vdd", block.get("vdd"))
    vout = block.get("vout")
    if vout is not None:
        vout = _positive(f"{path}: [block] vout", vout)

    devices = {}
    for name, device in _table(data, "device", path).items():
        where = f"{path}: [device.{name}]"
        if not isinstance(device, dict):
            raise SizingError(f"{where} must be a table")
        unknown = set(device) - DEVICE_KEYS
        if unknown:
            raise SizingError(f"{where}: unknown key {sorted(unknown)[0]!r}")
        if device.get("model") not in MODELS[kit]:
            raise SizingError(f"{where}: model {device.get('model')!r} is not a {kit} device")
        entry = {"model": device["model"]}
        entry["w"] = _positive(f"{where} w", device.get("w"))
        entry["l"] = _positive(f"{where} l", device.get("l"))
        for key in ("fingers", "series", "stacks"):
            entry[key] = _positive(f"{where} {key}", device.get(key, 1), integer=True)
        devices[name] = entry

    table = _table(data, "resistor", path)
    model = table.get("model")
    if model not in MODELS[kit]:
        raise SizingError(f"{path}: [resistor] model {model!r} is not a {kit} device")
    where = f"{path}: [resistor]"
    if block["name"] == BANK:
        resistor = {"model": model, "unit_l": _positive(f"{where} unit_l", table.get("unit_l")),
                    "unit_w": _unit_width(where, kit, model, table.get("unit_w"))}
        for key in ("upper_units", "lower_units", "dummies"):
            resistor[key] = _positive(f"{where} {key}", table.get(key), integer=True)
        return Sizing(path, block["name"], kit, vdd, devices, resistor, {}, vout)

    resistor = {
        "model":              model,
        "unit_l":             _positive(f"{where} unit_l", table.get("unit_l")),
        "unit_w":             _unit_width(where, kit, model, table.get("unit_w")),
        "r0_units":           _positive(f"{where} r0_units", table.get("r0_units"), integer=True),
        "degeneration_units": _count(f"{where} degeneration_units", table.get("degeneration_units", 0)),
    }

    trim = _table(data, "trim", path)
    nominal = trim.get("nominal_code")
    if isinstance(nominal, bool) or not isinstance(nominal, int) or not 0 <= nominal <= 31:
        raise SizingError(f"{path}: [trim] nominal_code must be a code 0 to 31")
    trim = {"nominal_code": nominal,
            "target_ua":    _positive(f"{path}: [trim] target_ua", trim.get("target_ua")),
            "segments":     read_segments(f"{path}: [trim]", trim.get("segments"))}

    return Sizing(path, block["name"], kit, vdd, devices, resistor, trim, vout)


# ------------------------------------------------------------------------------
# Tcl view
# ------------------------------------------------------------------------------

def _tcl_value(value):
    # floats as the typed netlist writes them, so 20.0 reaches xschem as 20
    if isinstance(value, float):
        return f"{value:.12g}"
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(_tcl_value(item) for item in value) + "}"
    return str(value)


def tcl(sizing):
    pairs = [("block.name", sizing.name), ("block.kit", sizing.kit), ("block.vdd", sizing.vdd)]
    if sizing.vout is not None:
        pairs.append(("block.vout", sizing.vout))
    for name, device in sorted(sizing.devices.items()):
        pairs += [(f"{name}.{key}", value) for key, value in device.items()]
    pairs += [(f"resistor.{key}", value) for key, value in sizing.resistor.items()]
    pairs += [(f"trim.{key}", value) for key, value in sizing.trim.items()]

    width = max(len(key) for key, _ in pairs)
    lines = [
        "# ------------------------------------------------------------------------------",
        f"# sizing.tcl    generated from {sizing.path.name} by meerkat_bias.sizing",
        "# ------------------------------------------------------------------------------",
        "",
        "array set ::sz {",
    ]
    lines += [f"    {key:<{width}}  {_tcl_value(value)}" for key, value in pairs]
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.sizing")
    parser.add_argument("command", choices=["tcl"])
    parser.add_argument("sizing", metavar="SIZING_TOML")
    parser.add_argument("-o", "--output", metavar="FILE")
    args = parser.parse_args(argv)

    try:
        text = tcl(load(args.sizing))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
