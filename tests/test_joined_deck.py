# ------------------------------------------------------------------------------
# test_joined_deck.py    the joined bench against a second computation
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from meerkat_bias import bench, kits, spice
from meerkat_bias.trim import calibrate, load_law

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build" / "sky130"
SIZING  = ROOT / "designs" / "sky130" / "iref" / "sizing.toml"
CONFIG  = ROOT / "signoff" / "joined_sky130.toml"
FIGURES = ("trim_code", "trim_clamped", "tail_27_ua", "load_a_27_ua", "load_b_27_ua", "tail_tc_ppm",
           "load_a_tc_ppm", "load_b_tc_ppm", "vin_min_v", "vin_max_v")
TEMPS   = [float(temp) for temp in range(0, 101, 10)]

# the second corner moves the code away from tt's
CORNERS = ("tt", "res_high")


def corner(name):
    with CONFIG.open("rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == name:
                return entry
    raise AssertionError(f"{CONFIG} has no corner {name}")


def header(title, name):
    entry = corner(name)
    lines = [title, *kits.model_lines("sky130", name), f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    lines += [f".include {BUILD / 'iref' / 'meerkat_iref.spice'}", f".include {BUILD / 'mirrors' / 'meerkat_mirrors.spice'}"]
    return lines


def bench_job(name):
    text = (BUILD / "iref" / "benches" / "joined.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return spice.Job(f"joined_{name}", "\n".join(header(title, name)) + "\n" + body, expect=FIGURES)


# The code is set by source voltages and found by calibrate(), and the TC is
# taken from a wrdata file, so no line of the bench's control block is reused.

def pair_job(name, code, sweep):
    entry = corner(name)
    vdd, params = entry["vdd"], entry["params"]
    lines = header(f"* pair at code {code}", name)
    lines += ["X1 vdd 0 iin t4 t3 t2 t1 t0 meerkat_iref", "X2 vdd 0 iin tail load_a load_b meerkat_mirrors",
              f"Vdd vdd 0 {vdd}", f"Vtail tail 0 {(params['vtail_lo'] + params['vtail_hi']) / 2}",
              f"Vla load_a 0 {(params['vload_lo'] + params['vload_hi']) / 2}",
              f"Vlb load_b 0 {(params['vload_lo'] + params['vload_hi']) / 2}"]
    lines += [f"Vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [bench.nodeset("sky130", ROOT), ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
              ".control", "op", "let tail_ua = i(vtail) * 1e6", "let load_ua = -i(vla) * 1e6", "print tail_ua load_ua"]
    if sweep:
        lines += ["set wr_singlescale", "set wr_vecnames", "dc temp 0 100 10",
                  "wrdata sweep.txt i(vtail) i(vla) i(vlb) v(iin)"]
    lines += [".endc", ".end", ""]
    return spice.Job(f"pair_{name}_{code}_{'sweep' if sweep else 'op'}", "\n".join(lines),
                     expect=("tail_ua", "load_ua"), data=("sweep.txt",) if sweep else ())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    needed = [BUILD / "iref" / "meerkat_iref.spice", BUILD / "mirrors" / "meerkat_mirrors.spice",
              BUILD / "iref" / "trim_law.ctl", BUILD / "iref" / "benches" / "joined.sp"]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make netlists")

    law = load_law(SIZING)
    folder = tmp_path_factory.mktemp("joined")
    first = [bench_job(name) for name in CORNERS] + [pair_job(name, law.nominal_code, False) for name in CORNERS]
    results = {result.name: result for result in spice.run_many(first, folder, kit="sky130")}
    codes = {}
    for name in CORNERS:
        tail = results[f"pair_{name}_{law.nominal_code}_op"].figures["tail_ua"]
        codes[name] = calibrate(tail / 4, law.target_ua, law.law)
    second = [pair_job(name, codes[name].code, True) for name in CORNERS]
    results |= {result.name: result for result in spice.run_many(second, folder, kit="sky130")}
    return results, codes


def box(values, at_27):
    return (max(values) - min(values)) / (at_27 * (TEMPS[-1] - TEMPS[0])) * 1e6


@pytest.mark.parametrize("name", CORNERS)
def test_joined_bench_matches_second_computation(runs, name):
    results, codes = runs
    figures = results[f"joined_{name}"].figures
    trimmed = results[f"pair_{name}_{codes[name].code}_sweep"]
    sweep = trimmed.data["sweep.txt"]
    assert list(sweep["temp-sweep"]) == TEMPS
    tail, load_a, load_b = sweep["i(vtail)"] * 1e6, -sweep["i(vla)"] * 1e6, -sweep["i(vlb)"] * 1e6

    assert figures["trim_code"] == codes[name].code
    assert figures["trim_clamped"] == int(codes[name].clamped) == 0
    assert figures["tail_27_ua"] == pytest.approx(trimmed.figures["tail_ua"], rel=1e-5)
    assert figures["load_a_27_ua"] == pytest.approx(trimmed.figures["load_ua"], rel=1e-5)
    assert figures["tail_tc_ppm"] == pytest.approx(box(tail, figures["tail_27_ua"]), rel=1e-3)
    assert figures["load_a_tc_ppm"] == pytest.approx(box(load_a, figures["load_a_27_ua"]), rel=1e-3)
    assert figures["load_b_tc_ppm"] == pytest.approx(box(load_b, figures["load_b_27_ua"]), rel=1e-3)
    assert figures["vin_min_v"] == pytest.approx(min(sweep["v(iin)"]), abs=1e-6)
    assert figures["vin_max_v"] == pytest.approx(max(sweep["v(iin)"]), abs=1e-6)
    assert box(tail, figures["tail_27_ua"]) > 10


def test_resistor_corner_moves_the_code(runs):
    _, codes = runs
    assert codes["tt"].code != codes["res_high"].code
