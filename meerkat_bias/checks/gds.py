# ------------------------------------------------------------------------------
# gds.py    GDS reading shared by the layout checks
# ------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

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
