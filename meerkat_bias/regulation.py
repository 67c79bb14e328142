# ------------------------------------------------------------------------------
# regulation.py    loop gain and phase margin of the bank's regulators
# ------------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meerkat_bias import bank, kits, mirrors, spice, tables
from meerkat_bias.report import study_parser, write_study

# regulator: the amplifier input that closes its loop, the node it senses and
# the output, with the end of the output's range where the cascode has the
# least headroom
LOOPS = {
    "c": ("mfc", "nt", None),
    "a": ("mfa", "na", ("load_a", "low")),
    "b": ("mfb", "nb", ("load_b", "low")),
    "d": ("mxd", "pd", None),
    "t": ("mxt", "po", ("tail", "high")),
}
BREAK_L   = 1e9
BREAK_C   = 1.0
FREQUENCY = (1.0, 1e10, 20)


class RegulationError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    gain_db:   float
    crossover: float
    margin:    float


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------
# The loop gain is -v(sensed) / v(amplifier input) with the loop broken at the
# amplifier's input by a large inductor, so the operating point is that of the
# closed loop; the phase margin is 180 degrees plus the phase where the gain
# first falls through one.

def analyse(frequency, gain):
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != gain.shape:
        raise RegulationError("loop gain needs three or more points of frequency and gain")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise RegulationError("loop gain holds a point that is not a number, or a frequency that does not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise RegulationError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RegulationError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    index = below[0]

    # crossover and phase between the two points about it, on log frequency and log gain
    low, high = index - 1, index
    weight = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(frequency[low]) + weight * (math.log(frequency[high]) - math.log(frequency[low])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[low] + weight * (phase[high] - phase[low])
    return Loop(20 * math.log10(magnitude[0]), crossover, 180.0 + at)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def broken_netlist(sizing, kit, loop):
    device, sensed, _ = LOOPS[loop]
    topology = mirrors.topology(sizing)
    if device not in topology:
        raise RegulationError(f"the sizing has no regulator {device}")
    lines = mirrors.netlist(sizing, kit).splitlines()
    count = sizing["device"][device]["fingers"]
    name = f"X{device.upper()}"
    edited = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and (words[0] == name or words[0].startswith(name + "[")):
            if words[2] != sensed:
                raise RegulationError(f"{words[0]} has its gate on {words[2]}, not {sensed}")
            words[2] = "broken"
            lines[index] = " ".join(words)
            edited += 1
    if edited != count:
        raise RegulationError(f"found {edited} instances of {device}, the sizing has {count}")
    end = lines.index(".ends")
    lines[end:end] = [f"Lbreak broken {sensed} {BREAK_L:g}", f"Cbreak broken inject {BREAK_C:g}",
                      "Vinject inject 0 dc 0 ac 1"]
    return "\n".join(lines)


def deck(kit, sizing, spec, corner, temp, loop, nodes, root=None):
    _, sensed, end = LOOPS[loop]
    entry = spec.corners[corner]
    held = {output: sum(entry["ranges"][output]) / 2 for output in mirrors.OUTPUTS}
    if end:
        output, side = end
        held[output] = entry["ranges"][output][0 if side == "low" else 1]
    lines = [f"* regulation loop {loop} {kit.name} {corner} {temp:g} C", *kits.model_lines(kit, corner, root),
             f".temp {temp:g}", broken_netlist(sizing, kit, loop), *bank.nodeset_lines(nodes),
             "X1 vdd 0 iin tail load_a load_b meerkat_mirrors", f"Vdd vdd 0 {entry['vdd']:g}", "Iin 0 iin 1u",
             f"Vtail tail 0 {held['tail']:g}", f"Vla load_a 0 {held['load_a']:g}", f"Vlb load_b 0 {held['load_b']:g}",
             ".options reltol=1e-7 abstol=1e-15 vntol=1e-9 noopiter",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac dec {FREQUENCY[2]} {FREQUENCY[0]:g} {FREQUENCY[1]:g}",
             f"let loop = -v(x1.{sensed}) / v(x1.broken)",
             "wrdata loop.txt real(loop) imag(loop)", ".endc", ".end", ""]
    return "\n".join(lines)


NODESET = re.compile(r"v\((?:x1\.)?([a-z0-9_]+)\)=(-?\d+(?:\.\d+)?)")


def bench_nodes(path):
    """Node voltages of a bench's .nodeset lines, by net name."""
    nodes = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RegulationError(f"{path}: unreadable node sets ({error.strerror or error})") from None
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        found = [NODESET.fullmatch(word) for word in words[1:]]
        if words[0] != ".nodeset" or not found or not all(found):
            raise RegulationError(f"{path}: unparsed line {line!r}")
        nodes.update((match.group(1), float(match.group(2))) for match in found)
    if not nodes:
        raise RegulationError(f"{path}: no node sets")
    return nodes


def run(kit, sizing, spec, nodes, folder, workers=None, root=None):
    jobs, keys = [], []
    for loop in LOOPS:
        for corner in spec.corners:
            for temp in spec.temps:
                jobs.append(spice.Job(f"{loop}-{corner}-{temp:g}", deck(kit, sizing, spec, corner, temp, loop, nodes, root),
                                      data=("loop.txt",)))
                keys.append((loop, corner, temp))
    results = {}
    for key, result in zip(keys, spice.run_many(jobs, folder, kit, workers, root=root)):
        data = result.data["loop.txt"]
        columns = list(data.values())
        if len(columns) != 3:
            raise RegulationError(f"{result.name}: loop.txt holds {len(columns)} columns, not frequency, real, imag")
        results[key] = analyse(columns[0], columns[1] + 1j * columns[2])
    return results


def report(results, command):
    lines = [f"# regulation loops of meerkat_mirrors, written by {command}",
             "# loop corner temp_c gain_db crossover_hz margin_deg"]
    for (loop, corner, temp), figure in results.items():
        lines.append(f"{loop} {corner} {temp:g} {figure.gain_db:.1f} {figure.crossover:.4g} {figure.margin:.1f}")
    worst = min(results.items(), key=lambda item: item[1].margin)
    lines.append(f"# least margin {worst[1].margin:.1f} deg at loop {worst[0][0]}, {worst[0][1]}, {worst[0][2]:g} C")
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = study_parser("python3 -m meerkat_bias.regulation",
                        "Loop gain and phase margin of the bank's regulators.").parse_args(argv)
    try:
        kit = kits.get(args.kit)
        path = Path("designs") / kit.name / "mirrors" / "sizing.toml"
        sizing = tomllib.loads(path.read_text())
        spec = bank.read_spec(kit)
        table = tables.load_or_build(kit, workers=args.workers)
        nodes = {**mirrors.Bank(table, sizing, kit).nodes("tt", bank.MC_TEMP),
                 **bench_nodes(Path("benches") / kit.name / "mirrors" / "nodeset.sp")}
        results = run(kit, sizing, spec, nodes, Path("build/regulation") / kit.name, args.workers)
    except (kits.KitError, bank.BankError, mirrors.MirrorError, RegulationError, spice.SpiceError, tables.TableError,
            OSError, tomllib.TOMLDecodeError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        return 1
    text = report(results, f"python3 -m meerkat_bias.regulation {kit.name} -o {args.output}")
    write_study(args.output, text)
    print(text.splitlines()[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
