# ------------------------------------------------------------------------------
# test_bank.py    mirror bank sizing: specification, constraints, netlist
# ------------------------------------------------------------------------------

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from meerkat_bias import bank, cli, kits, mirrors, mismatch, tables
from meerkat_bias.bank import BankError, Budget, Evaluation

from test_mirrors_bank import compare, load_sizing, parse_netlist

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases"
SIGNOFF = ROOT / "signoff"
SKY130  = kits.get("sky130")
SG13G2  = kits.get("sg13g2")


@pytest.fixture(scope="module")
def spec():
    return bank.read_spec(SKY130, SIGNOFF)


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

def test_spec_of_both_kits():
    sky = bank.read_spec(SKY130, SIGNOFF)
    assert list(sky.corners) == ["tt", "ss", "ff", "sf", "fs"]
    assert sky.temps == (0.0, 27.0, 100.0)
    assert sky.corners["ss"]["ranges"] == {"tail": (0.3, 1.3), "load_a": (0.3, 1.4), "load_b": (0.3, 1.4)}
    assert (sky.error, sky.rout, sky.mc, sky.area, sky.vout) == (2.0, 50.0, 3.0, 10000.0, 0.7)
    sg = bank.read_spec(SG13G2, SIGNOFF)
    assert sg.corners["fs"]["ranges"]["tail"] == (0.15, 0.8)
    assert (sg.corners["tt"]["vdd"], sg.vout) == (1.2, 0.4)


def copy_spec(tmp_path, old="", new=""):
    for name in ("mirrors_sky130.limits.toml", "iref_sky130.limits.toml"):
        shutil.copy(SIGNOFF / name, tmp_path / name)
    path = tmp_path / "mirrors_sky130.limits.toml"
    text = path.read_text()
    if old:
        assert old in text, old
        path.write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("old, new, message", [
    ('kit  = "sky130"', 'kit  = "nokit"', "is not sky130"),
    ("vtail_lo = 0.3, vtail_hi = 1.3", "vtail_lo = 1.3, vtail_hi = 0.3", "is no range"),
    ("min    = -2\n", "min    = -1.5\n", "not one band"),
    ('name   = "rout"', 'name   = "rout_least"', "incomplete"),
    ("[[spec]]\nname   = \"ratio_low\"", "[[spec]\nname   = \"ratio_low\"", "unreadable"),
])
def test_garbled_spec_fails(tmp_path, old, new, message):
    with pytest.raises(BankError, match=message):
        bank.read_spec(SKY130, copy_spec(tmp_path, old, new))


def test_missing_spec_fails(tmp_path):
    with pytest.raises(BankError, match="no such specification"):
        bank.read_spec(SKY130, tmp_path)


def test_reference_without_one_vout_fails(tmp_path):
    folder = copy_spec(tmp_path)
    path = folder / "iref_sky130.limits.toml"
    text = path.read_text()
    path.write_text(text.replace("params  = {vout = 0.7}", "params  = {vout = 0.65}", 1))
    with pytest.raises(BankError, match="one vout"):
        bank.read_spec(SKY130, folder)


# ------------------------------------------------------------------------------
# Constraints by hand
# ------------------------------------------------------------------------------
# One corner at 0, 27 and 100 C, every output at the same figures unless a
# case moves one. Margins are in the unit of their limit.

BUDGET = Budget(trim_error_pct=1.0, tc_margin_ppm=100.0, conductance_pct=0.5, source="hand")


def flat_figures(error=0.1, rout=200.0, vin=0.7):
    figures = {"vin_v": vin, "idd_bias_ua": 2.0}
    for output in mirrors.OUTPUTS:
        for end in ("low", "high", "mid"):
            figures[f"{output}_err_{end}_pct"] = error
        for end in ("low", "high"):
            figures[f"{output}_rout_{end}_mohm"] = rout
    return figures


def one_corner(spec):
    return bank.Spec({"tt": spec.corners["tt"]}, spec.temps, spec.error, spec.rout, spec.mc, spec.area, spec.vout)


