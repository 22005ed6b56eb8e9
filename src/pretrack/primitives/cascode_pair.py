"""Common-gate cascode pair"""

from .diff_pair import DiffPair


class CascodePair(DiffPair):
    """nfet_g5v0d10v5 cascode pair on one gate, in the finger order of the pair, end dummies, p-tap ring."""

    ports = ["D1", "D2", "G", "S1", "S2", "VSS"]
    reference = {"w": 2.0, "l": 0.5, "fingers": 2}
    wiring = {
        "A": {"source": "S1", "drain": "D1", "gate": "G"},
        "B": {"source": "S2", "drain": "D2", "gate": "G"},
    }
    bottom = ["D1", "S1", "G"]
    top = ["G", "S2", "D2"]

    def __init__(self, w, l, fingers, name="cascode_pair", kit=None):
        super().__init__(w, l, fingers, name, kit)
