"""What every post script of a bench shares: its run folder, the HIT logic level and its error exit."""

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
