# ------------------------------------------------------------------------------
# test_startup_decks.py    start-up decks on the schematic netlists
# ------------------------------------------------------------------------------

import pytest

from meerkat_bias import spice
from meerkat_bias.plots import read_wave

from test_bench_decks import KITS, ROOT, header

STARTUP = ("t90_ramp_us", "on_ua", "settled", "su_peak_v")
RESTART = ("t90_zero_us", "on_ua", "settled", "su_peak_v")
OUTAGE  = ("t90_outage_us", "on_ua", "settled", "bmb_back_v", "d2_back_v", "su_back_v")
WINDOW  = 200.0


def deck_job(kit, deck, expect, tramp=None, edit=None, outage=None):
    text = (kit.build / "benches" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
    title, body = text.split("\n", 1)
    lines = header(kit, title, "tt")
    if tramp:
        lines.append(f".param tramp={tramp}")
    if outage:
        lines.append(f".param outage={outage}")
    return spice.Job(f"{deck}_{kit.name}", "\n".join(lines) + "\n" + body, expect=expect)


# t90 from the written waveform, apart from t90.ctl; the deck prints six digits
def t90_by_hand(times, outputs, on_ua, start=0.0):
    band = 0.1 * on_ua
    kept = [(time, value) for time, value in zip(times, outputs) if time >= start]
    times, outputs = [time - start for time, _ in kept], [value for _, value in kept]
    outside = [abs(value - on_ua) > band for value in outputs]
    if on_ua < 0.5 or outside[-1]:
        return WINDOW
    if not any(outside):
        return 0.0
    last = max(index for index, flag in enumerate(outside) if flag)
    edge = on_ua + band if outputs[last] > on_ua else on_ua - band
    rise = outputs[last + 1] - outputs[last]
    return times[last] + (edge - outputs[last]) / rise * (times[last + 1] - times[last])


@pytest.mark.parametrize("kit_name", list(KITS))
@pytest.mark.parametrize("deck, expect, tramp", [
    ("startup", STARTUP, "10u"),
    ("restart", RESTART, None),
])
def test_deck_t90_matches_its_waveform(tmp_path, kit_name, deck, expect, tramp):
    kit = KITS[kit_name]
    result = spice.run(deck_job(kit, deck, expect, tramp), tmp_path / "run", kit=kit.name)
    figures = result.figures
    times, outputs, supplies = read_wave(result.folder / f"{deck}_wave.txt")

    assert figures["settled"] == 1
    assert figures["on_ua"] > 0.5
    assert figures[expect[0]] == pytest.approx(t90_by_hand(times, outputs, figures["on_ua"]), rel=1e-5)
    assert times[-1] == pytest.approx(WINDOW)
    assert supplies[0] == (0.0 if deck == "startup" else pytest.approx(supplies[-1]))


@pytest.mark.parametrize("kit_name", list(KITS))
def test_restart_without_the_zero_state_voids_the_run(tmp_path, kit_name):
    kit = KITS[kit_name]

    def drop_ic(text):
        lines = text.split("\n")
        assert sum(line.startswith(".ic ") for line in lines) == 1
        return "\n".join(line for line in lines if not line.startswith(".ic "))

    with pytest.raises(spice.SpiceError, match="does not start from the zero-current state"):
        spice.run(deck_job(kit, "restart", RESTART, edit=drop_ic), tmp_path / "run", kit=kit.name)


# ------------------------------------------------------------------------------
# Outage deck
# ------------------------------------------------------------------------------
# The supply is on for 1 us, falls in 1 us and returns after the outage, so
# the ramp back starts at 2 us plus the outage.

@pytest.mark.parametrize("kit_name", list(KITS))
def test_outage_t90_matches_its_waveform(tmp_path, kit_name):
    kit = KITS[kit_name]
    result = spice.run(deck_job(kit, "outage", OUTAGE, outage="10u"), tmp_path / "run", kit=kit.name)
    figures = result.figures
    times, outputs, supplies = read_wave(result.folder / "outage_wave.txt")
    start = 12.0

    assert figures["settled"] == 1
    assert figures["t90_outage_us"] == pytest.approx(t90_by_hand(times, outputs, figures["on_ua"], start),
                                                     rel=1e-5)
    assert times[-1] == pytest.approx(start + WINDOW)
    assert outputs[0] == pytest.approx(figures["on_ua"], rel=1e-3)
    off = [supply for time, supply in zip(times, supplies) if 2.0 <= time <= start]
    assert max(off) == pytest.approx(0.0, abs=1e-12)
    assert supplies[-1] == pytest.approx(supplies[0])


@pytest.mark.parametrize("kit_name", list(KITS))
def test_outage_from_the_off_state_voids_the_run(tmp_path, kit_name):
    kit = KITS[kit_name]

    def off_start(text):
        assert text.count("pwl(0 {vdd} {edge} {vdd}") == 1
        return text.replace("pwl(0 {vdd} {edge} {vdd}", "pwl(0 0 {edge} {vdd}")

    with pytest.raises(spice.SpiceError, match="does not start from the on state"):
        spice.run(deck_job(kit, "outage", OUTAGE, outage="10u", edit=off_start), tmp_path / "run", kit=kit.name)


@pytest.mark.parametrize("kit_name", list(KITS))
def test_outage_without_its_length_fails(tmp_path, kit_name):
    kit = KITS[kit_name]
    with pytest.raises(spice.SpiceError):
        spice.run(deck_job(kit, "outage", OUTAGE), tmp_path / "run", kit=kit.name)


# ------------------------------------------------------------------------------
# Start-up node in the on state
# ------------------------------------------------------------------------------
# The supply deck's su_hold_v against one operating point at code 31 set by
# the trim sources directly, without set_code.ctl.

@pytest.mark.parametrize("kit_name", list(KITS))
def test_supply_su_hold_matches_an_operating_point(tmp_path, kit_name):
    kit = KITS[kit_name]
    figures = spice.run(deck_job(kit, "supply", ("idd_max_ua", "su_hold_v")), tmp_path / "deck", kit=kit.name).figures

    text = (kit.build / "benches" / "supply.sp").read_text()
    title, body = text.split("\n", 1)
    body = body[:body.index(".control")]
    for bit in range(5):
        body = body.replace(f"Vt{bit}  t{bit}   0  0", f"Vt{bit}  t{bit}   0  {{vdd}}")
    control = [".control", "op", 'echo "su_v = $&v(x1.su)"', ".endc", ".end"]
    job = spice.Job(f"su_{kit.name}", "\n".join(header(kit, title, "tt")) + "\n" + body + "\n".join(control),
                    expect=("su_v",))
    su_v = spice.run(job, tmp_path / "op", kit=kit.name).figures["su_v"]

    assert figures["su_hold_v"] == pytest.approx(su_v, rel=1e-3, abs=1e-6)
    assert 0 < figures["su_hold_v"] < 0.05
