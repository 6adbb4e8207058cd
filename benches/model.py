"""Pixel model of this corner from short runs, and its ToT at 1500 e- against a transistor run.

The parameter run is one deck on the pixel: the transimpedance at 20 kHz for Cf, the output
noise, a 1000 e- pulse for the gain, the rise, the loss to
Mf and the discriminator delays, a 200 e- pulse (its rising delay also sets the discriminator's
bandwidth for noise hits) for the loss of a small pulse, and a slow VBL ramp
up and down for the static threshold and its hysteresis. Isat comes from the feedback block alone.
The transistor run is a separate deck with one 1500 e- pulse.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import model  # noqa: E402
from loipix.command import environment, pixel_deck, simulate  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.linearity import LAW_CHARGES, linearity_pct  # noqa: E402
from loipix.noise import integrate  # noqa: E402
from loipix.post import read_number, run_folder  # noqa: E402
from loipix.settings import read as read_settings  # noqa: E402
from loipix.spice import SimulationError  # noqa: E402
from loipix.waveform import crossings, read_columns, tot_toa  # noqa: E402

REFERENCE_E = 1000
SMALL_E = 200
CHARGE_E = 1500
PULSE = 5e-6
SMALL_PULSE = 14e-6
# Cf from the transimpedance where the loop gain is still high; by 1 MHz it reads 5 % low
AC_FREQUENCY = 20e3

# VBL ramps of the parameter run, which OUT follows. BL rises at 0.08 to 0.1 mV/us near the
# threshold, so a ramp under about 0.1 mV/us never trips. VBL therefore rises 4 mV quickly and
# then at 0.15 mV/us, and OUT - BL crosses the threshold at about 0.05 mV/us. VBL then falls at
# 0.1 mV/us while BL still rises. Both trips then lag by a few hundredths of a millivolt, where a
# 0.5 mV/us ramp put the threshold 0.12 mV high.
FAST_STEP = 0.004
UP = (21e-6, 179e-6)
DOWN = (180e-6, 380e-6)
STOP = 381e-6
TOP = FAST_STEP + 0.15e3 * (UP[1] - UP[0] - 8e-6)
BOTTOM = TOP - 0.1e3 * (DOWN[1] - DOWN[0])
RAMP_POINTS = [(0.0, 0.0), (UP[0], 0.0), (UP[0] + 8e-6, FAST_STEP), (UP[1], TOP), (DOWN[0], TOP),
               (DOWN[1], BOTTOM), (STOP, BOTTOM)]


def vbl_source(rest):
    points = " ".join(f"{time:.9g} {rest + step:.6g}" for time, step in RAMP_POINTS)
    return f"alter @vbaseline[pwl] = [ {points} ]"


def parameter_run(folder, header, netlist, rest):
    body = f"""Xcharge IN loipix_charge charge_e={REFERENCE_E} start={PULSE:.9g}
Xsmall IN loipix_charge charge_e={SMALL_E} start={SMALL_PULSE:.9g}
.param shot_noise=1
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input IN 1e15 noisy=0"""
    control = f"""ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let admittance = (v(noise_input) - v(in))/1e15/v(xpixel.out)
let cf = abs(imag(admittance))/(2*pi*{AC_FREQUENCY:g})
echo "$&cf" > model_cf.txt
noise v(xpixel.out) vnoise_input dec 40 1k 100meg 1
setplot noise1
wrdata model_noise.txt onoise_spectrum
{vbl_source(rest)}
save v(xpixel.out) v(xpixel.bl) v(hit)
tran 2n {STOP:.9g} 0 20n
wrdata model_wave.txt v(xpixel.out) v(xpixel.bl) v(hit)"""
    simulate(folder, "parameters", pixel_deck(header, netlist, "model parameters", body, control))


def fb_run(folder, header, netlist):
    """Mf's current with IN at VBL and OUT 150 mV above it, as the discharge bench measures it."""
    text = f"""loipix model, feedback block
.include {header}
.include {netlist}
.include {ROOT}/benches/settings.spice
Vsupply VDD 0 PWL(0 0 10u {{vdd}})
Ibias_fb IB_FB 0 PWL(0 0 10u {{ib_fb}})
Vbaseline VBL 0 PWL(0 0 10u {{vbl}})
Vinput IN 0 PWL(0 0 10u {{vbl}})
Voutput OUT 0 PWL(0 0 10u {{vbl+0.15}})
Xfb IN OUT VBL IB_FB BL VDD 0 loipix_fb
.control
save i(voutput)
tran 1u 1.5m uic
meas tran isat avg i(voutput) from=1.4m to=1.5m
echo "$&isat" > model_isat.txt
.endc
.end
"""
    simulate(folder, "feedback", text)
    return -read_number(folder / "model_isat.txt")


