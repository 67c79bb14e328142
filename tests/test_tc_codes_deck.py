# ------------------------------------------------------------------------------
# test_tc_codes_deck.py    tc_codes deck on the schematic netlist
# ------------------------------------------------------------------------------

import pytest

from meerkat_bias import spice
from meerkat_bias.trim import calibrate, load_law

from test_bench_decks import KITS, ROOT, TEMPS, header, part_job

KIT     = KITS["sky130"]
CORNER  = "tt"
TC      = [f"tc_code_{code:02d}_ppm" for code in range(32)]
OUTPUTS = [f"iout_27_code_{code:02d}_ua" for code in range(32)]
FIGURES = (*TC, *OUTPUTS, "trim_code", "trim_clamped", "tc_trimmed_ppm")


def deck_job():
    text = (KIT.build / "benches" / "tc_codes.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return spice.Job(f"tc_codes_{CORNER}", "\n".join(header(KIT, title, CORNER)) + "\n" + body, expect=FIGURES)


# ------------------------------------------------------------------------------
# Second computation
# ------------------------------------------------------------------------------
# Each code is set by fixed sources in its own run, and the box is taken from
# a wrdata file of its sweep, so no line of tc_codes.ctl is reused. The ends,
# the nominal and calibrated codes and the code nearest zero TC at tt are run.

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    needed = [KIT.build / "meerkat_iref.spice", KIT.build / "trim_law.ctl", KIT.build / "benches" / "tc_codes.sp"]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make netlists")

    trim_law = load_law(KIT.sizing)
    folder = tmp_path_factory.mktemp("tc_codes_deck")
    deck = spice.run(deck_job(), folder / "deck", kit=KIT.name)

    untrimmed = deck.figures[OUTPUTS[trim_law.nominal_code]]
    code = calibrate(untrimmed, trim_law.target_ua, trim_law.law).code
    codes = sorted({0, trim_law.nominal_code, code, 21, 31})
    jobs = [part_job(KIT, CORNER, each, sweep=True) for each in codes]
    parts = {}
    for result in spice.run_many(jobs, folder / "parts", kit=KIT.name):
        sweep = result.data["sweep.txt"]
        assert list(sweep["temp-sweep"]) == TEMPS
        outputs = sweep["i(vout)"] * 1e6
        at_27 = result.figures["output_ua"]
        each = int(result.name.split("_")[2])
        parts[each] = (at_27, (outputs.max() - outputs.min()) / (at_27 * (TEMPS[-1] - TEMPS[0])) * 1e6)
    return deck.figures, code, parts


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def test_tc_codes_deck_matches_separate_runs(runs):
    figures, _, parts = runs
    for code, (at_27, box_ppm) in parts.items():
        assert figures[OUTPUTS[code]] == pytest.approx(at_27, rel=1e-5), code
        assert figures[TC[code]] == pytest.approx(box_ppm, rel=1e-3, abs=0.05), code


def test_tc_codes_deck_calibrates_as_calibrate(runs):
    figures, code, _ = runs
    assert figures["trim_code"] == code
    assert figures["trim_clamped"] == 0
    assert figures["tc_trimmed_ppm"] == figures[TC[code]]

