"""Wiring budget"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .pairs import PairsError, read_extracted
from .prelayout import SCHEMATIC, TOP, WORD, PrelayoutError, blocks, nets, nodes
from .sizes import PRIMITIVES

# Budget groups, fF
GROUPS = [
    (("CLKS", "ENB", "STB", "STP", "SB", "RB", "BG", "MS"), 10.0),
    (("OUTP", "OUTN"), 5.0),
    (("RD",), 2.0),
    (("ENI",), 1.5),
    (("MP", "MN"), 4.0),
    (("SB1", "D1", "D2", "T", "P1", "P2", "N1", "N2"), 2.0),
]

# Budget a net, fF, to everything but the couplings below
BUDGET = {net: value for names, value in GROUPS for net in names}


@dataclass(frozen=True)
class Coupling:
    """Sum of the capacitance from nets to other, fF."""
    nets: tuple
    other: str
    limit: float


@dataclass(frozen=True)
class Difference:
    """Capacitance of first less that of second, in total or to against, fF."""
    first: str
    second: str
    against: str
    limit: float


# The kick leaves room for 0.1 fF in all from the switching nets to each input
COUPLINGS = [Coupling(("MP",), "MN", 1.0)] + [Coupling(("ENB", "STP", "ENI"), net, 0.1) for net in ("INP", "INN")]

DIFFERENCES = [Difference("MP", "MN", None, 0.3), Difference("MP", "MN", "STP", 0.015)]

# Findings 18 and 19 of the design review, on the whole block: every switching net's coupling to MP against
# its coupling to MN, and its coupling to each input
SWITCHING = ["EN", "ENB", "ENI", "STROBE", "STP", "STB", "CLKS", "SB", "RB", "OUTP", "OUTN", "SB1", "D1", "D2",
             "RD", "BG", "MS"]
PAIRED = [("MP", "MN"), ("X1", "X2"), ("INP", "INN")]
DIFFERENCES += [Difference(first, second, None, 0.15) for first, second in PAIRED[1:]]
DIFFERENCES += [Difference("MP", "MN", net, 0.15) for net in SWITCHING if net != "STP"]
COUPLINGS += [Coupling((net,), pin, 0.3) for net in SWITCHING for pin in ("INP", "INN")]


class BudgetError(RuntimeError):
    pass


# Net names

def placement(cell, schematic_path):
    """Ports of cell, {port: net of the block} from its one instance in the block, and its inner nets.

    For the block itself, the inner nets of its own cells count too, under their flat names (xslave_t).
    """
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise BudgetError(f"no block schematic at {schematic_path}")
    found = blocks(schematic_path.read_text(), schematic_path)
    if TOP not in found:
        raise BudgetError(f"no subcircuit {TOP} in {schematic_path}")
    if cell not in found:
        raise BudgetError(f"no subcircuit {cell} in {schematic_path}")
    if cell == TOP:
        ports = found[TOP].ports
        inner = [net for net in nets(found[TOP], schematic_path) if net not in ports]
        for statement in found[TOP].elements:
            named = [word for word in WORD.findall(statement)[1:] if "=" not in word]
            if statement[0].lower() == "x" and named and named[-1] in found:
                child = found[named[-1]]
                inner += [f"{statement.split()[0]}_{net}" for net in nets(child, schematic_path)
                          if net not in child.ports]
        return ports, {port: port for port in ports}, inner
    instances = []
    for statement in found[TOP].elements:
        named = [word for word in WORD.findall(statement)[1:] if "=" not in word]
        if statement[0].lower() == "x" and named and named[-1] == cell:
            instances.append(statement)
    if len(instances) != 1:
        raise BudgetError(f"{cell} is placed {len(instances)} times in {TOP} of {schematic_path}, "
                          f"the budget needs exactly one port map")
    ports = found[cell].ports
    block_nets = nodes(instances[0], schematic_path)
    if len(block_nets) != len(ports):
        raise BudgetError(f"{instances[0].split()[0]} in {schematic_path} has {len(block_nets)} nets, "
                          f"{cell} has {len(ports)} ports")
    inner = [net for net in nets(found[cell], schematic_path) if net not in ports]
    return ports, dict(zip(ports, block_nets)), inner


def rename(extracted, port_map, inner):
    """The extracted netlist with its ports under their block names and its inner nets under their schematic
    names, and the extracted name of each renamed net."""
    # Match names without case: Magic writes the inner nets in lower case, and SPICE reads them so anyway
    outer = {port.upper(): net for port, net in port_map.items()}
    schematic = {net.upper(): net for net in inner}
    block_nets = set(port_map.values())
    names = {}
    for net in extracted.nets:
        key = net.upper()
        if key in outer:
            names[net] = outer[key]
            continue
        names[net] = schematic.get(key, net)

        # An own cell's inner net in the flat block (xstrobe_SB1) takes the budget of its cell's name
        head, _, tail = names[net].partition("_")
        if head.startswith("x") and tail in BUDGET:
            names[net] = tail
        if names[net] in block_nets:
            raise BudgetError(f"{extracted.cell}: inner net {net} of {extracted.path} has the name of "
                              f"block net {names[net]}")
    capacitance = {}
    for key, value in extracted.capacitance.items():
        first, second = (names[net] for net in key)
        if first != second:
            pair = frozenset((first, second))
            capacitance[pair] = capacitance.get(pair, 0.0) + value
    renamed = replace(extracted, ports=[names.get(port, port) for port in extracted.ports],
                      nets={names[net] for net in extracted.nets}, used={names[net] for net in extracted.used},
                      capacitance=capacitance)
    return renamed, {new: old for old, new in names.items()}


# The block's own wiring

INNER = "(inside primitives)"


def without_primitives(extracted, folder, schematic_path):
    """The block's capacitances less those of each primitive instance extracted on its own, which the
    pre-layout netlist already held; a primitive's capacitance to its own inner nets comes off the totals."""
    found = blocks(Path(schematic_path).read_text(), schematic_path)
    capacitance = dict(extracted.capacitance)
    for statement in found[TOP].elements:
        named = [word for word in WORD.findall(statement)[1:] if "=" not in word]
        if statement[0].lower() != "x" or not named or named[-1] not in PRIMITIVES:
            continue
        cell = named[-1]
        share = read_extracted(Path(folder) / f"{cell}.spice", cell)
        block_nets = dict(zip(found[cell].ports, nodes(statement, schematic_path)))
        for key, value in share.capacitance.items():
            first, second = (block_nets.get(net, INNER) for net in key)
            if first == second:
                continue
            pair = frozenset((first, second))
            capacitance[pair] = capacitance.get(pair, 0.0) - value
    return replace(extracted, capacitance=capacitance)


