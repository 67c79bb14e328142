# ------------------------------------------------------------------------------
# test_sg13g2_rules.py    LU.b and wide-metal spacing on synthetic GDS
# ------------------------------------------------------------------------------
import hashlib
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias.checks import sg13g2_rules
from meerkat_bias.checks.sg13g2_rules import RULE_NAMES, check_sg13g2_rules
from tests.cases import sg13g2_rule_cases as cases

REPO = Path(__file__).resolve().parents[1]
REPORT = REPO / "doc" / "sg13g2_rules.rst"
pair = cases.pair

# ------------------------------------------------------------------------------
# Cases at each limit
# ------------------------------------------------------------------------------
# rule: (layer, (width inside, past), (space inside, past), (run inside, past))
WIDE = {
    "M1.e":   ("Metal1",    (0.30, 0.305), (0.22, 0.215), (1.0, 1.05)),
    "M1.f":   ("Metal1",    (10.0, 10.01), (0.60, 0.595), (10.0, 10.05)),
    "M2.e":   ("Metal2",    (0.39, 0.395), (0.24, 0.235), (1.0, 1.05)),
    "M4.e":   ("Metal4",    (0.39, 0.395), (0.24, 0.235), (1.0, 1.05)),
    "M3.f":   ("Metal3",    (10.0, 10.01), (0.60, 0.595), (10.0, 10.05)),
    "TM2.bR": ("TopMetal2", (5.0, 5.01),   (5.0, 4.99),   (50.0, 50.05)),
}


def wide_case(rule, inside=None):
    """All three figures just past the limit, or one of them (width, space, run) just inside."""
    layer, *limits = WIDE[rule]
    figures = {name: values[1] for name, values in zip(("width", "gap", "run"), limits)}
    if inside:
        figures[inside] = dict(zip(("width", "gap", "run"), limits))[inside][0]
    return {"pairs": (pair(layer, **figures),)}


# case name: (build arguments, rule, violations of that rule)
LIMITS = {
    "LU.b_19.9um": ({"nplus": (19.9,)}, "LU.b", 0),
    "LU.b_20.1um": ({"nplus": (20.1,)}, "LU.b", 1),
}
for _rule in WIDE:
    LIMITS[f"{_rule}_past"] = (wide_case(_rule), _rule, 1)
    for _inside in ("width", "gap", "run"):
        LIMITS[f"{_rule}_{_inside}_inside"] = (wide_case(_rule, _inside), _rule, 0)


def judge(tmp_path, name, top=None, **kwargs):
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, **kwargs)
    return check_sg13g2_rules(gds, top)


@pytest.mark.parametrize("name", LIMITS)
def test_limit(tmp_path, name):
    kwargs, rule, violations = LIMITS[name]
    res = judge(tmp_path, name, **kwargs)
    assert res.judged, res.lines()
    assert res.counts == dict.fromkeys(RULE_NAMES, 0) | {rule: violations}, res.lines()
    assert res.exit_code == (1 if violations else 0)
    assert sum(line.startswith(f"FAIL {rule} ") for line in res.findings) == violations
    verdict = "FAIL" if violations else "PASS"
    assert res.summary().startswith(f"sg13g2_rules: {verdict} ") and f" {rule}={violations}" in res.summary()


@pytest.mark.parametrize("rule", WIDE)
def test_space_margin_at_and_past_limit(tmp_path, rule):
    _, _, (inside, past), _ = WIDE[rule]
    res = judge(tmp_path, "at", **wide_case(rule, "gap"))
    assert (res.figures["wide_margin_um"], res.figures["wide_rule"]) == (0.0, rule)
    res = judge(tmp_path, "past", **wide_case(rule))
    assert res.figures["wide_margin_um"] == pytest.approx(past - inside, abs=1e-9)
    assert res.figures["wide_rule"] == rule


@pytest.mark.parametrize("distance, margin", [(19.9, 0.1), (20.1, -0.1)])
@pytest.mark.parametrize("shape", ["bar", "ring"])
def test_lu_b_margin(tmp_path, shape, distance, margin):
    # In the ring the farthest point is the island's centre, not a vertex.
    kwargs = {"nplus": (distance,)} if shape == "bar" else {"nplus": (), "ring": distance}
    res = judge(tmp_path, "lu_b", **kwargs)
    assert res.counts["LU.b"] == (margin < 0), res.lines()
    assert res.figures["lu_b_distance_um"] == pytest.approx(distance, abs=0.0015)
    assert res.figures["lu_b_margin_um"] == pytest.approx(margin, abs=0.0015)
    assert f"lu_b_margin={margin:.3f}um" in res.summary()


