# ------------------------------------------------------------------------------
# test_tc_study.py    TC study readers and tables
# ------------------------------------------------------------------------------

import importlib.machinery
import importlib.util
import re
import statistics
from pathlib import Path

import pytest

from meerkat_bias import spice, tc_study
from meerkat_bias.tc_study import Curve, Mismatch, Part, StudyError

COUNT   = 60
CORNERS = ("tt", "ss")
DATE    = "2000-01-01"
LIMITS  = """kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss"
process = "ss"

[[spec]]
name   = "tc_box"
figure = "tc.tc_box_ppm"
max    = {limit}
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def part_log(tc_ppm, code, clamped=0):
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"tc_box_ppm = {tc_ppm}\ntrim_code = {code}\ntrim_clamped = {clamped}\niout_27_ua = 1.00012\n")


def curve_values(slope=17.0, zero=21):
    return [abs(slope * (zero - code)) for code in range(32)], [1.2 - 0.0135 * code for code in range(32)]


def curve_log(tc_ppm, iout_ua, code, clamped=0):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index in range(32):
        lines += [f"tc_code_{index:02d}_ppm = {tc_ppm[index]:g}", f"iout_27_code_{index:02d}_ua = {iout_ua[index]:g}"]
    lines += [f"trim_code = {code}", f"trim_clamped = {clamped}", f"tc_trimmed_ppm = {tc_ppm[code]:g}"]
    return "\n".join(lines) + "\n"


def values_csv(rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},ppm/C,{netlist}" for row, where, value, netlist in rows]
    return "\n".join(lines) + "\n"


def summary(corner, tc_ppm):
    low, high = min(tc_ppm), max(tc_ppm)
    span = f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}(sigma {statistics.stdev(tc_ppm):.3g})"
    return (f"tc {corner}: tc_box_ppm=280.99, trim_code=12, trim_clamped=0\n"
            f"tc {corner} mismatch: tc_box_ppm={span}, trim_code=7..18(sigma 2.33), trim_clamped=0\n"
            f"row tc_box, met: 280.99 ppm/C (at most 400) at {corner}\n")


def spec_folder(root, corner, samples, nominal=Part(280.99, 12, 0)):
    spec = root / "spec"
    write(spec / "tc" / corner / "run.log", part_log(nominal.tc_ppm, nominal.code))
    write(spec / "values.csv", values_csv([("tc_box", corner, nominal.tc_ppm, "layout")]))
    for index, (tc_ppm, code) in enumerate(samples, 1):
        write(spec / "tc" / f"{corner}_sample_{index}" / "run.log", part_log(tc_ppm, code))
    return spec


def spread(count=COUNT):
    # 100 to 395 ppm/C in steps of 5, codes 8 to 13 in turn
    return [(100.0 + 5 * index, 8 + index % 6) for index in range(count)]


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_part_log(tmp_path):
    assert tc_study.read_part(write(tmp_path / "run.log", part_log(219.178, 13))) == Part(219.178, 13, 0)


@pytest.mark.parametrize("old, new, message", [
    ("tc_box_ppm = 219.178", "tc_box_ppm = 219.1.78", "is not a number"),
    ("tc_box_ppm = 219.178", "tc_box_ppm = nan", "is not a number"),
    ("tc_box_ppm = 219.178", "tc_box_ppm = 1e999", "is not finite"),
    ("tc_box_ppm = 219.178", "tc_box_ppm = -3", "is negative"),
    ("tc_box_ppm = 219.178\n", "", "no value printed for tc_box_ppm"),
    ("trim_code = 13", "trim_code = 13\ntrim_code = 13", "trim_code printed twice"),
    ("trim_code = 13", "trim_code = 32", "code 32 is not a whole number"),
    ("trim_code = 13", "trim_code = 12.5", "code 12.5 is not a whole number"),
    ("trim_clamped = 0", "trim_clamped = 2", "neither 0 nor 1"),
])
def test_garbled_part_log_fails(tmp_path, old, new, message):
    text = part_log(219.178, 13)
    assert old in text
    with pytest.raises(StudyError, match=message):
        tc_study.read_part(write(tmp_path / "run.log", text.replace(old, new)))


def test_missing_part_log_fails(tmp_path):
    with pytest.raises(StudyError, match="no such run log"):
        tc_study.read_part(tmp_path / "run.log")


def test_curve_log(tmp_path):
    tc_ppm, iout_ua = curve_values()
    curve = tc_study.read_curve(write(tmp_path / "run.log", curve_log(tc_ppm, iout_ua, 12)))
    assert curve.tc_ppm == pytest.approx(tc_ppm, rel=1e-6)
    assert curve.iout_ua == pytest.approx(iout_ua, rel=1e-6)
    assert (curve.code, curve.clamped) == (12, 0)


@pytest.mark.parametrize("old, new, message", [
    ("tc_code_31_ppm = 170\n", "", "no value printed for tc_code_31_ppm"),
    ("iout_27_code_00_ua = 1.2\n", "iout_27_code_00_ua = 0\n", "not above zero"),
    ("tc_trimmed_ppm = 153", "tc_trimmed_ppm = 136", "is not the TC at code 12"),
])
def test_garbled_curve_log_fails(tmp_path, old, new, message):
    text = curve_log(*curve_values(), 12)
    assert old in text
    with pytest.raises(StudyError, match=message):
        tc_study.read_curve(write(tmp_path / "run.log", text.replace(old, new)))


# ------------------------------------------------------------------------------
# values.csv and the printed summary
# ------------------------------------------------------------------------------

def test_values(tmp_path):
    rows = [("tc_box", "ss", 280.99, "layout"), ("idd", "ss", 3.9, "schematic"), ("tc_box", "tt", 129.93, "layout")]
    assert tc_study.read_values(write(tmp_path / "values.csv", values_csv(rows)), "tc_box") == {"ss": 280.99, "tt": 129.93}


@pytest.mark.parametrize("text, message", [
    ("", "expected the header"),
    ("row;where;value;unit;netlist\n", "expected the header"),
    (values_csv([("tc_box", "ss", "280.99,1", "layout")]), "expected 5 fields, got 6"),
    (values_csv([("tc_box", "ss", "two hundred", "layout")]), "is not a number"),
    (values_csv([("tc_box", "ss", "280.99", "schematic")]), "not on the extracted layout"),
    (values_csv([("tc_box", "ss", "280.99", "layout"), ("tc_box", "ss", "281", "layout")]), "listed twice"),
    (values_csv([("idd", "ss", "3.9", "layout")]), "no tc_box values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        tc_study.read_values(write(tmp_path / "values.csv", text), "tc_box")


def test_missing_values_fail(tmp_path):
    with pytest.raises(StudyError, match="no such values file"):
        tc_study.read_values(tmp_path / "values.csv", "tc_box")


@pytest.mark.parametrize("text, expected", [
    (summary("ss", [20.891, 542.05]), (20.891, 542.05)),
    (summary("ss", [219.18, 219.18]), (219.18, 219.18)),
    (summary("tt", [1.0, 2.0]) + summary("ss", [3.0, 4.0]), (3.0, 4.0)),
])
def test_printed_range(text, expected):
    assert tc_study.printed_range(text, "ss", "out") == expected


@pytest.mark.parametrize("text", [
    "",
    summary("tt", [1.0, 2.0]),
    "tc ss mismatch: 3 of 60 runs failed: no line 'tc_box_ppm = number' was printed\n",
    summary("ss", [1.0, 2.0]) * 2,
])
def test_printed_range_without_one_line_fails(text):
    with pytest.raises(StudyError, match="no summary line of the mismatch runs at ss"):
        tc_study.printed_range(text, "ss", "out")


# ------------------------------------------------------------------------------
# Mismatch figures
# ------------------------------------------------------------------------------

def test_mismatch_figures_by_hand(tmp_path):
    samples = spread()
    spec = spec_folder(tmp_path, "ss", samples)
    mismatch = tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [tc for tc, _ in samples]))
    assert mismatch.nominal == Part(280.99, 12, 0)
    assert len(mismatch.samples) == COUNT

    # 100 + 5 k for k = 0 to 59: 395 at the top, the middle two 245 and 250
    assert mismatch.worst == 395.0
    assert mismatch.median == 247.5
    assert mismatch.above(400) == 0
    assert mismatch.above(250) == 29
    assert mismatch.codes == {code: 10 for code in range(8, 14)}
    assert mismatch.clamped == 0


# a sample at the limit and one just past it, the worst first or last
PAST = {
    "worst first": [(400.001, 9), (400.0, 10)] + [(300.0, 11)] * (COUNT - 2),
    "worst last":  [(300.0, 11)] * (COUNT - 2) + [(400.0, 10), (400.001, 9)],
}


@pytest.mark.parametrize("name", list(PAST))
def test_count_and_worst_just_past_the_limit(tmp_path, name):
    samples = [(tc, code) for tc, code in PAST[name]]
    spec = spec_folder(tmp_path, "ss", samples)
    mismatch = tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [tc for tc, _ in samples]))
    assert mismatch.above(400) == 1
    assert mismatch.worst == 400.001
    assert mismatch.median == 300.0
    assert mismatch.codes == {9: 1, 10: 1, 11: COUNT - 2}


def test_count_with_every_sample_at_the_limit():
    mismatch = Mismatch(Part(1.0, 12, 0), tuple(Part(400.0, 12, 0) for _ in range(COUNT)))
    assert mismatch.above(400) == 0
    assert mismatch.above(399.999) == COUNT


def test_clamped_samples_are_counted():
    samples = (Part(100.0, 31, 1), Part(120.0, 30, 0), Part(90.0, 31, 1))
    assert Mismatch(Part(1.0, 12, 0), samples).clamped == 2


# two samples whose codes have unequal curve values, in both orders
BY_CODE = {
    "higher curve first": ((Part(110.0, 3, 0), Part(90.0, 10, 0)), {3: 100.0, 10: 100.0, 5: 300.0}),
    "higher curve last":  ((Part(90.0, 10, 0), Part(110.0, 3, 0)), {3: 100.0, 10: 100.0, 5: 300.0}),
    "code 3 higher":      ((Part(110.0, 3, 0), Part(90.0, 10, 0)), {3: 150.0, 10: 100.0}),
    "code 10 higher":     ((Part(110.0, 3, 0), Part(90.0, 10, 0)), {3: 100.0, 10: 150.0}),
}


@pytest.mark.parametrize("name", list(BY_CODE))
def test_code_worst_and_rest_sigma_by_hand(name):
    samples, values = BY_CODE[name]
    tc_ppm = tuple(values.get(code, 0.0) for code in range(32))
    worst, rest = Mismatch(Part(1.0, 12, 0), samples).by_code(Curve(tc_ppm, (1.0,) * 32, 12, 0))

    # code 5, which no sample took, never counts
    assert worst == max(values[3], values[10])
    residuals = [sample.tc_ppm - values[sample.code] for sample in samples]
    assert rest == pytest.approx(abs(residuals[0] - residuals[1]) / 2 ** 0.5, rel=1e-12)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_missing_sample_fails(tmp_path):
    spec = spec_folder(tmp_path, "ss", spread())
    (spec / "tc" / "ss_sample_17" / "run.log").unlink()
    with pytest.raises(StudyError, match="ss_sample_17/run.log: no such run log"):
        tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [tc for tc, _ in spread()]))


def test_extra_sample_fails(tmp_path):
    spec = spec_folder(tmp_path, "ss", spread(COUNT + 1))
    with pytest.raises(StudyError, match="more than 60 samples at ss"):
        tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [tc for tc, _ in spread()]))


def test_samples_unlike_the_printed_range_fail(tmp_path):
    spec = spec_folder(tmp_path, "ss", spread())
    with pytest.raises(StudyError, match="signoff printed 100 to 396"):
        tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [100.0, 396.0]))


@pytest.mark.parametrize("old, new, message", [
    ("tc_box,ss,280.99", "tc_box,ss,281.5", "tc_box at ss is 281.5, the run log says 280.99"),
    ("tc_box,ss,280.99", "tc_box,tt,280.99", "no tc_box value at ss"),
])
def test_values_unlike_the_nominal_run_fail(tmp_path, old, new, message):
    spec = spec_folder(tmp_path, "ss", spread())
    edit(spec / "values.csv", old, new)
    with pytest.raises(StudyError, match=message):
        tc_study.corner_mismatch(spec, "ss", COUNT, summary("ss", [tc for tc, _ in spread()]))


# ------------------------------------------------------------------------------
# Agreement of the two benches
# ------------------------------------------------------------------------------

def agreement(curve_ppm, code, nominal_ppm, nominal_code):
    tc_ppm = [100.0] * 32
    tc_ppm[code] = curve_ppm
    curves = {"ss": Curve(tuple(tc_ppm), (1.0,) * 32, code, 0)}
    tc_study.check_agreement(curves, {"ss": Mismatch(Part(nominal_ppm, nominal_code, 0), ())})


# within 0.05 ppm/C or 0.01%, whichever is larger
@pytest.mark.parametrize("curve_ppm, nominal_ppm", [(900.0, 900.089), (900.089, 900.0), (3.6, 3.649), (3.649, 3.6)])
def test_benches_that_agree_pass(curve_ppm, nominal_ppm):
    agreement(curve_ppm, 12, nominal_ppm, 12)


@pytest.mark.parametrize("curve_ppm, nominal_ppm", [(900.0, 900.091), (900.091, 900.0), (3.6, 3.651), (3.651, 3.6)])
def test_benches_that_differ_fail(curve_ppm, nominal_ppm):
    with pytest.raises(StudyError, match="tc_codes gives"):
        agreement(curve_ppm, 12, nominal_ppm, 12)


def test_benches_on_different_codes_fail():
    with pytest.raises(StudyError, match="calibrates to code 11, tc_codes to 12"):
        agreement(280.99, 12, 280.99, 11)


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------

def test_limit_and_corners(tmp_path):
    limits = write(tmp_path / "limits.toml", LIMITS.format(limit=250))
    assert tc_study.spec_limit(limits) == 250.0
    assert tc_study.spec_corners(limits) == ["tt", "ss"]


@pytest.mark.parametrize("text, message", [
    (LIMITS.format(limit=250).replace('name   = "tc_box"', 'name   = "tc_worst"'), "no tc_box row with a max"),
    (LIMITS.format(limit=250).replace("max    = 250", "min    = 250"), "no tc_box row with a max"),
    (LIMITS.format(limit=250).replace("[[spec]]", "[[spec"), "not TOML"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        tc_study.spec_limit(write(tmp_path / "limits.toml", text))


def test_limits_without_corners_fail(tmp_path):
    text = LIMITS.format(limit=250).split("[[spec]]")[0].replace("[[corner]]", "[[corners]]")
    with pytest.raises(StudyError, match="no \\[\\[corner\\]\\] names"):
        tc_study.spec_corners(write(tmp_path / "limits.toml", text))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

CODES_COMMAND = "signoff sim signoff/iref_nokit.toml tc_codes --corner tt,ss --out runs/tc_codes"
TC_COMMANDS   = [f"signoff sim signoff/iref_nokit.toml tc --samples 60 --corner {corner} --out runs/tc_{corner}"
                 for corner in CORNERS]

# the TC curve of each corner, its calibrated code, and its samples
RUNS = {
    "tt": (curve_values(17.0, 21), 12, spread()),
    "ss": (curve_values(20.0, 26), 12, [(tc + 50, code - 2) for tc, code in spread()]),
}


def runs_folder(root):
    write(root / "commands.txt", "\n".join([CODES_COMMAND, *TC_COMMANDS]) + "\n")
    for corner, ((tc_ppm, iout_ua), code, samples) in RUNS.items():
        write(root / "tc_codes" / "spec" / "tc_codes" / corner / "run.log", curve_log(tc_ppm, iout_ua, code))
        spec_folder(root / f"tc_{corner}", corner, samples, nominal=Part(tc_ppm[code], code, 0))
        write(root / f"tc_{corner}.out", summary(corner, [tc for tc, _ in samples]))
    return root


def make_tables(tmp_path, runs=None):
    limits = write(tmp_path / "limits.toml", LIMITS.format(limit=400))
    return tc_study.tables(runs or runs_folder(tmp_path / "runs"), COUNT, DATE, limits, tmp_path / "study")


def test_tables_start_with_the_date_and_the_commands(tmp_path):
    make_tables(tmp_path)
    codes = (tmp_path / "study" / "tc_codes.txt").read_text().splitlines()
    assert codes[:2] == [f"# Generated by study/tc/run on {DATE}.", f"# {CODES_COMMAND}"]
    mismatch = (tmp_path / "study" / "tc_mismatch.txt").read_text().splitlines()
    assert mismatch[:3] == [f"# Generated by study/tc/run on {DATE}.", *(f"# {command}" for command in TC_COMMANDS)]


def test_tables_read_back(tmp_path):
    make_tables(tmp_path)
    curves = tc_study.read_codes_table(tmp_path / "study" / "tc_codes.txt")
    samples = tc_study.read_mismatch_table(tmp_path / "study" / "tc_mismatch.txt")
    for corner, ((tc_ppm, _), code, expected) in RUNS.items():
        assert curves[corner][0] == pytest.approx(tc_ppm, abs=0.05)
        assert curves[corner][1] == code
        assert samples[corner] == [(sample_code, pytest.approx(tc, abs=0.05)) for tc, sample_code in expected]


def test_mismatch_table_rows(tmp_path):
    make_tables(tmp_path)
    lines = (tmp_path / "study" / "tc_mismatch.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split() for line in lines if line.split()[:1] in (["tt"], ["ss"])}

    # tt: nominal 153 ppm/C at code 12, samples 100 to 395; ss: 50 ppm/C higher, codes 2 lower.
    # The curves are 17 |21 - code| and 20 |26 - code|, largest at the lowest sample code.
    rest_tt = statistics.stdev(100 + 5 * k - 17 * (13 - k % 6) for k in range(COUNT))
    rest_ss = statistics.stdev(150 + 5 * k - 20 * (20 - k % 6) for k in range(COUNT))
    assert rows["tt"] == ["tt", "12", "153.0", "0/60", "395.0", "247.5", "221.0", f"{rest_tt:.1f}", "0",
                          "8:10", "9:10", "10:10", "11:10", "12:10", "13:10"]
    assert rows["ss"] == ["ss", "12", "280.0", "9/60", "445.0", "297.5", "400.0", f"{rest_ss:.1f}", "0",
                          "6:10", "7:10", "8:10", "9:10", "10:10", "11:10"]


@pytest.mark.parametrize("edit_runs, message", [
    (lambda root: (root / "tc_ss.out").unlink(), "tc_ss.out: no such signoff output"),
    (lambda root: (root / "tc_ss" / "spec" / "values.csv").write_text("row,where\n"), "expected the header"),
    (lambda root: (root / "tc_ss" / "spec" / "values.csv").unlink(), "no such values file"),
    (lambda root: (root / "tc_codes" / "spec" / "tc_codes" / "ss" / "run.log").unlink(), "no such run log"),
    (lambda root: (root / "commands.txt").write_text(CODES_COMMAND + "\n"), "expected one tc_codes command and 2"),
])
def test_tables_with_an_input_missing_fail_and_write_nothing(tmp_path, edit_runs, message):
    runs = runs_folder(tmp_path / "runs")
    edit_runs(runs)
    with pytest.raises(StudyError, match=message):
        make_tables(tmp_path, runs)
    assert not (tmp_path / "study").exists()


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    runs = runs_folder(tmp_path / "runs")
    (runs / "tc_tt" / "spec" / "tc" / "tt_sample_60" / "run.log").unlink()
    limits = write(tmp_path / "limits.toml", LIMITS.format(limit=400))
    argv = ["tables", "nokit", str(runs), "--samples", "60", "--date", DATE, "--limits", str(limits),
            "-o", str(tmp_path / "study")]
    assert tc_study.main(argv) == 1
    assert "tt_sample_60/run.log: no such run log" in capsys.readouterr().err
    assert not (tmp_path / "study").exists()


def test_command_prints_the_corners(tmp_path, capsys):
    limits = write(tmp_path / "limits.toml", LIMITS.format(limit=400))
    assert tc_study.main(["corners", str(limits)]) == 0
    assert capsys.readouterr().out == "tt ss\n"


@pytest.mark.parametrize("table, old, new, message", [
    ("tc_codes.txt", "\ncalibrated", "\ncalibrate", "expected the rows 0 to 31, calibrated and clamped"),
    ("tc_codes.txt", "\n31  ", "\n32  ", "expected the rows 0 to 31"),
    ("tc_codes.txt", "    12\nclamped", "    12.5\nclamped", "code 12.5 is not a whole number"),
    ("tc_codes.txt", "\n0         ", "\n0 x       ", "expected 3 fields"),
    ("tc_mismatch.txt", "\n2       ", "\n3       ", "expected sample 2"),
    ("tc_mismatch.txt", "sample  ", "samples ", "expected a sample column"),
    ("tc_mismatch.txt", "ss_tc", "ss_ppm", "expected CORNER_code and CORNER_tc columns"),
])
def test_garbled_tables_fail(tmp_path, table, old, new, message):
    make_tables(tmp_path)
    path = tmp_path / "study" / table
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    reader = tc_study.read_codes_table if table == "tc_codes.txt" else tc_study.read_mismatch_table
    with pytest.raises(StudyError, match=message):
        reader(path)


# ------------------------------------------------------------------------------
# Operating points of study/tc/analyse
# ------------------------------------------------------------------------------
# The device currents must carry their multipliers, so the mirror ratios are
# taken from the netlist's m values. M10 is then rebuilt alone from its
# netlist line at the bias read back, its drain held where the diode left it,
# and its current and gm/Id found by a sweep of its gate alone, a second
# simulation of the figures the study reads.

ROOT    = Path(__file__).resolve().parent.parent
ANALYSE = ROOT / "study" / "tc" / "analyse"
GATE_MV = 0.5


def analyse_module():
    loader = importlib.machinery.SourceFileLoader("tc_analyse", str(ANALYSE))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader("tc_analyse", loader))
    loader.exec_module(module)
    return module


def netlist_lines(kit):
    path = ROOT / "build" / kit / "iref" / "meerkat_iref.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} not built; run make netlists")
    return path.read_text().replace("\n+", " ").splitlines()


def instance(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def multiplier(lines, name):
    return int(re.search(r"\bm=(\d+)", instance(lines, name)).group(1))


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def operating_point(request, tmp_path_factory):
    kit = request.param
    module = analyse_module()
    points = module.measure(kit, module.CORNERS[kit], [12], tmp_path_factory.mktemp(f"analyse_{kit}"))
    return kit, module, points[12, 27], netlist_lines(kit)


def test_analyse_currents_carry_their_multipliers(operating_point):
    kit, _, point, lines = operating_point
    m = {name: multiplier(lines, name) for name in ("XMP1", "XMP6", "XMPB1", "XMP10", "XMPO", "XMPOUT")}
    assert point["i6"] / point["i1"] == pytest.approx(m["XMP6"] / m["XMP1"], rel=0.03)
    assert point["i10"] / point["i2"] == pytest.approx(m["XMP10"] / m["XMPB1"], rel=0.03)
    assert point["iout"] / point["i17"] == pytest.approx(m["XMPOUT"] / m["XMPO"], rel=0.03)


def test_analyse_m10_matches_a_device_alone(operating_point, tmp_path):
    kit, module, point, lines = operating_point
    words = instance(lines, "XM10").split()
    assert words[1:5] == ["lc", "lc", "lb", "vss"]
    device = " ".join(["XM10", "d", "g", "s", "0", *words[5:]])
    gate = point["lb"] + point["m10_vgs"]
    deck = [f"* M10 alone, {kit}", f".lib {ROOT / 'build' / kit / 'iref' / 'corners.lib'} {module.CORNERS[kit]}",
            ".temp 27", device, f"Vd d 0 {gate!r}", f"Vg g 0 {gate!r}", f"Vs s 0 {point['lb']!r}",
            ".options reltol=1e-6 abstol=1e-15 vntol=1e-9", ".control", "set numdgt=12",
            f"dc Vg {gate - GATE_MV * 1e-3!r} {gate + GATE_MV * 1e-3!r} {GATE_MV * 1e-3!r}",
            "let drain = -i(vd)", "let low = drain[0]", "let middle = drain[1]", "let high = drain[2]",
            "print low middle high", ".endc", ".end", ""]
    figures = spice.run(spice.Job("m10_alone", "\n".join(deck), expect=("low", "middle", "high")),
                        tmp_path / "run", kit=kit).figures

    gm_id = (figures["high"] - figures["low"]) / (2 * GATE_MV * 1e-3) / figures["middle"]
    assert figures["middle"] == pytest.approx(point["i10"], rel=1e-3)
    assert point["m10_gmid"] == pytest.approx(gm_id, rel=1e-3)
