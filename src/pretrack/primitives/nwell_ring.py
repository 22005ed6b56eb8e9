"""N-well with n-tap ring"""

from ..magic import Layout, Rect
from ..rings import RING_WIDTH, draw_ring
from .ptap_ring import PtapRing

WELL_OVERLAP = 0.5


class NwellRing(PtapRing):
    """N-well over a box with a closed n-tap ring (nsdm, licon, li, mcon, met1)."""

    ports = ["VNW"]

    def __init__(self, width, height, name="nwell_ring"):
        super().__init__(width, height, name)

    def layout(self):
        layout = Layout(self.name)
        start = RING_WIDTH + WELL_OVERLAP
        inner = Rect(start, start, start + self.width, start + self.height)
        layout.paint("nwell", inner.grow(RING_WIDTH + WELL_OVERLAP))
        outer = draw_ring(layout, inner, tap="mvnsd", contact="mvnsc")
        layout.port("VNW", "metal1", Rect(outer.cx - 0.2, outer.y0 + 0.2, outer.cx + 0.2, outer.y0 + 0.6))
        return layout
