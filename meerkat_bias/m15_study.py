# ------------------------------------------------------------------------------
# m15_study.py    trimmed TC against the width of M15
# ------------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

from meerkat_bias import kits, optimise, size
from meerkat_bias.report import study_parser, write_study
from meerkat_bias.sizing import read_toml

# fractions of the way from M15's own width to M13's whole width
STEPS = (0.0, 0.25, 0.5, 0.75, 1.0)


class StudyError(Exception):
    pass


def widths(sizing):
    """M15 widths from its own to that of all M13 stacks side by side, M13 and R held."""
    devices = sizing.get("device", {})
    if "m13" not in devices or "m15" not in devices:
        raise StudyError("the sizing has no [device.m13] or [device.m15]")
    own = float(devices["m15"]["w"])
    whole = float(devices["m13"]["w"]) * int(devices["m13"].get("stacks", 1)) * int(devices["m13"]["fingers"])
    if whole <= own:
        raise StudyError(f"M13's whole width {whole:g} um is not above M15's {own:g} um")
    return [round(own + step * (whole - own), 3) for step in STEPS]


def run(kit, sizing_path, folder, workers=None, limit=None):
    sizing = read_toml(sizing_path, "sizing file", StudyError)
    limit = optimise.Limits().tc_ppm if limit is None else limit
    rows = []
    for width in widths(sizing):
        edited = copy.deepcopy(sizing)
        edited["device"]["m15"]["w"] = width
        path = Path(folder) / f"m15_{width:g}" / "sizing.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(size.dump(edited, "meerkat_bias.m15_study", Path(sizing_path).name))
        simulated, _ = size.check(kit, path, list(optimise.CORNERS[kit.name]), workers, folder=path.parent / "runs")
        for corner, entry in simulated.items():
            rows.append((width, corner, entry["code"], int(entry["clamped"]), entry["tc"], entry["tc"] > limit))
    return rows


def report(rows, command, limit):
    lines = [f"# trimmed box TC against the width of M15, written by {command}",
             f"# typed netlist of the sizing with M15 widened alone; limit {limit:g} ppm/C",
             "# m15_w_um corner code clamped tc_ppm_per_c over_limit"]
    lines += [f"{width:g} {corner} {code} {clamped} {tc:.1f} {int(over)}" for width, corner, code, clamped, tc, over in rows]
    for width in dict.fromkeys(row[0] for row in rows):
        worst = max((row for row in rows if row[0] == width), key=lambda row: row[4])
        lines.append(f"# M15 {width:g} um: worst {worst[4]:.1f} ppm/C at {worst[1]}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = study_parser("python3 -m meerkat_bias.m15_study",
                        "Trimmed box TC at every corner against the width of M15.").parse_args(argv)
    try:
        kit = kits.get(args.kit)
        limit = optimise.Limits().tc_ppm
        rows = run(kit, Path("designs") / kit.name / "iref" / "sizing.toml", Path("build/m15_study") / kit.name,
                   args.workers, limit)
    except (kits.KitError, StudyError, size.SizeError) as error:
        print(f"m15_study: {error}", file=sys.stderr)
        return 1
    text = report(rows, f"python3 -m meerkat_bias.m15_study {kit.name} -o {args.output}", limit)
    write_study(args.output, text)
    print("\n".join(line for line in text.splitlines() if line.startswith("# M15")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
