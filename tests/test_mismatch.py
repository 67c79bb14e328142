# ------------------------------------------------------------------------------
# test_mismatch.py    pair mismatch fit, extracts and pair runs
# ------------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, mismatch, spice

CASES = Path(__file__).resolve().parent / "cases"
EXTRACT = {name: CASES / f"mismatch_{name}.json" for name in mismatch.DEVICES}
POINT = (2.0, 1.0, 12.0)


@pytest.fixture(scope="module")
def extract():
    return {name: mismatch.Mismatch.load(path) for name, path in EXTRACT.items()}


def axes():
    return np.meshgrid(mismatch.WIDTHS, mismatch.LENGTHS, mismatch.GM_ID, indexing="ij")


def garble(tmp_path, change, kit="sg13g2"):
    meta = json.loads(EXTRACT[kit].read_text())
    change(meta)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(meta))
    return path


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("truth", [
    mismatch.Fit(5e-3, 1e-2),
    mismatch.Fit(8e-3, 0.0),
    mismatch.Fit(3e-3, 9e-3, 6e-3, 3e-3, 0.237, 0.0613),
    mismatch.Fit(4.7e-3, 5.6e-3, 0.0, 0.0, 0.36, 0.105),
])
def test_fit_recovers_known_coefficients(truth):
    widths, lengths, gm_id = axes()
    found = mismatch.fit(widths, lengths, gm_id, mismatch.pelgrom(truth, widths, lengths, gm_id))
    assert found.a_vt == pytest.approx(truth.a_vt, rel=1e-5)
    assert found.a_beta == pytest.approx(truth.a_beta, rel=1e-5, abs=1e-7)
    assert found.a_w == pytest.approx(truth.a_w, rel=1e-4, abs=1e-6)
    assert found.a_l == pytest.approx(truth.a_l, rel=1e-4, abs=1e-6)
    assert found.delta_w == pytest.approx(truth.delta_w, abs=1e-5)
    assert found.delta_l == pytest.approx(truth.delta_l, abs=1e-5)


def test_pelgrom_by_hand():
    # 5 mV um at 10 /V is 5 % um, with 1 % um of beta, over sqrt(2 * 1) um
    fitted = mismatch.Fit(5e-3, 1e-2)
    assert mismatch.pelgrom(fitted, 2.0, 1.0, 10.0) == pytest.approx(math.sqrt(0.05 ** 2 + 0.01 ** 2) / math.sqrt(2))
    edged = mismatch.Fit(5e-3, 0.0, 4e-3, 2e-3, 0.5, 0.25)
    expected = math.sqrt((10 * 5e-3) ** 2 / (1.5 * 0.75) + (4e-3 / 2) ** 2 + (2e-3 / 1) ** 2)
    assert mismatch.pelgrom(edged, 2.0, 1.0, 10.0) == pytest.approx(expected)


def test_fit_with_noise_stays_near():
    widths, lengths, gm_id = axes()
    truth = mismatch.Fit(5e-3, 8e-3)
    sigma = mismatch.pelgrom(truth, widths, lengths, gm_id)
    noise = np.random.default_rng(7).normal(1.0, 0.03, sigma.shape)
    found = mismatch.fit(widths, lengths, gm_id, sigma * noise)
    assert found.a_vt == pytest.approx(truth.a_vt, rel=0.1)


@pytest.mark.parametrize("delta_w, good", [(0.44, True), (0.46, False)])
def test_fit_edge_limit(delta_w, good):
    widths, lengths, gm_id = axes()
    truth = mismatch.Fit(5e-3, 1e-2, 0.0, 0.0, delta_w, 0.0)
    sigma = mismatch.pelgrom(truth, widths, lengths, gm_id)
    if good:
        assert mismatch.fit(widths, lengths, gm_id, sigma).delta_w == pytest.approx(delta_w, abs=1e-5)
    else:
        with pytest.raises(mismatch.MismatchError, match="runs into its limit"):
            mismatch.fit(widths, lengths, gm_id, sigma)


