"""Fine offset bench"""

import re
import sys

import pytest

from benchtools import BENCHES, CELLS, ROOT, circuit_lines, subckt_block
from pretrack import sizes
from test_offset_bench import figure, simulate, stand_in

sys.path.insert(0, str(ROOT / "xschem"))
import benchwriter  # noqa: E402
import offset_fine_tb  # noqa: E402
import offset_tb  # noqa: E402

RESOLUTION_MV = 2 * offset_fine_tb.SPAN / 2 ** offset_fine_tb.STEPS * 1e3


def body():
    return benchwriter.deck(*offset_fine_tb.parts())


# Deck

def test_schematic_is_the_writers_output():
    print("offset_fine_tb: comparing with a fresh write")
    assert (ROOT / "xschem" / "offset_fine_tb.sch").read_text() == offset_fine_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block((BENCHES / "offset_fine.spice").read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours == cell


def test_resolution_is_0p4_uv():
    print(f"fine search resolution {RESOLUTION_MV * 1e3:.3f} uV")
    assert RESOLUTION_MV * 1e3 <= 0.4
    assert RESOLUTION_MV * 1e3 > 0.2


def test_decision_is_read_after_strobe_falls_and_before_en_rises():
    times = offset_tb.cycles(count=offset_fine_tb.STEPS + 1)
    _, control = offset_fine_tb.parts()
    decide = float(re.search(r"let decide_at = (\S+)n \+ cycle", control).group(1)) * 1e-9
    pause = float(re.search(r"let pause_at = (\S+)n \+ cycle", control).group(1)) * 1e-9
    rise, strobe, fall, release = times[0]
    print(f"EN falls at {fall * 1e9:g} ns, read at {decide * 1e9:g} ns, input moves at {pause * 1e9:g} ns")
    assert decide == pytest.approx(fall + offset_fine_tb.LATE)
    assert decide > release
    assert decide < pause < times[1][0] - 1e-9
    assert f"repeat {offset_fine_tb.STEPS}" in control


def test_regular_bench_reads_at_en_fall():
    _, control = offset_tb.parts()
    decide = float(re.search(r"let decide_at = (\S+)n \+ cycle", control).group(1)) * 1e-9
    assert decide == pytest.approx(offset_tb.cycles()[0][2])
    assert sizes.TIMING["release"] < offset_fine_tb.LATE


# Search on a stand-in

@pytest.mark.parametrize("plant", [0.0, 0.1234, -0.0071, 7.3])
def test_planted_offset_to_the_resolution(tmp_path, plant):
    found = figure(simulate(tmp_path / "fine", stand_in(plant), body()), "offset_mv")
    print(f"stand-in {plant:+g} mV, read {found:+.6f} mV")

    # ngspice prints six significant digits, 0.01 uV at 7 mV, and 7.3 mV lies on a step of the search
    assert abs(found - plant) <= RESOLUTION_MV / 2 + 1e-5


def test_offset_one_step_apart_is_told_apart(tmp_path):
    low = figure(simulate(tmp_path / "low", stand_in(0.1), body()), "offset_mv")
    high = figure(simulate(tmp_path / "high", stand_in(0.1 + RESOLUTION_MV * 1.5), body()), "offset_mv")
    print(f"0.1 mV reads {low:+.6f} mV, 1.5 steps more reads {high:+.6f} mV")
    assert high > low


@pytest.mark.parametrize("outputs", ["high", "equal"])
def test_comparator_that_never_flips_prints_nothing(tmp_path, outputs):
    log = simulate(tmp_path / outputs, stand_in(0.0, outputs), body())
    assert not re.search(r"^offset_mv = ", log, re.M)


def test_every_decision_has_its_strobe():
    sources, _ = offset_fine_tb.parts()
    timing = {name: value for name, _, _, value in sources}
    rises = timing["Vst"].count("{vdd}") // 2
    enables = timing["Ven"].count("{vdd}") // 2
    print(f"{enables} EN pulses and {rises} strobes for {offset_fine_tb.STEPS + 1} cycles")
    assert rises == enables == offset_fine_tb.STEPS + 1
