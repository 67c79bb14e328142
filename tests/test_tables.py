# ------------------------------------------------------------------------------
# test_tables.py    device tables against direct simulation and hand figures
# ------------------------------------------------------------------------------

import json
import zipfile
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, spice, tables
from meerkat_bias.cli import main as cli_main

CASES = Path(__file__).resolve().parent / "cases"
EXTRACT = {name: CASES / f"tables_{name}.npz" for name in kits.KITS}

# gate voltages a little above threshold at L = 2 um, 50 C
GATES = {"nfet_01v8": 0.6, "pfet_01v8": 1.1, "sg13_lv_nmos": 0.45, "sg13_lv_pmos": 0.45}
GATES.update({name: GATES[mos.cell.removeprefix("sky130_fd_pr__")]
              for kit in kits.KITS.values() for name, mos in kit.mos.items() if name not in GATES})
DRAINS = {"sky130": 0.9, "sg13g2": 0.6}
LOW_DRAIN  = 0.1
GATE_STEP  = 0.005
DRAIN_STEP = 0.01
ELR_DRAIN  = 0.05


@pytest.fixture(scope="module")
def extract():
    return {name: tables.Tables.load(path) for name, path in EXTRACT.items()}


# ------------------------------------------------------------------------------
# Direct simulation
# ------------------------------------------------------------------------------
# One deck per kit holds one device of each polarity. Each is solved at the
# table point and a small step either side in VGS and VDS, then swept at low
# VDS for a linear-extrapolated threshold.

def direct_deck(kit, temp, length, vds, gates):
    lines = ["* direct operating points"] + kits.model_lines(kit, "tt") + [f".temp {temp:g}"]
    control = [".control", "option numdgt=10"]
    expect, data = [], []
    for index, (name, mos) in enumerate(kit.mos.items()):
        sign = 1 if mos.polarity == "n" else -1
        gate = gates[name]
        lines += [f"Vg{index} g{index} 0 {sign * gate:g}",
                  f"Vd{index} d{index} 0 {sign * vds:g}",
                  f"X{index} d{index} g{index} 0 0 {mos.cell} "
                  f"w={mos.width:g}{mos.unit} l={length:g}{mos.unit}"]
        points = {"mid": (gate, vds),
                  "gate_up": (gate + GATE_STEP, vds), "gate_down": (gate - GATE_STEP, vds),
                  "drain_up": (gate, vds + DRAIN_STEP), "drain_down": (gate, vds - DRAIN_STEP)}
        for label, (gate_volts, drain_volts) in points.items():
            control += [f"alter vg{index} dc = {sign * gate_volts:g}",
                        f"alter vd{index} dc = {sign * drain_volts:g}",
                        "op",
                        f"let {label}{index} = {-sign:g} * i(vd{index})",
                        f"print {label}{index}"]
            expect.append(f"{label}{index}")
        control += [f"alter vd{index} dc = {sign * ELR_DRAIN:g}",
                    f"dc vg{index} 0 {sign * kit.vdd:g} {sign * GATE_STEP:g}",
                    f"wrdata elr{index}.txt i(vd{index})"]
        data.append(f"elr{index}.txt")
    deck = "\n".join(lines + control + [".endc", ".end", ""])
    return spice.Job("direct", deck, expect=tuple(expect), data=tuple(data))


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    results = {}
    for name in kits.KITS:
        kit = kits.get(name)
        job = direct_deck(kit, 50, 2.0, DRAINS[name], GATES)
        results[name] = spice.run(job, tmp_path_factory.mktemp(name), kit)
    return results


def cases():
    return list(_cases())


def _cases():
    for kit_name, kit in kits.KITS.items():
        for index, (device, mos) in enumerate(kit.mos.items()):
            yield pytest.param(kit_name, device, index, id=device)


