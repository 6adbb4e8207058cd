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


def read_raw(path):
    """Names and values of an ngspice ASCII raw file of one real plot, as (names, array)."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:first]):
        raise MeasurementError(f"{path}: complex plots are not read")
    names = [line.split()[1] for line in lines[first:first + count]]
    try:
        tokens = np.array(" ".join(lines[start:]).split(), dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: the values hold a word that is not a number") from None
    if tokens.size != points * (count + 1):
        raise MeasurementError(f"{path}: {tokens.size} values, expected {points * (count + 1)}")
    return names, tokens.reshape(points, count + 1)[:, 1:]


def budget(names, values, f_low=1e3, f_high=100e6):
    """Each device's share of the output noise power over the band, largest first.

    A device total is an onoise_ vector that is not a part (NAME_suffix) of another one. The
    totals must add up to onoise_spectrum within 1 %, or the split is not trusted.
    """
    index = {name: number for number, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in index:
            raise MeasurementError(f"the noise plot has no vector {needed}")
    frequency = values[:, index["frequency"]]
    candidates = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in candidates
              if not any(name.startswith(other + "_") for other in candidates if other != name)]
    power = {name: integrate(frequency, values[:, index[name]], f_low, f_high) ** 2 for name in totals}
    whole = integrate(frequency, values[:, index["onoise_spectrum"]], f_low, f_high) ** 2
    if whole <= 0 or abs(sum(power.values()) / whole - 1) > 0.01:
        raise MeasurementError(f"device noise adds up to {sum(power.values()):.4g} V2, "
                               f"the output spectrum to {whole:.4g} V2")
    shares = sorted(((value / whole, name) for name, value in power.items()), reverse=True)
    return [(name, share) for share, name in shares]


def device_terminals(text):
    """Instance name (lower case) -> its nets, for the instances of an extracted netlist."""
    terminals = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            terminals[words[0].lower()] = nets
    return terminals
