# ------------------------------------------------------------------------------
# runner.py    plain-ngspice runner of a CACE datasheet
# ------------------------------------------------------------------------------

import argparse
import itertools
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from meerkat_bias import kits, spice

FORMAT   = 5.2
ENTRIES  = ("minimum", "typical", "maximum")
DEFAULTS = {
    "minimum": {"fail": True,  "calculation": "minimum", "limit": "above"},
    "typical": {"fail": False, "calculation": "median",  "limit": "exact"},
    "maximum": {"fail": True,  "calculation": "maximum", "limit": "below"},
}
CALCULATIONS = ("minimum", "maximum", "median", "average")
LIMITS       = ("above", "below", "exact")

# the keys of CACE's own datasheet format that this runner reads or passes over
TOP_KEYS       = {"name", "description", "commit", "PDK", "cace_format", "authorship", "paths",
                  "dependencies", "pins", "default_conditions", "parameters"}
PARAMETER_KEYS = {"display", "description", "unit", "spec", "tool", "conditions", "plot"}
RESULT_KEYS    = {"display", "description", "unit", *ENTRIES}
BOUND_KEYS     = {"value", "fail", "calculation", "limit"}
CONDITION_KEYS = {"display", "description", "unit", "enumerate", "minimum", "typical", "maximum"}
NGSPICE_KEYS   = {"template", "format", "suffix", "variables"}

# CACE options that the runner refuses rather than run differently
NOT_SERVED = {"step", "stepsize", "collate", "script", "script_variables", "spiceinit_path", "jobs"}

# the names that CACE fills in itself, of which the runner serves these
RESERVED = ("filename", "templates", "root", "simpath", "DUT_name", "netlist_source", "jobs", "N",
            "DUT_path", "PDK_ROOT", "PDK", "include_DUT")

PLACEHOLDER_SCHEMATIC = re.compile(r"CACE\\\{([^\\}]+)\\\}")
PLACEHOLDER_NETLIST   = re.compile(r"CACE\{([^}]+)\}")
EXPRESSION            = re.compile(r"CACE\[[^\]]*\]")


class RunnerError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    entry:       str
    value:       object
    fail:        bool
    calculation: str
    limit:       str


@dataclass(frozen=True)
class Result:
    name:    str
    display: str
    unit:    str
    scale:   float
    bounds:  tuple


@dataclass(frozen=True)
class Condition:
    name:    str
    display: str
    unit:    str
    values:  tuple


@dataclass(frozen=True)
class Parameter:
    name:       str
    display:    str
    template:   Path
    suffix:     str
    variables:  tuple
    results:    tuple
    conditions: dict


@dataclass(frozen=True)
class Datasheet:
    path:       Path
    name:       str
    pdk:        str
    root:       Path
    schematic:  Path
    templates:  Path
    runs:       Path
    defaults:   dict
    parameters: tuple


@dataclass(frozen=True)
class Check:
    parameter: str
    result:    str
    entry:     str
    value:     float
    limit:     object
    where:     dict
    status:    str


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# CACE compares in SI units: the testbenches write SI values and a limit is
# scaled from the unit of its result. A unit that the runner cannot scale is an
# error, where CACE would compare the bare number.

