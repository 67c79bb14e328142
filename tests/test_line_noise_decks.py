# ------------------------------------------------------------------------------
# test_line_noise_decks.py    line and noise decks on the schematic netlists
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meerkat_bias import bench, kits, spice
from meerkat_bias.trim import calibrate, load_law
from meerkat_bias.trim import main as trim_main

from test_bench_decks import KITS, ROOT, corner, header

LINE    = ("sensitivity_pct_per_v", "iout_low_ua", "iout_mid_ua", "iout_high_ua", "trim_code", "trim_clamped")
NOISE   = ("in_rms_pa", "spot_1hz_pa", "spot_100hz_pa", "iout_ua", "trim_code", "trim_clamped")
FIGURES = {"line": LINE, "noise": NOISE}
SCALES  = (0.9, 1.0, 1.1)
BAND    = (0.5, 500.0)
LISTING = "noise_contributions.txt"


def deck_job(kit, deck):
    text = (kit.build / "benches" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return spice.Job(f"{deck}_{kit.name}", "\n".join(header(kit, title, "tt")) + "\n" + body,
                     expect=FIGURES[deck])


# ------------------------------------------------------------------------------
# Second computation
# ------------------------------------------------------------------------------
# The part is driven by fixed sources at the code that calibrate() finds, one
# run per supply, and the noise is integrated here from a denser spectrum of
# ngspice's noise analysis, so no line of line.ctl or noise.ctl is reused.

def part_lines(kit, title, code, supply):
    entry = corner(kit, "tt")
    lines = header(kit, title, "tt")
    lines += ["X1 vdd 0 iout t4 t3 t2 t1 t0 meerkat_iref", f"Vdd vdd 0 dc {supply!r} ac 1",
              f"Vout iout 0 {entry['params']['vout']}", "Hsense sense 0 Vout 1"]
    lines += [f"Vt{bit} t{bit} 0 {supply * ((code >> bit) & 1)!r}" for bit in range(5)]
    lines += [bench.nodeset(kit.name, ROOT), ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"]
    return lines


def point_job(kit, code, scale):
    supply = scale * corner(kit, "tt")["vdd"]
    lines = part_lines(kit, f"* part at code {code} and {scale} vdd", code, supply)
    lines += [".control", "op", "let output_ua = i(vout) * 1e6", "print output_ua", ".endc", ".end", ""]
    return spice.Job(f"point_{code}_{scale}", "\n".join(lines), expect=("output_ua",))


def spectrum_job(kit, code):
    lines = part_lines(kit, f"* noise spectrum at code {code}", code, corner(kit, "tt")["vdd"])
    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sense) vdd dec 100 {BAND[0]} {BAND[1]}", "setplot noise1",
              "wrdata spectrum.txt onoise_spectrum",
              "let points = length(frequency)", "print points", ".endc", ".end", ""]
    return spice.Job(f"spectrum_{code}", "\n".join(lines), expect=("points",), data=("spectrum.txt",))


@pytest.fixture(scope="module", params=list(KITS))
def runs(request, tmp_path_factory):
    kit = KITS[request.param]
    needed = [kit.build / "meerkat_iref.spice", kit.build / "trim_law.ctl"]
    needed += [kit.build / "benches" / f"{deck}.sp" for deck in FIGURES]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make netlists")

    trim_law = load_law(kit.sizing)
    folder = tmp_path_factory.mktemp(f"line_noise_{kit.name}")
    first = [deck_job(kit, deck) for deck in FIGURES] + [point_job(kit, trim_law.nominal_code, 1.0)]
    results = {result.name: result for result in spice.run_many(first, folder, kit=kit.name)}

    untrimmed = results[f"point_{trim_law.nominal_code}_1.0"].figures["output_ua"]
    code = calibrate(untrimmed, trim_law.target_ua, trim_law.law).code
    second = [point_job(kit, code, scale) for scale in SCALES] + [spectrum_job(kit, code)]
    results |= {result.name: result for result in spice.run_many(second, folder, kit=kit.name)}
    outputs = [results[f"point_{code}_{scale}"].figures["output_ua"] for scale in SCALES]
    return kit, code, outputs, results


def integral(frequencies, powers):
    # trapezoids in ln f, where a 1/f power is flat
    return float(np.trapezoid(powers * frequencies, np.log(frequencies)))


def spot(frequencies, powers, frequency):
    return math.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(powers)))


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def test_line_bench_matches_three_operating_points(runs):
    kit, code, (low, mid, high), results = runs
    figures = results[f"line_{kit.name}"].figures
    vdd = corner(kit, "tt")["vdd"]
    assert figures["trim_code"] == code
    assert figures["trim_clamped"] == 0
    assert [figures["iout_low_ua"], figures["iout_mid_ua"], figures["iout_high_ua"]] == \
        pytest.approx([low, mid, high], rel=1e-5)
    sensitivity = (high - low) / (mid * 0.2 * vdd) * 100
    assert sensitivity > 10
    assert figures["sensitivity_pct_per_v"] == pytest.approx(sensitivity, rel=1e-4)