# Judging

@dataclass
class Line:
    word: str
    text: str
    subject: str = ""
    value: float = None
    limit: float = None


def apart(extracted, net):
    """Capacitance of net that a coupling budget holds."""
    total = 0.0
    for coupling in COUPLINGS:
        if net in coupling.nets:
            total += extracted.between(net, coupling.other)
        elif net == coupling.other:
            total += sum(extracted.between(net, other) for other in coupling.nets)
    return total


def verdict(value, limit):
    return "PASS" if abs(value) <= limit else "FAIL"


def judge(cell, path, schematic_path=SCHEMATIC):
    """Lines of one cell, each with PASS, FAIL or "no budget"."""
    try:
        ports, port_map, inner = placement(cell, schematic_path)
        extracted, extracted_names = rename(read_extracted(path, cell), port_map, inner)
    except (BudgetError, PairsError, PrelayoutError) as error:
        return [Line("FAIL", f"FAIL {cell}: {error}", cell)]
    if cell == TOP:
        try:
            extracted = without_primitives(extracted, Path(path).parent, schematic_path)
        except (BudgetError, PairsError, PrelayoutError) as error:
            return [Line("FAIL", f"FAIL {cell}: {error}", cell)]
    names = {net: port for port, net in port_map.items()}
    names.update((net, net) for net in inner)
    names.update(extracted_names)
    lines = [Line("", f"{cell}: {len(extracted.nets)} nets, {extracted.capacitors} capacitors in {path}"),
             Line("", f"  {'net':<12} {'in cell':<12} {'total fF':>9} {'apart fF':>9} {'figure fF':>9} "
                      f"{'budget fF':>9}  verdict")]

    # Budget nets of the schematic that the extraction lost
    missing = set()
    for net in list(port_map.values()) + inner:
        if net in BUDGET and (net not in extracted.used or (net in port_map.values() and net not in extracted.ports)):
            missing.add(net)
            name = names[net]
            lines.append(Line("FAIL", f"  {net:<12} {name:<12} {'-':>9} {'-':>9} {'-':>9} {BUDGET[net]:9g}  "
                                      f"FAIL missing from {path}", net, None, BUDGET[net]))

    # Nets, ports first
    order = [port_map[port] for port in ports if port_map[port] in extracted.nets]
    order += sorted(extracted.nets - set(order))
    for net in (net for net in order if net not in missing):
        total = extracted.total(net)
        name = names.get(net, net)
        if net not in BUDGET:
            lines.append(Line("no budget", f"  {net:<12} {name:<12} {total:9.4f} {'':>9} {'':>9} {'':>9}  "
                                           f"no budget", net, total))
            continue
        held = apart(extracted, net)
        figure = total - held
        word = verdict(figure, BUDGET[net])
        lines.append(Line(word, f"  {net:<12} {name:<12} {total:9.4f} {held:9.4f} {figure:9.4f} "
                                f"{BUDGET[net]:9g}  {word}", net, figure, BUDGET[net]))

    # Couplings
    for coupling in COUPLINGS:
        present = [net for net in coupling.nets if net in extracted.nets]
        if not present or coupling.other not in extracted.nets:
            continue
        value = sum(extracted.between(net, coupling.other) for net in present)
        word = verdict(value, coupling.limit)
        subject = f"coupling {' + '.join(present)} to {coupling.other}"
        lines.append(Line(word, f"  {subject}: {value:.4f} fF, budget {coupling.limit:g} fF  {word}",
                          subject, value, coupling.limit))

    # Paired differences
    for difference in DIFFERENCES:
        wanted = [difference.first, difference.second] + ([difference.against] if difference.against else [])
        if not all(net in extracted.nets for net in wanted):
            continue
        if difference.against:
            left = extracted.between(difference.first, difference.against)
            right = extracted.between(difference.second, difference.against)
            label = f"{difference.first} to {difference.against} against {difference.second} to {difference.against}"
        else:
            left, right = extracted.total(difference.first), extracted.total(difference.second)
            label = f"total {difference.first} against total {difference.second}"
        word = verdict(left - right, difference.limit)
        lines.append(Line(word, f"  difference {label}: {left:.4f} - {right:.4f} = {left - right:+.4f} fF, "
                                f"budget {difference.limit:g} fF  {word}", f"difference {label}", left - right,
                          difference.limit))
    return lines


