"""Memory testbench writer"""

import benchwriter
from benchwriter import EDGE, HERE, ns
from pretrack.sizes import TIMING

OUTPUT = HERE / "memory_tb.sch"
START = 2e-9
IDLE = 20e-9
AHEAD = 1e-9
LONG_LEAD = 4
SMALL = 1e-3
HISTORIES = [("offset_mv", 2.5), ("offset_33_mv", 3.3)]
STEPS = 9
SPAN = 0.0128


def times(lead, count=STEPS + 1):
    """A warm-up decision at the test level, then decisions, each after INP sat at the history level while EN
    was low."""
    cycles = []
    rise = START
    for _ in range(count):
        strobe = rise + lead
        fall = strobe + TIMING["hold"]
        release = fall + TIMING["release"]
        cycles.append((rise, strobe, fall, release))
        rise = release + EDGE + IDLE
    return cycles


def at(index, place, shift=0.0):
    """Time of an event as a parameter expression in lead, so that alterparam can change the lead."""
    one, two = (times(lead)[index][place] + shift for lead in (1e-9, 2e-9))
    slope = round((two - one) / 1e-9)
    base = one - slope * 1e-9
    return f"{{{base * 1e9:.3f}n+{slope}*lead}}" if slope else ns(base)


def sources():
    enable, strobe = ["0 0"], ["0 0"]
    count = len(times(TIMING["lead"]))
    for index in range(count):
        enable += [f"{at(index, 0)} 0", f"{at(index, 0, EDGE)} {{vdd}}",
                   f"{at(index, 2)} {{vdd}}", f"{at(index, 2, EDGE)} 0"]
        strobe += [f"{at(index, 1)} 0", f"{at(index, 1, EDGE)} {{vdd}}",
                   f"{at(index, 3)} {{vdd}}", f"{at(index, 3, EDGE)} 0"]
    history = ["0 1.65"]
    for index in range(count - 1):
        history += [f"{at(index, 2, AHEAD)} 1.65", f"{at(index, 2, AHEAD + EDGE)} {{history}}",
                    f"{at(index + 1, 0, -AHEAD - EDGE)} {{history}}", f"{at(index + 1, 0, -AHEAD)} 1.65"]
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vinp", "INP", "GND", "PWL(" + " ".join(history) + ")"),
        ("Vcm", "CM", "GND", "1.65"),
        ("Vdn", "INN", "CM", "0"),
        ("Ven", "EN", "GND", "PWL(" + " ".join(enable) + ")"),
        ("Vst", "STROBE", "GND", "PWL(" + " ".join(strobe) + ")"),
    ]


def control(lead=TIMING["lead"]):
    cycles = times(lead)
    second = cycles[1]
    long_second = times(LONG_LEAD * lead)[1]
    lines = [
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save v(vdd) v(outp) v(outn) v(x1.mp) v(x1.mn)",
        "",
        f"* Settled ratio: master difference at the strobe for INP {SMALL * 1e3:g} mV above INN after INP sat at "
        f"{HISTORIES[0][1]} V, over the same with a static input and {LONG_LEAD} times the lead",
        f"alter vdn dc = -{SMALL:g}",
        f"tran 100p {ns(second[3] + EDGE)}",
        "let master = v(x1.mp) - v(x1.mn)",
        f"meas tran after_history find master at={ns(second[1])}",
        "set after_history = \"$&after_history\"",
        "destroy all",
        "alterparam history=1.65",
        f"alterparam lead={LONG_LEAD * lead:g}",
        "reset",
        "option reltol=1e-4",
        f"alter vdn dc = -{SMALL:g}",
        f"tran 100p {ns(long_second[3] + EDGE)}",
        "let master = v(x1.mp) - v(x1.mn)",
        f"meas tran static find master at={ns(long_second[1])}",
        "let settled = $after_history / static",
        "echo \"settled = $&settled\"",
        "destroy all",
    ]
    for figure, level in HISTORIES:
        lines += [
            "",
            f"alterparam history={level:g}",
            f"alterparam lead={lead:g}",
            "reset",
            "option reltol=1e-4",
            *benchwriter.search(f"memory at {level:g} V", figure, cycles, STEPS, SPAN),
        ]
    return "\n".join(lines + [".endc"])


def parts(lead=TIMING["lead"]):
    return sources(), control(lead)


def schematic():
    return benchwriter.schematic("memory_tb.py", sources(), control(),
                                 f"vdd=3.3 lead={TIMING['lead']:g} history={HISTORIES[0][1]:g}")


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"memory_tb: wrote {OUTPUT.relative_to(HERE.parent)} with a lead of {TIMING['lead'] * 1e9:g} ns")