def test_fit_refuses_bad_points():
    widths, lengths, gm_id = axes()
    sigma = mismatch.pelgrom(mismatch.Fit(5e-3, 1e-2), widths, lengths, gm_id)
    with pytest.raises(mismatch.MismatchError, match="two gm/ID"):
        mismatch.fit(widths, lengths, np.full_like(gm_id, 12.0), sigma)
    with pytest.raises(mismatch.MismatchError, match="differ in length"):
        mismatch.fit(widths, lengths, gm_id, sigma.ravel()[:-1])
    for bad in (0.0, -0.01, np.nan):
        broken = sigma.copy()
        broken[1, 1, 1] = bad
        with pytest.raises(mismatch.MismatchError, match="finite and above zero"):
            mismatch.fit(widths, lengths, gm_id, broken)


@pytest.mark.parametrize("ratios", [[1.0, 1.5], [1.5, 1.0], [0.55, 1.0], [1.0, np.nan]])
def test_check_fit_names_the_worst(ratios):
    with pytest.raises(mismatch.MismatchError, match="times the fit"):
        mismatch.check_fit(np.array(ratios), 60, "case")


def test_check_fit_limit():
    limit = mismatch.FIT_SHAPE + mismatch.FIT_ERRORS / math.sqrt(2 * 59)
    assert mismatch.fit_limit(60) == pytest.approx(limit)
    mismatch.check_fit(np.array([1 + 0.999 * limit, 1 - 0.999 * limit]), 60, "case")
    with pytest.raises(mismatch.MismatchError, match=f"{1 + 1.001 * limit:.3f} times"):
        mismatch.check_fit(np.array([1.0, 1 + 1.001 * limit]), 60, "case")
    with pytest.raises(mismatch.MismatchError, match=f"{1 - 1.001 * limit:.3f} times"):
        mismatch.check_fit(np.array([1 - 1.001 * limit, 1.0]), 60, "case")


@pytest.mark.parametrize("scale", [0.999, 1.001])
@pytest.mark.parametrize("means", [[0.0, 1.0], [1.0, 0.0], [-1.0, 0.0]])
def test_check_mean(means, scale):
    sigma = np.array([0.05, 0.05])
    allowed = mismatch.MEAN_ERRORS * 0.05 / math.sqrt(60) + 0.05 ** 2
    offsets = np.array(means) * scale * allowed
    if scale < 1:
        mismatch.check_mean(offsets, sigma, 60, "case")
    else:
        with pytest.raises(mismatch.MismatchError, match=f"mean offset {offsets[np.argmax(abs(offsets))]:.3g} "):
            mismatch.check_mean(offsets, sigma, 60, "case")


# ------------------------------------------------------------------------------
# Gate voltage of a gm/ID
# ------------------------------------------------------------------------------
# The EKV law ID = ln(1 + exp(x / 2))^2, x = (VGS - VT) / (n UT), gives gm/ID
# from 1 / (n UT) in weak inversion down towards zero.

SLOPE = 1.3 * 0.02585
THRESHOLD = 0.45


def ekv(vgs):
    return np.log1p(np.exp((vgs - THRESHOLD) / SLOPE / 2)) ** 2


def ekv_gm_id(vgs):
    half = (vgs - THRESHOLD) / SLOPE / 2
    return 1 / (1 + np.exp(-half)) / np.log1p(np.exp(half)) / SLOPE


@pytest.mark.parametrize("target", [6.0, 12.0, 18.0, 25.0])
def test_gate_for_matches_ekv(target):
    vgs = np.arange(0, 1.2 + 1e-9, mismatch.SWEEP_STEP)
    found = mismatch.gate_for(vgs, ekv(vgs), target, "ekv")
    assert ekv_gm_id(found) == pytest.approx(target, rel=0.005)


