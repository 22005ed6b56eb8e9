"""Kickback bench figures"""

import sys

from . import benchlog
from .benchlog import ERROR

EDGES = ["en_rise", "strobe_rise", "en_fall", "strobe_fall"]
INPUTS = ["inp", "inn"]


class KickbackError(ValueError):
    pass


# Log records

def number(word, line):
    return benchlog.number(word, line, KickbackError)


def parse(text):
    """{(edge, input): (lowest, highest) deviation in V} of a kickback bench log; KickbackError when the log
    is not whole and clean."""
    if not text.strip():
        raise KickbackError("the log is empty")
    lines = text.splitlines()

    # Refuse any ngspice error
    for index, line in enumerate(lines, 1):
        if ERROR.search(line):
            raise KickbackError(f"ngspice error on line {index}: {line.strip()!r}")

    found = {}
    for line in lines:
        words = line.split()
        if words[:1] != ["kick"]:
            continue
        if len(words) != 5:
            raise KickbackError(f"expected 'kick EDGE INPUT LOW HIGH', found {len(words)} words in {line!r}")
        _, edge, name, low, high = words
        if edge not in EDGES:
            raise KickbackError(f"{edge!r} is not an edge of {', '.join(EDGES)} in {line!r}")
        if name not in INPUTS:
            raise KickbackError(f"{name!r} is not an input of {', '.join(INPUTS)} in {line!r}")
        if (edge, name) in found:
            raise KickbackError(f"a second {edge} {name} record: {line!r}")
        low, high = number(low, line), number(high, line)
        if low > high:
            raise KickbackError(f"the lowest deviation is above the highest in {line!r}")
        found[(edge, name)] = (low, high)

    # Check that every record is there
    missing = [f"{edge} {name}" for edge in EDGES for name in INPUTS if (edge, name) not in found]
    if missing:
        raise KickbackError("no " + ", no ".join(missing) + " record")
    return found


# Figures

def peak(extremes):
    """The deviation of larger magnitude of a (lowest, highest) pair, with its sign."""
    low, high = extremes
    return low if -low > high else high


def worst(found):
    """(edge, input, signed deviation in V) of the largest magnitude over every record."""
    edge, name = max(found, key=lambda key: abs(peak(found[key])))
    return edge, name, peak(found[(edge, name)])


def figures(found):
    result = {"kick_mv": abs(worst(found)[2]) * 1e3}
    for edge in EDGES:
        result[f"kick_{edge}_mv"] = max(abs(peak(found[(edge, name)])) for name in INPUTS) * 1e3
    return result


def measure(text):
    """Figures of a kickback bench log as a dict; KickbackError (a ValueError) with the reason."""
    return figures(parse(text))


# Command line

def read(path):
    return benchlog.read(path, KickbackError)


def log_path(argv):
    return benchlog.log_path(argv, "kickback", KickbackError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = log_path(argv)
        print(f"kickback: reading {path}", file=sys.stderr)
        found = parse(read(path))
        result = figures(found)
    except KickbackError as error:
        print(f"kickback: FAIL {error}", file=sys.stderr)
        return 1

    edge, name, deviation = worst(found)
    print(f"kickback: the largest kick is {deviation * 1e3:+.4g} mV on {name} at {edge}", file=sys.stderr)
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
