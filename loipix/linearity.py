"""ToT linearity and the weak-inversion discharge law."""

import numpy as np

from loipix.errors import MeasurementError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
LAW_CHARGES = np.linspace(300.0, 3000.0, 10)


def linearity_pct(charges, tots):
    """Largest deviation from the least-squares line, in percent of the ToT at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    tots = np.asarray(tots, dtype=float)
    if charges.ndim != 1 or charges.shape != tots.shape:
        raise MeasurementError(f"charges and ToT differ in shape: {charges.shape} and {tots.shape}")
    if len(charges) < 3:
        raise MeasurementError(f"linearity needs at least 3 points, got {len(charges)}")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(tots))):
        raise MeasurementError("charges or ToT hold non-finite values")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("charges must be increasing")
    if np.any(tots <= 0):
        raise MeasurementError("every ToT must be positive")

    slope, offset = np.polyfit(charges, tots, 1)
    deviation = np.max(np.abs(tots - (slope * charges + offset)))
    return float(100.0 * deviation / tots[-1])


def discharge_tot(v0, vt, isat, cf, ut):
    """Time for Cf to fall from v0 to vt above the baseline through a weak-inversion device.

    Far above the baseline the device sinks isat, and near it the current falls as
    1 - exp(-v/ut). Leakage is either zero or already taken off isat.
    """
    v0 = np.asarray(v0, dtype=float)
    vt = np.asarray(vt, dtype=float)
    if isat <= 0 or cf <= 0 or ut <= 0:
        raise MeasurementError(f"isat, cf and ut must be positive, got {isat!r}, {cf!r}, {ut!r}")
    if np.any(vt <= 0) or np.any(v0 < vt):
        raise MeasurementError("the law needs 0 < vt <= v0")

    # 1 - exp(-v/ut) taken with expm1 so that small thresholds keep their digits
    recovery = np.log(np.expm1(-v0 / ut) / np.expm1(-vt / ut))
    tot = cf / isat * (v0 - vt + ut * recovery)
    return float(tot) if tot.ndim == 0 else tot


def law_linearity_pct(gain_v_per_e, threshold_e, temp_c, charges=LAW_CHARGES):
    """Linearity of the discharge law alone; isat and cf only scale ToT and cancel."""
    if gain_v_per_e <= 0 or threshold_e <= 0:
        raise MeasurementError("gain and threshold must be positive")
    ut = BOLTZMANN * (temp_c + 273.15) / ELECTRON
    charges = np.asarray(charges, dtype=float)
    tots = discharge_tot(gain_v_per_e * charges, gain_v_per_e * threshold_e, 1.0, 1.0, ut)
    return linearity_pct(charges, tots)
