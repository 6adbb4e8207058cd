"""Threshold trim search for one corner and mismatch sample.

For every code, VTH is swept downward from far above OUT until HIT rises, which is the edge a
rising pulse meets. The gain comes from a 1000 e- pulse in the same run, and the trim routine
picks the code whose threshold lies nearest 200 e-.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix.errors import MeasurementError  # noqa: E402
from loipix.spice import KIT, SimulationError, check, read_wrdata  # noqa: E402
from loipix.trim import find_trip, pick_code, threshold_e  # noqa: E402

CODES = range(8)
VBL = 0.40
VTH_OFFSET = 0.014
SPAN = 0.045
STEP = 0.00025
CHARGE_E = 1000
TARGET_E = 200.0


def deck(header, netlist):
    nominal = VBL + VTH_OFFSET
    sweeps = "\n".join(
        f"alterparam code={code}\nreset\ndc Vthreshold {nominal + SPAN:.5f} {nominal - SPAN:.5f} {-STEP}\n"
        f"wrdata trip_code{code}.txt v(hit)" for code in CODES)
    return f"""loipix trim search
.include {header}
.include {netlist}
.include {ROOT}/spice/loipix_pixel.spice
.include {ROOT}/benches/sensor.spice
.include {ROOT}/benches/pixel_bench.spice
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vbl={VBL} vth_offset={VTH_OFFSET}
Xcharge IN loipix_charge charge_e={CHARGE_E} start=5u
.control
save v(xpixel.out) v(hit)
tran 2n 8u
meas tran out_rest find v(xpixel.out) at=4.9u
meas tran out_peak max v(xpixel.out) from=5u to=8u
let gain_v_per_e = (out_peak - out_rest)/{CHARGE_E}
echo "$&gain_v_per_e" > trim_gain.txt
{sweeps}
.endc
.end
"""


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "trim.sp").write_text(deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    try:
        check(result.stdout + result.stderr, result.returncode, folder / "trim.sp")
        gain = float((folder / "trim_gain.txt").read_text().split()[0])
        nominal = VBL + VTH_OFFSET
        thresholds = {}
        for code in CODES:
            vth, (hit,) = read_wrdata(folder / f"trip_code{code}.txt", 1)
            thresholds[code] = threshold_e(nominal, find_trip(vth, hit, level), gain)
        code, trimmed, _residual = pick_code(thresholds, TARGET_E)
    except (MeasurementError, SimulationError, ValueError, OSError) as error:
        sys.exit(f"trim: {error}")

    for each in CODES:
        print(f"thr_code{each}_e = {thresholds[each]:.2f}")
    print(f"gain_uv_per_e = {gain * 1e6:.3f}")
    print(f"trim_step_e = {(thresholds[7] - thresholds[0]) / 7:.2f}")
    print(f"thr_untrimmed_e = {(thresholds[3] + thresholds[4]) / 2:.2f}")
    print(f"thr_trimmed_e = {trimmed:.2f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
