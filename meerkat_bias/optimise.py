# ------------------------------------------------------------------------------
# optimise.py    least worst-corner drift sizing on the tables
# ------------------------------------------------------------------------------

import copy
import math
import multiprocessing
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import differential_evolution

from meerkat_bias import reference, spec, trim
from meerkat_bias.reference import CODES, TRIM_TEMP

# the trim rows are held again at both ends of the temperature range
EDGE_TEMPS = (0.0, 100.0)

SEED        = 1
PENALTY     = 100.0
FIT_STEPS   = 4
SPAN_LOW    = 0.0
SPAN_HIGH   = 100.0

# One-sigma spread of the untrimmed output under mismatch, from the mc_untrimmed
# rows of the signoff runs of 2026-12-25 (3.19% and 3.62%). A part can land on
# any code that an output 3 sigma either side of its corner's calibrates to.
UNTRIMMED_SIGMA_PCT = {"sky130": 3.2, "sg13g2": 3.6}
WINDOW_SIGMAS       = 3.0

# the reference's corners, as its specification lists them
CORNERS = {name: spec.corner_names(*reversed(spec.read(name, signoff_kit, "iref")))
           for name, signoff_kit in (("sky130", "sky130"), ("sg13g2", "ihp-sg13g2"))}
LOW_R = {"sky130": "res_low", "sg13g2": "res_bcs"}


class OptimiseError(Exception):
    pass


# a shortfall of one scale unit costs as much as PENALTY ppm/C of drift
# The rows of the specification weigh heavily, 100 ppm/C for a miss of 0.01%
# of reach, step or supply, so that the TC over the code window, which reaches
# some hundred ppm/C, never buys a binding miss. The inversion and product-law
# guides weigh as about 100 ppm/C for a miss of 0.1 and 5%.
# The block area is a stretch row. 1000 um2 over it weighs as 100 ppm/C, as
# much as a 0.01% step miss, which sets it above the guides' scatter.
SCALES = {
    "supply": 0.01, "reach_low": 0.01, "reach_high": 0.01, "step": 0.01,
    "headroom": 0.01, "saturation": 0.01, "quad_area": 100.0, "block_area": 1000.0,
    "inversion": 0.1, "law_spread": 5.0,
}


@dataclass(frozen=True)
class Variable:
    name:    str
    path:    tuple
    low:     float
    high:    float
    integer: bool = True
    also:    tuple = ()
    choices: tuple = ()
    grid:    float = 0.0

    def paths(self):
        return (self.path,) + self.also

    def value(self, raw):
        if self.choices:
            return self.choices[int(round(raw))]
        if self.integer:
            return int(round(raw))
        if self.grid:
            return round(round(float(raw) / self.grid) * self.grid, 6)
        return float(raw)


@dataclass(frozen=True)
class Limits:
    tc_ppm:         float = 400.0
    supply_ua:      float = 5.0
    reach_pct:      float = 20.0
    step_pct:       float = 2.0
    inversion:      float = 0.3
    law_spread_pct: float = 0.5
    margin_v:       float = 0.0
    quad_area_um2:  float = 10000.0
    block_area_um2: float = 20000.0
    reach_guard:    float = 0.3
    step_guard:     float = 0.1


# The SKY130 I1 gate stays on vdd, so its TC knob is the stack's length and
# with it the drain voltage that the pMOS diode leaves; SG13G2 lowers the
# overdrive by source degeneration. The I1 finger length takes table lengths
# only, because the SKY130 models are binned by length and a length between
# 15 um and 20 um interpolates 2.5% off. The beta multiplier's length may sit
# between them, since it moves the trim law, which the second pass takes from
# ngspice, more than the TC.
#
# The SG13G2 tables read the ff TC of the template's loop about 600 ppm/C
# high, because M18 and MN2S sit at a VDS near 2 UT. The I1 stack, which
# moves the ff TC most, is therefore held at the template's 20 devices, and
# the other ranges span the region where ngspice meets the TC row
# (doc/design_review.rst, S1). The loop length reaches down to 10.5 um, where
# the quad and with it the block are narrowest.
GRID_UM = 0.005     # drawn lengths, both kits