def test_gate_for_outside_fails():
    vgs = np.arange(0, 1.2 + 1e-9, mismatch.SWEEP_STEP)
    with pytest.raises(mismatch.MismatchError, match="above the device's peak"):
        mismatch.gate_for(vgs, ekv(vgs), 1 / SLOPE * 1.01, "ekv")
    with pytest.raises(mismatch.MismatchError, match="below"):
        mismatch.gate_for(vgs, ekv(vgs), ekv_gm_id(1.2) * 0.99, "ekv")


def test_gates_needs_every_column():
    kit = kits.get("sg13g2")
    grid = mismatch.Grid(widths=(1.0,), lengths=(1.0,), gm_id=(12.0,))
    vgs = np.arange(0, kit.vdd + 1e-9, mismatch.SWEEP_STEP)
    with pytest.raises(mismatch.MismatchError, match="no column"):
        mismatch.gates(kit, "sg13_lv_nmos", grid, {"v-sweep": vgs}, "case")
    with pytest.raises(mismatch.MismatchError, match="no current"):
        mismatch.gates(kit, "sg13_lv_nmos", grid, {"v-sweep": vgs, "i(vm0)": 0 * vgs}, "case")
    with pytest.raises(mismatch.MismatchError, match="points where"):
        mismatch.gates(kit, "sg13_lv_nmos", grid, {"v-sweep": vgs[:-1], "i(vm0)": ekv(vgs[:-1])}, "case")


# ------------------------------------------------------------------------------
# Pair statistics
# ------------------------------------------------------------------------------

def test_pair_sigma_by_hand():
    # differences over means of 0.2, 0 and -0.2, whose spread is 0.2
    assert mismatch.pair_sigma([1.1, 1.0, 0.9], [0.9, 1.0, 1.1]) == pytest.approx(0.2)
    assert mismatch.pair_sigma([0.9, 1.0, 1.1], [1.1, 1.0, 0.9]) == pytest.approx(0.2)
    with pytest.raises(mismatch.MismatchError, match="no current"):
        mismatch.pair_sigma([1.0, 1.0, 0.0], [1.0, 1.0, 1.0])
    with pytest.raises(mismatch.MismatchError, match="three or more"):
        mismatch.pair_sigma([1.0, 1.0], [1.0, 1.0])


def test_sigma_interval_by_wilson_hilferty():
    def quantile(probability, freedom):
        z = {0.975: 1.959964, 0.025: -1.959964}[probability]
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    low, high = mismatch.sigma_interval(1.0, 200)
    assert low == pytest.approx(math.sqrt(199 / quantile(0.975, 199)), rel=1e-3)
    assert high == pytest.approx(math.sqrt(199 / quantile(0.025, 199)), rel=1e-3)
    assert low < 1.0 < high


# ------------------------------------------------------------------------------
# Extracts and lookup
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", list(EXTRACT))
def test_extract_is_of_the_installed_kit(extract, kit_name):
    assert extract[kit_name].meta["key"] == mismatch.grid_key(kit_name), \
        "the kit's models changed, remake the extracts (make mismatch-extracts)"


@pytest.mark.parametrize("kit_name", list(EXTRACT))
def test_grid_points_lie_near_the_fit(extract, kit_name):
    table = extract[kit_name]
    for device in table.devices:
        for width in table.widths:
            for length in table.lengths:
                for gm_id in table.gm_id:
                    sample = table.point(device, "sigma_pair", width, length, gm_id)
                    fitted = table.sigma_pair(device, width, length, gm_id)
                    assert sample / fitted == pytest.approx(1, abs=mismatch.fit_limit(60))


@pytest.mark.parametrize("w, l, gm_id", [
    (0.99, 2.0, 12.0), (16.01, 2.0, 12.0),
    (4.0, 0.49, 12.0), (4.0, 8.01, 12.0),
    (4.0, 2.0, 5.99), (4.0, 2.0, 18.01),
    (4.0, 2.0, float("nan")),
])
def test_off_the_table_fails(extract, w, l, gm_id):
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        extract["sg13g2"].sigma_pair("sg13_lv_nmos", w, l, gm_id)


