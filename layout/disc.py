"""Layout of loipix_disc.

The two input pairs sit side by side in wells of their own, with the NMOS loads and the bias pair
below them and the PMOS of the VDD well on top. The mirror, clamp and output NMOS form a row right
over the decision pair, and the hysteresis and output PMOS stand over their NMOS, because every
femtofarad on X delays a hit near threshold by about 13 ns.
"""

import gdstk

from layout import kit
from layout.kit import Mos, hwire, pin, rect, snap, tap, via, vwire

SCHEMATIC = kit.ROOT / "spice" / "loipix_disc.spice"

PAIR_GAP = 0.42
LOAD_GAP = 0.6
ROW_GAP = 0.6
WELL_ENCLOSURE = 0.31
TAP_ENCLOSURE = 0.24
# a well tie carries its own nBuLay, which needs 2.2 um of PWell to a well of another net (NBL.d)
WELL_GAP = 2.2
PIN = 0.6

# rows (bottom of Activ) and tracks, bottom to top
ROW_LOAD = 1.3
# TA and TB run the width of the block to the trim DAC, 1.4 um apart to keep their coupling low
TRACK_TB = 3.4
TRACK_TA = 4.8
ROW_PAIR = 5.9
LINK_X = 6.65
LINK_Q = 7.35
TRACK_INP = 7.45
ROW_MIRROR = 7.75
TRACK_INN = 8.35
JOG_CT = 8.85
# The VDD row stands 0.4 um higher than its wells need. This keeps the Y bar under it away from the
# X line of the mirror row, because coupling between X and Y counts several times over.
ROW_VDD = 9.8
TRACK_PB = ROW_VDD + 2.7
VDD_BUS = (ROW_VDD + 3.05, ROW_VDD + 3.55)


