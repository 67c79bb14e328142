# ------------------------------------------------------------------------------
# bench.py    signoff bench decks and their post-processors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from meerkat_bias.kits import KITS
from meerkat_bias.trim import CODES, RULE, TrimError, calibrate, load_law, trim_figures, write_whole

SWEEP_NAME = "trim_sweep.txt"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------

def _parse_code(token):
    try:
        return int(token)
    except ValueError:
        pass

    # ngspice may print the code as a float such as 1.200000e+01
    number = float(token)
    if not number.is_integer():
        raise ValueError(token)
    return int(number)


def read_sweep(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BenchError(f"{path}: sweep file not found") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: sweep file is not text") from None
    except OSError as error:
        raise BenchError(f"{path}: cannot read sweep file ({error.strerror or error})") from None

    outputs = {}
    lines = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith(("*", "#")):
            continue

        fields = stripped.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'code iout_ua', got {line!r}")
        try:
            code = _parse_code(fields[0])
            output = float(fields[1])
        except (ValueError, OverflowError):
            raise BenchError(f"{path}:{number}: expected 'code iout_ua', got {line!r}") from None

        if not 0 <= code < CODES:
            raise BenchError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        if code in outputs:
            raise BenchError(f"{path}:{number}: code {code} already given on line {lines[code]}")
        if not math.isfinite(output) or output <= 0:
            raise BenchError(f"{path}:{number}: output {fields[1]} at code {code} is not a positive current")
        outputs[code] = output
        lines[code] = number

    missing = [code for code in range(CODES) if code not in outputs]
    if missing:
        raise BenchError(f"{path}: no output for code {', '.join(str(code) for code in missing)}")

    return [outputs[code] for code in range(CODES)]


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def trim_bench(sizing, sweep):
    trim_law = load_law(sizing)
    outputs = read_sweep(sweep)
    figures = trim_figures(outputs, trim_law.nominal_code)

    untrimmed = outputs[trim_law.nominal_code]
    result = calibrate(untrimmed, trim_law.target_ua, trim_law.law)

    return [
        ("iout_untrimmed_ua", untrimmed),
        ("reach_low_pct",     figures["reach_low_pct"]),
        ("reach_high_pct",    figures["reach_high_pct"]),
        ("step_max_pct",      figures["step_max_pct"]),
        ("trim_code",         result.code),
        ("trim_clamped",      int(result.clamped)),
        ("iout_trimmed_ua",   outputs[result.code]),
    ]


def _run_trim(args):
    if args.sweep is not None:
        sweep = Path(args.sweep)
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set and no --sweep was given")
        sweep = Path(folder) / SWEEP_NAME
    return trim_bench(args.sizing, sweep)


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------
# The decks of every kit are filled in from the templates of benches/iref. A
# template names its kit as {{kit}} and holds a line {{nodeset}}, which takes
# the one .nodeset line of benches/KIT/iref/nodeset.sp. A restart template
# also holds a line {{offstate}}, the .ic line of benches/KIT/iref/offstate.sp.

TEMPLATES = Path("benches") / "iref"
FIELD     = re.compile(r"\{\{([^{}]*)\}\}")
NODESET   = re.compile(r"\.nodeset( v\(x1\.[a-z0-9_]+\)=-?\d+(\.\d+)?)+")
OFFSTATE  = re.compile(r"\.ic( v\(x1\.[a-z0-9_]+\)=(0|\{vdd\}))+")


def _text(path, what):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: unreadable {what} ({error})") from None


def _one_line(kit, name, pattern, expected, root):
    path = Path(root) / "benches" / kit / "iref" / f"{name}.sp"
    text = _text(path, f"{name} file")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} lines besides comments, expected one {expected.split()[0]} line")
    if not pattern.fullmatch(lines[0]):
        raise BenchError(f"{path}: expected {expected}, got {lines[0]!r}")
    return lines[0]


def nodeset(kit, root="."):
    return _one_line(kit, "nodeset", NODESET, ".nodeset v(x1.NET)=VOLTS ...", root)


def offstate(kit, root="."):
    return _one_line(kit, "offstate", OFFSTATE, ".ic v(x1.NET)=0 or {vdd} ...", root)


def deck(kit, name, root="."):
    if kit not in KITS:
        raise BenchError(f"unknown kit {kit!r}, known kits are {', '.join(sorted(KITS))}")
    template = TEMPLATES / f"{name}.sp"
    text = _text(Path(root) / template, "bench template")

    used = set(FIELD.findall(text))
    unknown = sorted(used - {"kit", "nodeset", "offstate"})
    if unknown:
        raise BenchError(f"{template}: unknown field {{{{{unknown[0]}}}}}")
    fields = {"kit": kit, "nodeset": nodeset(kit, root)}
    if text.count("{{nodeset}}") != 1 or "{{nodeset}}" not in text.split("\n"):
        raise BenchError(f"{template}: expected one line {{{{nodeset}}}}")
    if "offstate" in used:
        fields["offstate"] = offstate(kit, root)
        if text.count("{{offstate}}") != 1 or "{{offstate}}" not in text.split("\n"):
            raise BenchError(f"{template}: expected one line {{{{offstate}}}}")

    lines = FIELD.sub(lambda match: fields[match.group(1)], text).split("\n")
    if len(lines) < 2 or not lines[0].startswith("* ") or lines[1] != RULE:
        raise BenchError(f"{template}: expected a title line and a rule")
    note = [f"* Generated by python3 -m meerkat_bias.bench deck {kit} {name}",
            f"* from {template}. Remake it there, never edit it here."]
    return "\n".join([*lines[:2], *note, *lines[2:]])


def _run_deck(args):
    text = deck(args.kit, args.name)
    output = Path(args.output)

    try:
        write_whole(output, text)
    except OSError as error:
        raise BenchError(f"{output}: cannot write ({error.strerror or error})") from None
    return []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.bench",
        description="Fill in the signoff bench decks and reduce their output to figures.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    trim = benches.add_parser("trim", help="trim reach, step and one-point calibration")
    trim.add_argument("sizing", metavar="SIZING_TOML", help="sizing file with the [trim] table")
    trim.add_argument("--sweep", metavar="FILE",
                      help=f"sweep file, default $SIGNOFF_DIR/{SWEEP_NAME}")
    trim.set_defaults(run=_run_trim)

    filled = benches.add_parser("deck", help="fill in a bench template for a kit")
    filled.add_argument("kit", metavar="KIT", help="kit of the deck, sky130 or sg13g2")
    filled.add_argument("name", metavar="NAME", help=f"template name, {TEMPLATES}/NAME.sp")
    filled.add_argument("-o", "--output", metavar="FILE", required=True, help="deck to write")
    filled.set_defaults(run=_run_deck)

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)

    # print nothing until every figure is known, so a failure leaves no partial result
    try:
        figures = args.run(args)
    except (BenchError, TrimError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
