# ------------------------------------------------------------------------------
# benchmark.py    device tables and optimiser speed and accuracy
# ------------------------------------------------------------------------------

import argparse
import copy
import datetime
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meerkat_bias import bench, kits, optimise, schematic, size, spice, tables, trim
from meerkat_bias.reference import TRIM_TEMP

SEED            = 7
LOOKUPS         = 20000
VECTOR_POINTS   = 200000
ACCURACY_POINTS = 12
OUTPUT          = Path("build/bench")

# optimiser budget, the same for both searches
OPTIMISER_KIT   = "sky130"
DESIGNS         = Path("designs")
GENERATIONS     = 2
POPULATION      = 3
FIT_RUNS        = 3
UNIT_RANGE      = (0.5, 200.0)
COMMAND         = "python3 -m meerkat_bias.benchmark"

# optimiser constraints that need node voltages or loop currents
LEFT_OUT        = ("inversion", "law_spread", "headroom", "saturation")
SIMULATED       = ("supply", "trim", "trim_edges")
PLACEHOLDERS    = {"inversion": math.nan, "law_spread": math.nan, "vgs_sum": math.nan, "margin": math.nan}

FIT_CONTROL     = [f"option temp={TRIM_TEMP:g}", "op", "let iout_ua = i(vout) * 1e6", "print iout_ua"]


class BenchmarkError(Exception):
    pass


# ------------------------------------------------------------------------------
# Random points inside the grid
# ------------------------------------------------------------------------------

def random_points(table, generator, count, vgs_low=0.0):
    temps = generator.uniform(table.temps[0], table.temps[-1], count)
    lengths = np.exp(generator.uniform(np.log(table.lengths[0]), np.log(table.lengths[-1]), count))
    vds = generator.uniform(table.vds[0], table.vds[-1], count)
    vsb = generator.uniform(table.vsb[0], table.vsb[-1], count)
    vgs = generator.uniform(max(vgs_low, table.vgs[0]), table.vgs[-1], count)
    return temps, lengths, vds, vsb, vgs


# ------------------------------------------------------------------------------
# Lookup rate
# ------------------------------------------------------------------------------

def lookup_rate(table, device, generator):
    temps, lengths, vds, vsb, vgs = random_points(table, generator, LOOKUPS)
    table.mos(device, "gm_id", "tt", 27.0, 1.0, 0.5, table.vds[0])
    started = time.perf_counter()
    for index in range(LOOKUPS):
        table.mos(device, "gm_id", "tt", temps[index], lengths[index], vgs[index],
                  vds[index], vsb[index])
    scalar = LOOKUPS / (time.perf_counter() - started)

    temps, lengths, vds, vsb, vgs = random_points(table, generator, VECTOR_POINTS)
    started = time.perf_counter()
    table.mos(device, "gm_id", "tt", temps, lengths, vgs, vds, vsb)
    vector = VECTOR_POINTS / (time.perf_counter() - started)
    return scalar, vector


# ------------------------------------------------------------------------------
# Accuracy against direct operating points
# ------------------------------------------------------------------------------
# Points sit above threshold minus 0.2 V, where a design biases its devices;
# deeper in weak inversion the drain leakage of the table sweep dominates.

def accuracy(kit, table, device, generator, folder):
    mos = kit.mos[device]
    sign = 1 if mos.polarity == "n" else -1
    threshold = float(np.median(table.arrays[f"mos/{device}"][..., 3]))
    temps, lengths, vds, vsb, vgs = random_points(table, generator, ACCURACY_POINTS,
                                                  vgs_low=threshold - 0.2)

    lines = [f"* accuracy {kit.name} {device}"] + kits.model_lines(kit, "tt")
    control = [".control", "option numdgt=10"]
    expect = []
    for index in range(ACCURACY_POINTS):
        lines += [f"Vg{index} g{index} 0 {sign * vgs[index]:.6f}",
                  f"Vd{index} d{index} 0 {sign * vds[index]:.6f}",
                  f"Vb{index} b{index} 0 {-sign * vsb[index]:.6f}",
                  f"X{index} d{index} g{index} 0 b{index} {mos.cell} "
                  f"w={mos.width:g}{mos.unit} l={lengths[index]:.4f}{mos.unit}"]
    for index in range(ACCURACY_POINTS):
        probe = mos.probe.format(instance=f"x{index}")
        control += [f"option temp={temps[index]:.4f}", "op",
                    f"let current{index} = {-sign:g} * i(vd{index})",
                    f"let gm{index} = {probe}[gm]",
                    f"print current{index} gm{index}"]
        expect += [f"current{index}", f"gm{index}"]
    deck = "\n".join(lines + control + [".endc", ".end", ""])
    result = spice.run(spice.Job(f"accuracy-{device}", deck, expect=tuple(expect)),
                       folder / device, kit)

    current = table.mos(device, "id_w", "tt", temps, lengths, vgs, vds, vsb) * mos.width
    gm_id = table.mos(device, "gm_id", "tt", temps, lengths, vgs, vds, vsb)
    direct = np.array([result.figures[f"current{index}"] for index in range(ACCURACY_POINTS)])
    direct_gm = np.array([result.figures[f"gm{index}"] for index in range(ACCURACY_POINTS)])
    return np.abs(current / direct - 1), np.abs(gm_id / (direct_gm / direct) - 1)


