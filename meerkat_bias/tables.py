# ------------------------------------------------------------------------------
# tables.py    gm/ID and resistor tables swept in ngspice
# ------------------------------------------------------------------------------

import argparse
import hashlib
import json
import os
import shutil
import sys
import time
import zipfile
from dataclasses import dataclass
from functools import reduce
from itertools import product
from pathlib import Path

import numpy as np

from meerkat_bias import kits, spice

FORMAT      = 1
QUANTITIES  = ("id_w", "gm_id", "gds_id", "vth")
TEMPS       = tuple(range(0, 101, 10))
RES_VOLTS   = 0.1
GRID_TOL    = 1e-9
LEAK_FLOOR  = 1e-30
CACHE       = Path("build/tables")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    corners: tuple
    temps:   tuple
    lengths: tuple
    vds:     tuple
    vsb:     tuple
    vgs:     tuple


def default_grid(kit, corners=None, temps=None, lengths=None, vds=None):
    kit = kits.get(kit)
    corners = tuple(kit.corners if corners is None else corners)
    for corner in corners:
        kit.corner(corner)
    temps = tuple(float(temp) for temp in (TEMPS if temps is None else temps))
    if len(temps) > 1:
        steps = np.diff(temps)
        if steps[0] <= 0 or not np.allclose(steps, steps[0]):
            raise TableError(f"temperatures must rise in equal steps, got {list(temps)}")
    first = next(iter(kit.mos.values()))
    lengths = tuple(sorted(float(length) for length in (first.lengths if lengths is None else lengths)))
    vds = tuple(sorted(float(volts) for volts in (kit.vds if vds is None else vds)))
    for name, values in (("corners", corners), ("temperatures", temps), ("lengths", lengths), ("vds", vds)):
        if not values:
            raise TableError(f"a table needs at least one of its {name}")
    count = int(round(kit.vdd / kit.vgs_step)) + 1
    vgs = (0.0, kit.vgs_step, count)
    return Grid(corners, temps, lengths, vds, tuple(kit.vsb), vgs)


def vgs_axis(grid):
    start, step, count = grid.vgs
    return start + step * np.arange(int(count))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _temp_sweep(temps):
    if len(temps) == 1:
        return f"temp {temps[0]:g} {temps[0]:g} 1"
    return f"temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}"


def _control(sweep, vectors):
    return [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(vectors),
        sweep,
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]


def _mos_instances(grid):
    for index, (length, vds, vsb) in enumerate(product(grid.lengths, grid.vds, grid.vsb)):
        yield index, length, vds, grid.vsb.index(vsb)


def mos_deck(kit, device, corner, grid, root=None):
    kit = kits.get(kit)
    mos = kit.mos[device]
    sign = 1 if mos.polarity == "n" else -1
    start, step, count = grid.vgs

    lines = [f"* table sweep {kit.name} {corner} {device}"]
    lines += kits.model_lines(kit, corner, root)
    lines += ["", "Vg g 0 0"]
    lines += [f"Vb{index} b{index} 0 {-sign * vsb:g}" for index, vsb in enumerate(grid.vsb)]

    vectors = []
    for index, length, vds, bulk in _mos_instances(grid):
        probe = mos.probe.format(instance=f"x{index}")
        lines.append(f"Vd{index} d{index} 0 {sign * vds:g}")
        lines.append(f"X{index} d{index} g 0 b{bulk} {mos.cell} "
                     f"w={mos.width:g}{mos.unit} l={length:g}{mos.unit}")
        vectors += [f"i(vd{index})", f"{probe}[gm]", f"{probe}[gds]", f"{probe}[vth]"]

    stop = start + step * (count - 1)
    sweep = f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g} {_temp_sweep(grid.temps)}"
    return "\n".join(lines + _control(sweep, vectors)), vectors


def resistor_deck(kit, corner, grid, root=None):
    kit = kits.get(kit)
    lines = [f"* table sweep {kit.name} {corner} resistors"]
    lines += kits.model_lines(kit, corner, root)
    lines.append("")

    vectors = []
    index = 0
    for resistor in kit.resistors.values():
        for length in resistor.lengths:
            lines.append(f"Vr{index} r{index} 0 {RES_VOLTS:g}")
            lines.append(f"X{index} r{index} 0 0 {resistor.cell} "
                         f"w={resistor.width:g}{resistor.unit} l={length:g}{resistor.unit}")
            vectors.append(f"i(vr{index})")
            index += 1

    return "\n".join(lines + _control(f"dc {_temp_sweep(grid.temps)}", vectors)), vectors


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def _column(data, name, where):
    if name.lower() not in data:
        raise TableError(f"{where}: sweep file has no column {name}")
    return data[name.lower()]


