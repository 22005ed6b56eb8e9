"""Common-centroid differential pair"""

from ..devices import NFET, Finger
from ..kit import Kit, ParameterError, count
from ..magic import Layout, Rect
from .ptap_ring import RING_WIDTH, draw_ring

GAP = 0.6
CLEAR = 0.6
BUS = 0.5
BUS_SPACE = 0.5


def finger_order(per_side):
    """Finger order of one row, A and B for the two sides, D for a dummy."""
    per_side = count("fingers per side", per_side, minimum=2)
    if per_side % 2:
        raise ParameterError(f"fingers per side = {per_side} must be even for a common centroid in one row")
    return "D" + "ABBA" * (per_side // 2) + "D"


class DiffPair:
    """nfet_g5v0d10v5 pair, fingers ABBA..., end dummies, p-tap ring."""

    ports = ["D1", "D2", "G1", "G2", "S", "VSS"]
    reference = {"w": 8.0, "l": 2.0, "fingers": 4}

    def __init__(self, w, l, fingers, name="diff_pair", kit=None):
        self.name = name
        self.kit = kit or Kit()
        w, l = self.kit.device(NFET, w, l)
        self.finger = Finger(w, l)
        self.order = finger_order(fingers)
        self.fingers = len(self.order) // 2 - 1

    @property
    def area_per_side(self):
        return self.finger.w * self.finger.l * self.fingers

    def layout(self):
        layout = Layout(self.name)
        finger = self.finger
        pitch = finger.width + GAP

        # Rows from the bottom: buses D2, D1, S, the devices, buses G1, G2
        inside = RING_WIDTH
        bus_d2 = inside + CLEAR + BUS / 2
        bus_d1 = bus_d2 + BUS + BUS_SPACE
        bus_s = bus_d1 + BUS + BUS_SPACE
        row_y = bus_s + BUS / 2 + CLEAR
        bus_g1 = row_y + finger.height + CLEAR + BUS / 2
        bus_g2 = bus_g1 + BUS + BUS_SPACE
        top = bus_g2 + BUS / 2 + CLEAR
        right = inside + CLEAR + len(self.order) * pitch - GAP + CLEAR
        ring = draw_ring(layout, Rect(inside, inside, right, top))

        x0 = inside + CLEAR
        positions = [x0 + index * pitch for index in range(len(self.order))]
        first = finger.source(positions[1], row_y).x0 - 0.2
        last = finger.drain(positions[-2], row_y).x1 + 0.2
        buses = {"D2": bus_d2, "D1": bus_d1, "S": bus_s, "G1": bus_g1, "G2": bus_g2}
        for name, y in buses.items():
            layout.paint("metal2", Rect(first, y - BUS / 2, last, y + BUS / 2))

        for index, (kind, x) in enumerate(zip(self.order, positions)):
            layout.device(NFET, f"M{index}", x, row_y, finger.parameters)
            source = finger.source(x, row_y)
            drain = finger.drain(x, row_y)
            gate = finger.gate(x, row_y)
            stub = 0.115

            # Tie every terminal of a dummy to the ring
            if kind == "D":
                layout.paint("metal1", Rect(source.x0, inside - 0.1, source.x1, source.y1))
                layout.paint("metal1", Rect(drain.x0, inside - 0.1, drain.x1, drain.y1))
                layout.paint("metal1", Rect(gate.cx - stub, gate.y0, gate.cx + stub, top + 0.1))
                continue

            drain_bus = buses["D1" if kind == "A" else "D2"]
            gate_bus = buses["G1" if kind == "A" else "G2"]
            layout.paint("metal1", Rect(source.x0, bus_s, source.x1, source.y1))
            layout.via1(source.cx, bus_s)
            layout.paint("metal1", Rect(drain.x0, drain_bus, drain.x1, drain.y1))
            layout.via1(drain.cx, drain_bus)
            layout.paint("metal1", Rect(gate.cx - stub, gate.y0, gate.cx + stub, gate_bus))
            layout.via1(gate.cx, gate_bus)

        # Label the ports at the middle of the row
        middle = (first + last) / 2
        for name in self.ports[:-1]:
            y = buses[name]
            layout.port(name, "metal2", Rect(middle - 0.2, y - 0.2, middle + 0.2, y + 0.2))
        layout.port("VSS", "metal1", Rect(middle - 0.2, ring.y0 + 0.2, middle + 0.2, ring.y0 + 0.6))
        return layout
