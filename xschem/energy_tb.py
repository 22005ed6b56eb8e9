"""Energy testbench writer"""

import benchwriter
from benchwriter import HERE, ns
from pretrack.sizes import TIMING

OUTPUT = HERE / "energy_tb.sch"
PERIOD = benchwriter.PERIOD
AHEAD = 1e-9
COMMON = 1.65
HALF_INPUT = 0.5e-3


def cycles():
    return benchwriter.strobe_periods(TIMING)


def window():
    """Start and end of the counted period, one period from just before its EN rise."""
    start = cycles()[1][0] - AHEAD
    return start, start + PERIOD


def sources():
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vinp", "INP", "GND", f"{COMMON + HALF_INPUT:g}"),
        ("Vinn", "INN", "GND", f"{COMMON - HALF_INPUT:g}"),
        *benchwriter.timing_sources(cycles()),
    ]


def control():
    # Count the VDD source alone. EN and STROBE drive gates of the comparator, and the charge that their
    # sources deliver belongs to the circuits that drive them, not to this figure.
    start, end = window()
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save v(vdd) i(vdd)",
        "",
        "* Supply charge over the counted period",
        f"tran 100p {ns(end + AHEAD)}",
        f"meas tran supply avg v(vdd) from={ns(start)} to={ns(end)}",
        f"meas tran charge integ i(vdd) from={ns(start)} to={ns(end)}",
        "let energy = -supply * charge * 1e12",
        "",
        "* Print nothing for a run that stopped early, because a measure clips its window to the run silently",
        "let reached = time[length(time) - 1]",
        f"if reached < {ns(end)}",
        '  echo "energy: the run ended at $&reached s, before the counted period did, no energy_pj"',
        "else",
        '  echo "energy_pj = $&energy"',
        "end",
        ".endc",
    ])


def parts():
    return sources(), control()


def schematic():
    return benchwriter.schematic("energy_tb.py", sources(), control())


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    start, end = window()
    print(f"energy_tb: wrote {OUTPUT.relative_to(HERE.parent)}, counting {ns(start)} to {ns(end)}")
