# ------------------------------------------------------------------------------
# test_guard_ring.py    guard ring check on synthetic quad cells
# ------------------------------------------------------------------------------
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias.checks.guard_ring import check_guard_ring
from tests.cases import guard_ring_cases as cases

REPO = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")

# how each kit's messages name the layers
NAMES = {
    "sky130": {"diff": "diff (65/20)", "diff_layer": "diff 65/20", "tap_layer": "tap 65/44",
               "devices": "diff+poly", "li1": "li1", "licon": "licon", "psdm": "psdm",
               "nsdm": "nsdm", "nwell": "nwell", "cuts": "licon"},
    "sg13g2": {"diff": "Activ (1/0) outside pSD (14/0)", "diff_layer": "Activ 1/0",
               "tap_layer": "pSD 14/0", "devices": "Activ+GatPoly", "li1": "Metal1",
               "licon": "Cont", "psdm": "pSD", "nsdm": "nSD", "nwell": "NWell", "cuts": "cont"},
}

# case name: (build arguments, fragment the FAIL line must hold)
FAILS = {
    "ring_side_removed": ({"drop": "left"}, "guard ring not closed"),
    "ring_gap_10nm": ({"gap": 0.01}, "guard ring not closed"),
    "device_touches_ring": ({"stray": "touch"}, "devices touch or overlap the ring"),
    "device_overlaps_ring": ({"stray": "overlap"}, "devices touch or overlap the ring"),
    "device_outside_ring": ({"stray": "outside"}, "devices outside the ring"),
    "nsdm_instead_of_psdm": ({"implant": ("nsdm",)}, "ring not in {psdm}; ring in {nsdm}"),
    "nsdm_over_psdm": ({"implant": ("psdm", "nsdm")}, "ring in {nsdm}"),
    "psdm_gap": ({"implant_gap": 0.5}, "ring not in {psdm}"),
    "ring_in_nwell": ({"nwell": True}, "ring in {nwell}"),
    "li1_ring_open": ({"li_gap": 0.2}, "{li1} ring open"),
    "licon_missing_left": ({"no_licon": "left"}, "no {licon} on ring left"),
    "licon_missing_top": ({"no_licon": "top"}, "no {licon} on ring top"),
    "quad_not_placed": ({"place": False}, "meerkat_iref_quad not placed under meerkat_iref"),
    "no_ring_tap_in_quad": ({"ring": False}, "guard ring not closed"),
}

# On SG13G2 Activ outside pSD is n diffusion, so a ring that loses its pSD
# is no tap at all
SG13G2_FAILS = {
    "nsdm_instead_of_psdm": "guard ring not closed",
    "psdm_gap": "guard ring not closed",
}

# case name: (build arguments, figure, least value expected in um)
LEAST = {
    "width_left_narrower": ({"width": {"left": 0.25, "right": 0.35}}, "ring_width_um", 0.25),
    "width_right_narrower": ({"width": {"left": 0.35, "right": 0.25}}, "ring_width_um", 0.25),
    "width_top_narrower": ({"width": {"top": 0.22, "bottom": 0.28}}, "ring_width_um", 0.22),
    "width_bottom_narrower": ({"width": {"top": 0.28, "bottom": 0.22}}, "ring_width_um", 0.22),
    "spacing_left_nearer": ({"margin": {"left": 0.4, "right": 0.6}}, "device_spacing_um", 0.4),
    "spacing_right_nearer": ({"margin": {"left": 0.6, "right": 0.4}}, "device_spacing_um", 0.4),
    "spacing_bottom_nearer": ({"margin": {"bottom": 0.45, "top": 0.7}}, "device_spacing_um", 0.45),
    "spacing_top_nearer": ({"margin": {"bottom": 0.7, "top": 0.45}}, "device_spacing_um", 0.45),
    "device_1nm_from_ring": ({"stray": "near"}, "device_spacing_um", 0.001),
}


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(REPO), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "meerkat_bias.checks.guard_ring", *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


