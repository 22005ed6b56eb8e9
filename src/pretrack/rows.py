"""Rows of MOS fingers"""

from .magic import Rect
from .primitives.ptap_ring import RING_WIDTH, draw_ring

GAP = 0.6
CLEAR = 0.6
BUS = 0.5
BUS_SPACE = 0.5
STUB = 0.115


class MosRow:
    """One row of nf=1 fingers inside a p-tap ring, wired to met2 buses.

    order holds one letter a finger, D for a dummy. wiring maps every other
    letter to its source, drain and gate bus. bottom lists the buses below
    the row from the ring inward, top the buses above it from the row outward.
    """

    def __init__(self, finger, order, wiring, bottom, top, side=CLEAR):
        self.finger = finger
        self.order = order
        self.wiring = wiring
        self.bottom = bottom
        self.top = top
        self.side = side
        for kind in set(order) - {"D"}:
            if kind not in wiring:
                raise ValueError(f"finger kind {kind} has no wiring")

    def draw(self, layout):
        finger = self.finger
        pitch = finger.width + GAP
        inside = RING_WIDTH

        # Buses below, the row, buses above
        self.bus = {}
        y = inside + CLEAR + BUS / 2
        for name in self.bottom:
            self.bus[name] = y
            y += BUS + BUS_SPACE
        self.row_y = y - BUS_SPACE - BUS / 2 + CLEAR
        y = self.row_y + finger.height + CLEAR + BUS / 2
        for name in self.top:
            self.bus[name] = y
            y += BUS + BUS_SPACE
        self.top_edge = y - BUS_SPACE - BUS / 2 + CLEAR
        x0 = inside + self.side
        self.positions = [x0 + index * pitch for index in range(len(self.order))]
        right = self.positions[-1] + finger.width + self.side
        self.ring = draw_ring(layout, Rect(inside, inside, right, self.top_edge))

        # Every bus spans the active fingers alike, so the two sides see the same wire
        actives = [x for kind, x in zip(self.order, self.positions) if kind != "D"]
        self.first = finger.source(actives[0], self.row_y).x0 - 0.2
        self.last = finger.drain(actives[-1], self.row_y).x1 + 0.2
        self.middle = (self.first + self.last) / 2
        for name, y in self.bus.items():
            layout.paint("metal2", Rect(self.first, y - BUS / 2, self.last, y + BUS / 2))

        for index, (kind, x) in enumerate(zip(self.order, self.positions)):
            layout.device(finger.model, f"M{index}", x, self.row_y,
                          finger.parameters)
            source = finger.source(x, self.row_y)
            drain = finger.drain(x, self.row_y)
            gate = finger.gate(x, self.row_y)

            # Tie every terminal of a dummy to the ring
            if kind == "D":
                layout.paint("metal1", Rect(source.x0, inside - 0.1, source.x1, source.y1))
                layout.paint("metal1", Rect(drain.x0, inside - 0.1, drain.x1, drain.y1))
                layout.paint("metal1", Rect(gate.cx - STUB, gate.y0, gate.cx + STUB, self.top_edge + 0.1))
                continue

            wiring = self.wiring[kind]
            for column, name in ((source, wiring["source"]), (drain, wiring["drain"])):
                y = self.bus[name]
                layout.paint("metal1", Rect(column.x0, y, column.x1, column.y1))
                layout.via1(column.cx, y)
            y = self.bus[wiring["gate"]]
            layout.paint("metal1", Rect(gate.cx - STUB, gate.y0, gate.cx + STUB, y))
            layout.via1(gate.cx, y)
        return self

    def extend(self, layout, name, x):
        """Run bus name out to x."""
        y = self.bus[name]
        layout.paint("metal2", Rect(min(x, self.first), y - BUS / 2, max(x, self.last), y + BUS / 2))

    def label(self, layout, name):
        y = self.bus[name]
        layout.port(name, "metal2", Rect(self.middle - 0.2, y - 0.2, self.middle + 0.2, y + 0.2))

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
