import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.transient_noise import rms_over, source_sigma, split, window_variance

FREQUENCY = np.logspace(3, 8, 201)


def test_white_source_through_a_flat_transfer():
    # a step far shorter and a window far longer than the band make the run see it all, so the
    # source's density 2 sigma^2 step equals the output density squared
    density = np.full_like(FREQUENCY, 3e-8)
    sigma = source_sigma(FREQUENCY, density, np.ones_like(FREQUENCY), 1e-12, 1.0)
    assert sigma == pytest.approx(3e-8 / np.sqrt(2e-12), rel=1e-3)


def test_transfer_scales_the_source_inversely():
    density = np.full_like(FREQUENCY, 3e-8)
    unit = source_sigma(FREQUENCY, density, np.ones_like(FREQUENCY), 20e-9, 60e-6)
    strong = source_sigma(FREQUENCY, density, np.full_like(FREQUENCY, 2.0), 20e-9, 60e-6)
    assert strong == pytest.approx(unit / 2, rel=1e-9)


def test_hold_and_window_cut_what_the_run_sees():
    flat = np.ones_like(FREQUENCY)
    whole = window_variance(FREQUENCY, flat, 1e-12, 1.0)
    assert whole == pytest.approx(1e8 - 1e3, rel=1e-3)
    # a 20 ns hold loses power near 25 MHz and above, a 60 us window most of what lies under 10 kHz
    assert window_variance(FREQUENCY, flat, 20e-9, 1.0) < 0.7 * whole
    assert window_variance(FREQUENCY, flat, 1e-12, 60e-6) < whole


def test_bad_runs_fail():
    density = np.full_like(FREQUENCY, 3e-8)
    with pytest.raises(MeasurementError):
        source_sigma(FREQUENCY, density, np.ones_like(FREQUENCY), 60e-6, 20e-9)
    with pytest.raises(MeasurementError):
        source_sigma(FREQUENCY, density, np.ones(5), 20e-9, 60e-6)
    with pytest.raises(MeasurementError):
        source_sigma(FREQUENCY, density, np.zeros_like(FREQUENCY), 20e-9, 60e-6)


def test_split_takes_the_named_parts():
    names = ["frequency", "onoise_spectrum", "onoise_a", "onoise_b"]
    values = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 5.0), np.full_like(FREQUENCY, 3.0),
                              np.full_like(FREQUENCY, 4.0)])
    frequency, whole, part = split(names, values, ["onoise_a"])
    assert part == pytest.approx(np.full_like(FREQUENCY, 3.0))
    assert whole == pytest.approx(np.full_like(FREQUENCY, 5.0))
    with pytest.raises(MeasurementError):
        split(names, values, ["onoise_missing"])
    with pytest.raises(MeasurementError):
        split(names, values[:, [0, 2, 1, 3]], ["onoise_a"])


def test_rms_of_a_sine_over_two_windows():
    time = np.sort(np.random.default_rng(1).uniform(0, 2e-4, 40000))
    signal = 0.4 + 2e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert rms_over(time, signal, [(1e-5, 6e-5), (1e-4, 1.6e-4)]) == pytest.approx(2e-3 / np.sqrt(2), rel=1e-3)
    with pytest.raises(MeasurementError):
        rms_over(time, signal, [(3e-4, 4e-4)])
