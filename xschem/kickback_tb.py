"""Kickback testbench writer"""

import benchwriter
from benchwriter import HERE, ns
from pretrack.sizes import TIMING

OUTPUT = HERE / "kickback_tb.sch"
PERIOD = benchwriter.PERIOD
AHEAD = 1e-9
MARGIN = 0.5e-9
COMMON = 1.65
HALF_INPUT = 0.5e-3
SOURCE_RESISTANCE = 500
EDGES = ["en_rise", "strobe_rise", "en_fall", "strobe_fall"]
INPUTS = ["inp", "inn"]

# Save each input with its source node, so that the deviation is read against the source itself
DRIVES = {"inp": "INP_DRIVE", "inn": "INN_DRIVE"}

# Step at 10 ps at most. A 100 ps step reads the kick up to 7 % low at tt_27.
STEP = 10e-12


def cycles():
    return benchwriter.strobe_periods(TIMING)


def windows():
    """(edge, start, end) of the four edges of the counted period. Each window ends half a nanosecond before
    the next edge, and the last one at the end of the period."""
    rise, strobe, fall, release = cycles()[1]
    end = PERIOD * 2
    starts = [rise - AHEAD, strobe - MARGIN, fall - MARGIN, release - MARGIN]
    ends = starts[1:] + [end]
    return list(zip(EDGES, starts, ends))


def sources():
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vinp", DRIVES["inp"], "GND", f"{COMMON + HALF_INPUT:g}"),
        ("Vinn", DRIVES["inn"], "GND", f"{COMMON - HALF_INPUT:g}"),
        *benchwriter.timing_sources(cycles()),
    ]


def resistors():
    return [(f"R{name}", name.upper(), drive, f"{SOURCE_RESISTANCE}") for name, drive in DRIVES.items()]


def control():
    lines = [
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save " + " ".join(f"v({name}) v({drive.lower()})" for name, drive in DRIVES.items()),
        "",
        "* One transient over the warm-up and the counted period",
        f"tran {STEP * 1e12:g}p {ns(2 * PERIOD)}",
        *[f"let kick_{name} = v({name}) - v({drive.lower()})" for name, drive in DRIVES.items()],
        "",
        "* Lowest and highest deviation of each input at each edge",
    ]
    for edge, start, end in windows():
        for name in INPUTS:
            for extreme, function in (("low", "min"), ("high", "max")):
                lines.append(f"meas tran {edge}_{name}_{extreme} {function} kick_{name} "
                             f"from={ns(start)} to={ns(end)}")
            lines.append(f'echo "kick {edge} {name} $&{edge}_{name}_low $&{edge}_{name}_high"')
    return "\n".join(lines + [".endc"])


def parts():
    return sources(), control()


def deck():
    """The plain bench of benchwriter.deck with the source resistors ahead of the control block."""
    elements = "\n".join(" ".join(resistor) for resistor in resistors())
    return benchwriter.deck(sources(), elements + "\n" + control())


def schematic():
    sheet = benchwriter.schematic("kickback_tb.py", sources(), control()).splitlines()

    # Draw the resistors on the row of sources, ahead of the code blocks
    row = sum(line.startswith("C {devices/vsource.sym}") for line in sheet)
    placed = []
    for index, (name, plus, minus, value) in enumerate(resistors(), row):
        x = -40 + 120 * index
        placed += [
            f"C {{devices/res.sym}} {x} -200 0 0 {{name={name} value={value} m=1}}",
            f"C {{devices/lab_pin.sym}} {x} -230 0 0 {{name=l{name.lower()}1 sig_type=std_logic lab={plus}}}",
            f"C {{devices/lab_pin.sym}} {x} -170 0 0 {{name=l{name.lower()}2 sig_type=std_logic lab={minus}}}",
        ]
    first_code = next(index for index, line in enumerate(sheet) if line.startswith("C {devices/code_shown.sym}"))
    return "\n".join(sheet[:first_code] + placed + sheet[first_code:]) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    first, last = windows()[0][1], windows()[-1][2]
    print(f"kickback_tb: wrote {OUTPUT.relative_to(HERE.parent)}, windows from {ns(first)} to {ns(last)}")
