"""Comparator idle figures"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benchlog, ngspice, sizes
from .benchlog import ERROR
from .corners import CornerError, corners, header
from .corners import corner as find_corner

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CELL = ROOT / "cells" / "comparator.spice"

# Limits. An idle current at or above IDLE_CURRENT fails. The offset, memory and noise benches count from
# their second decision, so the master difference must hold from the second cycle after power-up.
IDLE_CURRENT = 10e-9
SETTLED = 0.05
FIRST_COUNTED = 2

# The steady value is the mean of the last cycles of a run, which must agree this closely
STEADY_CYCLES = 3
STEADY_SPREAD = 0.01

TROUBLE = re.compile(r"failed|timestep too small|aborted", re.I)


class IdleError(ValueError):
    pass


@dataclass(frozen=True)
class Kind:
    deck: str
    corners: tuple
    inputs: tuple = ()


KINDS = {
    "current": Kind("idle_current.spice", ()),
    "wake": Kind("idle_wake.spice", ("tt_125", "ss_125", "ff_125"), (0.001, -0.001)),
    "startup": Kind("idle_startup.spice", ("ss_m40", "ss_125", "tt_27", "ff_m40"), (0.0005, -0.0005)),
}
LEVELS = (0.0, 1.65, 3.3)


@dataclass
class Level:
    op: float
    op_outputs: float
    decision: float
    hold: float

    def metastable(self, supply):
        """Whether the .op left OUTP and OUTN less than half the supply apart."""
        return abs(self.op_outputs) < supply / 2


@dataclass
class Train:
    masters: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    idle_gate: float | None = None


# Decks

def timing_line(text):
    """The timing of a deck's .param lead= line as a dict in seconds."""
    lines = re.findall(r"^\.param (lead=.*)$", text, re.M)
    if len(lines) != 1:
        raise IdleError(f"expected one '.param lead=' line in the deck, found {len(lines)}")
    found = {}
    for word in lines[0].split():
        name, _, value = word.partition("=")
        scale = 1e-9 if value.endswith("n") else 1.0
        try:
            found[name] = float(value.removesuffix("n")) * scale
        except ValueError:
            raise IdleError(f"{word!r} is not a time in {lines[0]!r}") from None
    return found


def check_timing(text, timing=sizes.TIMING):
    found = timing_line(text)
    if set(found) != set(timing) or any(not math.isclose(found[name], timing[name], rel_tol=1e-9)
                                        for name in timing):
        written = " ".join(f"{name}={value * 1e9:g}n" for name, value in timing.items())
        raise IdleError(f"the deck's timing is not that of sizes.TIMING, write '.param {written}'")


def deck(bench_text, header_text, netlist_text):
    """The bench with the corner's header and the comparator netlist in place of its .lib, vdd and cell
    lines."""
    check_timing(bench_text)
    text = bench_text
    for name, pattern in (("a .lib", r"^\.lib\b[^\n]*\n"), ("a .param vdd", r"^\.param vdd=[^\n]*\n"),
                          ("the comparator .include", r"^\.include \S*comparator\.spice[ \t]*\n")):
        text, count = re.subn(pattern, "", text, flags=re.M | re.I)
        if count != 1:
            raise IdleError(f"expected one line of {name} in the bench, found {count}")
    title, _, rest = text.partition("\n")
    return f"{title}\n{header_text}\n{netlist_text}\n{rest}"


def run(kind, corner, folder, netlist_text=None):
    """Log of one bench at one corner."""
    bench = (BENCHES / KINDS[kind].deck).read_text()
    text = deck(bench, header(corner), netlist_text if netlist_text is not None else CELL.read_text())
    print(f"idle: {kind} at {corner.name} in {folder}", file=sys.stderr, flush=True)
    return ngspice.run(folder, text, kind, IdleError, timeout=1800)


# Log records

def read(path):
    return benchlog.read(path, IdleError)


def number(word, line):
    return benchlog.number(word, line, IdleError)


def clean_lines(text):
    """Lines of a log with no ngspice error, failed measurement or aborted run."""
    if not text.strip():
        raise IdleError("the log is empty")
    lines = text.splitlines()
    for index, line in enumerate(lines, 1):
        if ERROR.search(line) or TROUBLE.search(line):
            raise IdleError(f"ngspice trouble on line {index}: {line.strip()!r}")
    return lines


def level_of(word, line):
    value = number(word, line)
    for level in LEVELS:
        if math.isclose(value, level, abs_tol=1e-9):
            return level
    raise IdleError(f"{word} V is not an idle level in {line!r}")


