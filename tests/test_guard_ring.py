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

# case name: (build arguments, fragment the FAIL line must hold)
FAILS = {
    "ring_side_removed": ({"drop": "left"}, "guard ring not closed"),
    "ring_gap_10nm": ({"gap": 0.01}, "guard ring not closed"),
    "device_touches_ring": ({"stray": "touch"}, "devices touch or overlap the ring"),
    "device_overlaps_ring": ({"stray": "overlap"}, "devices touch or overlap the ring"),
    "device_outside_ring": ({"stray": "outside"}, "devices outside the ring"),
    "nsdm_instead_of_psdm": ({"implant": cases.NSDM}, "ring not in psdm; ring in nsdm"),
    "ring_in_nwell": ({"nwell": True}, "ring in nwell"),
    "li1_ring_open": ({"li_gap": 0.2}, "li1 ring open"),
    "licon_missing_left": ({"no_licon": "left"}, "no licon on ring left"),
    "licon_missing_top": ({"no_licon": "top"}, "no licon on ring top"),
    "quad_not_placed": ({"place": False}, "meerkat_iref_quad not placed under meerkat_iref"),
    "no_ring_tap_in_quad": ({"ring": False}, "guard ring not closed"),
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


def test_closed_ring_passes(tmp_path):
    gds = tmp_path / "ok.gds"
    drawn = cases.build(gds)
    res = check_guard_ring(gds)
    assert res.ok and res.exit_code == 0, res.lines()
    assert res.figures == {"ring_width_um": 0.3, "device_spacing_um": 0.5,
                           "licon_on_ring": drawn["licon_on_ring"]}
    assert res.summary() == f"guard_ring: PASS ring_width=0.300um device_spacing=0.500um licon={drawn['licon_on_ring']}"
    assert not any(line.startswith("FAIL") for line in res.findings)


@pytest.mark.parametrize("name", FAILS)
def test_fault_fails(tmp_path, name):
    kwargs, reason = FAILS[name]
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, **kwargs)
    res = check_guard_ring(gds)
    assert not res.ok and res.exit_code == 1, res.lines()
    assert res.summary().startswith("guard_ring: FAIL ") and reason in res.summary(), res.lines()


@pytest.mark.parametrize("name", LEAST)
def test_least_is_reported(tmp_path, name):
    kwargs, figure, least = LEAST[name]
    gds = tmp_path / f"{name}.gds"
    cases.build(gds, **kwargs)
    res = check_guard_ring(gds)
    assert res.ok, res.lines()
    assert res.figures[figure] == pytest.approx(least, abs=1e-9)
    assert f"{least:.3f}um" in res.summary()


def garbled(path):
    path.write_bytes(random.Random(130).randbytes(4096))


def truncated(path):
    cases.build(path)
    path.write_bytes(path.read_bytes()[:3000])


# case name: (writer of the file, build arguments, message the FAIL line must hold)
CANNOT = {
    "missing_file": (None, None, "no such GDS file"),
    "garbled_bytes": (garbled, None, "cannot read GDS"),
    "empty_file": (lambda p: p.write_bytes(b""), None, "cannot read GDS"),
    "truncated_gds": (truncated, None, "cannot read GDS"),
    "missing_quad_cell": (None, {"quad": "some_other_quad"}, "cell meerkat_iref_quad not found"),
    "missing_top_cell": (None, {"top": "some_other_top"}, "cell meerkat_iref not found"),
    "no_diff_in_quad": (None, {"devices": False}, "no diff (65/20) in cell meerkat_iref_quad"),
    "tap_layer_absent": (None, {"ring": False, "top_tap": False}, "layer tap 65/44 absent"),
}


def make_cannot(tmp_path, name):
    writer, kwargs, message = CANNOT[name]
    gds = tmp_path / f"{name}.gds"
    if writer:
        writer(gds)
    elif kwargs is not None:
        cases.build(gds, **kwargs)
    return gds, message


@pytest.mark.parametrize("name", CANNOT)
def test_cannot_judge(tmp_path, name):
    gds, message = make_cannot(tmp_path, name)
    res = check_guard_ring(gds)
    assert not res.ok and res.exit_code == 2
    assert res.lines() == [res.summary()]
    assert res.summary().startswith("guard_ring: FAIL cannot judge: ") and message in res.summary()


def test_cli_pass(tmp_path):
    gds = tmp_path / "ok.gds"
    cases.build(gds)
    out = run_cli(gds, "--top", "meerkat_iref", "--cell", "meerkat_iref_quad")
    assert out.returncode == 0, out.stdout + out.stderr
    assert last_line(out.stdout).startswith("guard_ring: PASS ring_width=0.300um")
    assert sum(line.startswith("ok   ") for line in out.stdout.splitlines()) >= 6


def test_cli_fail(tmp_path):
    gds = tmp_path / "gap.gds"
    cases.build(gds, gap=0.01)
    out = run_cli(gds)
    assert out.returncode == 1
    assert last_line(out.stdout) == "guard_ring: FAIL guard ring not closed"


def test_cli_other_cell_names(tmp_path):
    gds = tmp_path / "renamed.gds"
    cases.build(gds, top="chip", quad="quad")
    assert run_cli(gds).returncode == 2
    assert run_cli(gds, "--top", "chip", "--cell", "quad").returncode == 0


@pytest.mark.parametrize("name", ["missing_file", "garbled_bytes", "missing_quad_cell", "missing_top_cell"])
def test_cli_cannot_judge(tmp_path, name):
    gds, message = make_cannot(tmp_path, name)
    out = run_cli(gds)
    assert out.returncode == 2
    assert len(out.stdout.strip().splitlines()) == 1
    assert last_line(out.stdout).startswith("guard_ring: FAIL cannot judge: ") and message in out.stdout


def test_cli_without_argument_is_an_error():
    out = run_cli()
    assert out.returncode == 2 and "usage" in out.stderr
