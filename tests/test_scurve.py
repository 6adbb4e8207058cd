import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.scurve import NoTransition, draw_counts, fit, share

CHARGES = np.arange(0.0, 601.0, 10.0)
INJECTIONS = 100


@pytest.mark.parametrize("threshold, noise", [(200.0, 34.0), (143.7, 21.5), (412.0, 60.0), (250.0, 6.0)])
def test_exact_curve_is_fitted_back(threshold, noise):
    counts = INJECTIONS * share(CHARGES, threshold, noise)
    fitted = fit(CHARGES, counts, INJECTIONS)
    assert fitted == pytest.approx((threshold, noise), rel=1e-6)


def test_drawn_curve_is_fitted_back_within_its_statistics():
    # with 1000 injections at 10 e- steps one fit scatters by about 0.5 e- in threshold and noise
    generator = np.random.default_rng(7)
    for threshold, noise in [(200.0, 34.0), (180.0, 30.0), (260.0, 38.0)]:
        counts = draw_counts(generator, CHARGES, threshold, noise, 1000)
        assert fit(CHARGES, counts, 1000) == pytest.approx((threshold, noise), abs=2.0)


def test_drawn_fits_are_unbiased():
    generator = np.random.default_rng(11)
    fits = np.array([fit(CHARGES, draw_counts(generator, CHARGES, 200.0, 34.0, INJECTIONS), INJECTIONS)
                     for _ in range(200)])
    assert fits.mean(axis=0) == pytest.approx((200.0, 34.0), abs=0.5)
    assert fits.std(axis=0) == pytest.approx((1.7, 1.8), abs=0.5)


def test_same_seed_draws_the_same_counts():
    first = draw_counts(np.random.default_rng(3), CHARGES, 200.0, 34.0, INJECTIONS)
    second = draw_counts(np.random.default_rng(3), CHARGES, 200.0, 34.0, INJECTIONS)
    assert np.array_equal(first, second)


def test_falling_edge_fails():
    counts = INJECTIONS * share(CHARGES, 200.0, 34.0)
    with pytest.raises(MeasurementError, match="falls"):
        fit(CHARGES, counts[::-1], INJECTIONS)


@pytest.mark.parametrize("threshold", [-50.0, 20.0, 590.0, 900.0])
def test_curve_without_a_transition_in_range_fails(threshold):
    counts = INJECTIONS * share(CHARGES, threshold, 34.0)
    with pytest.raises(NoTransition, match="no full transition"):
        fit(CHARGES, counts, INJECTIONS)


def garbled(change):
    counts = INJECTIONS * share(CHARGES, 200.0, 34.0)
    charges = CHARGES.copy()
    change(charges, counts)
    return charges, counts


@pytest.mark.parametrize("change", [
    lambda charges, counts: counts.__setitem__(20, np.nan),
    lambda charges, counts: counts.__setitem__(20, np.inf),
    lambda charges, counts: counts.__setitem__(2, -1.0),
    lambda charges, counts: counts.__setitem__(40, INJECTIONS + 1.0),
    lambda charges, counts: charges.__setitem__(30, np.nan),
    lambda charges, counts: charges.__setitem__(30, charges[29]),
])
def test_garbled_counts_fail(change):
    charges, counts = garbled(change)
    with pytest.raises(MeasurementError):
        fit(charges, counts, INJECTIONS)


def test_mismatched_shapes_fail():
    counts = INJECTIONS * share(CHARGES, 200.0, 34.0)
    with pytest.raises(MeasurementError, match="shape"):
        fit(CHARGES, counts[:-1], INJECTIONS)
    with pytest.raises(MeasurementError):
        fit(CHARGES, counts, np.full(5, INJECTIONS))


def test_no_injections_fail():
    with pytest.raises(MeasurementError):
        fit(CHARGES, np.zeros_like(CHARGES), 0)
