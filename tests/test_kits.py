# ------------------------------------------------------------------------------
# test_kits.py    kit facts, corners and model files
# ------------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from meerkat_bias import kits

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_KITS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
RES_LABELS = {None: "typical", "low": "low", "high": "high", "bcs": "bcs", "wcs": "wcs"}


def test_unknown_kit_names_the_kits():
    with pytest.raises(kits.KitError) as error:
        kits.get("nokit")
    assert "unknown kit 'nokit'" in str(error.value)
    assert "sky130" in str(error.value) and "sg13g2" in str(error.value)


def test_unknown_corner_and_device_name_the_known_ones():
    with pytest.raises(kits.KitError, match="its corners are tt, ss, ff, sf, fs, res_low, res_high"):
        kits.get("sky130").corner("res_bcs")
    with pytest.raises(kits.KitError, match="sg13_lv_nmos"):
        kits.get("sg13g2").device("nfet_01v8")


# ------------------------------------------------------------------------------
# Corners of the specification
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limits", sorted((ROOT / "signoff").glob("*.limits.toml")),
                         ids=lambda path: path.stem)
def test_every_specification_corner_has_model_lines(limits):
    specification = tomllib.loads(limits.read_text())
    kit = kits.get(SIGNOFF_KITS[specification["kit"]])
    assert specification["corner"]
    for corner in specification["corner"]:
        facts = kit.corner(corner["name"])
        assert facts.process == corner["process"]
        assert facts.res == RES_LABELS[corner.get("res")]
        assert kit.vdd == corner["vdd"]


def test_model_lines_follow_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/somewhere")
    assert kits.model_lines("sky130", "res_low") == [
        ".lib /somewhere/sky130A/libs.tech/combined/sky130.lib.spice ll"]
    lines = kits.model_lines("sg13g2", "res_wcs", root="/else")
    assert lines == [".lib /else/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
                     ".lib /else/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs"]
    assert all("/else/ihp-sg13g2/libs.tech/ngspice/osdi/" in line
               for line in kits.init_lines("sg13g2", root="/else"))


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def test_installed_model_files_are_found():
    for name in kits.KITS:
        files = kits.model_files(name)
        assert files and all(path.is_file() for path in files)


def test_empty_pdk_root_fails(tmp_path):
    with pytest.raises(kits.KitError) as error:
        kits.model_files("sky130", root=tmp_path)
    assert "model file" in str(error.value) and str(tmp_path) in str(error.value)


def _copy_sg13g2(destination):
    source = kits.pdk_root()
    for path in kits.model_files("sg13g2"):
        target = destination / path.relative_to(source)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)


def test_one_missing_model_file_is_named(tmp_path):
    _copy_sg13g2(tmp_path)
    missing = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
    missing.unlink()
    with pytest.raises(kits.KitError, match="r3_cmc.osdi is missing"):
        kits.model_hash("sg13g2", root=tmp_path)


def test_hash_follows_model_contents(tmp_path):
    _copy_sg13g2(tmp_path)
    before = kits.model_hash("sg13g2", root=tmp_path)
    assert before == kits.model_hash("sg13g2")

    library = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    library.write_text(library.read_text().replace("rsh_rppd  = 260.0", "rsh_rppd  = 261.0", 1))
    assert kits.model_hash("sg13g2", root=tmp_path) != before


# ------------------------------------------------------------------------------
# Corner library and PDK names
# ------------------------------------------------------------------------------

def test_corner_library_holds_a_section_per_corner():
    text = kits.corner_library("sg13g2", root="/else")
    for name in kits.get("sg13g2").corners:
        section = text.split(f"\n.lib {name}\n")[1].split(f"\n.endl {name}\n")[0]
        assert section.splitlines() == kits.model_lines("sg13g2", name, root="/else")
    assert "\n.lib res_low\n.lib /else/sky130A/libs.tech/combined/sky130.lib.spice ll\n.endl res_low\n" in \
        kits.corner_library("sky130", root="/else")


def test_corner_library_command_refuses_an_unknown_kit(tmp_path, capsys):
    assert kits.main(["corners", "nokit", "-o", str(tmp_path / "corners.lib")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "corners.lib").exists()


def test_kit_by_pdk_name():
    assert kits.by_pdk("sky130A").name == "sky130"
    assert kits.by_pdk("ihp-sg13g2").name == "sg13g2"
    with pytest.raises(kits.KitError, match="no kit is installed as PDK 'nokit'"):
        kits.by_pdk("nokit")
