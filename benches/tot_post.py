#!/usr/bin/env python3
"""ToT linearity from the tot deck's HIT waveform, ten charges from 300 to 3000 e-."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.errors import MeasurementError
from loipix.linearity import LAW_CHARGES, linearity_pct
from loipix.post import hit_level, run, run_folder
from loipix.waveform import read_columns, tot_toa

# pulse times of benches/tot.sp: the first at 10 us, then one every 8 us
FIRST = 10e-6
PERIOD = 8e-6


def main():
    folder = run_folder()
    level = hit_level()
    time, (hit,) = read_columns(folder / "tot_wave.txt", ["hit"])

    tots = []
    for index, charge in enumerate(LAW_CHARGES):
        start = FIRST + index * PERIOD
        tot, toa = tot_toa(time, hit, start, level)
        if toa >= PERIOD:
            raise MeasurementError(f"no hit for {charge:.0f} e-: HIT has no rising edge within {PERIOD * 1e6:g} us")
        tots.append(tot * 1e9)
        print(f"tot_{charge:.0f}e_ns = {tot * 1e9:.2f}")

    print(f"linearity_pct = {linearity_pct(LAW_CHARGES, tots):.4g}")


if __name__ == "__main__":
    run("tot_post", main)