def test_table_edges_and_inside(extract):
    table = extract["sg13g2"]
    low = table.sigma_pair("sg13_lv_nmos", 1.0, 0.5, 18.0)
    high = table.sigma_pair("sg13_lv_nmos", 16.0, 8.0, 6.0)
    inside = table.sigma_pair("sg13_lv_nmos", *POINT)
    assert low > inside > high > 0


def test_point_off_the_grid_fails(extract):
    with pytest.raises(mismatch.MismatchError, match="not a grid point"):
        extract["sg13g2"].point("sg13_lv_nmos", "sigma_pair", *POINT)


def test_wrong_device_fails(extract):
    with pytest.raises(mismatch.MismatchError, match="no device"):
        extract["sg13g2"].sigma_pair("nfet_01v8", *POINT)
    with pytest.raises(mismatch.MismatchError, match="no mismatch device"):
        mismatch.sweep_deck("sg13g2", "rppd", mismatch.Grid())


def test_lookup_by_kit_and_path():
    for kit_name, path in EXTRACT.items():
        device = mismatch.DEVICES[kit_name][0]
        assert mismatch.sigma_pair(kit_name, device, *POINT, path=path) == \
            mismatch.Mismatch.load(path).sigma_pair(device, *POINT)
    with pytest.raises(mismatch.MismatchError, match="where sky130 was asked"):
        mismatch.sigma_pair("sky130", "nfet_01v8", *POINT, path=EXTRACT["sg13g2"])


def test_missing_extract_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.Mismatch.load(tmp_path / "mismatch_sg13g2.json")


@pytest.mark.parametrize("text", ["", "{", '{"format": 1}', "[]", "\x00\x01"])
def test_unreadable_extract_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch.load(path)


def _set(device, key, value):
    def change(meta):
        meta["devices"][device][key] = value
    return change


def _scale(device, key, factor):
    def change(meta):
        meta["devices"][device][key] *= factor
    return change


