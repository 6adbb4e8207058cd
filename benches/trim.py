"""Threshold trim of one mismatch sample, then the same sample checked at the code it was given."""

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

CHARGE_E = 1000
TARGET_E = 200.0
SAME_SAMPLE_STEPS = 0.1
ELECTRON = 1.602176634e-19

# One slot of the static ramp. VBL drops from the top of the previous slot while the code
# changes, then rises at 2 mV/us, so OUT - BL runs from about -40 mV to +48 mV, past the
# -25 to +45 mV that codes 0 and 7 of a 3-sigma sample need. A steeper ramp would add its
# slope times the discriminator delay to every trip.
DEPTH = 0.040
HEIGHT = 0.048
SLOPE = 2e3
FALL = 4e-6
RISE = (DEPTH + HEIGHT) / SLOPE
SLOT = FALL + RISE
EDGE = 1e-9

# search
PULSE = 5e-6
FIRST_CODE = 12e-6
SEARCH_END = FIRST_CODE + len(CODES) * SLOT + FALL

# Check: the charge grid comes first, while BL still sits where the operating point left it.
# A ramp or a large charge lifts BL by a few mV, and it takes a few hundred us to settle. The
# grid runs from 20 e- under the static threshold less OUT - BL at rest to 110 e- over it,
# since on the extracted pixel a sample's pulse threshold lies 0 to 60 e- above its static one. Each grid pulse below
# threshold lifts BL by about 0.1 mV (2 e-), so every grid charge is taken less the lift of
# BL against OUT since the first one.
GRID_START = 2e-6
GRID_PERIOD = 4e-6
GRID_STEP_E = 10
GRID_BELOW_E = 20
GRID_COUNT = 14
RAMP_START = GRID_START + GRID_COUNT * GRID_PERIOD
SEQUENCE_START = RAMP_START + SLOT + FALL + 2e-6
CHECK_END = SEQUENCE_START + LENGTH

# The truncation error keeps the steps at a few ns at every edge and pulse, so a long step
# limit only thins the quiet stretches. Against 200 ns it moves no trip by 0.01 e-.
MAX_STEP = 1e-6


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def ramp(start, rest):
    """VBL from the top of a ramp at start down to the bottom and up again."""
    return [(start + FALL, rest - DEPTH), (start + SLOT, rest + HEIGHT)]


def rise_window(start):
    return start + FALL, start + SLOT


def search_sources(vdd, rest):
    baseline = [(0.0, rest), (FIRST_CODE, rest)]
    bits = {bit: [(0.0, 0.0)] for bit in range(3)}
    for code in CODES:
        start = FIRST_CODE + code * SLOT
        baseline += ramp(start, rest)
        for bit in bits:
            level = vdd * ((code >> bit) & 1)
            bits[bit] += [(start + FALL / 2, bits[bit][-1][1]), (start + FALL / 2 + EDGE, level)]
    baseline.append((SEARCH_END, rest))
    lines = [f"alter @vbaseline[pwl] = [ {pwl(baseline)} ]"]
    lines += [f"alter @vtrim{bit}[pwl] = [ {pwl(points)} ]" for bit, points in bits.items()]
    return lines


def charge_pulses(pulses):
    points = [(0.0, 0.0)]
    for amplitude, start in pulses:
        points += [(start, 0.0), (start + 1e-9, amplitude), (start + 2e-9, amplitude), (start + 3e-9, 0.0)]
    return points


def charge_pwl(pulses):
    return pwl(charge_pulses([(charge * ELECTRON / 2e-9, start) for charge, start in pulses]))


def grid_windows():
    return [(GRID_START + index * GRID_PERIOD, GRID_START + (index + 1) * GRID_PERIOD) for index in range(GRID_COUNT)]


def pick(name, distances):
    """Control lines that set the shell variable name to the code of the smallest distance, the
    lower code on a tie."""
    lines = [f"set {name} = 0", f"let distance = {distances(0)}"]
    for code in CODES[1:]:
        lines += [f"if {distances(code)} < distance", f"  set {name} = {code}", f"  let distance = {distances(code)}", "end"]
    return lines


