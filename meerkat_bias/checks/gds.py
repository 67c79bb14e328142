# ------------------------------------------------------------------------------
# gds.py    GDS reading shared by the layout checks
# ------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path
from typing import Callable

import klayout.db as kdb


class CannotJudge(Exception):
    """The input can't be judged: unknown kit, missing file, unreadable GDS, missing cell or layer."""


def load(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise CannotJudge(f"no such GDS file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError with a multi-line text
        text = str(exc).splitlines()[0].replace(" in Layout.read", "") if str(exc) else type(exc).__name__
        raise CannotJudge(f"cannot read GDS {path}: {text}") from None
    return layout


def report(name: str, judge: Callable[[], object]) -> int:
    """Print a check's lines and return its exit code; a crash prints FAIL and returns 2."""
    try:
        result = judge()
    except Exception as exc:  # a bug here must still read as a failure, never a pass
        print(f"{name}: FAIL cannot judge: internal error: {type(exc).__name__}: {exc}")
        return 2
    print("\n".join(result.lines()))
    return result.exit_code
