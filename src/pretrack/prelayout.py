"""Pre-layout comparator netlist"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .ngspice import statements
from .sizes import OWN_CELLS, PRIMITIVES

TOP = "comparator"
SCHEMATIC = "cells/comparator.spice"
EXTRACTED = "build/extracted"
OUTPUT = "build/prelayout/comparator.spice"

# Route capacitance
SWITCHING = 10e-15
INNER = 2e-15
OUTPUT_ROUTE = 5e-15
ENABLE_ROUTE = 1.5e-15
# Stated allowance for the route from the load through the equalisers, cascode and latch pair to the slave latch on the core's axis
MASTER_TO_VSS = 4e-15
MASTER_COUPLING = 1e-15

# Routing allowance: capacitor, then its subcircuit, its two nets and its value in F
ROUTE = {
    "Croute_CLKS": (TOP, "CLKS", "VSS", SWITCHING),
    "Croute_ENB": (TOP, "ENB", "VSS", SWITCHING),
    "Croute_STB": (TOP, "STB", "VSS", SWITCHING),
    "Croute_STP": (TOP, "STP", "VSS", SWITCHING),
    # RD sits at VDD while EN is low and dumps its charge onto the mirror gate when EN rises, so the bias switch
    # is placed at the end of the bias resistor and the net is held to an internal net's allowance
    "Croute_RD": (TOP, "RD", "VSS", INNER),
    "Croute_BG": (TOP, "BG", "VSS", SWITCHING),
    "Croute_MS": (TOP, "MS", "VSS", SWITCHING),
    "Croute_SB": (TOP, "SB", "VSS", SWITCHING),
    "Croute_RB": (TOP, "RB", "VSS", SWITCHING),
    "Croute_ENI": (TOP, "ENI", "VSS", ENABLE_ROUTE),
    "Croute_OUTP": (TOP, "OUTP", "VSS", OUTPUT_ROUTE),
    "Croute_OUTN": (TOP, "OUTN", "VSS", OUTPUT_ROUTE),
    "Croute_MP": (TOP, "MP", "VSS", MASTER_TO_VSS),
    "Croute_MN": (TOP, "MN", "VSS", MASTER_TO_VSS),
    "Croute_MP_MN": (TOP, "MP", "MN", MASTER_COUPLING),
    "Croute_SB1": ("strobe_buffer", "SB1", "VSS", INNER),
    "Croute_D1": ("strobe_buffer", "D1", "VSS", INNER),
    "Croute_D2": ("strobe_buffer", "D2", "VSS", INNER),
    "Croute_T": ("slave_latch", "T", "VSS", INNER),
    "Croute_P1": ("slave_latch", "P1", "VSS", INNER),
    "Croute_P2": ("slave_latch", "P2", "VSS", INNER),
    "Croute_N1": ("sr_latch", "N1", "VSS", INNER),
    "Croute_N2": ("sr_latch", "N2", "VSS", INNER),
}

WORD = re.compile(r"(?:[^\s']+|'[^']*')+")
TWO_TERMINALS = "rclvidbe"


class PrelayoutError(RuntimeError):
    pass


@dataclass
class Block:
    """One .subckt block: its name, ports, first and last line index and element lines."""
    name: str
    ports: list
    first: int
    last: int
    elements: list


# Netlist text

def blocks(text, source):
    """{name: Block} of every .subckt in text; PrelayoutError on a nested, unclosed or repeated one."""
    lines = text.splitlines()
    found = {}
    current = None
    for index, statement in statements(lines):
        words = statement.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current:
                raise PrelayoutError(f"{source}: .subckt {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise PrelayoutError(f"{source}: line {index + 1} is a .subckt with no name")
            if words[1] in found:
                raise PrelayoutError(f"{source}: subcircuit {words[1]} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            current = Block(words[1], ports, index, None, [])
        elif keyword == ".ends":
            if not current:
                raise PrelayoutError(f"{source}: .ends on line {index + 1} closes no subcircuit")
            current.last = index
            found[current.name] = current
            current = None
        elif current and words and not keyword.startswith(("*", ".")):
            current.elements.append(statement)
    if current:
        raise PrelayoutError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def nodes(statement, source):
    """Nets that one element line connects."""
    words = WORD.findall(statement)
    kind = words[0][0].lower()
    if kind == "x":
        named = [word for word in words[1:] if "=" not in word]
        if len(named) < 2:
            raise PrelayoutError(f"{source}: instance with no nets: {statement!r}")
        return named[:-1]
    if kind == "m" and len(words) >= 6:
        return words[1:5]
    if kind == "q" and len(words) >= 5:
        return words[1:4]
    if kind in TWO_TERMINALS and len(words) >= 3:
        return words[1:3]
    raise PrelayoutError(f"{source}: element line not understood: {statement!r}")


def nets(block, source):
    found = list(block.ports)
    for statement in block.elements:
        found += [net for net in nodes(statement, source) if net not in found]
    return found


def femtofarads(value):
    return f"{value * 1e15:g}f"


# Checks

def extracted_block(cell, folder, schematic_block):
    """Lines of the extracted subcircuit of cell, with ports checked against the schematic's."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise PrelayoutError(f"no extracted netlist of {cell} at {path}")
    text = path.read_text()
    found = blocks(text, path)
    if list(found) != [cell]:
        raise PrelayoutError(f"{path} holds subcircuits {' '.join(found) or 'none'}, not {cell} alone")
    block = found[cell]
    if block.ports != schematic_block.ports:
        raise PrelayoutError(f"{path} has ports {' '.join(block.ports)}, "
                             f"the schematic {' '.join(schematic_block.ports)}")
    return path, text.splitlines()[block.first:block.last + 1]