def _check_scale(data, expected, where):
    scale = next(iter(data.values()))
    if scale.shape != expected.shape or not np.allclose(scale, expected, atol=1e-6):
        raise TableError(f"{where}: sweep points do not follow the table grid "
                         f"({scale.size} points where {expected.size} were asked)")


def reduce_mos(kit, device, grid, data, vectors, where):
    kit = kits.get(kit)
    mos = kit.mos[device]
    sign = 1 if mos.polarity == "n" else -1
    vgs = vgs_axis(grid)
    temps = len(grid.temps)
    _check_scale(data, np.tile(sign * vgs, temps), where)

    shape = (temps, len(grid.lengths), len(grid.vds), len(grid.vsb), vgs.size, len(QUANTITIES))
    table = np.empty(shape)
    for index, length, vds, bulk in _mos_instances(grid):
        current, gm, gds, vth = (_column(data, name, where).reshape(temps, vgs.size)
                                 for name in vectors[4 * index: 4 * index + 4])
        drain = -sign * current / mos.width
        l_index = grid.lengths.index(length)
        v_index = grid.vds.index(vds)
        with np.errstate(divide="ignore", invalid="ignore"):
            table[:, l_index, v_index, bulk, :, 0] = drain
            table[:, l_index, v_index, bulk, :, 1] = np.abs(gm) / np.abs(current)
            table[:, l_index, v_index, bulk, :, 2] = np.abs(gds) / np.abs(current)
        table[:, l_index, v_index, bulk, :, 3] = np.abs(vth)
    return table


def reduce_resistors(kit, grid, data, vectors, where):
    kit = kits.get(kit)
    _check_scale(data, np.array(grid.temps), where)
    tables = {}
    index = 0
    for name, resistor in kit.resistors.items():
        resistance = []
        for _ in resistor.lengths:
            current = -_column(data, vectors[index], where)
            if np.any(current <= 0):
                raise TableError(f"{where}: {name} carries no current")
            resistance.append(RES_VOLTS / current)
            index += 1
        tables[name] = np.stack(resistance, axis=-1)
    return tables


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def grid_key(kit, grid, root=None):
    kit = kits.get(kit)
    description = json.dumps({"format": FORMAT, "kit": kit.name, "grid": grid.__dict__,
                              "mos": {name: [mos.width, mos.cell] for name, mos in kit.mos.items()},
                              "resistors": {name: [res.width, list(res.lengths), res.cell]
                                            for name, res in kit.resistors.items()}},
                             sort_keys=True)
    digest = hashlib.sha256(kits.model_hash(kit, root).encode())
    digest.update(description.encode())
    return digest.hexdigest()


def build(kit, output, grid=None, workers=None, progress=None, root=None, runs=None, command=""):
    kit = kits.get(kit)
    grid = grid or default_grid(kit)
    output = Path(output)
    # a build of its own folder, since two processes may build the same table at once
    runs = Path(runs) if runs else CACHE / "runs" / f"{kit.name}-{output.stem}-{os.getpid()}"
    model_hash = kits.model_hash(kit, root)

    # One run for each VSB value. With 270 instances in one deck, ngspice
    # returned the gm of other instances for most of them, while 180 were right.
    jobs = []
    vectors = {}
    single = {index: Grid(grid.corners, grid.temps, grid.lengths, grid.vds, (vsb,), grid.vgs)
              for index, vsb in enumerate(grid.vsb)}
    for corner in grid.corners:
        for device in kit.mos:
            for index, part in single.items():
                deck, names = mos_deck(kit, device, corner, part, root)
                jobs.append(spice.Job(f"{corner}-{device}-{index}", deck, data=("sweep.txt",)))
                vectors[jobs[-1].name] = names
        deck, names = resistor_deck(kit, corner, grid, root)
        jobs.append(spice.Job(f"{corner}-resistors", deck, data=("sweep.txt",)))
        vectors[jobs[-1].name] = names

    try:
        results = spice.run_many(jobs, runs, kit, workers, progress, root)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None

    arrays = {f"mos/{device}": np.empty((len(grid.corners), len(grid.temps), len(grid.lengths),
                                         len(grid.vds), len(grid.vsb), int(grid.vgs[2]),
                                         len(QUANTITIES)), dtype=np.float32)
              for device in kit.mos}
    arrays.update({f"res/{name}": np.empty((len(grid.corners), len(grid.temps), 2))
                   for name in kit.resistors})
    for result in results:
        corner, _, part = result.name.partition("-")
        position = grid.corners.index(corner)
        where = f"table run {result.name}"
        if part == "resistors":
            for name, table in reduce_resistors(kit, grid, result.data["sweep.txt"],
                                                vectors[result.name], where).items():
                arrays[f"res/{name}"][position] = table
        else:
            device, _, index = part.rpartition("-")
            table = reduce_mos(kit, device, single[int(index)], result.data["sweep.txt"],
                               vectors[result.name], where)
            arrays[f"mos/{device}"][position, :, :, :, int(index)] = table[:, :, :, 0]
        (result.folder / "sweep.txt").unlink()

    meta = {
        "format": FORMAT,
        "kit": kit.name,
        "model_hash": model_hash,
        "key": grid_key(kit, grid, root),
        "command": command,
        "grid": {"corners": list(grid.corners), "temps": list(grid.temps),
                 "lengths": list(grid.lengths), "vds": list(grid.vds), "vsb": list(grid.vsb),
                 "vgs": list(grid.vgs)},
        "quantities": list(QUANTITIES),
        "mos": {name: {"polarity": mos.polarity, "width": mos.width} for name, mos in kit.mos.items()},
        "resistors": {name: {"width": res.width, "lengths": list(res.lengths)}
                      for name, res in kit.resistors.items()},
    }
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial.npz")
    np.savez_compressed(partial, meta=np.array(json.dumps(meta, sort_keys=True)), **arrays)
    partial.replace(output)
    shutil.rmtree(runs, ignore_errors=True)
    return Tables.load(output)


