# ------------------------------------------------------------------------------
# test_bench_decks.py    tc and mc benches against a second computation
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, spice
from meerkat_bias.trim import calibrate, load_law

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sky130" / "iref"
NETLIST = ROOT / "build" / "sky130" / "iref" / "meerkat_iref.spice"
LAW     = ROOT / "build" / "sky130" / "iref" / "trim_law.ctl"
SIZING  = ROOT / "designs" / "sky130" / "iref" / "sizing.toml"
LIMITS  = ROOT / "signoff" / "iref_sky130.limits.toml"
TEMPS   = [float(temp) for temp in range(0, 101, 10)]

TC_FIGURES = ("tc_box_ppm", "trim_code", "trim_clamped", "iout_27_ua", "iout_min_ua", "iout_max_ua")
MC_FIGURES = ("err_untrimmed_pct", "err_trimmed_pct", "trim_code", "trim_clamped")

# tt keeps the nominal code, res_high moves it by seven
CORNERS = ("tt", "res_high")


def corner(name):
    with LIMITS.open("rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == name:
                return entry
    raise AssertionError(f"{LIMITS} has no corner {name}")


def header(title, name):
    entry = corner(name)
    lines = [title, *kits.model_lines("sky130", name), f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(f".include {NETLIST}")
    return lines


# ------------------------------------------------------------------------------
# The bench decks, run by plain ngspice
# ------------------------------------------------------------------------------

def bench_job(bench, name):
    text = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    figures = TC_FIGURES if bench == "tc" else MC_FIGURES
    return spice.Job(f"{bench}_{name}", "\n".join(header(title, name)) + "\n" + body, expect=figures)


# ------------------------------------------------------------------------------
# Second computation
# ------------------------------------------------------------------------------
# The code is set by source voltages and found by calibrate(), and the box is
# taken from a wrdata file, so no line of the bench's control block is reused.

def part_job(name, code, sweep):
    entry = corner(name)
    vdd, vout = entry["vdd"], entry["params"]["vout"]
    lines = header(f"* part at code {code}", name)
    lines += ["X1 vdd 0 iout t4 t3 t2 t1 t0 meerkat_iref", f"Vdd vdd 0 {vdd}", f"Vout iout 0 {vout}"]
    lines += [f"Vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [".nodeset v(x1.bma)=0.7 v(x1.bmb)=0.82 v(x1.la)=0.54 v(x1.lb)=0.1 v(x1.lc)=0.51",
              ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
              ".control", "op", "let output_ua = i(vout) * 1e6", "print output_ua"]
    if sweep:
        lines += ["set wr_singlescale", "set wr_vecnames", "dc temp 0 100 10", "wrdata sweep.txt i(vout)"]
    lines += [".endc", ".end", ""]
    data = ("sweep.txt",) if sweep else ()
    return spice.Job(f"part_{name}_{code}_{'sweep' if sweep else 'op'}", "\n".join(lines),
                     expect=("output_ua",), data=data)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    missing = [str(path.relative_to(ROOT)) for path in (NETLIST, LAW) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make netlists")

    trim_law = load_law(SIZING)
    folder = tmp_path_factory.mktemp("bench_decks")
    first = [bench_job(bench, name) for name in CORNERS for bench in ("tc", "mc")]
    first += [part_job(name, trim_law.nominal_code, sweep=False) for name in CORNERS]
    results = {result.name: result for result in spice.run_many(first, folder, kit="sky130")}

    parts = {}
    for name in CORNERS:
        untrimmed = results[f"part_{name}_{trim_law.nominal_code}_op"].figures["output_ua"]
        parts[name] = (untrimmed, calibrate(untrimmed, trim_law.target_ua, trim_law.law))
    second = [part_job(name, result.code, sweep=True) for name, (_, result) in parts.items()]
    results |= {result.name: result for result in spice.run_many(second, folder, kit="sky130")}
    return trim_law, results, parts


def second_computation(runs, name):
    trim_law, results, parts = runs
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

@pytest.mark.parametrize("name", CORNERS)
def test_tc_bench_matches_second_computation(runs, name):
    bench = runs[1][f"tc_{name}"].figures
    second = second_computation(runs, name)
    assert bench["trim_code"] == second["code"]
    assert bench["trim_clamped"] == second["clamped"] == 0
    assert bench["iout_27_ua"] == pytest.approx(second["at_27"], rel=1e-5)
    assert bench["iout_min_ua"] == pytest.approx(second["low"], rel=1e-5)
    assert bench["iout_max_ua"] == pytest.approx(second["high"], rel=1e-5)
    assert second["box_ppm"] > 10
    assert bench["tc_box_ppm"] == pytest.approx(second["box_ppm"], rel=1e-3)


@pytest.mark.parametrize("name", CORNERS)
def test_mc_bench_matches_second_computation(runs, name):
    bench = runs[1][f"mc_{name}"].figures
    second = second_computation(runs, name)
    assert bench["trim_code"] == second["code"]
    assert bench["trim_clamped"] == second["clamped"] == 0
    untrimmed = (second["untrimmed"] / second["target"] - 1) * 100
    trimmed = (second["at_27"] / second["target"] - 1) * 100
    assert bench["err_untrimmed_pct"] == pytest.approx(untrimmed, abs=1e-3)
    assert bench["err_trimmed_pct"] == pytest.approx(trimmed, abs=1e-3)


def test_res_high_moves_the_code(runs):
    trim_law = runs[0]
    assert second_computation(runs, "tt")["code"] == trim_law.nominal_code
    assert second_computation(runs, "res_high")["code"] != trim_law.nominal_code
    assert np.isfinite(second_computation(runs, "res_high")["box_ppm"])
