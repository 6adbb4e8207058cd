"""SG13G2 layers, the few design rules the drawing scripts use, and device placement.

Devices come from the kit's PCells (layout/pcell.py, one klayout process a device, cached in
build/layout/devices); everything else is drawn here with gdstk.
"""

import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

LAYER = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "vmim": (129, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]

# rules in um
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
CONT_POLY_TO_ACTIV = 0.14
POLY_TO_ACTIV = 0.07
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL_WIDTH = 0.20
METAL_SPACE = 0.21
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
GRID = 0.005

# a lone via landing meets the minimum metal area (M1.d 0.09 um2, Mn.d 0.144 um2)
LANDING = {"metal1": 0.31, "metal2": 0.38, "metal3": 0.38, "metal4": 0.38, "metal5": 0.38}
GATE_PAD = 0.30

# MIM capacitor rules that the cmim PCell leaves to its user
MIM_AREA = 1.3          # MIM.f, um2
MIM_ENCLOSURE = 0.6     # MIM.c
TM1_WIDTH = 1.64        # TM1.a
MIM_VIA4 = 0.81         # the kit's Magic rule MIM.i


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners snapped to the 5 nm grid."""
    number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def pin(cell, net, layer, x0, y0, x1, y1):
    """A port: metal, its pin shape and its label in the middle."""
    number, _ = LAYER[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=2))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=25))


def via(cell, x, y, bottom="metal1", top="metal2"):
    """A single-cut via stack centred on (x, y) from one metal to another, with end-cap landings."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        half = LANDING[METALS[level]] / 2
        rect(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        rect(cell, CUTS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def cut(cell, layer, x, y):
    """One via cut centred on (x, y), with no landings."""
    half = VIA / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def line_via(cell, x, y):
    """A Via1 onto a Metal2 line of its own width, with only a Metal1 landing."""
    half = LANDING["metal1"] / 2
    rect(cell, "metal1", x - half, y - half, x + half, y + half)
    cut(cell, "via1", x, y)


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def hwire(cell, layer, x0, x1, y, width=None):
    width = width or (METAL1_WIDTH if layer == "metal1" else METAL_WIDTH)
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=None):
    width = width or (METAL1_WIDTH if layer == "metal1" else METAL_WIDTH)
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hbar(cell, layer, x0, x1, y, width=0.2):
    """A wire between two centres, its ends squared off so that joints keep the full width."""
    half = width / 2
    return rect(cell, layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)


def vbar(cell, layer, x, y0, y1, width=0.2):
    half = width / 2
    return rect(cell, layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def _number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def device(kind, **params):
    """The kit's PCell as a flat gdstk cell, drawn once and cached in build/layout/devices.

    Sizes are given in um, as numbers; they are passed to the PCell as strings such as '1.5u'.
    """
    name = "dev_" + kind + "".join(f"_{key}{_number(value)}" for key, value in sorted(params.items()))
    path = DEVICES / f"{name}.gds"
    if not path.exists():
        DEVICES.mkdir(parents=True, exist_ok=True)
        pairs = [f"{key}={value}" if key == "ng" else f"{key}={value:g}u" for key, value in params.items()]
        partial = path.with_name(f"{name}.{os.getpid()}.part")
        result = subprocess.run([PYTHON_EXE, str(Path(__file__).with_name("pcell.py")), str(partial), name, kind]
                                + pairs, capture_output=True, text=True)
        if result.returncode != 0 or not partial.exists():
            raise RuntimeError(f"PCell {kind} {params} failed: {result.stderr.strip()[-400:]}")
        os.replace(partial, path)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise RuntimeError(f"{path} holds no cell {name}")
    return cells[name]


def bounds(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, sorted left to right."""
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(set(boxes))


class Mos:
    """A placed sg13_lv MOS PCell with its gates joined by a poly bar and one contact.

    sd lists the source and drain Metal1 strips from left to right (even ones are one
    terminal, odd ones the other); gate is the Metal1 pad of the gate contact. The bar
    sits above the active area, or below it with gate_side="bottom".
    """

    def __init__(self, cell, kind, w, l, ng, x, y, gate_side="top", gate_at=None):
        model = device(kind, w=w, l=l, ng=ng)
        self.kind = kind
        cell.add(gdstk.Reference(model, (x, y)))
        self.sd = [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in bounds(model, "metal1")
                   if y1 - y0 < 2 * w + 0.5]
        self.sd = sorted({box for box in self.sd}, key=lambda box: box[0])
        gates = [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in bounds(model, "gatpoly")]
        activ = [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in bounds(model, "activ")]
        self.gates = gates
        activ_top = max(box[3] for box in activ)
        activ_bottom = min(box[1] for box in activ)
        (bx0, by0), (bx1, by1) = model.bounding_box()
        self.box = (x + bx0, y + by0, x + bx1, y + by1)

        # poly bar: the Metal1 of its contact keeps 0.18 um from a via landing on an S/D strip
        bar_height = CONT + 2 * CONT_IN_POLY
        if gate_side == "top":
            bar_y0 = max(activ_top + POLY_TO_ACTIV, max(box[3] for box in self.sd) + 0.22)
            bar_y1 = bar_y0 + bar_height
            for gx0, gy0, gx1, gy1 in gates:
                rect(cell, "gatpoly", gx0, gy1 - 0.01, gx1, bar_y1)
        else:
            bar_y1 = min(activ_bottom - POLY_TO_ACTIV, min(box[1] for box in self.sd) - 0.22)
            bar_y0 = bar_y1 - bar_height
            for gx0, gy0, gx1, gy1 in gates:
                rect(cell, "gatpoly", gx0, bar_y0, gx1, gy0 + 0.01)
        x0, x1 = gates[0][0], gates[-1][2]
        centre = gate_at if gate_at is not None else (x0 + x1) / 2
        centre = min(max(centre, x0 + bar_height / 2), x1 - bar_height / 2) if x1 - x0 >= bar_height else centre
        rect(cell, "gatpoly", min(x0, centre - bar_height / 2), bar_y0, max(x1, centre + bar_height / 2), bar_y1)
        cy = (bar_y0 + bar_y1) / 2
        rect(cell, "cont", centre - CONT / 2, cy - CONT / 2, centre + CONT / 2, cy + CONT / 2)
        half = 0.15
        self.gate = rect(cell, "metal1", centre - half, cy - half, centre + half, cy + half)
        self.gate_centre = (snap(centre), snap(cy))
        self.box = (min(self.box[0], centre - half), min(self.box[1], bar_y0),
                    max(self.box[2], centre + half), max(self.box[3], bar_y1))

    def strip_centre(self, index):
        x0, y0, x1, y1 = self.sd[index]
        return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def gate_contact(cell, x, y, poly=None):
    """Contact, poly pad and Metal1 pad centred on (x, y); poly may give a larger poly pad."""
    half = GATE_PAD / 2
    rect(cell, "gatpoly", *(poly or (x - half, y - half, x + half, y + half)))
    rect(cell, "cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return rect(cell, "metal1", x - half, y - half, x + half, y + half)


def tap(cell, kind, x, y):
    """A substrate tie (ptap1) or well tie (ntap1) with its lower left corner of Activ at (x, y).

    The ntap1 is drawn 1 um wide, since the PCell's smallest one breaks NBL.a.
    """
    size = {"ptap1": {}, "ntap1": {"w": 1.0, "l": 1.0}}[kind]
    model = device(kind, **size)
    cell.add(gdstk.Reference(model, (x, y)))
    x0, y0, x1, y1 = bounds(model, "activ")[0]
    return (x + x0, y + y0, x + x1, y + y1)


def well_tie(cell, x0, x1, y):
    """One ntap1 strip from x0 to x1, 1 um high, with its Activ's lower left corner at (x0, y).

    We draw one long strip, because a row of separate ties leaves nBuLay gaps under 1.5 um
    (NBL.b) and notches against the nBuLay that the deck derives from the NWell (NBL.a).
    """
    model = device("ntap1", w=snap(x1 - x0), l=1.0)
    cell.add(gdstk.Reference(model, (x0, y)))
    return (x0, y, snap(x1), snap(y + 1.0))


def mim_landing_x(x, w, side, gap):
    """Centre of the Metal5 island that takes the top plate of a MIM placed by mim_capacitor."""
    reach = MIM_ENCLOSURE + gap + 0.31
    return snap(x + w + reach if side == "right" else x - reach)


def mim_capacitor(cell, w, l, x, y, side, gap, bottom, along=None):
    """A cap_cmim with its MIM at (x, y), both plates brought down to Metal3.

    The top plate's TopMetal1 runs out of the "left" or "right" side at mid-height, or out of the
    "top" at `along` um from the MIM's left edge (mid-width by default), 1.64 um wide (TM1.a), to a
    TopVia1 on a Metal5 island `gap` beyond the bottom plate, and a via stack takes it to Metal3
    there. The bottom plate leaves on a Metal5 tab straight out of the nearest MIM edge to the
    point `bottom`, where a second stack lands on Metal3. Keep `bottom` at least 0.81 um clear of
    the MIM (MIM.i), and check MIM.f (1.3 um2) before calling. The island couples to the bottom
    plate, so a gap wider than the minimum suits a sensitive top plate.
    Returns the centre of the top plate's landing.
    """
    cell.add(gdstk.Reference(device("cmim", w=w, l=l), (x, y)))
    half = TM1_WIDTH / 2
    if side == "top":
        tx = snap(x + (w / 2 if along is None else along))
        ty = snap(y + l + MIM_ENCLOSURE + gap + 0.31)
        rect(cell, "topmetal1", tx - half, y - 0.06, tx + half, ty + 0.63)
    else:
        tx, ty = mim_landing_x(x, w, side, gap), snap(y + l / 2)
        rect(cell, "topmetal1", min(tx - 0.63, x - 0.06), ty - half, max(tx + 0.63, x + w + 0.06), ty + half)
    rect(cell, "topmetal1", x - 0.06, y - 0.06, x + w + 0.06, y + l + 0.06)
    rect(cell, "topvia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    rect(cell, "metal5", tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31)
    via(cell, tx, ty, "metal3", "metal5")

    # bottom plate tab
    bx, by = bottom
    ex, ey = min(max(bx, x), x + w), min(max(by, y), y + l)
    rect(cell, "metal5", min(bx, ex) - 0.3, min(by, ey) - 0.3, max(bx, ex) + 0.3, max(by, ey) + 0.3)
    via(cell, bx, by, "metal3", "metal5")
    return tx, ty


# SPICE scale factors; "meg" and "mil" are tried before "m"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE number such as 150n, 0.15u, 0.15um, 1e-6 or 2meg, as a float in SI units."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is no SPICE number")
    value, suffix = match.groups()
    return float(value) * SCALE.get(suffix, 1.0)


def spice_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].split(";")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


LENGTHS = ("w", "l")
COUNTS = ("ng", "nf", "m", "b")


def netlist_devices(path, subckt):
    """Devices of one subcircuit of a schematic: name -> (model, nets, parameters).

    w and l come in um, counts as integers and any other value in SI units. The layout takes
    its sizes from here, so a resized schematic redraws without edits.
    """
    devices, inside = {}, False
    for line in spice_lines(path):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subckt.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.lower().split("=", 1)
                    number = spice_number(value)
                    if key in LENGTHS:
                        number = round(number * 1e6, 6)
                    elif key in COUNTS:
                        number = round(number)
                    params[key] = number
            devices[words[0]] = (nets[-1], nets[:-1], params)
    if not devices:
        raise ValueError(f"{path} has no devices in subcircuit {subckt}")
    return devices


class Schematic:
    """The devices of one subcircuit of a schematic, by instance name."""

    def __init__(self, path, subckt):
        self.devices = netlist_devices(path, subckt)

    def size(self, name):
        return self.devices[name][2]

    def nets(self, name):
        return self.devices[name][1]
