"""Common-centroid differential pair"""

from ..devices import NFET, Finger
from ..kit import Kit, ParameterError, count
from ..magic import Layout
from ..rows import MosRow, mos_netlist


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
    wiring = {
        "A": {"source": "S", "drain": "D1", "gate": "G1"},
        "B": {"source": "S", "drain": "D2", "gate": "G2"},
    }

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
        row = MosRow(self.finger, self.order, self.wiring, ["D2", "D1", "S"], ["G1", "G2"]).draw(layout)
        row.label_ports(layout, self.ports)
        return layout

    def netlist(self):
        return mos_netlist(self.name, self.ports, self.finger, self.order, self.wiring)
