"""Draw the loipix layouts into build/gds: python3 -m layout.draw [CELL ...]

Each block is a module of this package with a draw() that returns its gdstk cell. With no
argument every cell is drawn, the leaves before the pixel top.
"""

import importlib
import sys

import gdstk

from layout.kit import ROOT

CELLS = ["loipix_csa", "loipix_fb", "loipix_disc", "loipix_dac", "loipix_pixel"]


def write(name):
    module = importlib.import_module(f"layout.{name.removeprefix('loipix_')}")
    cell = module.draw()
    if cell.name != name:
        raise RuntimeError(f"layout.{name} drew a cell named {cell.name}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / f"{name}.gds"))
    print(f"wrote build/gds/{name}.gds")


def main():
    names = sys.argv[1:] or CELLS
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"layout.draw: no cell {' '.join(unknown)}")
    for name in names:
        write(name)


if __name__ == "__main__":
    main()
