# ------------------------------------------------------------------------------
# test_bench.py    trim bench post-processor and its command line
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meerkat_bias.bench import BenchError, main, read_sweep
from meerkat_bias.trim import load_law

ROOT       = Path(__file__).resolve().parent.parent
CASES      = Path(__file__).parent / "cases"
LAW_085    = CASES / "trim_law_p085.toml"
SWEEP_GOOD = CASES / "trim_sweep_good.txt"
NAMES      = ["iout_untrimmed_ua", "reach_low_pct", "reach_high_pct", "step_max_pct",
              "trim_code", "trim_clamped", "iout_trimmed_ua"]
LINE       = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[+-][0-9]+)?)$")


def good_outputs():
    return [0.93 * (1.24 / (1 + 0.02 * code)) ** 0.9 for code in range(32)]


def write_sweep(path, outputs, order=None):
    codes = range(32) if order is None else order
    path.write_text("* code  iout_ua\n" + "".join(f"{code} {outputs[code]!r}\n" for code in codes))
    return path


def run_bench(*args, cwd, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "meerkat_bias.bench", *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"line not in the form 'name = number': {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert list(figures) == NAMES
    return figures


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("bench trim: ")


# ------------------------------------------------------------------------------
# Good sweep
# ------------------------------------------------------------------------------

def test_bench_good_sweep(tmp_path):
    # the part follows exponent 0.9 with 0.93 uA at code 12, the sizing law has 0.85.
    # Calibration picks code 7 (see test_calibrate_realistic_p085), where the part
    # gives 0.93 * (1.24 / 1.14)^0.9 = 1.00311 uA.
    result = run_bench("trim", LAW_085, "--sweep", SWEEP_GOOD, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = figures_of(result.stdout)

    assert figures["iout_untrimmed_ua"] == 0.93
    assert figures["reach_low_pct"] == pytest.approx(((1.24 / 1.62) ** 0.9 - 1) * 100, abs=1e-3)
    assert figures["reach_high_pct"] == pytest.approx((1.24 ** 0.9 - 1) * 100, abs=1e-3)
    assert figures["step_max_pct"] == pytest.approx((1.02 ** 0.9 - 1) * 100, abs=1e-4)
    assert figures["trim_code"] == 7
    assert figures["trim_clamped"] == 0
    assert figures["iout_trimmed_ua"] == pytest.approx(1.00311, abs=1e-5)


def test_bench_six_significant_digits(tmp_path):
    result = run_bench("trim", LAW_085, "--sweep", SWEEP_GOOD, cwd=tmp_path)
    lines = result.stdout.splitlines()
    assert lines[1] == "reach_low_pct = -21.3831"
    assert lines[3] == "step_max_pct = 1.7982"
    assert lines[4] == "trim_code = 7"
    assert lines[6] == "iout_trimmed_ua = 1.00311"


def test_bench_reads_signoff_dir(tmp_path):
    (tmp_path / "trim_sweep.txt").write_text(SWEEP_GOOD.read_text())
    from_dir = run_bench("trim", LAW_085, cwd=tmp_path, signoff_dir=tmp_path)
    from_option = run_bench("trim", LAW_085, "--sweep", SWEEP_GOOD, cwd=tmp_path)
    assert from_dir.returncode == 0, from_dir.stderr
    assert from_dir.stdout == from_option.stdout


def test_bench_sweep_option_wins_over_signoff_dir(tmp_path):
    empty = tmp_path / "run"
    empty.mkdir()
    result = run_bench("trim", LAW_085, "--sweep", SWEEP_GOOD, cwd=tmp_path, signoff_dir=empty)
    assert result.returncode == 0, result.stderr


def test_bench_any_order(tmp_path):
    outputs = good_outputs()
    order = [code for code in range(32) if code % 2] + [code for code in range(32) if not code % 2]
    shuffled = run_bench("trim", LAW_085, "--sweep", write_sweep(tmp_path / "a.txt", outputs, order),
                         cwd=tmp_path)
    ordered = run_bench("trim", LAW_085, "--sweep", write_sweep(tmp_path / "b.txt", outputs),
                        cwd=tmp_path)
    assert shuffled.returncode == 0, shuffled.stderr
    assert shuffled.stdout == ordered.stdout


def test_read_sweep_formats(tmp_path):
    outputs = good_outputs()
    lines = ["", "   * indented comment", "# hash comment", ""]
    lines += [f"  {float(code):.6e}\t{outputs[code]:.6e}  " for code in range(32)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    assert read_sweep(path) == pytest.approx(outputs, rel=1e-6)


# ------------------------------------------------------------------------------
# Clamped trim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nominal, code", [(0.7, 0), (1.5, 31)])
def test_bench_clamp_is_a_result(tmp_path, nominal, code):
    outputs = [nominal * value for value in load_law(LAW_085).law]
    result = run_bench("trim", LAW_085, "--sweep", write_sweep(tmp_path / "s.txt", outputs), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["trim_clamped"] == 1
    assert figures["trim_code"] == code
    assert figures["iout_trimmed_ua"] == pytest.approx(outputs[code], rel=1e-5)


@pytest.mark.parametrize("end, scale, clamped", [
    (0,  1 - 1e-6, 1),
    (0,  1 + 1e-6, 0),
    (31, 1 + 1e-6, 1),
    (31, 1 - 1e-6, 0),
])
def test_bench_clamp_edges(tmp_path, end, scale, clamped):
    law = load_law(LAW_085).law
    nominal = scale / law[end]
    outputs = [nominal * value for value in law]
    result = run_bench("trim", LAW_085, "--sweep", write_sweep(tmp_path / "s.txt", outputs), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["trim_code"] == end
    assert figures["trim_clamped"] == clamped


# ------------------------------------------------------------------------------
# Inputs it cannot judge
# ------------------------------------------------------------------------------

def test_bench_no_signoff_dir_and_no_sweep(tmp_path):
    result = run_bench("trim", LAW_085, cwd=tmp_path)
    assert_fails(result)
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_empty_signoff_dir_variable(tmp_path):
    assert_fails(run_bench("trim", LAW_085, cwd=tmp_path, signoff_dir=""))


def test_bench_signoff_dir_without_sweep(tmp_path):
    result = run_bench("trim", LAW_085, cwd=tmp_path, signoff_dir=tmp_path)
    assert_fails(result)
    assert "not found" in result.stderr


def test_bench_missing_sweep_option_file(tmp_path):
    assert_fails(run_bench("trim", LAW_085, "--sweep", tmp_path / "absent.txt", cwd=tmp_path))


def good_lines():
    outputs = good_outputs()
    return [f"{code} {outputs[code]:.7g}" for code in range(32)]


def edited(change):
    lines = good_lines()
    change(lines)
    return "\n".join(lines) + "\n"


GARBLED = {
    "empty":            "",
    "comments only":    "* code iout_ua\n# nothing\n\n",
    "missing code":     edited(lambda lines: lines.pop(17)),
    "duplicate code":   edited(lambda lines: lines.append("5 0.99")),
    "three fields":     edited(lambda lines: lines.__setitem__(3, "3 1.07 0.5")),
    "one field":        edited(lambda lines: lines.__setitem__(3, "3")),
    "inline comment":   edited(lambda lines: lines.__setitem__(3, "3 1.07 # trimmed")),
    "word for output":  edited(lambda lines: lines.__setitem__(3, "3 high")),
    "word for code":    edited(lambda lines: lines.__setitem__(3, "three 1.07")),
    "half code":        edited(lambda lines: lines.__setitem__(3, "3.5 1.07")),
    "code 32":          edited(lambda lines: lines.__setitem__(31, "32 0.73")),
    "code -1":          edited(lambda lines: lines.__setitem__(0, "-1 1.13")),
    "zero output":      edited(lambda lines: lines.__setitem__(3, "3 0")),
    "negative output":  edited(lambda lines: lines.__setitem__(3, "3 -1.07")),
    "nan output":       edited(lambda lines: lines.__setitem__(3, "3 nan")),
    "inf output":       edited(lambda lines: lines.__setitem__(3, "3 inf")),
    "comma separated":  edited(lambda lines: lines.__setitem__(3, "3,1.07")),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_bench_garbled_sweep(tmp_path, name):
    path = tmp_path / "sweep.txt"
    path.write_text(GARBLED[name])
    assert_fails(run_bench("trim", LAW_085, "--sweep", path, cwd=tmp_path))
    with pytest.raises(BenchError):
        read_sweep(path)


def test_bench_binary_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_bytes(b"\x00\xff\xfe\x81 garbage")
    assert_fails(run_bench("trim", LAW_085, "--sweep", path, cwd=tmp_path))


def test_bench_messages_name_the_line(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GARBLED["duplicate code"])
    result = run_bench("trim", LAW_085, "--sweep", path, cwd=tmp_path)
    assert "sweep.txt:33: code 5 already given on line 6" in result.stderr

    path.write_text(GARBLED["missing code"])
    result = run_bench("trim", LAW_085, "--sweep", path, cwd=tmp_path)
    assert "no output for code 17" in result.stderr


@pytest.mark.parametrize("text", [
    None,
    "[mirror]\nratio = 4\n",
    "[trim]\nnominal_code = 12\ntarget_ua = 1.0\n",
    "[trim\n",
])
def test_bench_bad_sizing(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    assert_fails(run_bench("trim", sizing, "--sweep", SWEEP_GOOD, cwd=tmp_path))


def test_bench_rising_law_in_sizing(tmp_path):
    law = ", ".join(repr(((1 + 0.02 * code) / 1.24) ** 0.85) for code in range(32))
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(f"[trim]\nnominal_code = 12\ntarget_ua = 1.0\nlaw = [{law}]\n")
    result = run_bench("trim", sizing, "--sweep", SWEEP_GOOD, cwd=tmp_path)
    assert_fails(result)
    assert "must fall strictly" in result.stderr


@pytest.mark.parametrize("argv", [[], ["noise"], ["trim"]])
def test_bench_usage_error(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