@pytest.mark.parametrize("kit_name, device, index", cases())
def test_current_matches_operating_point(extract, direct, kit_name, device, index):
    kit = kits.get(kit_name)
    figures = direct[kit_name].figures
    table = extract[kit_name].mos(device, "id_w", "tt", 50, 2.0, GATES[device], DRAINS[kit_name])
    assert table == pytest.approx(figures[f"mid{index}"] / kit.mos[device].width, rel=1e-4)


def relative_slope(figures, index, terminal, step):
    difference = figures[f"{terminal}_up{index}"] - figures[f"{terminal}_down{index}"]
    return difference / (2 * step) / figures[f"mid{index}"]


@pytest.mark.parametrize("quantity, terminal, step, limit", [
    ("gm_id", "gate", GATE_STEP, 0.01),
    ("gds_id", "drain", DRAIN_STEP, 0.02),
])
@pytest.mark.parametrize("kit_name, device, index", cases())
def test_slope_matches_finite_difference(extract, direct, kit_name, device, index,
                                         quantity, terminal, step, limit):
    table = extract[kit_name].mos(device, quantity, "tt", 50, 2.0, GATES[device], DRAINS[kit_name])
    expected = relative_slope(direct[kit_name].figures, index, terminal, step)
    assert table == pytest.approx(expected, rel=limit)


@pytest.mark.parametrize("kit_name, device, index", cases())
def test_threshold_matches_linear_extrapolation(extract, direct, kit_name, device, index):
    kit = kits.get(kit_name)
    sign = 1 if kit.mos[device].polarity == "n" else -1
    sweep = list(direct[kit_name].data[f"elr{index}.txt"].values())
    gate, current = np.abs(sweep[0]), -sign * sweep[1]
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    extrapolated = gate[peak] - current[peak] / slope[peak] - ELR_DRAIN / 2

    table = extract[kit_name].mos(device, "vth", "tt", 50, 2.0, GATES[device], LOW_DRAIN)
    assert table > 0
    assert table == pytest.approx(extrapolated, abs=0.05)


def test_off_grid_point_interpolates(extract, tmp_path):
    # 27 C, L = 1.5 um and VDS between grid values; the extract steps 50 C, so
    # the current is held to 10% and gm/ID to 3%
    kit = kits.get("sky130")
    gates = {name: volts + 0.005 for name, volts in GATES.items()}
    result = spice.run(direct_deck(kit, 27, 1.5, 0.6, gates), tmp_path, kit)
    for index, (device, mos) in enumerate(kit.mos.items()):
        figures = result.figures
        table = extract["sky130"]
        current = table.mos(device, "id_w", "tt", 27, 1.5, gates[device], 0.6)
        assert current == pytest.approx(figures[f"mid{index}"] / mos.width, rel=0.10)
        gm_id = table.mos(device, "gm_id", "tt", 27, 1.5, gates[device], 0.6)
        assert gm_id == pytest.approx(relative_slope(figures, index, "gate", GATE_STEP), rel=0.03)


# ------------------------------------------------------------------------------
# Resistors against their model cards
# ------------------------------------------------------------------------------
# Sheet resistance per drawn square at 27 C, and the resistance ratio from 0
# to 100 C, from each model card's rsh, width offset, tc1, tc2 and reference
# temperature. ngspice ignores the tref of the diffusion model, so its
# coefficients act about 27 C.

RESISTORS = {
    "res_high_po":    ("sky130", 325.0 * 0.35 / (0.35 - 0.001 - 0.0672 * 0.34), 0.514e-3, 0.122e-5, 30.0),
    "res_generic_nd": ("sky130", 120.0 / (1 + 2 * 0.0085), 1.422e-3, 6.569e-7, 27.0),
    "rppd":           ("sg13g2", 260.0 / (1 + 0.012), 170e-6, 0.4e-6, 27.0),
}


def model_factor(tc1, tc2, reference, temp):
    return 1 + tc1 * (temp - reference) + tc2 * (temp - reference) ** 2


