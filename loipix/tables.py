"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated from the kit with ngspice.

Run as `python3 -m loipix.tables` to write build/tables/{device}_w{width}_{temp}C.npz. Each file
holds, per length and drain voltage, the gate sweep with ID, gm, gds and Cgg of one device of
that width: 1 um, and the 0.15 um finger that every mirror is built from, since narrow SG13G2
devices carry much more current per micron than wide ones.
"""

import sys
from pathlib import Path

import numpy as np

from loipix import spice

LENGTHS_UM = [0.13, 0.3, 0.5, 1.0, 2.0, 4.0, 5.0, 10.0]
VDS = [0.1, 0.3, 0.6]
TEMPS = [0, 27, 70]
WIDTHS_UM = [1.0, 0.15]
STEP = 0.005
OUT = Path("build/tables")


def table_path(device, temp, width_um, folder=OUT):
    width = f"{width_um:g}".replace(".", "p")
    return Path(folder) / f"{device}_w{width}_{temp}C.npz"


def deck(device, temp, width_um):
    sign = -1 if device == "pmos" else 1
    lines = [f"gm/ID table {device} {width_um:g} um {temp} C", spice.header("tt", temp), "vg g 0 0"]
    probes = []
    for i, length in enumerate(LENGTHS_UM):
        for j, vds in enumerate(VDS):
            name = f"m{i}_{j}"
            lines.append(f"vd{name} d{name} 0 {sign * vds}")
            lines.append(f"x{name} d{name} g 0 0 sg13_lv_{device} w={width_um}u l={length}u ng=1")
            for quantity in ("ids", "gm", "gds", "cgg"):
                probes.append(f"@n.x{name}.nsg13_lv_{device}[{quantity}]")
    lines += [".control", "save " + " ".join(probes),
              f"dc vg 0 {sign * 1.2} {sign * STEP}",
              f"wrdata table.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def generate(device, temp, width_um, folder=OUT):
    work = folder / f"{device}_w{width_um:g}_{temp}C"
    spice.run(deck(device, temp, width_um), work)
    vgs, values = spice.read_wrdata(work / "table.txt", 4 * len(LENGTHS_UM) * len(VDS))
    shape = (len(vgs), len(LENGTHS_UM), len(VDS), 4)
    values = values.reshape(shape)
    np.savez(table_path(device, temp, width_um, folder), vgs=np.abs(vgs), length_um=LENGTHS_UM, vds=VDS,
             width_um=width_um, id=np.abs(values[..., 0]), gm=np.abs(values[..., 1]),
             gds=np.abs(values[..., 2]), cgg=np.abs(values[..., 3]))


class Table:
    """One device at one temperature; look-ups at a length and drain voltage on the grid."""

    def __init__(self, device, temp=27, width_um=1.0, folder=OUT):
        path = table_path(device, temp, width_um, folder)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run `make tables` first")
        data = np.load(path)
        self.vgs = data["vgs"]
        self.lengths = list(data["length_um"])
        self.vds = list(data["vds"])
        self.width_um = float(data["width_um"])
        self.data = {key: data[key] for key in ("id", "gm", "gds", "cgg")}

    def _column(self, key, length_um, vds):
        return self.data[key][:, self.lengths.index(length_um), self.vds.index(vds)]

    def at_gm_id(self, gm_id, length_um, vds=0.3):
        """Vgs, ID per um, gm/gds and Cgg per um where gm/ID first falls to gm_id."""
        current = self._column("id", length_um, vds)
        gm = self._column("gm", length_um, vds)
        ratio = gm / np.maximum(current, 1e-30)
        ok = current > 1e-15
        peak = int(np.argmax(np.where(ok, ratio, 0)))
        falling = ratio[peak:]
        if gm_id > falling[0] or gm_id < falling[-1]:
            raise ValueError(f"gm/ID {gm_id} is outside {falling[-1]:.1f} to {falling[0]:.1f} at L={length_um} um")
        index = peak + int(np.argmax(falling <= gm_id))
        pick = lambda key: float(self._column(key, length_um, vds)[index])
        return {"vgs": float(self.vgs[index]), "id_per_um": pick("id") / self.width_um,
                "gm_gds": pick("gm") / pick("gds"), "cgg_per_um": pick("cgg") / self.width_um}

    def at_current_density(self, current_per_um, length_um, vds=0.3):
        """gm/ID, and the point of at_gm_id, where a 1 um wide device carries current_per_um."""
        best = None
        for gm_id in np.arange(3.0, 31.0, 0.1):
            try:
                point = self.at_gm_id(gm_id, length_um, vds)
            except ValueError:
                continue
            error = abs(np.log(point["id_per_um"] / current_per_um))
            if best is None or error < best[0]:
                best = (error, float(gm_id), point)
        if best is None:
            raise ValueError(f"no gm/ID on the table for L={length_um} um")
        return best[1], best[2]

    def width_um_for(self, current, gm_id, length_um, vds=0.3):
        return current / self.at_gm_id(gm_id, length_um, vds)["id_per_um"]


class Devices:
    """The sized devices of one block, each a row of current, W, L, gm/ID, VGS and reason."""

    def __init__(self):
        self.rows = []

    def add(self, name, current, width_um, length_um, gm_id, vgs, reason):
        self.rows.append((name, current, width_um, length_um, gm_id, vgs, reason))

    def fixed(self, name, table, current, width_um, length_um, reason, vds=0.3):
        """A device whose W and L are chosen: its gm/ID and point follow from its current density."""
        gm_id, point = table.at_current_density(current / width_um, length_um, vds)
        self.add(name, current, width_um, length_um, gm_id, point["vgs"], reason)
        return gm_id, point

    def print(self):
        width = max(len(row[0]) for row in self.rows)
        print(f"{'device':{width}} {'I/nA':>6} {'W/um':>5} {'L/um':>5} {'gm/ID':>6} {'VGS/V':>6}  reason")
        for name, current, width_um, length_um, gm_id, vgs, reason in self.rows:
            print(f"{name:{width}} {current * 1e9:6.2f} {width_um:5.2f} {length_um:5.2f} {gm_id:6.1f} {vgs:6.3f}  {reason}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        for width_um in WIDTHS_UM:
            for temp in TEMPS:
                generate(device, temp, width_um)
                print(f"table {device} {width_um:g} um {temp} C written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
