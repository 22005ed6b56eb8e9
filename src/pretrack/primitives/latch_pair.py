"""Cross-coupled latch pair"""

from ..magic import Layout
from ..rows import MosRow, mos_netlist
from .diff_pair import DiffPair


class LatchPair(DiffPair):
    """Cross-coupled nfet_g5v0d10v5 pair, in the finger order of the pair, end dummies, p-tap ring.

    Each drain shares a bus with the gates of the other side: D1 runs below the
    row and D2 above it, so the two never run side by side.
    """

    ports = ["D1", "D2", "S", "VSS"]
    reference = {"w": 2.0, "l": 0.5, "fingers": 4}
    drawn = {
        "A": {"source": "S", "drain": "D1", "gate": "D2"},
        "B": {"source": "S", "drain": "D2", "gate": "D1"},
    }
    bottom = ["D1", "S"]
    top = ["S", "D2"]

    def __init__(self, w, l, fingers, name="latch_pair", kit=None):
        super().__init__(w, l, fingers, name, kit)

    def layout(self):
        layout = Layout(self.name)
        self.row = row = MosRow(self.finger, self.order, self.drawn, self.bottom, self.top, turned="B").draw(layout)
        row.label_ports(layout, self.ports)
        return layout

    def netlist(self):
        return mos_netlist(self.name, self.ports, self.finger, self.order, self.wiring, {"G1": "D2", "G2": "D1"})
