# ------------------------------------------------------------------------------
# test_bench_decks.py    bench decks and code sweep against second computations
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import bench, kits, spice
from meerkat_bias.trim import calibrate, load_law

ROOT   = Path(__file__).resolve().parent.parent
COMMON = ROOT / "benches" / "common"
TEMPS  = [float(temp) for temp in range(0, 101, 10)]

TC_FIGURES = ("tc_box_ppm", "trim_code", "trim_clamped", "iout_27_ua", "iout_min_ua", "iout_max_ua")
MC_FIGURES = ("err_untrimmed_pct", "err_trimmed_pct", "trim_code", "trim_clamped")
FIGURES    = {"trim": (), "tc": TC_FIGURES, "mc": MC_FIGURES}
DECKS      = tuple(FIGURES)


@dataclass(frozen=True)
class Kit:
    name:    str
    corners: tuple

    @property
    def build(self):
        return ROOT / "build" / self.name / "iref"

    @property
    def sizing(self):
        return ROOT / "designs" / self.name / "iref" / "sizing.toml"

    @property
    def limits(self):
        return ROOT / "signoff" / f"iref_{self.name}.limits.toml"


# the second corner of each kit moves the code away from tt's
KITS = {
    "sky130": Kit("sky130", ("tt", "res_high")),
    "sg13g2": Kit("sg13g2", ("tt", "res_wcs")),
}
CASES = [(kit.name, corner) for kit in KITS.values() for corner in kit.corners]