def margins(spec, edit=None, sigma=0.5, gains=None):
    spec = one_corner(spec)
    evaluation = Evaluation({}, sigmas={output: sigma for output in mirrors.OUTPUTS}, gains=gains or {})
    for temp in spec.temps:
        figures = flat_figures()
        if edit:
            edit(temp, figures)
        evaluation.figures[("tt", temp)] = figures
    return bank.constraints(evaluation, spec, BUDGET)


@pytest.mark.parametrize("past", [False, True])
def test_error_just_past_the_guarded_limit(spec, past):
    limit = spec.error - bank.ERROR_GUARD_PCT
    value = -(limit + 0.001) if past else -(limit - 0.001)

    def edit(temp, figures):
        if temp == 100.0:
            figures["load_b_err_low_pct"] = value

    margin = margins(spec, edit)["error@load_b/low/tt/100"]
    assert margin == pytest.approx(-0.001 if past else 0.001)


@pytest.mark.parametrize("past", [False, True])
def test_rout_just_past_the_guarded_limit(spec, past):
    limit = bank.ROUT_GUARD * spec.rout

    def edit(temp, figures):
        if temp == 100.0:
            figures["tail_rout_high_mohm"] = limit - 0.1 if past else limit + 0.1

    assert margins(spec, edit)["rout@tail/high/tt/100"] == pytest.approx(-0.1 if past else 0.1)


def test_regulation_multiplies_load_rout_only(spec):
    gains = {("tt", temp): 9.0 for temp in spec.temps}
    result = margins(spec, gains=gains)
    assert result["rout@load_a/low/tt/0"] == pytest.approx(200.0 * 10 - bank.ROUT_GUARD * spec.rout)
    assert result["rout@tail/low/tt/0"] == pytest.approx(200.0 - bank.ROUT_GUARD * spec.rout)


@pytest.mark.parametrize("vin, expected", [(0.7 + 0.081, -0.001), (0.7 - 0.079, 0.001)])
def test_input_voltage_window(spec, vin, expected):
    def edit(temp, figures):
        figures["vin_v"] = vin

    assert margins(spec, edit)["vin@tt/27"] == pytest.approx(expected)


def test_mismatch_band_by_hand(spec):
    # |mean| + 1.2 x 3 sigma: 0.1 + 3.6 x 0.5 = 1.9, so 1.1 left of 3
    assert bank.mc_band(-0.1, 0.5) == pytest.approx(1.9)
    assert margins(spec, sigma=0.5)["mc@tail"] == pytest.approx(1.1)
    assert margins(spec, sigma=0.81)["mc@load_a"] == pytest.approx(3 - 0.1 - 3.6 * 0.81)


def test_joined_error_and_drift_by_hand(spec):
    # at 27 C the tail sits at -1.05%, beyond the 1% left by the reference;
    # from 0 to 100 C load_a moves by 0.6% and vin by 0.1 V at 0.5 %/V,
    # against 100 ppm/C over 100 C, so 1.0 - 0.6 - 0.05 = 0.35
    def edit(temp, figures):
        if temp == 27.0:
            figures["tail_err_mid_pct"] = -1.05
        if temp == 100.0:
            figures["load_a_err_mid_pct"] = 0.1 + 0.6
            figures["vin_v"] = 0.6

    result = margins(spec, edit)
    assert result["joined@tail/tt"] == pytest.approx(-0.05)
    assert result["joined@load_a/tt"] == pytest.approx(0.9)
    assert result["drift@load_a/tt"] == pytest.approx(0.35)
    assert result["drift@load_b/tt"] == pytest.approx(0.95)


def test_cost_adds_penalties_to_the_area():
    evaluation = Evaluation({}, constraints={"error@x": -0.05, "rout@y": 2.0, "vin@z": -0.01}, area=3000.0)
    assert not evaluation.feasible
    assert evaluation.cost() == pytest.approx(3000.0 + bank.PENALTY * (0.05 / 0.1 + 0.01 / 0.01))