def transistor_run(folder, header, netlist, level):
    body = f"Xcharge IN loipix_charge charge_e={CHARGE_E} start={PULSE:.9g}"
    control = f"""save v(hit)
tran 2n {PULSE + 8e-6:.9g}
wrdata model_tot_wave.txt v(hit)"""
    simulate(folder, "transistors", pixel_deck(header, netlist, "model, transistors at 1500 e-", body, control))
    time, (hit,) = read_columns(folder / "model_tot_wave.txt", ["hit"])
    return tot_toa(time, hit, PULSE, level)


def first(times, after, what):
    times = times[times > after]
    if len(times) == 0:
        raise MeasurementError(f"no {what} after {after * 1e6:g} us")
    return float(times[0])


def measure(folder, corner, temp, ileak, isat, level):
    time, (out, bl, hit) = read_columns(folder / "model_wave.txt", ["out", "bl", "hit"])
    frequency, (density,) = read_columns(folder / "model_noise.txt", ["onoise_spectrum"])

    rest = out[(time > PULSE - 0.5e-6) & (time < PULSE)]
    window = (time > PULSE) & (time < PULSE + 3e-6)
    if rest.size == 0 or not np.any(window):
        raise MeasurementError("model_wave.txt does not cover the reference pulse")
    baseline = float(rest.mean())
    top = int(np.flatnonzero(window)[np.argmax(out[window])])
    height = out[top] - baseline
    small_rest = out[(time > SMALL_PULSE - 0.5e-6) & (time < SMALL_PULSE)]
    small_window = (time > SMALL_PULSE) & (time < SMALL_PULSE + 3e-6)
    if small_rest.size == 0 or not np.any(small_window):
        raise MeasurementError("model_wave.txt does not cover the small pulse")
    small_height = out[small_window].max() - small_rest.mean()

    # rise of OUT, 10 to 90 %
    rising, _ = crossings(time[:top + 1], out[:top + 1], baseline + 0.1 * height)
    t10 = first(rising, PULSE, "10 % crossing of OUT")
    rising, _ = crossings(time[:top + 1], out[:top + 1], baseline + 0.9 * height)
    t90 = first(rising, PULSE, "90 % crossing of OUT")

    # static trip with VBL rising, release with VBL falling
    difference = out - bl
    hit_up, hit_down = crossings(time, hit, level)
    trip_time = first(hit_up, UP[0], "rising HIT on the rising VBL ramp")
    release_time = first(hit_down, DOWN[0], "falling HIT on the falling VBL ramp")
    if trip_time > UP[1] or release_time > DOWN[1]:
        raise MeasurementError("HIT does not switch within the VBL ramps")
    threshold = float(np.interp(trip_time, time, difference))
    hysteresis = threshold - float(np.interp(release_time, time, difference))

    # discriminator delays on the reference pulse, OUT against BL
    out_up, _ = crossings(time, difference, threshold)
    _, out_down = crossings(time, difference, threshold - hysteresis)
    hit_rise = first(hit_up, PULSE, "rising HIT after the reference pulse")
    hit_fall = first(hit_down, hit_rise, "falling HIT after the reference pulse")

    delay_rise = hit_rise - first(out_up, PULSE, "OUT crossing the threshold")

    # The discriminator's bandwidth for noise comes from its rising delay on the small pulse,
    # whose peak clears the threshold by about one ENC as a noise excursion would. A delay
    # taken from a large pulse is shorter, and with it the model gave 2.3 times the hits that
    # a noise run counted.
    small_delay = first(hit_up, SMALL_PULSE, "rising HIT after the small pulse") - \
        first(out_up, SMALL_PULSE, "OUT crossing the threshold on the small pulse")
    disc_noise, nu0 = model.discriminator_noise(frequency, density, small_delay)
    parameters = model.Parameters(
        corner=corner, temp_c=temp, ileak_a=ileak,
        cf_f=read_number(folder / "model_cf.txt"), isat_a=isat,
        gain_v_per_e=height / REFERENCE_E, reference_e=REFERENCE_E,
        small_gain_v_per_e=small_height / SMALL_E, small_e=SMALL_E,
        peak_s=float(time[top] - PULSE), rise_tau_s=(t90 - t10) / math.log(9.0),
        baseline_v=baseline, threshold_v=threshold, hysteresis_v=hysteresis,
        delay_rise_s=delay_rise,
        delay_fall_s=hit_fall - first(out_down, time[top], "OUT falling through the release level"),
        noise_v=integrate(frequency, density, 1e3, 100e6),
        disc_noise_v=disc_noise, nu0_hz=nu0)
    return parameters, hit_fall - hit_rise, model.zero_crossing_rate_hz(frequency, density)


