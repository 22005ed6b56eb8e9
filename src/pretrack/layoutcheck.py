"""Guard ring and dummy check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .primitives import CELLS, VARIANTS

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
PROBE = 0.1


class LayoutCheckError(RuntimeError):
    pass


@dataclass
class Device:
    kind: str
    box: db.DBox
    nets: list = field(default_factory=list)
    dummy: bool = False


@dataclass
class Result:
    cell: str
    rings: int = 0
    open_rings: int = 0
    devices: list = field(default_factory=list)
    outside: int = 0
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def line(self):
        rows = " ".join("".join("D" if d.dummy else d.kind for d in row) for row in self.rows) or "none"
        verdict = "PASS" if self.passed else "FAIL " + "; ".join(self.problems)
        return (f"{self.cell}: rings {self.rings} ({self.open_rings} open), devices {len(self.devices)} "
                f"({self.outside} outside a ring), rows {rows}: {verdict}")


def read(gds):
    path = Path(gds)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS at {gds}")
    if path.stat().st_size == 0:
        raise LayoutCheckError(f"{gds} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{gds} is not readable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{gds} has {len(tops)} top cells")
    return layout, tops[0]


def check(gds, cell=None):
    layout, top = read(gds)
    if cell and top.name != cell:
        raise LayoutCheckError(f"{gds} holds {top.name}, not {cell}")
    result = Result(top.name)
    dbu = layout.dbu

    # Connectivity from the taps and contacts up to met2
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    gate = layers["poly"] & layers["diff"]
    terminals = layers["diff"] - layers["poly"]
    poly = layers["poly"] - layers["resistor"]
    l2n.register(terminals, "terminals")
    l2n.register(poly, "poly_wire")
    for lower, upper in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                         ("met1", "via"), ("via", "met2")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(terminals, layers["licon"])
    l2n.connect(poly, layers["licon"])
    for region in (layers["tap"], layers["licon"], layers["li"], layers["mcon"], layers["met1"],
                   layers["via"], layers["met2"], terminals, poly):
        l2n.connect(region)
    l2n.extract_netlist()

    def net(region, x, y):
        found = l2n.probe_net(region, db.DPoint(x, y))
        return found.cluster_id if found is not None else None

    # Rings: every tap polygon must be one closed loop
    taps = flat(layers["tap"])
    inside = db.Region()
    ring_nets = set()
    for polygon in taps.each():
        result.rings += 1
        ring_nets.add(net(layers["tap"], *_inward(next(polygon.each_edge()), dbu)))
        if polygon.holes() != 1:
            result.open_rings += 1
            continue
        inside += db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    if not result.rings:
        result.problems.append("no guard ring")
    if result.open_rings:
        result.problems.append(f"{result.open_rings} ring(s) not closed")

    # Devices: MOS gates and resistor bodies
    for polygon in flat(gate).each():
        box = polygon.bbox().to_dtype(dbu)
        nets = [net(poly, box.center().x, box.center().y),
                net(terminals, box.left - PROBE, box.center().y),
                net(terminals, box.right + PROBE, box.center().y)]
        result.devices.append(Device("M", box, nets))
    wires = flat(poly)
    for polygon in flat(layers["resistor"]).each():
        box = polygon.bbox().to_dtype(dbu)
        ends = [piece.bbox().center().to_dtype(dbu) for piece in wires.interacting(db.Region(polygon)).each()]
        if len(ends) != 2:
            result.problems.append(f"resistor at {box.center()} has {len(ends)} terminals")
        result.devices.append(Device("R", box, [net(poly, end.x, end.y) for end in ends]))

    for device in result.devices:
        device.dummy = bool(ring_nets) and all(n is not None and n in ring_nets for n in device.nets)
        shape = db.Region(db.Box(device.box.to_itype(dbu)))
        if not (shape - inside).is_empty():
            result.outside += 1
    if result.outside:
        result.problems.append(f"{result.outside} device(s) not inside a closed ring")

    # Rows: devices whose vertical spans overlap, left to right
    for device in sorted(result.devices, key=lambda d: d.box.bottom):
        for row in result.rows:
            if row[0].box.bottom < device.box.top and device.box.bottom < row[0].box.top:
                row.append(device)
                break
        else:
            result.rows.append([device])
    for number, row in enumerate(result.rows, start=1):
        row.sort(key=lambda d: d.box.left)
        if len(row) < 3:
            result.problems.append(f"row {number} has {len(row)} device(s), too few for two dummies and a device")
            continue
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not device.dummy:
                result.problems.append(f"row {number} does not end in a dummy on the {end}")
        if all(d.dummy for d in row):
            result.problems.append(f"row {number} holds only dummies")
    return result


def flat(region):
    return region.dup().flatten().merged()


def _inward(edge, dbu):
    """A point just inside a polygon, beside the middle of one of its edges."""
    dx, dy = edge.dx(), edge.dy()
    length = (dx * dx + dy * dy) ** 0.5
    mid_x = (edge.p1.x + edge.p2.x) / 2 * dbu
    mid_y = (edge.p1.y + edge.p2.y) / 2 * dbu
    # Hull edges run clockwise, so the inside lies to the right
    return mid_x + dy / length * 0.01, mid_y - dx / length * 0.01


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.layoutcheck")
    parser.add_argument("gds", nargs="*", help="layouts to check (default: every cell under --build)")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if not args.gds:
        args.gds = [str(Path(args.build) / "gds" / f"{name}.gds") for name in list(CELLS) + list(VARIANTS)]
    failed = 0
    for gds in args.gds:
        try:
            result = check(gds)
        except LayoutCheckError as error:
            print(f"{gds}: FAIL {error}")
            failed += 1
            continue
        print(result.line())
        failed += not result.passed
    print(f"LAYOUT CHECK {'FAIL' if failed else 'PASS'}: {len(args.gds) - failed} of {len(args.gds)} cells passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