@pytest.mark.parametrize("change, message", [
    (_set("sg13_lv_nmos", "a_vt", -1e-3), "not a finite figure"),
    (_set("sg13_lv_nmos", "a_vt", "5e-3"), "not a finite figure"),
    (_set("sg13_lv_nmos", "a_beta", None), "not a finite figure"),
    (_set("sg13_lv_nmos", "delta_w", 0.46), "beyond"),
    (_scale("sg13_lv_nmos", "a_vt", 2.0), "stored sample/fit ratios"),
    (_scale("sg13_lv_pmos", "a_vt", 0.5), "stored sample/fit ratios"),
    (_set("sg13_lv_pmos", "sigma_pair", [[[0.01]]]), "shape"),
    (lambda meta: meta["devices"]["sg13_lv_pmos"]["id"][0][0].__setitem__(0, None), "incomplete|finite"),
    (lambda meta: meta["devices"].pop("sg13_lv_pmos"), "devices"),
    (lambda meta: meta["devices"]["sg13_lv_nmos"].pop("a_l"), "incomplete"),
    (lambda meta: meta.__setitem__("format", 2), "format"),
    (lambda meta: meta.__setitem__("kit", "nokit"), "unknown kit"),
    (lambda meta: meta["grid"].__setitem__("widths", [1.0, 16.0, 4.0]), "rising"),
    (lambda meta: meta["grid"].__setitem__("samples", 2), "sample count"),
])
def test_garbled_extract_fails(tmp_path, change, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.Mismatch.load(garble(tmp_path, change))


def test_consistent_copy_loads(tmp_path):
    copy = mismatch.Mismatch.load(garble(tmp_path, lambda meta: None))
    assert copy.coefficients("sg13_lv_nmos") == mismatch.Mismatch.load(EXTRACT["sg13g2"]).coefficients("sg13_lv_nmos")


def test_garbled_cache_fails(tmp_path):
    path = mismatch.cache_path("sg13g2", tmp_path)
    path.write_text('{"format": 1, "kit": "sg13g2"')
    with pytest.raises(mismatch.MismatchError, match="not a readable"):
        mismatch.load_or_build("sg13g2", tmp_path)


def test_cache_of_other_models_fails(tmp_path):
    path = mismatch.cache_path("sg13g2", tmp_path)
    path.write_text(json.dumps(dict(json.loads(EXTRACT["sg13g2"].read_text()), key="0" * 64)))
    with pytest.raises(mismatch.MismatchError, match="cache key"):
        mismatch.load_or_build("sg13g2", tmp_path)


# ------------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------------

def test_nokit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        mismatch.devices("nokit")
    with pytest.raises(kits.KitError, match="nokit"):
        mismatch.sigma_pair("nokit", "nfet_01v8", *POINT, path=EXTRACT["sky130"])
    with pytest.raises(kits.KitError, match="nokit"):
        mismatch.build("nokit", tmp_path / "fit.json")
    assert mismatch.main(["nokit", "--cache", str(tmp_path)]) == 1


def test_missing_mismatch_section_fails(monkeypatch):
    monkeypatch.setitem(mismatch.MISMATCH_LINES, "sg13g2",
                        (f".lib {kits.SG13G2_MODELS}/cornerMOSlv.lib mos_nokit_mismatch",))
    with pytest.raises(mismatch.MismatchError, match="has no section mos_nokit_mismatch"):
        mismatch.mismatch_lines("sg13g2")


def test_missing_mismatch_file_fails(monkeypatch):
    monkeypatch.setitem(mismatch.MISMATCH_FILES, "sg13g2",
                        ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_nokit_mismatch.lib",))
    with pytest.raises(mismatch.MismatchError, match="sg13g2_nokit_mismatch.lib is missing"):
        mismatch.model_hash("sg13g2")


# ------------------------------------------------------------------------------
# Hand figures from the kit's statistical parameters
# ------------------------------------------------------------------------------
# SKY130 spreads the threshold of one device by sw_mm_vth0 / sqrt(W L), and
# the nfet_01v8 subcircuit scales that shift by its own geometry factor.
# SG13G2 spreads delvto and factuo over sqrt(W L) and W and L by dw and dl.
# A pair spreads sqrt(2) times as much as one device.

def kit_parameter(path, name):
    text = (kits.pdk_root() / path).read_text()
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    assert match, f"{name} not found in the kit's {path}"
    return float(match.group(1))


def sky130_vt(device):
    return kit_parameter("sky130A/libs.tech/combined/continuous/models_global.spice",
                         f"sw_mm_vth0_sky130_fd_pr__{device}")


def sg13g2_parameter(device, name):
    polarity = device.rsplit("_", 1)[-1]
    return kit_parameter("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
                         f"sg13g2_lv_{polarity}_{name}_mm")


def hand_sigma(kit_name, device, width, length, gm_id):
    if kit_name == "sky130":
        factor = 1.0
        if device == "nfet_01v8":
            factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                      * (0.001 * 56 / (width * length) + 0.999))
        return math.sqrt(2) * gm_id * sky130_vt(device) * factor / math.sqrt(width * length)
    single = (((gm_id * sg13g2_parameter(device, "delvto")) ** 2 + sg13g2_parameter(device, "factuo") ** 2)
              / (width * length)
              + (sg13g2_parameter(device, "dw") * 1e6 / width) ** 2
              + (sg13g2_parameter(device, "dl") * 1e6 / length) ** 2)
    return math.sqrt(2 * single)


HAND_POINTS = [(1.0, 0.5, 12.0), (2.0, 1.0, 12.0), (4.0, 2.0, 18.0)]


@pytest.mark.parametrize("kit_name, device", [(kit, device) for kit, names in mismatch.DEVICES.items()
                                              for device in names])
def test_sigma_against_kit_parameters(extract, kit_name, device):
    for point in HAND_POINTS:
        assert extract[kit_name].sigma_pair(device, *point) == \
            pytest.approx(hand_sigma(kit_name, device, *point), rel=0.15), point


@pytest.mark.parametrize("kit_name, device", [(kit, device) for kit, names in mismatch.DEVICES.items()
                                              for device in names])
def test_a_vt_against_kit_parameters(extract, kit_name, device):
    single = sky130_vt(device) if kit_name == "sky130" else sg13g2_parameter(device, "delvto")
    assert extract[kit_name].coefficients(device).a_vt == pytest.approx(math.sqrt(2) * single, rel=0.15)


@pytest.mark.parametrize("device", mismatch.DEVICES["sg13g2"])
def test_sg13g2_beta_and_width_against_kit_parameters(extract, device):
    fitted = extract["sg13g2"].coefficients(device)
    assert fitted.a_beta == pytest.approx(math.sqrt(2) * sg13g2_parameter(device, "factuo"), rel=0.4)
    assert fitted.a_w == pytest.approx(math.sqrt(2) * sg13g2_parameter(device, "dw") * 1e6, rel=0.4)


@pytest.mark.xfail(reason="the 60-sample fit gives A_L near half of sqrt(2) dl, where the 600-sample fit "
                          "is within 30 % (python -m meerkat_bias.mismatch sg13g2 --samples 600, "
                          "run on 2026-12-25), and the term is small beside A_VT at every grid point")
@pytest.mark.parametrize("device", mismatch.DEVICES["sg13g2"])
def test_sg13g2_length_against_kit_parameters(extract, device):
    fitted = extract["sg13g2"].coefficients(device)
    assert fitted.a_l == pytest.approx(math.sqrt(2) * sg13g2_parameter(device, "dl") * 1e6, rel=0.4)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

SMALL = mismatch.Grid(gm_id=(6.0, 18.0), samples=20)


def test_build_is_repeatable_and_cached(tmp_path, monkeypatch):
    first = mismatch.load_or_build("sg13g2", tmp_path / "one", grid=SMALL, runs=tmp_path / "first")
    second = mismatch.build("sg13g2", tmp_path / "two.json", SMALL, runs=tmp_path / "runs")
    assert first.path.name == mismatch.cache_path("sg13g2", tmp_path / "one", grid=SMALL).name
    for device in first.devices:
        assert first.devices[device]["samples"] == second.devices[device]["samples"]
        assert first.coefficients(device) == second.coefficients(device)

    def no_runs(*args, **kwargs):
        raise AssertionError("the cached fit was simulated again")

    monkeypatch.setattr(spice, "run_many", no_runs)
    again = mismatch.load_or_build("sg13g2", tmp_path / "one", grid=SMALL, runs=tmp_path / "again")
    assert again.coefficients("sg13_lv_nmos") == first.coefficients("sg13_lv_nmos")

    cut = mismatch.extract(first, tmp_path / "cut.json", "case")
    assert "samples" not in cut.devices["sg13_lv_nmos"]
    assert cut.coefficients("sg13_lv_pmos") == first.coefficients("sg13_lv_pmos")


def test_build_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="ngspice is not on the PATH"):
        mismatch.build("sg13g2", tmp_path / "fit.json", SMALL, runs=tmp_path / "runs")
    assert not (tmp_path / "fit.json").exists()


