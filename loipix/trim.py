"""Threshold from a DC sweep of VTH, and the choice of trim code."""

import numpy as np

from loipix.errors import MeasurementError

CODES = range(8)


def find_trip(vth, hit, level):
    """VTH at which HIT first rises in a downward sweep of VTH, with OUT at rest.

    The sweep starts with VTH well above OUT (HIT low) and goes down until HIT is high.
    The trip is the first rising crossing of level in sweep order, which is the edge that
    a rising pulse meets. The release point of the hysteresis, seen only if the sweep
    comes back up, is ignored. Arrays listed from the low end of VTH (ascending) are
    taken as a downward sweep and reversed.
    """
    vth = np.asarray(vth, dtype=float)
    hit = np.asarray(hit, dtype=float)
    if vth.ndim != 1 or vth.shape != hit.shape:
        raise MeasurementError(f"VTH and HIT differ in shape: {vth.shape} and {hit.shape}")
    if len(vth) < 2:
        raise MeasurementError("a sweep needs at least two points")
    if not (np.all(np.isfinite(vth)) and np.all(np.isfinite(hit))):
        raise MeasurementError("sweep holds non-finite values")

    if np.all(np.diff(vth) > 0):
        vth, hit = vth[::-1], hit[::-1]
    if vth[1] >= vth[0]:
        raise MeasurementError("sweep must start at its highest VTH and go down")
    if hit[0] >= level:
        raise MeasurementError(f"HIT is already high at the start of the sweep (VTH = {vth[0]:g} V)")

    high = hit >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if len(rising) == 0:
        raise MeasurementError(f"HIT never rises between VTH = {vth[0]:g} and {vth.min():g} V")
    index = rising[0]
    fraction = (level - hit[index]) / (hit[index + 1] - hit[index])
    return float(vth[index] + fraction * (vth[index + 1] - vth[index]))


def threshold_e(vth_nominal, vth_trip, gain_v_per_e):
    """Threshold in electrons; a trip below the nominal VTH means a higher threshold."""
    if not np.isfinite(gain_v_per_e) or gain_v_per_e <= 0:
        raise MeasurementError(f"gain must be positive, got {gain_v_per_e!r} V/e-")
    return float((vth_nominal - vth_trip) / gain_v_per_e)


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
