# ------------------------------------------------------------------------------
# crossings.py    MOS and resistor corner crossings against supply
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from meerkat_bias.kits import KITS
from meerkat_bias.trim import write_whole

SUPPLY_SCALES = (0.9, 1.0, 1.1)
IDD_TEMPS     = (0, 100)
BENCHES       = ("trim", "tc", "supply")
RES_KEYS      = ("res", "cap", "hbt")
AGREEMENT     = 1e-4
FAILED_STATUS = 3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    process: str
    res:     str
    keys:    tuple
    vdd:     float
    scale:   float

    @property
    def pair(self):
        return f"{self.process}_{'typ' if self.res == 'typical' else self.res}"

    @property
    def name(self):
        return f"{self.pair}_{self.vdd:.2f}".replace(".", "v")


@dataclass(frozen=True)
class Limit:
    row:  str
    min:  float = None
    max:  float = None
    unit: str = ""

    def margin(self, value):
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def misses(self, value):
        return self.margin(value) < 0

    def words(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}{unit}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}{unit}")
        return ", ".join(parts)


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    failure: str = None


# ------------------------------------------------------------------------------
# Table columns
# ------------------------------------------------------------------------------
# Each column is a figure of one bench run. A limited column takes its limit
# from the specification's row of the same bench figure.

@dataclass(frozen=True)
class Column:
    key:     str
    title:   str
    unit:    str
    bench:   str
    printed: str
    temp:    int = None
    style:   str = "{:.3f}"


COLUMNS = (
    Column("tc_box",     "tc_box",     "ppm/C", "tc",     "tc_box_ppm",        style="{:.1f}"),
    Column("reach_low",  "reach_low",  "%",     "trim",   "reach_low_pct",     style="{:+.2f}"),
    Column("reach_high", "reach_high", "%",     "trim",   "reach_high_pct",    style="{:+.2f}"),
    Column("step",       "step",       "%",     "trim",   "step_max_pct"),
    Column("idd_0",      "idd_0C",     "uA",    "supply", "idd_max_ua", temp=0),
    Column("idd_100",    "idd_100C",   "uA",    "supply", "idd_max_ua", temp=100),
    Column("code",       "code",       "",      "tc",     "trim_code",         style="{:.0f}"),
    Column("clamped",    "clamped",    "",      "tc",     "trim_clamped",      style="flag"),
    Column("untrimmed",  "untrimmed",  "uA",    "trim",   "iout_untrimmed_ua", style="{:.4f}"),
    Column("trimmed",    "trimmed",    "uA",    "trim",   "iout_trimmed_ua",   style="{:.4f}"),
)

LIMITED = ("tc_box", "reach_low", "reach_high", "step", "idd_0", "idd_100")

# figures read from each bench besides the columns, to hold the two
# calibrations against each other
EXTRA = {"trim": ("trim_code", "trim_clamped")}

# stretch rows of the study configuration
ROWS = (
    ("tc_box",       "tc.tc_box_ppm",          "ppm/C", "Box temperature coefficient after calibration"),
    ("tc_code",      "tc.trim_code",           "",      "Code of the calibration in the tc bench"),
    ("tc_clamped",   "tc.trim_clamped",        "",      "Calibration of the tc bench at an end code"),
    ("reach_low",    "trim.reach_low_pct",     "%",     "Lowest output against the nominal code"),
    ("reach_high",   "trim.reach_high_pct",    "%",     "Highest output against the nominal code"),
    ("step",         "trim.step_max_pct",      "%",     "Largest step between adjacent codes"),
    ("trim_code",    "trim.trim_code",         "",      "Code of the calibration in the trim bench"),
    ("trim_clamped", "trim.trim_clamped",      "",      "Calibration of the trim bench at an end code"),
    ("untrimmed",    "trim.iout_untrimmed_ua", "uA",    "Output at the nominal code"),
    ("trimmed",      "trim.iout_trimmed_ua",   "uA",    "Output at the calibrated code"),
    ("idd",          "supply.idd_max_ua",      "uA",    "Supply current at the worst code"),
)


