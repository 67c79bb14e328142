# ------------------------------------------------------------------------------
# compare.py    CACE against meerkat-bias run on one datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from meerkat_bias import runner
from meerkat_bias.runner import RunnerError

# tolerances, whose reasons are given in the SKY130 datasheet
# (meerkat_iref, 1 uA trimmed reference, SKY130), section 5.3
TOLERANCE         = 1e-4
SIGNOFF_TOLERANCE = 5e-3

# CACE exits 0 when every limit holds and 2 when one is missed; both are runs.
CACE_RAN = (0, 2)


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Datasheet copy
# ------------------------------------------------------------------------------

def _narrow(conditions, corners, where):
    corner = conditions.get("corner")
    if corner is None or corners is None:
        return True
    if "enumerate" in corner:
        kept = [value for value in corner["enumerate"] if value in corners]
        if not kept:
            return False
        corner["enumerate"] = kept
        return True
    values = [corner[entry] for entry in runner.ENTRIES if entry in corner]
    if not set(values) & set(corners):
        return False
    if not set(values) <= set(corners):
        raise CompareError(f"{where}: corner condition without enumerate cannot be narrowed")
    return True


def narrowed_copy(datasheet, corners, folder):
    # the copy keeps the corners asked for; a parameter left with none is dropped
    source = Path(datasheet)
    document = yaml.safe_load(source.read_text(encoding="utf-8"))
    paths = document["paths"]
    paths["root"] = str((source.parent / str(paths.get("root", "."))).resolve())
    paths["runs"] = str((Path(folder) / "cace").resolve())
    paths["netlist"] = str((Path(folder) / "netlist").resolve())

    # the default corner matters only to a parameter without a corner of its own
    dropped = []
    for name, parameter in list(document["parameters"].items()):
        conditions = parameter.get("conditions") or {}
        if "corner" not in conditions and not _narrow(document.get("default_conditions", {}), corners, name):
            raise CompareError(f"{source}: parameter {name} runs at the default corner, "
                               f"which is not one of {', '.join(corners)}")
        if not _narrow(conditions, corners, f"parameter {name}"):
            dropped.append(name)
            del document["parameters"][name]
    if not document["parameters"]:
        raise CompareError(f"{source}: no parameter is run at {', '.join(corners)}")

    copy = Path(folder) / source.name
    copy.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    return copy, dropped


# ------------------------------------------------------------------------------
# CACE
# ------------------------------------------------------------------------------

def cace_program():
    program = shutil.which("cace", path=os.pathsep.join([str(Path(sys.executable).parent),
                                                          os.environ.get("PATH", "")]))
    if program is None:
        raise CompareError("cace is not installed beside this Python or on the PATH")
    return program


def run_cace(copy, folder, jobs):
    log = Path(folder) / "cace.log"
    command = [cace_program(), str(copy), "-s", "schematic", "--no-plot", "--no-progress-bar",
               "-l", "INFO", "--run-path", str((Path(folder) / "cace").resolve())]
    if jobs:
        command += ["-j", str(jobs)]
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(runner.kits.pdk_root())
    completed = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True, errors="replace")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode not in CACE_RAN:
        raise CompareError(f"CACE stopped with status {completed.returncode}, see {log}")
    tags = sorted((Path(folder) / "cace").glob("RUN_*"))
    if len(tags) != 1:
        raise CompareError(f"{folder}/cace holds {len(tags)} CACE runs, expected one, see {log}")
    return tags[0], completed.returncode


def cace_figures(datasheet, tag):
    # the figures of each run folder, keyed by the conditions that the
    # datasheet gives, read from the conditions and result files CACE wrote
    figures = {}
    for parameter in datasheet.parameters:
        folder = tag / "parameters" / parameter.name
        runs = sorted(folder.glob("run_*"))
        if not runs:
            raise CompareError(f"{folder}: CACE ran no simulation of {parameter.name}")
        for run_folder in runs:
            conditions_file = run_folder / "conditions.yaml"
            try:
                conditions = yaml.safe_load(conditions_file.read_text())
            except (OSError, yaml.YAMLError) as error:
                raise CompareError(f"{conditions_file}: unreadable ({error})") from None
            key = tuple((name, str(conditions[name])) for name in sorted(conditions)
                        if name in parameter.conditions and name not in runner.RESERVED)
            result = run_folder / f"{parameter.template.stem}_{conditions['N']}{parameter.suffix}"
            try:
                rows = runner.read_result(result, parameter.variables)
            except RunnerError as error:
                raise CompareError(f"CACE: {error}") from None
            figures[(parameter.name, key)] = rows
    return figures


def runner_figures(runs):
    # dictionaries keep the runs' order, which is CACE's
    return {(run.parameter.name, tuple(sorted(run.values.items()))): run.rows for run in runs}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def differs(first, second, tolerance=TOLERANCE):
    return abs(first - second) > tolerance * max(abs(first), abs(second))


