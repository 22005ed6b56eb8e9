"""Fine offset testbench writer"""

import benchwriter
import offset_tb
from benchwriter import HERE

OUTPUT = HERE / "offset_fine_tb.sch"
STEPS = 16
SPAN = offset_tb.SPAN
# Read 3.9 ns after EN falls, long after STROBE, so that a slow slave latch still counts. The input then
# moves 1.1 ns before EN rises again.
LATE = 3.9e-9


def parts():
    return offset_tb.parts(STEPS, LATE)


def schematic():
    sources, control = parts()
    return benchwriter.schematic("offset_fine_tb.py", sources, control)


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    resolution = 2 * SPAN / 2 ** STEPS
    print(f"offset_fine_tb: wrote {OUTPUT.relative_to(HERE.parent)}, {STEPS} halvings to {resolution * 1e6:.2f} uV")