def bench_figures(bench):
    names = [column.printed for column in COLUMNS if column.bench == bench]
    names += EXTRA.get(bench, ())
    return tuple(dict.fromkeys(names))


# ------------------------------------------------------------------------------
# Configuration files
# ------------------------------------------------------------------------------

def load_toml(path, what):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such {what}") from None
    except OSError as error:
        raise CrossingError(f"{path}: cannot read {what} ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path}: {what} is not valid TOML ({error})") from None


def load_signoff(path):
    path = Path(path)
    config = load_toml(path, "signoff configuration")
    include = config.get("include")
    if not isinstance(include, str) or not include:
        raise CrossingError(f"{path}: no include of the specification's limits file")
    limits = load_toml(Path(include), "limits file")
    return config, limits


def kit_of(name, limits, where):
    if name not in KITS:
        raise CrossingError(f"unknown kit {name!r}, the kits are {', '.join(KITS)}")
    kit = KITS[name]
    if limits.get("kit") != kit.signoff_kit:
        raise CrossingError(f"{where}: kit {limits.get('kit')!r} is not {kit.name}'s {kit.signoff_kit!r}")
    return kit


def nominal_corner(limits, where):
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CrossingError(f"{where}: no [[corner]] entries")
    typical = [corner for corner in corners
               if corner.get("process") == "tt" and not any(key in corner for key in RES_KEYS)]
    if len(typical) != 1:
        raise CrossingError(f"{where}: expected one corner at tt with typical resistors, found {len(typical)}")
    corner = typical[0]
    for key in ("vdd", "temp"):
        value = corner.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CrossingError(f"{where}: corner {corner.get('name')!r} has no numeric {key}")
    return corner


def res_keys(limits, label, where):
    # a resistor corner takes the res, cap and hbt keys of the specification's
    # corner with the same res
    if label == "typical":
        return ()
    found = {tuple((key, corner[key]) for key in RES_KEYS if key in corner)
             for corner in limits.get("corner", []) if corner.get("res") == label}
    if len(found) != 1:
        raise CrossingError(f"{where}: expected one set of resistor keys for res = {label!r}, found {len(found)}")
    return found.pop()


def crossings(kit_name, signoff_path):
    config, limits = load_signoff(signoff_path)
    where = config["include"]
    kit = kit_of(kit_name, limits, where)
    nominal = nominal_corner(limits, where)

    processes = list(dict.fromkeys(corner.process for corner in kit.corners.values()))
    labels = list(dict.fromkeys(corner.res for corner in kit.corners.values()))
    keys = {label: res_keys(limits, label, where) for label in labels}

    found = []
    for scale in SUPPLY_SCALES:
        vdd = round(nominal["vdd"] * scale, 3)
        for process in processes:
            for label in labels:
                found.append(Crossing(process, label, keys[label], vdd, scale))
    return found


# ------------------------------------------------------------------------------
# Study configuration
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def toml_lines(entries):
    width = max((len(key) for key in entries), default=0)
    return [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()]


def toml_table(header, entries):
    if not entries:
        return []
    return [header, *toml_lines(entries), ""]


def rule(title, *notes):
    line = "# " + "-" * 78
    return [line, f"# {title}", line, *(f"# {note}" for note in notes), ""]


