"""Draw one device of the kit's PCell library SG13_dev into a GDS file of its own.

Run by the klayout Python of $PYTHON_EXE, one device a process:
    pcell.py OUT.gds NAME KIND key=value ...
"""

import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    path, name, kind, *pairs = sys.argv[1:]
    params = dict(pair.split("=", 1) for pair in pairs)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(kind, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell: SG13_dev has no PCell {kind}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path, db.SaveLayoutOptions())


if __name__ == "__main__":
    main()