@pytest.mark.parametrize("name", RESISTORS)
def test_resistor_matches_model_card(extract, name):
    kit_name, sheet_at_reference, tc1, tc2, reference = RESISTORS[name]
    table = extract[kit_name]
    expected = sheet_at_reference * model_factor(tc1, tc2, reference, 27)
    assert table.sheet(name, "tt", 27) == pytest.approx(expected, rel=0.005)

    drift = table.sheet(name, "tt", 100) / table.sheet(name, "tt", 0) - 1
    model = model_factor(tc1, tc2, reference, 100) / model_factor(tc1, tc2, reference, 0) - 1
    assert drift > 0
    assert drift == pytest.approx(model, rel=0.02)


def test_resistance_adds_ends_and_body(extract):
    table = extract["sg13g2"]
    body = table.sheet("rppd", "tt", 50) * 20.0
    assert table.resistance("rppd", "tt", 50, 20.0) == pytest.approx(table.ends("rppd", "tt", 50) + body)
    assert table.ends("rppd", "tt", 50) > 0


def test_resistance_of_a_narrower_unit(extract):
    # half the width and half the length: the body keeps its squares, the ends double
    table = extract["sg13g2"]
    ends, body = table.ends("rppd", "tt", 50), table.sheet("rppd", "tt", 50) * 20.0
    assert table.resistance("rppd", "tt", 50, 10.0, 0.5) == pytest.approx(2 * ends + body)
    assert table.resistance("rppd", "tt", 50, 20.0, 1.0) == pytest.approx(table.resistance("rppd", "tt", 50, 20.0))


@pytest.mark.parametrize("width", [0.0, -0.5])
def test_resistance_of_no_width_fails(extract, width):
    with pytest.raises(tables.TableError, match="not above zero"):
        extract["sg13g2"].resistance("rppd", "tt", 50, 10.0, width)


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def test_grid_point_returns_the_stored_value(extract):
    table = extract["sky130"]
    stored = table.arrays["mos/nfet_01v8"][0, 1, 1, 2, 0, 60, 1]
    assert table.mos("nfet_01v8", "gm_id", "tt", 50, 2.0, table.vgs[60], 0.9) == pytest.approx(stored)


def test_lookup_lies_between_neighbours(extract):
    table = extract["sg13g2"]
    cold = table.mos("sg13_lv_nmos", "id_w", "tt", 0, 2.0, 0.3, 0.6)
    warm = table.mos("sg13_lv_nmos", "id_w", "tt", 50, 2.0, 0.3, 0.6)
    between = table.mos("sg13_lv_nmos", "id_w", "tt", 20, 2.0, 0.3, 0.6)
    assert min(cold, warm) < between < max(cold, warm)


def test_vectors_of_points(extract):
    table = extract["sky130"]
    gates = np.array([0.5, 0.6, 0.7])
    currents = table.mos("nfet_01v8", "id_w", "tt", 50, 2.0, gates, 0.9)
    assert currents.shape == (3,) and np.all(np.diff(currents) > 0)


def test_vgs_for_inverts_the_current(extract):
    table = extract["sky130"]
    current = table.mos("pfet_01v8", "id_w", "tt", 27, 1.0, 0.913, 0.45)
    assert table.vgs_for("pfet_01v8", "tt", 27, 1.0, current, 0.45) == pytest.approx(0.913, abs=1e-3)
    gm_id = table.at_current("pfet_01v8", "gm_id", "tt", 27, 1.0, current, 0.45)
    assert gm_id == pytest.approx(table.mos("pfet_01v8", "gm_id", "tt", 27, 1.0, 0.913, 0.45), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (("nfet_01v8", "id_w", "tt", 120, 2.0, 0.6, 0.9), "temperature .* outside"),
    (("nfet_01v8", "id_w", "tt", 50, 30.0, 0.6, 0.9), "log length .* outside"),
    (("nfet_01v8", "id_w", "tt", 50, 2.0, 1.9, 0.9), "vgs .* outside"),
    (("nfet_01v8", "id_w", "ss", 50, 2.0, 0.6, 0.9), "no corner 'ss'"),
    (("nfet_03v3", "id_w", "tt", 50, 2.0, 0.6, 0.9), "no MOS device 'nfet_03v3'"),
    (("nfet_01v8", "beta", "tt", 50, 2.0, 0.6, 0.9), "unknown quantity 'beta'"),
])
def test_lookup_outside_the_table_fails(extract, arguments, message):
    with pytest.raises(tables.TableError, match=message):
        extract["sky130"].mos(*arguments)


