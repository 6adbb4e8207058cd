#!/usr/bin/env python3
"""Settling after power-up and recovery from a railed OUT, after the startup deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.post import run, run_folder
from loipix.waveform import read_columns, settle_time

BAND = 5e-3
FLOOD_AT = 600e-6
FINAL_FROM = 750e-6


def main():
    folder = run_folder()
    # The discriminator compares OUT with the held baseline BL, so both must settle.
    time, (out, held) = read_columns(folder / "startup_ramp.txt", ["out", "bl"])
    settle_out, final = settle_time(time, out, BAND, FINAL_FROM)
    settle_held, _final = settle_time(time, held, BAND, FINAL_FROM)
    print(f"settle_us = {max(settle_out, settle_held) * 1e6:.3f}")
    print(f"held_settle_us = {settle_held * 1e6:.3f}")
    print(f"baseline_mv = {final * 1e3:.3f}")

    time, (out, held) = read_columns(folder / "startup_flood.txt", ["out", "bl"])
    after = time >= FLOOD_AT
    recovered, _final = settle_time(time[after], out[after], BAND, FINAL_FROM)
    recovered_held, _final = settle_time(time[after], held[after], BAND, FINAL_FROM)
    print(f"recovery_us = {(max(recovered, recovered_held) - FLOOD_AT) * 1e6:.3f}")


if __name__ == "__main__":
    run("startup_post", main)
