# ------------------------------------------------------------------------------
# test_law.py    trim law written from a simulated sweep
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from meerkat_bias.cli import law_command, main
from meerkat_bias.trim import load_law

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "trim_sweep_good.txt"


def sweep_outputs(path):
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "#"))]
    return {int(code): float(value) for code, value in rows}


def test_law_is_normalised_at_the_nominal_code(capsys, tmp_path):
    assert law_command([str(GOOD), "--nominal", "12"]) == 0
    text = capsys.readouterr().out
    law = tomllib.loads(text)["law"]
    outputs = sweep_outputs(GOOD)
    assert len(law) == 32
    assert law[12] == 1.0
    assert law[0] == pytest.approx(outputs[0] / outputs[12], abs=1e-6)
    assert law[31] == pytest.approx(outputs[31] / outputs[12], abs=1e-6)

    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[trim]\nnominal_code = 12\ntarget_ua = 1.0\n" + text)
    assert load_law(sizing).law[5] == pytest.approx(outputs[5] / outputs[12], abs=1e-6)


def test_other_nominal_code(capsys):
    assert main(["law", str(GOOD), "--nominal", "3"]) == 0
    assert tomllib.loads(capsys.readouterr().out)["law"][3] == 1.0


@pytest.mark.parametrize("nominal", ["-1", "32"])
def test_nominal_code_outside_range_fails(capsys, nominal):
    assert law_command([str(GOOD), "--nominal", nominal]) == 1
    assert "outside 0 to 31" in capsys.readouterr().err


def test_missing_sweep_fails(capsys, tmp_path):
    assert law_command([str(tmp_path / "absent.txt"), "--nominal", "12"]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_sweep_fails(capsys, tmp_path):
    garbled = tmp_path / "sweep.txt"
    garbled.write_text(GOOD.read_text().replace("\n5 ", "\nfive ", 1))
    assert law_command([str(garbled), "--nominal", "12"]) == 1
    assert "expected 'code iout_ua'" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["calibrate", "law", "sizing", "guard-ring", "tables", "prove"])
def test_usage_error_is_an_exit_status(capsys, command):
    assert main([command, "--no-such-option"]) == 2
    assert capsys.readouterr().err.startswith("usage: ")
