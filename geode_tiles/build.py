# ============================================================================
#  build.py  --  writes tile layouts and schematics from source
# ============================================================================

import argparse
import sys
from pathlib import Path

from .export import export
from .tech import Technology
from .tiles import build_tile, read_cells

HEADER = "* {cell}: schematic written by geode_tiles.build from the tile generators; do not edit\n"


def write_tile(cell, out, tech=None):
    design, spice = build_tile(cell, tech)
    gds = Path(out) / "gds" / f"{cell}.gds"
    export(design, gds)
    netlist = Path(out) / "spice" / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(HEADER.format(cell=cell) + spice)
    return gds, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geode_tiles.build")
    parser.add_argument("cells", nargs="*", help="tiles to build (default: every listed tile)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--units", type=Path, help="unit-cell file in place of the library's, for the finger study")
    args = parser.parse_args(argv)
    cells = args.cells or read_cells()
    tech = Technology(units_file=args.units) if args.units else None
    for cell in cells:
        gds, netlist = write_tile(cell, args.out, tech)
        print(f"wrote {gds} and {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
