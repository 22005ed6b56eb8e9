"""Comparator block"""

import argparse
import sys
from dataclasses import dataclass

from .cmos import CmosCell
from .kit import Kit
from . import magic
from .magic import Layout, MagicError, Rect, um
from .own import OWN
from .primitives import make
from .rows import MosRow
from .sizes import COMPARATOR

NAME = "comparator"
GAP = 2.0
# Room between the core and the CMOS column for the spines of the nets that join them
SIDE_GAP = 14.2
# Metal widths and pads of the block's own wiring
WIRE = 0.3
PAD = {"metal1": 0.32, "metal2": 0.4, "metal3": 0.5, "metal4": 0.5}
CUT = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
SPACE = 0.3
RAIL = 1.0
LEVEL = {"metal1": 1, "metal2": 2, "metal3": 3, "metal4": 4}
VIAS = {1: "via1", 2: "via2", 3: "via3"}

# Matched core from top to bottom, on one axis
CORE = ["xload", "xequalisers", "xcascode", "xlatch", "xslave", "xinput", "xcs", "xsteer", "xmirror"]
# CMOS column beside it: (instance, the core instance whose top it lines up with). The bias array sits
# right of the enable cell, turned over so that its RD end faces the bias switch at the same height, because
# RD is the one net whose budget (2 fF) a run down the core would spend many times over.
SIDE = [("xenable", "xcascode"), ("xsr", "xslave"), ("xstrobe", "xsteer")]


class BlockError(RuntimeError):
    pass


@dataclass
class Placed:
    name: str
    cell: str
    generator: object
    layout: Layout
    ports: dict
    box: Rect = None
    axis: float = 0.0
    x: float = 0.0
    y: float = 0.0
    flip: bool = False

    def point(self, x, y):
        return round(self.x - x if self.flip else self.x + x, 3), round(self.y + y, 3)

    def rect(self, rect):
        if self.flip:
            return Rect(self.x - rect.x1, self.y + rect.y0, self.x - rect.x0, self.y + rect.y1)
        return rect.move(self.x, self.y)

    @property
    def outline(self):
        return self.rect(self.box)


def painted_box(layout):
    """Bounding box of every painted shape of a drawn cell."""
    xs, ys, box = [], [], None
    for line in layout.lines:
        words = line.split()
        if words[0] == "box":
            box = [float(word.removesuffix("um")) for word in words[1:5]]
        elif words[0] == "paint":
            xs += [box[0], box[2]]
            ys += [box[1], box[3]]
    return Rect(min(xs), min(ys), max(xs), max(ys))


def instances(kit):
    placed = {}
    for name, cell, ports in COMPARATOR["instances"]:
        generator = OWN[cell](kit) if cell in OWN else make(cell, kit)
        layout = generator.layout()
        item = Placed(name, cell, generator, layout, ports)
        item.box = painted_box(layout)
        item.axis = generator.axis if isinstance(generator, CmosCell) else item.box.cx
        placed[name] = item
    return placed


def place(placed):
    """Core column on x = 0 from the top down, the CMOS column to its right."""
    y = 0.0
    for name in reversed(CORE):
        item = placed[name]
        item.x = round(-item.axis, 3)
        item.y = round(y - item.box.y0, 3)
        y = item.outline.y1 + GAP
    right = max(placed[name].outline.x1 for name in CORE)
    for name, beside in SIDE:
        item = placed[name]
        item.x = round(right + SIDE_GAP - item.box.x0, 3)
        item.y = round(placed[beside].outline.y1 - item.box.y1, 3)

    # Bias array, turned over, its A2 level with the enable cell's RD
    bias, enable = placed["xbias"], placed["xenable"]
    bias.flip = True
    _, _, rd = pick(enable, "RD", 0.0)
    _, a2 = pick_local(bias, "A2")
    bias.x = round(enable.outline.x1 + GAP + bias.box.x1, 3)
    bias.y = round(rd - a2, 3)
    return right


def pick_local(item, port):
    """The labelled point of a port in the cell's own coordinates."""
    layer, rect = item.layout.pins[port]
    return rect.cx, rect.cy


