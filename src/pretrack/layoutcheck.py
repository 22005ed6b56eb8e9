"""Guard ring and dummy check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .own import OWN
from .primitives import CELLS, VARIANTS

LAYERS = {
    "nwell": (64, 20),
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
    "psdm": (94, 20),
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
    outside_well: int = 0
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def line(self):
        rows = " ".join("".join("D" if d.dummy else d.kind for d in row) for row in self.rows) or "none"
        verdict = "PASS" if self.passed else "FAIL " + "; ".join(self.problems)
        return (f"{self.cell}: rings {self.rings} ({self.open_rings} open), devices {len(self.devices)} "
                f"({self.outside} outside a ring, {self.outside_well} p-channel outside an n-well), "
                f"rows {rows}: {verdict}")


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


def check(gds, cell=None, matched=True):
    """Check one cell. An unmatched cell (an own CMOS cell) is not held to the dummy rules of the rows."""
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

    # Split the tap layer by implant, because a p-tap ring and an n-tap ring may abut without joining
    taps = {"p-tap": layers["tap"] & layers["psdm"], "n-tap": layers["tap"] - layers["psdm"]}
    for name, region in taps.items():
        l2n.register(region, name)
    l2n.register(terminals, "terminals")
    l2n.register(poly, "poly_wire")
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        l2n.connect(layers[lower], layers[upper])
    for region in (*taps.values(), terminals, poly):
        l2n.connect(region, layers["licon"])
    for region in (*taps.values(), layers["licon"], layers["li"], layers["mcon"], layers["met1"],
                   layers["via"], layers["met2"], terminals, poly):
        l2n.connect(region)
    l2n.extract_netlist()

    # Name a net by its circuit too, because a terminal left unwired is a net of the device cell alone,
    # whose cluster number can repeat one of the top cell
    def net(region, x, y):
        found = l2n.probe_net(region, db.DPoint(x, y))
        return (found.circuit().name, found.cluster_id) if found is not None else None

    # Rings: every merged tap piece of either kind must be one closed loop
    inside = db.Region()
    ring_nets = set()
    for region in taps.values():
        for polygon in flat(region).each():
            result.rings += 1
            ring_nets.add(net(region, *_inward(next(polygon.each_edge()), dbu)))
            if polygon.holes() != 1:
                result.open_rings += 1
                continue
            inside += db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    if not result.rings:
        result.problems.append("no guard ring")
    if result.open_rings:
        result.problems.append(f"{result.open_rings} ring(s) not closed")

    # Devices: MOS gates and resistor bodies
    diffusion = flat(layers["diff"])
    implant = flat(layers["psdm"])
    well = flat(layers["nwell"])
    for polygon in flat(gate).each():
        box = polygon.bbox().to_dtype(dbu)
        nets = [net(poly, box.center().x, box.center().y),
                net(terminals, box.left - PROBE, box.center().y),
                net(terminals, box.right + PROBE, box.center().y)]

        # Judge a p-channel device by its whole diffusion, which the well must enclose
        piece = diffusion.interacting(db.Region(polygon))
        if (piece & implant).is_empty():
            result.devices.append(Device("M", box, nets))
            continue
        result.devices.append(Device("P", box, nets))
        if not (piece - well).is_empty():
            result.outside_well += 1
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
    if result.outside_well:
        result.problems.append(f"{result.outside_well} p-channel device(s) outside an n-well")

    # Rows: devices whose vertical spans overlap, left to right
    for device in sorted(result.devices, key=lambda d: d.box.bottom):
        for row in result.rows:
            if row[0].box.bottom < device.box.top and device.box.bottom < row[0].box.top:
                row.append(device)
                break
        else:
            result.rows.append([device])
    for row in result.rows:
        row.sort(key=lambda d: d.box.left)
    if not matched:
        return result
    for number, row in enumerate(result.rows, start=1):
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
    parser.add_argument("gds", nargs="*",
                        help="layouts to check (default: every cell under --build); a file named after an own "
                             "cell is checked without the dummy rules")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    # Check the matched primitives first, then the own cells
    if args.gds:
        jobs = [(gds, Path(gds).stem not in OWN) for gds in args.gds]
    else:
        folder = Path(args.build) / "gds"
        jobs = [(str(folder / f"{name}.gds"), True) for name in list(CELLS) + list(VARIANTS)]
        jobs += [(str(folder / f"{name}.gds"), False) for name in OWN]

    failed = 0
    for gds, matched in jobs:
        try:
            result = check(gds, matched=matched)
        except LayoutCheckError as error:
            print(f"{gds}: FAIL {error}")
            failed += 1
            continue
        print(result.line())
        failed += not result.passed
    print(f"LAYOUT CHECK {'FAIL' if failed else 'PASS'}: {len(jobs) - failed} of {len(jobs)} cells passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
