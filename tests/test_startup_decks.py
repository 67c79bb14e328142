# ------------------------------------------------------------------------------
# test_startup_decks.py    start-up decks on the schematic netlists
# ------------------------------------------------------------------------------

import pytest

from meerkat_bias import spice
from meerkat_bias.plots import read_wave

from test_bench_decks import KITS, ROOT, header

STARTUP = ("t90_ramp_us", "on_ua", "settled", "su_peak_v")
RESTART = ("t90_zero_us", "on_ua", "settled", "su_peak_v")
WINDOW  = 200.0


def deck_job(kit, deck, expect, tramp=None, edit=None):
    text = (kit.build / "benches" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
    title, body = text.split("\n", 1)
    lines = header(kit, title, "tt")
    if tramp:
        lines.append(f".param tramp={tramp}")
    return spice.Job(f"{deck}_{kit.name}", "\n".join(lines) + "\n" + body, expect=expect)


# t90 from the written waveform, apart from t90.ctl; the deck prints six digits
def t90_by_hand(times, outputs, on_ua):
    band = 0.1 * on_ua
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