def last_line(text):
    return text.strip().splitlines()[-1]


@pytest.mark.parametrize("kit", KITS)
def test_closed_ring_passes(tmp_path, kit):
    gds = tmp_path / "ok.gds"
    drawn = cases.build(gds, kit)
    res = check_guard_ring(gds, kit=kit)
    assert res.ok and res.exit_code == 0, res.lines()
    assert res.figures == {"ring_width_um": 0.3, "device_spacing_um": 0.5,
                           "licon_on_ring": drawn["licon_on_ring"]}
    cuts = NAMES[kit]["cuts"]
    assert res.summary() == (f"guard_ring: PASS ring_width=0.300um device_spacing=0.500um "
                             f"{cuts}={drawn['licon_on_ring']}")
    assert not any(line.startswith("FAIL") for line in res.findings)
    assert f"({NAMES[kit]['devices']})" in res.findings[1]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", FAILS)
def test_fault_fails(tmp_path, kit, name):
    kwargs, reason = FAILS[name]
    if kit == "sg13g2":
        reason = SG13G2_FAILS.get(name, reason)
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, kit, **kwargs)
    res = check_guard_ring(gds, kit=kit)
    assert not res.ok and res.exit_code == 1, res.lines()
    assert res.summary().startswith("guard_ring: FAIL "), res.lines()
    assert reason.format(**NAMES[kit]) in res.summary(), res.lines()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", LEAST)
def test_least_is_reported(tmp_path, kit, name):
    kwargs, figure, least = LEAST[name]
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, kit, **kwargs)
    res = check_guard_ring(gds, kit=kit)
    assert res.ok, res.lines()
    assert res.figures[figure] == pytest.approx(least, abs=1e-9)
    assert f"{least:.3f}um" in res.summary()


def garbled(path, kit):
    path.write_bytes(random.Random(130).randbytes(4096))


def truncated(path, kit):
    cases.build(path, kit)
    path.write_bytes(path.read_bytes()[:3000])


def empty(path, kit):
    path.write_bytes(b"")


# case name: (writer of the file, build arguments, message the FAIL line must hold)
CANNOT = {
    "missing_file": (None, None, "no such GDS file"),
    "garbled_bytes": (garbled, None, "cannot read GDS"),
    "empty_file": (empty, None, "cannot read GDS"),
    "truncated_gds": (truncated, None, "cannot read GDS"),
    "missing_quad_cell": (None, {"quad": "some_other_quad"}, "cell meerkat_iref_quad not found"),
    "missing_top_cell": (None, {"top": "some_other_top"}, "cell meerkat_iref not found"),
    "no_diff_in_quad": (None, {"devices": False}, "no {diff} in cell meerkat_iref_quad"),
    "tap_layer_absent": (None, {"ring": False, "top_tap": False, "implant": (), "pfet": False},
                         "layer {tap_layer} absent"),
    "diff_layer_absent": (None, {"devices": False, "ring": False, "top_tap": False, "pfet": False},
                          "layer {diff_layer} absent"),
}


def make_cannot(tmp_path, name, kit):
    writer, kwargs, message = CANNOT[name]
    gds = tmp_path / f"{name}.gds"
    if writer:
        writer(gds, kit)
    elif kwargs is not None:
        cases.build(gds, kit, **kwargs)
    return gds, message.format(**NAMES[kit])


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", CANNOT)
def test_cannot_judge(tmp_path, kit, name):
    gds, message = make_cannot(tmp_path, name, kit)
    res = check_guard_ring(gds, kit=kit)
    assert not res.ok and res.exit_code == 2
    assert res.lines() == [res.summary()]
    assert res.summary().startswith("guard_ring: FAIL cannot judge: ") and message in res.summary()


# ------------------------------------------------------------------------------
# Kit choice
# ------------------------------------------------------------------------------

