# ------------------------------------------------------------------------------
# mismatch.py    MOS pair mismatch fitted from ngspice samples
# ------------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from meerkat_bias import kits, spice
from meerkat_bias.trim import write_whole

FORMAT       = 1
WIDTHS       = (1.0, 4.0, 16.0)
LENGTHS      = (0.5, 2.0, 8.0)
GM_ID        = (6.0, 12.0, 18.0)
SAMPLES      = 60
PAIR_SAMPLES = 200
SEED         = 1
PAIR_SEED    = 10001
TEMP         = 27.0
SWEEP_STEP   = 0.002
GRID_TOL     = 1e-9
CONFIDENCE   = 0.95
CACHE        = Path("build/tables")

# The Pelgrom form holds past the grid, so extend=True lets the fit answer up
# to these sizes (um) and gm/ID (/V), below the SKY130 nFET's weak-inversion
# peak of about 26.2 /V. Pair checks there are kept in tests/cases/mismatch_reach.json.
REACH_SIZE   = 40.0
REACH_GM_ID  = 26.0

# the bank's devices on each kit
DEVICES = {
    "sky130": ("nfet_01v8", "pfet_01v8"),
    "sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos"),
}

# The kit corners carry no mismatch section yet, so the typical mismatch
# libraries are named here. SKY130's tt_mm is its tt with MC_MM_SWITCH set,
# and SG13G2's mos_tt_mismatch gives the same device as mos_tt when mm_ok is
# 0, so the nominal runs take the kit's own tt corner.
MISMATCH_LINES = {
    "sky130": (f".lib {kits.SKY130_LIB} tt_mm",),
    "sg13g2": (f".lib {kits.SG13G2_MODELS}/cornerMOSlv.lib mos_tt_mismatch",),
}
MISMATCH_FILES = {
    "sky130": (),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
               "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"),
}

# The mean offset of each point's samples from nominal must lie within
# MEAN_ERRORS standard errors, plus the shift that the exponential law of weak
# inversion gives a spread threshold, or the nominal and mismatch libraries
# do not hold the same device.
MEAN_ERRORS = 4.0

# Each point's sample sigma must lie within FIT_SHAPE of the fit, plus
# FIT_ERRORS standard errors of a sample sigma (9 % at 60 samples). With 600
# samples every point of both kits lies within 8 % of its fit
# (python -m meerkat_bias.mismatch KIT --samples 600, run on 2026-12-25).
FIT_SHAPE  = 0.08
FIT_ERRORS = 3.5


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    widths:  tuple = WIDTHS
    lengths: tuple = LENGTHS
    gm_id:   tuple = GM_ID
    samples: int   = SAMPLES
    seed:    int   = SEED
    temp:    float = TEMP


def devices(kit):
    kit = kits.get(kit)
    if kit.name not in DEVICES:
        raise MismatchError(f"{kit.name} has no mismatch devices")
    return DEVICES[kit.name]


def drain_volts(kit):
    return kits.get(kit).vdd / 2


def _mos(kit, device):
    kit = kits.get(kit)
    if device not in devices(kit):
        raise MismatchError(f"{kit.name} has no mismatch device {device!r}, "
                            f"its devices are {', '.join(devices(kit))}")
    return kit.mos[device]


def _geometries(grid):
    return [(width, length) for width in grid.widths for length in grid.lengths]


def _check_grid(grid):
    for name, values in (("widths", grid.widths), ("lengths", grid.lengths), ("gm/ID", grid.gm_id)):
        if not values or any(value <= 0 for value in values) or list(values) != sorted(set(values)):
            raise MismatchError(f"grid {name} {list(values)} must be positive and rising")
    if grid.samples < 3:
        raise MismatchError(f"{grid.samples} samples cannot give a spread, at least 3 are needed")


# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------

def mismatch_lines(kit, root=None):
    kit = kits.get(kit)
    if kit.name not in MISMATCH_LINES:
        raise MismatchError(f"{kit.name} has no mismatch model section")
    lines = [line.format(pdk_root=kits.pdk_root(root)) for line in MISMATCH_LINES[kit.name]]
    for line in lines:
        _, library, section = line.split()
        try:
            text = Path(library).read_text(errors="replace")
        except OSError as error:
            raise MismatchError(f"{kit.name}: mismatch library {library} is unreadable "
                                f"({error.strerror or error})") from None
        labels = {fields[1].lower() for fields in (row.split() for row in text.splitlines())
                  if len(fields) == 2 and fields[0].lower() == ".lib"}
        if section.lower() not in labels:
            raise MismatchError(f"{kit.name}: {library} has no section {section}")
    return lines


