"""Layout of loipix_fb: Mf amid its replicas and the hold pair, the level shift, the PMOS mirror and C_D over them."""

import gdstk

from layout import kit
from layout.kit import Mos, hbar, pin, rect, snap, tap, vbar, via, well_tie

SCHEMATIC = kit.ROOT / "spice" / "loipix_fb.spice"

REPLICAS = [f"Xr{index}" for index in range(10)]
# drain, gate and source that the drawing wires each device to; DG is drawn as D
NETS = {"Xmf": "OUT VGF IN", "Xm1": "VDD DG X", "Xm2": "VGF VGF X", "Xnb": "NB NB VSS",
        "Xsink": "X NB VSS", "Xpref": "IB_FB IB_FB VDD", "Xpd": "D IB_FB VDD",
        "Xp2": "VGF IB_FB VDD", "Xps": "NB IB_FB VDD", "Xcd": "D VSS"}
NETS.update({name: "D VGF VBL" for name in REPLICAS})
NETS.update({"Xmh": "OUT VGF BL", "Xmhd": "BL VGF BL"})
# replica column from the bottom up: the hold unit and its shorted twin at the ends keep the
# outer replicas between neighbours of their own size, and put BL at the bottom by the pads
COLUMN = ["Xmhd"] + REPLICAS[:5] + ["Xmf"] + REPLICAS[5:] + ["Xmh"]
# PMOS rows from the bottom up, None being a dummy; the reference and Xpd are in the middle
MIRROR = [None, "Xps", "Xpd", "Xpref", "Xp2", None]

RAIL = 0.9
PITCH = 1.1          # row pitch of the NMOS columns and the PMOS mirror
PAD = 0.6            # port pads
LINE_PITCH = 0.6     # Metal2 lines between the columns
VBL_X = 0.9          # VBL line on Metal1, left of the replica column
REPLICA_X = 1.25
GATE_INSET = 0.74    # gate contact of a diode unit, this far in from its right end
BOTTOM_ROW = RAIL + 0.25
MIRROR_GAP = 1.2     # from the last NMOS row to the first PMOS row
OUT_DROP = 2 * PITCH  # OUT pad below the IN pad
CAP_GAP = 0.25
BL_X = 2.5           # BL on Metal4, up the column over the gates
LANDING_HALF = kit.LANDING["metal3"] / 2


def tie_all(cell, mos):
    """A dummy: gate and every strip joined at the level of the gate pad."""
    _, gy0, _, gy1 = mos.gate
    for strip in mos.sd:
        rect(cell, "metal1", strip[0], strip[1], strip[2], gy1)
    rect(cell, "metal1", mos.sd[0][0], gy0, mos.sd[-1][2], gy1)


def diode(cell, mos, index):
    """Gate pad joined to one of its own strips."""
    strip = mos.sd[index]
    gx0, gy0, gx1, gy1 = mos.gate
    rect(cell, "metal1", strip[0], strip[1], strip[2], gy1)
    rect(cell, "metal1", min(gx0, strip[0]), gy0, max(gx1, strip[2]), gy1)


def stub(cell, mos, index, x):
    """A Metal1 stub at strip height from one strip to a Via1 at x."""
    sx, sy = mos.strip_centre(index)
    hbar(cell, "metal1", sx, x, sy, kit.METAL1_WIDTH)
    via(cell, x, sy)


