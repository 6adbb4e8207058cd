"""Integrated output noise and ENC."""

import numpy as np

from loipix.errors import MeasurementError

# ngspice steps a decade sweep by repeated multiplication, so the last point can land a
# few ulps short of the stop frequency. Such an end point still counts as covering the band.
COVER_TOLERANCE = 1e-6


def _power_law_area(f0, f1, s0, s1):
    """Area under s between f0 and f1, taking s as a straight line in log-log axes."""
    trapezoid = 0.5 * (s0 + s1) * (f1 - f0)
    positive = (s0 > 0) & (s1 > 0)
    safe0 = np.where(positive, s0, 1.0)
    safe1 = np.where(positive, s1, 1.0)
    ratio = f1 / f0
    slope = np.log(safe1 / safe0) / np.log(ratio)
    exponent = slope + 1.0
    inverse_f = np.abs(exponent) < 1e-9
    safe_exponent = np.where(inverse_f, 1.0, exponent)
    power = np.where(inverse_f, safe0 * f0 * np.log(ratio),
                     safe0 * f0 * np.expm1(safe_exponent * np.log(ratio)) / safe_exponent)
    return np.where(positive, power, trapezoid)


def _log_interpolate(f, freq, power):
    index = np.searchsorted(freq, f) - 1
    index = int(np.clip(index, 0, len(freq) - 2))
    f0, f1 = freq[index], freq[index + 1]
    s0, s1 = power[index], power[index + 1]
    if s0 > 0 and s1 > 0:
        return s0 * (s1 / s0) ** (np.log(f / f0) / np.log(f1 / f0))
    return s0 + (s1 - s0) * (f - f0) / (f1 - f0)


def integrate(freq, density, f_low=1e3, f_high=100e6):
    """Rms in volts of a noise density in V/sqrt(Hz) over [f_low, f_high].

    The density squared is integrated between the simulated points as a power law on
    each interval (a trapezoid in log-log axes), which is exact for white and 1/f noise
    and does not overweight the top of each interval of a log-spaced sweep. The band
    edges are interpolated the same way.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise MeasurementError(f"frequency and density differ in shape: {freq.shape} and {density.shape}")
    if len(freq) < 2:
        raise MeasurementError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum holds non-finite values")
    if np.any(density < 0):
        raise MeasurementError("spectrum holds negative densities")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if not 0 < f_low < f_high:
        raise MeasurementError(f"band {f_low:g} to {f_high:g} Hz is empty")
    if freq[0] > f_low * (1 + COVER_TOLERANCE) or freq[-1] < f_high * (1 - COVER_TOLERANCE):
        raise MeasurementError(f"spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                               f"{f_low:g} to {f_high:g} Hz")

    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])
    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(([_log_interpolate(f_low, freq, power)], power[inside],
                                 [_log_interpolate(f_high, freq, power)]))
    area = _power_law_area(band_freq[:-1], band_freq[1:], band_power[:-1], band_power[1:])
    return float(np.sqrt(np.sum(area)))


def enc_electrons(rms_volts, gain_volts_per_electron):
    """Equivalent noise charge in electrons rms."""
    if not np.isfinite(gain_volts_per_electron) or gain_volts_per_electron <= 0:
        raise MeasurementError(f"gain must be positive, got {gain_volts_per_electron!r} V/e-")
    if not np.isfinite(rms_volts) or rms_volts < 0:
        raise MeasurementError(f"rms noise must be a non-negative number, got {rms_volts!r} V")
    return float(rms_volts / gain_volts_per_electron)
