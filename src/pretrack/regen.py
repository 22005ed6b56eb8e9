"""Regeneration bench figures"""

import math
import sys
from dataclasses import dataclass, field

from . import benchlog
from .benchlog import ERROR

# A missed or wrong decision prints this tau, far above the 300 ps row, so the
# row fails on its figure and the run itself still completes.
FAILED_TAU_PS = 9999.0
RESOLUTION = 1e-7
LEAST_POINTS = 3

# Records of each bench: the regen bench's slope transients and the settling bench's cycles. Both print the
# master difference at the strobe of their linear points, for the gain.
SINGLES = {
    "regen": {"trip": 1, "resolution": 1},
    "settling": {"reference": 1, "load": 2},
}
KINDS = {
    "regen": {"point", "sampled", "end", "void"},
    "settling": {"residue", "sampled"},
}

# The gain is fitted to the master difference at the strobe over the linear points
LINEAR = 1e-3


class RegenError(ValueError):
    pass


@dataclass
class Point:
    dvin: float
    time: float | None
    decision: int


@dataclass
class Records:
    singles: dict = field(default_factory=dict)
    residues: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    sampled: list = field(default_factory=list)
    ends: list = field(default_factory=list)


# Log records

def number(word, line):
    return benchlog.number(word, line, RegenError)


def values(words, count, line):
    if len(words) != count:
        raise RegenError(f"expected {count} values, found {len(words)} in {line!r}")
    return [number(word, line) for word in words]


def point(words, line):
    if len(words) != 3:
        raise RegenError(f"expected dVin, time and decision, found {len(words)} values in {line!r}")
    dvin = number(words[0], line)
    time = None if words[1] == "miss" else number(words[1], line)
    decision = number(words[2], line)
    if decision not in (-1, 0, 1):
        raise RegenError(f"decision is not +1, -1 or 0 in {line!r}")
    if decision == 0:
        raise RegenError(f"OUTP equals OUTN after the slave latch in {line!r}")
    if dvin == 0:
        raise RegenError(f"a point at the trip point has no side in {line!r}")
    return Point(dvin, time, int(decision))


def parse(text, bench="regen"):
    """Records of a regen or settling bench log; RegenError when the log is not whole and clean."""
    if bench not in SINGLES:
        raise RegenError(f"no bench {bench!r}, only {' and '.join(SINGLES)}")
    if not text.strip():
        raise RegenError("the log is empty")
    lines = text.splitlines()

    # Refuse any ngspice error
    for index, line in enumerate(lines, 1):
        if ERROR.search(line):
            raise RegenError(f"ngspice error on line {index}: {line.strip()!r}")

    found = Records()
    singles = SINGLES[bench]
    for line in lines:
        words = line.split()
        if words[:1] != [bench]:
            continue
        kind, rest = (words[1], words[2:]) if len(words) > 1 else ("", [])
        if kind not in singles and kind not in KINDS[bench]:
            raise RegenError(f"not a {bench} record: {line!r}")

        if kind in singles:
            if kind in found.singles:
                raise RegenError(f"a second {kind} record: {line!r}")
            found.singles[kind] = values(rest, singles[kind], line)
        elif kind == "residue":
            if len(rest) != 2 or rest[0] not in ("+", "-"):
                raise RegenError(f"residue is not 'residue + V' or 'residue - V': {line!r}")
            if rest[0] in found.residues:
                raise RegenError(f"a second residue record of sign {rest[0]}: {line!r}")
            found.residues[rest[0]] = number(rest[1], line)
        elif kind == "point":
            found.points.append(point(rest, line))
        elif kind == "sampled":
            found.sampled.append(tuple(values(rest, 2, line)))
        elif kind == "end":
            found.ends.append(tuple(values(rest, 2, line)))
        else:
            raise RegenError(f"a decision had OUTP equal to OUTN: {line!r}")

    # Check that every record is there
    missing = [kind for kind in singles if kind not in found.singles]
    if bench == "settling":
        missing += [f"residue {sign}" for sign in "+-" if sign not in found.residues]
    missing += ["sampled"] * (not found.sampled)
    if bench == "regen":
        missing += ["end"] * (not found.ends)
    if missing:
        raise RegenError("no " + ", no ".join(missing) + " record")

    # The settling bench takes its gain from its linear-input cycles alone
    if bench == "settling":
        linear_sides(found.sampled)
        return found

    flips(found.ends)
    for name, side in sides(found.points).items():
        distinct = len({abs(each.dvin) for each in side})
        if distinct < LEAST_POINTS:
            raise RegenError(f"{distinct} distinct points on the {name} side, at least {LEAST_POINTS} needed")
    return found


def sides(points):
    return {
        "positive": [each for each in points if each.dvin > 0],
        "negative": [each for each in points if each.dvin < 0],
    }


def flips(ends):
    """The decisions at the two ends of the search range must differ in the sense of the input."""
    if len(ends) != 2:
        raise RegenError(f"{len(ends)} end records, the search range has two ends")
    (low, low_decision), (high, high_decision) = sorted(ends)
    if not low < 0 < high:
        raise RegenError(f"the search range {low:g} to {high:g} V does not hold zero")
    if not low_decision < 0 < high_decision:
        raise RegenError(f"the comparator does not flip across the search range: {low_decision:+g} at {low:g} V "
                         f"and {high_decision:+g} at {high:g} V")