def test_current_outside_the_table_fails(extract):
    with pytest.raises(tables.TableError, match="outside the table"):
        extract["sky130"].vgs_for("nfet_01v8", "tt", 27, 1.0, 1.0, 0.9)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_extract_records_its_command(extract):
    for name, table in extract.items():
        assert table.meta["command"].startswith(f"meerkat-bias tables {name} --output tests/cases/")
        assert table.corners == ("tt",)


def test_extract_is_made_by_the_same_code(extract, tmp_path):
    # the committed extracts must come again from this code and the installed kits
    for name, table in extract.items():
        grid = tables.default_grid(name, table.corners, table.temps, table.lengths, table.vds)
        rebuilt = tables.build(name, tmp_path / f"{name}.npz", grid, workers=3, runs=tmp_path / name)
        assert rebuilt.meta["model_hash"] == table.meta["model_hash"]
        for key, array in table.arrays.items():
            assert np.allclose(rebuilt.arrays[key], array, rtol=1e-6, atol=0, equal_nan=True), key


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.Tables.load(tmp_path / "absent.npz")


def test_garbled_table_file_fails(tmp_path):
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(EXTRACT["sky130"].read_bytes()[:5000])
    with pytest.raises(tables.TableError, match="not a readable table file"):
        tables.Tables.load(garbled)

    noise = tmp_path / "noise.npz"
    noise.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(tables.TableError, match="not a readable table file"):
        tables.Tables.load(noise)


def _rewrite(source, target, change):
    with np.load(source) as archive:
        contents = {name: archive[name] for name in archive.files}
    change(contents)
    np.savez_compressed(target, **contents)
    return target


def test_table_without_meta_fails(tmp_path):
    path = _rewrite(EXTRACT["sg13g2"], tmp_path / "bare.npz", lambda contents: contents.pop("meta"))
    with pytest.raises(tables.TableError, match="not a readable table file"):
        tables.Tables.load(path)


def test_table_of_wrong_shape_fails(tmp_path):
    def cut(contents):
        contents["mos/sg13_lv_pmos"] = contents["mos/sg13_lv_pmos"][..., :-1, :]
    path = _rewrite(EXTRACT["sg13g2"], tmp_path / "cut.npz", cut)
    with pytest.raises(tables.TableError, match="mos/sg13_lv_pmos is missing or not of shape"):
        tables.Tables.load(path)


def _meta_set(key, value):
    def change(contents):
        meta = json.loads(str(contents["meta"]))
        meta[key] = value
        contents["meta"] = np.array(json.dumps(meta))
    return change


def test_table_of_another_format_fails(tmp_path):
    path = _rewrite(EXTRACT["sg13g2"], tmp_path / "older.npz", _meta_set("format", 0))
    with pytest.raises(tables.TableError, match="table format 0"):
        tables.Tables.load(path)


def test_table_of_unknown_kit_fails(tmp_path):
    path = _rewrite(EXTRACT["sg13g2"], tmp_path / "nokit.npz", _meta_set("kit", "nokit"))
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        tables.Tables.load(path)


# ------------------------------------------------------------------------------
# Sweep reduction
# ------------------------------------------------------------------------------

def test_sweep_off_the_grid_fails():
    grid = tables.default_grid("sg13g2", ["tt"], [0, 50], [1.0])
    deck, vectors = tables.mos_deck("sg13g2", "sg13_lv_nmos", "tt", grid)
    points = int(grid.vgs[2]) * 2 - 1
    data = {"v-sweep": np.zeros(points), **{name.lower(): np.ones(points) for name in vectors}}
    with pytest.raises(tables.TableError, match="do not follow the table grid"):
        tables.reduce_mos("sg13g2", "sg13_lv_nmos", grid, data, vectors, "test")


