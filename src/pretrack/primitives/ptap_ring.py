"""P-tap guard ring"""

from ..kit import length
from ..magic import Layout, Rect

RING_WIDTH = 0.8
CORNER_CLEAR = 1.0


def draw_ring(layout, inner, tap="mvpsd", contact="mvpsc"):
    """Paint a closed tap ring whose inside is the rectangle inner."""
    outer = inner.grow(RING_WIDTH)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
    for side in sides:
        layout.paint(tap, side)
        layout.paint("locali", side)
        layout.paint("metal1", side)

    # Keep licon and mcon apart, because both are cut in the li plane of Magic
    bottom, top, left, right = sides
    clear = CORNER_CLEAR
    layout.paint(contact, Rect(bottom.x0 + clear, bottom.y0 + 0.12, bottom.x1 - clear, bottom.y0 + 0.29))
    layout.paint("viali", Rect(bottom.x0 + clear, bottom.y1 - 0.29, bottom.x1 - clear, bottom.y1 - 0.12))
    layout.paint(contact, Rect(top.x0 + clear, top.y1 - 0.29, top.x1 - clear, top.y1 - 0.12))
    layout.paint("viali", Rect(top.x0 + clear, top.y0 + 0.12, top.x1 - clear, top.y0 + 0.29))
    layout.paint(contact, Rect(left.x0 + 0.12, left.y0 + clear, left.x0 + 0.29, left.y1 - clear))
    layout.paint("viali", Rect(left.x1 - 0.29, left.y0 + clear, left.x1 - 0.12, left.y1 - clear))
    layout.paint(contact, Rect(right.x1 - 0.29, right.y0 + clear, right.x1 - 0.12, right.y1 - clear))
    layout.paint("viali", Rect(right.x0 + 0.12, right.y0 + clear, right.x0 + 0.29, right.y1 - clear))
    return outer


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
