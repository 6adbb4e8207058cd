"""Layout of the pixel top loipix_pixel: the four blocks, the baseline hold capacitor and the wiring between them."""

import math

import gdstk

from layout import csa, dac, disc, fb, kit
from layout.kit import hbar, pin, rect, vbar, via

SCHEMATIC = kit.ROOT / "spice" / "loipix_pixel.spice"

# floorplan, in um
CHANNEL = 3.6        # between the discriminator and the amplifier above it
FB_GAP = 5.1         # between the amplifier and the feedback network

# tracks in the gap between the amplifier and the feedback network, from the amplifier's edge
VBL_JUMP = 0.5
LEFT_SHIELD = 1.1
OUT_TRACK = 2.0
IN_TRACK = 2.8
RIGHT_SHIELD = 4.5

# tracks in the gap between the discriminator and the DAC: HIT below and IB_DISC above share
# the one by the discriminator's edge, the others are counted back from the DAC's edge
DISC_TRACK = 0.6
TB_TRACK = 1.0
TA_TRACK = 0.4
TRIM_TRACKS = {"TRIM2": 2.7, "TRIM1": 1.8, "TRIM0": 0.9}

# The IN trunk keeps 1.5 um from its shields and the stubs 1 um. At 0.5 um the shields nearly
# doubled the wiring's capacitance on IN, and every fF there adds almost 1 e- of noise.
WIRE = 0.3
IN_WIRE = 0.2
SHIELD = 0.2
SHIELD_OFFSET = 1.2  # centre to centre, IN stubs to their shields
PORT = 0.6
OUT_BELOW = 0.9      # OUT's Metal4 in the channel, below the amplifier
IB_DISC_ABOVE = 0.6  # IB_DISC's Metal3 in the channel, low to keep it off BL
IB_CAS_RISE = 0.95
IB_CAS_TURN = 1.2

# supply straps
VDD_STRAP = 18.0     # Metal5, amplifier to discriminator, with a branch along the channel
DAC_VDD_DROP = 1.0   # where the branch lands on the DAC, from its left edge
VSS_LINKS = (10.0, 14.0)
DAC_VSS_STRAP = 9.0  # Metal4, feedback network to DAC, from their left edges
STRAP = 0.6
MIM_CLEARANCE = 1.6  # the pixel's own Metal5, from any MIM (1 um beyond its bottom plate)

# BL, the held baseline: Metal4 from the feedback network through the gap above the DAC, down
# between OUT and TB, along the channel under the VDD branch and down the left edge beside OUT
BL_CORRIDOR = 0.6    # BL's track down to the channel, right of OUT's
BL_LEFT = 1.1        # BL's track down to INN
CBL_EXIT = 1.6       # the hold capacitor's top plate leaves its top edge this far from the left
CBL_MARGIN = 0.1     # beyond MIM_CLEARANCE, from the DAC's VDD drop
CBL_GAP = 0.25       # top plate landing, beyond the bottom plate
IB_TH_OUT = 1.6      # IB_TH's track beyond the DAC's right edge, outside IB_DAC's


