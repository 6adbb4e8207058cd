"""S-curves: the share of injections that fire against the injected charge, and their fit."""

import math

import numpy as np

from loipix.errors import MeasurementError
from loipix.model import hit_probability

# the 16 and 84 % points lie one noise sigma either side of the threshold
LOW = 0.5 * (1.0 + math.erf(-1.0 / math.sqrt(2.0)))
HIGH = 1.0 - LOW
ITERATIONS = 50


class NoTransition(MeasurementError):
    """The curve does not go from under 16 % to over 84 % inside the charge range."""


def share(charges, threshold, noise):
    return hit_probability(threshold, noise, charges)


def draw_counts(generator, charges, threshold, noise, injections):
    """Hits out of injections at each charge, drawn from a numpy Generator."""
    return generator.binomial(injections, share(charges, threshold, noise))


def crossing(charges, fractions, level):
    """Charge at which the curve first reaches level, between the grid points either side."""
    index = int(np.argmax(fractions >= level))
    low, high = fractions[index - 1], fractions[index]
    return charges[index - 1] + (level - low) / (high - low) * (charges[index] - charges[index - 1])


def checked(charges, counts, injections):
    charges = np.asarray(charges, dtype=float)
    counts = np.asarray(counts, dtype=float)
    injections = np.asarray(injections, dtype=float)
    if charges.ndim != 1 or charges.shape != counts.shape or len(charges) < 4:
        raise MeasurementError(f"charges and counts differ in shape or hold under four points: "
                               f"{charges.shape} and {counts.shape}")
    if injections.ndim != 0 and injections.shape != counts.shape:
        raise MeasurementError(f"injections differ in shape from the counts: {injections.shape}")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(counts)) and np.all(np.isfinite(injections))):
        raise MeasurementError("charges or counts hold non-finite values")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("charges must rise")
    if np.any(injections <= 0):
        raise MeasurementError("every charge needs at least one injection")
    if np.any(counts < 0) or np.any(counts > injections):
        raise MeasurementError("counts must lie between zero and the number of injections")
    return charges, counts / injections


def fit(charges, counts, injections):
    """Threshold and noise (unit of charges) by Gauss-Newton least squares on the hit fractions.

    The start is the 50 % crossing and half the 16 to 84 % width. The curve must rise from
    below 16 % to above 84 % inside the charge range.
    """
    charges, fractions = checked(charges, counts, injections)
    if fractions[0] > fractions[-1]:
        raise MeasurementError("the s-curve falls with charge")
    if fractions[0] > LOW or fractions[-1] < HIGH:
        raise NoTransition(f"no full transition between {charges[0]:g} and {charges[-1]:g}: "
                           f"{fractions[0]:.0%} to {fractions[-1]:.0%}")

    threshold = crossing(charges, fractions, 0.5)
    step = np.min(np.diff(charges))
    noise = max((crossing(charges, fractions, HIGH) - crossing(charges, fractions, LOW)) / 2, step / 2)

    # Gauss-Newton; a step that does not lower the sum of squares is halved
    residual = fractions - share(charges, threshold, noise)
    for _ in range(ITERATIONS):
        z = (charges - threshold) / noise
        density = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi) / noise
        jacobian = np.column_stack((-density, -density * z))
        change = np.linalg.lstsq(jacobian, residual, rcond=None)[0]
        if np.all(np.abs(change) < 1e-6 * noise):
            return float(threshold), float(noise)

        scale = 1.0
        while True:
            trial = (threshold + scale * change[0], noise + scale * change[1])
            if trial[1] > 0:
                trial_residual = fractions - share(charges, *trial)
                if trial_residual @ trial_residual <= residual @ residual:
                    break
            scale /= 2
            if scale < 1e-6:
                return float(threshold), float(noise)
        threshold, noise = trial
        residual = trial_residual
    raise MeasurementError(f"the s-curve fit does not converge near {threshold:g}, noise {noise:g}")
