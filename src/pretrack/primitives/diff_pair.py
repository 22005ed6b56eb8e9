"""Common-centroid differential pair"""

from ..devices import NFET, Finger
from ..kit import Kit, ParameterError, count
from ..magic import Layout
from ..rows import MosRow, mos_netlist


def finger_order(per_side):
    """Finger order of one row, A and B for the two sides, D for a dummy.

    Place i and place N - 1 - i always hold one finger of each side, so that
    the row turned half a turn swaps A and B. From four fingers a side the
    places of A also have the centroid of the row.
    """
    per_side = count("fingers per side", per_side, minimum=2)
    if per_side % 2:
        raise ParameterError(f"fingers per side = {per_side} must be even for a common centroid in one row")
    if per_side == 2:
        return "DABABD"

    # Move A to the far place of pair i for odd steps 2N - 1 - 2i that add up to N^2 / 2
    total = 2 * per_side
    places = list(range(per_side))
    wanted = per_side * per_side // 2
    for index in range(per_side):
        step = total - 1 - 2 * index
        if step <= wanted:
            places[index] = total - 1 - index
            wanted -= step
    order = ["B"] * total
    for place in places:
        order[place] = "A"
    if order[0] != "A":
        order = ["A" if letter == "B" else "B" for letter in order]
    return "D" + "".join(order) + "D"


class DiffPair:
    """nfet_g5v0d10v5 pair in one row, common centroid from four fingers a side, end dummies, p-tap ring.

    The B fingers are drawn turned half a turn, with the buses of each side
    where the turn puts them, so that the two sides see the same wiring.
    """

    ports = ["D1", "D2", "G1", "G2", "S", "VSS"]
    reference = {"w": 8.0, "l": 2.0, "fingers": 4}
    wiring = {
        "A": {"source": "S", "drain": "D1", "gate": "G1"},
        "B": {"source": "S", "drain": "D2", "gate": "G2"},
    }
    bottom = ["G2", "D1", "S"]
    top = ["S", "D2", "G1"]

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
        self.row = row = MosRow(self.finger, self.order, self.wiring, self.bottom, self.top, turned="B").draw(layout)
        row.label_ports(layout, self.ports)
        return layout

    def netlist(self):
        return mos_netlist(self.name, self.ports, self.finger, self.order, self.wiring)
