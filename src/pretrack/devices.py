"""Finger geometry of the kit MOS generator"""

from dataclasses import dataclass

from .magic import Rect

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@dataclass(frozen=True)
class Finger:
    """One nf=1 device drawn by the kit generator with its gate contact on top.

    The offsets below were read from cells that the generator drew for
    W 0.42 to 8 um and L 0.5 to 4 um. tests/test_build.py draws some of them again.
    With botc in place of topc the generator draws the same finger turned half a
    turn in the same box, which turn() gives.
    """

    w: float
    l: float
    model: str = NFET

    @property
    def parameters(self):
        return {"w": self.w, "l": self.l, "m": 1, "nf": 1, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 1}

    @property
    def turned_parameters(self):
        """The same finger turned half a turn: the generator then draws its gate contact below."""
        return dict(self.parameters, topc=0, botc=1)

    @property
    def width(self):
        return self.l + 0.58

    @property
    def height(self):
        return self.w + 0.57

    def centre(self, x, y):
        return x + self.width / 2, y + self.height / 2

    def diffusion(self, x, y):
        cx, cy = self.centre(x, y)
        return Rect(cx - self.l / 2 - 0.29, cy - self.w / 2 - 0.155,
                    cx + self.l / 2 + 0.29, cy + self.w / 2 - 0.155)

    def source(self, x, y):
        cx, cy = self.centre(x, y)
        return Rect(cx - self.l / 2 - 0.26, cy - self.w / 2 - 0.155,
                    cx - self.l / 2 - 0.03, cy + self.w / 2 - 0.155)

    def drain(self, x, y):
        cx, cy = self.centre(x, y)
        return Rect(cx + self.l / 2 + 0.03, cy - self.w / 2 - 0.155,
                    cx + self.l / 2 + 0.26, cy + self.w / 2 - 0.155)

    def gate(self, x, y):
        cx, cy = self.centre(x, y)
        return Rect(cx - self.l / 2 + 0.02, cy + self.w / 2 + 0.005,
                    cx + self.l / 2 - 0.02, cy + self.w / 2 + 0.235)

    def turn(self, rect, x, y):
        """rect turned half a turn about the centre of the finger at (x, y)."""
        cx, cy = self.centre(x, y)
        return Rect(2 * cx - rect.x1, 2 * cy - rect.y1, 2 * cx - rect.x0, 2 * cy - rect.y0)