def check(number, code, vdd, rest, half):
    """Control lines of a check run at the code held in the shell variable code."""
    lines = ["reset"]
    for each in CODES:
        lines += [f"if ${code} = {each}", f"  set static_e = $thr_{each}", "end"]
    lines += [f"let grid_low = max({GRID_STEP_E}, "
              f"{GRID_STEP_E}*floor(($static_e - $rest_e - {GRID_BELOW_E})/{GRID_STEP_E}))",
              'set grid_low = "$&grid_low"',
              f'echo "${code} $grid_low" > trim_check{number}.txt']
    for bit in range(3):
        lines += [f"let level = {vdd}*(floor(${code}/{1 << bit}) - 2*floor(${code}/{2 << bit}))",
                  f"alter @vtrim{bit}[pwl] = [ 0 $&level 1 $&level ]"]
    points = [(0.0, "0")]
    for index, (start, _end) in enumerate(grid_windows()):
        lines.append(f"let amplitude{index} = ($grid_low + {index * GRID_STEP_E})*{ELECTRON}/2e-9")
        amplitude = f"$&amplitude{index}"
        points += [(start, "0"), (start + 1e-9, amplitude), (start + 2e-9, amplitude), (start + 3e-9, "0")]
    baseline = [(0.0, rest), (RAMP_START, rest)] + ramp(RAMP_START, rest) + [(RAMP_START + SLOT + FALL, rest)]
    lines += ["alter @igrid[pwl] = [ " + " ".join(f"{time:.9g} {value}" for time, value in points) + " ]",
              f"alter @isequence[pwl] = [ {charge_pwl(charge_times(SEQUENCE_START))} ]",
              f"alter @vbaseline[pwl] = [ {pwl(baseline)} ]",
              f"tran 20n {CHECK_END:.9g} 0 {MAX_STEP:.9g}",
              f"wrdata trim_check{number}_wave.txt v(xpixel.out) v(xpixel.bl) v(hit)"]
    if number == 1:
        lines += grid_lifts()
        lines.append(f"let pulse_e = $grid_low + {GRID_COUNT * GRID_STEP_E}")
        for index, (start, end) in reversed(list(enumerate(grid_windows()))):
            charge = f"($grid_low + {index * GRID_STEP_E} - lift_{index})"
            below = f"($grid_low + {(index - 1) * GRID_STEP_E} - lift_{index - 1})" if index else \
                f"($grid_low - {GRID_STEP_E} - lift_0)"
            lines += [f"meas tran grid_peak_{index} max v(hit) from={start:.9g} to={end:.9g}",
                      f"if grid_peak_{index} > {half:.6g}",
                      f"  let pulse_e = ({charge} + {below})/2",
                      "end"]
    return lines


def grid_lifts():
    """Control lines for lift_N, BL's rise against OUT in e- at grid pulse N since the first."""
    lines = []
    for index, (start, _end) in enumerate(grid_windows()):
        lines += [f"meas tran grid_bl_{index} find v(xpixel.bl) at={start - 0.1e-6:.9g}",
                  f"meas tran grid_out_{index} find v(xpixel.out) at={start - 0.1e-6:.9g}",
                  f"let lift_{index} = ((grid_bl_{index} - grid_out_{index}) - (grid_bl_0 - grid_out_0))/$gain"]
    return lines


def control(vdd, rest):
    half = vdd / 2
    lines = search_sources(vdd, rest)
    lines += ["save v(xpixel.out) v(xpixel.bl) v(hit)",
              f"tran 20n {SEARCH_END:.9g} 0 {MAX_STEP:.9g}",
              "wrdata trim_wave.txt v(xpixel.out) v(xpixel.bl) v(hit)"]

    # gain
    lines += [f"meas tran out_rest avg v(xpixel.out) from={PULSE - 2e-6:.9g} to={PULSE:.9g}",
              f"meas tran out_peak max v(xpixel.out) from={PULSE:.9g} to={PULSE + 3e-6:.9g}",
              f"meas tran bl_rest avg v(xpixel.bl) from={PULSE - 2e-6:.9g} to={PULSE:.9g}",
              f"let gain_v_per_e = (out_peak - out_rest)/{CHARGE_E}",
              "let rest_e = (out_rest - bl_rest)/gain_v_per_e",
              'echo "$&gain_v_per_e" > trim_gain.txt',
              'set gain = "$&gain_v_per_e"']

    # Static threshold of every code. Vectors live in the plot that made them and every tran
    # starts a new one, so what the checks need is kept in shell variables.
    for code in CODES:
        begin, end = rise_window(FIRST_CODE + code * SLOT)
        lines += [f"meas tran trip_time_{code} when v(hit)={half:.6g} rise=1 td={begin:.9g}",
                  f"if trip_time_{code} > {end:.9g}",
                  f'  echo "error: HIT does not rise during the ramp of code {code}"',
                  "  quit 1",
                  "end",
                  f"meas tran out_{code} find v(xpixel.out) at=trip_time_{code}",
                  f"meas tran bl_{code} find v(xpixel.bl) at=trip_time_{code}",
                  f"let thr_{code} = (out_{code} - bl_{code})/gain_v_per_e",
                  f'set thr_{code} = "$&thr_{code}"']
    lines.append('set rest_e = "$&rest_e"')

    # first check at the code nearest the target by static threshold, then the code nearest
    # by pulse threshold, checked again if it differs
    lines += pick("checked", lambda code: f"abs($thr_{code} - {TARGET_E})")
    lines += check(1, "checked", vdd, rest, half)
    lines.append("let offset = pulse_e - $static_e")
    lines += pick("centred", lambda code: f"abs($thr_{code} + offset - {TARGET_E})")
    lines += ['echo "$centred" > trim_centred.txt', "if $centred <> $checked"]
    lines += ["  " + line for line in check(2, "centred", vdd, rest, half)]
    lines.append("end")
    return "\n".join(lines)


