"""Energy testbench writer"""

import benchwriter
from benchwriter import EDGE, HERE, ns
from pretrack.sizes import TIMING

OUTPUT = HERE / "energy_tb.sch"
PERIOD = benchwriter.PERIOD
AHEAD = 1e-9
COMMON = 1.65
HALF_INPUT = 0.5e-3
SETTLE = 20e-9


def cycles():
    return benchwriter.strobe_periods(TIMING)


def window():
    """Start and end of the counted period, one period from just before its EN rise."""
    start = cycles()[1][0] - AHEAD
    return start, start + PERIOD


def step_time():
    """Start of the input step, a settling time ahead of the counted EN rise."""
    return cycles()[1][0] - SETTLE


def inputs(repeat=False):
    """INP and INN: INP below INN for the warm-up decision and above it for the counted one, so that the
    counted decision flips the outputs. With repeat, INP stays above INN and the decision repeats."""
    above, below = f"{COMMON + HALF_INPUT:g}", f"{COMMON - HALF_INPUT:g}"
    if repeat:
        return above, below
    step = step_time()
    return (benchwriter.pwl([(0, below), (step, below), (step + EDGE, above)]),
            benchwriter.pwl([(0, above), (step, above), (step + EDGE, below)]))


def sources(repeat=False):
    inp, inn = inputs(repeat)
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vinp", "INP", "GND", inp),
        ("Vinn", "INN", "GND", inn),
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
        "save v(vdd) i(vdd) v(outp) v(outn)",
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
        "",
        "  * OUTP - OUTN before and after the counted decision",
        "  let difference = v(outp) - v(outn)",
        f"  meas tran outputs_before find difference at={ns(start)}",
        f"  meas tran outputs_after find difference at={ns(end)}",
        '  echo "decision_before_v = $&outputs_before"',
        '  echo "decision_after_v = $&outputs_after"',
        "end",
        ".endc",
    ])


def parts(repeat=False):
    """Sources and control of the bench, or of a bench whose counted decision repeats the one before."""
    return sources(repeat), control()


def schematic():
    return benchwriter.schematic("energy_tb.py", sources(), control())


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    start, end = window()
    print(f"energy_tb: wrote {OUTPUT.relative_to(HERE.parent)}, counting {ns(start)} to {ns(end)}, "
          f"input step at {ns(step_time())}")
