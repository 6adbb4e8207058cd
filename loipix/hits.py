"""Missed, false, double and out-of-order hits over a charge sequence."""

from loipix.waveform import count_hits, tot_toa

# charge in e-, window start and end in s, from the sequence start; the first window holds no charge
SEQUENCE = [(0, 2e-6, 20e-6), (300, 20e-6, 30e-6), (1000, 30e-6, 42e-6), (3000, 42e-6, 55e-6)]
LENGTH = 55e-6


def charge_times(start=0.0):
    """(charge, time) of every charge of the sequence that begins at start."""
    return [(charge, start + begin) for charge, begin, _ in SEQUENCE if charge]


def sequence_errors(time, hit, level, start=0.0):
    """Errors and ToT by charge for the sequence that begins at start.

    Each window should hold exactly one rising HIT edge, or none for the empty one; every
    extra or missing edge is an error, and so is a ToT that does not grow with charge.
    """
    windows = [(start + begin, start + end) for _, begin, end in SEQUENCE]
    counts = count_hits(time, hit, level, windows)
    errors = sum(abs(count - (1 if charge else 0)) for (charge, _, _), count in zip(SEQUENCE, counts))

    tots = {}
    for (charge, begin, _), count in zip(SEQUENCE, counts):
        if charge and count >= 1:
            tots[charge], _toa = tot_toa(time, hit, start + begin, level)
    found = [tots[charge] for charge, _, _ in SEQUENCE if charge in tots]
    errors += sum(1 for earlier, later in zip(found, found[1:]) if later <= earlier)
    return errors, tots
