"""Sizes of the charge amplifier devices from the gm/ID tables."""

import math

from loipix.tables import Devices, Table

TAIL = 300e-9
PAIR = TAIL / 2
BRANCH = 100e-9
SINK = PAIR + BRANCH
UNIT = 10e-9
FINGER_UM = 0.15

C_SENSOR = 2e-15
C_FEEDBACK = 2.13e-15
C_LOAD = 55e-15 + 5e-15



def main():
    nmos, pmos = Table("nmos", 27), Table("pmos", 27)
    nmos_finger, pmos_finger = Table("nmos", 27, FINGER_UM), Table("pmos", 27, FINGER_UM)
    devices = Devices()
    fixed = devices.fixed

    # input pair, sized from its gm/ID
    pair_gm_id = 22
    pair = pmos.at_gm_id(pair_gm_id, 1.0, 0.6)
    pair_width = round(PAIR / pair["id_per_um"], 1)
    devices.add("Xin, Xref", PAIR, pair_width, 1.0, pair_gm_id, pair["vgs"], "weak inversion, about 1 um2")

    # mirrors from 0.15 um fingers
    fixed("Xtail", pmos_finger, TAIL, 30 * FINGER_UM, 2.0, "30 fingers of the VBP unit")
    fixed("Xbias_tail_p", pmos_finger, UNIT, FINGER_UM, 2.0, "tail unit")
    fixed("Xbias_csa", nmos_finger, 3 * UNIT, 3 * FINGER_UM, 10.0, "IB_CSA diode")
    fixed("Xsink1, Xsink2", nmos_finger, SINK, 10 * FINGER_UM, 4.0, "ten IB_CAS fingers, short for VDSAT")
    fixed("Xbias_cas", nmos_finger, SINK / 10, FINGER_UM, 4.0, "IB_CAS diode")

    # cascodes and load mirror
    fixed("Xcasn1, Xcasn2", nmos, BRANCH, 0.5, 0.3, "folding pole")
    fixed("Xcasp1, Xcasp2", pmos, BRANCH, 1.0, 0.3, "low VSG for headroom")
    fixed("Xload1, Xload2", pmos, BRANCH, 0.3, 2.0, "load mirror", vds=0.1)

    devices.print()

    # loop estimate
    gm = pair_gm_id * PAIR
    c_in = C_SENSOR + pair["cgg_per_um"] * pair_width + C_FEEDBACK
    beta = C_FEEDBACK / c_in
    ugf = beta * gm / (2 * math.pi * (C_LOAD + C_FEEDBACK * (1 - beta)))
    print(f"\ngm {gm * 1e6:.2f} uS, Ctot {c_in * 1e15:.1f} fF, feedback factor {beta:.2f}")
    print(f"loop UGF {ugf / 1e6:.2f} MHz, closed-loop time constant {1e9 / (2 * math.pi * ugf):.0f} ns")
    print(f"supply about {(3 * UNIT + SINK / 10 + UNIT + SINK / 10 + TAIL + 2 * BRANCH) * 1e9:.0f} nA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
