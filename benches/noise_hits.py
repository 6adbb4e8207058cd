"""Hits on noise alone: the pixel idles with seeded noise sources sized from its own .noise run.

The first ngspice run gives the output noise with its per-device densities, the transfers to
OUT from the two noise sources' nodes, and the gain. The second idles the pixel with the two
sources at trim codes 3 and 4 and counts rising HIT edges. With `low`, the threshold current is
lowered so that the window holds tens of hits, and the count is set against the model's
noise-hit rate (Rice's formula) at the static threshold and rising delay measured in that run.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import model  # noqa: E402
from loipix.command import environment, pixel_deck, simulate  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.noise import device_terminals, integrate, read_raw  # noqa: E402
from loipix.post import read_number, run_folder  # noqa: E402
from loipix.settings import read as read_settings  # noqa: E402
from loipix.spice import SimulationError  # noqa: E402
from loipix.transient_noise import BAND, rms_over, source_sigma, split  # noqa: E402
from loipix.waveform import count_hits, crossings, read_columns  # noqa: E402

# The sources hold each value for 40 ns, so they stay white through the discriminator's 1 MHz
# and lose 12 % of their power at 5 MHz, which the sizing takes into account. 60 us a code holds about a hundred correlation times of Mf's noise, whose
# corner lies near 250 kHz, and the two windows catch a threshold within about 3 ENC of the
# baseline (an expected hit at 0.7 MHz exp(-9/2) over 120 us).
STEP = 40e-9
SETTLE = 5e-6
DELAY = 1e-6

# The series part enters as a current into VBL, which reaches OUT through the amplifier's
# noise gain as the input pair's noise does. It also moves the replica's sources, and the
# replica loop takes about 60 us to settle to that, so the first window opens at 70 us.
FIRST_WINDOW = 70e-6
WINDOW = 60e-6
CODES = (3, 4)
CHARGE_E = 1000

# low threshold: a lower threshold current at code 3, a pulse about one ENC over it for the
# discriminator's rising delay, a slow VBL ramp for the static threshold, then the noise window
LOW_CODE = 3
LOW_TH_SHARE = 0.40
LOW_PULSE = 1e-6
LOW_PULSE_E = 80
RAMP = (8e-6, 13e-6, 33e-6)
RAMP_LOW, RAMP_HIGH = -0.010, 0.030
LOW_WINDOW = 100e-6


def calibration(folder, header, netlist):
    """Output noise with its per-device densities, the transfers to OUT from both sources, and the gain."""
    body = f""".param shot_noise=1
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input IN 1e15 noisy=0
Vseries_input series_input 0 dc 0 ac 0
Rseries_input series_input VBL 1e15 noisy=0
Xcharge IN loipix_charge charge_e={CHARGE_E} start=5u"""
    control = f"""noise v(xpixel.out) vnoise_input dec 40 1k 100meg 1
setplot noise1
set filetype=ascii
write noise_input.raw
ac dec 40 1k 100meg
wrdata transfer_in.txt mag(v(xpixel.out))
alter @vnoise_input[acmag] = 0
alter @vseries_input[acmag] = 1
ac dec 40 1k 100meg
wrdata transfer_series.txt mag(v(xpixel.out))
save v(xpixel.out)
tran 2n 8u
meas tran out_rest find v(xpixel.out) at=4.9u
meas tran out_peak max v(xpixel.out) from=5u to=8u
let gain_v_per_e = (out_peak - out_rest)/{CHARGE_E}
echo "$&gain_v_per_e" > noise_gain.txt"""
    simulate(folder, "calibration", pixel_deck(header, netlist, "noise hits, calibration", body, control))


def parallel_devices(names, netlist):
    """The leakage's shot noise and Mf, the device between OUT and IN, by name or by its nets."""
    nets = device_terminals(Path(netlist).read_text())
    chosen = [name for name in names if name == "onoise_r.xsensor.rshot"]
    for name in names:
        parts = name.split(".")
        if not name.startswith("onoise_n.xpixel.") or len(parts) < 4:
            continue
        instance = parts[-2]
        drain, _gate, source = (nets.get(instance, []) + [""] * 3)[:3]
        drain_source = {drain.lower(), source.lower()}
        if drain_source == {"out", "in"} or parts[-2] == "xmf":
            chosen.append(name)
    if len(chosen) != 2:
        raise MeasurementError(f"expected Mf and the leakage as parallel noise, found {chosen}")
    return chosen


