# ------------------------------------------------------------------------------
# test_crossings.py    crossing study configuration, logs and tables
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from meerkat_bias import crossings
from meerkat_bias.crossings import (CrossingError, Limit, build, config_text, limits_of, load_signoff, read_run,
                                    render, worst)

ROOT     = Path(__file__).parent.parent
CASES    = Path("tests/cases/crossings")
FIXTURES = Path(__file__).parent / "fixtures" / "crossings" / "sky130_ss_low_1v62"
SKY130   = CASES / "signoff_sky130.toml"
SG13G2   = CASES / "signoff_sg13g2.toml"

GOOD = {"tc_box_ppm": 100.0, "reach_low_pct": -21.0, "reach_high_pct": 22.0, "step_max_pct": 1.9,
        "idd_max_ua": 3.5, "trim_code": 12, "trim_clamped": 0, "iout_untrimmed_ua": 1.0,
        "iout_trimmed_ua": 1.0}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # include paths are relative to the project root, as in signoff
    monkeypatch.chdir(ROOT)


def sky130_limits():
    _, limits = load_signoff(SKY130)
    return limits_of(limits, "limits_sky130.toml")


# ------------------------------------------------------------------------------
# Fake study runs
# ------------------------------------------------------------------------------

def write_run(out, corner, figures, netlist="layout", skip=()):
    spec = Path(out) / "spec"
    benches = {"trim": ("trim", corner, "post.log"), "tc": ("tc", corner, "run.log")}
    for temp in crossings.IDD_TEMPS:
        benches[f"supply@{temp}"] = ("supply", f"{corner}_temp_{temp}", "run.log")
    for label, (bench, folder, log) in benches.items():
        if label in skip:
            continue
        names = crossings.bench_figures(bench)
        values = dict(GOOD, **figures.get(label, {}))
        path = spec / bench / folder
        path.mkdir(parents=True, exist_ok=True)
        (path / log).write_text("".join(f"{name} = {values[name]!r}\n" for name in names))
    spec.mkdir(parents=True, exist_ok=True)
    values_csv = spec / "values.csv"
    if not values_csv.exists():
        values_csv.write_text("row,where,value,unit,netlist\n")
    with values_csv.open("a") as handle:
        handle.write(f"tc_box,{corner},100,ppm/C,{netlist}\n")


def study_setup(tmp_path, signoff=SKY130, figures=None, spec=True, skip=None):
    config = tmp_path / "study.toml"
    config.write_text(config_text(Path(signoff).stem.split("_")[1], signoff, config, "test"))
    out = tmp_path / "study"
    for crossing in crossings.crossings(Path(signoff).stem.split("_")[1], signoff):
        write_run(out, crossing.name, (figures or {}).get(crossing.name, {}),
                  skip=(skip or {}).get(crossing.name, ()))
    spec_out = None
    if spec:
        spec_out = tmp_path / "spec"
        _, limits = load_signoff(signoff)
        for corner in limits["corner"]:
            write_run(spec_out, corner["name"], {})
    return config, out, spec_out


# ------------------------------------------------------------------------------
# Limits, margins and misses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, past, inside", [
    ("tc_box",     400.01, 399.99),
    ("reach_low",  -19.99, -20.01),
    ("reach_high", 19.99,  20.01),
    ("step",       2.001,  1.999),
    ("idd_0",      5.001,  4.999),
    ("idd_100",    5.001,  4.999),
])
def test_limit_just_past_and_just_inside(key, past, inside):
    limit = sky130_limits()[key]
    assert limit.misses(past)
    assert not limit.misses(inside)


def test_limit_met_on_the_bound():
    limits = sky130_limits()
    assert not limits["tc_box"].misses(400)
    assert not limits["reach_low"].misses(-20)
    assert not limits["reach_high"].misses(20)


def test_margins_by_hand():
    limits = sky130_limits()
    assert limits["reach_high"].margin(15.64) == pytest.approx(-4.36)
    assert limits["reach_low"].margin(-19.43) == pytest.approx(-0.57)
    assert limits["reach_low"].margin(-22.16) == pytest.approx(2.16)
    assert limits["tc_box"].margin(578.7) == pytest.approx(-178.7)
    assert limits["idd_100"].margin(5.437) == pytest.approx(-0.437)


def test_limits_need_every_binding_row(tmp_path):
    _, limits = load_signoff(SKY130)
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "idd"]
    with pytest.raises(CrossingError, match="supply.idd_max_ua"):
        limits_of(limits, "case")