# ------------------------------------------------------------------------------
# Further LU.b and wide-metal cases
# ------------------------------------------------------------------------------
# case name: (build arguments, violations expected per rule)
OTHERS = {
    "no_substrate_tie": ({"ties": False}, {"LU.b": 1}),
    "two_islands_beyond": ({"nplus": (20.5, 21.0)}, {"LU.b": 2}),
    "slant_island_21.2um": ({"slant": 21.2}, {"LU.b": 1}),
    "island_in_nwell_30um": ({"nwell_island": 30.0}, {}),
    "two_wide_lines": ({"pairs": (pair("Metal1", 0.4, 0.215, 1.05, other=0.4),)}, {"M1.e": 1}),
    "two_m1_lanes_too_near": ({"pairs": (pair("Metal1", 0.4, 0.2, 2.0), pair("Metal1", 0.5, 0.21, 3.0))},
                              {"M1.e": 2}),
    "wide_tm2_over_ind": ({"pairs": (pair("TopMetal2", 5.01, 4.99, 50.05, ind=True),)}, {}),
    "m5_e_past": ({"pairs": (pair("Metal5", 0.395, 0.235, 1.05),)}, {"M5.e": 1}),
    "m1_f_and_m1_e_past": ({"pairs": (pair("Metal1", 10.01, 0.2, 10.05),)}, {"M1.e": 1, "M1.f": 1}),
    "m1_wide_part_1.0um_of_3um": ({"pairs": (pair("Metal1", 0.305, 0.215, 3.0, wide_length=1.0),)}, {}),
    "m1_wide_part_1.05um_of_3um": ({"pairs": (pair("Metal1", 0.305, 0.215, 3.0, wide_length=1.05),)},
                                   {"M1.e": 1}),
}


@pytest.mark.parametrize("name", OTHERS)
def test_other_case(tmp_path, name):
    kwargs, violations = OTHERS[name]
    res = judge(tmp_path, name, **kwargs)
    assert res.counts == dict.fromkeys(RULE_NAMES, 0) | violations, res.lines()
    assert res.exit_code == (1 if violations else 0)


def test_no_tie_has_no_margin(tmp_path):
    res = judge(tmp_path, "no_tie", ties=False)
    assert res.figures["lu_b_margin_um"] is None
    assert "lu_b_margin=none" in res.summary()
    assert any("no substrate tie" in line for line in res.findings)


def test_clean_case_summary(tmp_path):
    res = judge(tmp_path, "clean")
    assert res.exit_code == 0 and res.figures["wide_margin_um"] is None
    assert res.summary() == ("sg13g2_rules: PASS lu_b_margin=15.000um wide_margin=none violations "
                             + " ".join(f"{name}=0" for name in RULE_NAMES))
    assert not any(line.startswith("FAIL") for line in res.findings)


# ------------------------------------------------------------------------------
# Least margins, unequal values in both orders
# ------------------------------------------------------------------------------
# case name: (build arguments, figure, least value in um, rule named with it)
LEAST = {
    "lu_b_right_farther": ({"nplus": (18.0, 15.0)}, "lu_b_margin_um", 2.0, None),
    "lu_b_left_farther": ({"nplus": (15.0, 18.0)}, "lu_b_margin_um", 2.0, None),
    "m1_first_lane_nearer": ({"pairs": (pair("Metal1", 0.4, 0.23, 2.0), pair("Metal1", 0.4, 0.25, 2.0))},
                             "wide_margin_um", 0.01, "M1.e"),
    "m1_second_lane_nearer": ({"pairs": (pair("Metal1", 0.4, 0.25, 2.0), pair("Metal1", 0.4, 0.23, 2.0))},
                              "wide_margin_um", 0.01, "M1.e"),
    "m1_nearer_than_m2": ({"pairs": (pair("Metal1", 0.4, 0.23, 2.0), pair("Metal2", 0.4, 0.26, 2.0))},
                          "wide_margin_um", 0.01, "M1.e"),
    "m2_nearer_than_m1": ({"pairs": (pair("Metal1", 0.4, 0.24, 2.0), pair("Metal2", 0.4, 0.25, 2.0))},
                          "wide_margin_um", 0.01, "M2.e"),
    "m1_f_margin_only": ({"pairs": (pair("Metal1", 10.01, 0.62, 10.05),)}, "wide_margin_um", 0.02, "M1.f"),
}


@pytest.mark.parametrize("name", LEAST)
def test_least_margin(tmp_path, name):
    kwargs, figure, least, rule = LEAST[name]
    res = judge(tmp_path, name, **kwargs)
    assert res.exit_code == 0, res.lines()
    assert res.figures[figure] == pytest.approx(least, abs=0.0015 if rule is None else 1e-9)
    if rule:
        assert res.figures["wide_rule"] == rule
        assert f"wide_margin={least:.3f}um({rule})" in res.summary()


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------
def garbled(path):
    path.write_bytes(random.Random(130).randbytes(4096))


def truncated(path):
    cases.build(path)
    path.write_bytes(path.read_bytes()[:300])


# case name: (writer of the file, build arguments, --top, message the FAIL line must hold)
CANNOT = {
    "missing_file": (None, None, None, "no such GDS file"),
    "garbled_bytes": (garbled, None, None, "cannot read GDS"),
    "empty_file": (lambda p: p.write_bytes(b""), None, None, "cannot read GDS"),
    "truncated_gds": (truncated, None, None, "cannot read GDS"),
    "missing_top_cell": (None, {}, "some_other_top", "cell some_other_top not found"),
    "two_top_cells": (None, {"stray_top": True}, None, "has 2 top cells"),
    "no_activ": (None, {"activ": False}, None, "no Activ 1/0 in cell meerkat_iref"),
    "no_metal1": (None, {"metal1": False}, None, "no Metal1 8/0 in cell meerkat_iref"),
    "no_nplus_outside_nwell": (None, {"nplus": (), "nwell_island": 10.0}, None, "no N+ Activ outside NWell"),
}


