import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.trim import dispersion, find_trip, pick_code, pulse_threshold, threshold_e

VDD = 1.2
LEVEL = VDD / 2
BL = 0.400
GAIN = 60e-6
HYSTERESIS = 1.5e-3


def comparator(difference, switch):
    """HIT of a discriminator that switches when OUT - BL passes switch, 0.2 mV wide."""
    return VDD / (1 + np.exp(-(difference - switch) / 0.2e-3))


def rising_sweep(trip, start=-0.035, stop=0.050, step=0.25e-3):
    """OUT, BL and HIT in time order while OUT rises over a BL that creeps up behind it."""
    out = BL + np.arange(start, stop + step / 2, step)
    bl = BL + 0.1 * (out - out[0])
    return out, bl, comparator(out - bl, trip)


def test_trip_of_a_rising_sweep():
    out, bl, hit = rising_sweep(12.0e-3)
    assert find_trip(out, bl, hit, LEVEL) == pytest.approx(12.0e-3, abs=20e-6)


def test_negative_trip():
    out, bl, hit = rising_sweep(-21.3e-3)
    assert find_trip(out, bl, hit, LEVEL) == pytest.approx(-21.3e-3, abs=20e-6)


def test_trip_is_the_rising_edge_not_the_release():
    # HIT rises at +10 mV on the way up and is only released 1.5 mV lower on the way down
    up = np.arange(-0.020, 0.030, 0.25e-3)
    down = up[::-1]
    difference = np.concatenate((up, down))
    hit = np.concatenate((comparator(up, 10e-3), comparator(down, 10e-3 - HYSTERESIS)))
    out = BL + difference
    assert find_trip(out, np.full_like(out, BL), hit, LEVEL) == pytest.approx(10e-3, abs=20e-6)


def test_falling_edge_is_not_a_trip():
    # listed backwards, the sweep starts with HIT high and shows only a falling edge
    out, bl, hit = rising_sweep(12.0e-3)
    with pytest.raises(MeasurementError):
        find_trip(out[::-1], bl[::-1], hit[::-1], LEVEL)


def test_first_rising_edge_wins():
    out, bl, hit = rising_sweep(12.0e-3)
    difference = out - bl
    dip = (difference > 0.0195) & (difference < 0.0205)
    hit[dip] = 0.0
    assert find_trip(out, bl, hit, LEVEL) == pytest.approx(12.0e-3, abs=20e-6)


def test_sweep_without_trip_fails():
    out, bl, hit = rising_sweep(0.080)
    with pytest.raises(MeasurementError, match="never rises"):
        find_trip(out, bl, hit, LEVEL)


def test_sweep_starting_with_hit_high_fails():
    out, bl, hit = rising_sweep(-0.040)
    with pytest.raises(MeasurementError, match="already high"):
        find_trip(out, bl, hit, LEVEL)


def test_sweep_that_never_rises_fails():
    out, bl, hit = rising_sweep(12.0e-3)
    with pytest.raises(MeasurementError, match="never rises over"):
        find_trip(np.full_like(out, BL), bl, hit * 0, LEVEL)


def test_inverted_hit_fails():
    out, bl, hit = rising_sweep(12.0e-3)
    with pytest.raises(MeasurementError):
        find_trip(out, bl, VDD - hit, LEVEL)


@pytest.mark.parametrize("garble", [
    lambda out, bl, hit: (out[:-1], bl, hit),
    lambda out, bl, hit: (out, bl[:, None], hit),
    lambda out, bl, hit: (out[:1], bl[:1], hit[:1]),
    lambda out, bl, hit: (np.where(np.arange(len(out)) == 5, np.nan, out), bl, hit),
    lambda out, bl, hit: (out, bl, np.where(np.arange(len(hit)) == 5, np.inf, hit)),
])
def test_garbled_sweep_fails(garble):
    with pytest.raises(MeasurementError):
        find_trip(*garble(*rising_sweep(12.0e-3)), LEVEL)


def test_threshold_of_a_known_trip():
    assert threshold_e(12e-3, GAIN) == pytest.approx(200.0, rel=1e-9)


def test_trip_below_bl_reads_a_negative_threshold():
    assert threshold_e(-7.2e-3, GAIN) == pytest.approx(-120.0, rel=1e-9)


def test_threshold_from_a_sweep():
    out, bl, hit = rising_sweep(25.2e-3)
    assert threshold_e(find_trip(out, bl, hit, LEVEL), GAIN) == pytest.approx(420.0, abs=0.5)


@pytest.mark.parametrize("trip, gain", [(12e-3, 0.0), (12e-3, -60e-6), (12e-3, np.nan), (np.nan, GAIN),
                                        (np.inf, GAIN)])
def test_threshold_bad_input_fails(trip, gain):
    with pytest.raises(MeasurementError):
        threshold_e(trip, gain)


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