def cache_path(kit, cache=CACHE, root=None):
    kit = kits.get(kit)
    return Path(cache) / f"{kit.name}-{grid_key(kit, default_grid(kit), root)[:16]}.npz"


def load_or_build(kit, cache=CACHE, workers=None, progress=None, root=None, force=False):
    path = cache_path(kit, cache, root)
    if path.exists() and not force:
        return Tables.load(path)
    return build(kit, path, workers=workers, progress=progress, root=root,
                 command=f"meerkat-bias tables {kits.get(kit).name}")


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def _axis_weights(axis, value, name):
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if axis.size == 1:
        if not np.all(np.abs(value - axis[0]) <= GRID_TOL * max(1.0, abs(axis[0]))):
            raise TableError(f"{name} {value} is not the table's only value {axis[0]:g}")
        zero = np.zeros(value.shape, dtype=int)
        return [(zero, np.ones(value.shape))]
    low, high = axis[0], axis[-1]
    span = (high - low) * GRID_TOL
    if np.any(value < low - span) or np.any(value > high + span):
        raise TableError(f"{name} {value} is outside the table's {low:g} to {high:g}")
    index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2)
    fraction = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return [(index, 1.0 - fraction), (index + 1, fraction)]


def _scalar_weights(axis, value, name):
    if axis.size == 1:
        if abs(value - axis[0]) > GRID_TOL * max(1.0, abs(axis[0])):
            raise TableError(f"{name} {value:g} is not the table's only value {axis[0]:g}")
        return [0], [1.0]
    low, high = axis[0], axis[-1]
    span = (high - low) * GRID_TOL
    if not low - span <= value <= high + span:
        raise TableError(f"{name} {value:g} is outside the table's {low:g} to {high:g}")
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), axis.size - 2)
    fraction = min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
    return [index, index + 1], [1.0 - fraction, fraction]


