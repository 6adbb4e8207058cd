"""Layout of loipix_dac, the 3-bit trim DAC."""

import gdstk

from layout import kit
from layout.kit import GATE_PAD, centre, cut, gate_contact, line_via, pin, rect, via, well_tie

SCHEMATIC = kit.ROOT / "spice" / "loipix_dac.spice"

# Array rows from the bottom up. The bit-2 and bit-1 units sit symmetrically about the middle,
# next to the reference and the bit-0 unit; the threshold pair takes the two end rows, so the
# outer DAC units keep a neighbour of their own size.
ROWS = ["Xmtb", "Xmu3", "Xmu1", "Xmu4", "Xmbp", "Xmu0", "Xmu5", "Xmu2", "Xmu6", "Xmt"]
THRESHOLD = {"Xmtb": ["IB_TH", "IB_TH", "VDD"], "Xmt": ["TA", "IB_TH", "VDD"]}
INVERTERS = [("Xmi0n", "Xmi0p"), ("Xmi1n", "Xmi1p"), ("Xmi2n", "Xmi2p")]

LINE = 0.20          # Metal2 gate lines
WIRE = 0.24          # Metal1 gate wires, kept narrow so that M1.e does not apply
RAIL = 0.90
COLUMN = 1.50        # inverter column pitch
ROW = 1.50           # array row pitch
IB_TH_OFFSET = 0.6   # IB_TH line on Metal3, this far left of the unit gates


def model_boxes(model, layer, x, y):
    return [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in kit.bounds(model, layer)]


def strips(model, x, y):
    """Source and drain Metal1 strips of a placed PCell, left to right."""
    return sorted(set(model_boxes(model, "metal1", x, y)), key=lambda box: box[0])


class SwitchPair:
    """Xma and Xmb as one two-finger PMOS: TA, gate A, unit drain, gate B, TB.

    Gate A is contacted above the active area, gate B below it, so that the unit drain
    can leave on Metal1 over the TB strip.
    """

    def __init__(self, cell, w, l, x, y):
        model = kit.device("pmos", w=2 * w, l=l, ng=2)
        cell.add(gdstk.Reference(model, (x, y)))
        self.ta, self.unit, self.tb = strips(model, x, y)
        fingers = sorted(set(model_boxes(model, "gatpoly", x, y)))
        activ = model_boxes(model, "activ", x, y)
        top = max(max(box[3] for box in activ) + kit.POLY_TO_ACTIV, self.ta[3] + 0.22)
        bottom = min(min(box[1] for box in activ) - kit.POLY_TO_ACTIV, self.ta[1] - 0.22)

        # gate A: pad pulled towards TA, clear of the unit drain riser
        finger = fingers[0]
        rect(cell, "gatpoly", finger[0], finger[3] - 0.01, finger[2], top)
        cx = self.unit[0] - kit.METAL1_SPACE - 0.01 - GATE_PAD / 2
        self.gate_a = gate_contact(cell, cx, top + GATE_PAD / 2,
                                   (cx - GATE_PAD / 2, top, finger[2], top + GATE_PAD))

        # gate B
        finger = fingers[-1]
        rect(cell, "gatpoly", finger[0], bottom, finger[2], finger[1] + 0.01)
        self.gate_b = gate_contact(cell, (finger[0] + finger[2]) / 2, bottom - GATE_PAD / 2)


def inverter(cell, nmos_size, pmos_size, x, y_n, y_p):
    """A static inverter, PMOS above NMOS on one poly finger; returns its pads."""
    nmos = kit.device("nmos", **nmos_size)
    pmos = kit.device("pmos", **pmos_size)
    cell.add(gdstk.Reference(nmos, (x, y_n)))
    cell.add(gdstk.Reference(pmos, (x, y_p)))
    n_strips, p_strips = strips(nmos, x, y_n), strips(pmos, x, y_p)
    n_finger = model_boxes(nmos, "gatpoly", x, y_n)[0]
    p_finger = model_boxes(pmos, "gatpoly", x, y_p)[0]
    rect(cell, "gatpoly", n_finger[0], n_finger[3] - 0.01, n_finger[2], p_finger[1] + 0.01)
    n_top = max(box[3] for box in model_boxes(nmos, "activ", x, y_n))
    p_bottom = min(box[1] for box in model_boxes(pmos, "activ", x, y_p))
    gate = gate_contact(cell, (n_finger[0] + n_finger[2]) / 2, (n_top + p_bottom) / 2)
    return {"gate": gate, "vss": n_strips[0], "out_n": n_strips[1],
            "vdd": p_strips[0], "out_p": p_strips[1], "psd": model_boxes(pmos, "psd", x, y_p)[0]}


