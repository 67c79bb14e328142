# ------------------------------------------------------------------------------
# spec.py    corners and rows of the specification files
# ------------------------------------------------------------------------------

from pathlib import Path

from meerkat_bias.sizing import read_toml

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"


class SpecError(Exception):
    pass


def read(kit_name, signoff_kit, block, folder=SIGNOFF, error=SpecError):
    path = Path(folder) / f"{block}_{kit_name}.limits.toml"
    data = read_toml(path, "specification", error)
    if data.get("kit") != signoff_kit:
        raise error(f"{path}: kit {data.get('kit')!r} is not {signoff_kit}")
    return path, data


def corner_names(data, path, error=SpecError):
    try:
        names = tuple(entry["name"] for entry in data["corner"])
    except (KeyError, TypeError) as reason:
        raise error(f"{path}: no readable [[corner]] tables ({reason})") from None
    if not names or len(set(names)) != len(names):
        raise error(f"{path}: corners {names} are none or repeat")
    return names


def rows(data, path, error=SpecError):
    try:
        return {row["name"]: row for row in data["spec"]}
    except (KeyError, TypeError) as reason:
        raise error(f"{path}: no readable [[spec]] rows ({reason})") from None