PREFIXES = {"T": 1e12, "G": 1e9, "meg": 1e6, "M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
            "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASES    = ("Hz", "ohm", "Ω", "V", "A", "s", "F", "W")
RATIOS   = {"%": 1e-2, "ppm": 1e-6, "ppb": 1e-9}
UNSCALED = ("°C", "C", "K")


def _unit_part(part, unit):
    if part in RATIOS:
        return RATIOS[part]
    if part in UNSCALED:
        return 1.0
    for base in BASES:
        if part.endswith(base) and part[:-len(base)] in PREFIXES:
            return PREFIXES[part[:-len(base)]]
    raise RunnerError(f"unit {unit!r} is not one the runner can scale")


def unit_scale(unit):
    if unit in (None, ""):
        return 1.0
    if not isinstance(unit, str):
        raise RunnerError(f"unit {unit!r} is not text")
    parts = unit.split("/")
    if len(parts) > 2 or not all(parts):
        raise RunnerError(f"unit {unit!r} is not one the runner can scale")
    scale = _unit_part(parts[0], unit)
    if len(parts) == 2:
        scale /= _unit_part(parts[1], unit)
    return scale


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def _read(path, missing, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RunnerError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunnerError(f"{path}: unreadable {what} ({error})") from None


def _mapping(value, where):
    if not isinstance(value, dict):
        raise RunnerError(f"{where} is not a mapping")
    return value


def _known(mapping, keys, where):
    unknown = sorted(set(mapping) - keys, key=str)
    if unknown and unknown[0] in NOT_SERVED:
        raise RunnerError(f"{where}: {unknown[0]} is a CACE option that meerkat-bias run does not serve")
    if unknown:
        raise RunnerError(f"{where}: unknown key {unknown[0]!r}")


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise RunnerError(f"{where} is not a non-empty text")
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RunnerError(f"{where} = {value!r} is not a number")
    return value


def _condition_value(value, scale, where):
    # a bare yes, no, on or off reads as a boolean in YAML, never as a corner name
    if isinstance(value, bool) or not isinstance(value, (str, int, float)):
        raise RunnerError(f"{where}: value {value!r} is not a number or a name")
    if scale == 1.0 or isinstance(value, str):
        return str(value)
    return str(value * scale)


def _condition(name, spec, where):
    spec = _mapping(spec, where)
    _known(spec, CONDITION_KEYS, where)
    unit = spec.get("unit") or ""
    scale = unit_scale(unit)
    if "enumerate" in spec:
        if not isinstance(spec["enumerate"], list) or not spec["enumerate"]:
            raise RunnerError(f"{where}: enumerate is not a non-empty list")
        values = spec["enumerate"]
    else:
        values = [spec[entry] for entry in ENTRIES if entry in spec]
    if not values:
        raise RunnerError(f"{where}: no value")
    values = tuple(_condition_value(value, scale, where) for value in values)
    return Condition(name, str(spec.get("display", name)), unit, values)


def _bound(entry, spec, where):
    spec = _mapping(spec, where)
    _known(spec, BOUND_KEYS, where)
    if "value" not in spec:
        raise RunnerError(f"{where}: no value")
    value = spec["value"]
    if value != "any":
        value = _number(value, f"{where}.value")
    merged = {**DEFAULTS[entry], **{key: spec[key] for key in ("fail", "calculation", "limit") if key in spec}}
    if not isinstance(merged["fail"], bool):
        raise RunnerError(f"{where}: fail = {merged['fail']!r} is not true or false")
    if merged["calculation"] not in CALCULATIONS:
        raise RunnerError(f"{where}: calculation {merged['calculation']!r} is not one of {', '.join(CALCULATIONS)}")
    if merged["limit"] not in LIMITS:
        raise RunnerError(f"{where}: limit {merged['limit']!r} is not one of {', '.join(LIMITS)}")
    return Bound(entry, value, merged["fail"], merged["calculation"], merged["limit"])


def _parameter(name, spec, datasheet_where, templates, defaults):
    where = f"{datasheet_where}: parameter {name}"
    spec = _mapping(spec, where)
    _known(spec, PARAMETER_KEYS, where)

    tool = _mapping(spec.get("tool"), f"{where}: tool")
    if list(tool) != ["ngspice"]:
        raise RunnerError(f"{where}: tool {', '.join(map(str, tool)) or 'none'} is not one the runner runs, only ngspice")
    ngspice = _mapping(tool["ngspice"], f"{where}: tool ngspice")
    _known(ngspice, NGSPICE_KEYS, f"{where}: tool ngspice")
    template = templates / _text(ngspice.get("template"), f"{where}: template")
    if template.suffix != ".sch":
        raise RunnerError(f"{where}: template {template.name} is not an xschem schematic")
    if ngspice.get("format", "ascii") != "ascii":
        raise RunnerError(f"{where}: format {ngspice['format']!r} is not ascii")
    suffix = _text(ngspice.get("suffix", ".data"), f"{where}: suffix")
    variables = ngspice.get("variables")
    if not isinstance(variables, list) or not variables:
        raise RunnerError(f"{where}: variables is not a non-empty list")
    for variable in variables:
        if variable is not None and not isinstance(variable, str):
            raise RunnerError(f"{where}: variable {variable!r} is not a name or null")
    named = [variable for variable in variables if variable is not None]
    if len(set(named)) != len(named):
        raise RunnerError(f"{where}: a variable is named twice")

    results = []
    parameter_unit = spec.get("unit") or ""
    for result_name, result_spec in _mapping(spec.get("spec", {}), f"{where}: spec").items():
        result_where = f"{where}: result {result_name}"
        result_spec = _mapping(result_spec, result_where)
        _known(result_spec, RESULT_KEYS, result_where)
        if result_name not in named:
            raise RunnerError(f"{result_where}: the tool's variables do not list it")
        bounds = tuple(_bound(entry, result_spec[entry], f"{result_where}.{entry}")
                       for entry in ENTRIES if entry in result_spec)
        if not bounds:
            raise RunnerError(f"{result_where}: no minimum, typical or maximum")
        unit = result_spec.get("unit") or parameter_unit
        results.append(Result(result_name, str(result_spec.get("display", result_name)), unit,
                               unit_scale(unit), bounds))
    if not results:
        raise RunnerError(f"{where}: spec holds no result")

    conditions = {key: _condition(key, value, f"{where}: condition {key}")
                  for key, value in _mapping(spec.get("conditions", {}), f"{where}: conditions").items()}
    merged = {**defaults, **conditions}
    return Parameter(name, str(spec.get("display", name)), template, suffix, tuple(variables),
                     tuple(results), merged), set(conditions)


def load(path):
    path = Path(path)
    text = _read(path, "no such datasheet", "datasheet")
    try:
        document = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise RunnerError(f"{path}: not YAML ({' '.join(str(error).split())})") from None

    where = str(path)
    document = _mapping(document, where)
    _known(document, TOP_KEYS, where)
    name = _text(document.get("name"), f"{where}: name")
    pdk = _text(document.get("PDK"), f"{where}: PDK")
    if document.get("cace_format") != FORMAT:
        raise RunnerError(f"{where}: cace_format is {document.get('cace_format')!r}, the runner reads {FORMAT}")

    paths = _mapping(document.get("paths"), f"{where}: paths")
    root = (path.parent / str(paths.get("root", "."))).resolve()
    folders = {}
    for key in ("schematic", "templates", "runs"):
        folders[key] = root / _text(paths.get(key), f"{where}: paths.{key}")

    defaults = {key: _condition(key, value, f"{where}: default condition {key}")
                for key, value in _mapping(document.get("default_conditions", {}),
                                           f"{where}: default_conditions").items()}

    parameters = []
    for parameter_name, spec in _mapping(document.get("parameters"), f"{where}: parameters").items():
        parameter, own = _parameter(parameter_name, spec, where, folders["templates"], defaults)
        used = set(template_conditions(parameter.template))
        unused = sorted(own - used)
        if unused:
            raise RunnerError(f"{where}: parameter {parameter_name}: condition {unused[0]} is not used by "
                              f"{parameter.template.name}")
        parameters.append(parameter)
    if not parameters:
        raise RunnerError(f"{where}: no parameter")

    return Datasheet(path, name, pdk, root, folders["schematic"], folders["templates"], folders["runs"],
                     defaults, tuple(parameters))


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def template_conditions(template):
    text = _read(template, "no such testbench", "testbench")
    if EXPRESSION.search(text):
        raise RunnerError(f"{template}: CACE[...] expressions are not evaluated by the runner")

    names = []
    for match in PLACEHOLDER_SCHEMATIC.finditer(text):
        name = match.group(1)
        if "=" in name or "|" in name or "[" in name:
            raise RunnerError(f"{template}: placeholder CACE{{{name}}} has a default, a field or a bit slice, "
                              "which the runner does not substitute")
        if name not in names:
            names.append(name)
    return names


def condition_sets(parameter):
    # the first condition steps fastest, as in CACE, so run N is CACE's run N
    names = [name for name in template_conditions(parameter.template) if name not in RESERVED]
    missing = [name for name in names if name not in parameter.conditions]
    if missing:
        raise RunnerError(f"parameter {parameter.name}: {parameter.template.name} uses condition "
                          f"{missing[0]}, which has no value")
    if "random" in names:
        raise RunnerError(f"parameter {parameter.name}: CACE{{random}} changes from run to run")
    values = [parameter.conditions[name].values for name in names]
    return [dict(zip(names, reversed(combination)))
            for combination in itertools.product(*reversed(values))]


def substitute(text, values, where):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise RunnerError(f"{where}: placeholder CACE{{{name}}} has no value")
        return str(values[name])
    return PLACEHOLDER_NETLIST.sub(replace, text)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def _tool(name):
    program = shutil.which(name)
    if program is None:
        raise RunnerError(f"{name} is not on the PATH")
    return program


def _environment(datasheet, home):
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(kits.pdk_root())
    environment["PDK"] = datasheet.pdk
    environment["HOME"] = str(home)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def _xschem(datasheet, schematic, output, rcfile, home, extra_tcl=""):
    # xschem leaves without a netlist when HOME has no .xschem folder
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    tcl = "set top_is_subckt 1" if not extra_tcl else extra_tcl
    command = [_tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
               "-o", str(output.parent), "-N", output.name, str(schematic)]
    completed = subprocess.run(command, cwd=schematic.parent, env=_environment(datasheet, home),
                               stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    log = completed.stdout + completed.stderr
    output.with_suffix(".xschem.log").write_text(log)
    if completed.returncode != 0 or not output.is_file() or not output.stat().st_size:
        raise RunnerError(f"xschem wrote no netlist of {schematic} (status {completed.returncode}, "
                          f"log {output.with_suffix('.xschem.log')})")
    missing = re.search(r"(\S+)\s+IS MISSING", output.read_text())
    if missing:
        raise RunnerError(f"{output}: symbol {missing.group(1)} is missing in the netlist of {schematic}")
    return output


def kit_xschemrc(datasheet):
    return kits.pdk_root() / datasheet.pdk / "libs.tech" / "xschem" / "xschemrc"


def netlist_block(datasheet, folder, home):
    # the block's own xschemrc, as CACE reads it, else the kit's
    schematic = datasheet.schematic / f"{datasheet.name}.sch"
    if not schematic.is_file():
        raise RunnerError(f"{schematic}: no such schematic of the block")
    rcfile = datasheet.schematic / "xschemrc"
    if not rcfile.is_file():
        rcfile = kit_xschemrc(datasheet)
    return _xschem(datasheet, schematic, folder / f"{datasheet.name}.spice", rcfile, home)


def netlist_template(datasheet, parameter, folder, home):
    # the block's symbol is made primitive, so the testbench holds only its
    # instance and includes the block's netlist itself
    folder.mkdir(parents=True, exist_ok=True)
    symbol = datasheet.schematic / f"{datasheet.name}.sym"
    text = _read(symbol, "no such symbol of the block", "symbol")
    (folder / symbol.name).write_text(text.replace("type=subcircuit", "type=primitive"))
    if not parameter.template.is_file():
        raise RunnerError(f"parameter {parameter.name}: {parameter.template}: no such testbench")
    copy = folder / parameter.template.name
    shutil.copyfile(parameter.template, copy)
    rcfile = kit_xschemrc(datasheet)
    if not rcfile.is_file():
        raise RunnerError(f"{rcfile}: the kit has no xschemrc")
    tcl = f"append XSCHEM_LIBRARY_PATH :{folder}"
    netlist = _xschem(datasheet, copy, folder / f"{parameter.template.stem}.spice", rcfile, home, tcl)
    return netlist.read_text()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    parameter: Parameter
    index:     int
    values:    dict
    folder:    Path
    deck:      str
    rows:      list = None


def kit_spiceinit(datasheet):
    # the kit's own start-up file, which CACE copies into its run folders too
    base = kits.pdk_root() / datasheet.pdk / "libs.tech" / "ngspice"
    for name in ("spiceinit", ".spiceinit", "spinit"):
        if (base / name).is_file():
            return base / name
    raise RunnerError(f"{base}: the kit has no spiceinit")


def _tolerated(datasheet):
    try:
        return kits.by_pdk(datasheet.pdk).tolerated
    except kits.KitError:
        return ()


def read_result(path, variables):
    text = _read(path, "ngspice printed no result", "result")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(variables):
            raise RunnerError(f"{path}:{number}: {len(fields)} values where the datasheet names {len(variables)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunnerError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if not all(value == value and abs(value) != float("inf") for value in values):
            raise RunnerError(f"{path}:{number}: a value is not finite")
        rows.append({name: value for name, value in zip(variables, values) if name is not None})
    if not rows:
        raise RunnerError(f"{path}: ngspice printed an empty result")
    return rows


def simulate(datasheet, run, spiceinit):
    run.folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, run.folder / ".spiceinit")
    stem = run.parameter.template.stem
    deck = run.folder / f"{stem}.spice"
    deck.write_text(run.deck)

    environment = _environment(datasheet, run.folder)
    # the run folder's .spiceinit is the only one read, so no user's file can change a run
    environment["SPICE_USERINIT_DIR"] = str(run.folder)
    completed = subprocess.run([_tool("ngspice"), "-b", deck.name], cwd=run.folder, env=environment,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    log = completed.stdout + completed.stderr
    (run.folder / "run.log").write_text(log)
    where = f"parameter {run.parameter.name}, run {run.index} ({run.folder / 'run.log'})"
    if completed.returncode != 0:
        raise RunnerError(f"{where}: ngspice exit status {completed.returncode}")
    try:
        spice.parse_log(log, where=where, tolerated=_tolerated(datasheet))
    except spice.SpiceError as error:
        raise RunnerError(str(error)) from None
    run.rows = read_result(run.folder / f"{stem}_{run.index}{run.parameter.suffix}", run.parameter.variables)
    return run


def prepare(datasheet, folder, netlist=None, parameters=None):
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    home = folder / "home"

    chosen = list(datasheet.parameters)
    if parameters:
        names = [parameter.name for parameter in chosen]
        unknown = [name for name in parameters if name not in names]
        if unknown:
            raise RunnerError(f"{datasheet.path}: no parameter {unknown[0]}, the parameters are {', '.join(names)}")
        chosen = [parameter for parameter in chosen if parameter.name in parameters]

    if netlist is None:
        netlist = netlist_block(datasheet, folder / "netlist", home)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RunnerError(f"{netlist}: no such netlist of the block")

    runs = []
    for parameter in chosen:
        text = netlist_template(datasheet, parameter, folder / parameter.name / "template", home)
        for index, values in enumerate(condition_sets(parameter)):
            run_folder = folder / parameter.name / f"run_{index}"
            reserved = {
                "filename":       parameter.template.stem,
                "templates":      str(datasheet.templates),
                "root":           str(datasheet.root),
                "simpath":        str(run_folder),
                "DUT_name":       datasheet.name,
                "netlist_source": "schematic",
                "jobs":           "1",
                "N":              str(index),
                "DUT_path":       str(netlist),
                "include_DUT":    str(netlist),
                "PDK_ROOT":       str(kits.pdk_root()),
                "PDK":            datasheet.pdk,
            }
            deck = substitute(text, {**values, **reserved}, f"parameter {parameter.name}")
            runs.append(Run(parameter, index, values, run_folder, deck))
    return runs


def execute(datasheet, runs, jobs=None):
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise RunnerError(f"job count must be at least 1, got {jobs}")
    spiceinit = kit_spiceinit(datasheet)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, datasheet, run, spiceinit) for run in runs]
        failures = []
        for future in futures:
            try:
                future.result()
            except RunnerError as error:
                failures.append(str(error))
    if failures:
        extra = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise RunnerError(failures[0] + extra)
    return runs


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

def _pick(samples, calculation):
    # the first sample on a tie, so the worst condition named is the first one run
    values = [value for value, _ in samples]
    if calculation == "minimum":
        index = min(range(len(values)), key=lambda position: (values[position], position))
        return values[index], samples[index][1]
    if calculation == "maximum":
        index = max(range(len(values)), key=lambda position: (values[position], -position))
        return values[index], samples[index][1]
    if calculation == "median":
        return statistics.median(values), None
    return statistics.fmean(values), None


def evaluate(parameter, runs):
    checks = []
    for result in parameter.results:
        samples = [(row[result.name], run.values) for run in runs for row in run.rows]
        if not samples:
            raise RunnerError(f"parameter {parameter.name}: no value of {result.name}")
        for bound in result.bounds:
            value, where = _pick(samples, bound.calculation)
            status = "info"
            if bound.value != "any" and bound.fail:
                limit = bound.value * result.scale
                missed = {"above": value < limit, "below": value > limit, "exact": value != limit}[bound.limit]
                status = "fail" if missed else "pass"
            checks.append(Check(parameter.name, result.name, bound.entry, value, bound.value, where or {}, status))
    return checks


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _figure(value):
    return f"{value:.6g}"


def _varying(runs):
    names = list(runs[0].values) if runs else []
    return [name for name in names if len({run.values[name] for run in runs}) > 1]


def report(datasheet, runs, checks):
    lines = [f"{datasheet.name} ({datasheet.pdk}), datasheet {datasheet.path}", ""]
    for parameter in {run.parameter.name: run.parameter for run in runs}.values():
        own = [run for run in runs if run.parameter is parameter]
        varying = _varying(own)
        units = {result.name: result for result in parameter.results}
        named = [variable for variable in parameter.variables if variable is not None]
        headings = varying + [f"{name} ({units[name].unit})" if name in units and units[name].unit else name
                              for name in named]
        rows = []
        for run in own:
            for row in run.rows:
                cells = [run.values[name] for name in varying]
                cells += [_figure(row[name] / units[name].scale) if name in units else _figure(row[name])
                          for name in named]
                rows.append(cells)
        widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]

        lines.append(f"{parameter.name}    {parameter.display}")
        lines.append("  " + "  ".join(heading.ljust(width) for heading, width in zip(headings, widths)))
        for cells in rows:
            lines.append("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)))
        for check in (check for check in checks if check.parameter == parameter.name):
            result = units[check.result]
            where = ", ".join(f"{key}={value}" for key, value in check.where.items() if key in varying)
            limit = {"minimum": "at least", "typical": "typical", "maximum": "at most"}[check.entry]
            limit = f"{limit} {check.limit}" if check.limit != "any" else "no limit"
            verdict = {"pass": "pass", "fail": "FAIL", "info": "printed"}[check.status]
            lines.append(f"  {check.result} {check.entry} {_figure(check.value / result.scale)} {result.unit}"
                         f"{' at ' + where if where else ''}, {limit}: {verdict}")
        lines.append("")

    judged = [check for check in checks if check.status != "info"]
    failed = [check for check in judged if check.status == "fail"]
    if failed:
        lines.append(f"run: FAIL, {len(failed)} of {len(judged)} limits missed")
    else:
        lines.append(f"run: PASS, {len(judged)} limits met")
    return "\n".join(lines)


def results_json(datasheet, runs, checks):
    parameters = {}
    for run in runs:
        entry = parameters.setdefault(run.parameter.name, {"runs": [], "checks": []})
        entry["runs"].append({"index": run.index, "conditions": run.values, "rows": run.rows})
    for check in checks:
        parameters[check.parameter]["checks"].append({
            "result": check.result, "entry": check.entry, "value": check.value,
            "limit": check.limit, "where": check.where, "status": check.status})
    return {"datasheet": str(datasheet.path), "name": datasheet.name, "pdk": datasheet.pdk,
            "parameters": parameters}


def run(path, folder=None, jobs=None, netlist=None, parameters=None):
    datasheet = load(path)
    folder = Path(folder) if folder else datasheet.runs / "meerkat-bias"
    runs = execute(datasheet, prepare(datasheet, folder, netlist, parameters), jobs)
    checks = []
    for parameter in {run.parameter.name: run.parameter for run in runs}.values():
        checks += evaluate(parameter, [run for run in runs if run.parameter is parameter])
    (Path(folder) / "results.json").write_text(json.dumps(results_json(datasheet, runs, checks), indent=1))
    return datasheet, runs, checks


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meerkat-bias run",
        description="Run the ngspice parameters of a CACE datasheet and judge them against its limits.")
    parser.add_argument("datasheet", metavar="DATASHEET", help="CACE datasheet (YAML)")
    parser.add_argument("--parameter", metavar="NAME", action="append", help="run this parameter only, repeatable")
    parser.add_argument("--netlist", metavar="SPICE", help="netlist of the block, default the schematic's")
    parser.add_argument("--run-dir", metavar="DIR", help="run folder, emptied first, default RUNS/meerkat-bias")
    parser.add_argument("--jobs", metavar="N", type=int, help="ngspice runs at once, default the cores")
    args = parser.parse_args(argv)

    try:
        datasheet, runs, checks = run(args.datasheet, args.run_dir, args.jobs, args.netlist, args.parameter)
    except RunnerError as error:
        print(f"meerkat-bias run: {error}", file=sys.stderr)
        return 2
    print(report(datasheet, runs, checks))
    return 1 if any(check.status == "fail" for check in checks) else 0


if __name__ == "__main__":
    sys.exit(main())
