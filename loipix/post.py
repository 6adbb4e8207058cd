"""What every post script of a bench shares: its run folder, the HIT logic level and its error exit."""

import math
import os
import sys
from pathlib import Path

from loipix.errors import MeasurementError


def run_folder():
    """The folder that signoff ran the deck in (SIGNOFF_DIR), or the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def hit_level():
    """Half the corner's supply, the level at which HIT counts as high."""
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"]) / 2


def run(name, main):
    """Run a post script's main; a figure that cannot be measured ends it with one line and exit code 1."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")


def read_number(path):
    """The one finite number that an ngspice echo wrote to a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1:
        raise MeasurementError(f"{path}: expected one number, found {' '.join(fields)[:60]!r}")
    try:
        value = float(fields[0])
    except ValueError:
        raise MeasurementError(f"{path}: {fields[0][:60]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {fields[0]} is not a finite number")
    return value
