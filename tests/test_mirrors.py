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
