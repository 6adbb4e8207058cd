"""Reading simulation output and timing HIT."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from loipix.errors import MeasurementError


class Timing(NamedTuple):
    tot: float
    toa: float


def read_columns(path, names):
    """Read a scale and the named vectors from a text file, as (scale, (vector, ...)).

    The file is either ngspice wrdata output, where every vector comes with its own copy
    of the scale (scale, value, scale, value, ...), or a plain table with the scale in
    the first column and one column for each name.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("read_columns needs at least one vector name")
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a line of numbers: {line.strip()[:60]!r}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}, line {number}: non-finite value: {line.strip()[:60]!r}")
        if rows and len(values) != len(rows[0]):
            raise MeasurementError(f"{path}, line {number}: {len(values)} columns, "
                                   f"the first line has {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data")

    data = np.array(rows)
    count = data.shape[1]
    scale = data[:, 0]
    if count == 2 * len(names):
        for index in range(2, count, 2):
            if not np.allclose(data[:, index], scale, rtol=1e-9, atol=0.0):
                raise MeasurementError(f"{path}: scale in column {index + 1} differs from column 1")
        return scale, tuple(data[:, 2 * index + 1] for index in range(len(names)))
    if count == 1 + len(names):
        return scale, tuple(data[:, 1 + index] for index in range(len(names)))

    expected = " or ".join(str(number) for number in sorted({1 + len(names), 2 * len(names)}))
    raise MeasurementError(f"{path}: {count} columns, expected {expected} for a scale and {', '.join(names)}")


def _check_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if len(time) < 2:
        raise MeasurementError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("trace holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    return time, signal


def crossings(time, signal, level):
    """Rising and falling crossing times of level, linearly interpolated.

    A sample exactly at level counts as high, so a signal that touches level from below
    gives one rising crossing there.
    """
    time, signal = _check_trace(time, signal)
    high = signal >= level
    before, after = np.arange(len(time) - 1), np.arange(1, len(time))

    def interpolate(index):
        t0, t1 = time[index], time[index + 1]
        s0, s1 = signal[index], signal[index + 1]
        return t0 + (level - s0) * (t1 - t0) / (s1 - s0)

    rising = before[~high[before] & high[after]]
    falling = before[high[before] & ~high[after]]
    return interpolate(rising), interpolate(falling)


def tot_toa(time, hit, start, level):
    """ToT and ToA in seconds of the first HIT pulse after start (ToA counted from start)."""
    time, hit = _check_trace(time, hit)
    if not time[0] <= start <= time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the trace ({time[0]:g} to {time[-1]:g} s)")
    if np.interp(start, time, hit) >= level:
        raise MeasurementError(f"HIT is already high at start ({start:g} s), so its first edge would fall")

    rising, falling = crossings(time, hit, level)
    rising = rising[rising > start]
    if len(rising) == 0:
        raise MeasurementError(f"HIT has no rising edge after {start:g} s")
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise MeasurementError(f"HIT rises at {rising[0]:g} s and never falls")
    return Timing(tot=float(falling[0] - rising[0]), toa=float(rising[0] - start))


def count_hits(time, hit, level, windows):
    """Rising HIT edges inside each (t0, t1) window, t0 included and t1 not."""
    rising, _ = crossings(time, hit, level)
    counts = []
    for t0, t1 in windows:
        if not t0 < t1:
            raise MeasurementError(f"window ({t0:g}, {t1:g}) is empty")
        counts.append(int(np.count_nonzero((rising >= t0) & (rising < t1))))
    return counts


def settle_time(time, signal, band, final_from):
    """Last time at which signal lies outside final +- band, where final is its mean from final_from on."""
    time, signal = _check_trace(time, signal)
    tail = time >= final_from
    if not np.any(tail) or final_from <= time[0]:
        raise MeasurementError(f"the trace ends before {final_from:g} s, so it has no final value")
    final = float(np.mean(signal[tail]))
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if len(outside) == 0:
        return float(time[0]), final
    if time[outside[-1]] >= final_from:
        raise MeasurementError(f"the signal is still outside +-{band:g} of {final:g} after {final_from:g} s")
    return float(time[outside[-1] + 1]), final
