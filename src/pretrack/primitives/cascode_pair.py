"""Common-gate cascode pair"""

from ..magic import Layout
from ..rows import MosRow
from .diff_pair import DiffPair


class CascodePair(DiffPair):
    """nfet_g5v0d10v5 cascode pair on one gate, ABBA..., end dummies, p-tap ring."""

    ports = ["D1", "D2", "G", "S1", "S2", "VSS"]
    reference = {"w": 2.0, "l": 0.5, "fingers": 2}
    wiring = {
        "A": {"source": "S1", "drain": "D1", "gate": "G"},
        "B": {"source": "S2", "drain": "D2", "gate": "G"},
    }

    # The A buses sit second and third from the row, the B buses first and
    # fourth, so the stubs of the two sides add up to the same length.
    bottom = ["D2", "D1", "S1", "S2"]

    def __init__(self, w, l, fingers, name="cascode_pair", kit=None):
        super().__init__(w, l, fingers, name, kit)

    def layout(self):
        layout = Layout(self.name)
        self.row = MosRow(self.finger, self.order, self.wiring, self.bottom, ["G"]).draw(layout)
        self.row.label_ports(layout, self.ports)
        return layout
