"""Tap rings"""

from .magic import Rect

RING_WIDTH = 0.8
CORNER_CLEAR = 1.0


def draw_ring(layout, inner, tap="mvpsd", contact="mvpsc", bare=()):
    """Paint a closed tap ring whose inside is the rectangle inner.

    Sides named in bare ("bottom", "top", "left", "right") get tap and li only,
    so that met1 can cross them.
    """
    outer = inner.grow(RING_WIDTH)
    sides = {
        "bottom": Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Rect(outer.x0, outer.y0, inner.x0, outer.y1),
        "right": Rect(inner.x1, outer.y0, outer.x1, outer.y1),
    }
    for name in bare:
        if name not in sides:
            raise ValueError(f"a ring has no side {name!r}")
    for name, side in sides.items():
        layout.paint(tap, side)
        layout.paint("locali", side)
        if name not in bare:
            layout.paint("metal1", side)

    # Keep licon and mcon apart, because both are cut in the li plane of Magic
    bottom, top, left, right = sides.values()
    clear = CORNER_CLEAR
    cuts = {
        "bottom": (Rect(bottom.x0 + clear, bottom.y0 + 0.12, bottom.x1 - clear, bottom.y0 + 0.29),
                   Rect(bottom.x0 + clear, bottom.y1 - 0.29, bottom.x1 - clear, bottom.y1 - 0.12)),
        "top": (Rect(top.x0 + clear, top.y1 - 0.29, top.x1 - clear, top.y1 - 0.12),
                Rect(top.x0 + clear, top.y0 + 0.12, top.x1 - clear, top.y0 + 0.29)),
        "left": (Rect(left.x0 + 0.12, left.y0 + clear, left.x0 + 0.29, left.y1 - clear),
                 Rect(left.x1 - 0.29, left.y0 + clear, left.x1 - 0.12, left.y1 - clear)),
        "right": (Rect(right.x1 - 0.29, right.y0 + clear, right.x1 - 0.12, right.y1 - clear),
                  Rect(right.x0 + 0.12, right.y0 + clear, right.x0 + 0.29, right.y1 - clear)),
    }
    for name, (licon, mcon) in cuts.items():
        layout.paint(contact, licon)
        if name not in bare:
            layout.paint("viali", mcon)
    return outer
