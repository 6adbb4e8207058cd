import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.trim import dispersion, find_trip, pick_code, pulse_threshold, threshold_e

VDD = 1.2
LEVEL = VDD / 2
BASELINE = 0.400
NOMINAL = 0.414
GAIN = 70e-6


def comparator(vth, switch):
    """HIT of a comparator with OUT at rest that switches when VTH passes switch, 0.2 mV wide."""
    return VDD / (1 + np.exp((vth - switch) / 0.2e-3))


def downward_sweep(trip, start=0.440, stop=0.360, step=0.5e-3):
    vth = np.arange(start, stop - step / 2, -step)
    return vth, comparator(vth, trip)


def test_trip_of_a_downward_sweep():
    vth, hit = downward_sweep(0.3973)
    assert find_trip(vth, hit, LEVEL) == pytest.approx(0.3973, abs=20e-6)


def test_trip_is_the_same_listed_from_either_end():
    vth, hit = downward_sweep(0.3973)
    assert find_trip(vth[::-1], hit[::-1], LEVEL) == pytest.approx(find_trip(vth, hit, LEVEL), abs=1e-12)


def test_trip_is_the_rising_edge_not_the_release():
    # HIT rises at 398 mV on the way down and is only released at 402 mV on the way back up
    down = np.arange(0.430, 0.370, -0.25e-3)
    up = down[::-1]
    vth = np.concatenate((down, up))
    hit = np.concatenate((comparator(down, 0.398), comparator(up, 0.402)))
    assert find_trip(vth, hit, LEVEL) == pytest.approx(0.398, abs=20e-6)


def test_first_rising_edge_wins():
    vth, hit = downward_sweep(0.398)
    dip = (vth < 0.3905) & (vth > 0.3895)
    hit[dip] = 0.0
    assert find_trip(vth, hit, LEVEL) == pytest.approx(0.398, abs=20e-6)


def test_sweep_without_trip_fails():
    vth, hit = downward_sweep(0.300)
    with pytest.raises(MeasurementError, match="never rises"):
        find_trip(vth, hit, LEVEL)


def test_sweep_starting_with_hit_high_fails():
    vth, hit = downward_sweep(0.450)
    with pytest.raises(MeasurementError, match="already high"):
        find_trip(vth, hit, LEVEL)


def test_inverted_hit_fails():
    vth, hit = downward_sweep(0.3973)
    with pytest.raises(MeasurementError):
        find_trip(vth, VDD - hit, LEVEL)


def test_offset_free_pixel_reads_the_nominal_threshold():
    assert threshold_e(NOMINAL, BASELINE, GAIN) == pytest.approx(200.0, rel=1e-9)


def test_trip_below_nominal_reads_a_higher_threshold():
    shifted = threshold_e(NOMINAL, BASELINE - 5e-3, GAIN)
    assert shifted - threshold_e(NOMINAL, BASELINE, GAIN) == pytest.approx(5e-3 / GAIN, rel=1e-9)
    assert shifted == pytest.approx(271.4, abs=0.1)


def test_threshold_from_a_sweep():
    vth, hit = downward_sweep(BASELINE - 5e-3)
    assert threshold_e(NOMINAL, find_trip(vth, hit, LEVEL), GAIN) == pytest.approx(271.4, abs=0.5)


def test_threshold_bad_gain_fails():
    with pytest.raises(MeasurementError):
        threshold_e(NOMINAL, BASELINE, 0.0)


THRESHOLDS = {0: 20.0, 1: 80.0, 2: 140.0, 3: 190.0, 4: 260.0, 5: 320.0, 6: 380.0, 7: 440.0}


@pytest.mark.parametrize("order", [sorted, lambda codes: sorted(codes, reverse=True)])
def test_pick_code_in_both_orders(order):
    thresholds = {code: THRESHOLDS[code] for code in order(THRESHOLDS)}
    assert pick_code(thresholds) == (3, 190.0, -10.0)


@pytest.mark.parametrize("order", [sorted, lambda codes: sorted(codes, reverse=True)])
def test_pick_code_tie_in_both_orders(order):
    ties = {2: 170.0, 3: 230.0, 4: 290.0}
    thresholds = {code: ties[code] for code in order(ties)}
    assert pick_code(thresholds) == (2, 170.0, -30.0)


def test_pick_code_other_target():
    assert pick_code(THRESHOLDS, target=300.0) == (5, 320.0, 20.0)


def test_sample_above_the_range_counts_at_its_residual():
    thresholds = {code: 310.0 + 58.0 * code for code in range(8)}
    assert pick_code(thresholds) == (0, 310.0, 110.0)


def test_sample_below_the_range_counts_at_its_residual():
    thresholds = {code: -300.0 + 58.0 * code for code in range(8)}
    code, threshold, residual = pick_code(thresholds)
    assert (code, threshold) == (7, 106.0)
    assert residual == pytest.approx(-94.0)


@pytest.mark.parametrize("thresholds", [
    {},
    {0: 20.0, 1: np.nan},
    {0: 20.0, 1: np.inf},
    {0: 20.0, 8: 200.0},
    {0: 20.0, 1.5: 200.0},
])
def test_pick_code_bad_input_fails(thresholds):
    with pytest.raises(MeasurementError):
        pick_code(thresholds)


def test_dispersion_is_the_sample_deviation():
    assert dispersion([190.0, 210.0, 170.0, 230.0]) == pytest.approx(np.sqrt(2000.0 / 3), rel=1e-12)


def test_dispersion_needs_two_values():
    with pytest.raises(MeasurementError):
        dispersion([200.0])


def test_pulse_threshold_is_the_midpoint_of_the_firing_edge():
    charges = np.arange(100, 300, 5)
    assert pulse_threshold(charges, charges > 212) == pytest.approx(212.5)
    assert pulse_threshold(charges, charges > 102) == pytest.approx(102.5)


def test_pulse_threshold_outside_the_grid_fails():
    charges = np.arange(100, 300, 5)
    with pytest.raises(MeasurementError):
        pulse_threshold(charges, charges > 50)
    with pytest.raises(MeasurementError):
        pulse_threshold(charges, charges > 400)


def test_pulse_threshold_needs_a_rising_grid_and_monotonic_hits():
    charges = np.arange(100, 300, 5)
    with pytest.raises(MeasurementError):
        pulse_threshold(charges[::-1], charges[::-1] > 200)
    fired = charges > 200
    fired[-3] = False
    with pytest.raises(MeasurementError):
        pulse_threshold(charges, fired)
    with pytest.raises(MeasurementError):
        pulse_threshold(charges[:5], fired)