def draw():
    cell = gdstk.Cell("loipix_disc")
    devices = kit.netlist_devices(SCHEMATIC, "loipix_disc")

    def size(name, split=1, fold=1):
        model, _, params = devices[name]
        kind = "pmos" if "pmos" in model else "nmos"
        return kind, snap(params["w"] / split), params["l"], params["ng"] * fold

    def extent(name, split=1, fold=1):
        kind, w, l, ng = size(name, split, fold)
        boxes = kit.bounds(kit.device(kind, w=w, l=l, ng=ng), "activ")
        return max(box[2] for box in boxes) - min(box[0] for box in boxes)

    def place(name, x, y, side, split=1, fold=1, gate_at=None):
        kind, w, l, ng = size(name, split, fold)
        x, y = snap(x), snap(y)
        mos = Mos(cell, kind, w, l, ng, x, y, gate_side=side, gate_at=None if gate_at is None else snap(gate_at))
        model = kit.device(kind, w=w, l=l, ng=ng)
        mos.implant = [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in kit.bounds(model, "psd")]
        activ = kit.bounds(model, "activ")
        mos.right = x + max(box[2] for box in activ)
        mos.top = y + max(box[3] for box in activ)
        return mos

    def probe(name, side, fold=1):
        kind, w, l, ng = size(name, fold=fold)
        return Mos(gdstk.Cell("scratch"), kind, w, l, ng, 0, 0, gate_side=side)

    def join_implant(row):
        """Fill the pSD gaps between neighbouring PMOS, which are narrower than pSD.b allows."""
        for left, right in zip(row, row[1:]):
            a, b = left.implant[0], right.implant[0]
            if b[0] - a[2] < 0.31:
                rect(cell, "psd", a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))

    def route(layer, points, width=None):
        """A wire through the points, each segment running half a width past its ends."""
        width = width or (kit.METAL1_WIDTH if layer == "metal1" else kit.METAL_WIDTH)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
                 max(x0, x1) + width / 2, max(y0, y1) + width / 2)

    def span(layer, *boxes):
        """One rectangle over several pads, so that their small offsets leave no notch."""
        return rect(cell, layer, min(box[0] for box in boxes), min(box[1] for box in boxes),
                    max(box[2] for box in boxes), max(box[3] for box in boxes))

    def strip(mos, index):
        return mos.strip_centre(index)

    def extend(mos, index, y):
        """Extend an S/D strip on Metal1 up or down to y."""
        x0, y0, x1, y1 = mos.sd[index]
        return rect(cell, "metal1", x0, min(y0, y), x1, max(y1, y))

    def stacked(lower_name, upper_name, x, y):
        """Two devices on one gate net, the lower with its gate on top and the upper below, whose
        contacts sit 0.34 um apart on one merged poly bar."""
        lower = place(lower_name, x, y, "top")
        upper = place(upper_name, x, lower.gate_centre[1] + 0.34 - probe(upper_name, "bottom").gate_centre[1], "bottom")
        rect(cell, "gatpoly", min(lower.gates[0][0], upper.gates[0][0]), lower.gate_centre[1],
             max(lower.gates[-1][2], upper.gates[-1][2]), upper.gate_centre[1])
        rect(cell, "metal1", lower.gate[0], lower.gate[1], lower.gate[2], upper.gate[3])
        return lower, upper

    def riser(x, y0, y1, end="metal2"):
        """From Metal1 at y0 up or down to y1 on Metal3, landing there on Metal2 or Metal1."""
        via(cell, x, y0, "metal1", "metal3")
        vwire(cell, "metal3", x, y0, y1)
        via(cell, x, y1, end, "metal3")

    # loads: the TA and TB stacks side by side, upper halves (a) above lower halves (b); the
    # drain of the upper half is on the right, the shared node on the left
    load_width = extent("Xm3a")
    load_x = [0.8, 0.8 + load_width + LOAD_GAP]
    loads = [stacked(low, high, x, ROW_LOAD) for (low, high), x in zip([("Xm3b", "Xm3a"), ("Xm4b", "Xm4a")], load_x)]
    for (lower, upper), track in zip(loads, [TRACK_TA, TRACK_TB]):
        extend(lower, 1, 0.6)
        rect(cell, "metal1", lower.sd[0][0], lower.sd[0][1], lower.sd[0][2], upper.sd[0][3])
        dx, dy = strip(upper, 1)
        hwire(cell, "metal1", upper.gate[0], upper.sd[1][2], upper.gate_centre[1])
        extend(upper, 1, upper.gate_centre[1])
        via(cell, dx, dy, "metal1", "metal3")
        vwire(cell, "metal3", dx, dy, track)
        via(cell, dx, track, "metal2", "metal3")

    # bias pair on one merged gate, right of the loads
    xmbn, xmbs = stacked("Xmbn", "Xmbs", load_x[1] + load_width + 0.72, ROW_LOAD)
    extend(xmbn, 0, 0.6)
    rect(cell, "metal1", xmbn.sd[0][0], xmbn.sd[0][1], xmbn.sd[0][2], xmbs.sd[0][3])
    ib_y = xmbs.gate_centre[1]
    ib_x = snap(xmbn.right + 1.0)
    hwire(cell, "metal1", xmbs.gate[0], ib_x, ib_y)
    extend(xmbn, 1, ib_y)
    via(cell, ib_x, ib_y, "metal1", "metal3")

    # preamplifier pair in the CS well: gates on top, drains down to TA and TB
    cs_width = extent("Xm1", split=2)
    cs = [place(name, 0.8 + index * (cs_width + PAIR_GAP), ROW_PAIR, "top", split=2)
          for index, name in enumerate(["Xm1", "Xm1", "Xm2", "Xm2", "Xm1", "Xm1"])]
    join_implant(cs)
    cs_left, cs_right = cs[0].sd[0][0] - 0.07, cs[-1].right
    cs_bus = (ROW_PAIR - 0.8, ROW_PAIR - 0.3)
    cs_tap = tap(cell, "ntap1", cs_right + 0.4, ROW_PAIR - 0.9)
    rect(cell, "metal1", cs_left, cs_bus[0], cs_tap[2] - 0.08, cs_bus[1])
    cs_well = rect(cell, "nwell", cs_left - WELL_ENCLOSURE, cs_tap[1] - TAP_ENCLOSURE, cs_tap[2] + TAP_ENCLOSURE,
                   cs[0].sd[0][3] + WELL_ENCLOSURE)
    for index, mos in enumerate(cs):
        extend(mos, 0, cs_bus[1] - 0.05)
        gx, gy = mos.gate_centre
        dx, dy = strip(mos, 1)
        if index in (0, 5):
            extend(mos, 1, cs_bus[1] - 0.05)
            extend(mos, 0, gy)
            hwire(cell, "metal1", mos.sd[0][0], gx, gy)
        elif index in (1, 4):
            via(cell, dx, dy)
            vwire(cell, "metal2", dx, dy, TRACK_TA)
            via(cell, gx, gy)
            vwire(cell, "metal2", gx, gy, TRACK_INP)
        else:
            riser(dx, dy, TRACK_TB)
            riser(gx, gy, TRACK_INN)

    # decision pair in the CT well: gates below on TA and TB, drains up to the mirror row
    ct_width = extent("Xm5", split=2)
    ct_x = cs_well[2] + WELL_GAP + WELL_ENCLOSURE
    ct = [place(name, ct_x + index * (ct_width + PAIR_GAP), ROW_PAIR, "bottom", split=2)
          for index, name in enumerate(["Xm5", "Xm5", "Xm6", "Xm6", "Xm5", "Xm5"])]
    join_implant(ct)
    ct_left, ct_right = ct[0].sd[0][0] - 0.07, ct[-1].right
    ct_bus = (ROW_PAIR + 0.6, ROW_PAIR + 0.9)
    ct_drop = snap(ct_left - 0.7)
    rect(cell, "metal1", ct_drop - 0.2, ct_bus[0], ct_right, ct_bus[1])
    ct_tap = tap(cell, "ntap1", ct_right + 0.4, ROW_PAIR - 0.9)
    rect(cell, "metal1", ct_tap[0] + 0.08, ct_tap[3] - 0.1, ct_tap[2] - 0.08, ct_bus[1])
    rect(cell, "metal1", ct_right - 0.2, ct_bus[0], ct_tap[2] - 0.08, ct_bus[1])
    ct_well = rect(cell, "nwell", ct_left - WELL_ENCLOSURE, ct_tap[1] - TAP_ENCLOSURE, ct_tap[2] + TAP_ENCLOSURE,
                   ct[0].top + WELL_ENCLOSURE)
    for index, mos in enumerate(ct):
        extend(mos, 0, ct_bus[0] + 0.05)
        gx, gy = mos.gate_centre
        if index in (0, 5):
            extend(mos, 1, ct_bus[0] + 0.05)
            extend(mos, 0, gy)
            hwire(cell, "metal1", mos.sd[0][0], gx, gy)
        elif index in (1, 4):
            riser(gx, gy, TRACK_TB)
        else:
            via(cell, gx, gy)
            vwire(cell, "metal2", gx, gy, TRACK_TA)
    q_drains = [strip(ct[index], 1) for index in (1, 4)]
    x_drains = [strip(ct[index], 1) for index in (2, 3)]

    # mirror row above the decision pair: the diode Xm7 right over the first Q drain, then the
    # mirror output, the clamp, the inverter and the output device
    xm7 = place("Xm7", q_drains[0][0] - extent("Xm7") + 0.15, ROW_MIRROR, "top")
    xm8 = place("Xm8", xm7.right + ROW_GAP, ROW_MIRROR, "top")
    xmc = place("Xmc", xm8.right + ROW_GAP, ROW_MIRROR, "top")
    xmdn_x = snap(xmc.right + 0.8)
    xmdn = place("Xmdn", xmdn_x, ROW_MIRROR, "top", gate_at=xmdn_x + 0.2)
    xmon_x = snap(xmdn.right + 0.7)
    xmon = place("Xmon", xmon_x, ROW_MIRROR, "top", gate_at=xmon_x + 0.15)
    vss_bus = (ROW_MIRROR - 0.75, ROW_MIRROR - 0.45)
    row_tap = tap(cell, "ptap1", xm7.sd[0][0] - 0.07 - 0.4 - 0.78, vss_bus[0])
    vss_x = snap((row_tap[0] + row_tap[2]) / 2)
    rect(cell, "metal1", row_tap[0] + 0.14, vss_bus[0], xmon.right, vss_bus[1])
    for mos in (xm7, xm8, xmdn, xmon):
        extend(mos, 0, vss_bus[1] - 0.05)
    via(cell, vss_x, (vss_bus[0] + vss_bus[1]) / 2, "metal1", "metal3")
    vwire(cell, "metal3", vss_x, 0.4, (vss_bus[0] + vss_bus[1]) / 2)

    # Q: the diode drain and both mirror gates on Metal1; the decision drains and the clamp
    # source on a Metal2 link under the row
    span("metal1", xm7.gate, xm8.gate)
    extend(xm7, 1, xm7.gate_centre[1])
    qx, qy = strip(xm7, 1)
    via(cell, q_drains[0][0], q_drains[0][1])
    vwire(cell, "metal2", q_drains[0][0], q_drains[0][1], qy)
    via(cell, qx, qy)
    via(cell, q_drains[1][0], q_drains[1][1])
    vwire(cell, "metal2", q_drains[1][0], q_drains[1][1], LINK_Q)
    cx, cy = strip(xmc, 1)
    via(cell, cx, cy)
    vwire(cell, "metal2", cx, LINK_Q, cy)
    hwire(cell, "metal2", q_drains[0][0] - 0.1, q_drains[1][0] + 0.1, LINK_Q)

    # X: both inner decision drains on a Metal3 link, which crosses the Q link on Metal2 rather
    # than running beside it, and one riser to the mirror drain, the clamp and the inverter gate
    for x, y in x_drains:
        via(cell, x, y, "metal1", "metal3")
        vwire(cell, "metal3", x, y, LINK_X)
    hwire(cell, "metal3", x_drains[0][0] - 0.1, x_drains[1][0] + 0.1, LINK_X)
    x_col, x_row = strip(xm8, 1)
    vwire(cell, "metal3", x_col, LINK_X, x_row)
    via(cell, x_col, x_row, "metal1", "metal3")
    rect(cell, "metal1", xm8.sd[1][0], xmc.sd[0][1], xmc.sd[0][2], xmc.sd[0][3])
    extend(xmc, 0, xmc.gate[3])
    span("metal1", (xmc.sd[0][0],) + tuple(xmc.gate[1:]), xmdn.gate)

    # VDD well: the hysteresis and output PMOS stand over their NMOS columns
    def over(name, column, fold=1):
        return snap(column - extent(name, fold=fold) + 0.15)

    y_col = strip(xmdn, 1)[0]
    hit_col = strip(xmon, 1)[0]
    q_col = snap((xm7.gate_centre[0] + xm8.gate_centre[0]) / 2)
    xmhq_x = over("Xmhq", q_col)
    xmhq = place("Xmhq", xmhq_x, ROW_VDD, "bottom", gate_at=xmhq_x - 0.2)
    xmhx_x = over("Xmhx", x_col)
    xmhx = place("Xmhx", xmhx_x, ROW_VDD, "bottom", gate_at=xmhx_x + 1.2)
    xmdp = place("Xmdp", over("Xmdp", y_col), ROW_VDD, "top")
    xmop = place("Xmop", over("Xmop", hit_col), ROW_VDD, "bottom", gate_at=xmon.gate_centre[0])
    # the CS tail drops between the first A drain and the first B gate, leaving room for a well
    # tie at the left end of the VDD row
    cs_drop = snap((strip(cs[1], 1)[0] + cs[2].gate_centre[0]) / 2 - 0.1)
    xm0_width = extent("Xm0", fold=2)
    xm0_x = snap(cs_drop - xm0_width / 2)
    # the tails are folded in two; their gate contacts sit over the first finger, off the drain
    first_gate = probe("Xm0", "top", fold=2).gates[0]
    xm0 = place("Xm0", xm0_x, ROW_VDD, "top", fold=2, gate_at=xm0_x + (first_gate[0] + first_gate[2]) / 2)
    xm9_x = snap(xm0.right + 0.45)
    first_gate = probe("Xm9", "top", fold=2).gates[0]
    xm9 = place("Xm9", xm9_x, ROW_VDD, "top", fold=2, gate_at=xm9_x + (first_gate[0] + first_gate[2]) / 2)
    xmbp = place("Xmbp", xm9.right + 0.45, ROW_VDD, "top")
    join_implant([xm0, xm9, xmbp])
    join_implant([xmhq, xmhx, xmdp, xmop])
    # The hysteresis tail is 10 um long and gets a second row over the hysteresis and output
    # devices. S barely moves, so its longer wire costs nothing (2 fF there adds under 1 ns).
    xmh = place("Xmh", xmhq_x - 1.6, ROW_VDD + 1.2, "top")

    # X, Q and Y straight down into the mirror row
    extend(xmhx, 1, xm8.sd[1][3])
    extend(xmhq, 1, xm7.gate_centre[1])
    # Xmdn's gate is one contact wide, so its contact cannot move off the drain column and Y
    # rises on Metal2 past it
    y_bar = span("metal1", xmhx.gate, xmop.gate)
    y_bar_y = snap((y_bar[1] + y_bar[3]) / 2)
    for y in (strip(xmdn, 1)[1], y_bar_y, strip(xmdp, 1)[1]):
        via(cell, y_col, y)
    vwire(cell, "metal2", y_col, strip(xmdn, 1)[1], strip(xmdp, 1)[1])
    rect(cell, "metal2", y_col - 0.19, y_bar_y, y_col + 0.19, strip(xmdp, 1)[1])
    span("metal1", xmon.gate, xmop.gate)

    # HIT: output drains joined, up to the hysteresis gate and out to the port
    rect(cell, "metal1", xmon.sd[1][0], xmon.sd[1][1], xmon.sd[1][2], xmop.sd[1][3])
    hit_y = snap((xmon.gate[3] + y_bar[1]) / 2)
    via(cell, hit_col, hit_y, "metal1", "metal3")
    hx, hy = xmhq.gate_centre
    via(cell, hx, hy, "metal1", "metal3")
    width = snap(max(ib_x, xmh.right + 1.9, ct_well[2]) + 0.5)
    edge_x = width - 0.1 - PIN / 2
    route("metal3", [(hx, hy), (hx, hit_y), (edge_x, hit_y)])

    # S: hysteresis sources joined over Xmhq's drain, the tail drain dropping onto them
    s_y = ROW_VDD + 0.65
    extend(xmhq, 0, s_y)
    extend(xmhx, 0, s_y)
    extend(xmh, 0, s_y)
    hwire(cell, "metal1", xmh.sd[0][0], xmhx.sd[0][2], s_y)

    # tails: Xm0 straight down onto the CS bus, Xm9 over a jog onto the CT bus
    dx, dy = strip(xm0, 1)
    riser(dx, dy, (cs_bus[0] + cs_bus[1]) / 2, end="metal1")
    dx, dy = strip(xm9, 1)
    ct_y = (ct_bus[0] + ct_bus[1]) / 2
    via(cell, dx, dy, "metal1", "metal3")
    route("metal3", [(dx, dy), (dx, JOG_CT), (ct_drop, JOG_CT), (ct_drop, ct_y)])
    via(cell, ct_drop, ct_y, "metal1", "metal3")

    # PB: gates on top, the diode drain, and the riser from the bias pair
    for mos in (xm0, xm9, xmh, xmdp, xmbp):
        gx, gy = mos.gate_centre
        via(cell, gx, gy)
        vwire(cell, "metal2", gx, gy, TRACK_PB)
    px, py = strip(xmbp, 1)
    via(cell, px, py)
    vwire(cell, "metal2", px, py, TRACK_PB)
    pb_x = snap(xmop.right + 0.5)
    hwire(cell, "metal2", xm0.gate_centre[0] - 0.1, pb_x + 0.1, TRACK_PB)
    bx, by = strip(xmbs, 1)
    riser_y = TRACK_TA + 0.6
    via(cell, bx, by, "metal1", "metal3")
    route("metal3", [(bx, by), (pb_x, by), (pb_x, riser_y)])
    via(cell, pb_x, riser_y, "metal2", "metal3")
    vwire(cell, "metal2", pb_x, riser_y, TRACK_PB)

    # sources up to the VDD bus; under Xmh the output and inverter loads rise on Metal3
    for mos in (xm0, xm9, xmbp):
        for index in range(0, len(mos.sd), 2):
            extend(mos, index, VDD_BUS[0] + 0.05)
    extend(xmh, 1, VDD_BUS[0] + 0.05)
    height = snap(VDD_BUS[1] + 0.4)
    risers = []
    for mos in (xmdp, xmop):
        sx, sy = strip(mos, 0)
        extend(mos, 0, ROW_VDD + 0.75)
        via(cell, sx, ROW_VDD + 0.75, "metal1", "metal3")
        vwire(cell, "metal3", sx, ROW_VDD + 0.75, height - 0.4)
        risers.append(sx)
    ties = [tap(cell, "ntap1", snap(xm0.sd[0][0] - 0.07 - 0.6 - 1.0), ROW_VDD),
            tap(cell, "ntap1", snap(xmbp.right + 0.6), ROW_VDD),
            tap(cell, "ntap1", snap(xmh.right + 0.45), ROW_VDD + 1.2)]
    for x0, _, x1, y1 in ties:
        rect(cell, "metal1", x0 + 0.08, y1 - 0.1, x1 - 0.08, VDD_BUS[0] + 0.05)
    vdd_well_top = max(max(tie[3] for tie in ties) + TAP_ENCLOSURE, xm0.top + WELL_ENCLOSURE)
    rect(cell, "nwell", ties[0][0] - TAP_ENCLOSURE, ROW_VDD - WELL_ENCLOSURE, ties[-1][2] + TAP_ENCLOSURE, vdd_well_top)
    rect(cell, "metal1", 0.3, VDD_BUS[0], width - 0.3, VDD_BUS[1])

    # substrate ties under the VSS bus
    rect(cell, "metal1", 0.3, 0.15, width - 0.3, 0.75)
    x = 0.6
    while x < width - 1.0:
        tap(cell, "ptap1", x, 0.06)
        x += 4.8

    # rails and ports
    rect(cell, "metal3", 0, 0, width, 0.8)
    rect(cell, "metal3", 0, height - 0.8, width, height)
    for x in [1.5 + 4.0 * step for step in range(int((width - 2.0) / 4.0) + 1)]:
        via(cell, x, 0.45, "metal1", "metal3")
        if all(abs(x - riser) > 0.7 for riser in risers):
            via(cell, x, (VDD_BUS[0] + VDD_BUS[1]) / 2, "metal1", "metal3")
    pin(cell, "VSS", "metal3", 0, 0, width, 0.8)
    pin(cell, "VDD", "metal3", 0, height - 0.8, width, height)

    inp_x = 0.4
    hwire(cell, "metal2", inp_x, cs[4].gate_centre[0] + 0.1, TRACK_INP)
    hwire(cell, "metal2", inp_x, cs[3].gate_centre[0] + 0.1, TRACK_INN)
    for net, y in (("INP", TRACK_INP), ("INN", TRACK_INN)):
        via(cell, inp_x, y, "metal2", "metal3")
        pin(cell, net, "metal3", inp_x - PIN / 2, y - PIN / 2, inp_x + PIN / 2, y + PIN / 2)

    hwire(cell, "metal2", strip(cs[1], 1)[0] - 0.1, edge_x, TRACK_TA)
    hwire(cell, "metal2", strip(cs[2], 1)[0] - 0.1, edge_x, TRACK_TB)
    for net, y in (("TA", TRACK_TA), ("TB", TRACK_TB)):
        via(cell, edge_x, y, "metal2", "metal3")
        pin(cell, net, "metal3", edge_x - PIN / 2, y - PIN / 2, edge_x + PIN / 2, y + PIN / 2)
    hwire(cell, "metal3", ib_x, edge_x, ib_y)
    for net, y in (("IB_DISC", ib_y), ("HIT", hit_y)):
        pin(cell, net, "metal3", edge_x - PIN / 2, y - PIN / 2, edge_x + PIN / 2, y + PIN / 2)
    return cell
