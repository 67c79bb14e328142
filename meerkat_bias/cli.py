# ------------------------------------------------------------------------------
# cli.py    meerkat-bias command-line commands
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from meerkat_bias.trim import CODES, TrimError, calibrate, load_law


class UsageStop(Exception):
    def __init__(self, status):
        self.status = status


def _status(stop):
    return stop.code if isinstance(stop.code, int) else 1


def _parse(parser, argv):
    # return the exit status instead of leaving the process on a usage error
    try:
        return parser.parse_args(argv)
    except SystemExit as stop:
        raise UsageStop(_status(stop)) from None


def calibrate_command(argv):
    parser = argparse.ArgumentParser(
        prog="meerkat-bias calibrate",
        description="Pick the trim code from one measurement at the nominal code, 27 C.")
    parser.add_argument("sizing", metavar="SIZING_TOML", help="sizing file with the [trim] table")
    parser.add_argument("--measured", metavar="UA", type=float, required=True,
                        help="output measured at the nominal code, uA")
    parser.add_argument("--target", metavar="UA", type=float,
                        help="wanted output, uA, default target_ua of the sizing file")

    try:
        args = _parse(parser, argv)
    except UsageStop as stop:
        return stop.status

    try:
        trim_law = load_law(args.sizing)
        target = trim_law.target_ua if args.target is None else args.target
        result = calibrate(args.measured, target, trim_law.law)
    except TrimError as error:
        print(f"meerkat-bias calibrate: {error}", file=sys.stderr)
        return 1

    if result.clamped:
        print(f"meerkat-bias calibrate: target {target:.6g} uA is outside the trim range "
              f"for {args.measured:.6g} uA measured, code {result.code} would give "
              f"{result.predicted:.6g} uA", file=sys.stderr)
        return 3

    print(f"trim_code = {result.code}")
    print(f"predicted_ua = {result.predicted:.6g}")
    return 0


def law_command(argv):
    from meerkat_bias.bench import BenchError, read_sweep

    parser = argparse.ArgumentParser(
        prog="meerkat-bias law",
        description="Write the [trim] law of a sizing file from one simulated trim sweep.")
    parser.add_argument("sweep", metavar="SWEEP", help="trim_sweep.txt of the trim bench")
    parser.add_argument("--nominal", metavar="CODE", type=int, required=True,
                        help="nominal code, 0 to 31")
    try:
        args = _parse(parser, argv)
    except UsageStop as stop:
        return stop.status

    try:
        if not 0 <= args.nominal < CODES:
            raise BenchError(f"nominal code {args.nominal} is outside 0 to {CODES - 1}")
        outputs = read_sweep(args.sweep)
    except BenchError as error:
        print(f"meerkat-bias law: {error}", file=sys.stderr)
        return 1

    law = [output / outputs[args.nominal] for output in outputs]
    print("law = [")
    for start in range(0, len(law), 8):
        print("  " + ", ".join(f"{value:.6f}" for value in law[start:start + 8]) + ",")
    print("]")
    return 0


def apply_command(argv):
    from meerkat_bias.schematic import SCHEMATIC, SchematicError, apply
    from meerkat_bias.sizing import SizingError

    parser = argparse.ArgumentParser(
        prog="meerkat-bias apply",
        description="Set the schematic bus widths to the topology counts of a sizing file.")
    parser.add_argument("sizing", metavar="SIZING_TOML", help="sizing file")
    parser.add_argument("--schematic", metavar="SCH",
                        help=f"xschem schematic, default {SCHEMATIC} beside the sizing file")
    try:
        args = _parse(parser, argv)
    except UsageStop as stop:
        return stop.status

    schematic = Path(args.schematic) if args.schematic else Path(args.sizing).parent / SCHEMATIC
    try:
        changes = apply(args.sizing, schematic)
    except (SizingError, SchematicError) as error:
        print(f"meerkat-bias apply: {error}", file=sys.stderr)
        return 1

    for change in changes:
        print(f"{schematic}: {change.instance} {change.old} -> {change.new}")
    if not changes:
        print(f"{schematic}: bus widths already match")
    return 0