# ------------------------------------------------------------------------------
# Report picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_of_both_ends_in_both_orders(spec, low, high):
    figures = flat_figures()
    figures["load_a_err_low_pct"], figures["load_a_err_high_pct"] = low, high
    figures["load_a_rout_low_mohm"], figures["load_a_rout_high_mohm"] = (80.0, 300.0) if low < high else (300.0, 80.0)
    evaluation = Evaluation({}, figures={("tt", 27.0): figures})
    assert bank._worst(evaluation, "tt", 27.0, "load_a") == (-0.3, 0.2, 80.0, 80.0)


# ------------------------------------------------------------------------------
# Mismatch of the outputs by hand
# ------------------------------------------------------------------------------
# With the units' gm/ID fixed, each output's sigma is the single finger's,
# sigma_pair / sqrt 2, times sqrt(1/N_in + 1/N_out) over the finger counts, and
# the tail adds the pMOS pair of its own mirror.

def test_output_sigmas_by_hand(monkeypatch):
    table = tables.Tables.load(CASES / "tables_sky130.npz")
    sizing = tomllib.loads((ROOT / "designs" / "sky130" / "mirrors" / "template.toml").read_text())
    fit = mismatch.Mismatch.load(CASES / "mismatch_sky130.json")
    model = mirrors.Bank(table, sizing, SKY130)
    monkeypatch.setattr(model, "gm_id", lambda corner, temp: {"n": 20.0, "p": 8.0})
    sigmas = model.sigmas(fit, "tt", 27.0)

    # the template's nMOS fingers are 15 by 7.5 um, two for the input and four
    # for each output; its pMOS fingers 8 by 20 um, two against four
    n_single = mismatch.pelgrom(fit.coefficients("nfet_01v8"), 15.0, 7.5, 20.0) / math.sqrt(2)
    p_single = mismatch.pelgrom(fit.coefficients("pfet_01v8"), 8.0, 20.0, 8.0) / math.sqrt(2)
    assert sigmas["load_a"] == pytest.approx(100 * n_single * math.sqrt(1 / 2 + 1 / 4))
    assert sigmas["load_b"] == pytest.approx(sigmas["load_a"])
    assert sigmas["tail"] == pytest.approx(100 * math.sqrt((n_single ** 2 + p_single ** 2) * (1 / 2 + 1 / 4)))


# ------------------------------------------------------------------------------
# Typed netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_typed_netlist_holds_the_topology(kit_name):
    kit = kits.get(kit_name)
    sizing = tomllib.loads((ROOT / "designs" / kit_name / "mirrors" / "template.toml").read_text())
    text = mirrors.netlist(sizing, kit)
    assert " m=1" in text and " m=2" not in text
    if kit_name == "sky130":
        path = ROOT / "designs" / "sky130" / "mirrors" / "template.toml"
        assert compare(load_sizing(path), parse_netlist(text)) == []
    else:
        lines = [line for line in text.splitlines() if line.startswith("XMPCO")]
        assert len(lines) == sizing["device"]["mpco"]["fingers"]
        assert lines[0].split()[1:6] == ["tail", "pg", "po", "vdd", "sg13_lv_pmos"]


def test_typed_netlist_matches_the_schematic():
    netlist = ROOT / "build" / "sky130" / "mirrors" / "meerkat_mirrors.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} not built; run make netlists")
    sizing = tomllib.loads((ROOT / "designs" / "sky130" / "mirrors" / "sizing.toml").read_text())

    def devices(text):
        return sorted((device.group, device.nodes[:4] if device.group[0] == "m" else (), device.model,
                       device.params.get("w"), device.params.get("l")) for device in parse_netlist(text)
                      if device.group[0] == "m")

    assert devices(mirrors.netlist(sizing, SKY130)) == devices(netlist.read_text())


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_takes_a_block():
    assert cli.main(["size", "sky130", "nokit"]) == 2
    assert cli.main(["size", "sky130"]) == 2