def transfers(folder, frequency):
    """Magnitudes in V/A to OUT from a current into IN and into VBL. The ac runs drive each node
    through 1e15 Ohm, so a volt of stimulus is a femtoampere."""
    ac_frequency, (to_out_in,) = read_columns(folder / "transfer_in.txt", ["out"])
    series_frequency, (to_out_series,) = read_columns(folder / "transfer_series.txt", ["out"])
    for other in (ac_frequency, series_frequency):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
            raise MeasurementError("the ac and noise runs differ in frequency")
    return to_out_in * 1e15, to_out_series * 1e15


def sources(folder, netlist, window):
    """Sigmas of the IN and VBL currents, the whole output noise in V rms and its spectrum."""
    names, values = read_raw(folder / "noise_input.raw")
    totals = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in totals if not any(name.startswith(other + "_") for other in totals if other != name)]
    frequency, whole, part = split(names, values, parallel_devices(totals, netlist))
    series_part = np.sqrt(np.maximum(whole ** 2 - part ** 2, 0.0))
    to_out_in, to_out_series = transfers(folder, frequency)

    sigma_in = source_sigma(frequency, part, to_out_in, STEP, window)
    sigma_series = source_sigma(frequency, series_part, to_out_series, STEP, window)
    return sigma_in, sigma_series, integrate(frequency, whole, *BAND), frequency, whole


def noise_body(sigma_in, sigma_series, pulse=""):
    """The two sources; they start after a delay, because at time zero their first value would
    enter the operating point as a DC current and shift OUT and BL by millivolts."""
    return f""".param noise_on=1
Inoise_in IN 0 dc 0 trrandom(2 {STEP:.9g} {DELAY:.9g} {{{sigma_in:.6g}*noise_on}} 0)
Inoise_series 0 VBL dc 0 trrandom(2 {STEP:.9g} {DELAY:.9g} {{{sigma_series:.6g}*noise_on}} 0)
{pulse}"""


def code_sources(vdd, schedule):
    """PWL trim sources for a list of (time, code)."""
    lines = []
    for bit in range(3):
        points = []
        for time, code in schedule:
            level = vdd * ((code >> bit) & 1)
            if points:
                points.append(f"{time - 1e-9:.9g} {points[-1].split()[1]}")
            points.append(f"{time:.9g} {level:.6g}")
        lines.append(f"alter @vtrim{bit}[pwl] = [ {' '.join(points)} ]")
    return "\n".join(lines)


def idle(folder, header, netlist, vdd, sigma_in, sigma_series):
    """Counts of rising HIT edges at codes 3 and 4, and OUT's rms, over each window."""
    starts = [FIRST_WINDOW + index * (WINDOW + SETTLE) for index in range(len(CODES))]
    stop = starts[-1] + WINDOW
    schedule = [(0.0, CODES[0])] + [(start - SETTLE, code) for start, code in zip(starts[1:], CODES[1:])]
    control = f"""{code_sources(vdd, schedule)}
save v(hit) v(xpixel.out)
tran {STEP / 2:.9g} {stop:.9g} 0 {STEP:.9g}
wrdata noise_idle.txt v(hit) v(xpixel.out)"""
    simulate(folder, "idle", pixel_deck(header, netlist, "noise hits, idle", noise_body(sigma_in, sigma_series), control))
    time, (hit, out) = read_columns(folder / "noise_idle.txt", ["hit", "out"])
    windows = [(start, start + WINDOW) for start in starts]
    return count_hits(time, hit, vdd / 2, windows), rms_over(time, out, windows)