HELP = """\
Each net of a cell's extracted netlist is judged against the comparator's wiring budget. The nets are named
as in the comparator: a port takes the name of the block net that the cell's instance ties it to (INP of
slave_latch is MP), an inner net its schematic name. A net's figure is its total capacitance in the cell
less its couplings that carry a budget of their own (MP to MN). Note that a port net (ENI, RD and every other
net that the block routes further) is judged on the cell's share alone, against the whole budget of the net,
so the block's own wiring must still fit in what is left. Nets without a budget are listed and never fail.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.budget", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--schematic", default=SCHEMATIC, help="block netlist with the cells' instances")
    args = parser.parse_args(argv)

    counts = {"PASS": 0, "FAIL": 0, "no budget": 0}
    failed = []
    for cell in args.cells:
        print(f"budget: {cell}", flush=True)
        for line in judge(cell, Path(args.extracted) / f"{cell}.spice", args.schematic):
            print(line.text, flush=True)
            if line.word:
                counts[line.word] += 1
            if line.word == "FAIL":
                failed.append(cell)

    # Summary
    word = "FAIL" if failed else "PASS"
    cells = sorted(set(failed), key=failed.index)
    print(f"BUDGET {word}: {len(args.cells)} cells, {counts['PASS']} passed, {counts['FAIL']} failed"
          + (f" (in {' '.join(cells)})" if cells else "") + f", {counts['no budget']} without a budget")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