def contacts(item, port):
    """Points of a port where the block may land, in block coordinates, with their layer."""
    generator, layout = item.generator, item.layout
    found = []
    if isinstance(generator, CmosCell):
        found = [("metal1", x, y) for name, x, y in generator.vias if name == port]
    elif isinstance(getattr(generator, "row", None), MosRow):
        row = generator.row
        for (side, name), y in row.buses.items():
            if name == port:
                x0, x1 = row.spans[(side, name)]
                found += [("metal2", x0 + 0.2, y), ("metal2", x1 - 0.2, y), ("metal2", (x0 + x1) / 2, y)]
    if port in layout.pins:
        layer, rect = layout.pins[port]
        found.append((layer, rect.cx, rect.cy))
    return [(layer, *item.point(x, y)) for layer, x, y in found]


# Jogs that run on across the core to here, past the X spines
BALANCE = 7.7

# Routes: each net's met3 spine (None for a net that runs straight to its pins), and its pins as
# (instance, port, where to pick the nearest contact, options). Options: detour, a step from the contact
# before the met4 jog; edge, a block port on that side at the jog's height; balance, a jog run on to that x.
ROUTES = {
    "MP": (-4.0, [("xload", "B2", -7.6, {}), ("xequalisers", "MP", 1.2, {"detour": 0.9}),
                  ("xcascode", "D2", -1.3, {}), ("xlatch", "D2", -5.9, {}), ("xslave", "INP", -2.5, {})]),
    "MN": (4.0, [("xload", "A2", 7.6, {}), ("xequalisers", "MN", 0.4, {}), ("xcascode", "D1", 1.3, {}),
                 ("xlatch", "D1", 5.9, {}), ("xslave", "INN", 2.5, {})]),
    "X1": (-7.035, [("xequalisers", "X1", -0.9, {}), ("xcascode", "S1", -3.0, {}), ("xinput", "D1", -7.0, {})]),
    "X2": (7.035, [("xequalisers", "X2", 0.9, {}), ("xcascode", "S2", 3.0, {}), ("xinput", "D2", 7.0, {})]),
    "INP": (None, [("xinput", "G1", -1.1, {"edge": "left"})]),
    "INN": (None, [("xinput", "G2", 1.1, {"edge": "left"})]),
    "LS": (15.1, [("xlatch", "S", (0.0, 4.8), {}), ("xsteer", "D2", 2.2, {})]),
    "CS": (15.9, [("xinput", "S", 8.3, {}), ("xcs", "CS", 3.1, {}), ("xsteer", "D1", 1.3, {})]),
    "TAIL": (16.7, [("xsteer", "S", 3.0, {}), ("xmirror", "OUT", 8.1, {})]),
    "STB": (17.5, [("xsteer", "G1", 0.9, {}), ("xstrobe", "STB", (1.65, 11.48), {})]),
    "STP": (18.3, [("xsteer", "G2", 2.6, {}), ("xstrobe", "STP", 4.24, {})]),
    "BG": (19.1, [("xmirror", "REF", 8.1, {}), ("xmirror", "G", 8.1, {}), ("xenable", "BG", 8.64, {"detour": -0.8})]),
    "MS": (19.9, [("xmirror", "S", 8.1, {}), ("xenable", "MS", 11.64, {"detour": -1.7})]),
    "RD": ("xbias.A2", [("xbias", "A2", 0.0, {}), ("xenable", "RD", 9.44, {})]),
    "ENI": (20.7, [("xcascode", "G", (0.0, 5.8), {"balance": -BALANCE}), ("xequalisers", "ENI", 0.8, {"balance": -BALANCE}), ("xenable", "ENI", (5.84, 7.67), {})]),
    "ENB": (21.5, [("xequalisers", "ENB", 0.0, {"detour": -0.7}), ("xenable", "ENB", (3.64, 7.17), {"detour": -1.0})]),
    "CLKS": (22.3, [("xslave", "CLK", 3.3, {"detour": -0.7}), ("xstrobe", "CLKS", 18.34, {})]),
    "SB": (23.1, [("xslave", "SB", 7.0, {}), ("xsr", "SB", 4.24, {})]),
    "RB": (23.9, [("xslave", "RB", 7.0, {}), ("xsr", "RB", 5.94, {"detour": 0.7})]),
    "EN": (None, [("xenable", "EN", 12.94, {"edge": "right"})]),
    "STROBE": (None, [("xstrobe", "STROBE", 10.44, {"edge": "right"})]),
    "OUTP": (None, [("xsr", "Q", (7.58, 6.14), {"edge": "right"})]),
    "OUTN": (None, [("xsr", "QB", (7.975, 10.47), {"edge": "right"})]),
}
# Pairs whose spines span the same heights, so that both carry the same length
MATCHED = [("MP", "MN"), ("X1", "X2")]
# Supply pins inside cells, each to the rail on its side
SUPPLY = [("xload", "A1", -9.3, "left"), ("xload", "B1", 9.3, "channel"), ("xbias", "A1", 0.0, "right")]
RAILS = {"left": {"VSS": -17.0, "VDD": -19.5}, "channel": {"VDD": 25.2, "VSS": 26.7},
         "right": {"VSS": 74.0, "VDD": 76.5}}
