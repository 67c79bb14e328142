# ------------------------------------------------------------------------------
# trim.py    trim law, one-point calibration and trim figures
# ------------------------------------------------------------------------------

import math
import numbers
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