def test_sweep_without_a_column_fails():
    grid = tables.default_grid("sg13g2", ["tt"], [0, 50], [1.0])
    deck, vectors = tables.mos_deck("sg13g2", "sg13_lv_nmos", "tt", grid)
    scale = np.tile(tables.vgs_axis(grid), 2)
    data = {"v-sweep": scale, **{name.lower(): np.ones(scale.size) for name in vectors[:-1]}}
    with pytest.raises(tables.TableError, match="no column"):
        tables.reduce_mos("sg13g2", "sg13_lv_nmos", grid, data, vectors, "test")


def test_ngspice_error_in_a_sweep_fails(tmp_path, monkeypatch):
    broken = dict(kits.SG13G2.mos)
    broken["sg13_lv_nmos"] = kits.Mos("sg13_lv_nmos", "n", "sg13_lv_nosuch", "@n.{instance}.nsg13_lv_nmos",
                                      "u", 2.0, (1.0,))
    monkeypatch.setitem(kits.KITS, "sg13g2", kits.Kit(**{**kits.SG13G2.__dict__, "mos": broken}))
    grid = tables.default_grid("sg13g2", ["tt"], [27], [1.0])
    with pytest.raises(tables.TableError, match="ngspice run tt-sg13_lv_nmos"):
        tables.build("sg13g2", tmp_path / "broken.npz", grid, workers=2, runs=tmp_path / "runs")


def test_cache_is_read_without_a_sweep(tmp_path, monkeypatch):
    path = tables.cache_path("sg13g2", tmp_path)
    path.write_bytes(EXTRACT["sg13g2"].read_bytes())

    def no_runs(*arguments, **keywords):
        raise AssertionError("the cache was swept again")
    monkeypatch.setattr(spice, "run_many", no_runs)
    assert tables.load_or_build("sg13g2", tmp_path).path == path


def test_force_sweeps_again(tmp_path, monkeypatch):
    tables.cache_path("sg13g2", tmp_path).write_bytes(EXTRACT["sg13g2"].read_bytes())
    built = []
    monkeypatch.setattr(tables, "build", lambda kit, path, **keywords: built.append(path) or "swept")
    assert tables.load_or_build("sg13g2", tmp_path, force=True) == "swept"
    assert built == [tables.cache_path("sg13g2", tmp_path)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_refuses_unknown_kit(capsys):
    assert cli_main(["tables", "nokit"]) == 1
    assert "unknown kit 'nokit', the kits are sky130, sg13g2" in capsys.readouterr().err


def test_command_refuses_uneven_temperatures(capsys, tmp_path):
    assert cli_main(["tables", "sky130", "--output", str(tmp_path / "x.npz"), "--temps", "0", "5", "20"]) == 1
    assert "equal steps" in capsys.readouterr().err


def test_command_extract_needs_output(capsys):
    assert cli_main(["tables", "sky130", "--corners", "tt"]) == 1
    assert "needs --output" in capsys.readouterr().err


def test_command_reports_a_garbled_cache(capsys, tmp_path):
    tables.cache_path("sg13g2", tmp_path).write_bytes(b"not a table")
    assert cli_main(["tables", "sg13g2", "--cache", str(tmp_path)]) == 1
    assert "not a readable table file" in capsys.readouterr().err


def test_command_rejects_unknown_option():
    assert cli_main(["tables", "sky130", "--colour"]) == 2


def test_zip_of_other_content_is_not_a_table(tmp_path):
    path = tmp_path / "other.npz"
    with zipfile.ZipFile(path, "w") as archive:
        archive.writestr("readme.txt", "hello")
    with pytest.raises(tables.TableError):
        tables.Tables.load(path)