def parse_current(text):
    """{INP level: Level} of an idle current log."""
    found = {}
    for line in clean_lines(text):
        words = line.split()
        if words[:1] != ["idle"]:
            continue
        size = 5 if words[1:2] == ["op"] else 4
        if len(words) != size or words[1] not in ("op", "decision", "hold"):
            raise IdleError(f"not 'idle op LEVEL CURRENT OUTPUTS' or 'idle decision|hold LEVEL VALUE': {line!r}")
        level = level_of(words[2], line)
        record = found.setdefault(level, {})
        if words[1] in record:
            raise IdleError(f"a second {words[1]} record at {words[2]} V: {line!r}")
        record[words[1]] = number(words[3], line)
        if words[1] == "op":
            record["op_outputs"] = number(words[4], line)

    # Check that every record is there
    missing = [f"{name} at {level:g} V" for level in LEVELS for name in ("op", "decision", "hold")
               if name not in found.get(level, {})]
    if missing:
        raise IdleError("no " + ", no ".join(missing) + " record")
    return {level: Level(**found[level]) for level in LEVELS}


def parse_train(text, name, inputs):
    """{input: Train} of a wake or start-up log, whose records start with name."""
    found = {}
    for line in clean_lines(text):
        words = line.split()
        if words[:1] != [name]:
            continue
        if len(words) < 3:
            raise IdleError(f"a {name} record with no kind: {line!r}")
        vin = number(words[1], line)
        train = found.setdefault(vin, Train())
        if words[2] == "idle" and len(words) == 4:
            if train.idle_gate is not None:
                raise IdleError(f"a second idle record at {words[1]} V: {line!r}")
            train.idle_gate = number(words[3], line)
        elif words[2] == "cycle" and len(words) == 7:
            index = number(words[3], line)
            if index != len(train.masters):
                raise IdleError(f"cycle {words[3]} out of order, expected {len(train.masters)}: {line!r}")
            master, gate, decision = (number(word, line) for word in words[4:])
            train.masters.append(master)
            train.gates.append(gate)
            train.decisions.append(decision)
        else:
            raise IdleError(f"not '{name} VIN cycle N MASTER GATE DECISION' or '{name} VIN idle GATE': {line!r}")

    # Check that every input has its cycles, and its idle level after a pause
    for vin in inputs:
        if vin not in found:
            raise IdleError(f"no {name} record at {vin:g} V")
        if len(found[vin].masters) <= STEADY_CYCLES:
            raise IdleError(f"{len(found[vin].masters)} cycles at {vin:g} V, more than {STEADY_CYCLES} needed")
        if name == "wake" and found[vin].idle_gate is None:
            raise IdleError(f"no idle record at {vin:g} V")
    extra = sorted(set(found) - set(inputs))
    if extra:
        raise IdleError(f"records at an input the bench does not apply: {extra}")
    return found


# Figures

def correct(decision, vin, supply):
    return abs(decision) >= supply / 2 and decision * vin > 0


def steady(train, vin):
    """Mean master difference of the last cycles; IdleError when they do not agree or have the wrong sign."""
    last = train.masters[-STEADY_CYCLES:]
    mean = math.fsum(last) / len(last)
    if mean * vin <= 0:
        raise IdleError(f"the steady master difference {mean:g} V at {vin:g} V has the wrong sign")
    spread = (max(last) - min(last)) / abs(mean)
    if spread > STEADY_SPREAD:
        raise IdleError(f"the last {STEADY_CYCLES} cycles at {vin:g} V spread {spread:.2%}, "
                        f"not steady within {STEADY_SPREAD:.0%}")
    return mean


def current_figures(levels, supply):
    """(figures by level, failures) of an idle current run. An .op that leaves the SR latch at its metastable
    point draws the crowbar current of the latch, which no settled part draws, so that current is reported
    and not held against the limit."""
    failures = []
    for level, found in levels.items():
        if not correct(found.decision, 1, supply):
            raise IdleError(f"no decision before the idle at {level:g} V: OUTP - OUTN = {found.decision:g} V")
        checked = [("held", found.hold)] + [("op", found.op)] * (not found.metastable(supply))
        for name, value in checked:
            if abs(value) >= IDLE_CURRENT:
                failures.append(f"{name} current {value * 1e9:.4g} nA at INP {level:g} V is not below "
                                f"{IDLE_CURRENT * 1e9:g} nA")
    return levels, failures


def wake_figures(trains, supply):
    """({input: figures}, failures) of a wake run."""
    result, failures = {}, []
    for vin, train in trains.items():
        reference = steady(train, vin)
        gate = math.fsum(train.gates[-STEADY_CYCLES:]) / STEADY_CYCLES
        figures = {
            "correct": correct(train.decisions[0], vin, supply),
            "master": train.masters[0],
            "steady": reference,
            "ratio": train.masters[0] / reference,
            "idle_gate": train.idle_gate,
            "gate": gate,
        }
        result[vin] = figures
        if not figures["correct"]:
            failures.append(f"the wake decision at {vin * 1e3:+g} mV is wrong: OUTP - OUTN = "
                            f"{train.decisions[0]:g} V")
        if abs(figures["ratio"] - 1) > SETTLED:
            failures.append(f"the wake master difference at {vin * 1e3:+g} mV is {figures['ratio']:.4f} of its "
                            f"steady value, past {SETTLED:.0%}")
    return result, failures