# rppd unit widths from the kit's least (Rppd.a) up, each with its unit length
# fitted to the same resistance; only the block area tells them apart
UNIT_WIDTHS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

VARIABLES = {
    "sky130": (
        Variable("mi1_series",   ("device", "mi1", "series"), 8, 20),
        Variable("mi1_length",   ("device", "mi1", "l"), 0, 2, choices=(8.0, 15.0, 20.0)),
        Variable("beta_length",  ("device", "m13", "l"), 0, 2, choices=(15.0, 18.0, 20.0),
                 also=(("device", "m15", "l"),)),
        Variable("r0_units",     ("resistor", "r0_units"), 30, 50),
        Variable("nominal_code", ("trim", "nominal_code"), 11, 13),
    ),
    "sg13g2": (
        Variable("loop_length",        ("device", "m6", "l"), 10.5, 14.0, integer=False, grid=GRID_UM,
                 also=(("device", "m17", "l"), ("device", "m10", "l"), ("device", "m18", "l"),
                       ("device", "mdum", "l"))),
        Variable("degeneration_units", ("resistor", "degeneration_units"), 20, 26),
        Variable("r0_units",           ("resistor", "r0_units"), 23, 26),
        Variable("nominal_code",       ("trim", "nominal_code"), 11, 13),
        Variable("unit_w",             ("resistor", "unit_w"), 0, 5, choices=UNIT_WIDTHS),
    ),
}


class Penalised:
    """Constraint margins by name (kind@place), each positive where met."""

    @property
    def feasible(self):
        return all(margin >= 0 for margin in self.constraints.values())

    def shortfall(self, scales):
        return sum(max(0.0, -margin) / scales[name.partition("@")[0]] for name, margin in self.constraints.items())


@dataclass
class Evaluation(Penalised):
    sizing:      dict
    corners:     dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    worst_tc:    float = math.inf
    worst_tc_at: str = ""

    def cost(self):
        return self.worst_tc + PENALTY * self.shortfall(SCALES)


# ------------------------------------------------------------------------------
# Sizing edits
# ------------------------------------------------------------------------------

def set_value(sizing, path, value):
    table = sizing
    for key in path[:-1]:
        if key not in table:
            raise OptimiseError(f"sizing has no [{'.'.join(path[:-1])}] for {'.'.join(path)}")
        table = table[key]
    table[path[-1]] = value


def apply(sizing, variables, values):
    result = copy.deepcopy(sizing)
    for variable, raw in zip(variables, values):
        value = variable.value(raw)
        for path in variable.paths():
            set_value(result, path, value)

    # a new unit width keeps the unit's resistance, so the fit starts near it
    before, after = sizing["resistor"].get("unit_w"), result["resistor"].get("unit_w")
    if before and after and after != before:
        result["resistor"]["unit_l"] = sizing["resistor"]["unit_l"] * after / before
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values):
    # the largest value and its key, the first key on a tie
    if not values:
        raise OptimiseError("no values to pick the worst from")
    key = max(values, key=lambda name: (values[name], -list(values).index(name)))
    return key, values[key]


def box_tc(temps, outputs, reference_output):
    outputs = np.asarray(outputs)
    return (outputs.max() - outputs.min()) / (reference_output * (temps[-1] - temps[0])) * 1e6


def tc_of(temps, outputs, in_span):
    # box TC of one code's curve against its own output at the trim temperature
    return box_tc(temps[in_span], outputs[in_span], np.interp(TRIM_TEMP, temps, outputs))


def tc_by_code(tables, sizing, corner, codes):
    """Box TC from 0 to 100 C at each code, on the tables, without corrections."""
    model = reference.Reference(tables, sizing)
    rows = np.arange(model.temps.size)
    in_span = (model.temps >= SPAN_LOW) & (model.temps <= SPAN_HIGH)
    grid_rows, grid_codes = np.meshgrid(rows, list(codes), indexing="ij")
    outputs = model.solve(corner, grid_rows.ravel(), grid_codes.ravel())["iout"].reshape(grid_rows.shape)
    return {code: tc_of(model.temps, outputs[:, index], in_span) for index, code in enumerate(codes)}