def config_text(kit_name, signoff_path, output, command):
    config, limits = load_signoff(signoff_path)
    where = config["include"]
    kit = kit_of(kit_name, limits, where)
    nominal = nominal_corner(limits, where)
    found = crossings(kit_name, signoff_path)

    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise CrossingError(f"{signoff_path}: no bench {missing[0]!r}")

    lines = [
        "# " + "-" * 78,
        f"# {Path(output).name}    crossing study of {config.get('vars', {}).get('top', 'the block')}, generated",
        "# " + "-" * 78,
        f"# Generated by {command}",
        f"# from {signoff_path}. Remake it there, never edit it here.",
        "# The specification's limits file is not included, so every row is a stretch row.",
        "",
        *toml_lines({"kind": limits.get("kind", "analog"), "kit": kit.signoff_kit,
                     "name": f"crossings_{kit.name}"}),
        "",
    ]
    for table in ("vars", "library", "spice"):
        if table in config:
            lines += toml_table(f"[{table}]", config[table])
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)

    lines += rule("Benches")
    for name in BENCHES:
        lines += toml_table("[[bench]]", benches[name])

    lines += rule("Crossings",
                  f"Every MOS corner against every resistor corner, at {nominal['vdd']:g} V and 10% either side.")
    for crossing in found:
        corner = {"name": crossing.name, "process": crossing.process, **dict(crossing.keys),
                  "vdd": crossing.vdd, "temp": nominal["temp"]}
        if "params" in nominal:
            corner["params"] = nominal["params"]
        lines += toml_table("[[corner]]", corner)

    lines += rule("Stretch rows")
    for name, figure, unit, about in ROWS:
        row = {"name": name, "figure": figure}
        if unit:
            row["unit"] = unit
        if figure.startswith("supply."):
            row["at"] = {"temp": list(IDD_TEMPS)}
        row["stretch"] = True
        row["about"] = about
        lines += toml_table("[[spec]]", row)

    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
# signoff sim keeps each run in spec/BENCH/CORNER, or CORNER_temp_T under an
# at list. A bench with a post prints its figures in post.log, others in the
# ngspice log run.log. The figures are read from these logs because values.csv
# leaves out a whole row when a single run of it fails. Every fault is kept as
# the run's failure, so one bad crossing does not hide the others.

def run_folder(out, bench, corner, temp=None):
    name = corner if temp is None else f"{corner}_temp_{temp}"
    return Path(out) / "spec" / bench / name


