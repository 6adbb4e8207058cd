"""Threshold trim of one mismatch sample, then the same sample run at the code it was given.

The search is one transient from the operating point: a 1000 e- pulse gives the gain, then for
every code VTH falls slowly from far above OUT until HIT rises, which is the edge a rising pulse
meets, and the trim routine picks the code whose threshold lies nearest 200 e-. A check run at
that code measures the static threshold again, runs the charge sequence of the hits bench and
steps the charge in 10 e- steps for the pulse threshold. The code is then picked again with the
pulse threshold's offset from the static one, and checked again if it changed. Every run uses
the same header and seed, so they draw the same mismatch; a check run fails unless its static
threshold agrees with the search within a tenth of a step.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix.command import environment, pixel_deck, simulate  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.hits import LENGTH, charge_times, sequence_errors  # noqa: E402
from loipix.post import read_number, run_folder  # noqa: E402
from loipix.settings import read as read_settings  # noqa: E402
from loipix.spice import SimulationError  # noqa: E402
from loipix.trim import CODES, find_trip, pick_code, pulse_threshold, threshold_e  # noqa: E402
from loipix.waveform import count_hits, read_columns  # noqa: E402

SPAN = 0.045
CHARGE_E = 1000
TARGET_E = 200.0
SAME_SAMPLE_STEPS = 0.1

# search timing in s; the VTH ramp of 3.6 mV/us lags the trip by the rising delay times the
# slope, about 0.5 mV (9 e-), the same for every code and taken out by the pulse offset below
PULSE = 5e-6
FIRST_CODE = 12e-6
SLOT = 30e-6
HOLD = 3e-6
RAMP = 25e-6
EDGE = 1e-9

# check timing: static ramp, hits sequence, then the charge grid
SEQUENCE_START = SLOT
GRID_START = SEQUENCE_START + LENGTH + 2e-6
GRID_PERIOD = 4e-6
GRID_STEP_E = 10
GRID_BELOW_E = 30
GRID_ABOVE_E = 110


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def bit_levels(vdd, code):
    return {bit: vdd * ((code >> bit) & 1) for bit in range(3)}


def search_sources(vdd, nominal):
    threshold = [(0.0, nominal + SPAN)]
    bits = {bit: [(0.0, 0.0)] for bit in range(3)}
    for code in CODES:
        start = FIRST_CODE + code * SLOT
        threshold += [(start + HOLD, nominal + SPAN), (start + HOLD + RAMP, nominal - SPAN),
                      (start + SLOT - 1e-6, nominal + SPAN)]
        for bit, level in bit_levels(vdd, code).items():
            bits[bit] += [(start, bits[bit][-1][1]), (start + EDGE, level)]
    lines = [f"alter @vthreshold[pwl] = [ {pwl(threshold)} ]"]
    lines += [f"alter @vtrim{bit}[pwl] = [ {pwl(points)} ]" for bit, points in bits.items()]
    return "\n".join(lines)


def grid(static_e):
    low = max(GRID_STEP_E, GRID_STEP_E * np.floor((static_e - GRID_BELOW_E) / GRID_STEP_E))
    return np.arange(low, static_e + GRID_ABOVE_E, GRID_STEP_E)


def check_sources(vdd, nominal, code):
    threshold = [(0.0, nominal + SPAN), (HOLD, nominal + SPAN), (HOLD + RAMP, nominal - SPAN),
                 (SLOT - 1e-6, nominal)]
    lines = [f"alter @vthreshold[pwl] = [ {pwl(threshold)} ]"]
    lines += [f"alter @vtrim{bit}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]"
              for bit, level in bit_levels(vdd, code).items()]
    return "\n".join(lines)


def charge_source(charges):
    """One current source for the hits sequence and the grid, each pulse as in loipix_charge."""
    pulses = charge_times(SEQUENCE_START)
    pulses += [(charge, GRID_START + index * GRID_PERIOD) for index, charge in enumerate(charges)]
    points = [(0.0, 0.0)]
    for charge, start in pulses:
        amplitude = charge * 1.602176634e-19 / 2e-9
        points += [(start, 0.0), (start + 1e-9, amplitude), (start + 2e-9, amplitude), (start + 3e-9, 0.0)]
    return f"Isequence IN 0 PWL({pwl(points)})"


def deck(header, netlist, title, body, control):
    return pixel_deck(header, netlist, f"trim {title}", f".param code=0\n{body}", control)


def search(folder, header, netlist, vdd, nominal):
    stop = FIRST_CODE + len(CODES) * SLOT
    control = f"""{search_sources(vdd, nominal)}
