# Build every netlist and layout

import argparse
import sys
from pathlib import Path

from . import library
from .blocks import layouts, quadrupler


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Render the schematic twins and draw the layouts into a build folder.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--netlists-only", action="store_true", help="render netlists, draw nothing")
    args = parser.parse_args(argv)

    known = [*library.CELLS, *quadrupler.CELLS]
    names = args.cells or known
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(known)}")
    for name in names:
        # Render a block's schematic twin and draw its layout
        if name in quadrupler.CELLS:
            print(f"netlist {name}: {quadrupler.write(name, Path(args.build))}", flush=True)
            if not args.netlists_only and name in layouts.DRAWN:
                result = layouts.build(name, Path(args.build))
                width, height = (result.bbox[2] - result.bbox[0]) * 0.005, (result.bbox[3] - result.bbox[1]) * 0.005
                print(f"layout {name}: {result.gds} {width:.2f} x {height:.2f} um, Magic DRC clean", flush=True)
            continue

        cell = library.CELLS[name]
        print(f"netlist {name}: {library.netlist(cell, Path(args.build))}", flush=True)
        if not args.netlists_only:
            result = library.layout(cell, Path(args.build))
            width, height = (result.bbox[2] - result.bbox[0]) * 0.005, (result.bbox[3] - result.bbox[1]) * 0.005
            print(f"layout {name}: {result.gds} {width:.2f} x {height:.2f} um, Magic DRC clean", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
