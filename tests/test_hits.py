import numpy as np

from loipix.hits import SEQUENCE, sequence_errors

LEVEL = 0.6


def trace(pulses, end=60e-6, step=10e-9):
    """HIT high from each (start, length) pulse, 1.2 V, sampled every step."""
    time = np.arange(0, end, step)
    hit = np.zeros_like(time)
    for start, length in pulses:
        hit[(time >= start) & (time < start + length)] = 1.2
    return time, hit


def charge_pulses(lengths, start=0.0):
    return [(start + begin + 0.1e-6, length) for (charge, begin, _), length in zip(SEQUENCE[1:], lengths)]


def test_one_growing_hit_a_charge_is_clean():
    time, hit = trace(charge_pulses([1e-6, 2e-6, 5e-6]))
    errors, tots = sequence_errors(time, hit, LEVEL)
    assert errors == 0
    assert tots[1000] > tots[300]


def test_missed_false_double_and_shrinking_hits_count():
    pulses = charge_pulses([1e-6, 2e-6, 5e-6])
    time, hit = trace(pulses[1:])
    assert sequence_errors(time, hit, LEVEL)[0] == 1
    time, hit = trace(pulses + [(5e-6, 1e-6)])
    assert sequence_errors(time, hit, LEVEL)[0] == 1
    time, hit = trace(pulses + [(pulses[0][0] + 3e-6, 0.5e-6)])
    assert sequence_errors(time, hit, LEVEL)[0] == 1
    time, hit = trace(charge_pulses([3e-6, 2e-6, 5e-6]))
    assert sequence_errors(time, hit, LEVEL)[0] == 1


def test_sequence_start_moves_the_windows():
    time, hit = trace(charge_pulses([1e-6, 2e-6, 5e-6], start=100e-6), end=160e-6)
    assert sequence_errors(time, hit, LEVEL, start=100e-6)[0] == 0
    assert sequence_errors(time, hit, LEVEL)[0] == 3