save v(xpixel.out) v(hit) v(vth)
tran 20n {stop:.9g} 0 100n
meas tran out_rest avg v(xpixel.out) from={PULSE - 2e-6:.9g} to={PULSE:.9g}
meas tran out_peak max v(xpixel.out) from={PULSE:.9g} to={PULSE + 3e-6:.9g}
let gain_v_per_e = (out_peak - out_rest)/{CHARGE_E}
echo "$&gain_v_per_e" > trim_gain.txt
wrdata trim_wave.txt v(vth) v(hit)"""
    body = f"Xcharge IN loipix_charge charge_e={CHARGE_E} start={PULSE:.9g}"
    simulate(folder, "trim", deck(header, netlist, "search", body, control))
    gain = read_number(folder / "trim_gain.txt")
    time, (vth, hit) = read_columns(folder / "trim_wave.txt", ["vth", "hit"])
    trips = {}
    for code in CODES:
        start = FIRST_CODE + code * SLOT + HOLD
        ramp = (time >= start) & (time <= start + RAMP)
        trips[code] = find_trip(vth[ramp], hit[ramp], vdd / 2)
    return gain, trips


def trimmed_check(folder, header, netlist, vdd, nominal, code, charges):
    stop = GRID_START + len(charges) * GRID_PERIOD
    control = f"""{check_sources(vdd, nominal, code)}
save v(hit) v(vth)
tran 20n {stop:.9g} 0 100n
wrdata check_wave.txt v(vth) v(hit)"""
    simulate(folder, "check", deck(header, netlist, "check", charge_source(charges), control))
    time, (vth, hit) = read_columns(folder / "check_wave.txt", ["vth", "hit"])
    ramp = (time >= HOLD) & (time <= HOLD + RAMP)
    trip = find_trip(vth[ramp], hit[ramp], vdd / 2)
    errors, _tots = sequence_errors(time, hit, vdd / 2, SEQUENCE_START)
    windows = [(GRID_START + index * GRID_PERIOD, GRID_START + (index + 1) * GRID_PERIOD)
               for index in range(len(charges))]
    fired = [count > 0 for count in count_hits(time, hit, vdd / 2, windows)]
    return trip, errors, pulse_threshold(charges, fired)


def main():
    try:
        header, netlist, vdd = environment()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
    folder = run_folder()

    try:
        settings = read_settings()
        nominal = settings["vbl"] + settings["vth_offset"]
        gain, trips = search(folder, header, netlist, vdd, nominal)
        thresholds = {code: threshold_e(nominal, trip, gain) for code, trip in trips.items()}
        step_e = (thresholds[7] - thresholds[0]) / 7

        # The pulse threshold sits a little above the static one. The first check run measures
        # that offset at the code nearest by static threshold, and the code nearest 200 e- by
        # pulse threshold is checked again if it differs.
        code, _static, _residual = pick_code(thresholds, TARGET_E)
        trip, errors, pulse_e = trimmed_check(folder, header, netlist, vdd, nominal, code, grid(thresholds[code]))
        offset = pulse_e - thresholds[code]
        centred, _estimate, _residual = pick_code({each: value + offset for each, value in thresholds.items()},
                                                   TARGET_E)
        if centred != code:
            code = centred
            trip, errors, pulse_e = trimmed_check(folder, header, netlist, vdd, nominal, code,
                                                  grid(thresholds[code]))
        trimmed = thresholds[code]
        agreement = abs(trip - trips[code]) / (step_e * gain)
        if agreement > SAME_SAMPLE_STEPS:
            raise MeasurementError(f"the check run trips {agreement:.2f} steps away from the search at "
                                   f"code {code}, so it is not the same sample")
    except (MeasurementError, SimulationError, ValueError, OSError) as error:
        sys.exit(f"trim: {error}")

    for each in CODES:
        print(f"thr_code{each}_e = {thresholds[each]:.2f}")
    print(f"gain_uv_per_e = {gain * 1e6:.3f}")
    print(f"trim_step_e = {step_e:.2f}")
    print(f"thr_untrimmed_e = {np.mean([thresholds[3], thresholds[4]]):.2f}")
    print(f"thr_trimmed_e = {trimmed:.2f}")
    print(f"code = {code}")
    print(f"pulse_offset_e = {offset:.2f}")
    print(f"check_agreement_steps = {agreement:.4f}")
    print(f"errors_trimmed = {errors}")
    print(f"pulse_trimmed_e = {pulse_e:.2f}")


if __name__ == "__main__":
    main()
