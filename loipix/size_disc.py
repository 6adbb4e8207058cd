"""Sizes of the discriminator devices from the gm/ID tables."""

from loipix.tables import Devices, Table

REFERENCE = 10e-9
TAIL = 120e-9
PAIR = TAIL / 2
DECISION = 80e-9
HYSTERESIS = 1e-9
DAC_MEAN = 3.5 * 3.1e-9
C_WIRE_TA = 2e-15



def main():
    nmos, pmos = Table("nmos", 27), Table("pmos", 27)
    pmos_finger = Table("pmos", 27, 0.15)
    devices = Devices()
    fixed = devices.fixed

    # preamplifier pair from its gm/ID
    pair_gm_id = 26
    pair = pmos.at_gm_id(pair_gm_id, 1.0)
    pair_width = round(PAIR / pair["id_per_um"], 1)
    devices.add("Xm1, Xm2", PAIR, pair_width, 1.0, pair_gm_id, pair["vgs"], "weak inversion, about 1 um2")
    gm1 = pair_gm_id * PAIR

    # Two 0.15/10 diodes in series act as one 0.15/20 device, which sits where a 0.15/10
    # device carries twice the current.
    load_current = PAIR + DAC_MEAN
    load_gm_id, load = nmos.at_current_density(2 * load_current / 0.15, 10.0)
    devices.add("Xm3a/b, Xm4a/b", load_current, 0.15, 20.0, load_gm_id, load["vgs"], "two L=10 in series")
    gm_load = load_gm_id * load_current

    # decision stage
    decision_gm_id, decision = fixed("Xm5, Xm6", pmos, DECISION / 2, 0.5, 1.0, "most current per mV")
    fixed("Xm7, Xm8", nmos, DECISION / 2, 0.3, 2.0, "mirror, Q near 0.25 V")
    fixed("Xmdn", nmos, REFERENCE, 0.3, 0.3, "turns on near Q against 10 nA")

    # bias, all copies of the 10 nA reference
    fixed("Xmbn, Xmbs", nmos, REFERENCE, 0.3, 5.0, "long against DIBL")
    fixed("Xmbp, Xmdp", pmos, REFERENCE, 0.3, 2.0, "PMOS reference")
    fixed("Xm0", pmos, TAIL, 12 * 0.3, 2.0, "12 x reference")
    fixed("Xm9", pmos, DECISION, 8 * 0.3, 2.0, "8 x reference")
    fixed("Xmh", pmos_finger, HYSTERESIS, 0.15, 10.0, "W/2 and L x 5 of the reference")

    devices.print()

    # preamplifier gain and speed
    gain = gm1 / gm_load
    c_ta = (2 / 3) * load["cgg_per_um"] * 0.15 * 2 + decision["cgg_per_um"] * 0.5 + C_WIRE_TA
    print(f"\ngm1 {gm1 * 1e6:.2f} uS, load gm {gm_load * 1e6:.2f} uS, preamplifier gain {gain:.1f}")
    print(f"TA about {c_ta * 1e15:.0f} fF, time constant {c_ta / gm_load * 1e9:.0f} ns")

    # hysteresis referred to the input
    gm2 = decision_gm_id * DECISION / 2
    print(f"hysteresis about {2 * HYSTERESIS / gm2 / gain * 1e3:.1f} mV")
    print(f"supply about {(2 * REFERENCE + TAIL + DECISION) * 1e9:.0f} nA, plus 10 nA during a hit")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