def settled_cycle(train, reference):
    """The first cycle, counted from 1, from which every master difference is within SETTLED of reference."""
    cycle = len(train.masters)
    while cycle > 0 and abs(train.masters[cycle - 1] / reference - 1) <= SETTLED:
        cycle -= 1
    return cycle + 1


def startup_figures(trains, supply):
    """({input: figures}, failures) of a start-up run."""
    result, failures = {}, []
    for vin, train in trains.items():
        reference = steady(train, vin)
        figures = {
            "settled": settled_cycle(train, reference),
            "first": train.masters[0] / reference,
            "steady": reference,
            "wrong": [index + 1 for index, decision in enumerate(train.decisions)
                      if not correct(decision, vin, supply)],
        }
        result[vin] = figures
        if figures["settled"] > FIRST_COUNTED:
            failures.append(f"the master difference at {vin * 1e3:+g} mV holds from cycle {figures['settled']}, "
                            f"after cycle {FIRST_COUNTED}")
        if figures["wrong"]:
            failures.append(f"wrong decisions at {vin * 1e3:+g} mV in cycles {figures['wrong']}")
    return result, failures


def measure(kind, text, supply):
    """(figures, failures) of a log of the given kind; IdleError when the log is not whole and clean."""
    if kind == "current":
        return current_figures(parse_current(text), supply)
    trains = parse_train(text, kind, KINDS[kind].inputs)
    return (wake_figures if kind == "wake" else startup_figures)(trains, supply)


# Tables

def rows(kind, name, figures, supply):
    if kind == "current":
        return [f"{name:8} {level:5g} {found.op * 1e9:11.4g} {found.hold * 1e9:11.4g}"
                + "  metastable op" * found.metastable(supply) for level, found in figures.items()]
    if kind == "wake":
        return [f"{name:8} {vin * 1e3:+5g} {'yes' if each['correct'] else 'NO':>7} {each['master'] * 1e3:9.4f} "
                f"{each['steady'] * 1e3:9.4f} {each['ratio']:7.4f} {each['idle_gate']:8.4f} {each['gate']:8.4f}"
                for vin, each in figures.items()]
    return [f"{name:8} {vin * 1e3:+5g} {each['settled']:7d} {each['first']:7.4f} {each['steady'] * 1e3:9.4f} "
            f"{','.join(map(str, each['wrong'])) or '-':>6}" for vin, each in figures.items()]


HEADINGS = {
    "current": f"{'corner':8} {'INP V':>5} {'op nA':>11} {'held nA':>11}",
    "wake": f"{'corner':8} {'mV':>5} {'correct':>7} {'wake mV':>9} {'steady mV':>9} {'ratio':>7} "
            f"{'BG idle':>8} {'BG op':>8}",
    "startup": f"{'corner':8} {'mV':>5} {'settled':>7} {'first':>7} {'steady mV':>9} {'wrong':>6}",
}


# Command

def corner_list(kind, names):
    if names:
        return [find_corner(name) for name in names.split(",")]
    if KINDS[kind].corners:
        return [find_corner(name) for name in KINDS[kind].corners]
    return corners()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pretrack.idle", description=__doc__)
    parser.add_argument("kind", choices=list(KINDS))
    parser.add_argument("--corner", help="corners with commas between them, in place of the bench's own")
    parser.add_argument("--work", default="build/idle", help="run folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--log", help="read this log of one corner in place of a run")
    arguments = parser.parse_args(argv)
    try:
        chosen = corner_list(arguments.kind, arguments.corner)
        if arguments.log and len(chosen) != 1:
            raise CornerError("a log is read at one corner, name it with --corner")
    except CornerError as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1

    # Run every corner, or read the given log, then measure
    def one(corner):
        folder = Path(arguments.work) / arguments.kind / corner.name
        try:
            if arguments.log:
                print(f"idle: reading {arguments.log}", file=sys.stderr)
                text = read(arguments.log)
            else:
                text = run(arguments.kind, corner, folder)
            return measure(arguments.kind, text, corner.vdd)
        except (IdleError, CornerError) as error:
            return IdleError(str(error))

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(one, chosen))

    print(HEADINGS[arguments.kind])
    problems = 0
    for corner, result in zip(chosen, results):
        if isinstance(result, IdleError):
            print(f"{corner.name:8} FAIL {result}")
            problems += 1
            continue
        figures, failures = result
        print("\n".join(rows(arguments.kind, corner.name, figures, corner.vdd)))
        for failure in failures:
            print(f"{corner.name:8} past the limit: {failure}")
        problems += len(failures)
    print(f"idle: {arguments.kind} {'PASS' if not problems else f'FAIL, {problems} problems'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
