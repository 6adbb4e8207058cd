"""Decks of the command benches, which run ngspice themselves on the netlist that signoff gives them."""

import os
import subprocess
from pathlib import Path

from loipix.errors import MeasurementError
from loipix.spice import KIT, check

ROOT = Path(__file__).resolve().parent.parent
# The operating point is the end of a transient from the supply ramp, as in the decks, but with
# steps of 0.5 us: at 1 us two of the 30 trim samples stopped with a time step too small.
OPTRAN = "optran 0 0 0 0.5u 600u 0"


def environment():
    """Header, netlist and supply of the run, as signoff sets them."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set") from None


def top_include(netlist):
    """The pixel top's schematic, unless the netlist already holds the drawn pixel."""
    text = Path(netlist).read_text().lower()
    return "" if ".subckt loipix_pixel " in text else f".include {ROOT}/spice/loipix_pixel.spice"


def pixel_deck(header, netlist, title, body, control, optran=True):
    """The pixel in its bench, with the operating point at the end of a transient from the supply ramp."""
    return f"""loipix {title}
.include {header}
.include {netlist}
{top_include(netlist)}
.include {ROOT}/benches/sensor.spice
.include {ROOT}/benches/pixel_bench.spice
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{body}
.control
{OPTRAN if optran else ""}
{control}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in batch mode in folder; an ngspice error or failed measure raises."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, result.returncode, folder / f"{name}.sp")
    return log
