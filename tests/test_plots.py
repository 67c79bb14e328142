# ------------------------------------------------------------------------------
# test_plots.py    start-up and TC plots
# ------------------------------------------------------------------------------

import pytest

from meerkat_bias import plots
from meerkat_bias.plots import PlotError, plot, read_wave, wave_paths

from test_tc_study import make_tables

GOOD = " 0.0e+00  0.0e+00  0.0e+00  0.0e+00\n 1.0e-06  5.0e-01  1.0e-06  1.8e+00\n 2.0e-06  1.0e+00  2.0e-06  1.8e+00\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def runs_folder(root):
    for path in wave_paths(root, "tt").values():
        write(path, GOOD)
    return root


def test_wave_rows(tmp_path):
    times, outputs, supplies = read_wave(write(tmp_path / "wave.txt", GOOD))
    assert times == pytest.approx([0.0, 1.0, 2.0])
    assert outputs == [0.0, 0.5, 1.0]
    assert supplies == [0.0, 1.8, 1.8]


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("5.0e-01", "5.0e-0x"), "not a row of numbers"),
    (GOOD.replace("  1.8e+00\n 2.0e-06", "\n 2.0e-06", 1), "expected time, output, time, supply"),
    (GOOD.replace("1.0e-06  1.8e+00", "1.1e-06  1.8e+00"), "expected time, output, time, supply"),
    (GOOD.splitlines()[0] + "\n", "fewer than two rows"),
    ("", "fewer than two rows"),
    (GOOD.replace(" 2.0e-06  1.0e+00  2.0e-06", " 0.5e-06  1.0e+00  0.5e-06"), "time runs backwards"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        read_wave(write(tmp_path / "wave.txt", text))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(PlotError, match="no such waveform file"):
        read_wave(tmp_path / "wave.txt")


def test_plot_names_every_run_of_the_corner(tmp_path):
    paths = wave_paths(tmp_path, "ss")
    assert sorted(str(path.relative_to(tmp_path)) for path in paths.values()) == [
        "restart/ss_temp_0/restart_wave.txt",
        "restart/ss_temp_100/restart_wave.txt",
        "startup/ss_temp_0_tramp_10u/startup_wave.txt",
        "startup/ss_temp_0_tramp_1u/startup_wave.txt",
        "startup/ss_temp_100_tramp_10u/startup_wave.txt",
        "startup/ss_temp_100_tramp_1u/startup_wave.txt",
    ]


def test_plot_writes_an_image(tmp_path):
    output = plot("sky130", runs_folder(tmp_path / "spec"), "tt", tmp_path / "out" / "startup.png")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_with_a_wave_missing_fails_and_writes_nothing(tmp_path, capsys):
    runs = runs_folder(tmp_path / "spec")
    (runs / "restart" / "tt_temp_100" / "restart_wave.txt").unlink()
    output = tmp_path / "startup.png"
    assert plots.main(["sky130", str(runs), "-o", str(output)]) == 1
    assert "tt_temp_100/restart_wave.txt: no such waveform file" in capsys.readouterr().err
    assert not output.exists()


# ------------------------------------------------------------------------------
# TC against trim code
# ------------------------------------------------------------------------------

def tc_study_folder(root):
    make_tables(root)
    return root / "study"


def test_tc_codes_plot_writes_an_image(tmp_path):
    output = plots.tc_codes_plot("nokit", tc_study_folder(tmp_path), 400.0, tmp_path / "out" / "tc_codes.png")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tc_codes_command_writes_an_image(tmp_path):
    study = tc_study_folder(tmp_path)
    output = tmp_path / "tc_codes.png"
    argv = ["tc_codes", "nokit", str(study), "--limits", str(tmp_path / "limits.toml"), "-o", str(output)]
    assert plots.main(argv) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing, message", [
    ("tc_mismatch.txt", "tc_mismatch.txt: no such study table"),
    ("tc_codes.txt", "tc_codes.txt: no such study table"),
    ("limits.toml", "limits.toml: no such limits file"),
])
def test_tc_codes_plot_with_an_input_missing_fails_and_writes_nothing(tmp_path, capsys, missing, message):
    study = tc_study_folder(tmp_path)
    (tmp_path / missing if missing == "limits.toml" else study / missing).unlink()
    output = tmp_path / "tc_codes.png"
    argv = ["tc_codes", "nokit", str(study), "--limits", str(tmp_path / "limits.toml"), "-o", str(output)]
    assert plots.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_tc_codes_plot_with_other_corners_fails(tmp_path):
    study = tc_study_folder(tmp_path)
    path = study / "tc_mismatch.txt"
    path.write_text(path.read_text().replace("ss_code", "ff_code").replace("ss_tc", "ff_tc"))
    with pytest.raises(PlotError, match="corners of tc_codes.txt and tc_mismatch.txt differ"):
        plots.tc_codes_plot("nokit", study, 400.0, tmp_path / "tc_codes.png")


def test_startup_command_line_is_kept(tmp_path):
    runs = runs_folder(tmp_path / "spec")
    output = tmp_path / "startup.png"
    assert plots.main(["sky130", str(runs), "--corner", "tt", "-o", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
