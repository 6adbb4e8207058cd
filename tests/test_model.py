import math
from dataclasses import replace

import numpy as np
import pytest

from loipix import model
from loipix.errors import MeasurementError

UT_27C = 0.0258649

PIXEL = model.Parameters(
    corner="typical", temp_c=27.0, ileak_a=5e-12, cf_f=2.4e-15, isat_a=1e-10, gain_v_per_e=5.5e-5,
    reference_e=1000, small_gain_v_per_e=5.0e-5, small_e=200, peak_s=3.3e-7, rise_tau_s=7.4e-8,
    baseline_v=0.4, threshold_v=0.008, hysteresis_v=0.0012, delay_rise_s=0.0, delay_fall_s=0.0,
    noise_v=0.00185)


def fall_by_integration(p, top, release, steps=40000):
    """Time for dV/dt = -(Isat - ileak)(1 - exp(-V/UT))/Cf to bring V from top to release, by RK4."""
    ut = model.thermal_voltage(p.temp_c)

    def slope(voltage):
        return -(p.isat_a - p.ileak_a) * -math.expm1(-voltage / ut) / p.cf_f

    guess = p.cf_f * (top - release) / (p.isat_a - p.ileak_a) + 10 * p.cf_f * ut / p.isat_a
    step = guess / steps
    time, voltage = 0.0, top
    while True:
        k1 = slope(voltage)
        k2 = slope(voltage + step / 2 * k1)
        k3 = slope(voltage + step / 2 * k2)
        k4 = slope(voltage + step * k3)
        following = voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if following <= release:
            return time + step * (voltage - release) / (voltage - following)
        time, voltage = time + step, following


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27.0) == pytest.approx(UT_27C, rel=1e-5)


@pytest.mark.parametrize("charge", [400.0, 1500.0, 3000.0])
def test_tot_fall_against_integration(charge):
    # delays zero, so ToT is the rest of the rise after the crossing plus the fall from the peak
    top = float(model.peak_v(PIXEL, charge))
    crossing = PIXEL.rise_tau_s * math.log(top / (top - PIXEL.threshold_v))
    fall = fall_by_integration(PIXEL, top, PIXEL.threshold_v - PIXEL.hysteresis_v)
    assert model.tot_s(PIXEL, charge) == pytest.approx(PIXEL.peak_s - crossing + fall, rel=1e-4)


def test_tot_delays_add_as_signed():
    delayed = replace(PIXEL, delay_rise_s=50e-9, delay_fall_s=200e-9)
    assert model.tot_s(delayed, 1500.0) - model.tot_s(PIXEL, 1500.0) == pytest.approx(150e-9, rel=1e-9)


def test_tot_large_signal_is_a_constant_current():
    # release far above UT, so the exponential tail adds under a part in 1e4
    p = replace(PIXEL, ileak_a=0.0, threshold_v=0.3, hysteresis_v=0.0)
    top = float(model.peak_v(p, 20000.0))
    crossing = p.rise_tau_s * math.log(top / (top - p.threshold_v))
    fall = model.tot_s(p, 20000.0) - (p.peak_s - crossing)
    assert top > 1.0
    assert fall == pytest.approx(p.cf_f * (top - p.threshold_v) / p.isat_a, rel=1e-4)


def test_tot_is_zero_under_the_threshold():
    assert model.tot_s(PIXEL, 50.0) == 0.0


def test_peak_passes_through_both_measured_pulses():
    assert model.peak_v(PIXEL, 1000.0) == pytest.approx(5.5e-5 * 1000.0, rel=1e-9)
    assert model.peak_v(PIXEL, 200.0) == pytest.approx(5.0e-5 * 200.0, rel=1e-9)


def test_loss_is_a_share_when_small_and_saturates_when_large():
    full, share = model.loss_law(PIXEL)
    assert model.loss_e(PIXEL, 1.0) == pytest.approx(share, rel=1e-3)
    assert model.loss_e(PIXEL, 1e6) == pytest.approx(full, rel=1e-9)
    assert 1 - 2.4e-15 * 5.0e-5 / 1.602176634e-19 < share < 1


def test_pulse_threshold_lies_where_the_peak_meets_the_threshold():
    charge = model.pulse_threshold_e(PIXEL)
    assert model.peak_v(PIXEL, charge) == pytest.approx(PIXEL.threshold_v, rel=1e-6)
    # the small pulse's gain is lower, so a pulse needs more than the static count
    assert charge > model.threshold_e(PIXEL)


def test_a_small_pulse_losing_less_than_the_reference_fails():
    with pytest.raises(MeasurementError):
        replace(PIXEL, small_gain_v_per_e=6.0e-5)


def test_mf_drop_for_known_numbers():
    # half of Isat: UT ln 2
    assert model.mf_drop_v(PIXEL, 50e-12) == pytest.approx(UT_27C * 0.693147, rel=1e-5)
    assert model.mf_drop_v(PIXEL, 90e-12) == pytest.approx(UT_27C * 2.302585, rel=1e-5)
    assert model.mf_drop_v(PIXEL, 0.0) == 0.0


def test_baseline_moves_by_the_change_of_the_drop():
    # -UT ln(1 - 50/100) + UT ln(1 - 5/100)
    expected = 0.4 + UT_27C * (0.693147 - 0.051293)
    assert model.baseline_v(PIXEL, 50e-12) == pytest.approx(expected, rel=1e-6)
    assert model.baseline_v(PIXEL, PIXEL.ileak_a) == pytest.approx(0.4, abs=1e-15)


def test_leakage_at_isat_fails():
    with pytest.raises(MeasurementError):
        model.mf_drop_v(PIXEL, 1e-10)
    with pytest.raises(MeasurementError):
        model.mf_drop_v(PIXEL, -1e-12)


def test_enc_and_threshold_in_electrons():
    assert model.enc_e(PIXEL) == pytest.approx(0.00185 / 5.5e-5, rel=1e-12)
    assert model.threshold_e(PIXEL) == pytest.approx(0.008 / 5.5e-5, rel=1e-12)


def test_hit_probability_is_half_at_the_threshold_and_one_sigma_above():
    share = model.hit_probability(200.0, 30.0, np.array([200.0, 230.0]))
    assert share == pytest.approx([0.5, 0.841345], abs=1e-6)


def test_save_and_load_round_trip(tmp_path):
    model.save(tmp_path / "model_parameters.json", PIXEL, "test")
    assert model.load(tmp_path / "model_parameters.json") == PIXEL
