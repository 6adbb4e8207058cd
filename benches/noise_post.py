#!/usr/bin/env python3
"""ENC and rms output noise from the noise deck's spectrum and gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.noise import budget, device_terminals, enc_electrons, integrate, read_raw
from loipix.post import read_number, run, run_folder
from loipix.waveform import read_columns


def main():
    folder = run_folder()
    frequency, (density,) = read_columns(folder / "noise_spectrum.txt", ["onoise_spectrum"])
    gain = read_number(folder / "gain.txt")

    rms = integrate(frequency, density, 1e3, 100e6)
    print(f"enc_e = {enc_electrons(rms, gain):.4g}")
    print(f"onoise_uv = {rms * 1e6:.4g}")

    # five largest contributors, from the per-device densities
    names, values = read_raw(folder / "noise_devices.raw")
    largest = budget(names, values, 1e3, 100e6)[:5]
    for name, share in largest:
        print(f"share_{device_label(name)}_pct = {share * 100:.2f}")

    # an extracted netlist names its devices by number, so say where each one sits
    netlist = folder / "cells.spice"
    if netlist.exists():
        terminals = device_terminals(netlist.read_text())
        for name, _share in largest:
            label = device_label(name)
            if label.lower() in terminals:
                print(f"{label} sits between {', '.join(terminals[label.lower()])}")


def device_label(name):
    """onoise_n.xpixel.xcsa.xamp.xin.nsg13_lv_pmos becomes xcsa_xamp_xin."""
    parts = name.removeprefix("onoise_").split(".")
    parts = [part for part in parts[1:] if part != "xpixel"] if len(parts) > 1 else parts
    if len(parts) > 1 and parts[-1].startswith(("nsg13", "r1")):
        parts = parts[:-1]
    return "_".join(parts).replace("-", "_")


if __name__ == "__main__":
    run("noise_post", main)
