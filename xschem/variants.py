"""Variant schematics and symbols"""

import re
import sys
from pathlib import Path

from pretrack.primitives import CELLS, make
from pretrack.primitives.resistor_array import ResistorArray
from pretrack.sizes import PRIMITIVES

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}"
NOTICE = "Written by xschem/variants.py from the Python primitive. Do not edit by hand."
PITCH = 160

MOS = """C {{sky130_fd_pr/{model}.sym}} {x} 0 0 0 {{name=M{number}
L={l:g}
W={w:g}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""

RESISTOR = """C {{sky130_fd_pr/{model}.sym}} {x} 0 2 0 {{name=R{number}
L={l:g}
model={model}
spiceprefix=X
mult=1
}}"""


class Sheet:
    """Objects of one schematic, with running label numbers."""

    def __init__(self):
        self.lines = []
        self.labels = 0

    def wire(self, x0, y0, x1, y1, net):
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, end, net):
        self.wire(x, y, x, end, net)
        self.label(x, end, net)


def base_symbol(cell):
    return (HERE / f"{PRIMITIVES[cell][0]}.sym").read_text().splitlines()


def pin_directions(cell):
    found = {}
    for line in base_symbol(cell):
        match = re.match(r"B 5 .*name=(\S+) dir=(\w+)", line)
        if match:
            found[match[1]] = match[2]
    return found


def symbol(cell, ports):
    """The base symbol, less the pins and leads of ports the variant lacks."""
    lines = base_symbol(cell)

    # Find the pin centres to drop
    dropped = set()
    for line in lines:
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match and match[5] not in ports:
            x0, y0, x1, y1 = map(float, match.groups()[:4])
            dropped.add(((x0 + x1) / 2, (y0 + y1) / 2))

    # Keep the rest of the drawing
    kept = []
    for line in lines:
        words = line.split()
        if words[:2] == ["B", "5"] and re.search(r"name=(\S+)", line)[1] not in ports:
            continue
        if words[:2] == ["L", "4"]:
            ends = {(float(words[2]), float(words[3])), (float(words[4]), float(words[5]))}
            if ends & dropped:
                continue
        name = re.match(r"T \{(\w+)\} .*layer=7", line)
        if name and name[1] not in ports:
            continue
        kept.append(line)
    if kept[0] != HEADER:
        raise SystemExit(f"variants: {cell}: the base symbol does not begin with '{HEADER}'")
    return "\n".join([kept[0], f"# {NOTICE}"] + kept[1:]) + "\n"


def ports_and_notes(cell, primitive, note):
    directions = pin_directions(cell)
    sheet = [f"T {{{NOTICE}}} -320 -280 0 0 0.3 0.3 {{}}",
             f"T {{{note}}} -320 -240 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(primitive.ports):
        kind = "ipin" if directions[port] == "in" else "iopin"
        sheet.append(f"C {{devices/{kind}.sym}} -320 {-100 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return sheet


def mos_schematic(cell, primitive):
    """One nfet a finger in the row order, with the drains and sources on short labelled stubs."""
    finger = primitive.finger
    model = finger.model.removeprefix("sky130_fd_pr__")
    fingers = [kind for kind in primitive.order if kind != "D"]
    sheet = Sheet()
    for number, kind in enumerate(fingers, start=1):
        x = PITCH * (number - 1)
        nets = primitive.wiring[kind]
        sheet.lines.append(MOS.format(x=x, number=number, w=finger.w, l=finger.l, model=model))
        sheet.label(x - 20, 0, nets["gate"])
        sheet.label(x + 20, 0, "VSS", flip=1)
        sheet.stub(x + 20, -30, -80, nets["drain"])
        sheet.stub(x + 20, 30, 80, nets["source"])
    note = f"Finger order {primitive.order} with the dummies D left out, W {finger.w:g} um, L {finger.l:g} um."
    return ports_and_notes(cell, primitive, note) + sheet.lines


def resistor_schematic(cell, primitive):
    """One unit a column in the row order, numbered and chained as the layout netlist."""
    model = primitive.model.removeprefix("sky130_fd_pr__")

    # Number and chain the units group by group, as the layout netlist does
    ends = {(group, index): (number, nets) for number, group, index, nets in primitive.units()}

    # Place them in row order
    sheet = Sheet()
    seen = {group: 0 for group in primitive.groups}
    column = 0
    for kind in primitive.order:
        if kind == "D":
            continue
        number, (top, bottom) = ends[(kind, seen[kind])]
        seen[kind] += 1
        x = PITCH * column
        column += 1
        sheet.lines.append(RESISTOR.format(x=x, number=number, l=primitive.l, model=model))
        sheet.label(x + 20, 0, "VSS", flip=1)
        sheet.stub(x, -30, -60, top)
        sheet.stub(x, 30, 60, bottom)
    note = f"Unit order {primitive.order} with the dummies D left out, {primitive.connection} groups, " \
           f"L {primitive.l:g} um."
    return ports_and_notes(cell, primitive, note) + sheet.lines


def schematic(cell, primitive):
    if isinstance(primitive, ResistorArray):
        body = resistor_schematic(cell, primitive)
    else:
        body = mos_schematic(cell, primitive)
    return "\n".join([HEADER, f"# {NOTICE}", "G {}", "K {}", "V {}", "S {}", "E {}"] + body) + "\n"


def main():
    cells = [name for name in PRIMITIVES if name not in CELLS]

    # Symbols first, because other schematics place them
    for cell in cells:
        primitive = make(cell)
        path = HERE / f"{cell}.sym"
        path.write_text(symbol(cell, primitive.ports))
        print(f"variants: {path.relative_to(HERE.parent)}")

    # One device instance a finger or unit
    for cell in cells:
        path = HERE / f"{cell}.sch"
        path.write_text(schematic(cell, make(cell)))
        print(f"variants: {path.relative_to(HERE.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
