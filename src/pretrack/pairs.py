"""Paired capacitance differences"""

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .cmos import CmosCell
from .ngspice import statements
from .own import OWN
from .primitives import make
from .primitives.cascode_pair import CascodePair
from .primitives.current_mirror import CurrentMirror
from .primitives.diff_pair import DiffPair
from .primitives.latch_pair import LatchPair
from .primitives.resistor_array import ResistorArray

# Largest paired difference, fF
LIMITS = {
    "latch_pair": 0.05,
    "latch_pair_min": 0.05,
    "diff_pair": 0.05,
    "diff_pair_min": 0.05,
    "diff_pair_input": 0.05,
    "diff_pair_steer": 0.1,
    "cascode_pair": 0.1,
    "current_mirror_1to1": 0.1,
    "resistor_array": 0.1,
    "resistor_array_parallel": 0.1,
    "resistor_array_string": 0.1,
    "resistor_array_wide": 0.1,
    "resistor_array_load": 0.1,
    "resistor_array_bias": 0.1,
    "slave_latch": 0.05,
}

# Matched cells, with the mirrors whose sides differ by design
CELLS = ["diff_pair", "diff_pair_min", "diff_pair_input", "diff_pair_steer", "latch_pair", "latch_pair_min",
         "cascode_pair", "current_mirror", "current_mirror_1to1", "current_mirror_tail", "resistor_array",
         "resistor_array_parallel", "resistor_array_string", "resistor_array_wide", "resistor_array_load",
         "resistor_array_bias"]

# Own cells drawn mirror-symmetric, extracted under signoff/comparator.toml
OWN_CELLS = ["slave_latch"]

PENDING_KEY = "pretrack:pairs:{cell}"
GROUND = {"0", "GND", "gnd"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+))(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?(f)?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_")


class PairsError(RuntimeError):
    pass


# Netlist reading

def farads(text):
    """A SPICE number in farads; raises ValueError on any other form."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, exponent, scale, _ = found.groups()
    # A scale letter after an exponent reads as a second factor in SPICE (1e-15f is 1e-30), which is
    # almost never what was meant, so refuse it.
    if exponent and scale:
        raise ValueError(f"{text!r} holds both an exponent and a scale letter")
    value = float(mantissa + (exponent or ""))
    return value * SCALE[scale.lower()] if scale else value


def base(node):
    """The net of a node, with ground read as VSS."""
    net = node.split("__", 1)[0]
    return "VSS" if net in GROUND else net


@dataclass
class Extracted:
    path: Path
    cell: str
    ports: list
    nets: set
    capacitance: dict = field(default_factory=dict)
    capacitors: int = 0
    resistors: list = field(default_factory=list)
    used: set = field(default_factory=set)

    def between(self, first, second):
        """Capacitance between two nets in fF."""
        return self.capacitance.get(frozenset((first, second)), 0.0)

    def total(self, net):
        return sum(value for key, value in self.capacitance.items() if net in key)


def read_extracted(path, cell):
    """Nets, capacitance between nets and resistor devices of cell in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"no extracted netlist at {path}")
    lines = [(index + 1, line) for index, line in statements(path.read_text().splitlines())]
    start = next((index for index, (_, line) in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]),
                 None)
    if start is None:
        raise PairsError(f"{path} holds no .subckt {cell}")
    ports = lines[start][1].split()[2:]
    extracted = Extracted(path, cell, ports, {base(port) for port in ports})
    used = extracted.used
    for number, line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        where = f"{path}:{number}"
        if kind == "C":
            if len(words) != 4:
                raise PairsError(f"{where}: unparsed capacitor line {line.strip()!r}")
            try:
                value = farads(words[3]) * 1e15
            except ValueError as error:
                raise PairsError(f"{where}: unparsed capacitor line {line.strip()!r}: {error}") from None
            first, second = base(words[1]), base(words[2])
            used.update((first, second))
            extracted.capacitors += 1
            if first != second:
                key = frozenset((first, second))
                extracted.capacitance[key] = extracted.capacitance.get(key, 0.0) + value
        elif kind == "R":
            if len(words) < 4:
                raise PairsError(f"{where}: unparsed resistor line {line.strip()!r}")
            used.update((base(words[1]), base(words[2])))
        elif kind == "X":
            model = max((index for index, word in enumerate(words) if index > 0 and "=" not in word), default=0)
            if model < 2:
                raise PairsError(f"{where}: unparsed device line {line.strip()!r}")
            terminals = [base(word) for word in words[1:model]]
            used.update(terminals)
            if RESISTOR_MODEL.match(words[model]):
                if len(terminals) != 3:
                    raise PairsError(f"{where}: resistor {words[0]} has {len(terminals)} terminals, not 3")
                extracted.resistors.append((words[0], terminals[0], terminals[1]))
        else:
            raise PairsError(f"{where}: unread line {line.strip()!r}")
    else:
        raise PairsError(f"{path}: .subckt {cell} has no .ends")
    extracted.nets |= used
    return extracted