def model_hash(kit, root=None):
    kit = kits.get(kit)
    base = kits.pdk_root(root)
    digest = hashlib.sha256(kits.model_hash(kit, root).encode())
    for pattern in MISMATCH_FILES.get(kit.name, ()):
        path = base / pattern
        if not path.is_file():
            raise MismatchError(f"{kit.name}: mismatch model file {path} is missing (PDK_ROOT is {base})")
        digest.update(pattern.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def grid_key(kit, grid=Grid(), root=None):
    kit = kits.get(kit)
    description = json.dumps({"format": FORMAT, "kit": kit.name, "grid": grid.__dict__,
                              "drain": drain_volts(kit), "sections": list(MISMATCH_LINES[kit.name]),
                              "devices": {name: kit.mos[name].cell for name in devices(kit)}},
                             sort_keys=True)
    digest = hashlib.sha256(model_hash(kit, root).encode())
    digest.update(description.encode())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _instance(mos, index, width, length):
    return [f"Vm{index} d d{index} 0",
            f"X{index} d{index} g 0 0 {mos.cell} w={width:g}{mos.unit} l={length:g}{mos.unit}"]


def _control(analysis, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            "save " + " ".join(vectors), analysis, "wrdata data.txt " + " ".join(vectors),
            ".endc", ".end", ""]


def sweep_deck(kit, device, grid, root=None):
    kit = kits.get(kit)
    mos = _mos(kit, device)
    sign = 1 if mos.polarity == "n" else -1
    lines = [f"* mismatch gate sweep {kit.name} {device}"] + kits.model_lines(kit, "tt", root)
    lines += [f".temp {grid.temp:g}", "Vg g 0 0", f"Vd d 0 {sign * drain_volts(kit):g}"]
    vectors = []
    for index, (width, length) in enumerate(_geometries(grid)):
        lines += _instance(mos, index, width, length)
        vectors.append(f"i(vm{index})")
    analysis = f"dc vg 0 {sign * kit.vdd:g} {sign * SWEEP_STEP:g}"
    return "\n".join(lines + _control(analysis, vectors))


def _gate_source(sign, gates):
    # one DC sweep point for each bias, the gate following the step index
    points = ", ".join(f"{index}, {sign * volts:.9g}" for index, volts in enumerate(gates))
    return f"Bg g 0 V = pwl(v(step), {points})"


def bias_deck(kit, device, width, length, gates, count, seed, root=None, mismatch=True, temp=TEMP):
    kit = kits.get(kit)
    mos = _mos(kit, device)
    sign = 1 if mos.polarity == "n" else -1
    state = "samples" if mismatch else "nominal"
    lines = [f"* mismatch {state} {kit.name} {device} w={width:g} l={length:g}"]
    lines += mismatch_lines(kit, root) if mismatch else kits.model_lines(kit, "tt", root)
    lines += [f".option seed={seed}", f".temp {temp:g}", "Vstep step 0 0",
              _gate_source(sign, gates), f"Vd d 0 {sign * drain_volts(kit):g}"]
    vectors = []
    for index in range(count):
        lines += _instance(mos, index, width, length)
        vectors.append(f"i(vm{index})")
    analysis = f"dc vstep 0 {len(gates) - 1} 1"
    return "\n".join(lines + _control(analysis, vectors))


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def _currents(data, count, rows, where):
    columns = []
    for index in range(count):
        name = f"i(vm{index})"
        if name not in data:
            raise MismatchError(f"{where}: data file has no column {name}")
        columns.append(np.abs(data[name]))
    currents = np.array(columns)
    if currents.shape[1] != rows:
        raise MismatchError(f"{where}: {currents.shape[1]} points where {rows} were asked")
    if np.any(currents <= 0):
        raise MismatchError(f"{where}: a device carries no current")
    return currents


def gate_for(vgs, current, target, where):
    # the strong-inversion side of the gm/ID peak, where gm/ID falls with VGS
    gm_id = np.gradient(np.log(current), vgs)
    peak = int(np.argmax(gm_id))
    if target > gm_id[peak]:
        raise MismatchError(f"{where}: gm/ID {target:g} /V is above the device's peak {gm_id[peak]:.3g} /V")
    if target < gm_id[-1]:
        raise MismatchError(f"{where}: gm/ID {target:g} /V is below {gm_id[-1]:.3g} /V at the top of the sweep")
    above = np.nonzero(gm_id[peak:] >= target)[0][-1] + peak
    if above == gm_id.size - 1:
        return float(vgs[-1])
    low, high = gm_id[above], gm_id[above + 1]
    return float(vgs[above] + (low - target) / (low - high) * (vgs[above + 1] - vgs[above]))


def gates(kit, device, grid, data, where):
    sign = 1 if _mos(kit, device).polarity == "n" else -1
    count = len(_geometries(grid))
    if "v-sweep" not in data:
        raise MismatchError(f"{where}: data file has no sweep column")
    vgs = sign * data["v-sweep"]
    expected = SWEEP_STEP * np.arange(int(round(kits.get(kit).vdd / SWEEP_STEP)) + 1)
    if vgs.shape != expected.shape or not np.allclose(vgs, expected, atol=1e-6):
        raise MismatchError(f"{where}: {vgs.size} gate points where {expected.size} were asked")
    currents = _currents(data, count, expected.size, where)
    result = np.empty((len(grid.widths), len(grid.lengths), len(grid.gm_id)))
    for index, (width, length) in enumerate(_geometries(grid)):
        row, column = divmod(index, len(grid.lengths))
        for position, target in enumerate(grid.gm_id):
            result[row, column, position] = gate_for(vgs, currents[index], target,
                                                     f"{where}, w={width:g} l={length:g}")
    return result


def spread(nominal, samples):
    relative = samples / nominal - 1.0
    return relative.mean(axis=0), relative.std(axis=0, ddof=1)


def check_mean(mean, sigma, count, where):
    allowed = MEAN_ERRORS * sigma / math.sqrt(count) + sigma ** 2
    if np.any(np.abs(mean) > allowed):
        worst = int(np.argmax(np.abs(mean) / allowed))
        raise MismatchError(f"{where}: mean offset {mean.flat[worst]:.3g} from nominal exceeds "
                            f"{allowed.flat[worst]:.3g}, so nominal and mismatch models differ")


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# Pelgrom's law on the effective area, with the spread of the edges beside it:
#
#   sigma^2 = (gm_id^2 A_VT^2 + A_beta^2) / (W' L') + (A_W / W)^2 + (A_L / L)^2
#
# with W' = W - dW and L' = L - dL. Both kits need the extra terms. SKY130
# scales the nfet_01v8 threshold spread up by 1.5 at W = 1 um, L = 0.5 um,
# which dW and dL follow, and SG13G2 draws its width and length with a spread
# of their own, which A_W and A_L follow. The squares are linear for a given
# dW and dL, and each variance is weighted by its own inverse, because a
# sample variance has the same relative error at every point.

EDGE_LIMIT = 0.45
EDGE_STEPS = 46


@dataclass(frozen=True)
class Fit:
    a_vt:    float
    a_beta:  float
    a_w:     float = 0.0
    a_l:     float = 0.0
    delta_w: float = 0.0
    delta_l: float = 0.0


def _terms(width, length, gm_id, delta_w, delta_l):
    width, length, gm_id = (np.asarray(values, dtype=float) for values in (width, length, gm_id))
    area = (width - delta_w) * (length - delta_l)
    return np.stack(np.broadcast_arrays(gm_id ** 2 / area, 1 / area, 1 / width ** 2, 1 / length ** 2), axis=-1)


def pelgrom(fitted, width, length, gm_id):
    squares = np.array([fitted.a_vt, fitted.a_beta, fitted.a_w, fitted.a_l]) ** 2
    return np.sqrt(_terms(width, length, gm_id, fitted.delta_w, fitted.delta_l) @ squares)


def _linear(widths, lengths, gm_id, sigma, delta_w, delta_l):
    matrix = _terms(widths, lengths, gm_id, delta_w, delta_l) / sigma[:, None] ** 2
    squares, residual = optimize.nnls(matrix, np.ones_like(sigma))
    return Fit(*(float(value) for value in np.sqrt(squares)), float(delta_w), float(delta_l)), residual


def fit(widths, lengths, gm_id, sigma):
    widths, lengths, gm_id, sigma = (np.asarray(values, dtype=float).ravel()
                                     for values in (widths, lengths, gm_id, sigma))
    if not widths.size == lengths.size == gm_id.size == sigma.size:
        raise MismatchError("fit: the point arrays differ in length")
    if not all(np.all(np.isfinite(values)) and np.all(values > 0)
               for values in (widths, lengths, gm_id, sigma)):
        raise MismatchError("fit: every width, length, gm/ID and sigma must be finite and above zero")
    if np.unique(gm_id).size < 2 or np.unique(widths).size < 3 or np.unique(lengths).size < 3:
        raise MismatchError("fit: two gm/ID values and three widths and lengths are the least "
                            "that part the six terms")

    # coarse grid of dW and dL, then a bounded simplex from its best point
    top_w, top_l = EDGE_LIMIT * widths.min(), EDGE_LIMIT * lengths.min()

    def cost(edge):
        return _linear(widths, lengths, gm_id, sigma, *edge)[1]

    grid = [(delta_w, delta_l) for delta_w in np.linspace(0, top_w, EDGE_STEPS)
            for delta_l in np.linspace(0, top_l, EDGE_STEPS)]
    start = min(grid, key=cost)
    found = optimize.minimize(cost, start, method="Nelder-Mead", bounds=[(0, top_w), (0, top_l)],
                              options={"xatol": 1e-9, "fatol": 1e-14, "maxiter": 4000})
    delta_w, delta_l = (float(value) for value in (found.x if found.fun <= cost(start) else start))
    if delta_w >= top_w * (1 - 1e-3) or delta_l >= top_l * (1 - 1e-3):
        raise MismatchError(f"fit: dW {delta_w:.3g} um or dL {delta_l:.3g} um runs into its limit of "
                            f"{EDGE_LIMIT:.0%} of the least width or length, so the law does not hold")
    return _linear(widths, lengths, gm_id, sigma, delta_w, delta_l)[0]


def _axes(grid):
    widths, lengths, gm_id = np.meshgrid(grid.widths, grid.lengths, grid.gm_id, indexing="ij")
    return widths, lengths, gm_id


def fit_limit(count):
    return FIT_SHAPE + FIT_ERRORS / math.sqrt(2 * (count - 1))


def check_fit(ratio, count, where):
    ratio = np.asarray(ratio, dtype=float)
    limit = fit_limit(count)
    if not np.all(np.isfinite(ratio)) or np.any(np.abs(ratio - 1) > limit):
        worst = int(np.nanargmax(np.where(np.isfinite(ratio), np.abs(ratio - 1), np.inf)))
        raise MismatchError(f"{where}: a sample sigma is {ratio.flat[worst]:.3f} times the fit, "
                            f"beyond the {limit:.0%} allowed at {count} samples")


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def _run(jobs, runs, kit, workers, progress, root):
    try:
        return {result.name: result for result in spice.run_many(jobs, runs, kit, workers, progress, root)}
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None


def build(kit, output, grid=Grid(), workers=None, progress=None, root=None, runs=None, command=""):
    kit = kits.get(kit)
    _check_grid(grid)
    output = Path(output)
    runs = Path(runs) if runs else output.parent / "runs" / f"mismatch-{kit.name}-{os.getpid()}"
    names = devices(kit)

    # a missing mismatch section stops the build before any run
    mismatch_lines(kit, root)

    # gate voltages of the gm/ID points
    jobs = [spice.Job(f"sweep-{device}", sweep_deck(kit, device, grid, root), data=("data.txt",))
            for device in names]
    results = _run(jobs, runs, kit, workers, progress, root)
    biases = {device: gates(kit, device, grid, results[f"sweep-{device}"].data["data.txt"],
                            f"gate sweep of {device}") for device in names}

    # Nominal and sampled currents at those gates. Every instance of the
    # mismatch library draws its own spread, so the samples of one geometry
    # are instances of one run, and its gm/ID points share them.
    jobs = []
    for number, device in enumerate(names):
        for index, (width, length) in enumerate(_geometries(grid)):
            row, column = divmod(index, len(grid.lengths))
            volts = biases[device][row, column]
            seed = grid.seed + number * len(_geometries(grid)) + index
            jobs.append(spice.Job(f"nominal-{device}-{index}",
                                  bias_deck(kit, device, width, length, volts, 1, seed, root,
                                            mismatch=False, temp=grid.temp), data=("data.txt",)))
            jobs.append(spice.Job(f"samples-{device}-{index}",
                                  bias_deck(kit, device, width, length, volts, grid.samples, seed, root,
                                            temp=grid.temp), data=("data.txt",)))
    results = _run(jobs, runs, kit, workers, progress, root)

    shape = (len(grid.widths), len(grid.lengths), len(grid.gm_id))
    widths, lengths, gm_id = _axes(grid)
    table = {}
    for device in names:
        nominal = np.empty(shape)
        mean = np.empty(shape)
        single = np.empty(shape)
        relative = np.empty(shape + (grid.samples,))
        for index, (width, length) in enumerate(_geometries(grid)):
            row, column = divmod(index, len(grid.lengths))
            where = f"{kit.name} {device} w={width:g} l={length:g}"
            base = _currents(results[f"nominal-{device}-{index}"].data["data.txt"], 1,
                             len(grid.gm_id), where)[0]
            drawn = _currents(results[f"samples-{device}-{index}"].data["data.txt"], grid.samples,
                              len(grid.gm_id), where)
            nominal[row, column] = base
            mean[row, column], single[row, column] = spread(base, drawn)
            relative[row, column] = (drawn / base - 1.0).T
        check_mean(mean, single, grid.samples, f"{kit.name} {device}")
        pair = math.sqrt(2) * single
        fitted = fit(widths, lengths, gm_id, pair)
        ratio = pair / pelgrom(fitted, widths, lengths, gm_id)
        check_fit(ratio, grid.samples, f"{kit.name} {device}")
        table[device] = {
            "polarity":   kits.get(kit).mos[device].polarity,
            "a_vt":       fitted.a_vt,
            "a_beta":     fitted.a_beta,
            "a_w":        fitted.a_w,
            "a_l":        fitted.a_l,
            "delta_w":    fitted.delta_w,
            "delta_l":    fitted.delta_l,
            "vgs":        biases[device].tolist(),
            "id":         nominal.tolist(),
            "mean":       mean.tolist(),
            "sigma_pair": pair.tolist(),
            "fit_ratio":  ratio.tolist(),
            "samples":    relative.tolist(),
        }

    meta = {
        "format":     FORMAT,
        "kit":        kit.name,
        "model_hash": model_hash(kit, root),
        "key":        grid_key(kit, grid, root),
        "command":    command,
        "date":       datetime.now(timezone.utc).strftime("%Y-%m-%d"),
        "grid":       {"widths": list(grid.widths), "lengths": list(grid.lengths),
                       "gm_id": list(grid.gm_id), "samples": grid.samples, "seed": grid.seed,
                       "temp": grid.temp, "vds": drain_volts(kit)},
        "sections":   list(MISMATCH_LINES[kit.name]),
        "devices":    table,
    }
    _write(output, meta)
    shutil.rmtree(runs, ignore_errors=True)
    return Mismatch.load(output)


def _write(output, meta):
    write_whole(Path(output), json.dumps(meta, indent=1, sort_keys=True) + "\n")


def cache_path(kit, cache=CACHE, root=None, grid=Grid()):
    kit = kits.get(kit)
    return Path(cache) / f"mismatch-{kit.name}-{grid_key(kit, grid, root)[:16]}.json"


def load_or_build(kit, cache=CACHE, workers=None, progress=None, root=None, force=False, grid=Grid(),
                  runs=None):
    kit = kits.get(kit)
    path = cache_path(kit, cache, root, grid)
    if path.exists() and not force:
        table = Mismatch.load(path)
        if table.meta["key"] != grid_key(kit, grid, root):
            raise MismatchError(f"{path}: cache key does not match the kit's models and grid")
        return table
    command = f"python -m meerkat_bias.mismatch {kit.name}"
    if grid.samples != SAMPLES:
        command += f" --samples {grid.samples}"
    return build(kit, path, grid, workers, progress, root, runs, command)


def extract(table, output, command=""):
    # the fit and the point sigmas, without the samples
    meta = json.loads(json.dumps(table.meta))
    for record in meta["devices"].values():
        record.pop("samples", None)
    meta["source"] = meta["command"]
    meta["command"] = command
    _write(output, meta)
    return Mismatch.load(output)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

FIT_KEYS   = ("a_vt", "a_beta", "a_w", "a_l", "delta_w", "delta_l")
POINT_KEYS = ("vgs", "id", "mean", "sigma_pair", "fit_ratio")


class Mismatch:
    def __init__(self, path, meta):
        self.path = Path(path)
        self.meta = meta
        self.kit = meta["kit"]
        grid = meta["grid"]
        self.widths = np.array(grid["widths"], dtype=float)
        self.lengths = np.array(grid["lengths"], dtype=float)
        self.gm_id = np.array(grid["gm_id"], dtype=float)
        self.devices = meta["devices"]

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            meta = json.loads(path.read_text())
        except FileNotFoundError:
            raise MismatchError(f"{path}: mismatch file not found") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MismatchError(f"{path}: not a readable mismatch file ({type(error).__name__}: {error})") from None
        try:
            table = cls(path, meta)
            table._check()
        except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
            raise MismatchError(f"{path}: mismatch file is incomplete ({type(error).__name__}: {error})") from None
        except kits.KitError as error:
            raise MismatchError(f"{path}: {error}") from None
        return table

    def _check(self):
        if self.meta.get("format") != FORMAT:
            raise MismatchError(f"{self.path}: mismatch format {self.meta.get('format')!r}, "
                                f"this tool reads format {FORMAT}")
        expected = devices(self.kit)
        if sorted(self.devices) != sorted(expected):
            raise MismatchError(f"{self.path}: devices {sorted(self.devices)}, the kit's are {sorted(expected)}")
        for name, values in (("widths", self.widths), ("lengths", self.lengths), ("gm/ID", self.gm_id)):
            if values.ndim != 1 or values.size < 1 or np.any(values <= 0) or np.any(np.diff(values) <= 0):
                raise MismatchError(f"{self.path}: grid {name} must be positive and rising")
        shape = (self.widths.size, self.lengths.size, self.gm_id.size)
        count = self.meta["grid"]["samples"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 3:
            raise MismatchError(f"{self.path}: sample count {count!r} is not a whole number of 3 or more")
        for device, record in self.devices.items():
            for key in FIT_KEYS:
                value = record[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value) or value < 0:
                    raise MismatchError(f"{self.path}: {device} {key} {value!r} is not a finite figure of zero or more")
            if record["a_vt"] == 0 and record["a_beta"] == 0:
                raise MismatchError(f"{self.path}: {device} has no mismatch at all")
            if record["delta_w"] >= EDGE_LIMIT * self.widths[0] or record["delta_l"] >= EDGE_LIMIT * self.lengths[0]:
                raise MismatchError(f"{self.path}: {device} dW or dL is beyond {EDGE_LIMIT:.0%} "
                                    f"of the least width or length")
            for key in POINT_KEYS:
                array = np.array(record[key], dtype=float)
                if array.shape != shape or not np.all(np.isfinite(array)):
                    raise MismatchError(f"{self.path}: {device} {key} is not a finite array of shape {shape}")
            if "samples" in record:
                array = np.array(record["samples"], dtype=float)
                if array.shape != shape + (count,) or not np.all(np.isfinite(array)):
                    raise MismatchError(f"{self.path}: {device} samples are not a finite array of shape "
                                        f"{shape + (count,)}")

            # the stored ratios must follow from the stored fit
            sigma = np.array(record["sigma_pair"], dtype=float)
            ratio = sigma / pelgrom(self.coefficients(device), *np.meshgrid(self.widths, self.lengths,
                                                                           self.gm_id, indexing="ij"))
            if not np.allclose(ratio, np.array(record["fit_ratio"], dtype=float), rtol=1e-6, atol=0):
                raise MismatchError(f"{self.path}: {device} fit does not give the stored sample/fit ratios")
            check_fit(ratio, count, f"{self.path}: {device}")

    def _inside(self, axis, value, name, reach=None):
        value = float(value)
        low, high = axis[0], axis[-1]
        where = "the table's"
        if reach is not None:
            high, where = max(high, reach), "the fit's reach of"
        span = max(high - low, abs(high)) * GRID_TOL
        if not math.isfinite(value) or value < low - span or value > high + span:
            raise MismatchError(f"{self.path}: {name} {value:g} is outside {where} {low:g} to {high:g}")
        return value

    def coefficients(self, device):
        if device not in self.devices:
            raise MismatchError(f"{self.path}: no device {device!r}, the table has {', '.join(self.devices)}")
        return Fit(*(float(self.devices[device][key]) for key in FIT_KEYS))

    def sigma_pair(self, device, w, l, gm_id, extend=False):
        fitted = self.coefficients(device)
        size, bias = (REACH_SIZE, REACH_GM_ID) if extend else (None, None)
        width = self._inside(self.widths, w, "width", size)
        length = self._inside(self.lengths, l, "length", size)
        ratio = self._inside(self.gm_id, gm_id, "gm/ID", bias)
        return float(pelgrom(fitted, width, length, ratio))

    def point(self, device, key, w, l, gm_id):
        self.coefficients(device)
        indices = []
        for axis, value, name in ((self.widths, w, "width"), (self.lengths, l, "length"),
                                  (self.gm_id, gm_id, "gm/ID")):
            found = np.nonzero(np.abs(axis - value) <= GRID_TOL * max(1.0, abs(value)))[0]
            if found.size != 1:
                raise MismatchError(f"{self.path}: {name} {value:g} is not a grid point of the table")
            indices.append(int(found[0]))
        return float(np.array(self.devices[device][key])[tuple(indices)])


_LOADED = {}


def table(kit, path=None, cache=CACHE):
    # the cache key hashes every model file, so a loaded fit is kept
    kit = kits.get(kit)
    if path is None:
        key = ("cache", kit.name, str(Path(cache).resolve()))
        if key not in _LOADED:
            _LOADED[key] = load_or_build(kit, cache)
        loaded = _LOADED[key]
    else:
        path = Path(path)
        key = ("file", str(path.resolve()), path.stat().st_mtime_ns if path.exists() else None)
        loaded = _LOADED[key] if key in _LOADED else Mismatch.load(path)
        _LOADED[key] = loaded
    if loaded.kit != kit.name:
        raise MismatchError(f"{loaded.path}: fit of kit {loaded.kit}, where {kit.name} was asked")
    return loaded


def sigma_pair(kit, device, w, l, gm_id, path=None, cache=CACHE, extend=False):
    return table(kit, path, cache).sigma_pair(device, w, l, gm_id, extend)


# ------------------------------------------------------------------------------
# Pair check
# ------------------------------------------------------------------------------
# A second simulation of the fit. Each run holds one or more pairs of devices
# at one gate voltage, with a seed of its own, as the signoff mismatch runs do
# with one pair. The sigma is that of a pair's difference over its mean.

@dataclass(frozen=True)
class PairCheck:
    device:  str
    width:   float
    length:  float
    gm_id:   float
    vgs:     float
    fit:     float
    sigma:   float
    low:     float
    high:    float
    samples: int


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    tail = (1 - confidence) / 2
    freedom = count - 1
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return low, high


def pair_sigma(first, second):
    first, second = (np.asarray(values, dtype=float) for values in (first, second))
    if first.shape != second.shape or first.ndim != 1 or first.size < 3:
        raise MismatchError("pair sigma: three or more pairs of currents are needed")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))) \
            or np.any(first <= 0) or np.any(second <= 0):
        raise MismatchError("pair sigma: a pair device carries no current")
    return float(np.std((first - second) / ((first + second) / 2), ddof=1))


