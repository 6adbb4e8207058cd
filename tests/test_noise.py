import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.noise import enc_electrons, integrate


def decade_sweep(start, stop, per_decade=10):
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def test_flat_spectrum():
    freq = decade_sweep(1e3, 100e6)
    density = np.full_like(freq, 1e-7)
    assert integrate(freq, density) == pytest.approx(1e-7 * np.sqrt(100e6 - 1e3), rel=1e-9)


def test_one_over_f_spectrum():
    freq = decade_sweep(1e3, 100e6)
    density = 1e-6 * np.sqrt(1e3 / freq)
    expected = np.sqrt(1e-12 * 1e3 * np.log(100e6 / 1e3))
    assert integrate(freq, density) == pytest.approx(expected, rel=1e-9)


def test_wider_sweep_is_cut_at_the_band_edges():
    freq = decade_sweep(300.0, 3e8, per_decade=7)
    density = np.full_like(freq, 2e-7)
    assert integrate(freq, density) == pytest.approx(2e-7 * np.sqrt(100e6 - 1e3), rel=1e-9)


def test_band_edges_follow_the_arguments():
    freq = decade_sweep(10.0, 1e9)
    density = 1e-6 * (1e3 / freq)
    expected = np.sqrt(1e-12 * 1e6 * (1 / 1e4 - 1 / 1e6))
    assert integrate(freq, density, f_low=1e4, f_high=1e6) == pytest.approx(expected, rel=1e-9)


def test_white_plus_corner():
    freq = decade_sweep(1e3, 100e6, per_decade=50)
    white, corner = 1e-7, 1e5
    density = white * np.sqrt(1 + corner / freq)
    expected = white * np.sqrt(100e6 - 1e3 + corner * np.log(100e6 / 1e3))
    assert integrate(freq, density) == pytest.approx(expected, rel=1e-4)


def test_sweep_that_stops_a_hair_short_still_covers():
    freq = decade_sweep(1e3, 100e6)
    freq[-1] *= 1 - 1e-9
    density = np.full_like(freq, 1e-7)
    assert integrate(freq, density) == pytest.approx(1e-7 * np.sqrt(100e6 - 1e3), rel=1e-6)


@pytest.mark.parametrize("start, stop", [(2e3, 100e6), (1e3, 50e6), (10.0, 1e6)])
def test_spectrum_not_covering_the_band_fails(start, stop):
    freq = decade_sweep(start, stop)
    with pytest.raises(MeasurementError, match="does not cover"):
        integrate(freq, np.full_like(freq, 1e-7))


def test_decreasing_frequency_fails():
    freq = decade_sweep(1e3, 100e6)[::-1]
    with pytest.raises(MeasurementError, match="increasing"):
        integrate(freq, np.full_like(freq, 1e-7))


@pytest.mark.parametrize("bad", [-1e-9, np.nan, np.inf])
def test_bad_density_fails(bad):
    freq = decade_sweep(1e3, 100e6)
    density = np.full_like(freq, 1e-7)
    density[20] = bad
    with pytest.raises(MeasurementError):
        integrate(freq, density)


def test_enc():
    assert enc_electrons(1.4e-3, 70e-6) == pytest.approx(20.0)


@pytest.mark.parametrize("gain", [0.0, -70e-6, np.nan])
def test_enc_bad_gain_fails(gain):
    with pytest.raises(MeasurementError, match="gain"):
        enc_electrons(1.4e-3, gain)


def test_device_terminals_of_a_flat_netlist():
    from loipix.noise import device_terminals
    text = ("* extracted\nX171 out xfb_xcore_vgf IN VSS sg13_lv_nmos w=0.15u l=10u\n"
            "Cw1 out VSS 1f\nx2 a b c d sg13_lv_pmos ad=1p\n")
    assert device_terminals(text) == {"x171": ["out", "xfb_xcore_vgf", "IN", "VSS"], "x2": ["a", "b", "c", "d"]}
