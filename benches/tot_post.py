#!/usr/bin/env python3
"""ToT linearity from the tot deck's single pulses, and the train's ToT against them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.errors import MeasurementError
from loipix.linearity import LAW_CHARGES, linearity_pct
from loipix.post import hit_level, run, run_folder
from loipix.waveform import read_columns, tot_toa

# pulse times of benches/tot.sp: a single pulse at 2 us; the train's first at 10 us, then one every 8 us
SINGLE = 2e-6
FIRST = 10e-6
PERIOD = 8e-6


def main():
    folder = run_folder()
    level = hit_level()

    tots = []
    for charge in LAW_CHARGES:
        time, (hit,) = read_columns(folder / f"tot_single_{charge:.0f}.txt", ["hit"])
        tot, toa = tot_toa(time, hit, SINGLE, level)
        if toa >= time[-1] - SINGLE:
            raise MeasurementError(f"no hit for {charge:.0f} e-")
        tots.append(tot * 1e9)
        print(f"tot_{charge:.0f}e_ns = {tot * 1e9:.2f}")
    print(f"linearity_pct = {linearity_pct(LAW_CHARGES, tots):.4g}")

    # the same charges 8 us apart
    time, (hit,) = read_columns(folder / "tot_wave.txt", ["hit"])
    train = []
    for index, charge in enumerate(LAW_CHARGES):
        tot, toa = tot_toa(time, hit, FIRST + index * PERIOD, level)
        if toa >= PERIOD:
            raise MeasurementError(f"no hit for {charge:.0f} e- in the train")
        train.append(tot * 1e9)
    print(f"train_linearity_pct = {linearity_pct(LAW_CHARGES, train):.4g}")
    print(f"train_tot_3000e_change_pct = {100 * (train[-1] / tots[-1] - 1):.3g}")


if __name__ == "__main__":
    run("tot_post", main)