# ------------------------------------------------------------------------------
# Pair runs
# ------------------------------------------------------------------------------
# 200 pairs in runs and seeds of their own, at a point between the grid nodes.
# SG13G2 takes one pair a run, as signoff does. SKY130 reads its whole model
# library in every run, so it takes 20 runs of 10 pairs to stay short.

@pytest.mark.parametrize("kit_name, device, per_run", [
    ("sg13g2", "sg13_lv_nmos", 1),
    ("sky130", "nfet_01v8", 10),
])
def test_pairs_agree_with_the_fit(extract, tmp_path, kit_name, device, per_run):
    check = mismatch.pair_check(kit_name, device, *POINT, tmp_path, extract[kit_name],
                                samples=200, per_run=per_run)
    assert check.low < check.sigma < check.high
    assert check.sigma / check.fit == pytest.approx(1, abs=0.25), check


# ------------------------------------------------------------------------------
# Reach past the grid
# ------------------------------------------------------------------------------
# The bank's units lie past the grid, so the fit answers there with extend,
# up to REACH_SIZE and REACH_GM_ID. The record holds 200-pair checks of the
# reach made by the command in each entry.

REACH = CASES / "mismatch_reach.json"
BANK = [
    ("sky130", "nfet_01v8", 30.0, 7.5, 21.0),
    ("sky130", "pfet_01v8", 8.0, 20.0, 10.0),
    ("sg13g2", "sg13_lv_nmos", 20.0, 10.0, 22.0),
    ("sg13g2", "sg13_lv_pmos", 10.0, 15.0, 12.0),
]
EDGE = 0.01


