# ------------------------------------------------------------------------------
# plots.py    start-up and TC plots for the datasheets
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from meerkat_bias import tc_study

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

def _save(pyplot, figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    pyplot.close(figure)
    return output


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

    return _save(pyplot, figure, output)


# ------------------------------------------------------------------------------
# TC against trim code
# ------------------------------------------------------------------------------
# Drawn from the tables of study/tc/run. The samples of each corner are moved
# sideways by a fixed step, so the corners that share a code stay apart.

CORNER_STEP = 0.12


def tc_codes_plot(kit, study, limit, output):
    study = Path(study)
    curves = tc_study.read_codes_table(study / "tc_codes.txt")
    samples = tc_study.read_mismatch_table(study / "tc_mismatch.txt")
    if set(samples) != set(curves):
        raise PlotError(f"{study}: the corners of tc_codes.txt and tc_mismatch.txt differ")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 4.8))
    codes = list(range(len(next(iter(curves.values()))[0])))
    middle = (len(curves) - 1) / 2
    for index, (corner, (tc_ppm, calibrated)) in enumerate(curves.items()):
        colour = f"C{index}"
        axes.plot(codes, tc_ppm, "-", color=colour, linewidth=1.2, label=f"{corner}, no mismatch")
        axes.plot([calibrated], [tc_ppm[calibrated]], "D", color=colour, markersize=7,
                  markeredgecolor="black", zorder=4)
        offset = (index - middle) * CORNER_STEP
        axes.plot([code + offset for code, _ in samples[corner]], [tc for _, tc in samples[corner]], "o",
                  color=colour, markersize=3, alpha=0.6, zorder=3)

    axes.axhline(limit, color="black", linestyle="--", linewidth=1.0, label=f"limit, {limit:g} ppm/C")
    axes.plot([], [], "D", color="grey", markeredgecolor="black", label="calibrated code")
    axes.plot([], [], "o", color="grey", alpha=0.6, label="mismatch samples at their codes")
    axes.set_xlim(-0.5, codes[-1] + 0.5)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Box TC, 0 to 100 C (ppm/C)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=4, frameon=False)
    figure.suptitle(f"meerkat_iref TC against trim code, {kit}, extracted layout", fontsize=10)
    figure.tight_layout()

    return _save(pyplot, figure, output)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.plots",
        description="Plot the start-up waveforms that a signoff run of the startup and restart benches left.",
        epilog="The TC plot has its own command line: python3 -m meerkat_bias.plots tc_codes --help")
    parser.add_argument("kit", metavar="KIT", help="kit name for the title")
    parser.add_argument("runs", metavar="SPEC_FOLDER",
                        help="the spec folder of a signoff run, e.g. build/signoff/iref_sky130/spec")
    parser.add_argument("--corner", default="tt", help="corner to plot (default tt)")
    parser.add_argument("-o", "--output", metavar="PNG", required=True, help="image to write")
    return parser


def _tc_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meerkat_bias.plots tc_codes",
        description="Plot the TC against trim code and the mismatch samples from the tables of study/tc/run.")
    parser.add_argument("kit", metavar="KIT", help="kit name for the title")
    parser.add_argument("study", metavar="STUDY_FOLDER", help="folder of the tables, e.g. study/sky130/iref")
    parser.add_argument("--limits", metavar="LIMITS_TOML", required=True,
                        help="the specification's limits file, for the TC limit")
    parser.add_argument("-o", "--output", metavar="PNG", required=True, help="image to write")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # the start-up plot keeps its command line, so the TC plot is a leading word
    try:
        if argv[:1] == ["tc_codes"]:
            args = _tc_parser().parse_args(argv[1:])
            tc_codes_plot(args.kit, args.study, tc_study.spec_limit(args.limits), args.output)
        else:
            args = _parser().parse_args(argv)
            plot(args.kit, args.runs, args.corner, args.output)
    except (PlotError, tc_study.StudyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
