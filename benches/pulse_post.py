"""Gain, arrival time and ToT after the pulse deck (1000 e- at 5 us)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.errors import MeasurementError  # noqa: E402
from loipix.waveform import read_columns, tot_toa  # noqa: E402

CHARGE_E = 1000
START = 5e-6

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("pulse_post: SIGNOFF_VDD is not set")
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        time, (hit, out) = read_columns(folder / "pulse_wave.txt", ["hit", "out"])
        rest = out[(time > START - 0.5e-6) & (time < START)]
        after = out[time > START]
        if rest.size == 0 or after.size == 0:
            raise MeasurementError("pulse_wave.txt does not cover the pulse")
        gain = (after.max() - rest.mean()) / CHARGE_E
        tot, toa = tot_toa(time, hit, START, level)
    except MeasurementError as error:
        sys.exit(f"pulse_post: {error}")
    print(f"gain_uv_per_e = {gain * 1e6:.3f}")
    print(f"baseline_mv = {rest.mean() * 1e3:.3f}")
    print(f"toa_ns = {toa * 1e9:.2f}")
    print(f"tot_ns = {tot * 1e9:.2f}")

if __name__ == "__main__":
    main()