def low_threshold(folder, header, netlist, vdd, sigma_in, sigma_series, ib_th):
    """Static threshold (OUT over BL at the rising edge), rising delay and hit count at a lowered
    threshold. The pulse lifts BL a little before the ramp, which does not matter because the
    threshold is read against BL itself."""
    start = FIRST_WINDOW
    stop = start + LOW_WINDOW
    control = f"""{code_sources(vdd, [(0.0, LOW_CODE)])}
alterparam ib_th={ib_th * LOW_TH_SHARE:.6g}
alterparam noise_on=0
alterparam pulse_e={LOW_PULSE_E}
reset
let vbl_rest = {read_settings()['vbl']:.6g}
let vbl_low = vbl_rest + {RAMP_LOW:.6g}
let vbl_high = vbl_rest + {RAMP_HIGH:.6g}
alter @vbaseline[pwl] = [ 0 $&vbl_rest {RAMP[0]:.9g} $&vbl_rest {RAMP[1]:.9g} $&vbl_low {RAMP[2]:.9g} $&vbl_high ]
save v(hit) v(xpixel.out) v(xpixel.bl)
tran 5n {RAMP[2]:.9g} 0 20n
wrdata noise_ramp.txt v(hit) v(xpixel.out) v(xpixel.bl)
alter @vbaseline[pwl] = [ 0 $&vbl_rest 1 $&vbl_rest ]
alterparam noise_on=1
alterparam pulse_e=0
reset
save v(hit) v(xpixel.out)
tran {STEP / 2:.9g} {stop:.9g} 0 {STEP:.9g}
wrdata noise_low.txt v(hit) v(xpixel.out)"""
    simulate(folder, "low", pixel_deck(header, netlist, "noise hits, low threshold", noise_body(
        sigma_in, sigma_series, f".param pulse_e=0\nXpulse IN loipix_charge charge_e={{pulse_e}} start={LOW_PULSE:.9g}"), control))

    time, (hit, out, held) = read_columns(folder / "noise_ramp.txt", ["hit", "out", "bl"])
    rising, _ = crossings(time, hit, vdd / 2)
    ramp_rising = rising[rising > RAMP[1]]
    if len(ramp_rising) == 0:
        raise MeasurementError("HIT does not rise on the VBL ramp at the lowered threshold")
    threshold = float(np.interp(ramp_rising[0], time, out - held))
    pulse_rising = rising[(rising > LOW_PULSE) & (rising < RAMP[0])]
    out_rising, _ = crossings(time, out - held, threshold)
    out_rising = out_rising[(out_rising > LOW_PULSE) & (out_rising < RAMP[0])]
    if len(pulse_rising) == 0 or len(out_rising) == 0:
        raise MeasurementError(f"the {LOW_PULSE_E} e- pulse gives no rising HIT at the lowered threshold")
    delay = float(pulse_rising[0] - out_rising[0])

    time, (hit, out) = read_columns(folder / "noise_low.txt", ["hit", "out"])
    window = [(start, stop)]
    return threshold, delay, count_hits(time, hit, vdd / 2, window)[0], rms_over(time, out, window)


def main():
    low = sys.argv[1:] == ["low"]
    if sys.argv[1:] not in ([], ["low"]):
        sys.exit("noise_hits: the one argument allowed is 'low'")
    try:
        header, netlist, vdd = environment()
    except MeasurementError as error:
        sys.exit(f"noise_hits: {error}")
    folder = run_folder()

    try:
        calibration(folder, header, netlist)
        gain = read_number(folder / "noise_gain.txt")
        window = LOW_WINDOW if low else WINDOW
        sigma_in, sigma_series, noise_v, frequency, whole = sources(folder, netlist, window)
        print(f"sigma_in_pa = {sigma_in * 1e12:.4g}")
        print(f"sigma_series_pa = {sigma_series * 1e12:.4g}")
        print(f"onoise_uv = {noise_v * 1e6:.4g}")
        print(f"enc_e = {noise_v / gain:.4g}")

        if not low:
            counts, rms = idle(folder, header, netlist, vdd, sigma_in, sigma_series)
            for code, count in zip(CODES, counts):
                print(f"hits_code{code} = {count}")
            print(f"false_hits = {sum(counts)}")
        else:
            ib_th = read_settings()["ib_th"]
            threshold, delay, count, rms = low_threshold(folder, header, netlist, vdd, sigma_in, sigma_series, ib_th)
            disc_noise, nu0 = model.discriminator_noise(frequency, whole, delay)
            expected = model.noise_hit_rate_hz(threshold / gain, disc_noise / gain, nu0) * LOW_WINDOW
            print(f"low_threshold_e = {threshold / gain:.4g}")
            print(f"delay_rise_ns = {delay * 1e9:.4g}")
            print(f"disc_enc_e = {disc_noise / gain:.4g}")
            print(f"nu0_khz = {nu0 / 1e3:.4g}")
            print(f"hits_counted = {count}")
            print(f"hits_model = {expected:.4g}")
            if count == 0:
                raise MeasurementError("no hit in the low-threshold window, so the model has nothing to meet")
            print(f"model_ratio = {expected / count:.4g}")
    except (MeasurementError, SimulationError, OSError, KeyError) as error:
        sys.exit(f"noise_hits: {error}")

    print(f"run_onoise_uv = {rms * 1e6:.4g}")
    print(f"noise_match_pct = {100 * abs(rms / noise_v - 1):.3g}")


if __name__ == "__main__":
    main()
