"""Seeded noise sources for pixel transients, sized from the pixel's own .noise run.

ngspice's devices are silent in a transient, so the noise is put back as two white currents:
one into IN for the parallel part (Mf and the leakage's shot noise) and one into VBL for the
series part (everything else, which reaches OUT through the amplifier's noise gain). Each is a
trrandom source that holds a gaussian value for one step, so its one-sided density is
2 sigma^2 step sinc^2(pi f step). Each source is sized so that the variance it gives at OUT,
as a window of the run sees it, equals the variance of its part in the .noise integral.
"""

import numpy as np

from loipix.errors import MeasurementError
from loipix.noise import integrate

BAND = (1e3, 100e6)


def held(frequency, step):
    """Power shape of a value held for one step, sinc^2(pi f step)."""
    return np.sinc(frequency * step) ** 2


def window_variance(frequency, density_squared, step, window):
    """Variance over a window of length `window` of a process with this one-sided density.

    The hold of the source rolls the density off as sinc^2(pi f step), and a window of the run
    misses what changes little within it, 1 - sinc^2(pi f window) in power.
    """
    weight = held(frequency, step) * (1 - held(frequency, window))
    return integrate(frequency, np.sqrt(density_squared * weight), *BAND) ** 2


def source_sigma(frequency, output_share, transfer, step, window):
    """Sigma in A of a trrandom current whose output noise matches one part of the .noise run.

    output_share is that part's output density in V/sqrt(Hz), transfer the magnitude in V/A
    from the source's node to OUT. The .noise variance is taken over the whole band, the
    source's over what the window sees, so that the run prints the .noise figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_share = np.asarray(output_share, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if not frequency.shape == output_share.shape == transfer.shape:
        raise MeasurementError("frequency, output density and transfer differ in shape")
    if not (step > 0 and window > step):
        raise MeasurementError(f"a step of {step:g} s and a window of {window:g} s do not make a run")
    if np.any(transfer <= 0) or not np.all(np.isfinite(transfer)):
        raise MeasurementError("the transfer to OUT must be positive and finite")
    target = integrate(frequency, output_share, *BAND) ** 2
    unit = window_variance(frequency, transfer ** 2, step, window)
    if unit <= 0:
        raise MeasurementError("the source would not reach OUT within the band")
    density = target / unit
    return float(np.sqrt(density / (2 * step)))


def split(names, values, parallel):
    """Frequency, whole output density and the parallel part's density from a noise1 plot.

    parallel lists the device totals (onoise_ names) that count as parallel noise at IN.
    """
    index = {name: number for number, name in enumerate(names)}
    for needed in ["frequency", "onoise_spectrum", *parallel]:
        if needed not in index:
            raise MeasurementError(f"the noise plot has no vector {needed}")
    frequency = values[:, index["frequency"]]
    whole = values[:, index["onoise_spectrum"]]
    part = np.sqrt(sum(values[:, index[name]] ** 2 for name in parallel))
    if np.any(part > whole * (1 + 1e-6)):
        raise MeasurementError("the parallel noise exceeds the whole output noise")
    return frequency, whole, part


def rms_over(time, signal, windows):
    """Rms about the mean, pooled over windows, of a trace sampled at uneven times."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    total, length = 0.0, 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 100:
            raise MeasurementError(f"the window {start:g} to {stop:g} s holds too few points")
        t, s = time[inside], signal[inside]
        span = t[-1] - t[0]
        mean = np.trapezoid(s, t) / span
        total += np.trapezoid((s - mean) ** 2, t)
        length += span
    return float(np.sqrt(total / length))
