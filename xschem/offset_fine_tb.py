"""Fine offset testbench writer"""

import benchwriter
import offset_tb
from benchwriter import HERE

OUTPUT = HERE / "offset_fine_tb.sch"
STEPS = 16
SPAN = offset_tb.SPAN
# Read 1.1 ns after EN falls, once STROBE is low, so that a slow slave latch still counts
LATE = 1.1e-9


def parts():
    times = offset_tb.cycles(count=STEPS + 3)
    sources, _ = offset_tb.parts()
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save v(vdd) v(outp) v(outn)",
        "",
        *benchwriter.search("offset", "offset_mv", times, STEPS, SPAN, late=LATE),
        ".endc",
    ])
    return sources, control


def schematic():
    sources, control = parts()
    return benchwriter.schematic("offset_fine_tb.py", sources, control)


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    resolution = 2 * SPAN / 2 ** STEPS
    print(f"offset_fine_tb: wrote {OUTPUT.relative_to(HERE.parent)}, {STEPS} halvings to {resolution * 1e6:.2f} uV")
