"""P-tap guard ring"""

from ..kit import length
from ..magic import Layout, Rect
from ..rings import CORNER_CLEAR, RING_WIDTH, draw_ring


class PtapRing:
    """Closed p-tap ring (tap, licon, li, mcon, met1) around a box."""

    ports = ["VSS"]
    reference = {"width": 10.0, "height": 10.0}

    def __init__(self, width, height, name="ptap_ring"):
        self.name = name
        self.width = length("width", width, minimum=2 * CORNER_CLEAR)
        self.height = length("height", height, minimum=2 * CORNER_CLEAR)

    def layout(self):
        layout = Layout(self.name)
        inner = Rect(RING_WIDTH, RING_WIDTH, RING_WIDTH + self.width, RING_WIDTH + self.height)
        outer = draw_ring(layout, inner)
        layout.port("VSS", "metal1", Rect(outer.cx - 0.2, outer.y0 + 0.2, outer.cx + 0.2, outer.y0 + 0.6))
        return layout

    def netlist(self):
        return f".subckt {self.name} {' '.join(self.ports)}\n.ends\n"
