# ------------------------------------------------------------------------------
# plots.py    start-up waveform plots for the datasheets
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

TEMPS  = (0, 100)
RAMPS  = ("1u", "10u")
WINDOW = 200.0


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
# The startup and restart benches write their output with wrdata: time and
# output (uA), then time and supply (V), on each row.

def read_wave(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PlotError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable waveform file ({error})") from None

    times, outputs, supplies = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(fields) != 4 or fields[0] != fields[2]:
            raise PlotError(f"{path}:{number}: expected time, output, time, supply")
        times.append(fields[0] * 1e6)
        outputs.append(fields[1])
        supplies.append(fields[3])
    if len(times) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: time runs backwards")
    return times, outputs, supplies


def wave_paths(runs, corner):
    runs = Path(runs)
    paths = {}
    for temp in TEMPS:
        for ramp in RAMPS:
            paths[("startup", temp, ramp)] = runs / "startup" / f"{corner}_temp_{temp}_tramp_{ramp}" / "startup_wave.txt"
        paths[("restart", temp, None)] = runs / "restart" / f"{corner}_temp_{temp}" / "restart_wave.txt"
    return paths


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(kit, runs, corner, output):
    waves = {key: read_wave(path) for key, path in wave_paths(runs, corner).items()}

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (ramp_axes, restart_axes) = pyplot.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    colours = {0: "tab:blue", 100: "tab:red"}
    styles = {"1u": "-", "10u": "--", None: "-"}
    for (bench, temp, ramp), (times, outputs, _) in waves.items():
        axes = ramp_axes if bench == "startup" else restart_axes
        label = f"{temp} C" + (f", tramp {ramp}s" if ramp else "")
        axes.plot(times, outputs, styles[ramp], color=colours[temp], linewidth=1.0, label=label)

    for axes, title in ((ramp_axes, "Supply ramp from 0 V"), (restart_axes, "Restart from zero current")):
        axes.set_xscale("symlog", linthresh=1.0)
        axes.set_xlim(0, WINDOW)
        axes.set_xlabel("Time (us)")
        axes.set_title(f"{title}, {corner}", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7, loc="lower right")
    ramp_axes.set_ylabel("iout (uA)")
    figure.suptitle(f"meerkat_iref start-up, {kit}, extracted layout", fontsize=10)
    figure.tight_layout()

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    pyplot.close(figure)
    return output


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.plots",
        description="Plot the start-up waveforms that a signoff run of the startup and restart benches left.")
    parser.add_argument("kit", metavar="KIT", help="kit name for the title")
    parser.add_argument("runs", metavar="SPEC_FOLDER",
                        help="the spec folder of a signoff run, e.g. build/signoff/iref_sky130/spec")
    parser.add_argument("--corner", default="tt", help="corner to plot (default tt)")
    parser.add_argument("-o", "--output", metavar="PNG", required=True, help="image to write")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        plot(args.kit, args.runs, args.corner, args.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
