"""Static threshold from a ramp of OUT over BL, and the choice of trim code."""

import numpy as np

from loipix.errors import MeasurementError

CODES = range(8)


def find_trip(out, bl, hit, level):
    """OUT - BL at the first rising HIT edge of a sweep in which OUT rises over BL.

    The samples are in time order. HIT must be low at the start, and the trip is the first
    rising crossing of level, interpolated linearly, which is the edge a rising pulse meets.
    A later falling edge (the release of the hysteresis) is ignored.
    """
    out = np.asarray(out, dtype=float)
    bl = np.asarray(bl, dtype=float)
    hit = np.asarray(hit, dtype=float)
    if out.ndim != 1 or out.shape != bl.shape or out.shape != hit.shape:
        raise MeasurementError(f"OUT, BL and HIT differ in shape: {out.shape}, {bl.shape} and {hit.shape}")
    if len(out) < 2:
        raise MeasurementError("a sweep needs at least two points")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(bl)) and np.all(np.isfinite(hit))):
        raise MeasurementError("sweep holds non-finite values")

    difference = out - bl
    if difference.max() <= difference[0]:
        raise MeasurementError("OUT never rises over its starting distance from BL")
    if hit[0] >= level:
        raise MeasurementError(f"HIT is already high at the start of the sweep (OUT - BL = {difference[0] * 1e3:.2f} mV)")

    high = hit >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if len(rising) == 0:
        raise MeasurementError(f"HIT never rises between OUT - BL = {difference[0] * 1e3:.2f} "
                               f"and {difference.max() * 1e3:.2f} mV")
    index = rising[0]
    fraction = (level - hit[index]) / (hit[index + 1] - hit[index])
    return float(difference[index] + fraction * (difference[index + 1] - difference[index]))


def threshold_e(trip, gain_v_per_e):
    """Threshold in electrons from OUT - BL at the trip; a trip below BL is a negative threshold."""
    if not np.isfinite(gain_v_per_e) or gain_v_per_e <= 0:
        raise MeasurementError(f"gain must be positive, got {gain_v_per_e!r} V/e-")
    if not np.isfinite(trip):
        raise MeasurementError(f"trip is {trip!r} V")
    return float(trip / gain_v_per_e)


def pick_code(thresholds_by_code, target=200.0):
    """Code whose threshold lies nearest target, as (code, threshold, threshold - target).

    A sample whose best code still misses keeps its full residual. Of two codes equally
    near, the lower one wins, so the answer never depends on the order of the dict.
    """
    if not thresholds_by_code:
        raise MeasurementError("no thresholds to pick a code from")
    for code, threshold in thresholds_by_code.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise MeasurementError(f"trim code {code!r} is not an integer from 0 to 7")
        if not isinstance(threshold, (int, float, np.number)) or not np.isfinite(threshold):
            raise MeasurementError(f"threshold at code {code} is {threshold!r}")
    if not np.isfinite(target):
        raise MeasurementError(f"target is {target!r}")

    code = min(sorted(thresholds_by_code), key=lambda key: abs(thresholds_by_code[key] - target))
    threshold = float(thresholds_by_code[code])
    return int(code), threshold, threshold - target


def dispersion(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError("dispersion needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold non-finite entries")
    return float(np.std(values, ddof=1))


def pulse_threshold(charges, fired):
    """Smallest charge that fires, as the midpoint between the grid points either side of it.

    The charges must rise by a constant step. A grid whose ends do not bracket the threshold,
    or where a charge fires and a larger one then does not, is an error.
    """
    charges = np.asarray(charges, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    if charges.ndim != 1 or charges.shape != fired.shape or len(charges) < 2:
        raise MeasurementError("the charge grid and its results differ in shape or hold under two points")
    if not np.all(np.isfinite(charges)) or not np.all(np.diff(charges) > 0):
        raise MeasurementError("the charge grid must rise")
    if fired[0]:
        raise MeasurementError(f"the smallest charge of the grid, {charges[0]:g} e-, already fires")
    if not fired[-1]:
        raise MeasurementError(f"no charge of the grid fires, up to {charges[-1]:g} e-")
    first = int(np.argmax(fired))
    if not np.all(fired[first:]):
        raise MeasurementError(f"{charges[first]:g} e- fires but a larger charge does not")
    return float((charges[first - 1] + charges[first]) / 2)