def interpolate(values, axes, points):
    # one block of neighbours for a single point, corner by corner for arrays
    if all(np.ndim(point) == 0 for point in points):
        pairs = [_scalar_weights(axis, float(point), name) for (name, axis), point in zip(axes, points)]
        trailing = values.shape[len(pairs):]
        rows = values.reshape(-1, int(np.prod(trailing, dtype=int)))
        offsets, weights = [0], [1.0]
        for size, (indices, fractions) in zip(values.shape, pairs):
            offsets = [offset * size + index for offset in offsets for index in indices]
            weights = [weight * fraction for weight in weights for fraction in fractions]
        return np.dot(weights, rows[offsets]).reshape(trailing)

    weights = [_axis_weights(axis, point, name) for (name, axis), point in zip(axes, points)]
    total = 0.0
    for corner in product(*weights):
        index = tuple(item[0] for item in corner)
        weight = reduce(np.multiply, [item[1] for item in corner])
        total = total + weight * values[index]
    return total


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Tables:
    def __init__(self, path, meta, arrays):
        self.path = Path(path)
        self.meta = meta
        self.kit = kits.get(meta["kit"])
        grid = meta["grid"]
        self.corners = tuple(grid["corners"])
        self.temps = np.array(grid["temps"], dtype=float)
        self.lengths = np.array(grid["lengths"], dtype=float)
        self.vds = np.array(grid["vds"], dtype=float)
        self.vsb = np.array(grid["vsb"], dtype=float)
        start, step, count = grid["vgs"]
        self.vgs = start + step * np.arange(int(count))
        self.arrays = arrays
        self._slices = {}

    # reading
    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as archive:
                meta = json.loads(str(archive["meta"]))
                arrays = {name: np.asarray(archive[name])
                          for name in archive.files if name != "meta"}
        except FileNotFoundError:
            raise TableError(f"{path}: table file not found") from None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile,
                json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: not a readable table file ({type(error).__name__}: {error})") from None

        try:
            tables = cls(path, meta, arrays)
            tables._check()
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: table file is incomplete ({type(error).__name__}: {error})") from None
        return tables

    def _check(self):
        if self.meta.get("format") != FORMAT:
            raise TableError(f"{self.path}: table format {self.meta.get('format')!r}, "
                             f"this tool reads format {FORMAT}")
        for device in self.meta["mos"]:
            shape = (len(self.corners), self.temps.size, self.lengths.size, self.vds.size,
                     self.vsb.size, self.vgs.size, len(QUANTITIES))
            array = self.arrays.get(f"mos/{device}")
            if array is None or array.shape != shape:
                raise TableError(f"{self.path}: mos/{device} is missing or not of shape {shape}")
            if not np.all(np.isfinite(array[..., 0])) or not np.all(np.isfinite(array[..., 3])):
                raise TableError(f"{self.path}: mos/{device} holds values that are not finite")
        for name in self.meta["resistors"]:
            array = self.arrays.get(f"res/{name}")
            shape = (len(self.corners), self.temps.size, 2)
            if array is None or array.shape != shape:
                raise TableError(f"{self.path}: res/{name} is missing or not of shape {shape}")
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise TableError(f"{self.path}: res/{name} holds a resistance that is not positive")

    # selection
    def _corner(self, corner):
        if corner not in self.corners:
            raise TableError(f"{self.path}: no corner {corner!r}, the table has {', '.join(self.corners)}")
        return self.corners.index(corner)

    def _mos(self, device):
        if device not in self.meta["mos"]:
            raise TableError(f"{self.path}: no MOS device {device!r}, the table has "
                             f"{', '.join(self.meta['mos'])}")
        return self.arrays[f"mos/{device}"]

    def _quantity(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, the quantities are {', '.join(QUANTITIES)}")
        return QUANTITIES.index(quantity)

    def _slice(self, device, quantity, corner):
        key = (device, quantity, corner)
        if key not in self._slices:
            values = self._mos(device)[self._corner(corner), ..., self._quantity(quantity)]
            if quantity == "id_w":
                # weak-inversion current is exponential in VGS and T, so its log is interpolated
                values = np.log(np.maximum(values, LEAK_FLOOR))
            self._slices[key] = np.ascontiguousarray(values)
        return self._slices[key]

    def _axes(self):
        return [("temperature", self.temps), ("log length", np.log(self.lengths)),
                ("vds", self.vds), ("vsb", self.vsb), ("vgs", self.vgs)]

    # MOS lookups
    def mos(self, device, quantity, corner, temp, length, vgs, vds, vsb=0.0):
        values = self._slice(device, quantity, corner)
        result = interpolate(values, self._axes(), (temp, np.log(length), vds, vsb, vgs))
        return np.exp(result) if quantity == "id_w" else result

    def curve(self, device, quantity, corner, temp, length, vds, vsb=0.0):
        values = self._slice(device, quantity, corner)
        points = [float(point) for point in (temp, np.log(length), vds, vsb)]
        result = interpolate(values, self._axes()[:-1], points)
        return np.exp(result) if quantity == "id_w" else result

    def vgs_for(self, device, corner, temp, length, id_w, vds, vsb=0.0):
        log_current = np.log(self.curve(device, "id_w", corner, temp, length, vds, vsb))
        rising = np.diff(log_current) > 0
        start = rising.size - np.argmin(rising[::-1]) if not rising.all() else 0
        if start >= rising.size:
            raise TableError(f"{device}: current does not rise with VGS at the top of the table")
        log_current, vgs = log_current[start:], self.vgs[start:]
        target = np.log(id_w)
        if np.any(target < log_current[0]) or np.any(target > log_current[-1]):
            raise TableError(f"{device}: ID/W {id_w} A/um is outside the table's "
                             f"{np.exp(log_current[0]):.3g} to {np.exp(log_current[-1]):.3g} A/um")
        return np.interp(target, log_current, vgs)

    def at_current(self, device, quantity, corner, temp, length, id_w, vds, vsb=0.0):
        vgs = self.vgs_for(device, corner, temp, length, id_w, vds, vsb)
        return self.mos(device, quantity, corner, temp, length, vgs, vds, vsb)

    # resistor lookups
    def _resistor(self, name, corner):
        if name not in self.meta["resistors"]:
            raise TableError(f"{self.path}: no resistor {name!r}, the table has "
                             f"{', '.join(self.meta['resistors'])}")
        return self.arrays[f"res/{name}"][self._corner(corner)]

    def _resistor_at(self, name, corner, temp):
        values = self._resistor(name, corner)
        weights = _axis_weights(self.temps, temp, "temperature")
        return sum(weight[..., None] * values[index] for index, weight in weights)

    def sheet(self, name, corner, temp):
        short, long = self._resistor_at(name, corner, temp).T
        first, second = self.meta["resistors"][name]["lengths"]
        width = self.meta["resistors"][name]["width"]
        return (long - short) * width / (second - first)

    def ends(self, name, corner, temp):
        short = self._resistor_at(name, corner, temp).T[0]
        first = self.meta["resistors"][name]["lengths"][0]
        width = self.meta["resistors"][name]["width"]
        return short - self.sheet(name, corner, temp) * first / width

    # A unit of another width takes the swept sheet and contact resistance
    # scaled by width, which leaves out narrow-width effects of the model.
    def resistance(self, name, corner, temp, length, width=None):
        self._resistor(name, corner)
        swept = self.meta["resistors"][name]["width"]
        width = swept if width is None else width
        if width <= 0:
            raise TableError(f"{self.path}: resistor {name} width {width!r} is not above zero")
        return self.ends(name, corner, temp) * swept / width + self.sheet(name, corner, temp) * length / width


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="meerkat-bias tables",
        description="Sweep the kit's MOS and resistor devices in ngspice into lookup tables.")
    parser.add_argument("kit", metavar="KIT", help=f"process kit ({', '.join(kits.KITS)})")
    parser.add_argument("--cache", metavar="DIR", default=str(CACHE),
                        help=f"folder of full tables, default {CACHE}")
    parser.add_argument("--output", metavar="FILE",
                        help="write an extract here instead of the full table")
    parser.add_argument("--corners", metavar="CORNER", nargs="+", help="extract: corners")
    parser.add_argument("--temps", metavar="C", type=float, nargs="+", help="extract: temperatures")
    parser.add_argument("--lengths", metavar="UM", type=float, nargs="+", help="extract: lengths")
    parser.add_argument("--vds", metavar="V", type=float, nargs="+", help="extract: drain voltages")
    parser.add_argument("--workers", metavar="N", type=int, help="parallel ngspice runs, default the cores")
    parser.add_argument("--force", action="store_true", help="sweep again even if the cache holds the table")
    return parser