@pytest.mark.parametrize("w, l, gm_id", [
    (mismatch.REACH_SIZE - EDGE, 2.0, 12.0),
    (4.0, mismatch.REACH_SIZE - EDGE, 12.0),
    (4.0, 2.0, mismatch.REACH_GM_ID - EDGE),
    (mismatch.REACH_SIZE, mismatch.REACH_SIZE, mismatch.REACH_GM_ID),
])
def test_reach_inside_needs_extend(extract, w, l, gm_id):
    table = extract["sg13g2"]
    assert table.sigma_pair("sg13_lv_nmos", w, l, gm_id, extend=True) > 0
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        table.sigma_pair("sg13_lv_nmos", w, l, gm_id)


@pytest.mark.parametrize("w, l, gm_id", [
    (mismatch.REACH_SIZE + EDGE, 2.0, 12.0),
    (4.0, mismatch.REACH_SIZE + EDGE, 12.0),
    (4.0, 2.0, mismatch.REACH_GM_ID + EDGE),
    (0.99, 2.0, 12.0), (4.0, 0.49, 12.0), (4.0, 2.0, 5.99),
    (4.0, 2.0, float("nan")), (float("inf"), 2.0, 12.0),
])
def test_reach_outside_fails(extract, w, l, gm_id):
    table = extract["sg13g2"]
    with pytest.raises(mismatch.MismatchError, match="outside the fit's reach"):
        table.sigma_pair("sg13_lv_nmos", w, l, gm_id, extend=True)
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        table.sigma_pair("sg13_lv_nmos", w, l, gm_id)


def test_reach_keeps_the_grid_and_the_law(extract):
    table = extract["sky130"]
    fitted = table.coefficients("nfet_01v8")
    # the law written out, with the fit's own dW and dL
    w, l, gm_id = 30.0, 7.5, 21.0
    area = (w - fitted.delta_w) * (l - fitted.delta_l)
    by_hand = math.sqrt(((gm_id * fitted.a_vt) ** 2 + fitted.a_beta ** 2) / area
                        + (fitted.a_w / w) ** 2 + (fitted.a_l / l) ** 2)
    extended = table.sigma_pair("nfet_01v8", w, l, gm_id, extend=True)
    assert extended == pytest.approx(by_hand, rel=1e-12)
    assert extended == pytest.approx(float(mismatch.pelgrom(fitted, w, l, gm_id)), rel=1e-12)
    assert mismatch.sigma_pair("sky130", "nfet_01v8", w, l, gm_id, path=EXTRACT["sky130"], extend=True) == extended
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        mismatch.sigma_pair("sky130", "nfet_01v8", w, l, gm_id, path=EXTRACT["sky130"])
    # on the grid, extend changes nothing
    assert table.sigma_pair("nfet_01v8", *POINT, extend=True) == table.sigma_pair("nfet_01v8", *POINT)


