"""Offset testbench writer"""

import benchwriter
from benchwriter import EDGE, HERE
from pretrack.sizes import TIMING

OUTPUT = HERE / "offset_tb.sch"
START = 2e-9
STEPS = 9
SPAN = 0.0128


def cycles(count=STEPS + 1, lead=TIMING["lead"], idle=TIMING["idle"]):
    """(EN rise, strobe, EN fall, strobe fall) of a warm-up cycle and of the decisions that follow it."""
    times = []
    rise = START
    for _ in range(count):
        strobe = rise + lead
        fall = strobe + TIMING["hold"]
        release = fall + TIMING["release"]
        times.append((rise, strobe, fall, release))
        rise = release + EDGE + idle
    return times


def parts(steps=STEPS, late=0.0):
    times = cycles(count=steps + 1)
    sources = [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vinp", "INP", "GND", "1.65"),
        ("Vcm", "CM", "GND", "1.65"),
        ("Vdn", "INN", "CM", "0"),
        *benchwriter.timing_sources(times),
    ]
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save v(vdd) v(outp) v(outn)",
        "",
        *benchwriter.search("offset", "offset_mv", times, steps, SPAN, late=late),
        ".endc",
    ])
    return sources, control


def schematic():
    sources, control = parts()
    return benchwriter.schematic("offset_tb.py", sources, control)


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"offset_tb: wrote {OUTPUT.relative_to(HERE.parent)} with a lead of {TIMING['lead'] * 1e9:g} ns")
