"""Layout build"""

import argparse
import sys

from . import magic
from .kit import Kit
from .primitives import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.build")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every primitive)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)

    kit = Kit(args.kit)
    names = args.cells or list(CELLS)
    for name in names:
        if name not in CELLS:
            parser.error(f"no cell {name!r}; known: {', '.join(CELLS)}")
    for name in names:
        primitive = CELLS[name]
        cell = primitive(**primitive.reference, kit=kit) if "kit" in primitive.__init__.__code__.co_varnames else primitive(**primitive.reference)
        print(f"drawing {name}", flush=True)
        gds = magic.run(cell.layout(), kit, args.build)
        print(f"  wrote {gds}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