def allowance_lines(schematic, source, allowance, primitives):
    """{subcircuit: capacitor lines}, every net checked against the schematic."""
    added = {}
    for name, (cell, net, other, value) in allowance.items():
        if cell in primitives:
            raise PrelayoutError(f"{name}: {cell} is a primitive, whose definition the extraction replaces")
        if cell not in schematic:
            raise PrelayoutError(f"{name}: no subcircuit {cell} in {source}")
        known = nets(schematic[cell], source)
        for node in (net, other):
            if node not in known:
                raise PrelayoutError(f"{name}: no net {node} in {cell} of {source}")
        taken = [statement.split()[0].lower() for statement in schematic[cell].elements]
        if name.lower() in taken:
            raise PrelayoutError(f"{name}: {cell} of {source} already has an element of that name")
        added.setdefault(cell, []).append(f"{name} {net} {other} {femtofarads(value)}")

    # Every inner net of the CMOS cells carries one
    covered = {(cell, net) for cell, net, other, _ in allowance.values()}
    for cell in OWN_CELLS:
        if cell not in schematic:
            continue
        block = schematic[cell]
        for net in nets(block, source):
            if net not in block.ports and (cell, net) not in covered:
                raise PrelayoutError(f"inner net {net} of {cell} in {source} has no routing allowance")
    return added


# Pre-layout netlist

def build(schematic_path, extracted_folder, primitives=tuple(PRIMITIVES), allowance=ROUTE):
    """Text of the pre-layout netlist: the schematic with each primitive's definition taken from its
    extracted netlist, and the routing allowance."""
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise PrelayoutError(f"no schematic netlist at {schematic_path}")
    text = schematic_path.read_text()
    schematic = blocks(text, schematic_path)
    if TOP not in schematic:
        raise PrelayoutError(f"no subcircuit {TOP} in {schematic_path}")

    # Extracted definitions
    replaced = {}
    for cell in primitives:
        if cell not in schematic:
            raise PrelayoutError(f"no .subckt {cell} block in {schematic_path}")
        replaced[schematic[cell].first] = (cell, *extracted_block(cell, extracted_folder, schematic[cell]))

    added = allowance_lines(schematic, schematic_path, allowance, primitives)
    closing = {schematic[cell].last: lines for cell, lines in added.items()}

    # Header
    out = [f"* {TOP} pre-layout netlist, generated by pretrack.prelayout (make prelayout). Do not edit.",
           f"* It is the schematic netlist {schematic_path} with these extracted subcircuits",
           *[f"*   {path}" for _, path, _ in replaced.values()],
           f"* and {len(allowance)} routing allowance capacitors named Croute_*."]

    # Schematic with substitutions
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if index in replaced:
            cell, path, extracted = replaced[index]
            out.append(f"* {cell} extracted, from {path}")
            out += extracted
            index = schematic[cell].last + 1
            continue
        if index in closing:
            out.append("* routing allowance")
            out += closing[index]
        out.append(lines[index])
        index += 1
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.prelayout")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted CELL.spice")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--cells", action="store_true", help="print the primitives to extract, and stop")
    args = parser.parse_args(argv)
    if args.cells:
        print(" ".join(PRIMITIVES))
        return 0
    try:
        text = build(args.schematic, args.extracted)
    except PrelayoutError as error:
        print(f"PRELAYOUT FAIL {error}")
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{len(PRIMITIVES)} primitives from {args.extracted}, {len(ROUTE)} routing capacitors")
    print(f"PRELAYOUT wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
