# ------------------------------------------------------------------------------
# benchmark.py    table build time, lookup rate and accuracy
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from meerkat_bias import kits, spice, tables

SEED            = 7
LOOKUPS         = 20000
VECTOR_POINTS   = 200000
ACCURACY_POINTS = 12
OUTPUT          = Path("build/bench")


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
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meerkat_bias.benchmark",
                                     description="Time the table build and measure lookups.")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    output = Path(args.output)
    shutil.rmtree(output / "tables", ignore_errors=True)
    generator = np.random.default_rng(SEED)
    lines = [f"benchmark: {args.workers} workers, seed {SEED}"]

    for name in kits.KITS:
        kit = kits.get(name)
        path = output / "tables" / f"{name}.npz"
        started = time.perf_counter()
        table = tables.build(kit, path, workers=args.workers, runs=output / "runs" / name)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