def main():
    try:
        header, netlist, vdd = environment()
        corner = os.environ["SIGNOFF_CORNER"]
        temp, ileak = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_ILEAK"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set")
    except (MeasurementError, ValueError) as error:
        sys.exit(f"model: {error}")
    folder = run_folder()
    level = vdd / 2

    try:
        settings = read_settings()
        isat = fb_run(folder, header, netlist)
        parameter_run(folder, header, netlist, settings["vbl"])
        parameters, tot_reference, out_nu0 = measure(folder, corner, temp, ileak, isat, level)
        transistors = transistor_run(folder, header, netlist, level)
        predicted = model.tot_s(parameters, CHARGE_E)
        linearity = linearity_pct(LAW_CHARGES, model.tot_s(parameters, LAW_CHARGES))
    except (MeasurementError, SimulationError, OSError) as error:
        sys.exit(f"model: {error}")
    model.save(folder / "model_parameters.json", parameters,
               f"benches/model.py at {corner}, netlist {netlist}")

    p = parameters
    print(f"cf_ff = {p.cf_f * 1e15:.4f}")
    print(f"isat_pa = {p.isat_a * 1e12:.3f}")
    print(f"gain_uv_per_e = {p.gain_v_per_e * 1e6:.3f}")
    print(f"small_gain_uv_per_e = {p.small_gain_v_per_e * 1e6:.3f}")
    print(f"loss_e = {float(model.loss_e(p, REFERENCE_E)):.1f}")
    print(f"full_loss_e = {model.loss_law(p)[0]:.1f}")
    print(f"small_loss_share = {model.loss_law(p)[1]:.4f}")
    print(f"peak_ns = {p.peak_s * 1e9:.1f}")
    print(f"rise_tau_ns = {p.rise_tau_s * 1e9:.2f}")
    print(f"baseline_mv = {p.baseline_v * 1e3:.3f}")
    print(f"leakage_shift_mv = {float(model.mf_drop_v(p, 10e-12)) * 1e3:.3f}")
    print(f"threshold_e = {model.threshold_e(p):.1f}")
    print(f"pulse_threshold_e = {model.pulse_threshold_e(p):.1f}")
    print(f"hysteresis_mv = {p.hysteresis_v * 1e3:.3f}")
    print(f"delay_rise_ns = {p.delay_rise_s * 1e9:.1f}")
    print(f"delay_fall_ns = {p.delay_fall_s * 1e9:.1f}")
    print(f"enc_e = {model.enc_e(p):.2f}")
    print(f"nu0_khz = {p.nu0_hz * 1e-3:.1f}")
    print(f"out_nu0_khz = {out_nu0 * 1e-3:.1f}")
    print(f"noise_hit_hz = {model.noise_hit_hz(p):.4g}")
    print(f"model_toa_{REFERENCE_E}e_ns = {float(model.toa_s(p, REFERENCE_E)) * 1e9:.1f}")
    print(f"tot_{REFERENCE_E}e_ns = {tot_reference * 1e9:.1f}")
    print(f"model_tot_{REFERENCE_E}e_ns = {model.tot_s(p, REFERENCE_E) * 1e9:.1f}")
    print(f"tot_{CHARGE_E}e_ns = {transistors.tot * 1e9:.1f}")
    print(f"model_tot_{CHARGE_E}e_ns = {predicted * 1e9:.1f}")
    print(f"toa_{CHARGE_E}e_ns = {transistors.toa * 1e9:.1f}")
    print(f"model_toa_{CHARGE_E}e_ns = {float(model.toa_s(p, CHARGE_E)) * 1e9:.1f}")
    print(f"model_linearity_pct = {linearity:.3f}")
    print(f"tot_error_pct = {100 * abs(predicted / transistors.tot - 1):.2f}")


if __name__ == "__main__":
    main()
