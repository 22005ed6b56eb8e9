"""Rows of MOS fingers"""

from .magic import Rect
from .rings import RING_WIDTH, draw_ring

GAP = 0.6
# Turned and plain fingers narrower than 0.6 um leave notches in the thick-oxide
# marker at GAP, which fail the hvi and hvntm spacing rules
NARROW = 0.6
NARROW_GAP = 1.1
CLEAR = 0.6
BUS = 0.5
BUS_SPACE = 0.5
STUB = 0.115
LINK = 0.115


class MosRow:
    """One row of nf=1 fingers inside a p-tap ring, wired to met2 buses.

    order holds one letter a finger, D for a dummy. wiring maps every other
    letter to its source, drain and gate net. bottom lists the buses below
    the row from the ring inward, top the buses above it from the row outward.

    A kind listed in turned is drawn turned half a turn: gate contact below,
    drain on the left, source and drain wired to the buses above. The last
    dummy is then turned too, so that a row whose order and buses map onto
    themselves under the turn, with the two sides swapped, is drawn point-
    symmetric. Nets with a bus on both sides are joined through the middle gaps.
    """

    def __init__(self, finger, order, wiring, bottom, top, turned=""):
        self.finger = finger
        self.order = order
        self.wiring = wiring
        self.bottom = bottom
        self.top = top
        self.turned = set(turned)
        self.gap = NARROW_GAP if self.turned and finger.w < NARROW else GAP
        for kind in set(order) - {"D"}:
            if kind not in wiring:
                raise ValueError(f"finger kind {kind} has no wiring")
        # Nets on both sides, nearest the row first: the first is joined through the middle
        # gap, the next through the two gaps beside it, and so on
        shared = set(bottom) & set(top)
        self.joined = [name for name in top if name in shared]
        for index, name in enumerate(self.joined):
            if self.bottom[len(self.bottom) - 1 - index] != name:
                raise ValueError(f"net {name} must lie as far from the row below as above")
        if len(order) < 2 * len(self.joined) + 2:
            raise ValueError(f"{len(order)} fingers leave too few gaps to join {', '.join(self.joined)}")
        for kind, nets in wiring.items():
            down, up = (top, bottom) if kind in self.turned else (bottom, top)
            for key, buses in (("source", down), ("drain", down), ("gate", up)):
                if nets[key] not in buses:
                    raise ValueError(f"the {key} of finger kind {kind} has no bus on its side")

    def draw(self, layout):
        finger = self.finger
        pitch = finger.width + self.gap
        inside = RING_WIDTH

        # Buses below, the row, buses above
        self.buses = {}
        y = inside + CLEAR + BUS / 2
        for name in self.bottom:
            self.buses[("bottom", name)] = y
            y += BUS + BUS_SPACE
        self.row_y = y - BUS_SPACE - BUS / 2 + CLEAR
        y = self.row_y + finger.height + CLEAR + BUS / 2
        for name in self.top:
            self.buses[("top", name)] = y
            y += BUS + BUS_SPACE
        self.top_edge = y - BUS_SPACE - BUS / 2 + CLEAR
        x0 = inside + CLEAR
        self.positions = [x0 + index * pitch for index in range(len(self.order))]
        right = self.positions[-1] + finger.width + CLEAR
        self.ring = draw_ring(layout, Rect(inside, inside, right, self.top_edge))

        # Every bus spans the active fingers alike, so the two sides see the same wire
        actives = [x for kind, x in zip(self.order, self.positions) if kind != "D"]
        self.first = finger.source(actives[0], self.row_y).x0 - 0.2
        self.last = finger.drain(actives[-1], self.row_y).x1 + 0.2
        self.middle = (self.first + self.last) / 2
        self.reach = {key: [] for key in self.buses}

        # Links of the nets on both sides, through the middle gaps
        self.links = {}
        middle = len(self.order) // 2
        for index, name in enumerate(self.joined):
            gaps = [middle] if index == 0 else [middle - index, middle + index]
            low, high = self.buses[("bottom", name)], self.buses[("top", name)]
            for gap in gaps:
                x = self.positions[gap] - self.gap / 2
                link = Rect(x - LINK, low, x + LINK, high)
                self.links.setdefault(name, []).append(link)
                layout.paint("metal1", link)
                layout.via1(x, low)
                layout.via1(x, high)
                self.reach[("bottom", name)].append(x)
                self.reach[("top", name)].append(x)

        last = len(self.order) - 1
        for index, (kind, x) in enumerate(zip(self.order, self.positions)):
            turned = kind in self.turned or (kind == "D" and index == last and self.turned)
            parameters = finger.turned_parameters if turned else finger.parameters
            layout.device(finger.model, f"M{index}", x, self.row_y, parameters)
            source = finger.source(x, self.row_y)
            drain = finger.drain(x, self.row_y)
            gate = finger.gate(x, self.row_y)
            if turned:
                source, drain, gate = (finger.turn(rect, x, self.row_y) for rect in (source, drain, gate))
            down, up = ("top", "bottom") if turned else ("bottom", "top")

            # Tie every terminal of a dummy to the ring
            if kind == "D":
                edge = {"bottom": inside - 0.1, "top": self.top_edge + 0.1}
                for column in (source, drain):
                    self.stub(layout, column, edge[down], down)
                self.stub(layout, gate, edge[up], up, STUB)
                continue

            wiring = self.wiring[kind]
            for column, name in ((source, wiring["source"]), (drain, wiring["drain"])):
                y = self.buses[(down, name)]
                self.stub(layout, column, y, down)
                self.via(layout, column.cx, y, name)
                self.reach[(down, name)].append(column.cx)
            y = self.buses[(up, wiring["gate"])]
            self.stub(layout, gate, y, up, STUB)
            self.via(layout, gate.cx, y, wiring["gate"])
            self.reach[(up, wiring["gate"])].append(gate.cx)

        # A plain row runs every bus over the active fingers alike, so the two sides see the same wire.
        # A turned row ends each bus at its last via, which the turn keeps alike and which spares the
        # buses' capacitance.
        self.spans = {}
        for key, y in self.buses.items():
            if self.turned:
                x0, x1 = min(self.reach[key]) - 0.25, max(self.reach[key]) + 0.25
            else:
                x0, x1 = self.first, self.last
            self.spans[key] = (x0, x1)
            layout.paint("metal2", Rect(x0, y - BUS / 2, x1, y + BUS / 2))
        return self

    @staticmethod
    def stub(layout, terminal, y, side, half=None):
        """Metal1 from a terminal to height y on its side, as wide as the terminal or 2 half."""
        x0, x1 = (terminal.x0, terminal.x1) if half is None else (terminal.cx - half, terminal.cx + half)
        if side == "bottom":
            layout.paint("metal1", Rect(x0, y, x1, terminal.y1))
        else:
            layout.paint("metal1", Rect(x0, terminal.y0, x1, y))

    def via(self, layout, x, y, name):
        layout.via1(x, y)

        # A via of a linked net beside the link's own is joined to it, to avoid a narrow gap between the two
        for link in self.links.get(name, []):
            if y in (link.y0, link.y1) and abs(x - link.cx) < 0.5:
                layout.paint("metal1", Rect(min(x, link.cx), y - 0.16, max(x, link.cx), y + 0.16))

    def label(self, layout, name):
        # A net linked in the middle gap is labelled at the middle of its link, so that current enters both
        # sides alike
        if self.joined and name == self.joined[0]:
            link = self.links[name][0]
            layout.port(name, "metal1", Rect(link.x0, link.cy - 0.2, link.x1, link.cy + 0.2))
            return
        side = next(side for side, bus in self.buses if bus == name)
        y = self.buses[(side, name)]
        x = sum(self.spans[(side, name)]) / 2
        layout.port(name, "metal2", Rect(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    def label_ring(self, layout, name="VSS"):
        ring = self.ring
        layout.port(name, "metal1", Rect(self.middle - 0.2, ring.y0 + 0.2, self.middle + 0.2, ring.y0 + 0.6))

    def label_ports(self, layout, ports):
        """Label every port on its bus in order, the last one on the ring."""
        for name in ports[:-1]:
            self.label(layout, name)
        self.label_ring(layout, ports[-1])


def mos_netlist(name, ports, finger, order, wiring, nets=None):
    """SPICE subcircuit of a row, dummies left out."""
    nets = nets or {}
    lines = [f".subckt {name} {' '.join(ports)}"]
    number = 0
    for kind in order:
        if kind == "D":
            continue
        number += 1
        terminals = [nets.get(wiring[kind][key], wiring[kind][key]) for key in ("drain", "gate", "source")]
        lines.append(f"XM{number} {' '.join(terminals)} VSS {finger.model} W={finger.w:g} L={finger.l:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
