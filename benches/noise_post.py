#!/usr/bin/env python3
"""ENC and rms output noise from the noise deck's spectrum and gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.errors import MeasurementError
from loipix.noise import enc_electrons, integrate
from loipix.post import run, run_folder
from loipix.waveform import read_columns


def read_gain(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1:
        raise MeasurementError(f"{path}: expected one number, found {' '.join(fields)[:60]!r}")
    try:
        return float(fields[0])
    except ValueError:
        raise MeasurementError(f"{path}: {fields[0][:60]!r} is not a number") from None


def main():
    folder = run_folder()
    frequency, (density,) = read_columns(folder / "noise_spectrum.txt", ["onoise_spectrum"])
    gain = read_gain(folder / "gain.txt")

    rms = integrate(frequency, density, 1e3, 100e6)
    print(f"enc_e = {enc_electrons(rms, gain):.4g}")
    print(f"onoise_uv = {rms * 1e6:.4g}")


if __name__ == "__main__":
    run("noise_post", main)
