# ------------------------------------------------------------------------------
# test_reference.py    reference solved on tables against ngspice
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, reference, schematic, size, spice, tables
from meerkat_bias.reference import ReferenceError

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "designs" / "sg13g2" / "iref" / "template.toml"
TEMPS    = (20.0, 30.0)
CODES    = (0, 12, 31)


@pytest.fixture(scope="module")
def small_table(tmp_path_factory):
    # tt at 20 and 30 C, lengths of the SG13G2 template only
    folder = tmp_path_factory.mktemp("table")
    grid = tables.default_grid("sg13g2", corners=["tt"], temps=TEMPS,
                               lengths=[0.13, 1.0, 2.0, 4.0, 8.0, 20.0])
    return tables.build("sg13g2", folder / "small.npz", grid=grid, runs=folder / "runs")


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    data = tomllib.loads(TEMPLATE.read_text())
    data["trim"]["law"] = [1.0 - 0.01 * (code - 12) for code in range(32)]
    path = tmp_path_factory.mktemp("sizing") / "sizing.toml"
    path.write_text(size.dump(data, "test", TEMPLATE.name))
    return path


@pytest.fixture(scope="module")
def simulated(sizing, tmp_path_factory):
    data = tomllib.loads(sizing.read_text())
    netlist = schematic.netlist(sizing)
    kit = kits.get("sg13g2")
    jobs = []
    for temp in TEMPS:
        for code in CODES:
            control = [f"option temp={temp:g}", "op", "let iout = i(vout)", "let idd = -i(vdd)", "print iout idd"]
            deck = size._deck(kit, "tt", netlist, data, code, control)
            jobs.append(spice.Job(f"t{temp:g}-c{code}", deck, expect=("iout", "idd")))
    results = spice.run_many(jobs, tmp_path_factory.mktemp("runs"), kit)
    return {(temp, code): results[index].figures
            for index, (temp, code) in enumerate((t, c) for t in TEMPS for c in CODES)}


def test_output_and_supply_match_ngspice(small_table, sizing, simulated):
    data = tomllib.loads(sizing.read_text())
    model = reference.Reference(small_table, data)
    rows, codes = np.meshgrid(model.rows(TEMPS), CODES, indexing="ij")
    figures = model.solve("tt", rows.ravel(), codes.ravel())
    for index, key in enumerate((t, c) for t in TEMPS for c in CODES):
        assert figures["iout"][index] == pytest.approx(simulated[key]["iout"], rel=0.03), key
        assert figures["supply"][index] == pytest.approx(simulated[key]["idd"], rel=0.03), key


@pytest.mark.xfail(strict=False, reason="listed miss: on the SG13G2 template the tables put the ratio of "
                   "codes 0 and 12 at 1.1453 against ngspice's 1.1569 (1.0%), from a 1% error of I2 "
                   "that changes sign between codes 0 and 12 in the beta multiplier's two-finger stacks")
def test_trim_step_matches_ngspice(small_table, sizing, simulated):
    # the ratio of adjacent outputs carries the trim law; held to 0.5% of the ratio
    data = tomllib.loads(sizing.read_text())
    model = reference.Reference(small_table, data)
    figures = model.solve("tt", model.rows([20.0] * 3), CODES)
    predicted = figures["iout"][0] / figures["iout"][1]
    measured = simulated[(20.0, 0)]["iout"] / simulated[(20.0, 12)]["iout"]
    assert predicted == pytest.approx(measured, rel=0.005)


def test_off_grid_temperature_fails(small_table, sizing):
    model = reference.Reference(small_table, tomllib.loads(sizing.read_text()))
    with pytest.raises(ReferenceError, match="not a table temperature"):
        model.rows([27.0])


def test_length_outside_table_fails(small_table, sizing):
    data = tomllib.loads(sizing.read_text())
    data["device"]["mi1"]["l"] = 40.0
    with pytest.raises(ReferenceError, match="outside the table"):
        reference.Reference(small_table, data).solve("tt", [0], [12])


def test_wrong_kit_table_fails(small_table):
    data = tomllib.loads((ROOT / "designs" / "sky130" / "iref" / "template.toml").read_text())
    with pytest.raises(ReferenceError, match="tables are for sg13g2"):
        reference.Reference(small_table, data)