EDGE = {"left": -22.0, "right": 79.0}
# Side of each instance whose rings tie to the rails there
TIES = {"xbias": "right", **{name: "channel" for name in ["xenable", "xsr", "xstrobe"]}}


class Wiring:
    """Shapes of the block's own wiring, by net."""

    def __init__(self):
        self.shapes = []

    def add(self, net, layer, rect):
        self.shapes.append((net, layer, rect))

    def pad(self, net, layer, x, y):
        half = PAD[layer] / 2
        self.add(net, layer, Rect(x - half, y - half, x + half, y + half))

    def stack(self, net, layer, x, y, top):
        """Vias from a contact on layer up to the metal top, with their pads."""
        for level in range(LEVEL[layer], LEVEL[top]):
            lower, upper = f"metal{level}", f"metal{level + 1}"
            self.pad(net, lower, x, y)
            half = CUT[VIAS[level]] / 2
            self.add(net, VIAS[level], Rect(x - half, y - half, x + half, y + half))
            self.pad(net, upper, x, y)

    def wire(self, net, layer, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        self.add(net, layer, Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def pick(item, port, near):
    """The contact of a port nearest to x, or to (x, y): x in block coordinates in the core, whose axis is
    x = 0, and from the cell's left side elsewhere; y from the cell's bottom."""
    found = contacts(item, port)
    if not found:
        raise BlockError(f"{item.name} has no contact for {port}")
    x, y = near if isinstance(near, tuple) else (near, None)
    if item.name not in CORE:
        x += item.outline.x0
    y = None if y is None else y + item.outline.y0
    return min(found, key=lambda contact: (abs(contact[1] - x) + (abs(contact[2] - y) if y is not None else 0),
                                           contact[2]))


def route(placed, wiring):
    """Every signal net: contacts up to met4, met4 jogs to its met3 spine."""
    ports = []
    spans = {}
    jogs = {}
    spines = {}
    for net, (spine, pins) in ROUTES.items():
        # A spine named by a pin runs through that pin's contact
        if isinstance(spine, str):
            name, port = spine.split(".")
            near = next(near for inst, pin, near, _ in pins if (inst, pin) == (name, port))
            spine = pick(placed[name], port, near)[1]
        spines[net] = spine
    for net, (spine, pins) in ROUTES.items():
        spine = spines[net]
        ends = []
        for name, port, near, options in pins:
            item = placed[name]
            if item.ports[port] != net:
                raise BlockError(f"{name}.{port} is on {item.ports[port]}, not {net}")
            layer, x, y = pick(item, port, near)
            detour = options.get("detour", 0.0)
            if detour:
                # Inside an own cell the step runs on met2, which the cell leaves free; inside a primitive on met3
                step = "metal2" if layer == "metal1" else "metal3"
                wiring.stack(net, layer, x, y, step)
                wiring.wire(net, step, x, y, x, y + detour)
                y = round(y + detour, 3)
                wiring.stack(net, step, x, y, "metal4")
            else:
                wiring.stack(net, layer, x, y, "metal4")
            if "balance" in options:
                # Run on across the core, so that the jog crosses the spines of both sides of each pair
                wiring.wire(net, "metal4", x, y, options["balance"], y)
            if "edge" in options:
                edge = EDGE[options["edge"]]
                wiring.wire(net, "metal4", x, y, edge, y)
                ports.append((net, edge, y))
                continue
            jogs.setdefault(net, []).append((x, y))
            ends.append(y)
        if spine is not None:
            spans[net] = (min(ends), max(ends))
    for first, second in MATCHED:
        low = min(spans[first][0], spans[second][0])
        high = max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = (low, high)
    for net, spine in spines.items():
        if spine is None:
            continue
        for x, y in jogs[net]:
            wiring.wire(net, "metal4", x, y, spine, y)
            wiring.stack(net, "metal3", spine, y, "metal4")
        low, high = spans[net]
        wiring.wire(net, "metal3", spine, low, spine, high)
    return ports


def supplies(placed, wiring, top, bottom):
    """Rails on met3 beside each column, joined by met4 straps above and below, and every ring tied."""
    for rails in RAILS.values():
        for net, x in rails.items():
            wiring.wire(net, "metal3", x, bottom, x, top, RAIL)
    wiring.wire("VDD", "metal4", RAILS["left"]["VDD"], top, RAILS["right"]["VDD"], top, RAIL)
    wiring.wire("VSS", "metal4", RAILS["left"]["VSS"], bottom, RAILS["right"]["VSS"], bottom, RAIL)
    for rails in RAILS.values():
        for net, x in rails.items():
            y = top if net == "VDD" else bottom
            wiring.stack(net, "metal3", x, y, "metal4")

    # Rings, from their outer side
    # Core cells tie on both sides, so that the pairs' spines see the same supply straps
    for item in placed.values():
        sides = [TIES[item.name]] if item.name in TIES else ["left", "channel"]
        for side in sides:
            for net, (x, y) in ring_points(item, "right" if side in ("right", "channel") and
                                           item.name in CORE or side == "right" else "left").items():
                wiring.stack(net, "metal1", x, y, "metal2")
                rail = RAILS[side][net]
                wiring.wire(net, "metal2", x, y, rail, y)
                wiring.stack(net, "metal2", rail, y, "metal3")

    # Supply pins inside cells
    for name, port, near, side in SUPPLY:
        item = placed[name]
        net = item.ports[port]
        layer, x, y = pick(item, port, near)
        rail = RAILS[side][net]
        wiring.stack(net, layer, x, y, "metal4")
        wiring.wire(net, "metal4", x, y, rail, y)
        wiring.stack(net, "metal3", rail, y, "metal4")


def ring_points(item, side):
    """A point on the outer side of each ring of a cell, in block coordinates, by the ring's net."""
    generator = item.generator
    points = {}
    local = {"left": "right", "right": "left"}[side] if item.flip else side
    if isinstance(generator, CmosCell):
        rings = []
        if generator.nrow:
            box = generator.nring_box
            rings.append((generator.nring, box))
        if generator.prow:
            rings.append((generator.pring, generator.pring_box))
        for net, box in rings:
            x = box.x0 - 0.4 if local == "left" else box.x1 + 0.4
            points.setdefault(net, item.point(x, box.cy))
    else:
        box = item.box
        x = box.x0 + 0.4 if local == "left" else box.x1 - 0.4
        points["VSS"] = item.point(x, box.cy)
    return points


def check(wiring, placed):
    """No two shapes of different nets on one metal closer than its spacing."""
    spacing = {"metal2": 0.14, "metal3": SPACE, "metal4": SPACE}
    problems = []
    by_layer = {}
    for net, layer, rect in wiring.shapes:
        if layer in spacing:
            by_layer.setdefault(layer, []).append((net, rect))
    for layer, shapes in by_layer.items():
        gap = spacing[layer]
        for index, (net, rect) in enumerate(shapes):
            grown = rect.grow(gap - 0.001)
            for other, second in shapes[index + 1:]:
                if other != net and grown.x0 < second.x1 and second.x0 < grown.x1 and grown.y0 < second.y1 \
                        and second.y0 < grown.y1:
                    problems.append(f"{layer}: {net} at ({rect.cx:.2f}, {rect.cy:.2f}) and {other} at "
                                    f"({second.cx:.2f}, {second.cy:.2f})")

    # The block's met2 against met2 drawn inside the cells
    for item in placed.values():
        inner = cell_metal2(item)
        for net, layer, rect in wiring.shapes:
            if layer != "metal2":
                continue
            grown = rect.grow(0.14 - 0.001)
            for second in inner:
                if grown.x0 < second.x1 and second.x0 < grown.x1 and grown.y0 < second.y1 and second.y0 < grown.y1:
                    if not (second.x0 <= rect.cx <= second.x1 and second.y0 <= rect.cy <= second.y1):
                        problems.append(f"metal2: {net} at ({rect.cx:.2f}, {rect.cy:.2f}) near met2 of {item.name}")
    return problems


def cell_metal2(item):
    shapes, box = [], None
    for line in item.layout.lines:
        words = line.split()
        if words[0] == "box":
            box = Rect(*(float(word.removesuffix("um")) for word in words[1:5]))
        elif words[0] == "paint" and words[1] == "metal2":
            shapes.append(item.rect(box))
    return shapes


PORTS = ["VDD", "VSS", "INP", "INN", "EN", "STROBE", "OUTP", "OUTN"]


def build(kit=None):
    """Placed instances, the block's wiring and its port labels."""
    kit = kit or Kit()
    placed = instances(kit)
    place(placed)
    wiring = Wiring()
    edges = route(placed, wiring)
    top = max(item.outline.y1 for item in placed.values()) + 2 * GAP
    bottom = min(item.outline.y0 for item in placed.values()) - 2 * GAP
    supplies(placed, wiring, top, bottom)
    problems = check(wiring, placed)
    if problems:
        raise BlockError(f"{len(problems)} spacing problems in the block wiring, first: {problems[0]}")
    labels = {net: ("metal4", Rect(x - 0.15, y - 0.15, x + 0.15, y + 0.15)) for net, x, y in edges}
    for net in ("VDD", "VSS"):
        x = RAILS["left"][net]
        y = (top + bottom) / 2
        labels[net] = ("metal3", Rect(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise BlockError(f"ports {' '.join(missing)} have no label")
    return placed, wiring, labels


def tcl(placed, wiring, labels, gds):
    lines = ["drc off", "snap internal"]
    done = set()
    for item in placed.values():
        if item.cell in done:
            continue
        done.add(item.cell)
        lines.append(f"load {item.cell}")
        lines += item.layout.lines
    lines.append(f"load {NAME}")
    for item in placed.values():
        lines.append(f"box {um(item.x)} {um(item.y)} {um(item.x)} {um(item.y)}")
        orientation = " h" if item.flip else ""
        lines.append(f"getcell {item.cell}{orientation} child 0 0 parent {um(item.x)} {um(item.y)}")
        lines.append(f"identify {item.name}")
        lines.append("select clear")
    for layer in ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"):
        for _, shape_layer, rect in wiring.shapes:
            if shape_layer == layer:
                lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
                lines.append(f"paint {layer}")
    for number, port in enumerate(PORTS, start=1):
        layer, rect = labels[port]
        lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        lines.append(f"label {port} FreeSans 0.3um 0 0 0 center {layer}")
        lines.append(f"port make {number}")
    lines += [f"load {NAME}", "select top cell", "writeall force", f"gds write {gds}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


@dataclass
class BlockLayout:
    """The block as magic.run draws a cell: its name and its Tcl."""

    cell: str
    text: callable

    def tcl(self, gds):
        return self.text(gds)


def run(kit=None, build_folder="build"):
    """Draw the comparator in Magic, leaving build/mag/comparator/ and build/gds/comparator.gds."""
    kit = kit or Kit()
    placed, wiring, labels = build(kit)
    return magic.run(BlockLayout(NAME, lambda gds: tcl(placed, wiring, labels, gds)), kit, build_folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.block")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        gds = run(build_folder=args.build)
    except (BlockError, MagicError) as error:
        print(f"FAIL {error}")
        return 1
    print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
