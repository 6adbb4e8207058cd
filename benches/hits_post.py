"""Hits after the hits deck: missed, false and double hits and ToT order, at trim codes 3 and 4."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.hits import sequence_errors  # noqa: E402
from loipix.post import hit_level, run, run_folder  # noqa: E402
from loipix.waveform import read_columns  # noqa: E402

CODES = (3, 4)


def main():
    folder = run_folder()
    level = hit_level()
    total = 0
    for code in CODES:
        time, (hit, _out) = read_columns(folder / f"hits_code{code}.txt", ["hit", "out"])
        errors, tots = sequence_errors(time, hit, level)
        total += errors
        print(f"errors_code{code} = {errors}")
        for charge, tot in tots.items():
            print(f"tot_{charge}e_code{code}_ns = {tot * 1e9:.2f}")
    print(f"errors = {total}")


if __name__ == "__main__":
    run("hits_post", main)
