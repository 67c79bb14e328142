# ------------------------------------------------------------------------------
# bank.py    mirror bank sizing, ngspice check and report
# ------------------------------------------------------------------------------

import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meerkat_bias import kits, mirrors, mismatch, optimise, schematic, size, spice, tables
from meerkat_bias.mirrors import OUTPUTS, MirrorError
from meerkat_bias.optimise import Variable
from meerkat_bias.reference import TRIM_TEMP
from meerkat_bias.report import heading, list_table, today
from meerkat_bias.report import title as report_title
from meerkat_bias.sizing import read_toml, toml_table
from meerkat_bias.spec import SIGNOFF, corner_names, read as read_limits, rows as limit_rows
from meerkat_bias.tables import TableError

PROJECT  = Path(__file__).resolve().parents[1]
BENCHES  = PROJECT / "benches" / "mirrors"
RULE     = "# " + "-" * 78
PENALTY  = 10000.0
MC_SEED  = 20001
MC_RUNS  = 200
MC_TEMP  = 27.0
MC_SPAN  = 1.2       # sample sigma of 30 scatters by about 13%, so 3 sigma is taken 1.2 times

# guards that keep the tables' figures clear of the limits
ERROR_GUARD_PCT = 0.2
ROUT_GUARD      = 1.1
VIN_GUARD_V     = 0.02

# a shortfall of one scale unit costs PENALTY um2 of area
SCALES = {"error": 0.1, "rout": 5.0, "vin": 0.01, "mc": 0.1, "joined": 0.1, "drift": 0.1}


class BankError(Exception):
    pass


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------
# Corners, compliance ranges, temperatures and limits come from the bank's
# specification in signoff/, and the input voltage window from the
# reference's, whose benches hold its output at vout.

@dataclass(frozen=True)
class Spec:
    corners:  dict
    temps:    tuple
    error:    float
    rout:     float
    mc:       float
    area:     float
    vout:     float
    vin_span: float = 0.1