def test_limit_with_both_bounds():
    limit = Limit("iout", min=0.98, max=1.02)
    assert limit.misses(0.9799) and limit.misses(1.0201)
    assert not limit.misses(1.0)


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, lesser, greater, expected", [
    ("tc_box",     120.0,  380.0, "greater"),
    ("step",       1.5,    1.9,   "greater"),
    ("reach_low",  -22.0,  -20.5, "greater"),
    ("reach_high", 20.5,   23.0,  "lesser"),
])
def test_worst_in_both_orders(key, lesser, greater, expected):
    limit = sky130_limits()[key]
    wanted = {"lesser": lesser, "greater": greater}[expected]
    assert worst([("a", lesser), ("b", greater)], limit)[1] == wanted
    assert worst([("b", greater), ("a", lesser)], limit)[1] == wanted


def test_worst_tie_takes_the_first_and_skips_failed():
    limit = sky130_limits()["tc_box"]
    assert worst([("a", 300.0), ("b", None), ("c", 300.0)], limit) == ("a", 300.0)
    assert worst([("a", None), ("b", None)], limit) is None


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_fixture_logs_against_hand_figures():
    trim = read_run(FIXTURES / "trim", crossings.bench_figures("trim"), "post.log")
    tc = read_run(FIXTURES / "tc", crossings.bench_figures("tc") + ("iout_27_ua", "iout_min_ua", "iout_max_ua"),
                  "run.log")
    supply = read_run(FIXTURES / "supply_temp_100", crossings.bench_figures("supply"), "run.log")
    assert trim.failure is None and tc.failure is None and supply.failure is None

    # reach and step from the 32 outputs of the sweep, nominal code 12
    outputs = [float(line.split()[1]) for line in (FIXTURES / "trim" / "trim_sweep.txt").read_text().splitlines()
               if not line.startswith("*")]
    nominal = outputs[12]
    assert trim.figures["reach_low_pct"] == pytest.approx((min(outputs) / nominal - 1) * 100, abs=1e-3)
    assert trim.figures["reach_high_pct"] == pytest.approx((max(outputs) / nominal - 1) * 100, abs=1e-3)
    steps = [abs(b - a) / min(a, b) * 100 for a, b in zip(outputs, outputs[1:])]
    assert trim.figures["step_max_pct"] == pytest.approx(max(steps), abs=1e-3)
    assert trim.figures["iout_untrimmed_ua"] == pytest.approx(nominal, rel=1e-5)

    # box TC from the extremes and the 27 C output after calibration
    figures = tc.figures
    box = (figures["iout_max_ua"] - figures["iout_min_ua"]) / (figures["iout_27_ua"] * 100) * 1e6
    assert figures["tc_box_ppm"] == pytest.approx(box, rel=1e-4)
    assert figures["trim_code"] == trim.figures["trim_code"] == 8
    assert supply.figures["idd_max_ua"] == 3.72221


@pytest.mark.parametrize("case, reason", [
    ("post_twice.log",  "printed twice"),
    ("post_nan.log",    "not finite"),
    ("post_word.log",   "not a number"),
    ("post_short.log",  "no value for step_max_pct"),
    ("post_failed.log", "no value for"),
    ("no_such.log",     "not written"),
])
def test_garbled_or_missing_log_fails(case, reason):
    run = read_run(CASES, crossings.bench_figures("trim"), case)
    assert run.figures == {}
    assert reason in run.failure


# ------------------------------------------------------------------------------
# Study configuration
# ------------------------------------------------------------------------------

def test_config_sky130(tmp_path):
    text = config_text("sky130", SKY130, tmp_path / "iref_sky130.toml", "test")
    config = tomllib.loads(text)

    assert "include" not in config
    assert config["kit"] == "sky130" and config["name"] == "crossings_sky130"
    assert [bench["name"] for bench in config["bench"]] == ["trim", "tc", "supply"]
    assert "fault" not in config
    assert all(row["stretch"] and "min" not in row and "max" not in row for row in config["spec"])

    corners = config["corner"]
    assert len(corners) == 45
    assert len({corner["name"] for corner in corners}) == 45
    assert sorted({corner["vdd"] for corner in corners}) == [1.62, 1.8, 1.98]
    assert {corner["process"] for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}
    by_name = {corner["name"]: corner for corner in corners}
    assert by_name["sf_high_1v98"]["res"] == "high" and by_name["sf_high_1v98"]["cap"] == "high"
    assert by_name["fs_low_1v62"]["cap"] == "low"
    assert "res" not in by_name["ss_typ_1v80"]
    assert all(corner["temp"] == 27 and corner["params"] == {"vout": 0.7} for corner in corners)