def code_window(untrimmed_ua, target_ua, law, kit):
    """Codes that a part calibrates to with its untrimmed output WINDOW_SIGMAS either side."""
    spread = WINDOW_SIGMAS * UNTRIMMED_SIGMA_PCT[kit] / 100
    low = trim.calibrate(untrimmed_ua * (1 + spread), target_ua, law).code
    high = trim.calibrate(untrimmed_ua * (1 - spread), target_ua, law).code
    return list(range(min(low, high), max(low, high) + 1))


def _at_trim_temp(model, corner, codes):
    rows = model.rows([20.0, 30.0])
    grid_rows, grid_codes = np.meshgrid(rows, codes, indexing="ij")
    figures = model.solve(corner, grid_rows.ravel(), grid_codes.ravel())
    weight = (TRIM_TEMP - 20.0) / 10.0
    result = {}
    for name, value in figures.items():
        value = value.reshape(grid_rows.shape)
        result[name] = (1 - weight) * value[0] + weight * value[1]
    return result


def fit_unit(model, target_a):
    # unit length for the target output at the nominal code, tt and 27 C
    sizing = model.sizing
    nominal = sizing["trim"]["nominal_code"]
    for _ in range(FIT_STEPS):
        output = _at_trim_temp(model, "tt", [nominal])["iout"][0]
        sizing["resistor"]["unit_l"] = float(np.clip(sizing["resistor"]["unit_l"] * output / target_a,
                                                     0.5, 200.0))
    return sizing["resistor"]["unit_l"]


def evaluate(tables, sizing, limits=Limits(), corners=None, fit=True, corrections=None, area=None,
             all_codes=False):
    kit = tables.kit.name
    corners = corners or CORNERS[kit]
    sizing = copy.deepcopy(sizing)
    model = reference.Reference(tables, sizing)
    target = sizing["trim"]["target_ua"] * 1e-6
    if fit:
        fit_unit(model, target)
    nominal = sizing["trim"]["nominal_code"]
    evaluation = Evaluation(sizing)

    codes = np.arange(CODES)
    for corner in corners:
        at27 = _at_trim_temp(model, corner, codes)
        edges = {temp: model.solve(corner, np.repeat(model.rows([temp]), CODES), codes)["iout"]
                 for temp in EDGE_TEMPS}
        evaluation.corners[corner] = {"law": at27["iout"], "at27": at27, "edge_laws": edges}

    law = evaluation.corners["tt"]["law"] / evaluation.corners["tt"]["law"][nominal]
    rows = np.arange(model.temps.size)
    in_span = (model.temps >= SPAN_LOW) & (model.temps <= SPAN_HIGH)
    for corner in corners:
        entry = evaluation.corners[corner]
        calibration = trim.calibrate(entry["law"][nominal] * 1e6, sizing["trim"]["target_ua"], law)
        window = code_window(entry["law"][nominal] * 1e6, sizing["trim"]["target_ua"], law, kit)
        if all_codes:
            window = list(range(CODES))
        codes = [calibration.code, 0, CODES - 1] + window
        grid_rows, grid_codes = np.meshgrid(rows, codes, indexing="ij")
        figures = model.solve(corner, grid_rows.ravel(), grid_codes.ravel())
        figures = {name: value.reshape(grid_rows.shape) for name, value in figures.items()}
        trimmed = figures["iout"][:, 0]
        window_tc = {code: tc_of(model.temps, figures["iout"][:, 3 + index], in_span)
                     for index, code in enumerate(window)}
        figures = {name: value[:, :3] for name, value in figures.items()}
        entry.update(
            code=calibration.code, clamped=calibration.clamped, temps=model.temps, trimmed=trimmed,
            tc_own=tc_of(model.temps, trimmed, in_span),
            tc=max(window_tc.values()), tc_window=window_tc,
            supply=float(np.max(figures["supply"][[0, -1]])),
            trim=trim.trim_figures(list(entry["law"]), nominal),
            trim_edges={temp: trim.trim_figures(list(law), nominal) for temp, law in entry["edge_laws"].items()},
            inversion=float(np.max(entry["at27"]["inversion"])),
            law_spread=float(100 * (np.max(figures["law_error"]) - np.min(figures["law_error"]))),
            vgs_sum=float(np.max(figures["vgs_sum"])),
            margin=float(np.min(figures["margin"])),
            figures=figures,
        )

    # offsets of ngspice against the tables, measured on an earlier sizing
    for corner, offsets in (corrections or {}).items():
        entry = evaluation.corners[corner]
        by_code = offsets.get("tc_by_code", {})
        entry["tc_own"] += by_code.get(entry["code"], offsets.get("tc", 0.0))
        entry["tc_window"] = {code: value + by_code.get(code, offsets.get("tc", 0.0))
                              for code, value in entry["tc_window"].items()}
        entry["tc"] = max(entry["tc_window"].values())
        entry["supply"] += offsets.get("supply", 0.0)
        entry["trim"] = _shifted(entry["trim"], offsets)
        entry["trim_edges"] = {temp: _shifted(figures, offsets.get("edges", {}).get(temp, {}))
                               for temp, figures in entry["trim_edges"].items()}

    evaluation.constraints = constraints(evaluation.corners, sizing, limits, kit, area)
    evaluation.worst_tc_at, evaluation.worst_tc = worst({corner: entry["tc"] for corner, entry in
                                                         evaluation.corners.items()})
    return evaluation