# Pair maps

def walk(extracted, start, end, ports):
    """Internal nets from start to end along the resistor devices, and the count of units passed."""
    taken = set()
    nets = []
    here = start
    while True:
        links = [(index, resistor) for index, resistor in enumerate(extracted.resistors)
                 if index not in taken and here in resistor[1:]]
        if not links:
            raise PairsError(f"{extracted.cell}: the resistor chain from {start} stops at {here}")
        ahead = {second if first == here else first for _, (_, first, second) in links}
        if len(ahead) != 1:
            raise PairsError(f"{extracted.cell}: the resistor chain from {start} branches at {here} "
                             f"to {' '.join(sorted(ahead))}")
        taken.update(index for index, _ in links)
        here = ahead.pop()
        if here == end:
            return nets, len(taken)
        if here in ports or here in nets or here == start:
            raise PairsError(f"{extracted.cell}: the resistor chain from {start} reaches {here} before {end}")
        nets.append(here)


def array_pairs(primitive, extracted):
    """Pairs of a resistor array, group A against group B or one string against itself reversed."""
    for name, first, second in extracted.resistors:
        if first == second and first != "VSS":
            raise PairsError(f"{extracted.cell}: unit {name} has both ends on {first}")
    ports = set(primitive.ports)
    chains = {}
    for group in primitive.groups:
        nets, units = walk(extracted, f"{group}1", f"{group}2", ports)
        expected = primitive.order.count(group)
        if units != expected:
            raise PairsError(f"{extracted.cell}: group {group} passes {units} units from {group}1 to {group}2, "
                             f"the array has {expected}")
        if primitive.connection == "parallel" and nets:
            raise PairsError(f"{extracted.cell}: parallel group {group} has internal nets {' '.join(nets)}")
        chains[group] = nets
    if len(primitive.groups) == 2:
        if len(chains["A"]) != len(chains["B"]):
            raise PairsError(f"{extracted.cell}: group A has {len(chains['A'])} internal nets, "
                             f"group B has {len(chains['B'])}")
        return [("A1", "B1"), ("A2", "B2")] + list(zip(chains["A"], chains["B"])), []
    nets = chains["A"]
    middle = [nets[len(nets) // 2]] if len(nets) % 2 else []
    return [("A1", "A2")] + [(nets[index], nets[-1 - index]) for index in range(len(nets) // 2)], middle


def pair_map(primitive, extracted):
    """Pairs of the cell, or None where its sides differ by design, and the inner nets that map to
    themselves."""
    if isinstance(primitive, ResistorArray):
        return array_pairs(primitive, extracted)
    if isinstance(primitive, CurrentMirror):
        return ([("REF", "OUT")] if primitive.ratio == 1 else None), []
    if isinstance(primitive, CascodePair):
        return [("D1", "D2"), ("S1", "S2")], []
    if isinstance(primitive, LatchPair):
        return [("D1", "D2")], []
    if isinstance(primitive, DiffPair):
        return [("D1", "D2"), ("G1", "G2")], []
    if isinstance(primitive, CmosCell) and primitive.cross:
        primitive.layout()
        # Magic writes the inner nets in lower case
        named = {net.lower(): net for net in extracted.nets}
        images = {named.get(net.lower(), net): named.get(image.lower(), image)
                  for net, image in primitive.images.items()}
        rank = {net: index for index, net in enumerate(primitive.ports)}

        def place(net):
            return rank.get(net, len(rank)), net

        pairs = sorted({tuple(sorted((net, image), key=place)) for net, image in images.items() if net != image},
                       key=lambda pair: place(pair[0]))
        return pairs, sorted(net for net, image in images.items() if net == image and net not in primitive.ports)
    raise PairsError(f"{extracted.cell}: {type(primitive).__name__} has no pair map")


# Figure

@dataclass
class Row:
    first: str
    second: str
    against: str
    mapped: str
    left: float
    right: float

    @property
    def difference(self):
        return self.left - self.right

    @property
    def label(self):
        if self.against == "total":
            return f"total {self.first}, total {self.second}"
        return f"{self.first}:{self.against}, {self.second}:{self.mapped}"


@dataclass
class Figure:
    cell: str
    extracted: Extracted
    pairs: list
    couplings: dict
    rows: list

    @property
    def worst(self):
        return max(self.rows, key=lambda row: abs(row.difference)) if self.rows else None


def order(nets, ports):
    return [net for net in ports if net in nets] + sorted(nets - set(ports))


def evaluate(cell, path, primitive=None):
    """The paired differences of cell from its extracted netlist at path."""
    primitive = primitive or make(cell)
    extracted = read_extracted(path, cell)
    for port in primitive.ports:
        if port not in extracted.ports or port not in extracted.used:
            raise PairsError(f"{cell}: port {port} of the schematic is missing from {path}")
    pairs, fixed = pair_map(primitive, extracted)
    sigma = {net: net for net in primitive.ports + fixed}
    for first, second in pairs or []:
        sigma[first], sigma[second] = second, first
    stray = sorted(extracted.nets - set(sigma))
    if stray:
        raise PairsError(f"{cell}: net {', '.join(stray)} of {path} is neither a port nor paired")
    nets = order(extracted.nets, primitive.ports)
    rows = []
    couplings = {}
    for first, second in pairs or []:
        couplings[(first, second)] = extracted.between(first, second)
        for net in nets:
            if net in (first, second):
                continue
            rows.append(Row(first, second, net, sigma[net],
                            extracted.between(first, net), extracted.between(second, sigma[net])))
        rows.append(Row(first, second, "total", "total", extracted.total(first), extracted.total(second)))
    return Figure(cell, extracted, pairs, couplings, rows)


def report(figure):
    """Table lines of one cell."""
    extracted = figure.extracted
    nets = order(extracted.nets, extracted.ports)
    lines = [f"{figure.cell}: {len(nets)} nets, {extracted.capacitors} capacitors in {extracted.path}"]
    if figure.pairs is None:
        lines.append(f"  {'net':<24} {'to':<24} {'C fF':>10}")
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                lines.append(f"  {first:<24} {second:<24} {extracted.between(first, second):10.4f}")
        lines.append(f"  {'net':<24} {'total fF':>10}")
        lines.extend(f"  {net:<24} {extracted.total(net):10.4f}" for net in nets)
        lines.append("  no paired nets")
        return lines
    for first, second in figure.pairs:
        lines.append(f"  pair {first} {second}: coupling {figure.couplings[(first, second)]:.4f} fF")
        heads = f"C({first},x) fF", f"C({second},x') fF"
        lines.append(f"    {'against x / x':<36} {heads[0]:>22} {heads[1]:>22} {'difference fF':>13}")
        for row in figure.rows:
            if (row.first, row.second) != (first, second):
                continue
            against = "total" if row.against == "total" else f"{row.against} / {row.mapped}"
            lines.append(f"    {against:<36} {row.left:22.4f} {row.right:22.4f} {row.difference:+13.4f}")
    return lines


# Verdicts

def read_pending(path):
    """Keys of the pending rows, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"no pending list at {path}")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            rows[words[0]] = words[1].strip() if len(words) > 1 else ""
    return rows


def pending_row(cell, pending):
    key = PENDING_KEY.format(cell=cell)
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return pattern, reason
    return None


@dataclass
class Verdict:
    cell: str
    word: str
    line: str
    value: float = None
    against: str = ""
    limit: float = None

    @property
    def failed(self):
        return self.word == "FAIL"


def judge(cell, path, pending, primitive=None):
    """Table lines and the verdict of one cell."""
    limit = LIMITS.get(cell)
    row = pending_row(cell, pending)
    try:
        figure = evaluate(cell, path, primitive)
    except PairsError as error:
        return [], Verdict(cell, "FAIL", f"FAIL {cell}: {error}", limit=limit)
    lines = report(figure)
    if figure.pairs is None:
        if row:
            return lines, Verdict(cell, "FAIL", f"FAIL {cell}: no paired nets to judge, remove the row {row[0]}")
        return lines, Verdict(cell, "N/A", f"N/A {cell}: no paired nets")
    if limit is None:
        return lines, Verdict(cell, "FAIL", f"FAIL {cell}: no limit in pretrack.pairs.LIMITS")
    worst = figure.worst
    value, against = worst.difference, worst.label
    figures = f"{cell} {value:+.4f} fF ({against}) limit {limit:g} fF"
    if abs(value) <= limit:
        if row:
            return lines, Verdict(cell, "FAIL", f"FAIL {figures}: passes, remove the row {row[0]}",
                                  value, against, limit)
        return lines, Verdict(cell, "PASS", f"PASS {figures}", value, against, limit)
    if row:
        return lines, Verdict(cell, "MISS", f"MISS (pending) {figures}: {row[1]}", value, against, limit)
    return lines, Verdict(cell, "FAIL", f"FAIL {figures}", value, against, limit)


def summary(verdicts):
    lines = [f"{'cell':<24} {'figure fF':>10}  {'against':<42} {'limit fF':>8}  verdict"]
    for verdict in verdicts:
        value = "-" if verdict.value is None else f"{verdict.value:+.4f}"
        limit = "-" if verdict.limit is None else f"{verdict.limit:g}"
        word = "MISS (pending)" if verdict.word == "MISS" else verdict.word
        lines.append(f"{verdict.cell:<24} {value:>10}  {verdict.against or '-':<42} {limit:>8}  {word}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.pairs")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--all", action="store_true", help="every matched cell")
    parser.add_argument("--list", action="store_true", help="print the matched primitives and stop")
    parser.add_argument("--list-own", action="store_true", help="print the mirrored own cells and stop")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(CELLS))
        return 0
    if args.list_own:
        print(" ".join(OWN_CELLS))
        return 0
    cells = CELLS + OWN_CELLS if args.all else args.cells
    if not cells:
        parser.error("name cells or give --all")
    try:
        pending = read_pending(args.pending)
    except PairsError as error:
        print(f"FAIL {error}")
        return 1
    verdicts = []
    for cell in cells:
        print(f"pairs: {cell}", flush=True)
        try:
            primitive = OWN[cell]() if cell in OWN else make(cell)
        except KeyError:
            primitive = None
        if primitive is None:
            verdict = Verdict(cell, "FAIL", f"FAIL {cell}: no such primitive")
            lines = []
        else:
            lines, verdict = judge(cell, Path(args.extracted) / f"{cell}.spice", pending, primitive)
        for line in lines:
            print(line)
        print(verdict.line, flush=True)
        verdicts.append(verdict)
    print()
    for line in summary(verdicts):
        print(line)
    failed = [verdict.cell for verdict in verdicts if verdict.failed]
    print(f"pairs: {len(verdicts) - len(failed)} of {len(verdicts)} cells without a failure"
          + (f", failed {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