# Figures

def linear_sides(sampled):
    """The sampled points within the linear range; RegenError unless both signs of dVin are among them."""
    linear = [(dvin, master) for dvin, master in sampled if abs(dvin) <= LINEAR * (1 + 1e-9)]
    if not any(dvin < 0 for dvin, _ in linear) or not any(dvin > 0 for dvin, _ in linear):
        raise RegenError(f"the gain needs sampled points on both sides within {LINEAR:g} V")
    return linear


def fitted_gain(sampled):
    """Slope of the master difference at the strobe against dVin over the linear points."""
    linear = linear_sides(sampled)
    x_mean = math.fsum(dvin for dvin, _ in linear) / len(linear)
    y_mean = math.fsum(master for _, master in linear) / len(linear)
    spread = math.fsum((dvin - x_mean) ** 2 for dvin, _ in linear)
    return math.fsum((dvin - x_mean) * (master - y_mean) for dvin, master in linear) / spread


def slope(pairs):
    """Least-squares slope of t against ln(1/|dVin|), in seconds, from (dVin, t) pairs."""
    x = [-math.log(abs(dvin)) for dvin, _ in pairs]
    t = [time for _, time in pairs]
    x_mean = math.fsum(x) / len(x)
    t_mean = math.fsum(t) / len(t)
    spread = math.fsum((each - x_mean) ** 2 for each in x)
    if spread == 0:
        raise RegenError("every point has the same |dVin|")
    return math.fsum((a - x_mean) * (b - t_mean) for a, b in zip(x, t)) / spread


def failed(points):
    """Points that missed the window or decided against the sign of dVin."""
    return [each for each in points if each.time is None or each.decision != (1 if each.dvin > 0 else -1)]


def tau_figures(points):
    if failed(points):
        return {"tau_ps": FAILED_TAU_PS, "tau_pos_ps": FAILED_TAU_PS, "tau_neg_ps": FAILED_TAU_PS}
    taus = []
    for side in sides(points).values():
        tau = slope([(each.dvin, each.time) for each in side]) * 1e12
        taus.append(tau if tau > 0 else FAILED_TAU_PS)
    return {"tau_ps": max(taus), "tau_pos_ps": taus[0], "tau_neg_ps": taus[1]}


def figures(found, bench="regen"):
    gain = fitted_gain(found.sampled)
    if gain <= 0:
        raise RegenError(f"preamplifier gain {gain:g} is not positive")

    # Tail settling and residue
    if bench == "settling":
        (reference,), (strobe, final) = found.singles["reference"], found.singles["load"]
        if final <= 0:
            raise RegenError(f"final load current {final:g} is not positive")
        return {
            "tail_pct": 100 * strobe / final,
            "tail_error_pct": 100 * abs(1 - strobe / final),
            "residue_uv": max(abs(found.residues[sign] - reference) for sign in "+-") / gain * 1e6,
            "gain": gain,
        }

    # Tau slope
    (trip,), (resolution,) = (found.singles[kind] for kind in ("trip", "resolution"))
    if not 0 <= resolution <= RESOLUTION:
        raise RegenError(f"bisection resolution {resolution:g} V, it must be within 0 and {RESOLUTION:g} V")
    result = tau_figures(found.points)
    result["gain"] = gain
    result["trip_uv"] = trip * 1e6
    return result


def measure(text, bench="regen"):
    """Figures of a regen or settling bench log as a dict; RegenError (a ValueError) with the reason."""
    return figures(parse(text, bench), bench)


# Command line

def read(path):
    return benchlog.read(path, RegenError)


def arguments(argv):
    """(bench, log path) from [--bench regen|settling] [run.log]."""
    bench = "regen"
    if argv[:1] == ["--bench"]:
        if len(argv) < 2 or argv[1] not in SINGLES:
            raise RegenError(f"--bench takes {' or '.join(SINGLES)}")
        bench, argv = argv[1], argv[2:]
    return bench, benchlog.log_path(argv, "regen [--bench regen|settling]", RegenError)


def report(found, bench):
    """Print what the fit will use, and every point that fails tau."""
    if bench == "settling":
        linear = ", ".join(f"{master * 1e3:.4g} mV at {dvin * 1e3:+g} mV" for dvin, master in found.sampled)
        print(f"settling: master difference {linear} at the strobe", file=sys.stderr)
        return
    above, below = sides(found.points).values()
    print(f"regen: {len(above)} points above and {len(below)} below a trip point of "
          f"{found.singles['trip'][0] * 1e6:g} uV", file=sys.stderr)
    for each in failed(found.points):
        what = "missed the window" if each.time is None else f"decided {each.decision:+d}"
        print(f"regen: the point at dVin {each.dvin:g} V {what}, tau is {FAILED_TAU_PS:g}", file=sys.stderr)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = "regen"
    try:
        bench, path = arguments(argv)
        print(f"{bench}: reading {path}", file=sys.stderr)
        found = parse(read(path), bench)
        report(found, bench)
        result = figures(found, bench)
    except RegenError as error:
        print(f"{bench}: FAIL {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
