"""Gain, arrival time and ToT after the pulse deck (1000 e- at 5 us)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.errors import MeasurementError  # noqa: E402
from loipix.post import hit_level, run, run_folder  # noqa: E402
from loipix.waveform import read_columns, tot_toa  # noqa: E402

CHARGE_E = 1000
START = 5e-6


def main():
    folder = run_folder()
    level = hit_level()
    time, (hit, out) = read_columns(folder / "pulse_wave.txt", ["hit", "out"])
    rest = out[(time > START - 0.5e-6) & (time < START)]
    after = out[time > START]
    if rest.size == 0 or after.size == 0:
        raise MeasurementError("pulse_wave.txt does not cover the pulse")
    gain = (after.max() - rest.mean()) / CHARGE_E
    tot, toa = tot_toa(time, hit, START, level)
    print(f"gain_uv_per_e = {gain * 1e6:.3f}")
    print(f"baseline_mv = {rest.mean() * 1e3:.3f}")
    print(f"toa_ns = {toa * 1e9:.2f}")
    print(f"tot_ns = {tot * 1e9:.2f}")


if __name__ == "__main__":
    run("pulse_post", main)