def pair_deck(kit, device, width, length, vgs, seed, pairs=1, root=None, temp=TEMP):
    kit = kits.get(kit)
    mos = _mos(kit, device)
    sign = 1 if mos.polarity == "n" else -1
    lines = [f"* mismatch pairs {kit.name} {device} w={width:g} l={length:g}"]
    lines += mismatch_lines(kit, root)
    lines += [f".option seed={seed}", f".temp {temp:g}",
              f"Vg g 0 {sign * vgs:.9g}", f"Vd d 0 {sign * drain_volts(kit):g}"]
    control = [".control", "option numdgt=10", "op"]
    for index in range(2 * pairs):
        lines += _instance(mos, index, width, length)
        control += [f"let current{index} = abs(i(vm{index}))", f"print current{index}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def pair_check(kit, device, width, length, gm_id, folder, table=None, samples=PAIR_SAMPLES, per_run=1,
               workers=None, progress=None, root=None, temp=TEMP, extend=False):
    kit = kits.get(kit)
    if samples < 3 or per_run < 1 or samples % per_run:
        raise MismatchError(f"{samples} pairs cannot be split into runs of {per_run}, "
                            f"and at least 3 are needed")
    table = table if table is not None else load_or_build(kit, root=root)
    fitted = table.sigma_pair(device, width, length, gm_id, extend)
    folder = Path(folder)

    grid = Grid(widths=(width,), lengths=(length,), gm_id=(gm_id,), temp=temp)
    job = spice.Job("sweep", sweep_deck(kit, device, grid, root), data=("data.txt",))
    sweep = _run([job], folder, kit, workers, None, root)["sweep"]
    vgs = float(gates(kit, device, grid, sweep.data["data.txt"], f"gate sweep of {device}")[0, 0, 0])

    names = tuple(f"current{index}" for index in range(2 * per_run))
    jobs = [spice.Job(f"pair-{number}", pair_deck(kit, device, width, length, vgs, PAIR_SEED + number,
                                                   per_run, root, temp), expect=names)
            for number in range(samples // per_run)]
    results = _run(jobs, folder, kit, workers, progress, root)
    currents = np.array([[results[job.name].figures[name] for name in names] for job in jobs])
    sigma = pair_sigma(currents[:, 0::2].ravel(), currents[:, 1::2].ravel())
    low, high = sigma_interval(sigma, samples)
    return PairCheck(device, width, length, gm_id, vgs, fitted, sigma, low, high, samples)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python -m meerkat_bias.mismatch",
        description="Fit the pair mismatch of the kit's MOS devices from ngspice mismatch samples.")
    parser.add_argument("kit", metavar="KIT", help=f"process kit ({', '.join(kits.KITS)})")
    parser.add_argument("--output", metavar="FILE", help="also write an extract of the fit here")
    parser.add_argument("--samples", metavar="N", type=int,
                        help=f"samples for each point, default {SAMPLES}, or {PAIR_SAMPLES} with --pair")
    parser.add_argument("--cache", metavar="DIR", default=str(CACHE), help=f"folder of full fits, default {CACHE}")
    parser.add_argument("--workers", metavar="N", type=int, help="parallel ngspice runs, default the cores")
    parser.add_argument("--force", action="store_true", help="simulate again even if the cache holds the fit")
    parser.add_argument("--pair", nargs=4, metavar=("DEVICE", "W", "L", "GM_ID"),
                        help="compare the fit at one point with a run of actual pairs")
    parser.add_argument("--extend", action="store_true",
                        help=f"let --pair reach past the grid, up to {REACH_SIZE:g} um and {REACH_GM_ID:g} /V")
    parser.add_argument("--table", metavar="FILE", help="take the fit from this extract, simulating no grid")
    parser.add_argument("--record", metavar="FILE", help="add the --pair figures to this record of pair checks")
    return parser


RECORD_NOTE = ("Pair checks of the fit, each entry made by its own command: "
               "python -m meerkat_bias.mismatch KIT --table EXTRACT --pair DEVICE W L GM_ID [--extend] "
               "--record FILE")


def record_pair(output, kit, check, table, extend, command, per_run=1):
    # the entry of the same kit, device and point is replaced, the others kept
    output = Path(output)
    try:
        record = json.loads(output.read_text()) if output.exists() else {"note": RECORD_NOTE, "checks": []}
        checks = record["checks"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise MismatchError(f"{output}: not a readable record of pair checks ({type(error).__name__}: {error})") \
            from None
    entry = {
        "kit":       kits.get(kit).name,
        "device":    check.device,
        "w":         check.width,
        "l":         check.length,
        "gm_id":     check.gm_id,
        "extend":    bool(extend),
        "vgs":       check.vgs,
        "fit":       check.fit,
        "sigma":     check.sigma,
        "low":       check.low,
        "high":      check.high,
        "ratio":     check.sigma / check.fit,
        "pairs":     check.samples,
        "per_run":   per_run,
        "seed":      PAIR_SEED,
        "table":     str(table.path),
        "table_key": table.meta["key"],
        "date":      datetime.now(timezone.utc).strftime("%Y-%m-%d"),
        "command":   command,
    }
    point = [entry[key] for key in ("kit", "device", "w", "l", "gm_id")]
    for index, other in enumerate(checks):
        if [other.get(key) for key in ("kit", "device", "w", "l", "gm_id")] == point:
            checks[index] = entry
            break
    else:
        checks.append(entry)
    record["note"] = RECORD_NOTE
    write_whole(output, json.dumps(record, indent=1) + "\n")


def _progress(label):
    def report(done, total, name):
        if done == total or done % 20 == 0:
            print(f"{label}: {done}/{total} runs, {name} done", file=sys.stderr, flush=True)
    return report


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    if (args.extend or args.record) and not args.pair:
        parser.error("--extend and --record go with --pair")
    if args.table and (args.output or args.force):
        parser.error("--table reads an extract, so --output and --force have nothing to make")
    started = time.monotonic()
    try:
        kit = kits.get(args.kit)
        grid = Grid(samples=args.samples) if args.samples is not None and not args.pair else Grid()
        if args.table:
            table = Mismatch.load(args.table)
            if table.kit != kit.name:
                raise MismatchError(f"{table.path}: fit of kit {table.kit}, where {kit.name} was asked")
        else:
            table = load_or_build(kit, args.cache, args.workers, _progress(f"mismatch {kit.name}"),
                                  force=args.force, grid=grid)
        if args.output:
            words = [f"python -m meerkat_bias.mismatch {kit.name} --output {args.output}"]
            if grid.samples != SAMPLES:
                words.append(f"--samples {grid.samples}")
            extract(table, args.output, " ".join(words))
        print(f"mismatch {kit.name}: {table.path} ({time.monotonic() - started:.1f} s)")
        for device in table.devices:
            fitted = table.coefficients(device)
            ratio = np.array(table.devices[device]["fit_ratio"])
            print(f"  {device:13s} A_VT {fitted.a_vt * 1e3:6.3f} mV um  A_beta {fitted.a_beta * 100:5.3f} % um  "
                  f"A_W {fitted.a_w * 100:5.3f} % um  A_L {fitted.a_l * 100:5.3f} % um  "
                  f"dW {fitted.delta_w:5.3f} um  dL {fitted.delta_l:5.3f} um  "
                  f"sample/fit {ratio.min():.3f} to {ratio.max():.3f}")
        if args.pair:
            device, width, length, gm_id = args.pair[0], *(float(value) for value in args.pair[1:])
            folder = Path(args.cache) / "runs" / f"pair-{kit.name}-{os.getpid()}"
            check = pair_check(kit, device, width, length, gm_id, folder, table,
                               samples=args.samples or PAIR_SAMPLES, workers=args.workers,
                               progress=_progress(f"pair {kit.name}"), extend=args.extend)
            shutil.rmtree(folder, ignore_errors=True)
            if args.record:
                words = [f"python -m meerkat_bias.mismatch {kit.name}"]
                words += [f"--table {args.table}"] if args.table else []
                words += [f"--pair {device} {width:g} {length:g} {gm_id:g}"]
                words += [f"--samples {check.samples}"] if check.samples != PAIR_SAMPLES else []
                words += ["--extend"] if args.extend else []
                words += [f"--record {args.record}"]
                record_pair(args.record, kit, check, table, args.extend, " ".join(words))
            print(f"  pair {device} w={width:g} l={length:g} gm/ID={gm_id:g} (VGS {check.vgs:.4f} V): "
                  f"fit {check.fit:.4%}, {check.samples} pairs {check.sigma:.4%} "
                  f"({CONFIDENCE:.0%} interval {check.low:.4%} to {check.high:.4%}), "
                  f"ratio {check.sigma / check.fit:.3f}")
    except (kits.KitError, MismatchError, spice.SpiceError, ValueError) as error:
        print(f"meerkat-bias mismatch: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"meerkat-bias mismatch: {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"mismatch {kit.name}: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