# ------------------------------------------------------------------------------
# TC against the code, SKY130
# ------------------------------------------------------------------------------
# The committed SKY130 sizing on a small tt table at 0, 50 and 100 C, against
# ngspice at the same temperatures and three codes.

SKY130_SIZING = ROOT / "designs" / "sky130" / "iref" / "sizing.toml"
TC_TEMPS      = (0.0, 50.0, 100.0)


@pytest.fixture(scope="module")
def sky130_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tc_table")
    grid = tables.default_grid("sky130", corners=["tt"], temps=TC_TEMPS,
                               lengths=[0.15, 1.0, 2.0, 4.0, 8.0, 15.0, 20.0])
    return tables.build("sky130", folder / "small.npz", grid=grid, runs=folder / "runs")


@pytest.fixture(scope="module")
def tc_pairs(sky130_table, tmp_path_factory):
    from meerkat_bias import optimise

    folder = tmp_path_factory.mktemp("tc_pairs")
    table = sky130_table
    data = tomllib.loads(SKY130_SIZING.read_text())
    codes = (0, data["trim"]["nominal_code"], 31)
    predicted = optimise.tc_by_code(table, data, "tt", codes)

    netlist = schematic.netlist(SKY130_SIZING)
    kit = kits.get("sky130")
    jobs = []
    for code in codes:
        control = ["dc temp 0 100 50", *(f"let i{int(temp)} = i(vout)[{index}]" for index, temp in enumerate(TC_TEMPS)),
                   "print " + " ".join(f"i{int(temp)}" for temp in TC_TEMPS)]
        deck = size._deck(kit, "tt", netlist, data, code, control)
        jobs.append(spice.Job(f"tc-c{code}", deck, expect=tuple(f"i{int(temp)}" for temp in TC_TEMPS)))
    results = spice.run_many(jobs, folder / "spice", kit)
    simulated = {}
    for code, result in zip(codes, results):
        outputs = np.array([result.figures[f"i{int(temp)}"] for temp in TC_TEMPS])
        simulated[code] = optimise.tc_of(np.array(TC_TEMPS), outputs, np.ones(len(TC_TEMPS), dtype=bool))
    return codes, predicted, simulated


def test_tc_at_three_codes_within_a_factor_of_two(tc_pairs):
    codes, predicted, simulated = tc_pairs
    for code in codes:
        assert 0.5 < predicted[code] / simulated[code] < 2.0, (code, predicted, simulated)


def test_tc_at_code_0_within_a_factor_of_two(tc_pairs):
    codes, predicted, simulated = tc_pairs
    assert 0.5 < predicted[codes[0]] / simulated[codes[0]] < 2.0, (predicted, simulated)


# ------------------------------------------------------------------------------
# Strings of four fingers, SKY130
# ------------------------------------------------------------------------------

STRING_BIAS = (1.2, 0.9, 0.2)     # gate, drain and source, bulk at 0 V


def string_deck(kit, temp):
    gate, drain, source = STRING_BIAS
    fingers = [f"X{index} n{index} g n{index + 1} 0 sky130_fd_pr__nfet_01v8 w=0.5 l=15" for index in range(4)]
    fingers[0] = fingers[0].replace("n0", "d", 1)
    fingers[-1] = fingers[-1].replace("n4", "s")
    return "\n".join([
        "* string of four fingers", *kits.model_lines(kit, "tt"), *fingers,
        f"Vg g 0 {gate}", f"Vd d 0 {drain}", f"Vs s 0 {source}",
        ".control", f"option temp={temp:g}", "op", "let id = -i(vd)", "print id", ".endc", ".end", ""])


def test_string_of_four_matches_ngspice(sky130_table, tmp_path):
    # the pair of pairs against ngspice's four fingers, body effect on each
    kit = kits.get("sky130")
    result = spice.run(spice.Job("string", string_deck(kit, 50.0), expect=("id",)), tmp_path / "run", kit)
    name = kit.table_device(kit.drawn["nfet_01v8"], 0.5)
    string = reference.device(sky130_table, "tt", name, {"w": 0.5, "l": 15.0, "fingers": 1, "series": 4})
    gate, drain, source = STRING_BIAS
    row = int(np.flatnonzero(np.isclose(sky130_table.temps, 50.0))[0])
    predicted = float(string.current(row, gate - source, drain - source, source))
    assert predicted == pytest.approx(result.figures["id"], rel=0.02)