def read_run(folder, names, log_name):
    path = Path(folder) / log_name
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        return Run(failure=f"{path}: not written")
    except (OSError, UnicodeDecodeError) as error:
        return Run(failure=f"{path}: unreadable ({error})")

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        if name in figures:
            return Run(failure=f"{path}:{number}: {name} printed twice")
        try:
            value = float(token)
        except ValueError:
            return Run(failure=f"{path}:{number}: {name} is not a number: {token!r}")
        if not math.isfinite(value):
            return Run(failure=f"{path}:{number}: {name} is not finite: {token!r}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        return Run(failure=f"{path}: no value for {', '.join(missing)}")
    return Run(figures=figures)


def log_names(config_path):
    config = load_toml(config_path, "study configuration")
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise CrossingError(f"{config_path}: no bench {missing[0]!r}")
    return config, {name: "post.log" if benches[name].get("post") else "run.log" for name in BENCHES}


def corner_names(config, config_path):
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names:
        raise CrossingError(f"{config_path}: no [[corner]] entries")
    return names


def collect(out, corner, logs):
    # figures of one corner by column key, or the failures of its runs
    runs = {}
    for bench in ("trim", "tc"):
        runs[bench] = read_run(run_folder(out, bench, corner), bench_figures(bench), logs[bench])
    for temp in IDD_TEMPS:
        runs[f"supply@{temp}"] = read_run(run_folder(out, "supply", corner, temp), bench_figures("supply"),
                                          logs["supply"])

    values = {}
    failures = []
    for label, run in runs.items():
        if run.failure:
            failures.append(f"{label}: {run.failure}")
    for column in COLUMNS:
        label = column.bench if column.temp is None else f"{column.bench}@{column.temp}"
        run = runs[label]
        values[column.key] = None if run.failure else run.figures[column.printed]

    trim, tc = runs["trim"], runs["tc"]
    if not trim.failure and not tc.failure:
        for name in ("trim_code", "trim_clamped"):
            if trim.figures[name] != tc.figures[name]:
                failures.append(f"{name} is {trim.figures[name]:g} in the trim bench "
                                f"and {tc.figures[name]:g} in the tc bench")
    if values["code"] is not None and (values["code"] != int(values["code"]) or not 0 <= values["code"] <= 31):
        failures.append(f"tc: calibrated code {values['code']:g} is not a code from 0 to 31")
    if values["clamped"] is not None and values["clamped"] not in (0, 1):
        failures.append(f"tc: trim_clamped {values['clamped']:g} is neither 0 nor 1")
    return values, failures


def netlist(out):
    path = Path(out) / "spec" / "values.csv"
    try:
        with path.open(newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise CrossingError(f"{path}: not written") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CrossingError(f"{path}: unreadable ({error})") from None
    kinds = {row.get("netlist") for row in rows}
    if not rows or None in kinds:
        raise CrossingError(f"{path}: no netlist column or no rows")
    if len(kinds) != 1:
        raise CrossingError(f"{path}: runs on more than one netlist ({', '.join(sorted(kinds))})")
    kind = kinds.pop()
    words = {"layout": "extracted layout", "schematic": "schematic"}
    if kind not in words:
        raise CrossingError(f"{path}: unknown netlist {kind!r}")
    return words[kind]


# ------------------------------------------------------------------------------
# Limits and worst figures
# ------------------------------------------------------------------------------

def limits_of(limits_doc, where):
    rows = limits_doc.get("spec", [])
    found = {}
    for column in COLUMNS:
        if column.key not in LIMITED:
            continue
        figure = f"{column.bench}.{column.printed}"
        matches = [row for row in rows if row.get("figure") == figure and not row.get("stretch")]
        if len(matches) != 1:
            raise CrossingError(f"{where}: expected one binding row of figure {figure}, found {len(matches)}")
        row = matches[0]
        if "min" not in row and "max" not in row:
            raise CrossingError(f"{where}: row {row.get('name')!r} has no limit")
        found[column.key] = Limit(row.get("name", figure), row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def worst(entries, limit):
    # the least margin, the first in table order on a tie
    measured = [(label, value) for label, value in entries if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda entry: limit.margin(entry[1]))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell(column, value, limit=None):
    if value is None:
        return "failed"
    if column.style == "flag":
        text = "yes" if value else "no"
    else:
        text = column.style.format(value)
    if limit is not None and limit.misses(value):
        text += "*"
    return text


def aligned(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def supply_words(crossing):
    if crossing.scale == 1.0:
        return f"{crossing.vdd:g} V, nominal"
    return f"{crossing.vdd:g} V, nominal {(crossing.scale - 1) * 100:+.0f}%"


@dataclass
class Study:
    kit:       str
    top:       str
    netlist:   str
    crossings: list
    values:    dict
    failures:  dict
    limits:    dict
    agreement: list = field(default_factory=list)


def misses(study):
    found = []
    for crossing in study.crossings:
        for key, limit in study.limits.items():
            value = study.values[crossing.name][key]
            if value is not None and limit.misses(value):
                found.append((crossing, key, value, limit))
    return found


def render(study, header=()):
    kit = KITS[study.kit]
    columns = {column.key: column for column in COLUMNS}
    nominal = next(crossing.vdd for crossing in study.crossings if crossing.scale == 1.0)
    supplies = list(dict.fromkeys((crossing.vdd, crossing.scale) for crossing in study.crossings))
    pairs = list(dict.fromkeys(crossing.pair for crossing in study.crossings))
    processes = ", ".join(dict.fromkeys(crossing.process for crossing in study.crossings))
    section = 1

    lines = [*header, ""] if header else []
    lines += [
        f"{section} Crossing study of {study.top} on {kit.name.upper()}",
        "",
        f"Each of the {len(pairs)} pairs of a MOS corner ({processes}) and a resistor corner",
        f"is simulated at {nominal:g} V and 10% either side, on the {study.netlist}. Every crossing is",
        "calibrated at 27 C from its own output at the nominal code, as in the trim and tc benches.",
        "The supply current is taken at the worst code at 0 C and at 100 C.",
        "",
        "The specification's limits that the table holds each crossing to are listed below.",
        "",
    ]
    limit_rows = [("column", "row", "limit")]
    for key, limit in study.limits.items():
        limit_rows.append((columns[key].title, limit.row, limit.words()))
    lines += aligned(limit_rows) + [""]

    for vdd, scale in supplies:
        section += 1
        chosen = [crossing for crossing in study.crossings if crossing.vdd == vdd]
        lines += [f"{section} Supply {supply_words(chosen[0])}", "",
                  f"The figures of every crossing at {vdd:g} V are listed below. A figure marked * misses",
                  "its limit, and failed marks a run that gave no figure.", ""]
        rows = [("crossing", *(column.title for column in COLUMNS)),
                ("", *(column.unit for column in COLUMNS))]
        for crossing in chosen:
            values = study.values[crossing.name]
            rows.append((crossing.pair, *(cell(column, values[column.key], study.limits.get(column.key))
                                          for column in COLUMNS)))
        lines += aligned(rows) + [""]

        lines += [f"The least margin of each limited column at {vdd:g} V is listed below.", ""]
        rows = [("column", "worst", "crossing", "margin")]
        for key, limit in study.limits.items():
            column = columns[key]
            picked = worst([(crossing.pair, study.values[crossing.name][key]) for crossing in chosen], limit)
            if picked is None:
                rows.append((column.title, "failed", "", ""))
                continue
            label, value = picked
            margin = limit.margin(value)
            rows.append((column.title, cell(column, value, limit), label,
                         f"{margin:+.3g} {limit.unit}".rstrip() + (" (miss)" if margin < 0 else "")))
        lines += aligned(rows) + [""]

    section += 1
    found = misses(study)
    lines += [f"{section} Misses", ""]
    if found:
        lines += ["Every figure that misses its limit is listed below, by supply.", ""]
        rows = [("supply", "crossing", "column", "value", "limit", "margin")]
        for crossing, key, value, limit in found:
            rows.append((f"{crossing.vdd:g} V", crossing.pair, columns[key].title,
                         cell(columns[key], value), limit.words(), f"{limit.margin(value):+.3g}"))
        lines += aligned(rows) + [""]
    else:
        lines += ["No measured figure misses its limit.", ""]

    clamped = [crossing for crossing in study.crossings if study.values[crossing.name]["clamped"]]
    if clamped:
        lines += ["The calibration stops at an end code at the crossings listed below.", ""]
        rows = [("supply", "crossing", "code", "untrimmed", "trimmed")]
        for crossing in clamped:
            values = study.values[crossing.name]
            rows.append((f"{crossing.vdd:g} V", crossing.pair, cell(columns["code"], values["code"]),
                         cell(columns["untrimmed"], values["untrimmed"]),
                         cell(columns["trimmed"], values["trimmed"])))
        lines += aligned(rows) + [""]
    else:
        lines += ["No calibration stops at an end code.", ""]

    if study.agreement:
        section += 1
        lines += [f"{section} Agreement with the specification's corners", "",
                  "The crossings that coincide with a corner of the specification are simulated again",
                  "through the sign-off configuration. The largest difference of any column, against the",
                  "sign-off run's value, is listed below.", ""]
        rows = [("corner", "crossing", "largest difference", "verdict")]
        for corner, crossing, difference, verdict in study.agreement:
            text = "failed" if difference is None else f"{difference:.2g}"
            rows.append((corner, crossing, text, verdict))
        lines += aligned(rows) + [""]

    failed = {name: reasons for name, reasons in study.failures.items() if reasons}
    if failed:
        section += 1
        lines += [f"{section} Failed runs", "",
                  "The runs below gave no usable figure, so the study is incomplete.", ""]
        for name, reasons in failed.items():
            for reason in reasons:
                lines.append(f"{name}: {reason}")
        lines.append("")

    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Agreement with the sign-off corners
# ------------------------------------------------------------------------------

def relative(value, reference):
    return abs(value - reference) / max(abs(reference), 1.0)


def agreement(study, spec_out, limits_doc, logs):
    # the crossings at the nominal supply whose process, resistor keys and vdd
    # equal a corner of the specification
    nominal = [crossing for crossing in study.crossings if crossing.scale == 1.0]
    checks = []
    for corner in limits_doc.get("corner", []):
        keys = tuple((key, corner[key]) for key in RES_KEYS if key in corner)
        match = [crossing for crossing in nominal
                 if crossing.process == corner.get("process") and crossing.keys == keys
                 and crossing.vdd == corner.get("vdd")]
        if len(match) != 1:
            study.failures.setdefault(corner.get("name"), []).append(
                "no crossing matches this corner of the specification")
            checks.append((corner.get("name"), "", None, "failed"))
            continue
        crossing = match[0]
        reference, failures = collect(spec_out, corner["name"], logs)
        if failures:
            study.failures.setdefault(f"{corner['name']} (sign-off)", []).extend(failures)
            checks.append((corner["name"], crossing.pair, None, "failed"))
            continue
        values = study.values[crossing.name]
        if any(value is None for value in values.values()):
            checks.append((corner["name"], crossing.pair, None, "failed"))
            continue
        difference = max(relative(values[key], reference[key]) for key in values)
        verdict = "agrees" if difference <= AGREEMENT else "differs"
        if verdict == "differs":
            study.failures.setdefault(crossing.name, []).append(
                f"differs from the sign-off corner {corner['name']} by {difference:.2g}")
        checks.append((corner["name"], crossing.pair, difference, verdict))
    return checks


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def build(kit_name, signoff_path, config_path, study_out, spec_out=None):
    signoff_config, limits_doc = load_signoff(signoff_path)
    where = signoff_config["include"]
    kit_of(kit_name, limits_doc, where)
    found = crossings(kit_name, signoff_path)
    limits = limits_of(limits_doc, where)

    config, logs = log_names(config_path)
    names = corner_names(config, config_path)
    expected = [crossing.name for crossing in found]
    if names != expected:
        raise CrossingError(f"{config_path}: its corners are not the crossings of {signoff_path}, remake it")

    values = {}
    failures = {}
    for crossing in found:
        values[crossing.name], failures[crossing.name] = collect(study_out, crossing.name, logs)

    top = signoff_config.get("vars", {}).get("top", "the block")
    study = Study(kit_name, top, netlist(study_out), found, values, failures, limits)
    if spec_out is not None:
        if netlist(spec_out) != study.netlist:
            raise CrossingError(f"{spec_out}: the sign-off run is not on the {study.netlist}")
        study.agreement = agreement(study, spec_out, limits_doc, logs)
    return study


def complete(study):
    return not any(study.failures.values()) and all(verdict == "agrees" for *_, verdict in study.agreement)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.crossings",
                                     description="Crossing study of MOS and resistor corners against supply.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    config = commands.add_parser("config", help="write the study configuration for signoff sim")
    config.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    config.add_argument("signoff", metavar="SIGNOFF_TOML", help="the kit's sign-off configuration")
    config.add_argument("-o", "--output", metavar="FILE", required=True, help="configuration to write")

    table = commands.add_parser("table", help="tabulate the study runs against the specification's limits")
    table.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    table.add_argument("signoff", metavar="SIGNOFF_TOML", help="the kit's sign-off configuration")
    table.add_argument("config", metavar="STUDY_TOML", help="the study configuration that was run")
    table.add_argument("--study", metavar="DIR", required=True, help="--out folder of the study's signoff sim")
    table.add_argument("--spec", metavar="DIR", help="--out folder of signoff sim on the sign-off configuration")
    table.add_argument("--header", metavar="FILE", help="lines to put first")

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)

    if args.command == "config":
        command = f"python3 -m meerkat_bias.crossings config {args.kit} {args.signoff} -o {args.output}"
        output = Path(args.output)
        try:
            write_whole(output, config_text(args.kit, args.signoff, output, command))
        except CrossingError as error:
            print(f"crossings config: {error}", file=sys.stderr)
            return 1
        except OSError as error:
            print(f"crossings config: {output}: cannot write ({error.strerror or error})", file=sys.stderr)
            return 1
        return 0

    try:
        header = []
        if args.header:
            try:
                header = Path(args.header).read_text(encoding="utf-8").splitlines()
            except (OSError, UnicodeDecodeError) as error:
                raise CrossingError(f"{args.header}: unreadable header ({error})") from None
        study = build(args.kit, args.signoff, args.config, args.study, args.spec)
        text = render(study, header)
    except CrossingError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(text)
    return 0 if complete(study) else FAILED_STATUS


if __name__ == "__main__":
    sys.exit(main())