class Block:
    """A block placed in the pixel, mirrored left to right (flip_x) and top to bottom (flip_y).

    pads holds each port's Metal3 pin shape in pixel coordinates, read from the block's labels.
    """

    def __init__(self, top, cell, x, y, flip_x=False, flip_y=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise ValueError(f"{cell.name} has its lower left corner at ({x0:g}, {y0:g}), not at the origin")
        self.name = cell.name
        self.cell = cell
        self.width, self.height = x1, y1
        self.left, self.bottom = x, y
        self.right, self.top = x + x1, y + y1
        self.flip_x, self.flip_y = flip_x, flip_y
        origin = (x + (x1 if flip_x else 0), y + (y1 if flip_y else 0))
        top.add(gdstk.Reference(cell, origin, rotation=math.pi if flip_x else 0, x_reflection=flip_x != flip_y))
        self.pads = {name: self.place(box) for name, box in pads(cell).items()}

    def place(self, box):
        x0, y0, x1, y1 = box
        xs = [self.left + (self.width - x if self.flip_x else x) for x in (x0, x1)]
        ys = [self.bottom + (self.height - y if self.flip_y else y) for y in (y0, y1)]
        return (min(xs), min(ys), max(xs), max(ys))

    def mims(self):
        """The MIM shapes of the block, as boxes in pixel coordinates."""
        number, datatype = kit.LAYER["mim"]
        return [self.place((x0, y0, x1, y1)) for (x0, y0), (x1, y1)
                in (polygon.bounding_box() for polygon in self.cell.get_polygons(layer=number, datatype=datatype))]

    def pad(self, name):
        if name not in self.pads:
            raise ValueError(f"{self.name} has no Metal3 port {name}")
        return self.pads[name]

    def centre(self, name):
        return kit.centre(self.pad(name))

    def rail(self, name):
        """The middle of a VDD or VSS rail, which runs the block's whole width."""
        x0, y0, x1, y1 = self.pad(name)
        if x1 - x0 < 0.9 * self.width:
            raise ValueError(f"{self.name}'s {name} pin is no rail across the block")
        return kit.snap((y0 + y1) / 2)

    def expect(self, names, edge):
        """Raise unless the named pads lie on this edge of the block, in this order from the bottom up."""
        for name in names:
            x0, _, x1, _ = self.pad(name)
            distance = x0 - self.left if edge == "left" else self.right - x1
            if distance > 1.0:
                raise ValueError(f"{self.name}'s {name} pad is not on its {edge} edge, where the pixel wiring expects it")
        heights = [self.centre(name)[1] for name in names]
        if heights != sorted(heights):
            raise ValueError(f"{self.name}'s pads {' '.join(names)} are not in this order up its {edge} edge")


def pads(cell):
    """Each port's Metal3 pin shape, by the label on it, in the cell's own coordinates."""
    number, _ = kit.LAYER["metal3"]
    shapes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=2)]
    found = {}
    for label in cell.get_labels(layer=number, texttype=25):
        x, y = label.origin
        under = [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in shapes
                 if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6]
        if not under:
            raise ValueError(f"{cell.name}'s label {label.text} lies on no Metal3 pin shape")
        found[label.text] = min(under, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return found


def check_mim_clearance(wires, mims):
    """Raise if a Metal5 wire of the pixel comes near a MIM, whose bottom plate is Metal5.

    wires are boxes, mims pairs of an owner's name and a box.
    """
    for owner, (mx0, my0, mx1, my1) in mims:
        for x0, y0, x1, y1 in wires:
            if x0 < mx1 + MIM_CLEARANCE and x1 > mx0 - MIM_CLEARANCE and \
                    y0 < my1 + MIM_CLEARANCE and y1 > my0 - MIM_CLEARANCE:
                raise ValueError(f"pixel Metal5 at ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) "
                                 f"lies over or next to a MIM of {owner}")


def metal5(top):
    """The pixel's own Metal5 shapes, as boxes."""
    number, datatype = kit.LAYER["metal5"]
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1)
            in (polygon.bounding_box() for polygon in top.get_polygons(depth=0, layer=number, datatype=datatype))]


def edge_pin(cell, net, layer, x, y, side):
    """A square port pad centred on a track where it meets the pixel edge at x (left) or y (top, bottom)."""
    half = PORT / 2
    if side == "left":
        pin(cell, net, layer, x, y - half, x + PORT, y + half)
    elif side == "top":
        pin(cell, net, layer, x - half, y - PORT, x + half, y)
    else:
        pin(cell, net, layer, x - half, y, x + half, y + PORT)