def corner(kit, name):
    with kit.limits.open("rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == name:
                return entry
    raise AssertionError(f"{kit.limits} has no corner {name}")


def header(kit, title, name):
    entry = corner(kit, name)
    lines = [title, *kits.model_lines(kit.name, name), f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(f".include {kit.build / 'meerkat_iref.spice'}")
    return lines


# ------------------------------------------------------------------------------
# The bench decks, run by plain ngspice
# ------------------------------------------------------------------------------
# signoff copies the shared control files into its decks, while plain ngspice
# reads them through their own relative includes, so these runs also cover the
# include paths.

def bench_job(kit, deck, name):
    text = (kit.build / "benches" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return spice.Job(f"{deck}_{name}", "\n".join(header(kit, title, name)) + "\n" + body, expect=FIGURES[deck])


# ------------------------------------------------------------------------------
# Second computation
# ------------------------------------------------------------------------------
# The code is set by source voltages and found by calibrate(), and the box is
# taken from a wrdata file, so no line of the bench's control block is reused.

def part_job(kit, name, code, sweep):
    entry = corner(kit, name)
    vdd, vout = entry["vdd"], entry["params"]["vout"]
    lines = header(kit, f"* part at code {code}", name)
    lines += ["X1 vdd 0 iout t4 t3 t2 t1 t0 meerkat_iref", f"Vdd vdd 0 {vdd}", f"Vout iout 0 {vout}"]
    lines += [f"Vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [bench.nodeset(kit.name, ROOT),
              ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
              ".control", "op", "let output_ua = i(vout) * 1e6", "print output_ua"]
    if sweep:
        lines += ["set wr_singlescale", "set wr_vecnames", "dc temp 0 100 10", "wrdata sweep.txt i(vout)"]
    lines += [".endc", ".end", ""]
    data = ("sweep.txt",) if sweep else ()
    return spice.Job(f"part_{name}_{code}_{'sweep' if sweep else 'op'}", "\n".join(lines),
                     expect=("output_ua",), data=data)


@pytest.fixture(scope="module", params=list(KITS))
def runs(request, tmp_path_factory):
    kit = KITS[request.param]
    needed = [kit.build / "meerkat_iref.spice", kit.build / "trim_law.ctl"]
    needed += [kit.build / "benches" / f"{deck}.sp" for deck in DECKS]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make netlists")

    trim_law = load_law(kit.sizing)
    folder = tmp_path_factory.mktemp(f"bench_decks_{kit.name}")
    first = [bench_job(kit, deck, name) for name in kit.corners for deck in DECKS]
    first += [part_job(kit, name, trim_law.nominal_code, sweep=False) for name in kit.corners]
    results = {result.name: result for result in spice.run_many(first, folder, kit=kit.name)}

    parts = {}
    for name in kit.corners:
        untrimmed = results[f"part_{name}_{trim_law.nominal_code}_op"].figures["output_ua"]
        parts[name] = (untrimmed, calibrate(untrimmed, trim_law.target_ua, trim_law.law))
    second = [part_job(kit, name, result.code, sweep=True) for name, (_, result) in parts.items()]
    results |= {result.name: result for result in spice.run_many(second, folder, kit=kit.name)}
    return kit, trim_law, results, parts


def second_computation(runs, name):
    _, trim_law, results, parts = runs
    untrimmed, result = parts[name]
    trimmed = results[f"part_{name}_{result.code}_sweep"]
    sweep = trimmed.data["sweep.txt"]
    assert list(sweep["temp-sweep"]) == TEMPS
    outputs = sweep["i(vout)"] * 1e6
    at_27 = trimmed.figures["output_ua"]
    return {
        "untrimmed":  untrimmed,
        "code":       result.code,
        "clamped":    int(result.clamped),
        "at_27":      at_27,
        "low":        outputs.min(),
        "high":       outputs.max(),
        "box_ppm":    (outputs.max() - outputs.min()) / (at_27 * (TEMPS[-1] - TEMPS[0])) * 1e6,
        "target":     trim_law.target_ua,
    }


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index", [0, 1])
def test_tc_bench_matches_second_computation(runs, index):
    name = runs[0].corners[index]
    bench_figures = runs[2][f"tc_{name}"].figures
    second = second_computation(runs, name)
    assert bench_figures["trim_code"] == second["code"]
    assert bench_figures["trim_clamped"] == second["clamped"] == 0
    assert bench_figures["iout_27_ua"] == pytest.approx(second["at_27"], rel=1e-5)
    assert bench_figures["iout_min_ua"] == pytest.approx(second["low"], rel=1e-5)
    assert bench_figures["iout_max_ua"] == pytest.approx(second["high"], rel=1e-5)
    assert second["box_ppm"] > 10
    assert bench_figures["tc_box_ppm"] == pytest.approx(second["box_ppm"], rel=1e-3)


@pytest.mark.parametrize("index", [0, 1])
def test_mc_bench_matches_second_computation(runs, index):
    name = runs[0].corners[index]
    bench_figures = runs[2][f"mc_{name}"].figures
    second = second_computation(runs, name)
    assert bench_figures["trim_code"] == second["code"]
    assert bench_figures["trim_clamped"] == second["clamped"] == 0
    untrimmed = (second["untrimmed"] / second["target"] - 1) * 100
    trimmed = (second["at_27"] / second["target"] - 1) * 100
    assert bench_figures["err_untrimmed_pct"] == pytest.approx(untrimmed, abs=1e-3)
    assert bench_figures["err_trimmed_pct"] == pytest.approx(trimmed, abs=1e-3)


@pytest.mark.parametrize("index", [0, 1])
def test_trim_bench_sweep_matches_second_computation(runs, index):
    kit, trim_law, results, _ = runs
    name = kit.corners[index]
    sweep = results[f"trim_{name}"].folder / bench.SWEEP_NAME
    lines = sweep.read_text().splitlines()
    assert lines[0] == "* code iout_ua"
    assert [line.split()[0] for line in lines[1:]] == [str(code) for code in range(32)]

    second = second_computation(runs, name)
    outputs = bench.read_sweep(sweep)
    assert outputs[trim_law.nominal_code] == pytest.approx(second["untrimmed"], rel=1e-5)
    assert outputs[second["code"]] == pytest.approx(second["at_27"], rel=1e-5)

    figures = dict(bench.trim_bench(kit.sizing, sweep))
    assert figures["trim_code"] == second["code"]
    assert figures["trim_clamped"] == second["clamped"] == 0
    assert figures["iout_trimmed_ua"] == outputs[second["code"]]


def test_resistor_corner_moves_the_code(runs):
    kit = runs[0]
    typical, moved = (second_computation(runs, name) for name in kit.corners)
    assert moved["code"] != typical["code"]
    assert np.isfinite(moved["box_ppm"])


# ------------------------------------------------------------------------------
# Code sweep and trim bits on a toy part
# ------------------------------------------------------------------------------
# The supply current is 1 uA through Rout, 2 uA in Bsup and 1 uA more or less
# for each bit: weight +1 gives 5 uA at code 5 (bits 0 and 2 high), weight -1
# gives 5 uA at code 26, and weight 0 the same 3 uA at every code. Ipush
# drives current back into the supply.

def toy_deck(weight, push_ua, body):
    lines = ["* toy part for the shared control files",
             "Vdd  vdd  0  1.8", "Vout iout 0  0.7",
             *[f"Vt{bit}  t{bit}   0  0" for bit in range(4, -1, -1)],
             "Rout vdd iout 1.1meg",
             f"Bsup vdd 0 I = 1e-6 * (2 + {weight} * (v(t0) + v(t2) - v(t1) - v(t3) - v(t4)) / 1.8)",
             f"Ipush 0 vdd {push_ua}u",
             ".control", "let supply = 1.8", *body, ".endc", ".end", ""]
    return "\n".join(lines)


def toy_supply_ua(code, weight, push_ua):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return 1 + 2 + weight * (bits[0] + bits[2] - bits[1] - bits[3] - bits[4]) - push_ua


def run_toy(tmp_path, weight, push_ua, analysis_first):
    body = ["op"] if analysis_first else []
    body += [f".include {COMMON / 'sweep_codes.ctl'}",
             'echo "idd_max_ua = $&idd_max_ua"',
             'echo "idd_worst_code = $&idd_worst_code"',
             "let index = 0",
             "while index < 32",
             "  let value = idd_codes_ua[index]",
             '  echo "idd_$&index = $&value"',
             "  let index = index + 1",
             "end"]
    names = ("idd_max_ua", "idd_worst_code", *[f"idd_{code}" for code in range(32)])
    job = spice.Job("toy", toy_deck(weight, push_ua, body), expect=names)
    return spice.run(job, tmp_path / "toy").figures


@pytest.mark.parametrize("weight, worst", [(1, 5), (-1, 26), (0, 0)])
@pytest.mark.parametrize("analysis_first", [False, True])
def test_code_sweep_finds_the_worst_code(tmp_path, weight, worst, analysis_first):
    figures = run_toy(tmp_path, weight, 0, analysis_first)
    expected = [toy_supply_ua(code, weight, 0) for code in range(32)]
    assert [figures[f"idd_{code}"] for code in range(32)] == pytest.approx(expected, abs=1e-6)
    assert figures["idd_worst_code"] == worst
    assert figures["idd_max_ua"] == pytest.approx(max(expected), abs=1e-6)


def test_code_sweep_prints_a_supply_current_that_is_nowhere_positive(tmp_path):
    figures = run_toy(tmp_path, 1, 10, analysis_first=False)
    assert figures["idd_worst_code"] == 5
    assert figures["idd_max_ua"] == pytest.approx(-5, abs=1e-6)


@pytest.mark.parametrize("code, supply_ua", [("0", 3), ("31", 2)])
def test_code_in_the_trim_range_sets_the_bits(tmp_path, code, supply_ua):
    body = [f"let code = {code}", f".include {COMMON / 'set_code.ctl'}", "op",
            "let supply_ua = -i(vdd) * 1e6", 'echo "supply_ua = $&supply_ua"']
    job = spice.Job("toy", toy_deck(1, 0, body), expect=("supply_ua",))
    assert spice.run(job, tmp_path / "toy").figures["supply_ua"] == pytest.approx(supply_ua, abs=1e-6)


@pytest.mark.parametrize("code", ["32", "-1", "2.5"])
def test_code_outside_the_trim_range_voids_the_run(tmp_path, code):
    body = [f"let code = {code}", f".include {COMMON / 'set_code.ctl'}", "op",
            "let supply_ua = -i(vdd) * 1e6", 'echo "supply_ua = $&supply_ua"']
    job = spice.Job("toy", toy_deck(1, 0, body), expect=("supply_ua",))
    with pytest.raises(spice.SpiceError, match=f"code = {code} is not a whole number from 0 to 31"):
        spice.run(job, tmp_path / "toy")