def draw():
    cell = gdstk.Cell("loipix_fb")
    schematic = kit.Schematic(SCHEMATIC, "loipix_fb_core")
    devices, size, nets = schematic.devices, schematic.size, schematic.nets

    def place(kind, sizes, x, y, gate_at=None):
        return Mos(cell, kind, sizes["w"], sizes["l"], sizes["ng"], snap(x), snap(y), gate_at=gate_at)

    def width_of(kind, sizes):
        model = kit.device(kind, w=sizes["w"], l=sizes["l"], ng=sizes["ng"])
        return max(box[2] for box in kit.bounds(model, "activ"))

    # the drawing joins devices by position, so check the nets and sizes it assumes
    if set(devices) != set(NETS):
        raise ValueError(f"loipix_fb_core holds {sorted(set(devices) ^ set(NETS))} that the drawing does not expect")
    for name, expected in NETS.items():
        if nets(name)[:len(expected.split())] != expected.split():
            raise ValueError(f"{name} is no longer on {expected}")
    _, core, _ = kit.netlist_devices(SCHEMATIC, "loipix_fb")["Xcore"]
    if core[5] != core[6]:
        raise ValueError("loipix_fb no longer joins D and DG, which the drawing does")
    unit = size("Xmf")
    for name in REPLICAS + ["Xmh", "Xmhd"]:
        if size(name) != unit:
            raise ValueError(f"{name} differs from Xmf, and the replica column is drawn alike")
    shift = size("Xm2")
    shift_unit = {"w": snap(shift["w"] / shift["ng"]), "l": shift["l"], "ng": 1}
    for name in ("Xpd", "Xp2", "Xps"):
        if size(name) != size("Xpref"):
            raise ValueError(f"{name} differs from Xpref, and the mirror rows are drawn alike")
    mirror = size("Xpref")

    # floor plan
    unit_width = width_of("nmos", unit)
    shift_width = width_of("nmos", shift_unit)
    d_x = snap(REPLICA_X + unit_width + 0.46)
    nb_x = d_x + LINE_PITCH
    x_x = nb_x + LINE_PITCH
    shift_x = snap(x_x + 0.45)
    diode_size, sink = size("Xnb"), size("Xsink")
    diode_width = width_of("nmos", diode_size)
    sink_x = snap(0.2 + diode_width + 0.26)
    width = snap(max(shift_x + shift_width, sink_x + width_of("nmos", sink)) + 0.31)
    vss_x = snap(width - 0.4)
    rows = max(len(COLUMN), shift["ng"] + 3)
    row_y = [snap(BOTTOM_ROW + PITCH * (index + 1)) for index in range(rows)]
    middle = rows // 2
    mirror_x = snap(nb_x - width_of("pmos", mirror) / 2)
    mirror_y = [snap(row_y[-1] + MIRROR_GAP + PITCH * index) for index in range(len(MIRROR))]

    # bottom row: sink reference and sink
    nb_ref = place("nmos", diode_size, 0.2, BOTTOM_ROW, gate_at=0.2 + diode_width - GATE_INSET)
    sink_mos = place("nmos", sink, sink_x, BOTTOM_ROW, gate_at=nb_x)
    diode(cell, nb_ref, 1)
    gx0, gy0, gx1, gy1 = nb_ref.gate
    rect(cell, "metal1", gx0, gy0 + 0.05, sink_mos.gate[2], gy1 - 0.05)
    for index, strip in enumerate(sink_mos.sd):
        if index % 2 == 0:
            rect(cell, "metal1", strip[0], RAIL - 0.1, strip[2], strip[3])
        else:
            via(cell, *sink_mos.strip_centre(index))
    drains = [sink_mos.strip_centre(index) for index in range(1, len(sink_mos.sd), 2)]
    hbar(cell, "metal2", x_x, drains[-1][0], drains[0][1])
    rect(cell, "metal1", nb_ref.sd[0][0], RAIL - 0.1, nb_ref.sd[0][2], nb_ref.sd[0][3])
    via(cell, *sink_mos.gate_centre)

    # replica column, Mf in the middle
    if len(COLUMN) != rows or COLUMN[middle] != "Xmf":
        raise ValueError("the replica column no longer fills the rows with Mf in the middle")
    gate_x = REPLICA_X + unit_width / 2
    replica = {}
    for index, (name, y) in enumerate(zip(COLUMN, row_y)):
        mos = place("nmos", unit, REPLICA_X, y, gate_at=gate_x)
        replica[index] = mos
        if name in REPLICAS:
            hbar(cell, "metal1", VBL_X, mos.strip_centre(0)[0], mos.strip_centre(0)[1], kit.METAL1_WIDTH)
            stub(cell, mos, 1, d_x)
    first, last = replica[0].gate_centre, replica[rows - 1].gate_centre
    vbar(cell, "metal1", gate_x, first[1], last[1])
    vbl_top = replica[rows - 2].strip_centre(0)[1]
    vbl_bottom = replica[1].strip_centre(0)[1]
    vbar(cell, "metal1", VBL_X, vbl_bottom, vbl_top)

    # level-shift column: dummy, ten Xm2 units, dummy, then the follower Xm1
    shift_gate = shift_x + shift_width - GATE_INSET
    level = {}
    for index, y in enumerate(row_y[:shift["ng"] + 2]):
        mos = place("nmos", shift_unit, shift_x, y, gate_at=shift_gate)
        level[index] = mos
        if index in (0, shift["ng"] + 1):
            tie_all(cell, mos)
            _, gy0, _, gy1 = mos.gate
            rect(cell, "metal1", mos.sd[-1][2] - 0.1, gy0, vss_x, gy1)
            via(cell, vss_x, (gy0 + gy1) / 2)
        else:
            diode(cell, mos, 1)
            stub(cell, mos, 0, x_x)
    vbar(cell, "metal1", shift_gate, level[1].gate_centre[1], level[shift["ng"]].gate_centre[1])
    follower = place("nmos", size("Xm1"), shift_x, row_y[shift["ng"] + 2], gate_at=shift_x + 0.6)
    stub(cell, follower, 0, x_x)
    fx, fy = follower.gate_centre
    hbar(cell, "metal1", d_x, fx, fy)
    via(cell, d_x, fy)

    # VGF across the columns, next to both ends of Xm2
    for index in (1, shift["ng"]):
        _, y = level[index].gate_centre
        hbar(cell, "metal1", gate_x, shift_gate, y)

    # X between the columns
    vbar(cell, "metal2", x_x, drains[0][1], follower.strip_centre(0)[1])

    # PMOS mirror, one well with its tie
    vgf_x = shift_gate
    mirror_rows = []
    for name, y in zip(MIRROR, mirror_y):
        mos = place("pmos", mirror, mirror_x, y, gate_at=nb_x + LINE_PITCH)
        mirror_rows.append((name, mos))
    implant = kit.bounds(kit.device("pmos", w=mirror["w"], l=mirror["l"], ng=mirror["ng"]), "psd")[0]
    rect(cell, "psd", mirror_x + implant[0], mirror_y[0] + implant[1], mirror_x + implant[2], mirror_y[-1] + implant[3])
    tie_y = snap(mirror_rows[-1][1].box[3] + 0.25)
    activ_right = mirror_x + width_of("pmos", mirror)
    well_tie(cell, mirror_x, activ_right, tie_y)
    height = snap(tie_y + 1.0 + 0.24)
    rect(cell, "nwell", mirror_x - 0.31, mirror_y[0] - 0.31, activ_right + 0.31, height)

    # mirror drains: D and NB straight down their lines, VGF down to the top Xm2 unit
    gates = []
    for name, mos in mirror_rows:
        if name is None:
            tie_all(cell, mos)
            continue
        gates.append(mos.gate_centre)
        drain = nets(name)[0]
        mx, my = mos.strip_centre(1)
        if drain == "IB_FB":
            diode(cell, mos, 1)
            ib_y = mos.gate_centre[1]
            continue
        via(cell, mx, my)
        if drain == "D":
            hbar(cell, "metal2", d_x, mx, my)
            vbar(cell, "metal2", d_x, replica[1].strip_centre(1)[1], my)
        elif drain == "NB":
            hbar(cell, "metal2", nb_x, mx, my)
            vbar(cell, "metal2", nb_x, sink_mos.gate_centre[1], my)
        else:
            hbar(cell, "metal2", mx, vgf_x, my)
            vbar(cell, "metal2", vgf_x, my, level[shift["ng"]].gate_centre[1])
            via(cell, *level[shift["ng"]].gate_centre)
    vbar(cell, "metal1", gates[0][0], gates[0][1], gates[-1][1])

    # VDD: sources up to the rail over the well tie, follower drain beside the well
    rail_y = tie_y + 0.5
    for index in (0, 2):
        strip = mirror_rows[0][1].sd[index]
        rect(cell, "metal1", strip[0], strip[1], strip[2], rail_y)
    strip = follower.sd[1]
    rect(cell, "metal1", strip[0], strip[1], strip[2], rail_y)
    rect(cell, "metal1", 0, tie_y + 0.03, width, tie_y + 0.97)
    pin(cell, "VDD", "metal3", 0, tie_y, width, tie_y + 1.0)
    for x in [1.0 + 2.9 * index for index in range(int((width - 1.6) / 2.9) + 1)]:
        via(cell, x, rail_y, "metal1", "metal3")

    # VSS: rail with substrate ties, a line up the right edge to the level-shift dummies
    rect(cell, "metal1", 0, 0, width, RAIL)
    pin(cell, "VSS", "metal3", 0, 0, width, RAIL)
    for x in [0.2 + 2.9 * index for index in range(int((width - 1.0) / 2.9) + 1)]:
        tap(cell, "ptap1", x, 0.06)
        if x + 1.45 < width - 1.0:
            via(cell, x + 1.45, RAIL / 2, "metal1", "metal3")
    via(cell, vss_x, RAIL / 2, "metal1", "metal3")
    vbar(cell, "metal2", vss_x, RAIL / 2, level[shift["ng"] + 1].gate_centre[1])

    # C_D over the columns; its top plate comes down onto D at the right edge, 0.8 um above the Mf row
    cap = size("Xcd")
    landing = snap(width - 0.9)
    cap_x = snap(landing - cap["w"] - kit.MIM_ENCLOSURE - CAP_GAP - 0.31)
    mf = replica[middle]
    in_x, in_y = mf.strip_centre(0)
    cap_y = snap(in_y + 0.8 - cap["l"] / 2)
    tx, ty = kit.mim_capacitor(cell, cap["w"], cap["l"], cap_x, cap_y, "right", CAP_GAP,
                               (snap(cap_x + cap["w"] / 2), RAIL / 2))
    via(cell, d_x, ty, "metal2", "metal3")
    hbar(cell, "metal3", d_x, tx, ty)

    # IN straight out of the Mf source, OUT from its drain, kept two rows away from IN
    via(cell, in_x, in_y)
    hbar(cell, "metal2", PAD / 2, in_x, in_y)
    via(cell, PAD / 2, in_y, "metal2", "metal3")
    pin(cell, "IN", "metal3", 0, in_y - PAD / 2, PAD, in_y + PAD / 2)
    out_x, out_y = mf.strip_centre(1)
    via(cell, out_x, out_y, "metal1", "metal3")
    pin_y = out_y - OUT_DROP

    # OUT rises past D's landing to the drain of Xmh at the top of the column
    top_x, top_y = replica[rows - 1].strip_centre(1)
    if d_x - LANDING_HALF - (top_x + 0.1) < kit.METAL_SPACE:
        raise ValueError("the OUT riser comes too close to D's landing on Metal3")
    via(cell, top_x, top_y, "metal1", "metal3")
    vbar(cell, "metal3", out_x, top_y, pin_y)
    hbar(cell, "metal3", PAD / 2, out_x, pin_y)
    pin(cell, "OUT", "metal3", 0, pin_y - PAD / 2, PAD, pin_y + PAD / 2)

    # BL on Metal4 from the right strip of Xmhd up the column to the source of Xmh, kept off
    # the IN via at the Mf source so that it adds nothing to the feedback capacitance
    low_x, low_y = replica[0].strip_centre(1)
    high_x, high_y = replica[rows - 1].strip_centre(0)
    if BL_X - 0.1 - (in_x + LANDING_HALF) < 0.5:
        raise ValueError("BL runs too close to the IN via")
    via(cell, low_x, low_y, "metal1", "metal4")
    hbar(cell, "metal4", BL_X, low_x, low_y)
    vbar(cell, "metal4", BL_X, low_y, high_y)
    hbar(cell, "metal4", high_x, BL_X, high_y)
    via(cell, high_x, high_y, "metal1", "metal4")

    # BL out of the left strip of Xmhd, below the VBL pad, and Xmhd's strips shorted on Metal2
    bl_x, bl_y = replica[0].strip_centre(0)
    via(cell, bl_x, bl_y, "metal1", "metal2")
    hbar(cell, "metal2", bl_x, low_x, bl_y)
    hbar(cell, "metal1", PAD / 2, bl_x, bl_y, kit.METAL1_WIDTH)
    via(cell, PAD / 2, bl_y, "metal1", "metal3")
    pin(cell, "BL", "metal3", 0, bl_y - PAD / 2, PAD, bl_y + PAD / 2)

    # VBL and IB_FB pins
    vbl_y = vbl_bottom
    hbar(cell, "metal1", PAD / 2, VBL_X, vbl_y, kit.METAL1_WIDTH)
    via(cell, PAD / 2, vbl_y, "metal1", "metal3")
    pin(cell, "VBL", "metal3", 0, vbl_y - PAD / 2, PAD, vbl_y + PAD / 2)
    ib_x = gates[0][0]
    via(cell, ib_x, ib_y, "metal1", "metal3")
    hbar(cell, "metal3", PAD / 2, ib_x, ib_y)
    pin(cell, "IB_FB", "metal3", 0, ib_y - PAD / 2, PAD, ib_y + PAD / 2)

    return cell