def size_command(argv):
    from meerkat_bias import bank, size
    from meerkat_bias.kits import KitError, get
    from meerkat_bias.mirrors import MirrorError
    from meerkat_bias.mismatch import MismatchError
    from meerkat_bias.optimise import OptimiseError
    from meerkat_bias.reference import ReferenceError
    from meerkat_bias.schematic import SchematicError
    from meerkat_bias.spice import SpiceError
    from meerkat_bias.tables import TableError

    parser = argparse.ArgumentParser(
        prog="meerkat-bias size",
        description="Size a block on the tables, check it in ngspice and write the sizing and its report.")
    parser.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    parser.add_argument("block", metavar="BLOCK", choices=("iref", "mirrors"),
                        help="iref (the reference) or mirrors (the mirror bank)")
    parser.add_argument("--generations", type=int, default=8, help="optimiser generations, default 8")
    parser.add_argument("--population", type=int, default=5, help="population per variable, default 5")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs, default the cores")
    try:
        args = _parse(parser, argv)
    except UsageStop as stop:
        return stop.status

    def progress(count, key, cost):
        print(f"size {args.kit} {args.block}: {count} sizings, {key} cost {cost:.4g}", file=sys.stderr)

    try:
        kit = get(args.kit)
        if args.block == "iref":
            _, simulated, sizing, report = size.run(kit, args.generations, args.population, args.workers, progress)
            failed = []
        else:
            evaluation, simulated, sizing, report = bank.run(kit, args.generations, args.population, args.workers,
                                                             progress)
            failed = evaluation.failed
    except (size.SizeError, bank.BankError, OptimiseError, ReferenceError, SchematicError, SpiceError, TableError,
            KitError, TrimError, MirrorError, MismatchError) as error:
        print(f"meerkat-bias size: {error}", file=sys.stderr)
        return 1
    for corner, entry in simulated.items():
        if args.block == "iref":
            print(f"{corner:<9} code {entry['code']:>2}  tc {entry['tc']:7.1f} ppm/C  "
                  f"supply {entry['supply'] * 1e6:5.2f} uA  step {entry['trim']['step_max_pct']:.3f} %")
        elif "error" in entry:
            print(f"{corner[0]:<4} {corner[1]:5.0f} C  dc bench failed: {entry['error']}")
        else:
            name, temp = corner
            errors = [entry[f"{output}_err_{end}_pct"] for output in ("tail", "load_a", "load_b")
                      for end in ("min", "max")]
            routs = [entry[f"{output}_rout_min_mohm"] for output in ("tail", "load_a", "load_b")]
            print(f"{name:<4} {temp:5.0f} C  error {min(errors):+.3f} to {max(errors):+.3f} %  "
                  f"rout {min(routs):7.1f} MOhm  vin {entry['vin_v']:.3f} V")
    print(f"wrote {sizing} and {report}")
    if failed:
        print(f"meerkat-bias size: {len(failed)} ngspice check runs failed, see {report}", file=sys.stderr)
        return 1
    return 0


def sizing_command(argv):
    from meerkat_bias import sizing
    return sizing.main(argv)


def guard_ring_command(argv):
    from meerkat_bias.checks import guard_ring
    return guard_ring.main(argv)


def tables_command(argv):
    from meerkat_bias import tables
    return tables.main(argv)


def run_command(argv):
    from meerkat_bias import runner
    return runner.main(argv)


def prove_command(argv):
    from meerkat_bias import equations
    return equations.main(argv)


COMMANDS = {
    "calibrate":  calibrate_command,
    "law":        law_command,
    "apply":      apply_command,
    "size":       size_command,
    "sizing":     sizing_command,
    "guard-ring": guard_ring_command,
    "tables":     tables_command,
    "run":        run_command,
    "prove":      prove_command,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        names = ", ".join(COMMANDS)
        print(f"usage: meerkat-bias COMMAND ...   (commands: {names})", file=sys.stderr)
        return 2
    try:
        return COMMANDS[argv[0]](argv[1:])
    except SystemExit as stop:
        return _status(stop)


if __name__ == "__main__":
    sys.exit(main())
