"""Sizes of the trim DAC devices from the gm/ID tables."""

from loipix.size_disc import PAIR
from loipix.tables import Devices, Table

IB_DAC = 3.2e-9
STEP = 4e-3
PAIR_GM_ID = 26
UNIT_WIDTH_UM = 0.15
LENGTH_UM = 10.0


def main():
    pmos_finger = Table("pmos", 27, UNIT_WIDTH_UM)

    # a step moves one unit from TB to TA, so it is 2 Iunit/gm1
    gm1 = PAIR_GM_ID * PAIR
    unit = STEP * gm1 / 2
    print(f"gm1 {gm1 * 1e6:.2f} uS, unit {unit * 1e9:.2f} nA for a {STEP * 1e3:.0f} mV step")
    print(f"with IB_DAC = {IB_DAC * 1e9:.1f} nA in a reference equal to a unit, the step is "
          f"{2 * IB_DAC / gm1 * 1e3:.2f} mV\n")

    devices = Devices()
    devices.fixed("Xmbp", pmos_finger, IB_DAC, UNIT_WIDTH_UM, LENGTH_UM, "IB_DAC diode, same as a unit")
    devices.fixed("Xmu0..6", pmos_finger, IB_DAC, UNIT_WIDTH_UM, LENGTH_UM, "unit, narrowest for the longest L")
    devices.print()
    print("switches: W 0.15 um, L 0.13 um, minimum, fully on or off")
    print(f"\nsupply {8 * IB_DAC * 1e9:.1f} nA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
