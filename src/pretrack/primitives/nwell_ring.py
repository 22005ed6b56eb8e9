"""N-well with n-tap ring"""

from ..kit import length
from ..magic import Layout, Rect
from .ptap_ring import CORNER_CLEAR, RING_WIDTH, draw_ring

WELL_OVERLAP = 0.5


class NwellRing:
    """N-well over a box with a closed n-tap ring (nsdm, licon, li, mcon, met1)."""

    ports = ["VNW"]
    reference = {"width": 10.0, "height": 10.0}

    def __init__(self, width, height, name="nwell_ring"):
        self.name = name
        self.width = length("width", width, minimum=2 * CORNER_CLEAR)
        self.height = length("height", height, minimum=2 * CORNER_CLEAR)

    def layout(self):
        layout = Layout(self.name)
        start = RING_WIDTH + WELL_OVERLAP
        inner = Rect(start, start, start + self.width, start + self.height)
        layout.paint("nwell", inner.grow(RING_WIDTH + WELL_OVERLAP))
        outer = draw_ring(layout, inner, tap="mvnsd", contact="mvnsc")
        layout.port("VNW", "metal1", Rect(outer.cx - 0.2, outer.y0 + 0.2, outer.cx + 0.2, outer.y0 + 0.6))
        return layout

    def netlist(self):
        return f".subckt {self.name} {' '.join(self.ports)}\n.ends\n"
