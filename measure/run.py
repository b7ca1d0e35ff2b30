import math
import os
import sys
from pathlib import Path

from . import MeasureError


def folder():
    """The run folder: the first argument, or SIGNOFF_DIR when signoff calls."""
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("no run folder: give it as the first argument or in SIGNOFF_DIR")
    path = Path(where)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def netlists(folder):
    """Which netlists a run simulated, from the cells that signoff wrote into its folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return "netlists not recorded in the run folder"
    text = cells.read_text(errors="replace").lower()
    if "extracted by magic" in text:
        return "the core extracted, the other blocks schematic"
    # the project's extraction is magic's with its fingers merged (layout/fingers.py)
    if "extracted by the project" in text:
        return "the core extracted with its fingers merged, the other blocks schematic"
    return "schematic netlists"


def report(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measurement; any failure exits non-zero with its reason."""
    try:
        measure(folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
