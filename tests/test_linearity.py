import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.linearity import discharge_tot, law_linearity_pct, linearity_pct

CHARGES = np.linspace(300.0, 3000.0, 10)


def test_straight_line_is_zero():
    assert linearity_pct(CHARGES, 50.0 + 0.4 * CHARGES) == pytest.approx(0.0, abs=1e-9)


def test_hand_computed_bend():
    # line through (1, 1), (2, 1), (3, 2) is y = x/2 + 1/3, the middle point misses by 1/3
    assert linearity_pct([1.0, 2.0, 3.0], [1.0, 1.0, 2.0]) == pytest.approx(100.0 / 6, rel=1e-12)


def test_full_scale_is_the_tot_at_the_largest_charge():
    # same residuals as above with every ToT doubled and shifted up by 2
    assert linearity_pct([1.0, 2.0, 3.0], [4.0, 4.0, 6.0]) == pytest.approx(100.0 / 9, rel=1e-12)


@pytest.mark.parametrize("gain, expected", [(65e-6, 3.8), (70e-6, 3.4), (75e-6, 3.1)])
def test_discharge_law_linearity(gain, expected):
    assert law_linearity_pct(gain, 200.0, 27.0) == pytest.approx(expected, abs=0.05)


def test_law_linearity_falls_with_gain():
    values = [law_linearity_pct(gain, 200.0, 27.0) for gain in (60e-6, 70e-6, 80e-6)]
    assert values[0] > values[1] > values[2]


def test_law_against_numerical_integration():
    cf, isat, ut = 2.2e-15, 100e-12, 0.02587
    v0, vt = 0.07, 0.014
    voltage = np.linspace(vt, v0, 200001)
    rate = cf / (isat * -np.expm1(-voltage / ut))
    expected = np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(voltage))
    assert discharge_tot(v0, vt, isat, cf, ut) == pytest.approx(expected, rel=1e-8)


def test_law_is_a_constant_current_far_above_the_baseline():
    assert discharge_tot(0.5, 0.3, 100e-12, 2e-15, 0.025) == pytest.approx(2e-15 * 0.2 / 100e-12, rel=1e-5)


def test_law_is_an_rc_decay_near_the_baseline():
    tau = 2e-15 * 0.025 / 100e-12
    assert discharge_tot(1e-4, 1e-5, 100e-12, 2e-15, 0.025) == pytest.approx(tau * np.log(10), rel=2e-3)


def test_law_takes_arrays():
    tots = discharge_tot(np.array([0.1, 0.2]), 0.014, 100e-12, 2e-15, 0.025)
    assert tots.shape == (2,)
    assert tots[1] > tots[0]


def test_law_below_threshold_fails():
    with pytest.raises(MeasurementError):
        discharge_tot(0.01, 0.014, 100e-12, 2e-15, 0.025)


@pytest.mark.parametrize("charges, tots", [
    ([300.0, 600.0], [1.0, 2.0]),
    ([300.0, 600.0, 900.0], [1.0, 2.0]),
    ([300.0, 900.0, 600.0], [1.0, 2.0, 3.0]),
    ([300.0, 600.0, 900.0], [0.0, 2.0, 3.0]),
    ([300.0, 600.0, 900.0], [1.0, np.nan, 3.0]),
])
def test_bad_points_fail(charges, tots):
    with pytest.raises(MeasurementError):
        linearity_pct(charges, tots)
