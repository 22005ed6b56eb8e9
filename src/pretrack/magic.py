"""Magic Tcl writer"""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import on_grid


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} is inverted")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def move(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def um(value):
    return f"{on_grid(value):.3f}um"


class Layout:
    """Collects the Magic commands that draw one cell."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.ports = []
        self.pins = {}
        self.instances = 0

    def box(self, rect):
        self.lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

    def paint(self, layer, rect):
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def via1(self, x, y):
        """Via1 with metal1 and metal2 pads, centred on (x, y)."""
        self.paint("metal1", Rect(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        self.paint("metal2", Rect(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        self.paint("via1", Rect(x - 0.13, y - 0.13, x + 0.13, y + 0.13))

    def device(self, generator, name, x, y, parameters):
        """Place a kit device with its lower left corner at (x, y)."""
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.box(Rect(x, y, x, y))
        self.lines.append(f"magic::gencell sky130::{generator} {name} {words}")
        self.lines.append("select clear")
        self.instances += 1

    def port(self, name, layer, rect):
        if name in self.ports:
            raise ValueError(f"port {name} is labelled twice in {self.cell}")
        self.ports.append(name)
        self.pins[name] = (layer, rect)
        self.box(rect)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 center {layer}")
        self.lines.append(f"port make {len(self.ports)}")

    def tcl(self, gds):
        head = [
            "drc off",
            "snap internal",
            f"load {self.cell}",
        ]
        tail = [
            "select top cell",
            "writeall force",
            f"gds write {gds}",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


def run(layout, kit, build):
    """Draw a cell in Magic, leaving build/mag/CELL/ and build/gds/CELL.gds."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    build = Path(build).resolve()
    folder = build / "mag" / layout.cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    gds = build / "gds" / f"{layout.cell}.gds"
    if gds.exists():
        gds.unlink()
    script = folder / f"{layout.cell}.tcl"
    script.write_text(layout.tcl(gds))

    # Magic batch mode hides Tcl errors in its log, so the result is judged by the files
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "HOME": str(folder)})
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.startswith("Error") or "invalid command" in line]
    if result.returncode != 0 or errors or not gds.is_file() or gds.stat().st_size == 0:
        detail = "; ".join(errors[:5]) or f"exit {result.returncode}"
        raise MagicError(f"magic failed on {layout.cell}: {detail} (log in {folder}/magic.out)")
    return gds