# ------------------------------------------------------------------------------
# Optimiser figures
# ------------------------------------------------------------------------------

def seconds_per_sizing(seconds, count, what):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchmarkError(f"{what}: {count!r} sizings evaluated, at least one is needed")
    if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds <= 0:
        raise BenchmarkError(f"{what}: run time {seconds!r} s is not a positive time")
    return seconds / count


def cost_ratio(spice_seconds, spice_count, table_seconds, table_count):
    # seconds per sizing, ngspice over tables
    return (seconds_per_sizing(spice_seconds, spice_count, "ngspice search")
            / seconds_per_sizing(table_seconds, table_count, "tables search"))


def _tc(value, source, corner):
    if isinstance(value, bool):
        raise BenchmarkError(f"{source} TC at {corner} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchmarkError(f"{source} TC at {corner} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise BenchmarkError(f"{source} TC at {corner} is not finite: {number!r}")
    return number


def tc_differences(predicted, simulated):
    # rows of corner, tables TC, ngspice TC and their difference, then the largest difference
    if not predicted:
        raise BenchmarkError("no corners to compare")
    for corner in predicted:
        if corner not in simulated:
            raise BenchmarkError(f"corner {corner} has a TC from the tables and none from ngspice")
    for corner in simulated:
        if corner not in predicted:
            raise BenchmarkError(f"corner {corner} has a TC from ngspice and none from the tables")

    rows = []
    for corner in predicted:
        table_tc = _tc(predicted[corner], "tables", corner)
        spice_tc = _tc(simulated[corner], "ngspice", corner)
        rows.append((corner, table_tc, spice_tc, spice_tc - table_tc))
    differences = {row[0]: row[3] for row in rows}
    corner, _ = optimise.worst({name: abs(value) for name, value in differences.items()})
    return rows, (corner, differences[corner])


def spice_constraints(corners, sizing, limits):
    # the optimiser's own margins, without those that ngspice does not give here
    for corner, entry in corners.items():
        for figure in SIMULATED:
            if figure not in entry:
                raise BenchmarkError(f"corner {corner} has no simulated {figure}")
    filled = {corner: {**entry, **PLACEHOLDERS} for corner, entry in corners.items()}
    margins = optimise.constraints(filled, sizing, limits, sizing["block"]["kit"])
    return {name: margin for name, margin in margins.items() if name.partition("@")[0] not in LEFT_OUT}


# ------------------------------------------------------------------------------
# One sizing in ngspice
# ------------------------------------------------------------------------------

def fit_unit(sizing, folder, kit):
    # unit length for the target output at the nominal code, tt and 27 C,
    # with the same update as optimise.fit_unit
    target = sizing["trim"]["target_ua"]
    nominal = sizing["trim"]["nominal_code"]
    path = folder / "fit.toml"
    for run in range(FIT_RUNS):
        path.write_text(size.dump(sizing, COMMAND, "template.toml"))
        deck = size._deck(kit, "tt", schematic.netlist(path), sizing, nominal, FIT_CONTROL)
        result = spice.run(spice.Job(f"fit-{run}", deck, expect=("iout_ua",)), folder / f"fit-{run}", kit)
        output = result.figures["iout_ua"]
        if not output > 0:
            raise spice.SpiceError(f"{result.folder}: output {output:g} uA at tt and 27 C, the reference is off")
        unit = sizing["resistor"]["unit_l"] * output / target
        sizing["resistor"]["unit_l"] = float(np.clip(unit, *UNIT_RANGE))
    return sizing["resistor"]["unit_l"]


def simulate(sizing, limits, folder):
    kit = kits.get(sizing["block"]["kit"])
    sizing = copy.deepcopy(sizing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit_unit(sizing, folder, kit)

    path = folder / "sizing.toml"
    path.write_text(size.dump(sizing, COMMAND, "template.toml"))
    simulated, _ = size.check(kit, path, optimise.CORNERS[kit.name], workers=1, folder=folder)

    evaluation = optimise.Evaluation(sizing, simulated, spice_constraints(simulated, sizing, limits))
    evaluation.worst_tc_at, evaluation.worst_tc = optimise.worst({corner: entry["tc"]
                                                                 for corner, entry in simulated.items()})
    return evaluation


# ------------------------------------------------------------------------------
# Differential evolution on ngspice
# ------------------------------------------------------------------------------
# The search repeats optimise.optimise with ngspice in place of the tables:
# the same variables, bounds, seed, budget and rounding of the population.
# Each sizing runs its ngspice decks one after the other on one worker thread.

def spice_search(sizing, limits, generations, population, workers, folder, progress=None):
    variables = optimise.VARIABLES[sizing["block"]["kit"]]
    evaluations = {}
    failures = []

    def run_one(index, key):
        try:
            return simulate(optimise.apply(sizing, variables, key), limits, folder / f"sizing-{index:03d}")
        except (spice.SpiceError, bench.BenchError, trim.TrimError) as error:
            failures.append(f"{key}: {error}")
            return None

    with ThreadPoolExecutor(workers) as pool:
        def costs_of(keys):
            first = len(evaluations)
            for key, evaluation in zip(keys, pool.map(run_one, range(first, first + len(keys)), keys)):
                evaluations[key] = evaluation
                if progress is not None:
                    progress(len(evaluations), key, evaluation)
            return [math.inf if evaluations[key] is None else evaluations[key].cost() for key in keys]

        best, count = optimise.search(variables, costs_of, generations, population)
    return evaluations.get(best), count, failures


# ------------------------------------------------------------------------------
# Optimiser report
# ------------------------------------------------------------------------------

def variable_text(sizing):
    variables = optimise.VARIABLES[sizing["block"]["kit"]]
    values = [f"{variable.name} {size.optimise_value(sizing, variable.path)}" for variable in variables]
    return ", ".join(values + [f"unit_l {sizing['resistor']['unit_l']:.3f}"])


def best_text(evaluation):
    if evaluation is None:
        return "no sizing simulated"
    missed = [name for name, margin in evaluation.constraints.items() if margin < 0]
    state = "all constraints met" if not missed else f"{len(missed)} constraints missed, first {missed[0]}"
    return (f"{variable_text(evaluation.sizing)}; worst TC {evaluation.worst_tc:.1f} ppm/C at "
            f"{evaluation.worst_tc_at}, cost {evaluation.cost():.1f}, {state}")


def optimiser_report(header, searches, ratio, rows, largest, failures):
    lines = list(header)

    lines += ["", f"{'search':8} {'seconds':>9} {'sizings':>8} {'s/sizing':>9}"]
    for name, seconds, count, _ in searches:
        lines.append(f"{name:8} {seconds:9.1f} {count:8d} {seconds / count:9.3f}")
    lines.append(f"seconds per sizing, ngspice over tables: {ratio:.1f}")
    for name, _, _, evaluation in searches:
        lines.append(f"{name} best: {best_text(evaluation)}")
    lines.append(f"ngspice sizings that failed to simulate: {len(failures)}")
    lines += [f"  {failure}" for failure in failures[:3]]

    lines += ["", "TC of the tables' best sizing, ppm/C, 0 to 100 C at the calibrated code",
              f"{'corner':8} {'tables':>8} {'ngspice':>8} {'ngspice-tables':>15}"]
    lines += [f"{corner:8} {table_tc:8.1f} {spice_tc:8.1f} {difference:+15.1f}"
              for corner, table_tc, spice_tc, difference in rows]
    lines.append(f"largest absolute difference {abs(largest[1]):.1f} ppm/C at {largest[0]}")
    return lines


# ------------------------------------------------------------------------------
# Optimiser benchmark
# ------------------------------------------------------------------------------
# Other jobs on the machine slow the ngspice search more than the tables
# search, so the report gives the load average at the start.

def _progress(count, key, evaluation):
    cost = "failed" if evaluation is None else f"cost {evaluation.cost():.1f}"
    print(f"ngspice sizing {count:3d}  {key}  {cost}", flush=True)


def optimiser_benchmark(output, workers, generations, population):
    kit = kits.get(OPTIMISER_KIT)
    try:
        template, start = size.load_template(kit, DESIGNS)
    except size.SizeError as error:
        raise BenchmarkError(str(error)) from None

    load = os.getloadavg()[0]
    table = tables.load_or_build(kit, workers=workers)
    limits = optimise.Limits()
    folder = output / "runs" / "optimiser"
    shutil.rmtree(folder, ignore_errors=True)

    # search on the tables
    started = time.perf_counter()
    table_best, table_count = optimise.optimise(table, start, limits=limits, generations=generations,
                                                population=population, workers=workers)
    table_seconds = time.perf_counter() - started
    print(f"tables search {table_seconds:.1f} s, {table_count} sizings", flush=True)

    # search on ngspice
    started = time.perf_counter()
    spice_best, spice_count, failures = spice_search(start, limits, generations, population, workers,
                                                     folder, progress=_progress)
    spice_seconds = time.perf_counter() - started
    ratio = cost_ratio(spice_seconds, spice_count, table_seconds, table_count)

    # predicted against simulated TC of the tables' best sizing
    path = folder / "tables-best" / "sizing.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(size.dump(table_best.sizing, COMMAND, template.name))
    simulated, _ = size.check(kit, path, list(table_best.corners), workers, folder=path.parent)
    rows, largest = tc_differences({corner: entry["tc"] for corner, entry in table_best.corners.items()},
                                   {corner: entry["tc"] for corner, entry in simulated.items()})

    header = [
        f"optimiser benchmark: {datetime.date.today().isoformat()}, {os.cpu_count()} cores, "
        f"{workers} workers, load average {load:.1f} at start, tables {table.path.name}",
        f"{kit.name} template, {generations} generations, population {population}, seed {optimise.SEED}, "
        f"variables {' '.join(variable.name for variable in optimise.VARIABLES[kit.name])}",
        f"ngspice cost: unit_l fitted in {FIT_RUNS} runs at tt and 27 C, then the trim and temperature "
        "sweeps at every corner",
        f"ngspice cost leaves out the {', '.join(LEFT_OUT)} margins; its exponent takes R as "
        "R0 + code Ru without the switches",
    ]
    searches = [("tables", table_seconds, table_count, table_best),
                ("ngspice", spice_seconds, spice_count, spice_best)]
    lines = optimiser_report(header, searches, ratio, rows, largest, failures)

    output.mkdir(parents=True, exist_ok=True)
    (output / "optimiser.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)
    return lines


# ------------------------------------------------------------------------------
# Table benchmark
# ------------------------------------------------------------------------------

def tables_benchmark(output, workers, generator):
    shutil.rmtree(output / "tables", ignore_errors=True)
    lines = [f"benchmark: {workers} workers, seed {SEED}"]

    for name in kits.KITS:
        kit = kits.get(name)
        path = output / "tables" / f"{name}.npz"
        started = time.perf_counter()
        table = tables.build(kit, path, workers=workers, runs=output / "runs" / name)
        built = time.perf_counter() - started
        lines.append(f"{name:8} build {built:6.1f} s  {path.stat().st_size / 1e6:5.1f} MB  "
                     f"{len(table.corners)} corners, {table.temps.size} temperatures, "
                     f"{table.lengths.size} lengths")

        for device in kit.mos:
            scalar, vector = lookup_rate(table, device, generator)
            current_error, gm_error = accuracy(kit, table, device, generator, output / "runs" / name)
            lines.append(f"{name:8} {device:13} {scalar:9.0f} lookups/s scalar  {vector:11.0f} points/s vector  "
                         f"ID error median {np.median(current_error) * 100:.2f}% max {current_error.max() * 100:.2f}%  "
                         f"gm/ID error median {np.median(gm_error) * 100:.2f}% max {gm_error.max() * 100:.2f}%")
        for resistor in kit.resistors:
            sheets = "  ".join(f"{corner} {float(table.sheet(resistor, corner, 27)):7.1f}"
                               for corner in table.corners)
            drift = float(table.sheet(resistor, "tt", 100) / table.sheet(resistor, "tt", 0) - 1) / 100
            lines.append(f"{name:8} {resistor:15} ohm/sq at 27 C  {sheets}  "
                         f"tc 0 to 100 C {drift * 1e6:+6.0f} ppm/K at tt")
        for line in lines[-1 - len(kit.mos) - len(kit.resistors):]:
            print(line, flush=True)

    output.mkdir(parents=True, exist_ok=True)
    (output / "tables.txt").write_text("\n".join(lines) + "\n")
    print(lines[0])
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.benchmark",
                                     description="Time the table build, lookups and the optimiser.")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--optimiser-only", action="store_true",
                        help="time only the optimiser against ngspice")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--population", type=int, default=POPULATION)
    args = parser.parse_args(argv)

    output = Path(args.output)
    if not args.optimiser_only:
        tables_benchmark(output, args.workers, np.random.default_rng(SEED))
    try:
        optimiser_benchmark(output, args.workers, args.generations, args.population)
    except (BenchmarkError, size.SizeError, spice.SpiceError, bench.BenchError, trim.TrimError,
            tables.TableError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
