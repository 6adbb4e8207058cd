"""Figures of finished runs, for the README table, the datasheet and the plots."""

import csv
import datetime
import re
import tomllib
from pathlib import Path

from loipix.errors import MeasurementError
from loipix.files import read_json

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold", "fast_hot"]
SIGNOFF_RUN = ROOT / "build/signoff/loipix"
SCHEMATIC_RUN = ROOT / "build/signoff/loipix_schematic"
MATRIX = ROOT / "build/matrix/summary.json"
CONFIGS = [ROOT / "signoff/loipix.limits.toml", ROOT / "signoff/loipix.toml"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# spec row -> figure of the model bench, or of the matrix summary
MODEL_FIGURES = {"gain": "gain_uv_per_e", "enc": "enc_e", "arrival_time": "model_toa_1000e_ns",
                 "tot_linearity": "model_linearity_pct", "baseline_shift": "leakage_shift_mv",
                 "discharge_current": "isat_pa"}
MATRIX_FIGURES = {"threshold_dispersion": ("threshold_e", "trimmed_static", "sigma"),
                  "threshold_dispersion_stretch": ("threshold_e", "trimmed_static", "sigma"),
                  "threshold_dispersion_untrimmed": ("threshold_e", "untrimmed_static", "sigma"),
                  "trimmed_threshold_centre": ("threshold_e", "trimmed_pulse", "mean")}

# what a row's figure is measured against, where its unit alone does not say it
ROW_NOTES = {"tot_linearity": "least-squares line through ten even charges from 300 to 3000 e-, "
                              "full scale the ToT at 3000 e-"}


def figures(text):
    """Every "name = number" line of a log, later lines winning."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def figures_of(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = figures(path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} holds no figures")
    return found


def spec_rows():
    return [row for config in CONFIGS for row in tomllib.loads(config.read_text()).get("spec", [])]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def row_values(run):
    """(row, corner) -> value from a run's values.csv; a row held by every sample gives its largest value."""
    path = Path(run) / "spec/values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(",")[0].strip()
            value = float(record["value"])
            if " sample " in where:
                where = where.split(" sample ")[0]
                value = max(value, found.get((record["row"], where), value))
            found[(record["row"], where)] = value
    return found


def model_figures(run=SIGNOFF_RUN):
    """corner -> figures that the model bench printed in that run."""
    return {corner: figures_of(Path(run) / f"spec/model/{corner}/command.log") for corner in CORNERS}


def matrix_summary(path=MATRIX):
    return read_json(path, "matrix summary")


def model_values(run=SIGNOFF_RUN, matrix=MATRIX):
    """(row, corner) -> the model's figure for that row."""
    found = {}
    for corner, values in model_figures(run).items():
        for row, name in MODEL_FIGURES.items():
            found[(row, corner)] = values[name]
    summary = matrix_summary(matrix)
    for row, path in MATRIX_FIGURES.items():
        found[(row, "typical")] = nested(summary, path)
    return found


def nested(data, path):
    for key in path:
        if not isinstance(data, dict) or key not in data:
            raise MeasurementError(f"the matrix summary has no {'.'.join(path)}")
        data = data[key]
    return data


def run_name(run):
    """Version and verdict of a run's report, and the day that it was written."""
    report = Path(run) / "report.json"
    data = read_json(report, "sign-off report")
    day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    if not all(isinstance(data.get(key), str) for key in ("version", "verdict")):
        raise MeasurementError(f"{report}: no version or verdict")
    return f"signoff {data['version']}, {day}, verdict {data['verdict']}"


def noise_places(path):
    """Device -> its nets, from the "x171 sits between ..." lines of a noise post log."""
    return dict(re.findall(r"(?m)^(\w+) sits between (.+)$", Path(path).read_text()))
