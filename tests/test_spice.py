# ------------------------------------------------------------------------------
# test_spice.py    ngspice batch runs and their output
# ------------------------------------------------------------------------------

import pytest

from meerkat_bias import kits, spice

DIVIDER = """* divider
V1 a 0 1.0
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
let current_ua = -i(v1) * 1e6
print current_ua
.endc
.end
"""

MEASURES = """* measures
V1 a 0 pulse(0 1 1u 1u 1u 10u 20u)
R1 a 0 1k
.control
tran 0.1u 5u
meas tran rise_time when v(a)=0.5 rise=1
meas tran never when v(a)=2 rise=1
.endc
.end
"""

RANDOM = """* random draw
V1 a 0 1
.control
op
let draw = sgauss(0)
print draw
.endc
.end
"""


def job(name, deck, **keywords):
    return spice.Job(name, deck, **keywords)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_clean_deck(tmp_path):
    result = spice.run(job("divider", DIVIDER, expect=("v(b)", "current_ua")), tmp_path / "run")
    assert result.figures["v(b)"] == pytest.approx(0.75)
    assert result.figures["current_ua"] == pytest.approx(250.0)
    assert (tmp_path / "run" / "run.log").read_text() == result.log


def test_run_folder_holds_one_thread_and_a_fixed_seed(tmp_path):
    spice.run(job("divider", DIVIDER), tmp_path / "run")
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert f"set rndseed={spice.SEED}" in init


def test_seed_repeats(tmp_path):
    first = spice.run(job("a", RANDOM, expect=("draw",)), tmp_path / "a").figures["draw"]
    second = spice.run(job("b", RANDOM, expect=("draw",)), tmp_path / "b").figures["draw"]
    assert first == second


def test_kit_init_lines_reach_the_run(tmp_path):
    spice.run(job("divider", DIVIDER), tmp_path / "run", kit="sg13g2")
    init = (tmp_path / "run" / ".spiceinit").read_text()
    for line in kits.init_lines("sg13g2"):
        assert line in init


def test_deck_with_an_error_fails(tmp_path):
    broken = DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nQ9 b c d nosuchmodel")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job("broken", broken, expect=("v(b)",)), tmp_path / "run")
    assert "ngspice run broken" in str(error.value)


def test_missing_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure never failed"):
        spice.run(job("measures", MEASURES, expect=("rise_time", "never")), tmp_path / "run")


def test_measure_that_may_miss(tmp_path):
    result = spice.run(job("measures", MEASURES, expect=("rise_time", "never"), may_miss=("never",)),
                       tmp_path / "run")
    assert result.figures == {"rise_time": pytest.approx(1.5e-6, rel=1e-3)}


def test_figure_never_printed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value printed for gain"):
        spice.run(job("divider", DIVIDER, expect=("gain",)), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on the PATH"):
        spice.run(job("divider", DIVIDER), tmp_path / "run")


# ------------------------------------------------------------------------------
# Log and data parsing
# ------------------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_log("gain = 1.2.3\n", expect=("gain",))
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_log("gain = nan\n", expect=("gain",))


def test_may_miss_must_be_expected():
    with pytest.raises(spice.SpiceError, match="may_miss names 'other'"):
        spice.parse_log("gain = 1\n", expect=("gain",), may_miss=("other",))


def test_tolerated_block_is_kit_specific():
    block = ("Warning: Model issue on line 19130 :\n"
             "  .model rndiff r tc1=    1.422000000000000e-03     tc2= ...\n"
             "unrecognized parameter (tref) - ignored\n")
    tolerated = kits.get("sky130").tolerated
    assert spice.parse_log(block + "gain = 2\n", ("gain",), tolerated=tolerated) == {"gain": 2.0}
    with pytest.raises(spice.SpiceError, match="Model issue"):
        spice.parse_log(block + "gain = 2\n", ("gain",))
    other = block.replace("(tref)", "(tnom)")
    with pytest.raises(spice.SpiceError, match="Model issue"):
        spice.parse_log(other + "gain = 2\n", ("gain",), tolerated=tolerated)


def test_garbled_data_file_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(v1)\n 0.0 1e-6\n 0.1 2e-6\n")
    assert list(spice.read_data(good)) == ["v-sweep", "i(v1)"]

    short = tmp_path / "short.txt"
    short.write_text(" v-sweep i(v1)\n 0.0 1e-6\n 0.1\n")
    with pytest.raises(spice.SpiceError, match="1 values where the header names 2"):
        spice.read_data(short)

    words = tmp_path / "words.txt"
    words.write_text(" v-sweep i(v1)\n 0.0 one\n")
    with pytest.raises(spice.SpiceError, match="not a row of numbers"):
        spice.read_data(words)

    with pytest.raises(spice.SpiceError, match="not written"):
        spice.read_data(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Several runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("workers", [1, 2])
def test_run_many_keeps_job_order(tmp_path, workers):
    jobs = [job(f"r{ohms}", DIVIDER.replace("3k", f"{ohms}k"), expect=("v(b)",)) for ohms in (3, 1, 9)]
    seen = []
    results = spice.run_many(jobs, tmp_path, workers=workers,
                             progress=lambda done, total, name: seen.append((done, total)))
    assert [result.name for result in results] == ["r3", "r1", "r9"]
    assert [result.figures["v(b)"] for result in results] == pytest.approx([0.75, 0.5, 0.9])
    assert len({result.folder for result in results}) == 3
    assert seen[-1] == (3, 3)


def test_run_many_refuses_shared_folders_and_no_workers(tmp_path):
    with pytest.raises(spice.SpiceError, match="same name"):
        spice.run_many([job("a", DIVIDER), job("a", DIVIDER)], tmp_path)
    with pytest.raises(spice.SpiceError, match="at least 1"):
        spice.run_many([job("a", DIVIDER)], tmp_path, workers=-1)


def test_run_many_raises_the_failure(tmp_path):
    jobs = [job("good", DIVIDER, expect=("v(b)",)), job("bad", DIVIDER, expect=("gain",))]
    with pytest.raises(spice.SpiceError, match="no value printed for gain"):
        spice.run_many(jobs, tmp_path, workers=2)


def test_run_many_keeps_going_with_the_failure_recorded(tmp_path):
    jobs = [job("bad", DIVIDER, expect=("gain",)), job("good", DIVIDER, expect=("v(b)",))]
    bad, good = spice.run_many(jobs, tmp_path, workers=2, keep_going=True)
    assert "no value printed for gain" in bad.error and bad.figures == {}
    assert good.error == "" and "v(b)" in good.figures
