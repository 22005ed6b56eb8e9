"""Layout build"""

import argparse
import sys
from pathlib import Path

from . import block, magic
from .kit import Kit
from .own import OWN
from .primitives import CELLS, VARIANTS, make


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.build")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every primitive, variant and own cell, and the comparator)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--cells-only", action="store_true", help="every primitive, variant and own cell, no comparator")
    args = parser.parse_args(argv)

    kit = Kit(args.kit)
    known = list(CELLS) + list(VARIANTS) + list(OWN) + [block.NAME]
    names = args.cells or [name for name in known if not (args.cells_only and name == block.NAME)]
    for name in names:
        if name not in known:
            parser.error(f"no cell {name!r}; known: {', '.join(known)}")
    netlists = Path(args.build) / "cells"
    netlists.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name == block.NAME:
            print(f"drawing {name}", flush=True)
            print(f"  wrote {block.run(kit, args.build)}", flush=True)
            continue
        cell = OWN[name](kit) if name in OWN else make(name, kit)
        print(f"drawing {name}", flush=True)
        gds = magic.run(cell.layout(), kit, args.build)
        netlist = netlists / f"{name}.spice"
        netlist.write_text(f"* {name}, written by pretrack.build\n" + cell.netlist())
        print(f"  wrote {gds} and {netlist}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
