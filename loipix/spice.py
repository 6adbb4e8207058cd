"""Run ngspice on the IHP SG13G2 kit outside signoff (tables, sizing checks)."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"


class SimulationError(RuntimeError):
    pass


def header(process="tt", temp=27.0, vdd=1.2, res="typ", cap="typ"):
    """Model and corner lines, as signoff writes them for a corner."""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600, init=()):
    """Write deck to folder/name.sp, run ngspice in batch mode and return the log text.

    init holds more lines for the folder's .spiceinit, such as an optran setting.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models under {OSDI}")
    lines = [f"osdi {path}" for path in osdi] + ["set num_threads=1"] + list(init)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, result.returncode, folder / f"{name}.sp")
    return log


def check(log, returncode, deck):
    """Raise on an ngspice log that holds an error, an aborted analysis or a failed measure."""
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(
               r"timestep too small|simulation\(s\) aborted|failed!|no such vector", line, re.I)]
    if returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or [log[-400:]])[0].strip()}")


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with `columns` vectors; returns the scale and the values."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]
