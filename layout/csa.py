"""Layout of the charge amplifier loipix_csa."""

import math

import gdstk

from layout import kit
from layout.kit import Mos, centre, hbar, mim_capacitor, mim_landing_x, pin, rect, tap, vbar, via, well_tie

SCHEMATIC = kit.ROOT / "spice" / "loipix_csa.spice"

# block outline and rails, in um
WIDTH = 36.4
HEIGHT = 28.8
VSS_RAIL = (0.0, 1.0)
VDD_RAIL = (27.6, HEIGHT)
EDGE_TRACK = WIDTH - 0.5
PIN_ROW = 1.55

# long NMOS array: folding sinks in columns A and B, the VCN stack and the IB_CAS mirror in
# C and D, the IB_CSA mirror in E
ARRAY_X = 1.2
ARRAY_Y = 2.0
ARRAY_GAP = 0.7
MIRROR_X = 24.08
ROW_PITCH = 1.2
VCN_RISER = 22.89
IB_CAS_EXIT = 8.0
IB_CSA_EXIT = 9.0
VCP_EXIT = 11.3

# rows above the array
QUAD_X = 0.6
QUAD_Y = 17.6
QUAD_PITCH = 2.2
CASCODE_X = 17.6
CASCODE_PITCH = 1.6
CASN_Y = 17.1
CASP_Y = 18.5
TAIL_CASCODE_X = 29.0
BAND_TIES = ((15.6, CASN_Y), (31.8, 16.95))
QUAD_WELL_TIES = (2.0, 6.5, 11.0)
RAIL_TIES = (0.96, 6.18, 12.4, 17.62, 23.84, 29.06)
RAIL_WELL_TIE = (1.8, 34.8)
LOAD_X = 24.1
LOAD_Y = 19.0
LOAD_PITCH = 3.04
BIAS_X = (13.82, 25.26)
BIAS_Y = 20.75
BIAS_PITCH = 1.25
TAIL_X = 0.8
TAIL_Y = 24.05
TAIL_PITCH = 1.2
TAIL_GAP = 0.4

# capacitors, lower left corner of the MIM
CL_AT = (27.5, 3.0)
FILTER_AT = (24.5, 20.2)
# Cf's top plate lands on an island that couples to the bottom plate, so it keeps 1 um away
CF_GAP = 1.0
CAP_GAP = 0.25

# horizontal tracks
F2_TRACK = 16.1
F1_TRACK = 16.4
OUT_TRACK = 16.7
VBP_CAS_TRACK = 17.0
TAIL_TRACK = 17.05
IN_TRACK = 18.47
VBL_TRACK = 19.9
P1_TRACK = CASP_Y + 0.85
P2_TRACK = 20.3
VCP_TRACK = 20.85
VDD_BUS_LOW = 23.15
VDD_BUS_HIGH = 27.15
VDD_DROP = 17.0


def stretch(cell, box, y0, y1, layer="metal1"):
    return rect(cell, layer, box[0], min(box[1], y0), box[2], max(box[3], y1))


def strip_x(mos, index):
    return mos.strip_centre(index)[0]


def tie_all(cell, mos):
    """A dummy: gate and every strip joined at the level of the gate pad."""
    _, gy0, _, gy1 = mos.gate
    for strip in mos.sd:
        stretch(cell, strip, gy0, gy1)
    rect(cell, "metal1", mos.sd[0][0], gy0, mos.sd[-1][2], gy1)


def gate_to(cell, mos, index, reach=None):
    """The gate pad joined to one of its own strips, the bar optionally running on to x = reach."""
    gx0, gy0, gx1, gy1 = mos.gate
    strip = mos.sd[index]
    stretch(cell, strip, gy0 + 0.05, gy1 - 0.05)
    ends = [strip[0], strip[2], gx0, gx1] + ([reach] if reach is not None else [])
    rect(cell, "metal1", min(ends), gy0 + 0.05, max(ends), gy1 - 0.05)


def link(cell, lower, upper):
    rect(cell, "metal1", lower[0], lower[1], lower[2], upper[3])


def finger(devices, name, split=1):
    """Finger width, length and finger count of a schematic device, in um."""
    _, _, size = devices[name]
    return size["w"] / size["ng"] / split, size["l"], size["ng"]


