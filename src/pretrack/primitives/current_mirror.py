"""Interdigitated current mirror"""

import math

from ..devices import NFET, Finger
from ..kit import Kit, ParameterError, count
from ..magic import Layout
from ..rows import MosRow, mos_netlist
from .diff_pair import finger_order as pair_order


def finger_order(reference, ratio):
    """Reference fingers R spread evenly and mirror-symmetrically among output fingers O."""
    reference = count("reference fingers", reference, minimum=1)
    ratio = count("ratio", ratio, minimum=1)
    total = reference * (1 + ratio)
    if reference % 2 and total % 2 == 0:
        raise ParameterError(f"{reference} reference fingers at 1:{ratio} have no symmetric order in one row")
    order = ["O"] * total
    for index in range(reference // 2):
        place = math.floor((index + 0.5) * total / reference - 0.5)
        order[place] = "R"
        order[total - 1 - place] = "R"
    if reference % 2:
        order[total // 2] = "R"
    return "D" + "".join(order) + "D"


class CurrentMirror:
    """nfet_g5v0d10v5 mirror, 1:ratio, interdigitated, end dummies, p-tap ring.

    A 1:1 mirror is drawn as a pair, its output fingers turned half a turn, so
    that REF and OUT see the same wiring.
    """

    ports = ["REF", "OUT", "G", "S", "VSS"]
    reference = {"w": 4.0, "l": 2.0, "fingers": 2, "ratio": 4}
    wiring = {
        "R": {"source": "S", "drain": "REF", "gate": "G"},
        "O": {"source": "S", "drain": "OUT", "gate": "G"},
    }

    def __init__(self, w, l, fingers, ratio, name="current_mirror", kit=None):
        self.name = name
        self.kit = kit or Kit()
        w, l = self.kit.device(NFET, w, l)
        self.finger = Finger(w, l)
        self.order = finger_order(fingers, ratio)
        self.ratio = self.order.count("O") // self.order.count("R")
        if self.ratio == 1:
            self.order = pair_order(fingers).replace("A", "R").replace("B", "O")

    def layout(self):
        layout = Layout(self.name)
        if self.ratio == 1:
            row = MosRow(self.finger, self.order, self.wiring, ["REF", "G", "S"], ["S", "G", "OUT"],
                         turned="O").draw(layout)
        else:
            row = MosRow(self.finger, self.order, self.wiring, ["OUT", "REF", "S"], ["G"]).draw(layout)
        self.row = row
        row.label_ports(layout, self.ports)
        return layout

    def netlist(self):
        return mos_netlist(self.name, self.ports, self.finger, self.order, self.wiring)
