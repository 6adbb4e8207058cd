"""Behavioural model of one pixel: charge gain, noise, baseline, discharge and discriminator."""

import functools
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from loipix.errors import MeasurementError
from loipix.files import read_json
from loipix.linearity import BOLTZMANN, ELECTRON, discharge_tot


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each measured by a short simulation of that corner."""

    corner: str
    temp_c: float
    ileak_a: float          # sensor leakage during the runs
    cf_f: float             # OUT to IN capacitance, from the pixel's transimpedance at 20 kHz
    isat_a: float           # Mf's saturation current, from the feedback block
    gain_v_per_e: float     # OUT peak over charge at the reference pulse
    reference_e: float      # charge of that pulse
    small_gain_v_per_e: float   # the same for a pulse near the threshold
    small_e: float
    peak_s: float           # charge to OUT peak
    rise_tau_s: float       # single-pole fit of OUT's rise, 10 to 90 %
    baseline_v: float       # OUT at rest
    threshold_v: float      # OUT over BL at which HIT rises, nominal threshold current
    hysteresis_v: float     # HIT falls this much lower
    delay_rise_s: float     # OUT crossing to HIT rising
    delay_fall_s: float     # OUT crossing back to HIT falling
    noise_v: float          # rms output noise, 1 kHz to 100 MHz
    disc_noise_v: float     # the same through the discriminator's bandwidth
    nu0_hz: float           # upward zero crossings of that noise through the discriminator

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise MeasurementError(f"corner must be a name, got {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"{field.name} is {value!r}, not a finite number")
        positive = ["cf_f", "isat_a", "gain_v_per_e", "reference_e", "small_gain_v_per_e", "small_e",
                    "peak_s", "rise_tau_s", "threshold_v", "noise_v", "disc_noise_v", "nu0_hz"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise MeasurementError(f"{name} must be positive, got {getattr(self, name)!r}")
        if not 0 <= self.ileak_a < self.isat_a:
            raise MeasurementError(f"leakage {self.ileak_a!r} A must lie between 0 and Isat {self.isat_a!r} A")
        if not 0 <= self.hysteresis_v < self.threshold_v:
            raise MeasurementError(f"hysteresis {self.hysteresis_v!r} V must lie between 0 and the threshold")
        if not self.small_e < self.reference_e:
            raise MeasurementError("the small pulse must carry less charge than the reference pulse")
        if not 0 < lost_share(self, self.gain_v_per_e) < lost_share(self, self.small_gain_v_per_e) < 1:
            raise MeasurementError("the share of charge lost before the peak must fall from the small pulse "
                                   "to the reference pulse")
        loss_law(self)


def solve(increasing, target, low, high, steps):
    """Where an increasing function reaches target between low and high, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if increasing(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


# charge amplifier

def ideal_step_v(p, charge_e):
    """OUT step with all the charge on Cf."""
    return ELECTRON * np.asarray(charge_e, dtype=float) / p.cf_f


def lost_share(p, gain_v_per_e):
    """Share of a measured pulse's charge that its peak does not show."""
    return 1.0 - p.cf_f * gain_v_per_e / ELECTRON


@functools.cache
def loss_law(p):
    """Full loss and small-signal share of loss_e, through both measured pulses.

    A small pulse loses a fixed share of its charge through Mf's channel resistance, and a
    large one a fixed charge at Isat, so loss_e = full (1 - exp(-share Q / full)). For a
    trial full, the small pulse fixes the share, and full is moved until the reference pulse
    loses what it did.
    """
    small = lost_share(p, p.small_gain_v_per_e) * p.small_e
    reference = lost_share(p, p.gain_v_per_e) * p.reference_e
    if not small < reference:
        raise MeasurementError("the reference pulse must lose more charge than the small one")
    ratio = p.reference_e / p.small_e

    def reference_loss(full):
        return full * -math.expm1(ratio * math.log1p(-small / full))

    low, high = small * (1 + 1e-12), 1e6 * reference
    if not reference_loss(low) < reference < reference_loss(high):
        raise MeasurementError("no loss law passes through both measured pulses")
    full = solve(reference_loss, reference, low, high, 200)
    return full, -full / p.small_e * math.log1p(-small / full)


def loss_e(p, charge_e):
    """Charge that Mf takes off Cf before OUT peaks."""
    full, share = loss_law(p)
    return full * -np.expm1(-share * np.asarray(charge_e, dtype=float) / full)


def pulse_threshold_e(p):
    """Smallest charge whose peak reaches the threshold."""
    return solve(lambda charge: peak_v(p, charge), p.threshold_v, 0.0, 1e5, 100)


def peak_v(p, charge_e):
    """OUT peak over its rest level."""
    charge_e = np.asarray(charge_e, dtype=float)
    return np.maximum(ideal_step_v(p, charge_e - loss_e(p, charge_e)), 0.0)


def enc_e(p):
    return p.noise_v / p.gain_v_per_e


def threshold_e(p):
    """Static threshold in electrons, by the reference pulse's gain as the trim search counts it."""
    return p.threshold_v / p.gain_v_per_e


# baseline

def mf_drop_v(p, ileak_a):
    """OUT over IN when Mf carries the leakage in weak inversion."""
    ileak_a = np.asarray(ileak_a, dtype=float)
    if np.any(ileak_a < 0) or np.any(ileak_a >= p.isat_a):
        raise MeasurementError("leakage must lie between 0 and Isat")
    return -thermal_voltage(p.temp_c) * np.log1p(-ileak_a / p.isat_a)


def baseline_v(p, ileak_a):
    """OUT at rest with another leakage current, same corner."""
    return p.baseline_v + mf_drop_v(p, ileak_a) - mf_drop_v(p, p.ileak_a)


# time over threshold

def crossing_s(p, charge_e):
    """Time from the charge until OUT crosses the threshold, on a single-pole rise to the peak."""
    top = peak_v(p, charge_e)
    with np.errstate(divide="ignore", invalid="ignore"):
        time = p.rise_tau_s * np.log(top / (top - p.threshold_v))
    return np.where(top > p.threshold_v, time, np.inf)


def tot_s(p, charge_e):
    """Time over threshold; zero where the pulse stays under the threshold.

    OUT falls from its peak to the release level (threshold less hysteresis) by the
    weak-inversion discharge law with Isat less the leakage, which already sets the baseline.
    """
    charge_e = np.asarray(charge_e, dtype=float)
    top = peak_v(p, charge_e)
    release = p.threshold_v - p.hysteresis_v
    fired = top > p.threshold_v
    ut = thermal_voltage(p.temp_c)
    fall = discharge_tot(np.where(fired, top, p.threshold_v), release, p.isat_a - p.ileak_a, p.cf_f, ut)
    before_peak = np.maximum(p.peak_s - np.where(fired, crossing_s(p, charge_e), p.peak_s), 0.0)
    tot = before_peak + fall + p.delay_fall_s - p.delay_rise_s
    result = np.where(fired, np.maximum(tot, 0.0), 0.0)
    return float(result) if result.ndim == 0 else result


def toa_s(p, charge_e):
    return crossing_s(p, charge_e) + p.delay_rise_s


# hits with noise

def hit_probability(threshold, noise, charge):
    """Share of pulses that fire, for Gaussian noise of rms noise about the threshold (same unit)."""
    if not np.isfinite(noise) or noise <= 0:
        raise MeasurementError(f"noise must be positive, got {noise!r}")
    charge = np.asarray(charge, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    erf = np.vectorize(math.erf, otypes=[float])
    return 0.5 * (1.0 + erf((charge - threshold) / (math.sqrt(2.0) * noise)))


def spectral_moment(frequency, density, order, transfer=None):
    """m_k, the integral of f^k |H|^2 S df for a density in unit/sqrt(Hz), by trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    transfer = np.ones_like(density) if transfer is None else np.asarray(transfer, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != density.shape \
            or transfer.shape != density.shape:
        raise MeasurementError(f"frequency, density and transfer must be one row each of two points or more, "
                               f"got {frequency.shape}, {density.shape} and {transfer.shape}")
    for name, values in (("frequency", frequency), ("density", density), ("transfer", transfer)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"{name} holds negative or non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be increasing")
    power = (transfer * density) ** 2
    return float(np.trapezoid(frequency ** order * power, frequency))


def zero_crossing_rate_hz(frequency, density, transfer=None):
    """Rice's nu0 = sqrt(m2/m0), the rate of upward zero crossings of Gaussian noise."""
    m0 = spectral_moment(frequency, density, 0, transfer)
    m2 = spectral_moment(frequency, density, 2, transfer)
    if m0 <= 0:
        raise MeasurementError("the spectrum holds no noise power")
    return math.sqrt(m2 / m0)


def noise_hit_rate_hz(threshold, enc, nu0_hz):
    """Rice's rate of noise hits, nu0 exp(-Qth^2 / (2 ENC^2)), with threshold and ENC in one unit."""
    if not np.isfinite(enc) or enc <= 0:
        raise MeasurementError(f"ENC must be positive, got {enc!r}")
    if not np.isfinite(nu0_hz) or nu0_hz < 0:
        raise MeasurementError(f"nu0 must be a non-negative rate, got {nu0_hz!r} Hz")
    threshold = np.asarray(threshold, dtype=float)
    if not np.all(np.isfinite(threshold)):
        raise MeasurementError("threshold holds non-finite values")
    rate = nu0_hz * np.exp(-threshold ** 2 / (2.0 * enc ** 2))
    return float(rate) if rate.ndim == 0 else rate


def discriminator_pole_hz(delay_rise_s):
    """The discriminator taken as one pole, whose lag behind a ramp is its rising delay."""
    if not np.isfinite(delay_rise_s) or delay_rise_s <= 0:
        raise MeasurementError(f"the rising delay must be positive, got {delay_rise_s!r} s")
    return 1.0 / (2.0 * math.pi * delay_rise_s)


def single_pole(frequency, pole_hz):
    """|H| of one pole."""
    return 1.0 / np.sqrt(1.0 + (np.asarray(frequency, dtype=float) / pole_hz) ** 2)


def discriminator_noise(frequency, density, delay_rise_s):
    """Rms and nu0 of OUT's noise as the discriminator sees it, through its one pole."""
    transfer = single_pole(frequency, discriminator_pole_hz(delay_rise_s))
    return math.sqrt(spectral_moment(frequency, density, 0, transfer)), \
        zero_crossing_rate_hz(frequency, density, transfer)


def disc_enc_e(p):
    """ENC through the discriminator's bandwidth, the noise that sets the noise-hit rate."""
    return p.disc_noise_v / p.gain_v_per_e


def noise_hit_hz(p):
    """Noise hits a second of the pixel at its own static threshold."""
    return noise_hit_rate_hz(threshold_e(p), disc_enc_e(p), p.nu0_hz)


# parameter files

def save(path, p, source):
    """Write parameters as JSON with a line naming the run that measured them."""
    Path(path).write_text(json.dumps({"source": source, "parameters": asdict(p)}, indent=1) + "\n")


def load(path):
    """Parameters from a file that save wrote; anything missing, extra or not a number fails."""
    data = read_json(path, "parameter file")
    if not isinstance(data.get("parameters"), dict):
        raise MeasurementError(f"{path}: no parameters")
    values = data["parameters"]
    names = {field.name for field in fields(Parameters)}
    missing, extra = names - values.keys(), values.keys() - names
    if missing or extra:
        raise MeasurementError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    return Parameters(**values)
