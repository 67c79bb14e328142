# ------------------------------------------------------------------------------
# trim.py    trim law, one-point calibration and trim figures
# ------------------------------------------------------------------------------

import argparse
import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CODES       = 32
NOMINAL_TOL = 1e-6


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class TrimLaw:
    nominal_code: int
    target_ua:    float
    law:          tuple


@dataclass(frozen=True)
class Calibration:
    code:      int
    clamped:   bool
    predicted: float


# ------------------------------------------------------------------------------
# Value checks
# ------------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{what} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"{what} must be finite, got {number!r}")
    return number


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise TrimError(f"{what} must be above zero, got {number!r}")
    return number


def _code(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{what} must be an integer, got {value!r}")
    code = int(value)
    if not 0 <= code < CODES:
        raise TrimError(f"{what} must lie in 0 to {CODES - 1}, got {code}")
    return code


def _values(values, what):
    if isinstance(values, (str, bytes, dict)):
        raise TrimError(f"{what} must be a list of {CODES} numbers, got {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise TrimError(f"{what} must be a list of {CODES} numbers, got {values!r}") from None
    if len(items) != CODES:
        raise TrimError(f"{what} must hold {CODES} numbers, got {len(items)}")
    return tuple(_positive(item, f"{what}[{code}]") for code, item in enumerate(items))


def _check_law(law):
    values = _values(law, "law")
    for code in range(CODES - 1):
        if not values[code + 1] < values[code]:
            raise TrimError(
                f"law must fall strictly with code, but law[{code + 1}] = "
                f"{values[code + 1]:.9g} is not below law[{code}] = {values[code]:.9g}")
    return values


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def load_law(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise TrimError(f"{path}: sizing file not found") from None
    except OSError as error:
        raise TrimError(f"{path}: cannot read sizing file ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: not valid TOML ({error})") from None

    table = document.get("trim")
    if table is None:
        raise TrimError(f"{path}: no [trim] table")
    if not isinstance(table, dict):
        raise TrimError(f"{path}: trim must be a table, got {table!r}")
    for key in ("nominal_code", "target_ua", "law"):
        if key not in table:
            raise TrimError(f"{path}: [trim] has no {key}")

    try:
        nominal_code = _code(table["nominal_code"], "nominal_code")
        target_ua = _positive(table["target_ua"], "target_ua")
        law = _check_law(table["law"])
    except TrimError as error:
        raise TrimError(f"{path}: [trim] {error}") from None

    if abs(law[nominal_code] - 1.0) > NOMINAL_TOL:
        raise TrimError(
            f"{path}: [trim] law[{nominal_code}] at the nominal code must be 1 "
            f"within {NOMINAL_TOL:g}, got {law[nominal_code]:.9g}")

    return TrimLaw(nominal_code=nominal_code, target_ua=target_ua, law=law)


# ------------------------------------------------------------------------------
# One-point calibration
# ------------------------------------------------------------------------------

def calibrate(i_measured, i_target, law):
    measured = _positive(i_measured, "measured current")
    target = _positive(i_target, "target current")
    values = _check_law(law)
    predictions = [measured * value for value in values]

    # nearest prediction, lower code on a tie
    code = min(range(CODES), key=lambda index: (abs(predictions[index] - target), index))
    clamped = target > predictions[0] or target < predictions[-1]

    return Calibration(code=code, clamped=clamped, predicted=predictions[code])


# ------------------------------------------------------------------------------
# Trim figures
# ------------------------------------------------------------------------------

def trim_figures(outputs, nominal_code):
    values = _values(outputs, "outputs")
    nominal_code = _code(nominal_code, "nominal_code")
    nominal = values[nominal_code]

    # adjacent steps, first pair on a tie
    steps = [abs(values[k + 1] - values[k]) / min(values[k], values[k + 1]) for k in range(CODES - 1)]
    worst = max(range(CODES - 1), key=lambda k: (steps[k], -k))

    return {
        "reach_low_pct":  (min(values) / nominal - 1.0) * 100.0,
        "reach_high_pct": (max(values) / nominal - 1.0) * 100.0,
        "step_max_pct":   steps[worst] * 100.0,
        "step_max_codes": (worst, worst + 1),
    }


# ------------------------------------------------------------------------------
# Nominal code from the laws of every corner
# ------------------------------------------------------------------------------

REACH_PCT = 20.0
STEP_PCT  = 2.0


def trim_margins(outputs, nominal_code, reach_pct=REACH_PCT, step_pct=STEP_PCT):
    figures = trim_figures(outputs, nominal_code)
    return {
        "reach_low":  -reach_pct - figures["reach_low_pct"],
        "reach_high": figures["reach_high_pct"] - reach_pct,
        "step":       step_pct - figures["step_max_pct"],
    }


def choose_nominal(outputs_by_corner, candidates, reach_pct=REACH_PCT, step_pct=STEP_PCT):
    # the code whose smallest margin over every corner and row is largest,
    # the lower code on a tie
    if not outputs_by_corner:
        raise TrimError("no corner's outputs to choose the nominal code from")
    candidates = [_code(code, "candidate code") for code in candidates]
    if not candidates:
        raise TrimError("no candidate nominal code")
    best = None
    for code in candidates:
        margins = {f"{name}@{corner}": margin
                   for corner, outputs in outputs_by_corner.items()
                   for name, margin in trim_margins(outputs, code, reach_pct, step_pct).items()}
        worst = min(margins, key=lambda key: (margins[key], key))
        if best is None or margins[worst] > best[1]:
            best = (code, margins[worst], worst, margins)
    return best


# ------------------------------------------------------------------------------
# ngspice law file
# ------------------------------------------------------------------------------
# ngspice rounds about one decimal number in five to a neighbouring double, so
# the law file gives every value as an integer over a power of two. ngspice
# reads integers below 2**53 and powers of two exactly, and the quotient is
# then exact too, so the benches calibrate on the very doubles of the sizing file.

LAW_PER_LINE = 8
RULE         = "* " + "-" * 78


def spice_number(value):
    number = _number(value, "value")
    numerator, denominator = number.as_integer_ratio()
    if denominator > 1:
        return f"{numerator} / 2^{denominator.bit_length() - 1}"

    shift = 0
    while numerator and numerator % 2 == 0 and abs(numerator) >= 2 ** 53:
        numerator //= 2
        shift += 1
    return f"{numerator} * 2^{shift}" if shift else str(numerator)


def law_text(trim_law, name, command):
    values = [f"{value!r}" for value in trim_law.law]
    rows = [" ".join(values[start:start + LAW_PER_LINE]) for start in range(0, CODES, LAW_PER_LINE)]
    assignments = [("trim_nominal", str(trim_law.nominal_code)),
                   ("trim_target_ua", spice_number(trim_law.target_ua)),
                   ("trim_law", f"vector({CODES})")]
    assignments += [(f"trim_law[{code}]", spice_number(value)) for code, value in enumerate(trim_law.law)]
    width = max(len(target) for target, _ in assignments)

    lines = [
        f"* {name}    trim law for the benches, generated",
        RULE,
        f"* Generated by {command}",
        "* from the [trim] table of the sizing file. Remake it there, never edit it here.",
        "*",
        f"* nominal_code  {trim_law.nominal_code}",
        f"* target_ua     {trim_law.target_ua!r}",
        *(f"* {'law' if index == 0 else '':<12}  {row}" for index, row in enumerate(rows)),
        "",
        "* constants plot",
        "* The vectors go into the constants plot, which every later plot can see.",
        "set trim_plot = $curplot",
        "setplot const",
        *(f"let {target:<{width}} = {value}" for target, value in assignments),
        "setplot $trim_plot",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.trim",
        description="Trim law files for the benches.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    include = commands.add_parser("include", help="write the trim law as an ngspice control file")
    include.add_argument("sizing", metavar="SIZING_TOML", help="sizing file with the [trim] table")
    include.add_argument("-o", "--output", metavar="FILE", required=True, help="law file to write")

    return parser


def write_whole(output, text):
    # write beside the target and rename, so a failed run leaves no half file
    partial = output.with_name(output.name + ".new")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(output)
    except OSError:
        partial.unlink(missing_ok=True)
        raise


def main(argv=None):
    args = _parser().parse_args(argv)
    output = Path(args.output)
    command = f"python3 -m meerkat_bias.trim include {args.sizing} -o {args.output}"

    try:
        text = law_text(load_law(args.sizing), output.name, command)
    except TrimError as error:
        print(f"trim include: {error}", file=sys.stderr)
        return 1

    try:
        write_whole(output, text)
    except OSError as error:
        print(f"trim include: {output}: cannot write ({error.strerror or error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
