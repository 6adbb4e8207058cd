"""Bench settings from benches/settings.spice, the one place that the decks read them too."""

import re
from pathlib import Path

from loipix.errors import MeasurementError

PATH = Path(__file__).resolve().parent.parent / "benches" / "settings.spice"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number such as 14m, 3.5n or 10k."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read(path=PATH):
    """Every .param of the settings file as a dict of floats."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for pair in words[1:]:
            if "=" not in pair:
                raise MeasurementError(f"{path}: cannot read {pair!r}")
            name, value = pair.split("=", 1)
            values[name.lower()] = number(value)
    if not values:
        raise MeasurementError(f"{path} holds no .param line")
    return values