class Csa:
    def __init__(self):
        self.cell = gdstk.Cell("loipix_csa")
        self.amp = kit.netlist_devices(SCHEMATIC, "loipix_csa_amp")
        self.caps = kit.netlist_devices(SCHEMATIC, "loipix_csa_caps")
        _, _, size = self.amp["Xtail_filter"]
        self.vbp_join = mim_landing_x(FILTER_AT[0], size["w"], "right", CAP_GAP)
        self.vbp_cross = kit.snap(FILTER_AT[1] + size["l"] / 2)

    def mos(self, kind, size, x, y, side="top", ng=1):
        w, l = size[0] * ng, size[1]
        mos = Mos(self.cell, kind, w, l, ng, x, y, gate_side=side)
        boxes = kit.bounds(kit.device(kind, w=w, l=l, ng=ng), "psd")
        if boxes:
            mos.psd = (x + min(b[0] for b in boxes), y + min(b[1] for b in boxes),
                       x + max(b[2] for b in boxes), y + max(b[3] for b in boxes))
        return mos

    def fill_psd(self, row):
        """One pSD over a row of PMOS, because the gaps between their own pSD fail pSD.b."""
        rect(self.cell, "psd", min(m.psd[0] for m in row), min(m.psd[1] for m in row),
             max(m.psd[2] for m in row), max(m.psd[3] for m in row))

    def draw(self):
        self.array()
        self.cascodes()
        self.quad()
        self.loads()
        self.bias()
        self.tail()
        self.capacitors()
        self.ties()
        return self.cell

    def array(self):
        cell = self.cell
        sink = finger(self.amp, "Xsink1")
        rows = sink[2]
        if finger(self.amp, "Xsink2")[2] != rows:
            raise ValueError("Xsink1 and Xsink2 need the same number of fingers")
        plan = self.plan(rows)
        mirror = finger(self.amp, "Xbias_csa")
        width = kit.device("nmos", w=sink[0], l=sink[1], ng=1).bounding_box()[1][0]
        self.columns = [kit.snap(ARRAY_X + i * (width + ARRAY_GAP)) for i in range(4)] + [MIRROR_X]
        mirror_end = MIRROR_X + kit.device("nmos", w=mirror[0], l=mirror[1], ng=1).bounding_box()[1][0]
        if self.columns[3] + width + ARRAY_GAP > MIRROR_X or mirror_end > EDGE_TRACK - 0.8:
            raise ValueError("the array no longer fits between the left edge and the OUT track")
        self.row_y = [kit.snap(ARRAY_Y + r * ROW_PITCH) for r in range(rows + 2)]
        top = rows + 1
        self.bottom_wire = self.row_y[0] - 0.25
        self.top_wire = self.row_y[top] + 1.1

        # folding sinks, one column each
        self.sink_drain = []
        gate_lines = []
        for x, name in zip(self.columns, ("Xsink1", "Xsink2")):
            fingers = [self.mos("nmos", finger(self.amp, name), x, y) for y in self.row_y]
            left = fingers[0].sd[0]
            rect(cell, "metal1", left[0], self.bottom_wire - 0.1, left[2], self.top_wire + 0.1)
            link(cell, fingers[1].sd[1], fingers[rows].sd[1])
            gx0, gy0, gx1, _ = fingers[1].gate
            rect(cell, "metal1", gx0, gy0, gx1, fingers[rows].gate[3])
            self.dummy_ends(fingers[0], fingers[top])
            drain = fingers[rows].strip_centre(1)
            via(cell, *drain)
            self.sink_drain.append(drain)
            gate_lines.append(fingers[1].gate_centre[0])

        # bias columns
        columns = {}
        for key, x in zip("CDE", self.columns[2:]):
            size = mirror if key == "E" else sink
            fingers, nets = [self.mos("nmos", size, x, self.row_y[0])], [("VSS", "VSS", "VSS")]
            for r, entry in enumerate(plan[key], start=1):
                if entry is None:
                    fingers.append(self.mos("nmos", size, x, self.row_y[r]))
                    nets.append(("VSS", "VSS", "VSS"))
                    continue
                name, left = entry
                _, (drain, gate, source, _), _ = self.amp[name]
                fingers.append(self.mos("nmos", finger(self.amp, name), x, self.row_y[r]))
                nets.append((left, source if left == drain else drain, gate))
            fingers.append(self.mos("nmos", size, x, self.row_y[top]))
            nets.append(("VSS", "VSS", "VSS"))
            self.dummy_ends(fingers[0], fingers[top])
            for r in range(top):
                lower, upper = nets[r], nets[r + 1]
                for side in (0, 1):
                    if lower[side] == upper[side]:
                        link(cell, fingers[r].sd[side], fingers[r + 1].sd[side])
                if 0 < r < rows and lower[2] == upper[2] != "VSS":
                    link(cell, fingers[r].gate, fingers[r + 1].gate)
            for r in range(1, top):
                left, right, gate = nets[r]
                if plan[key][r - 1] is None:
                    tie_all(cell, fingers[r])
                elif gate == left:
                    gate_to(cell, fingers[r], 0)
                elif gate == right:
                    gate_to(cell, fingers[r], 1)
            columns[key] = (fingers, nets)

        def find(key, net, side):
            """The lowest device of a bias column with `net` on its left (0), right (1) or gate (2)."""
            fingers, nets = columns[key]
            for r in range(1, top):
                if plan[key][r - 1] is not None and nets[r][side] == net:
                    return fingers[r]
            raise ValueError(f"no device in column {key} has {net} there")

        # VSS wires along the bottom and top of the array
        hbar(cell, "metal1", self.columns[0] + 0.15, strip_x(columns["E"][0][0], 1), self.bottom_wire)
        hbar(cell, "metal1", self.columns[0] + 0.15, strip_x(columns["D"][0][top], 1), self.top_wire)
        mirror_top = columns["E"][0][top]
        hbar(cell, "metal1", strip_x(mirror_top, 0), strip_x(mirror_top, 1), self.top_wire)

        # VCN stack: the jump from D to C, and the bottom finger's VSS down to the bottom wire
        d_row = find("D", self.stack_jump, 0)
        c_row = find("C", self.stack_jump, 1)
        rect(cell, "metal1", c_row.sd[1][0], c_row.sd[1][1], d_row.sd[0][2], c_row.sd[1][3])
        bottom = find("C", "VSS", 0)
        x, y = bottom.strip_centre(0)
        via(cell, x, y)
        via(cell, x, self.bottom_wire)
        vbar(cell, "metal2", x, self.bottom_wire, y)

        # VCN gates of C and D joined, then out through the gap to the cascode row
        fingers, nets = columns["D"]
        stack = [r for r in range(1, top) if nets[r][2] == "VCN"]
        c_gate = find("C", "VCN", 2).gate_centre
        d_gate = (fingers[stack[0]].gate_centre[0], c_gate[1])
        hbar(cell, "metal2", c_gate[0], d_gate[0], c_gate[1])
        for point in (c_gate, d_gate):
            via(cell, *point)
        exit_row = fingers[stack[-1] - 1]
        if nets[stack[-1] - 1][1] == nets[stack[-1]][1]:
            raise ValueError("the VCN exit would cross a strip joined to the row above")
        gx0, gy0, _, gy1 = exit_row.gate
        rect(cell, "metal1", gx0, gy0 + 0.05, VCN_RISER + 0.155, gy1 - 0.05)
        self.vcn = (VCN_RISER, exit_row.gate_centre[1])
        via(cell, *self.vcn)
        self.vcn_s = fingers[stack[-1]].sd[1]

        # IB_CAS across the gate lines of A, B and C, over to its pin on Metal3
        gx, gy = find("C", "IB_CAS", 0).gate_centre
        hbar(cell, "metal2", gate_lines[0], gx, gy)
        for line in gate_lines:
            via(cell, line, gy)
        via(cell, gx, gy, "metal1", "metal3")
        ib_cas = (kit.snap(MIRROR_X + IB_CAS_EXIT), gy)
        hbar(cell, "metal3", gx, ib_cas[0], gy)
        via(cell, *ib_cas, "metal2", "metal3")
        csa_row = find("E", "IB_CSA", 0)
        ib_csa = (kit.snap(MIRROR_X + IB_CSA_EXIT), csa_row.gate_centre[1])
        gx0, gy0, _, gy1 = csa_row.gate
        rect(cell, "metal1", gx0, gy0 + 0.05, ib_csa[0] + 0.155, gy1 - 0.05)
        via(cell, *ib_csa)

        # bias current pins
        for net, (px, py) in (("IB_CAS", ib_cas), ("IB_CSA", ib_csa)):
            vbar(cell, "metal2", px, PIN_ROW, py)
            via(cell, px, PIN_ROW, "metal2", "metal3")
            pin(cell, net, "metal3", px - 0.3, PIN_ROW - 0.3, px + 0.3, PIN_ROW + 0.3)

        # VCP on Metal3 to the right edge, VBP_CAS up from the IB_CSA mirror
        x, y = find("C", "VCP", 1).strip_centre(1)
        self.vcp = (kit.snap(MIRROR_X + VCP_EXIT), y)
        via(cell, x, y, "metal1", "metal3")
        hbar(cell, "metal3", x, self.vcp[0], y)
        via(cell, *self.vcp, "metal2", "metal3")
        self.vbp_cas = find("E", "VBP_CAS", 0).strip_centre(0)
        via(cell, *self.vbp_cas)

    def plan(self, rows):
        """Rows 1 to `rows` of the bias columns C, D and E, bottom up.

        Each entry is a device with the net on its left strip, or None for a dummy. The VCN stack
        runs down D from VCN_S at the top right, crosses to C at the bottom and climbs to VSS
        on C's left. Every finger is turned so that it meets the next one on the same side.
        """
        stack = sorted((name for name in self.amp if name.startswith("Xvcn_") and name[5:].isdigit()),
                       key=lambda name: int(name[5:]))
        down, up = stack[:rows - 1], stack[rows - 1:]
        d_rows, net, side = self.series(down, self.amp[stack[0]][1][0])
        if side != "left" or not up:
            raise ValueError("the VCN stack must leave D on its left strip, with fingers left for C")
        self.stack_jump = net
        c_rows, net, side = self.series(up, net)
        if net != "VSS" or side != "left":
            raise ValueError("the VCN stack must end on VSS at the left of C")
        mirror = [("Xvcp_sink_a", "VCP_1"), ("Xvcp_sink_b", "VCP_1"), ("Xbias_cas", "IB_CAS")]
        csa = ["Xbias_csa", "Xbias_tail_n"] + ["Xbias_csa"] * (finger(self.amp, "Xbias_csa")[2] - 1)
        plan = {
            "C": [None] + c_rows + mirror,
            "D": [None] + d_rows[::-1],
            "E": [(name, self.amp[name][1][0]) for name in csa],
        }
        plan["C"] += [None] * (rows - len(plan["C"]))
        plan["E"] = [None] * (rows - len(plan["E"])) + plan["E"]
        if any(len(column) != rows for column in plan.values()):
            raise ValueError("the bias columns need as many rows as each folding sink has fingers")
        return plan

    def series(self, names, net):
        """Left strip nets of fingers in series, the first with `net` on its right.

        Returns the rows, and the far node of the last finger with the side it sits on.
        """
        rows, side = [], "right"
        for name in names:
            _, (drain, _, source, _), _ = self.amp[name]
            if net not in (drain, source):
                raise ValueError(f"{name} does not continue the stack at {net}")
            other = source if net == drain else drain
            rows.append((name, other if side == "right" else net))
            net, side = other, "left" if side == "right" else "right"
        return rows, net, side

    def dummy_ends(self, bottom, top):
        """End rows of a column, every terminal on VSS and every strip on the VSS wires."""
        cell = self.cell
        for mos in (bottom, top):
            gate_to(cell, mos, 0)
        stretch(cell, bottom.sd[0], self.bottom_wire, bottom.sd[0][3])
        stretch(cell, bottom.sd[1], self.bottom_wire - 0.1, bottom.sd[1][3])
        stretch(cell, top.sd[0], top.sd[0][1], self.top_wire + 0.1)
        stretch(cell, top.sd[1], top.sd[1][1], self.top_wire + 0.1)

    def cascodes(self):
        cell = self.cell
        casn = finger(self.amp, "Xcasn1")
        if finger(self.amp, "Xvcn_cas") != casn:
            raise ValueError("Xvcn_cas must be the same device as the cascodes")
        row = [self.mos("nmos", casn, CASCODE_X + i * CASCODE_PITCH, CASN_Y) for i in range(5)]
        casn2, casn1, replica = row[1:4]
        for mos in (row[0], row[4]):
            tie_all(cell, mos)
            for strip in mos.sd:
                stretch(cell, strip, self.top_wire - 0.1, strip[3])
        self.casn = (casn2, casn1)

        # replica: source on the left like the cascodes, VCN_S straight up the gap from the stack
        # and VCN down onto its gate from above
        gx, gy = replica.gate_centre
        drain = replica.sd[1]
        half = kit.LANDING["metal1"] / 2
        rect(cell, "metal1", gx - half, gy - half, drain[2], gy + half)
        stretch(cell, drain, drain[1], gy + half)
        riser = replica.sd[0]
        if riser[0] - self.vcn_s[2] < kit.METAL1_SPACE or abs(gx - VCN_RISER) > 1e-6:
            raise ValueError("the replica no longer sits over the gap beside the VCN stack")
        rect(cell, "metal1", self.vcn_s[0], self.vcn_s[1], riser[2], self.vcn_s[3])
        rect(cell, "metal1", riser[0], self.vcn_s[1], riser[2], riser[3])

        # VCN to the gates, and on to the bias PMOS and the tail cascode
        tail_c = self.mos("nmos", finger(self.amp, "Xbias_tail_c"), TAIL_CASCODE_X, CASN_Y)
        for mos in (casn2, casn1, replica, tail_c):
            via(cell, *mos.gate_centre)
        self.vcn_track = casn1.gate_centre[1]
        hbar(cell, "metal2", BIAS_X[0] + 0.15, tail_c.gate_centre[0], self.vcn_track)
        vbar(cell, "metal2", self.vcn[0], self.vcn[1], self.vcn_track)

        # sources
        x, y = casn1.strip_centre(0)
        via(cell, x, y)
        vbar(cell, "metal2", x, y, F1_TRACK)
        self.f1_end = x
        x, y = casn2.strip_centre(0)
        via(cell, x, y, "metal1", "metal3")
        vbar(cell, "metal3", x, y, F2_TRACK)
        self.f2_end = x
        for mos in self.casn:
            via(cell, *mos.strip_centre(1), "metal1", "metal3")

        # VBP_CAS on Metal2, under the cascode row
        x, y = tail_c.strip_centre(0)
        vbar(cell, "metal2", self.vbp_cas[0], self.vbp_cas[1], VBP_CAS_TRACK)
        hbar(cell, "metal2", self.vbp_cas[0], x, VBP_CAS_TRACK)
        vbar(cell, "metal2", x, VBP_CAS_TRACK, y)
        via(cell, x, y)
        self.vbp_start = tail_c.strip_centre(1)
        via(cell, *self.vbp_start, "metal1", "metal3")

        # substrate ties
        for x, y in BAND_TIES:
            box = tap(cell, "ptap1", x, y)
            cx, _ = centre(box)
            rect(cell, "metal1", cx - 0.15, self.top_wire - 0.1, cx + 0.15, box[1] + 0.3)

    def quad(self):
        cell = self.cell
        half = finger(self.amp, "Xin", split=2)
        if finger(self.amp, "Xref", split=2) != half:
            raise ValueError("Xin and Xref must have the same size")

        # Xin takes the inner pair, so that IN joins its gates with a short link under Cf
        order = ["dummy", "Xref", "Xin", "Xin", "Xref", "dummy"]
        row = [self.mos("pmos", half, QUAD_X + i * QUAD_PITCH, QUAD_Y) for i in range(len(order))]
        self.fill_psd(row)
        first, last = row[0], row[-1]
        ntap = tap(cell, "ntap1", kit.snap(last.sd[1][2] + 0.69), QUAD_Y - 0.25)
        rect(cell, "nwell", first.box[0], ntap[1] - 0.24, ntap[2] + 0.24, ntap[3] + 0.24)

        # TAIL below the row
        hbar(cell, "metal1", strip_x(first, 0), ntap[2] - 0.18, TAIL_TRACK)
        rect(cell, "metal1", ntap[0] + 0.3, TAIL_TRACK, ntap[2] - 0.3, ntap[1] + 0.3)
        for name, mos in zip(order, row):
            stretch(cell, mos.sd[0], TAIL_TRACK, mos.sd[0][3])
            if name == "dummy":
                tie_all(cell, mos)
                stretch(cell, mos.sd[1], TAIL_TRACK, mos.sd[1][3])
        self.tail_foot = (2.0, TAIL_TRACK)
        via(cell, *self.tail_foot, "metal1", "metal3")

        # drains, F1 on Metal2 and F2 on Metal3
        f1, f2 = [], []
        for name, mos in zip(order, row):
            x, y = mos.strip_centre(1)
            if name == "Xref":
                via(cell, x, y)
                vbar(cell, "metal2", x, y, F1_TRACK)
                f1.append(x)
            elif name == "Xin":
                via(cell, x, y, "metal1", "metal3")
                vbar(cell, "metal3", x, y, F2_TRACK)
                f2.append(x)
        (a_x, a_y), (b_x, b_y) = self.sink_drain
        hbar(cell, "metal2", f1[0], self.f1_end, F1_TRACK)
        vbar(cell, "metal2", a_x, a_y, F1_TRACK)
        hbar(cell, "metal3", f2[0], max(b_x, self.f2_end), F2_TRACK)
        via(cell, b_x, b_y, "metal2", "metal3")
        vbar(cell, "metal3", b_x, b_y, F2_TRACK)

        # IN
        xin = [mos for name, mos in zip(order, row) if name == "Xin"]
        rect(cell, "metal1", xin[0].gate[0], xin[0].gate[1], xin[-1].gate[2], xin[0].gate[3])
        self.in_stack = xin[0].gate_centre
        hbar(cell, "metal2", 0.5, self.in_stack[0], IN_TRACK)
        via(cell, 0.5, IN_TRACK, "metal2", "metal3")
        pin(cell, "IN", "metal3", 0.2, IN_TRACK - 0.3, 0.8, IN_TRACK + 0.3)

        # VBL, kept a track away from IN
        xref = [mos.gate for name, mos in zip(order, row) if name == "Xref"]
        for gate in xref:
            x, _ = centre(gate)
            rect(cell, "metal1", x - 0.15, gate[1], x + 0.15, VBL_TRACK)
            via(cell, x, VBL_TRACK)
        hbar(cell, "metal2", 0.5, centre(xref[-1])[0], VBL_TRACK)
        via(cell, 0.5, VBL_TRACK, "metal2", "metal3")
        pin(cell, "VBL", "metal3", 0.2, VBL_TRACK - 0.3, 0.8, VBL_TRACK + 0.3)

    def loads(self):
        cell = self.cell
        casp = finger(self.amp, "Xcasp1")
        row = [self.mos("pmos", casp, CASCODE_X + i * CASCODE_PITCH, CASP_Y) for i in range(4)]
        self.fill_psd(row)
        casp2, casp1 = row[1], row[2]
        for mos in (row[0], row[3]):
            tie_all(cell, mos)

        # drains down to the NMOS cascodes, OUT on the left and LEFT on the right
        drain_y = CASP_Y + 0.2
        for mos, nmos in zip((casp2, casp1), self.casn):
            x = strip_x(mos, 1)
            via(cell, x, drain_y, "metal1", "metal3")
            vbar(cell, "metal3", x, nmos.strip_centre(1)[1], drain_y)
        self.out_node = (strip_x(casp2, 1), drain_y)

        # VCP
        rect(cell, "metal1", casp2.gate[0], casp2.gate[1], casp1.gate[2], casp2.gate[3])
        vcp_x = kit.snap((casp2.gate_centre[0] + casp1.gate_centre[0]) / 2)
        rect(cell, "metal1", vcp_x - 0.08, casp2.gate[1], vcp_x + 0.08, VCP_TRACK)
        via(cell, vcp_x, VCP_TRACK)
        hbar(cell, "metal2", vcp_x, self.vcp[0], VCP_TRACK)

        # load mirror, gates below the row
        load = finger(self.amp, "Xload1")
        lrow = [self.mos("pmos", load, LOAD_X + i * LOAD_PITCH, LOAD_Y, side="bottom") for i in range(4)]
        self.fill_psd(lrow)
        load1, load2 = lrow[1], lrow[2]
        bus = (LOAD_Y + 0.55, LOAD_Y + 0.85)
        rect(cell, "metal1", row[3].sd[0][0], bus[0], WIDTH - 0.4, bus[1])
        stretch(cell, row[3].sd[0], row[3].sd[0][1], bus[1])
        for mos in (lrow[0], lrow[3]):
            tie_all(cell, mos)
        for mos in lrow:
            stretch(cell, mos.sd[0], mos.sd[0][1], bus[0] + 0.1)
        rect(cell, "metal1", load1.gate[0], load1.gate[1], load2.gate[2], load1.gate[3])

        # LEFT
        lx, ly = load1.gate_centre
        hbar(cell, "metal3", strip_x(casp1, 1), lx, drain_y)
        vbar(cell, "metal3", lx, drain_y, ly)
        via(cell, lx, ly, "metal1", "metal3")

        # P1 and P2
        for cascode, mos, track in ((casp1, load1, P1_TRACK), (casp2, load2, P2_TRACK)):
            x0 = strip_x(cascode, 0)
            x1, y1 = mos.strip_centre(1)
            via(cell, x0, P1_TRACK)
            via(cell, x1, y1)
            vbar(cell, "metal2", x0, P1_TRACK, track)
            hbar(cell, "metal2", x0, x1, track)
            vbar(cell, "metal2", x1, y1, track)

        # VDD up to the bus under the tail rows
        x, y = row[0].strip_centre(0)
        via(cell, x, y)
        hbar(cell, "metal2", VDD_DROP, x, y)
        vbar(cell, "metal2", VDD_DROP, y, VDD_BUS_LOW)
        via(cell, VDD_DROP, VDD_BUS_LOW)
        y = (bus[0] + bus[1]) / 2
        via(cell, EDGE_TRACK, y)
        vbar(cell, "metal2", EDGE_TRACK, y, VDD_BUS_LOW)
        via(cell, EDGE_TRACK, VDD_BUS_LOW)

    def bias(self):
        cell = self.cell
        source = self.mos("pmos", finger(self.amp, "Xvcn_source"), BIAS_X[0], BIAS_Y)
        pair = [self.mos("pmos", finger(self.amp, name), BIAS_X[1], BIAS_Y + r * BIAS_PITCH)
                for r, name in enumerate(("Xvcp_a", "Xvcp_b"))]
        stretch(cell, source.sd[1], source.sd[1][1], VDD_BUS_LOW)
        link(cell, pair[0].sd[1], pair[1].sd[1])
        link(cell, pair[0].gate, pair[1].gate)
        stretch(cell, pair[1].sd[0], pair[1].sd[0][1], VDD_BUS_LOW)
        gate_to(cell, pair[0], 0)

        # VCP
        y = pair[0].gate_centre[1]
        for mos in (source, pair[0]):
            via(cell, *mos.gate_centre)
        hbar(cell, "metal2", source.gate_centre[0], self.vcp[0], y)
        vbar(cell, "metal2", self.vcp[0], self.vcp[1], y)

        # VCN
        x, y = source.strip_centre(0)
        via(cell, x, y)
        vbar(cell, "metal2", x, y, self.vcn_track)

    def tail(self):
        """Tail source in three rows of dummy, fingers, unit or dummy, fingers, dummy."""
        cell = self.cell
        w, l, ng = finger(self.amp, "Xtail")
        if ng % 6:
            raise ValueError("Xtail is drawn as six equal groups of fingers")
        unit = finger(self.amp, "Xbias_tail_p")
        vdd_strips, tail_lines, vbp_pads = set(), [], []
        for r in range(3):
            y = kit.snap(TAIL_Y + r * TAIL_PITCH)
            x = TAIL_X
            placed = []
            for kind in ("dummy", "tail", "middle", "tail", "dummy"):
                if kind == "tail":
                    mos = self.mos("pmos", (w, l), x, y, side="bottom", ng=ng // 6)
                else:
                    mos = self.mos("pmos", unit if kind == "middle" else (w, l), x, y, side="bottom")
                placed.append((kind, mos))
                x = kit.snap(mos.sd[-1][2] + 0.07 + TAIL_GAP)
            self.fill_psd([mos for _, mos in placed])

            odd = []
            for kind, mos in placed:
                if kind == "tail":
                    for i, strip in enumerate(mos.sd):
                        if i % 2:
                            odd.append(mos.strip_centre(i))
                        else:
                            vdd_strips.add((strip[0], strip[2]))
                    vbp_pads.append(mos.gate_centre)
                elif kind == "middle" and r == 1:
                    gate_to(cell, mos, 1)
                    vdd_strips.add((mos.sd[0][0], mos.sd[0][2]))
                    vbp_pads.append(mos.gate_centre)
                else:
                    tie_all(cell, mos)
                    vdd_strips.add((mos.sd[0][0], mos.sd[0][2]))
            for point in odd:
                via(cell, *point)
            tail_lines.append(odd[0][1])
            hbar(cell, "metal2", self.tail_foot[0], odd[-1][0], odd[0][1])
            gx, gy = placed[1][1].gate_centre
            hbar(cell, "metal2", gx, self.vbp_join, gy)
        for point in vbp_pads:
            via(cell, *point)

        # VDD buses below and above the rows
        for x0, x1 in vdd_strips:
            rect(cell, "metal1", x0, VDD_BUS_LOW - 0.1, x1, VDD_BUS_HIGH + 0.1)
        for y in (VDD_BUS_LOW, VDD_BUS_HIGH):
            hbar(cell, "metal1", TAIL_X, WIDTH - 0.4, y, 0.3)

        # rows joined, TAIL down to the quad and VBP across to the filter
        vbar(cell, "metal2", self.tail_foot[0], tail_lines[0], tail_lines[-1])
        via(cell, self.tail_foot[0], tail_lines[0], "metal2", "metal3")
        vbar(cell, "metal3", self.tail_foot[0], self.tail_foot[1], tail_lines[0])
        pads = sorted({y for _, y in vbp_pads})
        vbar(cell, "metal2", self.vbp_join, pads[0], pads[-1])
        via(cell, self.vbp_join, self.vbp_cross, "metal2", "metal3")

    def capacitors(self):
        cell = self.cell
        _, _, cf = self.caps["Xcf"]
        _, _, cl = self.caps["Xcl"]
        _, _, tail_filter = self.amp["Xtail_filter"]

        # Cf, one grid step wider where the schematic's size is under MIM.f
        w, l = cf["w"], cf["l"]
        if w * l < kit.MIM_AREA:
            w = kit.snap(math.ceil(kit.MIM_AREA / l / kit.GRID) * kit.GRID)
        x0 = kit.snap(self.in_stack[0] + kit.MIM_ENCLOSURE + CF_GAP + 0.31)
        tab = kit.snap(x0 + w + kit.MIM_VIA4 + 0.2)
        mim_capacitor(cell, w, l, x0, kit.snap(IN_TRACK - l / 2), "left", CF_GAP, (tab, IN_TRACK))
        via(cell, *self.in_stack, "metal1", "metal3")
        hbar(cell, "metal3", tab, self.out_node[0], IN_TRACK)
        vbar(cell, "metal3", self.out_node[0], IN_TRACK, self.out_node[1])

        # CL, OUT along the right edge
        x, y = mim_capacitor(cell, cl["w"], cl["l"], *CL_AT, "right", CAP_GAP, (30.5, VSS_RAIL[0] + 0.6))
        vbar(cell, "metal3", self.out_node[0], self.out_node[1], OUT_TRACK)
        hbar(cell, "metal3", self.out_node[0], EDGE_TRACK, OUT_TRACK)
        vbar(cell, "metal3", EDGE_TRACK, y, OUT_TRACK)
        hbar(cell, "metal3", x, EDGE_TRACK, y)
        pin(cell, "OUT", "metal3", WIDTH - 0.7, OUT_TRACK - 0.3, WIDTH - 0.1, OUT_TRACK + 0.3)

        # tail filter
        x, y = mim_capacitor(cell, tail_filter["w"], tail_filter["l"], *FILTER_AT, "right", CAP_GAP,
                             (23.5, VDD_RAIL[0] + 0.6))
        vbar(cell, "metal3", x, self.vbp_start[1], y)
        hbar(cell, "metal3", self.vbp_start[0], x, self.vbp_start[1])

    def ties(self):
        cell = self.cell
        pin(cell, "VSS", "metal3", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
        pin(cell, "VDD", "metal3", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])

        # substrate ties under the VSS rail and along the left edge
        for x in RAIL_TIES:
            box = tap(cell, "ptap1", x, 0.3)
            cx, cy = centre(box)
            rect(cell, "metal1", cx - 0.08, box[1] + 0.3, cx + 0.08, self.bottom_wire)
            via(cell, cx, cy, "metal1", "metal3")
        for r in (3, 8):
            y = self.row_y[r]
            box = tap(cell, "ptap1", 0.15, y - 0.24)
            hbar(cell, "metal1", box[0] + 0.4, self.columns[0] + 0.15, y + 0.15)

        # NWell ties under the VDD rail and above the quad
        box = well_tie(cell, RAIL_WELL_TIE[0], RAIL_WELL_TIE[1], VDD_RAIL[0] - 0.1)
        for x in [RAIL_WELL_TIE[0] + 0.5 + 4.0 * i for i in range(9)]:
            rect(cell, "metal1", x - 0.2, VDD_BUS_HIGH, x + 0.2, box[1] + 0.3)
            via(cell, x, kit.snap((box[1] + box[3]) / 2), "metal1", "metal3")
        for x in QUAD_WELL_TIES:
            box = tap(cell, "ntap1", x, BIAS_Y + 1.0)
            cx, _ = centre(box)
            rect(cell, "metal1", cx - 0.2, box[3] - 0.3, cx + 0.2, VDD_BUS_LOW)

        # VDD NWell
        rect(cell, "nwell", CASCODE_X - 0.31, CASP_Y - 0.31, WIDTH - 0.09, HEIGHT - 0.06)
        rect(cell, "nwell", TAIL_X - 0.31, BIAS_Y - 0.31, WIDTH - 0.09, HEIGHT - 0.06)


def draw():
    return Csa().draw()
