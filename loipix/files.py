"""JSON files that runs leave behind."""

import json
from pathlib import Path

from loipix.errors import MeasurementError


def read_json(path, what):
    """The object in a JSON file; a missing file, bad JSON or anything but an object fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: {what} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: not a {what} ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a {what}")
    return data