def compare(datasheet, cace, ours, tolerance=TOLERANCE):
    missing = sorted(set(cace) ^ set(ours))
    if missing:
        side = "CACE" if missing[0] in ours else "the runner"
        raise CompareError(f"{side} has no run of {missing[0][0]} at {dict(missing[0][1])}")

    # only the conditions that change between runs are printed
    seen = {}
    for _, conditions in ours:
        for name, value in conditions:
            seen.setdefault(name, set()).add(value)
    shown = {name for name, values in seen.items() if len(values) > 1}

    units = {(parameter.name, result.name): result for parameter in datasheet.parameters
             for result in parameter.results}
    order = [parameter.name for parameter in datasheet.parameters]
    lines = []
    failures = 0
    for key in sorted(ours, key=lambda item: order.index(item[0])):
        parameter, conditions = key
        if len(cace[key]) != len(ours[key]):
            raise CompareError(f"{parameter} at {dict(conditions)}: CACE gave {len(cace[key])} rows, "
                               f"the runner {len(ours[key])}")
        where = ", ".join(f"{name}={value}" for name, value in conditions if name in shown)
        for theirs, mine in zip(cace[key], ours[key]):
            for name in theirs:
                result = units.get((parameter, name))
                scale = result.scale if result else 1.0
                missed = differs(theirs[name], mine[name], tolerance)
                failures += missed
                lines.append((parameter, name, where, f"{theirs[name] / scale:.6g}", f"{mine[name] / scale:.6g}",
                              f"{(mine[name] - theirs[name]) / scale:.3g}", result.unit if result else "",
                              "DIFFERS" if missed else "equal"))
    return lines, failures


def table(lines):
    headings = ("parameter", "figure", "conditions", "CACE", "runner", "difference", "unit", "")
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *lines)]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(headings, widths)).rstrip()]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# signoff tc bench
# ------------------------------------------------------------------------------

def signoff_figure(config, bench, row, corner, folder):
    # signoff sim leaves the figures of the run in spec/values.csv
    program = shutil.which("signoff")
    if program is None:
        raise CompareError("signoff is not on the PATH")
    log = Path(folder) / f"signoff_{bench}.log"
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment.get("PATH", "")])
    completed = subprocess.run([program, "sim", str(config), bench, "--corner", corner, "--schematic"],
                               env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               errors="replace")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise CompareError(f"signoff sim {bench} stopped with status {completed.returncode}, see {log}")

    values = Path("build") / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / "values.csv"
    return read_values(values, row, corner)


def read_values(path, row, corner):
    try:
        with Path(path).open(newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: unreadable ({error.strerror or error})") from None
    if entries and not {"row", "where", "value", "netlist"} <= set(entries[0]):
        raise CompareError(f"{path}: no row, where, value and netlist columns")
    found = [entry for entry in entries
             if entry["row"] == row and entry["where"] == corner and entry["netlist"] == "schematic"]
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} schematic values of row {row} at {corner}, expected one")
    try:
        return float(found[0]["value"]), found[0].get("unit") or ""
    except ValueError:
        raise CompareError(f"{path}: value {found[0]['value']!r} of row {row} is not a number") from None


def runner_value(runs, parameter, result, corner):
    values = [row[result] for run in runs if run.parameter.name == parameter and run.values.get("corner") == corner
              for row in run.rows]
    if len(values) != 1:
        raise CompareError(f"the runner has {len(values)} values of {parameter}.{result} at {corner}, expected one")
    return values[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.compare",
        description="Run a CACE datasheet in CACE and in meerkat-bias run, and compare every figure.")
    parser.add_argument("datasheet", metavar="DATASHEET", help="CACE datasheet (YAML)")
    parser.add_argument("--corners", metavar="CORNER", nargs="+", help="run these corners only, default all")
    parser.add_argument("--output", metavar="DIR", required=True, help="work folder, emptied first")
    parser.add_argument("--jobs", metavar="N", type=int, help="ngspice runs at once, default the cores")
    parser.add_argument("--signoff", metavar="CONFIG",
                        help="also compare the runner's tc_box at tt with this signoff configuration's tc bench")
    args = parser.parse_args(argv)

    folder = Path(args.output)
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        copy, dropped = narrowed_copy(args.datasheet, args.corners, folder)
        datasheet = runner.load(copy)

        tag, status = run_cace(copy, folder, args.jobs)
        cace = cace_figures(datasheet, tag)
        _, runs, checks = runner.run(copy, folder / "runner", args.jobs)
        ours = runner_figures(runs)
        lines, failures = compare(datasheet, cace, ours)

        runner_failed = any(check.status == "fail" for check in checks)
        if runner_failed != (status == 2):
            raise CompareError(f"CACE {'missed' if status == 2 else 'met'} every limit "
                               f"and the runner {'missed one' if runner_failed else 'met all'}")

        signoff = None
        if args.signoff:
            value, unit = signoff_figure(args.signoff, "tc", "tc_box", "tt", folder)
            result = {result.name: result for parameter in datasheet.parameters
                      for result in parameter.results}["tc_box"]
            signoff = (value * runner.unit_scale(unit), runner_value(runs, "tc_box", "tc_box", "tt"), result)
    except (CompareError, RunnerError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    print(f"CACE against meerkat-bias run, {args.datasheet}, corners {', '.join(args.corners or ['all'])}")
    if dropped:
        print(f"not run at these corners: {', '.join(dropped)}")
    print(table(lines))
    verdict = 0
    if failures:
        print(f"compare: FAIL, {failures} of {len(lines)} figures differ by more than {TOLERANCE:.0e} relative")
        verdict = 1
    else:
        print(f"compare: PASS, {len(lines)} figures within {TOLERANCE:.0e} relative")

    if signoff is not None:
        theirs, mine, result = signoff
        missed = differs(theirs, mine, SIGNOFF_TOLERANCE)
        print(f"tc_box at tt: signoff tc bench {theirs / result.scale:.6g} {result.unit}, "
              f"runner {mine / result.scale:.6g} {result.unit}: "
              f"{'FAIL' if missed else 'PASS'} within {SIGNOFF_TOLERANCE:.0e} relative")
        verdict = verdict or int(missed)
    return verdict


if __name__ == "__main__":
    sys.exit(main())