def read_spec(kit, folder=SIGNOFF):
    path, data = read_limits(kit.name, kit.signoff_kit, "mirrors", folder, BankError)
    rows = limit_rows(data, path, BankError)
    corner_names(data, path, BankError)
    try:
        corners = {}
        for entry in data["corner"]:
            params = entry["params"]
            corners[entry["name"]] = {
                "vdd": float(entry["vdd"]),
                "ranges": {"tail": (params["vtail_lo"], params["vtail_hi"]),
                           "load_a": (params["vload_lo"], params["vload_hi"]),
                           "load_b": (params["vload_lo"], params["vload_hi"])},
            }
        temps = tuple(float(value) for value in rows["ratio_low"]["at"]["temp"])
        error = float(rows["ratio_high"]["max"])
        if float(rows["ratio_low"]["min"]) != -error:
            raise BankError(f"{path}: ratio_low and ratio_high are not one band")
        limits = dict(error=error, rout=float(rows["rout"]["min"]), mc=float(rows["mc_load"]["max"]),
                    area=float(rows["area"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise BankError(f"{path}: incomplete specification ({type(error).__name__}: {error})") from None

    reference, data = read_limits(kit.name, kit.signoff_kit, "iref", folder, BankError)
    vouts = {entry.get("params", {}).get("vout") for entry in data.get("corner", [])}
    if len(vouts) != 1 or None in vouts:
        raise BankError(f"{reference}: the corners do not hold one vout")
    for name, corner in corners.items():
        for output, (low, high) in corner["ranges"].items():
            if not 0 < low < high < corner["vdd"]:
                raise BankError(f"{path}: corner {name} range of {output} is no range")
    return Spec(corners, temps, vout=float(vouts.pop()), **limits)


# ------------------------------------------------------------------------------
# Budget from the reference
# ------------------------------------------------------------------------------
# The joined rows hold the reference and the bank together to 2% and to the
# TC limit, so the bank may spend only what the reference leaves: its worst
# trimmed error at 27 C and its TC margin. A drift of the bank's input
# voltage moves the reference's output through the reference's own output
# conductance, which spends some of the TC margin too.

@dataclass(frozen=True)
class Budget:
    trim_error_pct:  float
    tc_margin_ppm:   float
    conductance_pct: float
    source:          str

    @property
    def error_pct(self):
        return 2.0 - self.trim_error_pct


def reference_budget(kit, workers=None, root=None, design=PROJECT / "designs", folder=Path("build/size/bank")):
    sizing_path = Path(design) / kit.name / "iref" / "sizing.toml"
    sizing = read_toml(sizing_path, "sizing file", BankError)
    corners = list(optimise.CORNERS[kit.name])
    simulated, _ = size.check(kit, sizing_path, corners, workers, folder=Path(folder) / "reference", root=root)
    target = sizing["trim"]["target_ua"] * 1e-6
    trim_error = max(abs(entry["output_27"] / target - 1) * 100 for entry in simulated.values())
    tc_margin = optimise.Limits().tc_ppm - max(entry["tc"] for entry in simulated.values())

    vout = sizing["block"]["vout"]
    control = [f"option temp={TRIM_TEMP:g}", f"dc vout {vout - 0.1:g} {vout + 0.1:g} 0.1",
               "let slope_pct = (i(vout)[2] - i(vout)[0]) / (0.2 * i(vout)[1]) * 100", "print slope_pct"]
    deck = size._deck(kit, "tt", schematic.netlist(sizing_path), sizing, sizing["trim"]["nominal_code"], control,
                      root)
    result = spice.run(spice.Job("conductance", deck, expect=("slope_pct",)), Path(folder) / kit.name / "conductance",
                       kit, root)
    return Budget(trim_error, tc_margin, abs(result.figures["slope_pct"]),
                  f"ngspice check of {kit.name}/iref/sizing.toml")


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------
# Units share one size in each polarity, and so do the cascodes, so that
# every ratio is a count of equal fingers. The pMOS cascode keeps off the
# 2 um bin of SKY130, whose ss model warns of a negative Eta0, and every
# SKY130 pMOS stays above 7 um wide, because the ff model of the bin from 5 to
# 7 um wide and 8 to 20 um long stops on a negative Pclm. No finger is wider
# than 28 um, so the tap strips on both sides of a row keep every point of
# its diffusion within the 15 um of the latch-up rules.

N_UNITS    = ("mi", "mt", "ma", "mb", "mdn")
N_CASCODES = ("mci", "mct", "mca", "mcb", "mdc")
P_UNITS    = ("mpd", "mpo", "mdp")
P_CASCODES = ("mpcd", "mpco", "mdpc")


def _shared(name, group, key, low, high, grid):
    return Variable(name, ("device", group[0], key), low, high, integer=False, grid=grid,
                    also=tuple(("device", other, key) for other in group[1:]))


VARIABLES = {
    "sky130": (
        _shared("n_length", N_UNITS, "l", 3.0, 12.0, 0.5),
        _shared("n_width", N_UNITS + N_CASCODES, "w", 4.0, 20.0, 0.5),
        _shared("n_cascode_length", N_CASCODES, "l", 0.5, 4.0, 0.5),
        _shared("p_length", P_UNITS, "l", 6.0, 20.0, 0.5),
        _shared("p_width", P_UNITS, "w", 7.5, 16.0, 0.5),
        _shared("p_cascode_length", P_CASCODES, "l", 0.5, 1.5, 0.25),
        _shared("p_cascode_width", P_CASCODES, "w", 7.5, 28.0, 0.5),
        Variable("lower_units", ("resistor", "lower_units"), 3, 14),
        Variable("upper_units", ("resistor", "upper_units"), 1, 4),
    ),
    "sg13g2": (
        _shared("n_length", N_UNITS, "l", 3.0, 15.0, 0.5),
        _shared("n_width", N_UNITS + N_CASCODES, "w", 2.0, 20.0, 0.5),
        _shared("n_cascode_length", N_CASCODES, "l", 0.5, 4.0, 0.5),
        _shared("p_length", P_UNITS, "l", 4.0, 20.0, 0.5),
        _shared("p_width", P_UNITS, "w", 2.0, 20.0, 0.5),
        _shared("p_cascode_length", P_CASCODES, "l", 0.5, 2.0, 0.25),
        _shared("p_cascode_width", P_CASCODES, "w", 2.0, 40.0, 0.5),
        Variable("lower_units", ("resistor", "lower_units"), 1, 10),
        Variable("upper_units", ("resistor", "upper_units"), 1, 4),
    ),
}


# ------------------------------------------------------------------------------
# Regulated cascode
# ------------------------------------------------------------------------------
# Where a plain cascode cannot reach the rout row at the low end of the load
# range (design review R9), the loads become regulated cascodes. The tables
# give the plain figure, and the gain an auxiliary common-source stage of the
# kit's own devices reaches, gm / (gds of its device plus that of its
# current-source load), both at one current and VDS. The regulated output
# resistance is the plain one times one plus that gain.

def regulation_gain(table, kit, regulated, corner, temp):
    n_device = kit.table_device(kit.drawn[regulated["n_model"]], regulated["w"])
    p_device = kit.table_device(kit.drawn[regulated["p_model"]], regulated["w"])
    id_w = regulated["current_ua"] * 1e-6 / regulated["w"]
    vds = regulated["vds"]
    gm_id = table.at_current(n_device, "gm_id", corner, temp, regulated["l"], id_w, vds)
    gds_n = table.at_current(n_device, "gds_id", corner, temp, regulated["l"], id_w, vds)
    gds_p = table.at_current(p_device, "gds_id", corner, temp, regulated["l"], id_w, kit.vdd - vds)
    return float(gm_id / (gds_n + gds_p))


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

@dataclass
class Evaluation(optimise.Penalised):
    sizing:      dict
    figures:     dict = field(default_factory=dict)
    sigmas:      dict = field(default_factory=dict)
    gains:       dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    area:        float = math.inf
    failed:      list = field(default_factory=list)

    def cost(self):
        return self.area + PENALTY * self.shortfall(SCALES)


def rout_of(evaluation, output, end, corner, temp):
    figure = evaluation.figures[(corner, temp)][f"{output}_rout_{end}_mohm"]
    if output != "tail" and evaluation.gains:
        figure *= 1 + evaluation.gains[(corner, temp)]
    return figure


def evaluate(table, kit, sizing, spec, budget, fit):
    evaluation = Evaluation(sizing)
    bank = mirrors.Bank(table, sizing, kit)
    evaluation.area = bank.area()
    for corner, entry in spec.corners.items():
        for temp in spec.temps:
            evaluation.figures[(corner, temp)] = bank.figures(corner, temp, entry["ranges"])
            if "regulated" in sizing:
                evaluation.gains[(corner, temp)] = regulation_gain(table, kit, sizing["regulated"], corner, temp)
    evaluation.sigmas = bank.sigmas(fit, "tt", MC_TEMP)
    evaluation.constraints = constraints(evaluation, spec, budget)
    return evaluation


def mc_band(mean, sigma):
    return abs(mean) + MC_SPAN * 3 * sigma


def constraints(evaluation, spec, budget):
    margins = {}
    temps = spec.temps
    for (corner, temp), figures in evaluation.figures.items():
        at = f"{corner}/{temp:g}"
        for output in OUTPUTS:
            for end in ("low", "high"):
                error = figures[f"{output}_err_{end}_pct"]
                margins[f"error@{output}/{end}/{at}"] = spec.error - ERROR_GUARD_PCT - abs(error)
                margins[f"rout@{output}/{end}/{at}"] = (rout_of(evaluation, output, end, corner, temp)
                                                         - ROUT_GUARD * spec.rout)
        margins[f"vin@{at}"] = spec.vin_span - VIN_GUARD_V - abs(figures["vin_v"] - spec.vout)

    # mismatch at mid range, tt and 27 C, the mean being the systematic error there
    typical = evaluation.figures[("tt", MC_TEMP)] if ("tt", MC_TEMP) in evaluation.figures else None
    for output in OUTPUTS:
        mean = typical[f"{output}_err_mid_pct"] if typical else 0.0
        margins[f"mc@{output}"] = spec.mc - mc_band(mean, evaluation.sigmas[output])

    # the joined rows' share of the 2% and of the TC margin
    for corner in spec.corners:
        cold, warm = evaluation.figures[(corner, temps[0])], evaluation.figures[(corner, temps[-1])]
        span = temps[-1] - temps[0]
        vin_drift = abs(warm["vin_v"] - cold["vin_v"]) * budget.conductance_pct
        for output in OUTPUTS:
            if (corner, MC_TEMP) in evaluation.figures:
                error = evaluation.figures[(corner, MC_TEMP)][f"{output}_err_mid_pct"]
                margins[f"joined@{output}/{corner}"] = budget.error_pct - abs(error)
            drift = abs(warm[f"{output}_err_mid_pct"] - cold[f"{output}_err_mid_pct"]) + vin_drift
            margins[f"drift@{output}/{corner}"] = budget.tc_margin_ppm * span * 1e-4 - drift
    return margins


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _cost(key):
    table, kit, sizing, variables, spec, budget, fit = optimise._SEARCH["state"]
    try:
        return evaluate(table, kit, optimise.apply(sizing, variables, key), spec, budget, fit).cost()
    except (MirrorError, TableError, mismatch.MismatchError):
        return math.inf


def search(table, kit, sizing, spec, budget, fit, generations, population, workers, progress=None):
    variables = VARIABLES[kit.name]
    state = (table, kit, sizing, variables, spec, budget, fit)
    best, count = optimise.parallel_search(_cost, state, variables, generations, population, workers, progress)
    return evaluate(table, kit, optimise.apply(sizing, variables, best), spec, budget, fit), count


# ------------------------------------------------------------------------------
# ngspice check
# ------------------------------------------------------------------------------
# The bank's own benches run on the typed netlist: dc at every corner and
# temperature, and mc at tt and 27 C with a seed for each sample.

DC_FIGURES = tuple(f"{output}_{figure}" for output in OUTPUTS
                   for figure in ("err_min_pct", "err_max_pct", "rout_min_mohm")) + ("vin_v", "idd_bias_ua")
MC_FIGURES = ("tail_err_pct", "load_err_pct", "load_b_err_pct")


def bench_deck(bench, header, netlist):
    # signoff sets ROOT for the control block's source lines; here it is written in
    text = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(PROJECT))
    title, body = text.split("\n", 1)
    return "\n".join([title, *header, netlist, body])


def _params(spec, corner):
    entry = spec.corners[corner]
    ranges = entry["ranges"]
    values = {"vdd": entry["vdd"], "vtail_lo": ranges["tail"][0], "vtail_hi": ranges["tail"][1],
              "vload_lo": ranges["load_a"][0], "vload_hi": ranges["load_a"][1]}
    return [f".param {key}={value:g}" for key, value in values.items()]


def mismatch_model_lines(kit, root=None):
    # the MOS mismatch section, and the kit's other typical sections for the resistors
    lines = mismatch.mismatch_lines(kit, root)
    typical = kits.model_lines(kit, "tt", root)
    return lines + typical[1:]


def nodeset_lines(nodes, instance="x1"):
    return [f".nodeset v({name if name == 'iin' else f'{instance}.{name}'})={value:.4f}"
            for name, value in nodes.items()]


def check(kit, sizing, spec, nodes, workers=None, folder=Path("build/size/bank"), root=None, samples=MC_RUNS):
    """dc at every corner and temperature, mc at tt; nodes, from the tables, start each operating point.

    Without them the SG13G2 resistor string's nodes go singular in gmin stepping.
    """
    netlist = "\n".join([mirrors.netlist(sizing, kit), *nodeset_lines(nodes)])
    folder = Path(folder) / kit.name
    dc_jobs = []
    for corner in spec.corners:
        for temp in spec.temps:
            header = [*kits.model_lines(kit, corner, root), f".temp {temp:g}", *_params(spec, corner)]
            dc_jobs.append(spice.Job(f"dc-{corner}-{temp:g}", bench_deck("dc", header, netlist),
                                     expect=DC_FIGURES))
    # a run that fails is reported as failed, with its reason, beside the others
    simulated = {}
    for job, result in zip(dc_jobs, spice.run_many(dc_jobs, folder, kit, workers, root=root, keep_going=True)):
        _, corner, temp = job.name.split("-")
        simulated[(corner, float(temp))] = {"error": result.error} if result.error else result.figures

    model = mismatch_model_lines(kit, root)
    mc_jobs = [spice.Job(f"mc-{number:03d}",
                         bench_deck("mc", [*model, f".option seed={MC_SEED + number}", f".temp {MC_TEMP:g}",
                                                *_params(spec, "tt")], netlist),
                         expect=MC_FIGURES)
               for number in range(samples)]
    results = spice.run_many(mc_jobs, folder, kit, workers, root=root, keep_going=True)
    kept = [result for result in results if not result.error]
    samples_by_output = {output: np.array([result.figures[name] for result in kept])
                         for output, name in zip(OUTPUTS, MC_FIGURES)}
    samples_by_output["failed"] = [f"{result.name} ({result.error})" for result in results if result.error]
    return simulated, samples_by_output


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def load_template(kit, design=PROJECT / "designs"):
    template = Path(design) / kit.name / "mirrors" / "template.toml"
    start = read_toml(template, "sizing template", BankError)
    if start.get("block", {}).get("kit") != kit.name:
        raise BankError(f"{template}: [block] kit is not {kit.name}")
    return template, start


def dump(sizing, command, template):
    lines = [RULE, f"# sizing.toml    meerkat_mirrors sizing on {sizing['block']['kit'].upper()}", RULE,
             f"# Generated by `{command}` from {template}; do not edit.",
             "# w and l are per finger in um; every finger is an instance of its own,",
             "# so each ratio is a count.", ""]
    lines += toml_table("block", sizing["block"]) + [""]
    for name, device in sizing["device"].items():
        lines += toml_table(f"device.{name}", device) + [""]
    lines += toml_table("resistor", sizing["resistor"])
    if "regulated" in sizing:
        lines += [""] + toml_table("regulated", sizing["regulated"])
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _worst(evaluation, corner, temp, output):
    figures = evaluation.figures[(corner, temp)]
    errors = [figures[f"{output}_err_{end}_pct"] for end in ("low", "high")]
    routs = [rout_of(evaluation, output, end, corner, temp) for end in ("low", "high")]
    plain = [figures[f"{output}_rout_{end}_mohm"] for end in ("low", "high")]
    return min(errors), max(errors), min(routs), min(plain)


def _cell(figures, name, form):
    return format(figures[name], form) if name in figures else "failed"


def report(kit, command, evaluation, count, seconds, simulated, samples, spec, budget, tables_key, fit_key,
           first=None):
    name = kit.name.upper()
    lines = report_title(f"sizing_mirrors_{kit.name}.rst", f"meerkat_mirrors sizing report, {name}", command)
    lines += heading(1, "Run")
    lines += [
        f"This report was written by ``{command}`` on {today()} from the device tables {tables_key} "
        f"and the mismatch fit {fit_key}. The optimiser (differential evolution, seed {optimise.SEED}) "
        f"evaluated {count} sizings on the tables in {seconds:.0f} s, least area subject to the "
        "constraints of section 6. The chosen sizing was then simulated in ngspice on the typed "
        "netlist of ``meerkat_bias.mirrors`` with the bank's own benches: dc at every corner "
        f"and temperature, and mc at tt and {MC_TEMP:g} C with {len(samples['tail']) + len(samples['failed'])} "
        f"samples (seeds {MC_SEED} up). Every operating point starts from the tables' node voltages at tt "
        f"and {MC_TEMP:g} C (``.nodeset``).", ""]
    if samples["failed"]:
        lines += [f"{len(samples['failed'])} mc runs failed and are left out of section 4: "
                  + "; ".join(samples["failed"]) + ".", ""]
    if "regulated" in evaluation.sizing:
        lines += ["The load outputs of this sizing are judged as regulated cascodes (section 5). The "
                  "typed netlist holds plain cascodes, so its rout figures are those of the plain "
                  "cascode and the regulated figure is a prediction of the tables.", ""]

    lines += heading(2, "Chosen variables")
    lines += ["The optimiser's variables and their values are listed below.", ""]
    rows = [[variable.name, ", ".join(".".join(path[1:]) for path in variable.paths()),
             size.optimise_value(evaluation.sizing, variable.path)] for variable in VARIABLES[kit.name]]
    lines += list_table(["Variable", "Sizing keys", "Value"], rows)
    lines += [f"The gate and resistor area is {evaluation.area:.0f} um2 (the stretch row holds the "
              f"layout to {spec.area:.0f} um2).", ""]

    lines += heading(3, "Predicted and simulated figures")
    lines += ["Each cell gives the tables' figure and the ngspice figure of the dc bench, over both ends "
              "of each output's compliance range. Rout is the plain cascode's on both sides.", ""]
    rows, failed = [], []
    for (corner, temp), sim in simulated.items():
        figures = evaluation.figures[(corner, temp)]
        if "error" in sim:
            failed.append(f"{corner} at {temp:g} C ({sim['error']})")
            sim = {}
        cells = [corner, f"{temp:g}", f"{figures['vin_v']:.3f} / {_cell(sim, 'vin_v', '.3f')}"]
        for output in OUTPUTS:
            low, high, _, plain = _worst(evaluation, corner, temp, output)
            cells.append(f"{low:+.3f} to {high:+.3f} / {_cell(sim, f'{output}_err_min_pct', '+.3f')} to "
                         f"{_cell(sim, f'{output}_err_max_pct', '+.3f')}")
            cells.append(f"{plain:.0f} / {_cell(sim, f'{output}_rout_min_mohm', '.0f')}")
        rows.append(cells)
    lines += list_table(["Corner", "Temp (C)", "vin (V)", "Tail error (%)", "Tail rout (MOhm)",
                         "load_a error (%)", "load_a rout (MOhm)", "load_b error (%)", "load_b rout (MOhm)"], rows)
    if failed:
        lines += ["The dc bench failed, and so gave no ngspice figure, at " + "; ".join(failed) + ".", ""]

    lines += heading(4, "Mismatch")
    lines += [f"The predicted sigma comes from the mismatch fit at the units' gm/ID at tt and {MC_TEMP:g} C, "
              "the mean from the tables' error at mid range. The band is the mean's magnitude plus "
              f"{MC_SPAN:g} times 3 sigma, held within {spec.mc:g}% (design review R10).", ""]
    rows = []
    for output in OUTPUTS:
        mean = evaluation.figures[("tt", MC_TEMP)][f"{output}_err_mid_pct"]
        sigma = evaluation.sigmas[output]
        values = samples[output]
        run_mean, run_sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        rows.append([output, f"{mean:+.3f} / {run_mean:+.3f}", f"{sigma:.3f} / {run_sigma:.3f}",
                     f"{mc_band(mean, sigma):.2f} / {mc_band(run_mean, run_sigma):.2f}"])
    lines += list_table(["Output", "Mean (%)", "Sigma (%)", "Band (%)"], rows)

    lines += heading(5, "Budget from the reference")
    lines += [f"The reference's figures below come from the {budget.source} at its corners, and its "
              "output conductance from a dc sweep of its output voltage by 0.1 V either side at tt "
              "and 27 C.", ""]
    lines += list_table(["Figure", "Value"], [
        ["Worst trimmed error at 27 C", f"{budget.trim_error_pct:.2f} %"],
        ["Bank error allowed at 27 C", f"{budget.error_pct:.2f} %"],
        ["TC margin", f"{budget.tc_margin_ppm:.0f} ppm/C"],
        ["Output conductance", f"{budget.conductance_pct:.3f} %/V"],
    ])
    if evaluation.gains:
        lines += ["The regulated loads' gain and figures at the low end of the load range, where the "
                  "plain cascode's rout is least, are listed below.", ""]
        rows = []
        for (corner, temp), gain in evaluation.gains.items():
            plain = evaluation.figures[(corner, temp)]["load_a_rout_low_mohm"]
            sim = _cell(simulated[(corner, temp)], "load_a_rout_min_mohm", ".1f")
            rows.append([corner, f"{temp:g}", f"{plain:.1f} / {sim}", f"{spec.rout / plain - 1:.1f}",
                         f"{gain:.1f}", f"{plain * (1 + gain):.0f}"])
        lines += list_table(["Corner", "Temp (C)", "Plain rout (MOhm)", "Gain needed", "Gain of the stage",
                             "Regulated rout (MOhm)"], rows)

    lines += heading(6, "Optimiser constraints")
    lines += ["The least margin of each kind of constraint on the tables is listed below, with the "
              "place where it falls (positive where met).", ""]
    kinds = {}
    for label, margin in evaluation.constraints.items():
        kind = label.partition("@")[0]
        if kind not in kinds or margin < kinds[kind][1]:
            kinds[kind] = (label, margin)
    rows = [[kind, f"{margin:.4g}", label.partition("@")[2], "met" if margin >= 0 else "missed"]
            for kind, (label, margin) in kinds.items()]
    lines += list_table(["Constraint", "Least margin", "At", "State"], rows)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(kit, generations=8, population=5, workers=None, progress=None, root=None, design=PROJECT / "designs",
        doc=PROJECT / "doc", signoff=SIGNOFF, samples=MC_RUNS):
    if not isinstance(kit, kits.Kit):
        raise BankError(f"bank.run takes a resolved kit, not {kit!r}")
    template, start = load_template(kit, design)
    spec = read_spec(kit, signoff)
    command = f"meerkat-bias size {kit.name} mirrors"
    workers = workers or os.cpu_count() or 1

    table = tables.load_or_build(kit, workers=workers, root=root)
    fit = mismatch.table(kit)
    budget = reference_budget(kit, workers, root, design)

    began = time.monotonic()
    evaluation, count = search(table, kit, start, spec, budget, fit, generations, population, workers, progress)
    seconds = time.monotonic() - began

    # a sizing made by hand (the SG13G2 bank's regulated loads) is kept, and
    # the tool's own goes beside it
    output = Path(design) / kit.name / "mirrors" / "sizing.toml"
    if output.exists() and f"# Generated by `{command}`" not in output.read_text():
        output = output.with_name("sizing_tool.toml")
    output.write_text(dump(evaluation.sizing, command, template.name))
    nodes = mirrors.Bank(table, evaluation.sizing, kit).nodes("tt", MC_TEMP)
    simulated, runs = check(kit, evaluation.sizing, spec, nodes, workers, root=root, samples=samples)
    text = report(kit, command, evaluation, count, seconds, simulated, runs, spec, budget, table.path.name,
                  fit.path.name)
    evaluation.failed = [f"dc {corner} {temp:g} C" for (corner, temp), sim in simulated.items() if "error" in sim]
    evaluation.failed += runs["failed"]
    report_path = Path(doc) / f"sizing_mirrors_{kit.name}.rst"
    report_path.write_text(text + "\n")
    return evaluation, simulated, output, report_path
