"""Threshold trim search for one corner and mismatch sample.

One transient does it all, because the operating point of a mismatch sample often fails to
converge while the circuit itself starts cleanly from a supply ramp. After the ramp, a 1000 e-
pulse gives the gain. Then, for every code, VTH falls slowly from far above OUT until HIT
rises, which is the edge a rising pulse meets, and the trim routine picks the code whose
threshold lies nearest 200 e-.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix.errors import MeasurementError  # noqa: E402
from loipix.post import run_folder  # noqa: E402
from loipix.spice import KIT, SimulationError, check  # noqa: E402
from loipix.trim import CODES, find_trip, pick_code, threshold_e  # noqa: E402
from loipix.waveform import read_columns  # noqa: E402

VBL = 0.40
VTH_OFFSET = 0.014
SPAN = 0.045
CHARGE_E = 1000
TARGET_E = 200.0

# timing in s; the VTH ramp of 2 mV/us lags the trip by the rising delay times the slope,
# about 0.2 mV (3 e-), the same for every code
PULSE = 30e-6
FIRST_CODE = 40e-6
SLOT = 50e-6
HOLD = 3e-6
RAMP = 45e-6
EDGE = 1e-9


def sources(vdd):
    nominal = VBL + VTH_OFFSET
    threshold = [(0.0, nominal + SPAN)]
    bits = {bit: [(0.0, 0.0)] for bit in range(3)}
    for code in CODES:
        start = FIRST_CODE + code * SLOT
        threshold += [(start + HOLD, nominal + SPAN), (start + HOLD + RAMP, nominal - SPAN),
                      (start + SLOT - 1e-6, nominal + SPAN)]
        for bit in range(3):
            level = vdd * ((code >> bit) & 1)
            bits[bit] += [(start, bits[bit][-1][1]), (start + EDGE, level)]
    pwl = lambda points: " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    lines = [f"alter @vthreshold[pwl] = [ {pwl(threshold)} ]"]
    lines += [f"alter @vtrim{bit}[pwl] = [ {pwl(points)} ]" for bit, points in bits.items()]
    return "\n".join(lines)


def deck(header, netlist, vdd):
    stop = FIRST_CODE + len(CODES) * SLOT
    return f"""loipix trim search
.include {header}
.include {netlist}
.include {ROOT}/spice/loipix_pixel.spice
.include {ROOT}/benches/sensor.spice
.include {ROOT}/benches/pixel_bench.spice
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vbl={VBL} vth_offset={VTH_OFFSET} code=0 ramp_from=0
Xcharge IN loipix_charge charge_e={CHARGE_E} start={PULSE}
.control
{sources(vdd)}
save v(xpixel.out) v(hit) v(vth)
tran 10n {stop:.9g} uic
meas tran out_rest avg v(xpixel.out) from={PULSE - 2e-6:.9g} to={PULSE:.9g}
meas tran out_peak max v(xpixel.out) from={PULSE:.9g} to={PULSE + 3e-6:.9g}
let gain_v_per_e = (out_peak - out_rest)/{CHARGE_E}
echo "$&gain_v_per_e" > trim_gain.txt
wrdata trim_wave.txt v(vth) v(hit)
.endc
.end
"""


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set")
    folder = run_folder()
    (folder / "trim.sp").write_text(deck(header, netlist, vdd))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)

    try:
        check(result.stdout + result.stderr, result.returncode, folder / "trim.sp")
        gain = float((folder / "trim_gain.txt").read_text().split()[0])
        time, (vth, hit) = read_columns(folder / "trim_wave.txt", ["vth", "hit"])
        nominal = VBL + VTH_OFFSET
        thresholds = {}
        for code in CODES:
            start = FIRST_CODE + code * SLOT + HOLD
            ramp = (time >= start) & (time <= start + RAMP)
            thresholds[code] = threshold_e(nominal, find_trip(vth[ramp], hit[ramp], vdd / 2), gain)
        code, trimmed, _residual = pick_code(thresholds, TARGET_E)
    except (MeasurementError, SimulationError, ValueError, OSError) as error:
        sys.exit(f"trim: {error}")

    for each in CODES:
        print(f"thr_code{each}_e = {thresholds[each]:.2f}")
    print(f"gain_uv_per_e = {gain * 1e6:.3f}")
    print(f"trim_step_e = {(thresholds[7] - thresholds[0]) / 7:.2f}")
    print(f"thr_untrimmed_e = {np.mean([thresholds[3], thresholds[4]]):.2f}")
    print(f"thr_trimmed_e = {trimmed:.2f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
