"""Cross-coupled latch pair"""

from ..magic import Layout, Rect
from ..rows import CLEAR, MosRow, mos_netlist
from .diff_pair import DiffPair

LINK_ROOM = 0.8


class LatchPair(DiffPair):
    """Cross-coupled nfet_g5v0d10v5 pair, ABBA..., end dummies, p-tap ring."""

    ports = ["D1", "D2", "S", "VSS"]
    reference = {"w": 2.0, "l": 0.5, "fingers": 4}

    def __init__(self, w, l, fingers, name="latch_pair", kit=None):
        super().__init__(w, l, fingers, name, kit)

    def layout(self):
        layout = Layout(self.name)
        row = MosRow(self.finger, self.order, self.wiring, ["D2", "D1", "S"], ["G1", "G2"],
                     side=CLEAR + LINK_ROOM).draw(layout)

        # Cross links at the two row ends. D2 and G1 lie one bus pitch below D1
        # and G2, so the left link (G1 to D2) and the right one (G2 to D1) are
        # the same length, and each bus runs out by the same distance.
        left = row.positions[0] - LINK_ROOM / 2 - 0.2
        right = row.positions[-1] + self.finger.width + LINK_ROOM / 2 + 0.2
        self.links = []
        for x, gate, drain in ((left, "G1", "D2"), (right, "G2", "D1")):
            row.extend(layout, gate, x)
            row.extend(layout, drain, x)
            link = Rect(x - 0.16, row.bus[drain], x + 0.16, row.bus[gate])
            layout.paint("metal1", link)
            self.links.append((link, min(x, row.first), max(x, row.last)))
            layout.via1(x, row.bus[gate])
            layout.via1(x, row.bus[drain])

        row.label_ports(layout, self.ports)
        return layout

    def netlist(self):
        return mos_netlist(self.name, self.ports, self.finger, self.order, self.wiring, {"G1": "D2", "G2": "D1"})