def test_config_sg13g2_takes_the_resistor_keys_of_the_specification(tmp_path):
    config = tomllib.loads(config_text("sg13g2", SG13G2, tmp_path / "iref_sg13g2.toml", "test"))
    by_name = {corner["name"]: corner for corner in config["corner"]}
    assert len(by_name) == 45
    assert sorted({corner["vdd"] for corner in by_name.values()}) == [1.08, 1.2, 1.32]
    assert by_name["ss_bcs_1v08"]["res"] == "bcs" and "cap" not in by_name["ss_bcs_1v08"]
    assert by_name["ff_wcs_1v32"]["res"] == "wcs"


def test_config_refuses_an_unknown_kit(tmp_path):
    with pytest.raises(CrossingError, match="unknown kit 'nokit'"):
        config_text("nokit", CASES / "signoff_nokit.toml", tmp_path / "x.toml", "test")


def test_config_refuses_a_kit_other_than_the_specification(tmp_path):
    with pytest.raises(CrossingError, match="is not sg13g2"):
        config_text("sg13g2", SKY130, tmp_path / "x.toml", "test")


@pytest.mark.parametrize("old, new, reason", [
    ('include = "tests/cases/crossings/limits_sky130.toml"', "", "no include"),
    ('include = "tests/cases/crossings/limits_sky130.toml"', 'include = "tests/cases/crossings/none.toml"',
     "no such limits file"),
    ('name = "tc"', 'name = "tc_old"', "no bench 'tc'"),
    ("[vars]", "[vars", "not valid TOML"),
])
def test_config_refuses_a_broken_signoff_configuration(tmp_path, old, new, reason):
    broken = tmp_path / "signoff_sky130.toml"
    broken.write_text((ROOT / SKY130).read_text().replace(old, new))
    with pytest.raises(CrossingError, match=reason):
        config_text("sky130", broken, tmp_path / "x.toml", "test")


def test_config_needs_a_typical_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / CASES / "limits_sky130.toml").read_text().replace('name    = "tt"\nprocess = "tt"',
                                                                              'name    = "tt"\nprocess = "sf"'))
    signoff = tmp_path / "signoff_sky130.toml"
    signoff.write_text((ROOT / SKY130).read_text().replace("tests/cases/crossings/limits_sky130.toml", str(limits)))
    with pytest.raises(CrossingError, match="one corner at tt"):
        config_text("sky130", signoff, tmp_path / "x.toml", "test")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table_rows(text, section):
    lines = text.split(f"\n{section} Supply")[1].split("\ncrossing ")[1].split("\n\n")[0].splitlines()
    return [line.split() for line in lines[2:]]


def table_row(text, section, pair):
    return next(row for row in table_rows(text, section) if row[0] == pair)


def test_table_marks_exactly_the_misses(tmp_path):
    figures = {
        "ss_low_1v62": {"trim": {"reach_high_pct": 19.99}},
        "ss_low_1v80": {"trim": {"reach_high_pct": 20.01}},
        "ff_high_1v80": {"trim": {"reach_low_pct": -19.99}},
        "tt_typ_1v98": {"supply@100": {"idd_max_ua": 5.01}, "tc": {"tc_box_ppm": 399.9}},
        "sf_typ_1v98": {"trim": {"step_max_pct": 2.01}, "tc": {"tc_box_ppm": 400.1}},
    }
    config, out, spec = study_setup(tmp_path, figures=figures)
    study = build("sky130", SKY130, config, out, spec)
    text = render(study)
    assert crossings.complete(study)
    assert [len(table_rows(text, section)) for section in (2, 3, 4)] == [15, 15, 15]

    assert table_row(text, 2, "ss_low")[3] == "+19.99*"
    assert table_row(text, 3, "ss_low")[3] == "+20.01"
    assert table_row(text, 3, "ff_high")[2] == "-19.99*"
    assert table_row(text, 4, "tt_typ")[1] == "399.9"
    assert table_row(text, 4, "tt_typ")[6] == "5.010*"
    assert table_row(text, 4, "sf_typ")[1] == "400.1*"
    assert table_row(text, 4, "sf_typ")[4] == "2.010*"
    starred = [cell for section in (2, 3, 4) for row in table_rows(text, section) for cell in row if "*" in cell]
    assert len(starred) == 5

    misses = [(crossing.name, key) for crossing, key, _, _ in crossings.misses(study)]
    assert misses == [("ss_low_1v62", "reach_high"), ("ff_high_1v80", "reach_low"),
                      ("tt_typ_1v98", "idd_100"), ("sf_typ_1v98", "tc_box"), ("sf_typ_1v98", "step")]
    assert "on the extracted layout" in text