def read_check(path):
    """Code and lowest grid charge that the deck wrote for a check."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    fields = path.read_text(errors="replace").split()
    try:
        code, low = (float(field) for field in fields)
    except ValueError:
        raise MeasurementError(f"{path}: expected a code and a charge, found {' '.join(fields)[:60]!r}") from None
    if code not in CODES or not np.isfinite(low):
        raise MeasurementError(f"{path}: code {code!r} or charge {low!r} out of range")
    return int(code), low


def read_code(path):
    value = read_number(path)
    if value not in CODES:
        raise MeasurementError(f"{path}: {value!r} is not a trim code")
    return int(value)


def static_trip(time, waveform, start, level):
    begin, end = rise_window(start)
    window = (time >= begin) & (time <= end)
    return find_trip(*(signal[window] for signal in waveform), level)


def checked(folder, number, level, gain):
    """Code, static trip, sequence errors and pulse threshold of a check run."""
    code, low = read_check(folder / f"trim_check{number}.txt")
    time, waveform = read_columns(folder / f"trim_check{number}_wave.txt", ["out", "bl", "hit"])
    if time[-1] < CHECK_END * (1 - 1e-6):
        raise MeasurementError(f"check {number} ends at {time[-1]:g} s, before {CHECK_END:g} s")
    trip = static_trip(time, waveform, RAMP_START, level)
    hit = waveform[2]
    errors, _tots = sequence_errors(time, hit, level, SEQUENCE_START)
    out, held = waveform[0], waveform[1]
    before = [start - 0.1e-6 for start, _end in grid_windows()]
    offset = np.interp(before, time, held - out)
    charges = low + GRID_STEP_E * np.arange(GRID_COUNT) - (offset - offset[0]) / gain
    fired = [count > 0 for count in count_hits(time, hit, level, grid_windows())]
    return code, trip, errors, pulse_threshold(charges, fired)


def main():
    try:
        header, netlist, vdd = environment()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
    folder = run_folder()
    level = vdd / 2

    try:
        rest = read_settings()["vbl"]
        body = "\n".join([".param code=0",
                          f"Isequence IN 0 PWL({charge_pwl([(CHARGE_E, PULSE)])})",
                          "Igrid IN 0 PWL(0 0 1 0)"])
        simulate(folder, "trim", pixel_deck(header, netlist, "trim search and check", body, control(vdd, rest)))
        gain = read_number(folder / "trim_gain.txt")
        time, waveform = read_columns(folder / "trim_wave.txt", ["out", "bl", "hit"])

        trips = {code: static_trip(time, waveform, FIRST_CODE + code * SLOT, level) for code in CODES}
        thresholds = {code: threshold_e(trip, gain) for code, trip in trips.items()}
        step_e = (thresholds[7] - thresholds[0]) / 7

        # The pulse threshold sits a little above the static one. The first check measures
        # that offset at the code nearest by static threshold, and the code nearest 200 e- by
        # pulse threshold is checked again if it differs. The deck makes both choices itself,
        # within its one run, and they must be the ones made here.
        code, _static, _residual = pick_code(thresholds, TARGET_E)
        checked_code, trip, errors, pulse_e = checked(folder, 1, level, gain)
        if checked_code != code:
            raise MeasurementError(f"the deck checked code {checked_code}, the search gives {code}")
        offset = pulse_e - thresholds[code]
        centred, _estimate, _residual = pick_code({each: value + offset for each, value in thresholds.items()},
                                                   TARGET_E)
        deck_centred = read_code(folder / "trim_centred.txt")
        if deck_centred != centred:
            raise MeasurementError(f"the deck centred on code {deck_centred}, the search gives {centred}")
        if centred != code:
            checked_code, trip, errors, pulse_e = checked(folder, 2, level, gain)
            if checked_code != centred:
                raise MeasurementError(f"the deck checked code {checked_code} again, not {centred}")
            code = centred
        trimmed = thresholds[code]
        agreement = abs(trip - trips[code]) / (step_e * gain)
        if agreement > SAME_SAMPLE_STEPS:
            raise MeasurementError(f"the check trips {agreement:.2f} steps away from the search at "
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