def draw():
    cell = gdstk.Cell("loipix_dac")
    schematic = kit.Schematic(SCHEMATIC, "loipix_dac")
    devices, size, nets = schematic.devices, schematic.size, schematic.nets

    unit = size("Xmu0")
    for name in ROWS:
        if name != "Xmbp" and size(name) != unit:
            raise ValueError(f"{name} differs from Xmu0, and the array rows are drawn alike")
    for name, expected in THRESHOLD.items():
        if nets(name)[:3] != expected:
            raise ValueError(f"{name} is no longer on {' '.join(expected)}")
    if ROWS.index("Xmtb") != 0 or ROWS.index("Xmt") != len(ROWS) - 1:
        raise ValueError("the threshold pair no longer takes the end rows of the array")
    reference = size("Xmbp")
    switch = size("Xma0")

    # units, their switches and the gate nets of each
    switches = {}
    for name, (model, terminals, params) in devices.items():
        drain, gate, source, _ = terminals
        if drain in ("TA", "TB") and name not in THRESHOLD:
            if params != switch:
                raise ValueError(f"{name} differs from Xma0, and the switch pairs share one PCell")
            switches.setdefault(source, {})[drain] = gate
    row_gates = {}
    for name in ROWS:
        if name not in THRESHOLD and name != "Xmbp":
            drain = nets(name)[0]
            row_gates[name] = (switches[drain]["TA"], switches[drain]["TB"])

    # inverter columns: input line left of the column, output line on its drain strip
    inverter_nets = [(nets(n)[1], nets(n)[0]) for n, _ in INVERTERS]
    column_x = [0.75 + COLUMN * index for index in range(len(INVERTERS))]
    model_n = kit.device("nmos", **size(INVERTERS[0][0]))
    drain_x = kit.bounds(model_n, "metal1")[-1]
    drain_offset = (drain_x[0] + drain_x[2]) / 2
    line_x = {}
    for x, (gate, output) in zip(column_x, inverter_nets):
        line_x[gate] = x - 0.35
        line_x[output] = x + drain_offset

    # floor plan, bottom up, with NW.c and NW.d (0.31) and pSD.j (0.30) kept at the well edge
    y_inv_n = RAIL + 0.25
    well_y = y_inv_n + 0.65
    y_inv_p = well_y + 0.35
    y_bar_tap = y_inv_p + 0.6
    y_rows = [y_bar_tap + 1.3 + ROW * index for index in range(len(ROWS))]
    x_pair = kit.snap(max(line_x.values()) + 0.4)
    pair_model = kit.device("pmos", w=2 * switch["w"], l=switch["l"], ng=2)
    pair_width = max(box[2] for box in kit.bounds(pair_model, "activ"))
    x_unit = x_pair + pair_width + 0.21

    # unit array
    array = []
    for name, y in zip(ROWS, y_rows):
        sizes = reference if name == "Xmbp" else unit
        array.append((name, y, kit.Mos(cell, "pmos", sizes["w"], sizes["l"], sizes["ng"], x_unit, y)))
    width = kit.snap(max(m.sd[-1][2] for _, _, m in array) + 0.07 + 0.31)
    supply_x = centre(array[0][2].sd[-1])[0]

    # NWell over every PMOS and NWell tie
    top_tap = array[-1][2].box[3] + 0.25
    height = kit.snap(top_tap + 1.0 + 0.24)
    rect(cell, "nwell", 0.35, well_y, width, height)

    # VSS: rail with substrate ties and inverter sources
    rect(cell, "metal1", 0, 0, width, RAIL)
    pin(cell, "VSS", "metal3", 0, 0, width, RAIL)
    for x in [0.2 + 2.9 * index for index in range(int((width - 1.0) / 2.9) + 1)]:
        kit.tap(cell, "ptap1", x, 0.06)
        if x + 1.45 < width - 0.3:
            via(cell, x + 1.45, RAIL / 2, "metal1", "metal3")

    # VDD: top rail with well ties, unit sources, bottom bar with well ties
    rail_y0 = top_tap + 0.03
    rect(cell, "metal1", 0, rail_y0, width, top_tap + 0.97)
    pin(cell, "VDD", "metal3", 0, top_tap, width, top_tap + 1.0)
    well_tie(cell, 0.6, width - 0.31, top_tap)
    for x in [2.0 + 2.9 * index for index in range(int((width - 2.6) / 2.9) + 1)]:
        via(cell, x, top_tap + 0.5, "metal1", "metal3")
    bar_y = y_bar_tap + 0.5
    well_tie(cell, column_x[0], width - 0.31, y_bar_tap)
    rect(cell, "metal1", supply_x - 0.15, bar_y - 0.15, supply_x + 0.15, rail_y0 + 0.1)

    # inverters
    implants = []
    for x, (n_name, p_name), (gate_net, output_net) in zip(column_x, INVERTERS, inverter_nets):
        pads = inverter(cell, size(n_name), size(p_name), x, y_inv_n, y_inv_p)
        implants.append(pads["psd"])
        rect(cell, "metal1", pads["vss"][0], RAIL - 0.1, pads["vss"][2], pads["vss"][3])
        rect(cell, "metal1", pads["vdd"][0], pads["vdd"][1], pads["vdd"][2], bar_y)
        gx, gy = centre(pads["gate"])
        lx = line_x[gate_net]
        rect(cell, "metal1", lx - 0.15, gy - WIRE / 2, gx, gy + WIRE / 2)
        line_via(cell, lx, gy)
        for strip in (pads["out_n"], pads["out_p"]):
            line_via(cell, *centre(strip))

    # the PMOS implants are joined, since the gaps between them break pSD.b
    rect(cell, "psd", implants[0][0], implants[0][1], implants[-1][2], implants[-1][3])

    # gate lines from the inverters up the array
    lines_top = y_rows[-2] + 1.0
    for net, x in line_x.items():
        bottom = {gate: y_inv_p - 0.5 for gate, _ in inverter_nets}.get(net, y_inv_n)
        rect(cell, "metal2", x - LINE / 2, bottom, x + LINE / 2, lines_top)

    # rows: switch pair left of each unit, unit drain over to it on Metal1
    ta_vias, tb_vias = [], []
    bias_vias, threshold_gates = [], []
    for name, y, m in array:
        drain = m.sd[0]
        _, gy0, gx1, _ = m.gate
        band = (gy0, gy0 + 0.16)
        if name in THRESHOLD:
            threshold_gates.append(centre(m.gate))
            if name == "Xmtb":
                rect(cell, "metal1", drain[0], drain[3] - 0.01, drain[2], band[1])
                rect(cell, "metal1", drain[0], band[0], gx1, band[1])
            else:
                xmt_drain = centre(drain)
            continue
        bias_vias.append(centre(m.gate))
        if name == "Xmbp":
            reference_gate = centre(m.gate)
            rect(cell, "metal1", drain[0], drain[3] - 0.01, drain[2], band[1])
            rect(cell, "metal1", drain[0], band[0], gx1, band[1])
            continue
        pair = SwitchPair(cell, switch["w"], switch["l"], x_pair, y)
        rect(cell, "metal1", pair.unit[0], pair.unit[3] - 0.01, pair.unit[2], band[1])
        rect(cell, "metal1", drain[0], drain[3] - 0.01, drain[2], band[1])
        rect(cell, "metal1", pair.unit[0], band[0], drain[2], band[1])
        for strip, vias in ((pair.ta, ta_vias), (pair.tb, tb_vias)):
            vias.append(centre(strip))
            via(cell, *centre(strip), "metal1", "metal3")
        gate_a, gate_b = row_gates[name]
        for pad, net in ((pair.gate_a, gate_a), (pair.gate_b, gate_b)):
            px, py = centre(pad)
            lx = line_x[net]
            rect(cell, "metal1", lx - 0.15, py - WIRE / 2, px, py + WIRE / 2)
            line_via(cell, lx, py)

    # IB_DAC: diode-connected reference and unit gates on one Metal2 line, pin on the right edge
    bias_x = bias_vias[0][0]
    rect(cell, "metal2", bias_x - LINE / 2, bias_vias[0][1] - 0.15, bias_x + LINE / 2, bias_vias[-1][1] + 0.15)
    for x, y in bias_vias:
        via(cell, x, y, "metal1", "metal2")
    ib_x, ib_y = reference_gate
    via(cell, ib_x, ib_y, "metal2", "metal3")
    rect(cell, "metal3", ib_x - 0.19, ib_y - 0.3, width - 0.6, ib_y + 0.3)
    pin(cell, "IB_DAC", "metal3", width - 0.6, ib_y - 0.3, width, ib_y + 0.3)

    # IB_TH: Xmtb and Xmt gates on a Metal3 line left of the IB_DAC line, pin on the right edge
    # at the Xmt row, above IB_DAC
    th_x = bias_x - IB_TH_OFFSET
    for x, y in threshold_gates:
        rect(cell, "metal1", th_x, y - WIRE / 2, x, y + WIRE / 2)
        via(cell, th_x, y, "metal1", "metal3")
    half = kit.LANDING["metal3"] / 2
    rect(cell, "metal3", th_x - half, threshold_gates[0][1], th_x + half, threshold_gates[-1][1])
    th_y = xmt_drain[1]
    if th_y + 0.3 + kit.METAL_SPACE > rail_y0 or threshold_gates[-1][1] + 0.19 + kit.METAL_SPACE > top_tap:
        raise ValueError("IB_TH comes too close to the VDD rail")
    rect(cell, "metal3", th_x - half, th_y - 0.3, width - 0.6, th_y + 0.3)
    pin(cell, "IB_TH", "metal3", width - 0.6, th_y - 0.3, width, th_y + 0.3)

    # TA and TB buses, pins on the left edge
    ta_x, tb_x = ta_vias[0][0], tb_vias[0][0]
    ta_pin = (y_rows[-2] + 0.05, y_rows[-2] + 0.65)
    tb_pin = (ta_pin[1] + 0.3, ta_pin[1] + 0.9)
    half = kit.LANDING["metal3"] / 2
    rect(cell, "metal3", ta_x - half, ta_vias[0][1] - half, ta_x + half, ta_pin[1])
    rect(cell, "metal3", tb_x - half, tb_vias[0][1] - half, tb_x + half, tb_pin[1])
    rect(cell, "metal3", 0, ta_pin[0], ta_x + half, ta_pin[1])
    rect(cell, "metal3", 0, tb_pin[0], tb_x + half, tb_pin[1])
    pin(cell, "TA", "metal3", 0, ta_pin[0], 0.6, ta_pin[1])
    pin(cell, "TB", "metal3", 0, tb_pin[0], 0.6, tb_pin[1])

    # Xmt into TA: Metal1 to the TA column, then Metal2 down to the top TA via, since TB's
    # pin blocks Metal3 there
    top_ta = ta_vias[-1]
    rect(cell, "metal1", ta_x - LINE / 2, xmt_drain[1] - kit.METAL1_WIDTH / 2, xmt_drain[0], xmt_drain[1] + kit.METAL1_WIDTH / 2)
    line_via(cell, ta_x, xmt_drain[1])
    rect(cell, "metal2", ta_x - LINE / 2, top_ta[1], ta_x + LINE / 2, xmt_drain[1] + kit.VIA / 2 + kit.VIA_END)

    # TRIM pins on the left edge, dropped onto their lines
    for index, (gate_net, _) in enumerate(inverter_nets):
        y0 = y_rows[0] + 0.1 + 1.0 * index
        lx = line_x[gate_net]
        rect(cell, "metal3", 0, y0, max(0.6, lx + 0.15), y0 + 0.6)
        pin(cell, gate_net, "metal3", 0, y0, 0.6, y0 + 0.6)
        cut(cell, "via2", lx, y0 + 0.3)

    return cell