def test_command_rejects_unknown_kit(capsys):
    assert cli.main(["size", "nokit", "mirrors"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_run_needs_a_resolved_kit(tmp_path):
    with pytest.raises(BankError, match="resolved kit"):
        bank.run("sky130", design=tmp_path, doc=tmp_path)


def test_missing_template_fails(tmp_path):
    with pytest.raises(BankError, match="no such sizing template"):
        bank.run(SKY130, design=tmp_path, doc=tmp_path)


def test_template_of_another_kit_fails(tmp_path):
    folder = tmp_path / "sky130" / "mirrors"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sg13g2" / "mirrors" / "template.toml", folder / "template.toml")
    with pytest.raises(BankError, match="kit is not sky130"):
        bank.run(SKY130, design=tmp_path, doc=tmp_path)


def test_dump_reads_back():
    sizing = tomllib.loads((ROOT / "designs" / "sg13g2" / "mirrors" / "template.toml").read_text())
    assert tomllib.loads(bank.dump(sizing, "test", "template.toml")) == sizing


# ------------------------------------------------------------------------------
# Corner lists of the specification files
# ------------------------------------------------------------------------------

def test_reference_corners_come_from_its_specification():
    from meerkat_bias import optimise

    assert optimise.CORNERS == {"sky130": ("tt", "ss", "ff", "res_low", "res_high"),
                                "sg13g2": ("tt", "ss", "ff", "res_bcs", "res_wcs")}


@pytest.mark.parametrize("data, message", [
    ({"corner": [{"name": "tt"}, {"name": "tt"}]}, "none or repeat"),
    ({"corner": []}, "none or repeat"),
    ({"corner": [{"process": "tt"}]}, "no readable"),
    ({}, "no readable"),
])
def test_garbled_corner_list_fails(data, message):
    from meerkat_bias import spec as limits

    with pytest.raises(limits.SpecError, match=message):
        limits.corner_names(data, "test.toml")


# The SG13G2 bank's regulated sizing is made by hand, so only the SKY130 one
# is the tool's.
@pytest.mark.parametrize("kit_name", ["sky130"])
def test_committed_sizing_is_the_tools_output(kit_name):
    committed = (ROOT / "designs" / kit_name / "mirrors" / "sizing.toml").read_text()
    command = f"meerkat-bias size {kit_name} mirrors"
    assert bank.dump(tomllib.loads(committed), command, "template.toml") == committed


def sg13g2_devices(text):
    # group, nets, model, w and l of every MOS line of an SG13G2 netlist
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("XM"):
            continue
        model = next(index for index, word in enumerate(words) if word.startswith("sg13_lv_"))
        params = dict(word.split("=", 1) for word in words[model + 1:])
        rows.append((words[0][1:].split("[")[0].lower(), tuple(words[1:model]), words[model],
                     params["w"], params["l"], params["m"]))
    return sorted(rows)


def test_sg13g2_schematic_matches_the_typed_netlist():
    netlist = ROOT / "build" / "sg13g2" / "mirrors" / "meerkat_mirrors.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} not built; run make netlists")
    sizing = tomllib.loads((ROOT / "designs" / "sg13g2" / "mirrors" / "sizing.toml").read_text())
    typed = sg13g2_devices(mirrors.netlist(sizing, SG13G2))
    drawn = sg13g2_devices(netlist.read_text())
    assert len(typed) == sum(device["fingers"] for device in sizing["device"].values())
    assert drawn == typed


def test_sg13g2_schematic_is_typed_out_from_sizing():
    from meerkat_bias import bank_schematic

    design = ROOT / "designs" / "sg13g2" / "mirrors"
    sizing = tomllib.loads((design / "sizing.toml").read_text())
    assert bank_schematic.schematic(sizing) == (design / "meerkat_mirrors.sch").read_text()
    assert bank_schematic.SYMBOL == (design / "meerkat_mirrors.sym").read_text()
