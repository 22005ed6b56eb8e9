"""Settling testbench writer"""

import benchwriter
from benchwriter import EDGE, HERE, ns, pwl
from pretrack.sizes import TIMING
from regen_tb import AFTER, START, WINDOW

OUTPUT = HERE / "settling_tb.sch"

IDLE = 6e-9
LONG_LEAD = 4
STEP = 0.01
LINEAR = 1e-3

# Differential input and lead, in leads, of each cycle: a warm-up, the reference, a decision of each sign with
# a zero cycle after it, the long lead, and the two linear-input cycles for the gain
LEVELS = [0, 0, STEP, 0, -STEP, 0, 0, LINEAR, -LINEAR]
LEADS = [1, 1, 1, 1, 1, 1, LONG_LEAD, 1, 1]
REFERENCE, AFTER_POSITIVE, AFTER_NEGATIVE, LONG, LINEAR_POSITIVE, LINEAR_NEGATIVE = 1, 3, 5, 6, 7, 8


def cycles(lead, linear=True):
    """(EN rise, strobe, EN fall, strobe fall) of every cycle, or of every cycle up to the linear-input ones."""
    times = []
    rise = START
    for multiple in LEADS if linear else LEADS[:LINEAR_POSITIVE]:
        strobe = rise + lead * multiple
        times.append((rise, strobe, strobe + WINDOW, strobe + WINDOW + AFTER))
        rise = strobe + WINDOW + AFTER + IDLE
    return times


def timing(times):
    enable, strobe = [(0, 0)], [(0, 0)]
    for rise, sample, fall, release in times:
        benchwriter.pulse(enable, rise, fall)
        benchwriter.pulse(strobe, sample, release)
    return pwl(enable), pwl(strobe)


def half_input(level, sign):
    return f"{sign * level / 2:g}" if level else "0"


def pattern(times, sign):
    """The input on one side, +1 for INP and -1 for INN. Each change falls in the idle time before its cycle."""
    points = [(0, 0)]
    for index in range(1, len(times)):
        change = times[index - 1][3] + 3e-9
        points += [(change, half_input(LEVELS[index - 1], sign)), (change + EDGE, half_input(LEVELS[index], sign))]
    return pwl(points)


def control(times):
    end = times[-1][3] + 1e-9
    strobe = [sample for _, sample, _, _ in times]
    lines = [
        ".control",
        "set num_threads=1",
        "option reltol=1e-5 vntol=1e-9",
        "save v(vdd) v(x1.mp) v(x1.mn)",
        "",
        "* Every cycle in one transient",
        f"tran 10p {ns(end)}",
        "let master = v(x1.mp) - v(x1.mn)",
        "let load = 2 * v(vdd) - v(x1.mp) - v(x1.mn)",
        "",
        "* Residue after a decision of each sign",
        f"meas tran reference find master at={ns(strobe[REFERENCE])}",
        f"meas tran after_positive find master at={ns(strobe[AFTER_POSITIVE])}",
        f"meas tran after_negative find master at={ns(strobe[AFTER_NEGATIVE])}",
        "echo \"settling reference $&reference\"",
        "echo \"settling residue + $&after_positive\"",
        "echo \"settling residue - $&after_negative\"",
        "",
        "* Load current at the strobe against a long lead",
        f"meas tran load_strobe find load at={ns(strobe[REFERENCE])}",
        f"meas tran load_final find load at={ns(strobe[LONG])}",
        "echo \"settling load $&load_strobe $&load_final\"",
    ]
    if len(times) > LINEAR_NEGATIVE:
        lines += [
            "",
            "* Master difference at the strobe of the linear-input cycles",
            f"meas tran linear_positive find master at={ns(strobe[LINEAR_POSITIVE])}",
            f"meas tran linear_negative find master at={ns(strobe[LINEAR_NEGATIVE])}",
            f"echo \"settling sampled {LINEAR:g} $&linear_positive\"",
            f"echo \"settling sampled {-LINEAR:g} $&linear_negative\"",
        ]
    return "\n".join(lines + [".endc"])


def parts(linear=True):
    times = cycles(TIMING["lead"], linear)
    enable, strobe = timing(times)
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vcm", "CM", "GND", "1.65"),
        ("Vpp", "INP", "CM", pattern(times, 1)),
        ("Vpn", "INN", "CM", pattern(times, -1)),
        ("Ven", "EN", "GND", enable),
        ("Vst", "STROBE", "GND", strobe),
    ], control(times)


def schematic():
    sources_, control_ = parts()
    return benchwriter.schematic("settling_tb.py", sources_, control_)


def deck(linear=True):
    """The bench as plain SPICE for the tests, optionally without its linear-input cycles."""
    return benchwriter.deck(*parts(linear))


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"settling_tb: wrote {OUTPUT.relative_to(HERE.parent)} with a lead of {TIMING['lead'] * 1e9:g} ns")