def _progress(kit_name):
    def report(done, total, name):
        print(f"tables {kit_name}: {done}/{total} runs, {name} done", file=sys.stderr, flush=True)
    return report


def main(argv=None):
    args = _parser().parse_args(argv)
    extract = any(value is not None for value in (args.corners, args.temps, args.lengths, args.vds))
    started = time.monotonic()

    try:
        kit = kits.get(args.kit)
        if extract and not args.output:
            raise TableError("an extract (--corners, --temps, --lengths or --vds) needs --output")
        if args.output:
            grid = default_grid(kit, args.corners, args.temps, args.lengths, args.vds)
            words = [f"meerkat-bias tables {kit.name} --output {args.output}"]
            for option in ("corners", "temps", "lengths", "vds"):
                values = getattr(args, option)
                if values is not None:
                    words.append(f"--{option} " + " ".join(f"{value:g}" if isinstance(value, float)
                                                            else value for value in values))
            path = build(kit, args.output, grid, args.workers, _progress(kit.name),
                         command=" ".join(words)).path
        else:
            path = load_or_build(kit, args.cache, args.workers, _progress(kit.name),
                                 force=args.force).path
    except (kits.KitError, TableError, spice.SpiceError) as error:
        print(f"meerkat-bias tables: {error}", file=sys.stderr)
        return 1

    print(f"tables {kit.name}: {path} ({path.stat().st_size / 1e6:.1f} MB, "
          f"{time.monotonic() - started:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