def test_table_worst_names_the_crossing(tmp_path):
    figures = {"fs_low_1v80": {"tc": {"tc_box_ppm": 350.0}}, "ss_typ_1v80": {"tc": {"tc_box_ppm": 300.0}}}
    config, out, spec = study_setup(tmp_path, figures=figures)
    text = render(build("sky130", SKY130, config, out, spec))
    worst_lines = text.split("3 Supply")[1].split("4 Supply")[0].split("least margin")[1].splitlines()
    assert next(line for line in worst_lines if line.startswith("tc_box")).split()[:3] == ["tc_box", "350.0",
                                                                                          "fs_low"]


def test_failed_run_is_marked_and_fails_the_study(tmp_path, capsys):
    config, out, spec = study_setup(tmp_path, skip={"sf_high_1v62": ("tc",)})
    study = build("sky130", SKY130, config, out, spec)
    assert not crossings.complete(study)
    row = table_row(render(study), 2, "sf_high")
    assert row[1] == "failed" and row[7] == "failed"

    status = crossings.main(["table", "sky130", str(SKY130), str(config), "--study", str(out), "--spec", str(spec)])
    assert status == crossings.FAILED_STATUS
    assert "sf_high_1v62: tc:" in capsys.readouterr().out


def test_two_calibrations_that_disagree_fail(tmp_path):
    figures = {"tt_low_1v80": {"tc": {"trim_code": 13}}}
    config, out, spec = study_setup(tmp_path, figures=figures)
    study = build("sky130", SKY130, config, out, spec)
    assert any("trim_code is 12 in the trim bench and 13" in reason for reason in study.failures["tt_low_1v80"])
    assert not crossings.complete(study)


def test_missing_values_file_fails(tmp_path, capsys):
    config, out, spec = study_setup(tmp_path)
    (out / "spec" / "values.csv").unlink()
    status = crossings.main(["table", "sky130", str(SKY130), str(config), "--study", str(out), "--spec", str(spec)])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_runs_on_two_netlists_fail(tmp_path):
    config, out, spec = study_setup(tmp_path)
    with (out / "spec" / "values.csv").open("a") as handle:
        handle.write("tc_box,tt_typ_1v80,100,ppm/C,schematic\n")
    with pytest.raises(CrossingError, match="more than one netlist"):
        build("sky130", SKY130, config, out, spec)


def test_stale_study_configuration_fails(tmp_path):
    config, out, spec = study_setup(tmp_path)
    config.write_text(config.read_text().replace('name    = "fs_high_1v98"', 'name    = "fs_high_2v00"'))
    with pytest.raises(CrossingError, match="remake it"):
        build("sky130", SKY130, config, out, spec)


# ------------------------------------------------------------------------------
# Agreement with the sign-off corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [
    {"tc": {"tc_box_ppm": 200.0}},
    {"trim": {"reach_low_pct": 21.0}},
    {"supply@0": {"idd_max_ua": 7.0}},
])
def test_agreement_catches_a_factor_of_two_or_a_sign(tmp_path, figures):
    config, out, spec = study_setup(tmp_path)
    for corner in ("tt", "res_high"):
        write_run(spec, corner, figures if corner == "res_high" else {})
    study = build("sky130", SKY130, config, out, spec)
    verdicts = {corner: verdict for corner, _, _, verdict in study.agreement}
    assert verdicts == {"tt": "agrees", "ss": "agrees", "ff": "agrees", "res_low": "agrees",
                        "res_high": "differs"}
    assert not crossings.complete(study)


def test_agreement_with_a_failed_signoff_run_fails(tmp_path):
    config, out, spec = study_setup(tmp_path)
    (spec / "spec" / "tc" / "ss" / "run.log").unlink()
    study = build("sky130", SKY130, config, out, spec)
    assert dict((corner, verdict) for corner, _, _, verdict in study.agreement)["ss"] == "failed"
    assert not crossings.complete(study)
