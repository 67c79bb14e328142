# ------------------------------------------------------------------------------
# test_layout_mirrors_sg13g2.py    SG13G2 mirror bank layout and its checks
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from meerkat_bias.checks.centroid import check_centroid
from meerkat_bias.checks.guard_ring import check_guard_ring

ROOT       = Path(__file__).resolve().parents[1]
SIZING     = ROOT / "designs/sg13g2/mirrors/sizing.toml"
PDK_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def generate(sizing, gds):
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    return subprocess.run([PYTHON_EXE, "layout/sg13g2/mirrors.py", str(sizing), "-o", str(gds)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("mirrors") / "meerkat_mirrors.gds"
    result = generate(SIZING, gds)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return gds


def test_nmos_devices_sit_in_a_closed_guard_ring(built):
    result = check_guard_ring(built, "meerkat_mirrors", "meerkat_mirrors_n", kit="sg13g2")
    assert result.ok, result.lines()
    assert result.figures["licon_on_ring"] > 0


@pytest.mark.parametrize("side, dummy, devices", [
    ("n", "mdn", {"mi", "mt", "ma", "mb"}),
    ("p", "mdp", {"mpd", "mpo"}),
])
def test_unit_rows_are_common_centroid(built, side, dummy, devices):
    gates = built.with_name(f"meerkat_mirrors_{side}.gates")
    result = check_centroid(built, gates, kit="sg13g2", dummies=(dummy,))
    assert result.ok, result.lines()
    (figures,) = result.figures.values()
    assert set(figures["centroids_um"]) == devices
    assert figures["largest_offset_um"] == 0


def test_odd_finger_count_is_refused(tmp_path):
    text, count = re.subn(r"(\[device\.mi\][^\[]*?fingers\s*=\s*)2", r"\g<1>3", SIZING.read_text())
    assert count == 1
    odd = tmp_path / "sizing.toml"
    odd.write_text(text)

    result = generate(odd, tmp_path / "meerkat_mirrors.gds")
    assert result.returncode != 0
    assert "mi has 3 fingers" in result.stderr
    assert not (tmp_path / "meerkat_mirrors.gds").exists()
