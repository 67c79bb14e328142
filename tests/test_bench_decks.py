# ------------------------------------------------------------------------------
# test_bench_decks.py    bench decks against a second computation
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import bench, kits, spice
from meerkat_bias.trim import calibrate, load_law

ROOT  = Path(__file__).resolve().parent.parent
TEMPS = [float(temp) for temp in range(0, 101, 10)]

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