def make_cannot(tmp_path, name):
    writer, kwargs, top, message = CANNOT[name]
    gds = tmp_path / f"{name}.gds"
    if writer:
        writer(gds)
    elif kwargs is not None:
        cases.build(gds, **kwargs)
    return gds, top, message


@pytest.mark.parametrize("name", CANNOT)
def test_cannot_judge(tmp_path, name):
    gds, top, message = make_cannot(tmp_path, name)
    res = check_sg13g2_rules(gds, top)
    assert not res.ok and not res.judged and res.exit_code == 2
    assert res.lines() == [res.summary()]
    assert res.summary().startswith("sg13g2_rules: FAIL cannot judge: ") and message in res.summary()


def test_internal_error_is_exit_2(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "ok.gds"
    cases.build(gds)

    def broken(*args):
        raise ValueError("broken on purpose")

    monkeypatch.setattr(sg13g2_rules, "_wide_spacing", broken)
    assert sg13g2_rules.main([str(gds)]) == 2
    assert capsys.readouterr().out.strip() == \
        "sg13g2_rules: FAIL cannot judge: internal error: ValueError: broken on purpose"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(REPO), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "meerkat_bias.checks.sg13g2_rules", *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


def last_line(text):
    return text.strip().splitlines()[-1]


def test_cli_pass(tmp_path):
    gds = tmp_path / "ok.gds"
    cases.build(gds, nplus=(19.9,), pairs=(pair("Metal1", 0.305, 0.22, 1.05),))
    out = run_cli(gds)
    assert out.returncode == 0, out.stdout + out.stderr
    assert last_line(out.stdout).startswith("sg13g2_rules: PASS lu_b_margin=0.100um wide_margin=0.000um(M1.e) ")
    assert len(out.stdout.strip().splitlines()) == len(RULE_NAMES) + 1


def test_cli_fail(tmp_path):
    gds = tmp_path / "bad.gds"
    cases.build(gds, nplus=(20.1,), pairs=(pair("Metal2", 0.395, 0.235, 1.05),))
    out = run_cli(gds)
    assert out.returncode == 1
    assert last_line(out.stdout).startswith("sg13g2_rules: FAIL lu_b_margin=-0.100um wide_margin=-0.005um(M2.e) ")
    assert " LU.b=1 " in out.stdout and " M2.e=1 " in out.stdout
    assert [line[:12] for line in out.stdout.splitlines() if line.startswith("FAIL")] == ["FAIL LU.b   ", "FAIL M2.e   "]


def test_cli_top_picks_among_two(tmp_path):
    gds = tmp_path / "two.gds"
    cases.build(gds, stray_top=True)
    assert run_cli(gds).returncode == 2
    assert run_cli(gds, "--top", "meerkat_iref").returncode == 0
    assert run_cli(gds, "--top", "meerkat_iref_spare").returncode == 2  # no Metal1 there


@pytest.mark.parametrize("name", ["missing_file", "garbled_bytes", "missing_top_cell"])
def test_cli_cannot_judge(tmp_path, name):
    gds, top, message = make_cannot(tmp_path, name)
    out = run_cli(gds, *(["--top", top] if top else []))
    assert out.returncode == 2
    assert len(out.stdout.strip().splitlines()) == 1
    assert last_line(out.stdout).startswith("sg13g2_rules: FAIL cannot judge: ") and message in out.stdout


def test_cli_without_argument_is_an_error():
    out = run_cli()
    assert out.returncode == 2 and "usage" in out.stderr


# ------------------------------------------------------------------------------
# Deck cases and the kit deck figures recorded in doc/sg13g2_rules.rst
# ------------------------------------------------------------------------------
ROW = re.compile(r"\* - ``(\S+\.gds)``\s*\n\s*- (\S+)\s*\n\s*- ``([0-9a-f]{32})``\s*\n\s*- (\d+)\s*\n\s*- (\d+)")


def recorded_rows():
    return {name: (rule, digest, int(own), int(deck))
            for name, rule, digest, own, deck in ROW.findall(REPORT.read_text())}


def test_report_lists_every_deck_case():
    assert sorted(recorded_rows()) == sorted(cases.DECK_CASES)


@pytest.mark.parametrize("name", sorted(cases.DECK_CASES))
def test_count_recorded_in_report(tmp_path, name):
    rule, digest, own, _ = recorded_rows()[name]
    gds = tmp_path / name
    cases.build(gds, **cases.DECK_CASES[name])
    assert hashlib.md5(gds.read_bytes()).hexdigest() == digest, "not the file the deck was run on"
    res = check_sg13g2_rules(gds)
    assert res.judged, res.lines()
    assert res.counts[rule] == own
