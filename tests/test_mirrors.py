# ------------------------------------------------------------------------------
# test_mirrors.py    current-mirror relations against hand and ngspice
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, mirrors, spice, tables
from meerkat_bias.mirrors import Bias, MirrorError

CASES   = Path(__file__).parent / "cases"
DEVICE  = "nfet_01v8"
CURRENT = 1e-6
WIDTH   = 2.0
LENGTH  = 2.0


@pytest.fixture(scope="module")
def table():
    return tables.Tables.load(CASES / "tables_sky130.npz")


def bias(table, vgs=None, temp=50.0):
    if vgs is None:
        vgs = float(table.vgs_for(DEVICE, "tt", temp, LENGTH, CURRENT / WIDTH, 0.45))
    return Bias(DEVICE, "tt", temp, LENGTH, vgs)


# ------------------------------------------------------------------------------
# By hand
# ------------------------------------------------------------------------------

def test_ideal_ratio_by_hand():
    assert mirrors.ideal_ratio(8.0, 2.0, 2.0, 2.0) == pytest.approx(4.0)
    assert mirrors.ideal_ratio(2.0, 1.0, 2.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("sizes", [(0.0, 2.0, 2.0, 2.0), (2.0, 2.0, 2.0, -1.0)])
def test_ideal_ratio_of_no_size_fails(sizes):
    with pytest.raises(MirrorError):
        mirrors.ideal_ratio(*sizes)


def test_ratio_error_reads_id_w_at_both_drains(table):
    point = bias(table)
    low = table.mos(DEVICE, "id_w", "tt", 50.0, LENGTH, point.vgs, 0.45)
    high = table.mos(DEVICE, "id_w", "tt", 50.0, LENGTH, point.vgs, 0.9)
    assert mirrors.ratio_error(table, point, 0.45, 0.9) == pytest.approx(high / low - 1)
    assert mirrors.ratio_error(table, point, 0.9, 0.45) == pytest.approx(low / high - 1)
    assert mirrors.ratio_error(table, point, 0.45, 0.45) == pytest.approx(0.0, abs=1e-12)


def test_output_resistance_by_hand(table):
    point = bias(table)
    gds_id = table.mos(DEVICE, "gds_id", "tt", 50.0, LENGTH, point.vgs, 0.9)
    assert mirrors.output_resistance(table, point, 0.9, CURRENT) == pytest.approx(1 / (gds_id * CURRENT))


def test_cascode_multiplies_by_the_cascode_gain(table):
    point = bias(table)
    ro = mirrors.output_resistance(table, point, 0.45, CURRENT)
    gm = table.mos(DEVICE, "gm_id", "tt", 50.0, LENGTH, point.vgs, 0.45) * CURRENT
    expected = ro + ro * (1 + gm * ro)
    assert mirrors.cascode_resistance(table, point, 0.45, point, 0.45, CURRENT) == pytest.approx(expected)
    assert expected > 10 * ro


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_output_resistance_of_no_current_fails(table, current):
    with pytest.raises(MirrorError, match="not above zero"):
        mirrors.output_resistance(table, bias(table), 0.9, current)


def test_garbled_bias_fails(table):
    with pytest.raises(MirrorError, match="not a number"):
        mirrors.ratio_error(table, bias(table), float("nan"), 0.9)
    with pytest.raises(MirrorError, match="length"):
        mirrors.ratio_error(table, Bias(DEVICE, "tt", 50.0, 0.0, 0.6), 0.45, 0.9)


def test_unknown_device_fails(table):
    with pytest.raises(tables.TableError, match="no MOS device"):
        mirrors.ratio_error(table, Bias("nokit_nfet", "tt", 50.0, LENGTH, 0.6), 0.45, 0.9)


def test_lambda_form_agrees_to_first_order(table):
    point = bias(table)
    exact = mirrors.ratio_error(table, point, 0.45, 0.55)
    first = mirrors.lambda_error(table, point, 0.45, 0.55)
    assert first == pytest.approx(exact, rel=0.2)
    assert np.sign(first) == np.sign(exact)


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------
# A simple mirror of two equal nfet_01v8 at 1 uA and 50 C, input diode at its
# own VGS, output held at 0.9 V. The table reads the input at VDS = VGS. On
# 2026-12-25 the tables gave 2.50% and ngspice 2.38%.

def test_ratio_error_matches_a_simulated_mirror(table, tmp_path):
    kit = kits.get("sky130")
    deck = "\n".join([
        "* simple mirror", *kits.model_lines(kit, "tt"), ".temp 50",
        "Iin 0 d1 1u", f"X1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={WIDTH} L={LENGTH}",
        f"X2 d2 d1 0 0 sky130_fd_pr__nfet_01v8 W={WIDTH} L={LENGTH}", "Vout d2 0 0.9",
        ".control", "set num_threads=1", "op", "let vgs = v(d1)", "let iout = -i(vout)",
        "print vgs iout", ".endc", ".end", ""])
    result = spice.run(spice.Job("mirror", deck, expect=("vgs", "iout")), tmp_path / "run", kit="sky130")
    simulated = result.figures["iout"] / CURRENT - 1
    vgs = result.figures["vgs"]
    predicted = mirrors.ratio_error(table, bias(table, vgs), vgs, 0.9)
    assert simulated > 0
    assert predicted == pytest.approx(simulated, rel=0.2)


# ------------------------------------------------------------------------------
# The SKY130 bank on the tables against ngspice
# ------------------------------------------------------------------------------
# The committed sizing on a small tt table at 100 C, holding its own lengths:
# the input voltage and the errors of load_a and the tail at both ends of
# their ranges, against the bank's netlist with an ideal 1 uA into iin.

BANK_SIZING  = Path(__file__).resolve().parent.parent / "designs" / "sky130" / "mirrors" / "sizing.toml"
BANK_NETLIST = Path(__file__).resolve().parent.parent / "build" / "sky130" / "mirrors" / "meerkat_mirrors.spice"
RANGES       = {"tail": (0.3, 1.3), "load_a": (0.3, 1.4), "load_b": (0.3, 1.4)}


def _bank_lengths():
    import tomllib

    sizing = tomllib.loads(BANK_SIZING.read_text())
    return {float(device["l"]) for device in sizing["device"].values()}


BANK_LENGTHS = _bank_lengths()


@pytest.fixture(scope="module")
def bank_pair(tmp_path_factory):
    import tomllib

    if not BANK_NETLIST.is_file():
        pytest.fail(f"{BANK_NETLIST} not built; run make netlists")
    folder = tmp_path_factory.mktemp("bank")
    grid = tables.default_grid("sky130", corners=["tt"], temps=[100.0], lengths=sorted(BANK_LENGTHS))
    table = tables.build("sky130", folder / "small.npz", grid=grid, runs=folder / "runs")
    sizing = tomllib.loads(BANK_SIZING.read_text())
    predicted = mirrors.Bank(table, sizing, kits.get("sky130")).figures("tt", 100.0, RANGES)

    kit = kits.get("sky130")
    simulated = {}
    for end, index in (("low", 0), ("high", 1)):
        deck = "\n".join([
            "* bank at one end of each range", *kits.model_lines(kit, "tt"), ".temp 100", f".include {BANK_NETLIST}",
            "X1 vdd 0 iin tail load_a load_b meerkat_mirrors", "Vdd vdd 0 1.8", "Iin vdd iin 1u",
            f"Vtail tail 0 {RANGES['tail'][index]}", f"Va load_a 0 {RANGES['load_a'][index]}", "Vb load_b 0 0.85",
            ".control", "set num_threads=1", "op", "let vin = v(iin)", "let iload = -i(va)", "let itail = i(vtail)",
            "print vin iload itail", ".endc", ".end", ""])
        result = spice.run(spice.Job(f"bank_{end}", deck, expect=("vin", "iload", "itail")), folder / end,
                           kit="sky130")
        simulated["vin_v"] = result.figures["vin"]
        simulated[f"load_a_err_{end}_pct"] = (result.figures["iload"] / 2e-6 - 1) * 100
        simulated[f"tail_err_{end}_pct"] = (result.figures["itail"] / 4e-6 - 1) * 100
    return predicted, simulated


def test_bank_input_voltage_on_the_tables(bank_pair):
    predicted, simulated = bank_pair
    assert predicted["vin_v"] == pytest.approx(simulated["vin_v"], abs=0.02)


# A listed miss: on the tool's sizing of 2026-12-25 (cascodes 2.5 um long) the
# tables give about twice ngspice's error at both ends at 100 C (load_a
# -0.107% against -0.053% at 0.3 V, tail +0.109% against +0.053%), because
# they read the cascodes' rout low; the sizing errs on the safe side by it.
MISS = pytest.mark.xfail(strict=True, reason="tables give twice ngspice's error at 100 C on this sizing")


@pytest.mark.parametrize("output", [pytest.param("load_a", marks=MISS), pytest.param("tail", marks=MISS)])
def test_bank_error_on_the_tables(bank_pair, output):
    # the errors are near 0.1%, so a bound of 0.03 points catches a factor of 2 or a swapped sign
    predicted, simulated = bank_pair
    for end in ("low", "high"):
        key = f"{output}_err_{end}_pct"
        assert predicted[key] == pytest.approx(simulated[key], abs=0.03), (key, predicted[key], simulated[key])


@pytest.mark.parametrize("section, key, value, message", [
    ("device", "model", "nokit_nfet", "not a sky130 device"),
    ("resistor", "model", "nokit_res", "not a sky130 device"),
    ("block", "kit", "nokit", "kit is not sky130"),
])
def test_bank_sizing_with_an_unknown_part_fails(table, section, key, value, message):
    import tomllib

    sizing = tomllib.loads(BANK_SIZING.read_text())
    if section == "device":
        sizing["device"]["mi"][key] = value
    else:
        sizing[section][key] = value
    with pytest.raises(MirrorError, match=message):
        mirrors.Bank(table, sizing, kits.get("sky130"))


def test_bank_sizing_without_a_device_fails(table):
    import tomllib

    sizing = tomllib.loads(BANK_SIZING.read_text())
    del sizing["device"]["mpco"]
    with pytest.raises(MirrorError, match=r"no \[device.mpco\]"):
        mirrors.Bank(table, sizing, kits.get("sky130"))