def test_noise_bench_matches_a_denser_spectrum(runs):
    kit, code, (_, mid, _), results = runs
    figures = results[f"noise_{kit.name}"].figures
    data = results[f"spectrum_{code}"].data["spectrum.txt"]
    frequencies, powers = data["frequency"], data["onoise_spectrum"]
    assert frequencies[0] == pytest.approx(BAND[0]) and frequencies[-1] == pytest.approx(BAND[1])
    assert np.all(powers > 0)

    assert figures["trim_code"] == code
    assert figures["trim_clamped"] == 0
    assert figures["iout_ua"] == pytest.approx(mid, rel=1e-5)
    assert figures["in_rms_pa"] == pytest.approx(math.sqrt(integral(frequencies, powers)) * 1e12, rel=1e-4)
    assert figures["spot_1hz_pa"] == pytest.approx(math.sqrt(spot(frequencies, powers, 1.0)) * 1e12, rel=1e-4)
    assert figures["spot_100hz_pa"] == pytest.approx(math.sqrt(spot(frequencies, powers, 100.0)) * 1e12, rel=1e-4)


def listing(path):
    entries = []
    for line in path.read_text().splitlines():
        name, value = line.rsplit(" = ", 1)
        entries.append((name.strip(), float(value)))
    return entries


def test_noise_listing_holds_the_total_and_the_trim_switches(runs):
    kit, _, _, results = runs
    result = results[f"noise_{kit.name}"]
    entries = [(name, value) for name, value in listing(result.folder / LISTING) if name.startswith("onoise_total")]
    total = dict(entries)["onoise_total"]
    assert math.sqrt(total) * 1e12 == pytest.approx(result.figures["in_rms_pa"], rel=1e-5)
    assert all(value >= 0 for _, value in entries)
    for bit in range(5):
        assert any(f".xmsw{bit}." in name for name, _ in entries), f"MSW{bit} not listed"


# ------------------------------------------------------------------------------
# Negative thermal noise of the kit
# ------------------------------------------------------------------------------
# The kit's nfet_g5v0d10v5, fully on, gives its channel a negative thermal
# noise. In series with 100 kohm into the output pin of a noiseless law part,
# it lowers the total without making it negative, so only the check of the
# contribution list can void the run. nfet_01v8 at its own gate voltage passes.

SWITCH_PART = """Vdd    vdd   0 dc 1.8 ac 1
Vout   iout  0 0.6
Vt4    t4    0 0
Vt3    t3    0 0
Vt2    t2    0 0
Vt1    t1    0 0
Vt0    t0    0 0
Bout   vdd   iout I = 0.9e-6 * (76 - (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4)) / v(vdd)) / 64
Hsense sense 0 Vout 1
Vtop   top   0 1.6
Vgate  gate  0 {gate}
Rtop   top   drain 100k
XMsw   drain gate iout 0 sky130_fd_pr__{model} L=0.5 W=2
"""


def switch_job(model, gate, control):
    lines = ["* switch into the output pin", *kits.model_lines("sky130", "tt"),
             SWITCH_PART.format(gate=gate, model=model), ".control", *control,
             f"let channel = onoise_total.m.xmsw.msky130_fd_pr__{model}.id", "print channel", ".endc", ".end", ""]
    return spice.Job(f"switch_{model}", "\n".join(lines), expect=("channel",))


@pytest.mark.parametrize("model, gate, negative", [
    ("nfet_g5v0d10v5", 5.6, True),
    ("nfet_01v8",      2.4, False),
])
def test_noise_of_a_fully_on_switch(tmp_path, model, gate, negative):
    plain = ["set sqrnoise", f"noise v(sense) vdd dec 20 {BAND[0]} {BAND[1]} 1"]
    channel = spice.run(switch_job(model, gate, plain), tmp_path / "plain").figures["channel"]
    assert (channel < 0) == negative

    law = tmp_path / "law.ctl"
    assert trim_main(["include", str(ROOT / "tests" / "cases" / "trim_law_tie.toml"), "-o", str(law)]) == 0
    bench_lines = [f".include {law}", "let supply = 1.8", f".include {ROOT / 'benches' / 'common' / 'noise.ctl'}"]
    job = switch_job(model, gate, bench_lines)
    if negative:
        with pytest.raises(spice.SpiceError, match="exit status 1"):
            spice.run(job, tmp_path / "bench")
        log = (tmp_path / "bench" / "run.log").read_text()
        assert "Error: noise.ctl: a contribution of the noise plot is negative or not a number" in log
    else:
        assert spice.run(job, tmp_path / "bench").figures["channel"] == pytest.approx(channel, rel=1e-9)