def _shifted(figures, offsets):
    return {name: value + offsets.get(name, 0.0) if isinstance(value, float) else value
            for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
# Each margin is positive when the constraint holds, in the unit of its limit.

def quad_area(sizing):
    return sum(sizing["device"][name]["w"] * sizing["device"][name]["l"] * sizing["device"][name]["fingers"]
               for name in reference.LOOP)


def constraints(corners, sizing, limits, kit, area=None):
    vdd = sizing["block"]["vdd"]
    margins = {}
    for corner, entry in corners.items():
        margins[f"supply@{corner}"] = limits.supply_ua - entry["supply"] * 1e6
        places = {corner: entry["trim"]}
        places.update({f"{corner}/{temp:g}C": figures for temp, figures in entry.get("trim_edges", {}).items()})
        for place, figures in places.items():
            margins[f"reach_low@{place}"] = -limits.reach_pct - limits.reach_guard - figures["reach_low_pct"]
            margins[f"reach_high@{place}"] = figures["reach_high_pct"] - limits.reach_pct - limits.reach_guard
            margins[f"step@{place}"] = limits.step_pct - limits.step_guard - figures["step_max_pct"]
        margins[f"law_spread@{corner}"] = limits.law_spread_pct - entry["law_spread"]
        margins[f"headroom@{corner}"] = vdd - entry["vgs_sum"]
        margins[f"saturation@{corner}"] = entry["margin"] - limits.margin_v
    if "tt" in corners:
        margins["inversion@tt"] = limits.inversion - corners["tt"]["inversion"]
    margins["quad_area"] = limits.quad_area_um2 - quad_area(sizing)
    if area is not None:
        margins["block_area"] = limits.block_area_um2 - area(sizing)
    return margins


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

_SEARCH = {}


def _cost(key):
    tables, sizing, variables, limits, corrections, area = _SEARCH["state"]
    try:
        return evaluate(tables, apply(sizing, variables, key), limits, corrections=corrections, area=area).cost()
    except (reference.ReferenceError, trim.TrimError):
        return math.inf


def _walk(corner, size):
    tables, sizing = _SEARCH["state"][0], _SEARCH["state"][1]
    model = reference.Reference(tables, sizing)
    table_device = model.table_device(size["model"], size["w"])
    return reference.stack_walk(tables, corner, table_device, size, model.vdd)


def prewarm(pool, tables, sizing, variables, corners):
    # I1 stack walks of every length the search can take, built once and
    # inherited by the workers
    lengths = [sizing["device"]["mi1"]["l"]]
    for variable in variables:
        if ("device", "mi1", "l") in variable.paths():
            lengths = list(variable.choices) if variable.choices else lengths
    tasks = [(corner, dict(sizing["device"]["mi1"], l=length, series=reference.WALK_DEPTH))
             for corner in corners for length in lengths]
    for (corner, size), walk in zip(tasks, pool.starmap(_walk, tasks)):
        model = reference.Reference(tables, sizing)
        key = reference.walk_key(tables, corner, model.table_device(size["model"], size["w"]), size, model.vdd)
        reference.WALKS[key] = walk


def key_of(variables, values):
    # the rounding that makes two members of a population the same sizing
    return tuple(int(round(v)) if var.integer else var.value(v) if var.grid else round(float(v), 3)
                 for var, v in zip(variables, values))


def search(variables, costs_of, generations, population):
    # Differential evolution over the variables. costs_of takes the sizings of
    # a generation not seen before, as keys, and returns their costs.
    bounds = [(variable.low, variable.high) for variable in variables]
    integrality = [variable.integer for variable in variables]
    cache = {}

    def evaluate_all(function, population_values):
        keys = [key_of(variables, values) for values in population_values]
        fresh = [key for key in dict.fromkeys(keys) if key not in cache]
        cache.update(zip(fresh, costs_of(fresh)))
        return [cache[key] for key in keys]

    result = differential_evolution(lambda values: evaluate_all(None, [values])[0], bounds,
                                    integrality=integrality, seed=SEED, maxiter=generations, popsize=population,
                                    polish=False, tol=0, updating="deferred", workers=evaluate_all)
    return key_of(variables, result.x), len(cache)


def parallel_search(cost, state, variables, generations, population, workers, progress=None, warm=None):
    """Search with each generation's new sizings costed at once on forked workers.

    cost takes a key and reads state from _SEARCH, which the workers inherit
    with whatever it holds (loaded tables above all). warm, if given, runs
    first on a pool of its own, so that what it caches is inherited too.
    """
    _SEARCH["state"], _SEARCH["cost"] = state, cost
    context = multiprocessing.get_context("fork")
    if warm is not None:
        with context.Pool(workers) as pool:
            warm(pool)
    seen = []
    with context.Pool(workers) as pool:
        def costs_of(keys):
            costs = pool.map(_call, keys)
            for key, cost_value in zip(keys, costs):
                seen.append(key)
                if progress is not None:
                    progress(len(seen), key, cost_value)
            return costs

        return search(variables, costs_of, generations, population)


def _call(key):
    return _SEARCH["cost"](key)


def optimise(tables, sizing, variables=None, limits=Limits(), generations=8, population=5, workers=1,
             progress=None, corrections=None, area=None):
    kit = tables.kit.name
    variables = variables or VARIABLES[kit]
    state = (tables, sizing, variables, limits, corrections, area)
    best, count = parallel_search(_cost, state, variables, generations, population, workers, progress,
                                  lambda pool: prewarm(pool, tables, sizing, variables, CORNERS[kit]))
    return evaluate(tables, apply(sizing, variables, best), limits, corrections=corrections, area=area), count


TRIM_FIGURES = ("reach_low_pct", "reach_high_pct", "step_max_pct")


def corrections_from(evaluation, simulated):
    # ngspice minus tables, corner by corner, for the figures the rows judge
    offsets = {}
    for corner, entry in evaluation.corners.items():
        if corner not in simulated:
            raise OptimiseError(f"no simulated figures at corner {corner}")
        sim = simulated[corner]
        offsets[corner] = {"tc": sim["tc"] - entry["tc_own"], "supply": sim["supply"] - entry["supply"]}
        if "tc_by_code" in sim and "tc_window" in entry:
            offsets[corner]["tc_by_code"] = {code: sim["tc_by_code"][code] - entry["tc_window"][code]
                                             for code in entry["tc_window"] if code in sim["tc_by_code"]}
        for name in TRIM_FIGURES:
            offsets[corner][name] = sim["trim"][name] - entry["trim"][name]
        if "trim_edges" in entry:
            if "trim_edges" not in sim:
                raise OptimiseError(f"no simulated trim figures at 0 and 100 C at corner {corner}")
            offsets[corner]["edges"] = {temp: {name: sim["trim_edges"][temp][name] - figures[name]
                                               for name in TRIM_FIGURES}
                                        for temp, figures in entry["trim_edges"].items()}
    return offsets