def draw():
    top = gdstk.Cell("loipix_pixel")

    # discriminator and DAC below, amplifier and feedback network above with their IN pads
    # facing each other across the gap
    discriminator = Block(top, disc.draw(), 0, 0, flip_y=True)
    amplifier = Block(top, csa.draw(), 0, discriminator.top + CHANNEL, flip_x=True)
    fb_cell = fb.draw()
    fb_height = fb_cell.bounding_box()[1][1]
    feedback = Block(top, fb_cell, amplifier.right + FB_GAP, amplifier.top - fb_height)
    trim = Block(top, dac.draw(), feedback.left, 0)
    if trim.top > feedback.bottom - 0.5:
        raise ValueError("loipix_dac is too tall to fit under loipix_fb")

    amplifier.expect(["IN", "VBL"], "right")
    amplifier.expect(["OUT"], "left")
    feedback.expect(["BL", "VBL", "OUT", "IN", "IB_FB"], "left")
    discriminator.expect(["INN", "INP"], "left")
    discriminator.expect(["HIT", "TA", "TB", "IB_DISC"], "right")
    trim.expect(["TRIM0", "TRIM1", "TRIM2", "TA", "TB"], "left")
    trim.expect(["IB_DAC", "IB_TH"], "right")

    pixel_top = amplifier.top
    gap = amplifier.right
    jump_x, in_x = gap + VBL_JUMP, gap + IN_TRACK
    out_track = min(gap + OUT_TRACK, trim.left - TB_TRACK - 0.8)
    left_shield, right_shield = gap + LEFT_SHIELD, gap + RIGHT_SHIELD

    # IN stubs and trunk
    csa_in_x, csa_in_y = amplifier.centre("IN")
    fb_in_x, fb_in_y = feedback.centre("IN")
    if csa_in_y < fb_in_y + 2 * SHIELD_OFFSET:
        raise ValueError("the amplifier's IN pad must lie above the feedback network's, for the shields between")
    hbar(top, "metal3", csa_in_x, in_x, csa_in_y, IN_WIRE)
    hbar(top, "metal3", in_x, fb_in_x, fb_in_y, IN_WIRE)
    vbar(top, "metal3", in_x, fb_in_y, pixel_top - IN_WIRE / 2, IN_WIRE)
    edge_pin(top, "IN", "metal3", in_x, pixel_top, "top")

    # IN shields
    shield_start = gap + 0.25 + SHIELD / 2
    shield_end = feedback.left - 0.25 - SHIELD / 2
    above_csa, below_csa = csa_in_y + SHIELD_OFFSET, csa_in_y - SHIELD_OFFSET
    above_fb, below_fb = fb_in_y + SHIELD_OFFSET, fb_in_y - SHIELD_OFFSET
    hbar(top, "metal3", shield_start, left_shield, above_csa, SHIELD)
    vbar(top, "metal3", left_shield, above_csa, pixel_top - SHIELD / 2, SHIELD)
    hbar(top, "metal3", shield_start, left_shield, below_csa, SHIELD)
    vbar(top, "metal3", left_shield, below_fb, below_csa, SHIELD)
    hbar(top, "metal3", left_shield, shield_end, below_fb, SHIELD)
    hbar(top, "metal3", right_shield, shield_end, above_fb, SHIELD)
    vbar(top, "metal3", right_shield, above_fb, pixel_top - SHIELD / 2, SHIELD)

    # VSS across the gap and up the lower shield
    csa_vss = amplifier.pad("VSS")
    fb_vss = feedback.pad("VSS")
    rect(top, "metal3", gap - 0.3, csa_vss[1], left_shield + 0.25, csa_vss[3])
    rect(top, "metal3", left_shield - 0.25, csa_vss[1], left_shield + 0.25, fb_vss[3])
    rect(top, "metal3", left_shield - 0.25, fb_vss[1], feedback.left + 0.3, fb_vss[3])
    vbar(top, "metal3", left_shield, fb_vss[3], below_fb, SHIELD)

    # VBL up over the amplifier's edge, and from the feedback network on Metal5 over the IN
    # stub, with a VSS plate between the two where they cross
    csa_vbl_x, csa_vbl_y = amplifier.centre("VBL")
    fb_vbl_x, fb_vbl_y = feedback.centre("VBL")
    via(top, csa_vbl_x, csa_vbl_y, "metal3", "metal4")
    vbar(top, "metal4", csa_vbl_x, csa_vbl_y, pixel_top - WIRE / 2, WIRE)
    edge_pin(top, "VBL", "metal4", csa_vbl_x, pixel_top, "top")
    landing = csa_vbl_y + 0.7
    via(top, fb_vbl_x, fb_vbl_y, "metal3", "metal5")
    hbar(top, "metal5", jump_x, fb_vbl_x, fb_vbl_y, WIRE)
    vbar(top, "metal5", jump_x, fb_vbl_y, landing, WIRE)
    hbar(top, "metal5", csa_vbl_x, jump_x, landing, WIRE)
    via(top, csa_vbl_x, landing, "metal4", "metal5")
    rect(top, "metal4", gap + 0.05, below_csa - 0.3, left_shield + 0.15, above_csa + 0.3)
    via(top, jump_x, below_csa, "metal3", "metal4")
    via(top, jump_x, above_csa, "metal3", "metal4")

    # IB_FB over the feedback network's edge
    ib_fb_x, ib_fb_y = feedback.centre("IB_FB")
    via(top, ib_fb_x, ib_fb_y, "metal3", "metal4")
    vbar(top, "metal4", ib_fb_x, ib_fb_y, pixel_top - WIRE / 2, WIRE)
    edge_pin(top, "IB_FB", "metal4", ib_fb_x, pixel_top, "top")

    # VDD across the top of the gap, over a VSS plate that also joins the shields
    csa_vdd = amplifier.pad("VDD")
    fb_vdd = feedback.pad("VDD")
    bridge_low, bridge_high = max(csa_vdd[1], fb_vdd[1]), min(csa_vdd[3], fb_vdd[3])
    if bridge_high - bridge_low < STRAP:
        raise ValueError("the VDD rails of the amplifier and the feedback network no longer line up")
    bridge_y = kit.snap((bridge_low + bridge_high) / 2)
    rect(top, "metal4", gap + 0.3, pixel_top - 1.5, feedback.left - 0.3, pixel_top)
    for x in (left_shield, right_shield):
        via(top, x, pixel_top - 0.75, "metal3", "metal4")
    for x in (gap - 1.2, feedback.left + 1.2):
        via(top, x, bridge_y, "metal3", "metal5")
    hbar(top, "metal5", gap - 1.2, feedback.left + 1.2, bridge_y, STRAP)

    # OUT down the left edge, along the channel and up the gap
    out_x, out_y = amplifier.centre("OUT")
    inp_x, inp_y = discriminator.centre("INP")
    channel_y = amplifier.bottom - OUT_BELOW
    fb_out_x, fb_out_y = feedback.centre("OUT")
    via(top, inp_x, inp_y, "metal3", "metal4")
    via(top, out_x, out_y, "metal3", "metal4")
    vbar(top, "metal4", inp_x, inp_y, out_y, WIRE)
    hbar(top, "metal4", inp_x, out_x, out_y, WIRE)
    hbar(top, "metal4", inp_x, out_track, channel_y, WIRE)
    vbar(top, "metal4", out_track, channel_y, fb_out_y, WIRE)
    hbar(top, "metal4", out_track, fb_out_x, fb_out_y, WIRE)
    via(top, fb_out_x, fb_out_y, "metal3", "metal4")

    # supplies on the left edge
    for net in ("VDD", "VSS"):
        rail = discriminator.pad(net)
        pin(top, net, "metal3", 0, rail[1], PORT, rail[3])

    # IB_DISC along the channel
    ib_disc_x, ib_disc_y = discriminator.centre("IB_DISC")
    disc_track = discriminator.right + DISC_TRACK
    ib_disc_track = discriminator.top + IB_DISC_ABOVE
    hbar(top, "metal3", ib_disc_x, disc_track, ib_disc_y, WIRE)
    vbar(top, "metal3", disc_track, ib_disc_y, ib_disc_track, WIRE)
    hbar(top, "metal3", WIRE / 2, disc_track, ib_disc_track, WIRE)
    edge_pin(top, "IB_DISC", "metal3", 0, ib_disc_track, "left")

    # amplifier bias currents
    ib_csa_x, ib_csa_y = amplifier.centre("IB_CSA")
    hbar(top, "metal3", WIRE / 2, ib_csa_x, ib_csa_y, WIRE)
    edge_pin(top, "IB_CSA", "metal3", 0, ib_csa_y, "left")
    ib_cas_x, ib_cas_y = amplifier.centre("IB_CAS")
    cas_track, cas_turn = ib_cas_y + IB_CAS_RISE, amplifier.left + IB_CAS_TURN
    via(top, ib_cas_x, ib_cas_y, "metal3", "metal4")
    vbar(top, "metal4", ib_cas_x, ib_cas_y, cas_track, WIRE)
    hbar(top, "metal4", cas_turn, ib_cas_x, cas_track, WIRE)
    via(top, cas_turn, cas_track, "metal3", "metal4")
    hbar(top, "metal3", WIRE / 2, cas_turn, cas_track, WIRE)
    edge_pin(top, "IB_CAS", "metal3", 0, cas_track, "left")

    # TA and TB across the gap, HIT and the trim bits out at the bottom edge
    hit_pad_x, hit_pad_y = discriminator.centre("HIT")
    hbar(top, "metal3", hit_pad_x, disc_track, hit_pad_y, WIRE)
    vbar(top, "metal3", disc_track, WIRE / 2, hit_pad_y, WIRE)
    edge_pin(top, "HIT", "metal3", disc_track, 0, "bottom")
    for net, back in (("TA", TA_TRACK), ("TB", TB_TRACK)):
        x = trim.left - back
        (from_x, from_y), (to_x, to_y) = discriminator.centre(net), trim.centre(net)
        hbar(top, "metal3", from_x, x, from_y, WIRE)
        vbar(top, "metal3", x, from_y, to_y, WIRE)
        hbar(top, "metal3", x, to_x, to_y, WIRE)
    for net, back in TRIM_TRACKS.items():
        x = trim.left - back
        pad_x, pad_y = trim.centre(net)
        hbar(top, "metal3", x, pad_x, pad_y, WIRE)
        vbar(top, "metal3", x, WIRE / 2, pad_y, WIRE)
        edge_pin(top, net, "metal3", x, 0, "bottom")
    ib_dac_pad_x, ib_dac_pad_y = trim.centre("IB_DAC")
    ib_dac_x = trim.right + 0.7
    hbar(top, "metal3", ib_dac_pad_x, ib_dac_x, ib_dac_pad_y, WIRE)
    vbar(top, "metal3", ib_dac_x, WIRE / 2, ib_dac_pad_y, WIRE)
    edge_pin(top, "IB_DAC", "metal3", ib_dac_x, 0, "bottom")
    ib_th_pad_x, ib_th_pad_y = trim.centre("IB_TH")
    ib_th_x = trim.right + IB_TH_OUT
    if ib_th_pad_y < ib_dac_pad_y + 1.0:
        raise ValueError("IB_TH must leave the DAC above IB_DAC, for its track outside IB_DAC's")
    hbar(top, "metal3", ib_th_pad_x, ib_th_x, ib_th_pad_y, WIRE)
    vbar(top, "metal3", ib_th_x, WIRE / 2, ib_th_pad_y, WIRE)
    edge_pin(top, "IB_TH", "metal3", ib_th_x, 0, "bottom")

    # VDD strap and its branch to the DAC
    vdd_top, vdd_bottom = amplifier.rail("VDD"), discriminator.rail("VDD")
    via(top, VDD_STRAP, vdd_top, "metal3", "metal5")
    via(top, VDD_STRAP, vdd_bottom, "metal3", "metal5")
    vbar(top, "metal5", VDD_STRAP, vdd_bottom, vdd_top, STRAP)
    branch_y = kit.snap((discriminator.top + amplifier.bottom) / 2)
    drop_x, dac_vdd = trim.left + DAC_VDD_DROP, trim.rail("VDD")
    hbar(top, "metal5", VDD_STRAP, drop_x, branch_y, STRAP)
    vbar(top, "metal5", drop_x, branch_y, dac_vdd, STRAP)
    via(top, drop_x, dac_vdd, "metal3", "metal5")

    # VSS links
    for x in VSS_LINKS:
        upper, lower = amplifier.rail("VSS"), discriminator.rail("VSS")
        via(top, x, upper, "metal3", "metal5")
        via(top, x, lower, "metal3", "metal5")
        vbar(top, "metal5", x, lower, upper, STRAP)
    strap_x, upper, lower = feedback.left + DAC_VSS_STRAP, feedback.rail("VSS"), trim.rail("VSS")
    via(top, strap_x, upper, "metal3", "metal4")
    via(top, strap_x, lower, "metal3", "metal4")
    vbar(top, "metal4", strap_x, lower, upper, STRAP)

    # BL hold capacitor over the DAC, right of the VDD drop; its top plate leaves upwards into
    # the gap under the feedback network, and the bottom plate drops to the DAC's VSS rail
    own_wires = metal5(top)
    hold = kit.netlist_devices(SCHEMATIC, "loipix_pixel")["Xcbl"][2]
    gap_y = kit.snap((trim.top + feedback.bottom) / 2)
    reach = kit.MIM_ENCLOSURE + CBL_GAP + 0.31
    cbl_x = kit.snap(drop_x + STRAP / 2 + MIM_CLEARANCE + CBL_MARGIN)
    cbl_y = kit.snap(gap_y - reach - hold["l"])
    if cbl_x + hold["w"] + kit.MIM_ENCLOSURE > trim.right or cbl_y - kit.MIM_ENCLOSURE < trim.bottom + 2.0:
        raise ValueError("the BL hold capacitor no longer fits over the DAC")
    if feedback.bottom - gap_y < 0.82 or gap_y - trim.top < 0.82:
        raise ValueError("the gap between the DAC and the feedback network is too narrow for BL's landing")
    vss_x = kit.snap(cbl_x + hold["w"] / 2 + 3.0)
    bl_x, bl_y = kit.mim_capacitor(top, hold["w"], hold["l"], cbl_x, cbl_y, "top", CBL_GAP,
                                   (vss_x, trim.rail("VSS")), along=CBL_EXIT)
    if bl_x + 0.19 + kit.METAL_SPACE > strap_x - STRAP / 2:
        raise ValueError("BL's landing comes too close to the VSS strap")

    # BL from the feedback network's pad down to the landing, and along to INN
    fb_bl_x, fb_bl_y = feedback.centre("BL")
    inn_x, inn_y = discriminator.centre("INN")
    corridor_x = out_track + BL_CORRIDOR
    tb_track = trim.left - TB_TRACK
    if tb_track - corridor_x < 2 * BL_CORRIDOR:
        raise ValueError("BL's track down to the channel comes too close to TB")
    via(top, fb_bl_x, fb_bl_y, "metal3", "metal4")
    vbar(top, "metal4", fb_bl_x, fb_bl_y, gap_y, WIRE)
    hbar(top, "metal4", corridor_x, bl_x, gap_y, WIRE)
    vbar(top, "metal4", corridor_x, gap_y, branch_y, WIRE)
    hbar(top, "metal4", BL_LEFT, corridor_x, branch_y, WIRE)
    vbar(top, "metal4", BL_LEFT, branch_y, inn_y, WIRE)
    hbar(top, "metal4", inn_x, BL_LEFT, inn_y, WIRE)
    via(top, inn_x, inn_y, "metal3", "metal4")
    number, _ = kit.LAYER["metal4"]
    top.add(gdstk.Label("BL", (BL_LEFT, branch_y), layer=number, texttype=25))

    mims = [(block.name, box) for block in (amplifier, feedback, discriminator, trim) for box in block.mims()]
    mims.append(("Xcbl", (cbl_x, cbl_y, cbl_x + hold["w"], cbl_y + hold["l"])))
    check_mim_clearance(own_wires, mims)
    check_mim_clearance(metal5(top), [(name, box) for name, box in mims if name != "Xcbl"])
    return top