def test_unknown_kit_cannot_be_judged(tmp_path):
    gds = tmp_path / "ok.gds"
    cases.build(gds, "sky130")
    res = check_guard_ring(gds, kit="nokit")
    assert not res.ok and res.exit_code == 2
    assert res.summary() == "guard_ring: FAIL cannot judge: unknown kit 'nokit' (known: sky130, sg13g2)"


def test_kit_must_be_named(tmp_path):
    with pytest.raises(TypeError):
        check_guard_ring(tmp_path / "ok.gds")


# case written for one kit, checked as the other: (kit drawn, kit named, message)
WRONG_KIT = {
    "sky130_as_sg13g2": ("sky130", "sg13g2", "layer Activ 1/0 absent"),
    "sg13g2_as_sky130": ("sg13g2", "sky130", "layer diff 65/20 absent"),
}


@pytest.mark.parametrize("name", WRONG_KIT)
def test_wrong_kit_is_no_pass(tmp_path, name):
    drawn, named, message = WRONG_KIT[name]
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, drawn)
    res = check_guard_ring(gds, kit=named)
    assert not res.ok and res.exit_code == 2, res.lines()
    assert message in res.summary()
    out = run_cli(gds, "--kit", named)
    assert out.returncode == 2
    assert last_line(out.stdout).startswith("guard_ring: FAIL cannot judge: ") and message in out.stdout


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_cli_pass(tmp_path, kit):
    gds = tmp_path / "ok.gds"
    cases.build(gds, kit)
    out = run_cli(gds, "--top", "meerkat_iref", "--cell", "meerkat_iref_quad", "--kit", kit)
    assert out.returncode == 0, out.stdout + out.stderr
    assert last_line(out.stdout).startswith("guard_ring: PASS ring_width=0.300um")
    assert sum(line.startswith("ok   ") for line in out.stdout.splitlines()) >= 6


@pytest.mark.parametrize("kit", KITS)
def test_cli_fail(tmp_path, kit):
    gds = tmp_path / "gap.gds"
    cases.build(gds, kit, gap=0.01)
    out = run_cli(gds, "--kit", kit)
    assert out.returncode == 1
    assert last_line(out.stdout) == "guard_ring: FAIL guard ring not closed"


@pytest.mark.parametrize("kit", KITS)
def test_cli_other_cell_names(tmp_path, kit):
    gds = tmp_path / "renamed.gds"
    cases.build(gds, kit, top="chip", quad="quad")
    assert run_cli(gds, "--kit", kit).returncode == 2
    assert run_cli(gds, "--top", "chip", "--cell", "quad", "--kit", kit).returncode == 0


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["missing_file", "garbled_bytes", "missing_quad_cell", "missing_top_cell"])
def test_cli_cannot_judge(tmp_path, kit, name):
    gds, message = make_cannot(tmp_path, name, kit)
    out = run_cli(gds, "--kit", kit)
    assert out.returncode == 2
    assert len(out.stdout.strip().splitlines()) == 1
    assert last_line(out.stdout).startswith("guard_ring: FAIL cannot judge: ") and message in out.stdout


def test_cli_unknown_kit(tmp_path):
    gds = tmp_path / "ok.gds"
    cases.build(gds, "sg13g2")
    out = run_cli(gds, "--kit", "nokit")
    assert out.returncode == 2
    assert out.stdout.strip() == "guard_ring: FAIL cannot judge: unknown kit 'nokit' (known: sky130, sg13g2)"


def test_cli_without_kit_is_an_error(tmp_path):
    gds = tmp_path / "ok.gds"
    cases.build(gds, "sky130")
    out = run_cli(gds)
    assert out.returncode == 2 and "usage" in out.stderr and "--kit" in out.stderr
    assert "PASS" not in out.stdout


def test_cli_without_argument_is_an_error():
    out = run_cli()
    assert out.returncode == 2 and "usage" in out.stderr
