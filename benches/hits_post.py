"""Hits after the hits deck: missed, false and double hits and ToT order, at trim codes 3 and 4."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loipix.post import hit_level, run, run_folder  # noqa: E402
from loipix.waveform import count_hits, read_columns, tot_toa  # noqa: E402

# charge in e-, window start and end in s; the first window holds no charge
SEQUENCE = [(0, 2e-6, 20e-6), (300, 20e-6, 30e-6), (1000, 30e-6, 42e-6), (3000, 42e-6, 55e-6)]
CODES = (3, 4)


def errors_of(path, level):
    time, (hit, _out) = read_columns(path, ["hit", "out"])
    counts = count_hits(time, hit, level, [(start, end) for _, start, end in SEQUENCE])
    errors = sum(abs(count - (1 if charge else 0)) for (charge, _, _), count in zip(SEQUENCE, counts))

    tots = {}
    for (charge, start, _), count in zip(SEQUENCE, counts):
        if charge and count >= 1:
            tots[charge], _toa = tot_toa(time, hit, start, level)
    found = [tots[charge] for charge, _, _ in SEQUENCE if charge in tots]
    errors += sum(1 for earlier, later in zip(found, found[1:]) if later <= earlier)
    return errors, tots


def main():
    folder = run_folder()
    level = hit_level()
    total = 0
    for code in CODES:
        errors, tots = errors_of(folder / f"hits_code{code}.txt", level)
        total += errors
        print(f"errors_code{code} = {errors}")
        for charge, tot in tots.items():
            print(f"tot_{charge}e_code{code}_ns = {tot * 1e9:.2f}")
    print(f"errors = {total}")


if __name__ == "__main__":
    run("hits_post", main)
