import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from loipix import model
from loipix.errors import MeasurementError
from loipix.waveform import read_columns

UT_27C = 0.0258649
CASES = Path(__file__).parent / "cases"

PIXEL = model.Parameters(
    corner="typical", temp_c=27.0, ileak_a=5e-12, cf_f=2.4e-15, isat_a=1e-10, gain_v_per_e=5.5e-5,
    reference_e=1000, small_gain_v_per_e=5.0e-5, small_e=200, peak_s=3.3e-7, rise_tau_s=7.4e-8,
    baseline_v=0.4, threshold_v=0.008, hysteresis_v=0.0012, delay_rise_s=0.0, delay_fall_s=0.0,
    noise_v=0.00185, disc_noise_v=0.0015, nu0_hz=7e5)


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


def white_spectrum():
    frequency, (density,) = read_columns(CASES / "model_spectrum/white_noise.txt", ["density"])
    return frequency, density


def test_nu0_of_band_limited_white_noise():
    # white from 1 Hz to 1 MHz: m2/m0 = f_max^2/3
    frequency, density = white_spectrum()
    assert model.zero_crossing_rate_hz(frequency, density) == pytest.approx(1e6 / math.sqrt(3), rel=1e-3)


def test_nu0_weights_the_power_by_the_transfer_squared():
    # |H| = f/f_max on white noise: |H|^2 S goes as f^2, so nu0 = f_max sqrt(3/5), where |H| unsquared
    # gives f_max/sqrt(2). Trapezoids on the dec 40 grid overestimate m4-like integrands by about 0.15 %.
    frequency, density = white_spectrum()
    _, (transfer,) = read_columns(CASES / "model_spectrum/ramp_transfer.txt", ["transfer"])
    expected = 1e6 * math.sqrt(0.6)
    assert model.zero_crossing_rate_hz(frequency, density, transfer) == pytest.approx(expected, rel=3e-3)

    # the same power as a density that rises with f
    assert model.zero_crossing_rate_hz(frequency, density * transfer) == pytest.approx(expected, rel=3e-3)


def test_nu0_does_not_depend_on_the_noise_level():
    frequency, density = white_spectrum()
    assert model.zero_crossing_rate_hz(frequency, 3 * density) == pytest.approx(
        model.zero_crossing_rate_hz(frequency, density), rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda frequency, density, transfer: (frequency, density[:-1], transfer),
    lambda frequency, density, transfer: (frequency[::-1], density, transfer),
    lambda frequency, density, transfer: (frequency, np.where(frequency > 1e3, np.nan, density), transfer),
    lambda frequency, density, transfer: (frequency, -density, transfer),
    lambda frequency, density, transfer: (frequency, 0 * density, transfer),
    lambda frequency, density, transfer: (frequency, density, transfer[1:]),
    lambda frequency, density, transfer: (frequency, density, np.full_like(transfer, np.inf)),
    lambda frequency, density, transfer: (frequency[:1], density[:1], transfer[:1]),
])
def test_garbled_spectrum_fails(change):
    frequency, density = white_spectrum()
    with pytest.raises(MeasurementError):
        model.zero_crossing_rate_hz(*change(frequency, density, np.ones_like(density)))


def test_noise_hit_rate_at_five_sigma():
    # 200 e- over 40 e- of ENC: exp(-12.5) of nu0; exp(-25) or exp(-6.25) would be a factor 2 in the
    # exponent, exp(-0.02) the threshold and ENC swapped
    assert model.noise_hit_rate_hz(200.0, 40.0, 7e5) == pytest.approx(7e5 * 3.726653e-6, rel=1e-6)
    assert model.noise_hit_rate_hz(np.array([0.0, -200.0]), 40.0, 7e5) == pytest.approx([7e5, 2.608657], rel=1e-6)


def test_noise_hit_rate_of_the_pixel_at_its_threshold():
    # 0.008 V over 0.0015 V rms through the discriminator, not the 0.00185 V at OUT
    assert model.noise_hit_hz(PIXEL) == pytest.approx(7e5 * math.exp(-0.5 * (0.008 / 0.0015) ** 2), rel=1e-9)


def test_discriminator_noise_through_its_pole():
    # white noise to 100 MHz through one pole at 1/(2 pi 159 ns), about 1 MHz: the power is
    # S fp atan(fmax/fp), and m2 grows as fmax, so nu0 comes out near sqrt(fp fmax 2/pi)
    frequency = np.logspace(3, 8, 2001)
    density = np.full_like(frequency, 1e-7)
    pole = model.discriminator_pole_hz(159.15e-9)
    assert pole == pytest.approx(1e6, rel=1e-3)
    rms, nu0 = model.discriminator_noise(frequency, density, 159.15e-9)
    assert rms == pytest.approx(1e-7 * math.sqrt(pole * (math.atan(1e8 / pole) - math.atan(1e3 / pole))), rel=1e-3)
    assert nu0 == pytest.approx(math.sqrt(pole * (1e8 - pole * math.atan(1e8 / pole)) / math.atan(1e8 / pole)), rel=2e-2)
    with pytest.raises(MeasurementError):
        model.discriminator_noise(frequency, density, 0.0)


@pytest.mark.parametrize("threshold, enc, nu0", [
    (200.0, 0.0, 7e5), (200.0, -40.0, 7e5), (200.0, math.nan, 7e5),
    (200.0, 40.0, -1.0), (200.0, 40.0, math.inf), (math.nan, 40.0, 7e5),
])
def test_noise_hit_rate_with_bad_inputs_fails(threshold, enc, nu0):
    with pytest.raises(MeasurementError):
        model.noise_hit_rate_hz(threshold, enc, nu0)


def test_parameter_case_loads():
    p = model.load(CASES / "model_parameters/model_parameters.json")
    assert p.nu0_hz == 7e5
    assert p == PIXEL


def garbled(tmp_path, change):
    data = json.loads((CASES / "model_parameters/model_parameters.json").read_text())
    change(data["parameters"])
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda values: values.pop("nu0_hz"),
    lambda values: values.update(nu0_hz=-7e5),
    lambda values: values.update(nu0_hz=0.0),
    lambda values: values.update(nu0_hz=float("nan")),
    lambda values: values.update(nu0_hz=float("inf")),
    lambda values: values.update(nu0_hz="7e5"),
    lambda values: values.update(nu0_hz=None),
    lambda values: values.update(nu0_khz=700.0),
])
def test_garbled_nu0_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        model.load(garbled(tmp_path, change))