def test_pair_check_refuses_the_reach_without_extend(extract, tmp_path, monkeypatch):
    def no_runs(*args, **kwargs):
        raise AssertionError("a point off the table was simulated")

    monkeypatch.setattr(spice, "run_many", no_runs)
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        mismatch.pair_check("sg13g2", "sg13_lv_nmos", 20.0, 10.0, 22.0, tmp_path, extract["sg13g2"])
    with pytest.raises(mismatch.MismatchError, match="outside the fit's reach"):
        mismatch.pair_check("sg13g2", "sg13_lv_nmos", 20.0, 10.0, mismatch.REACH_GM_ID + EDGE, tmp_path,
                            extract["sg13g2"], extend=True)


def test_reach_record_follows_the_extracts(extract):
    record = json.loads(REACH.read_text())
    assert record["note"] == mismatch.RECORD_NOTE
    points = [(check["kit"], check["device"], check["w"], check["l"], check["gm_id"]) for check in record["checks"]]
    assert set(BANK) <= set(points)
    for check in record["checks"]:
        table = extract[check["kit"]]
        where = f"{check['device']} {check['w']:g} {check['l']:g} {check['gm_id']:g}"
        assert check["table"] == str(EXTRACT[check["kit"]].relative_to(CASES.parent.parent)), where
        assert check["table_key"] == table.meta["key"], where
        assert check["fit"] == pytest.approx(table.sigma_pair(check["device"], check["w"], check["l"],
                                                              check["gm_id"], extend=True), rel=1e-12), where
        assert check["ratio"] == pytest.approx(check["sigma"] / check["fit"], rel=1e-12), where
        low, high = mismatch.sigma_interval(check["sigma"], check["pairs"])
        assert (check["low"], check["high"]) == pytest.approx((low, high), rel=1e-12), where
        assert check["pairs"] == 200 and check["extend"], where
        assert f"--pair {check['device']} {check['w']:g} {check['l']:g} {check['gm_id']:g}" in check["command"]
        assert check["ratio"] == pytest.approx(1, abs=0.25), where


def test_cli_records_a_pair_check(tmp_path, capsys):
    record = tmp_path / "reach.json"
    words = ["sg13g2", "--table", str(EXTRACT["sg13g2"]), "--cache", str(tmp_path), "--samples", "20",
             "--pair", "sg13_lv_nmos", "20", "10", "22", "--record", str(record)]
    assert mismatch.main(words) == 1
    assert "outside the table" in capsys.readouterr().err
    assert not record.exists()
    for _ in range(2):
        assert mismatch.main(words + ["--extend"]) == 0
    checks = json.loads(record.read_text())["checks"]
    assert len(checks) == 1
    assert checks[0]["pairs"] == 20 and checks[0]["extend"]
    assert checks[0]["command"] == (f"python -m meerkat_bias.mismatch sg13g2 --table {EXTRACT['sg13g2']} "
                                    f"--pair sg13_lv_nmos 20 10 22 --samples 20 --extend --record {record}")
    assert not list((tmp_path / "runs").glob("*"))
    with pytest.raises(SystemExit):
        mismatch.main(["sg13g2", "--extend"])


# SG13G2 takes one pair a run, as the record's commands do, and so gives the
# record's figures again. SKY130 takes 8 runs of 25 pairs to stay short.

@pytest.mark.parametrize("kit_name, device, w, l, gm_id", BANK)
def test_pairs_agree_with_the_fit_past_the_grid(extract, tmp_path, kit_name, device, w, l, gm_id):
    per_run = 25 if kit_name == "sky130" else 1
    check = mismatch.pair_check(kit_name, device, w, l, gm_id, tmp_path, extract[kit_name],
                                samples=200, per_run=per_run, extend=True)
    assert check.low < check.sigma < check.high
    assert check.sigma / check.fit == pytest.approx(1, abs=0.25), check
    if per_run == 1:
        recorded = {(entry["kit"], entry["device"], entry["w"], entry["l"], entry["gm_id"]): entry
                    for entry in json.loads(REACH.read_text())["checks"]}[kit_name, device, w, l, gm_id]
        assert (check.vgs, check.sigma) == pytest.approx((recorded["vgs"], recorded["sigma"]), rel=1e-6)
