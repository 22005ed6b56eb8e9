"""Regeneration testbench deck"""

import math
import re
import subprocess
import sys

import pytest

from benchtools import BENCHES, CELLS, ROOT, circuit_lines, subckt_block
from pretrack import sizes, sizing

sys.path.insert(0, str(ROOT / "xschem"))
import regen_tb  # noqa: E402

DECK = BENCHES / "regen.spice"


def test_schematic_is_the_writers_output():
    print("regen_tb: comparing xschem/regen_tb.sch with a fresh write")
    assert (ROOT / "xschem" / "regen_tb.sch").read_text() == regen_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block(DECK.read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


def test_first_decision_uses_the_product_lead():
    enable = re.search(r"^Ven EN GND PWL\((.*?)\)", DECK.read_text().replace("\n+", " "), re.M | re.S).group(1)
    strobe = re.search(r"^Vst STROBE GND PWL\((.*?)\)", DECK.read_text().replace("\n+", " "), re.M | re.S).group(1)
    times = lambda text: [float(word[:-1]) * 1e-9 for word in text.split()[::2]]
    rise, sample = times(enable)[2], times(strobe)[2]
    print(f"EN rises at {rise * 1e9:g} ns, STROBE at {sample * 1e9:g} ns")
    assert sample - rise == pytest.approx(sizes.TIMING["lead"], abs=1e-12)


def test_every_transient_holds_one_decision():
    # Tail settling and residue are the settling bench's, so the bench holds no pattern transient
    stop = regen_tb.cycle(sizes.TIMING["lead"])[3]
    ends = re.findall(r"^\s*tran 10p (\S+)n$", DECK.read_text(), re.M)
    print(f"{len(ends)} tran lines, ending at {', '.join(sorted(set(ends)))} ns")
    assert len(ends) == 3
    assert [float(end) * 1e-9 for end in ends] == pytest.approx([stop] * 3, abs=1e-12)
    assert not re.search(r"^V\w+ .*pattern", DECK.read_text(), re.M)


def test_window_covers_twice_the_tau_limit(hand):
    # Every point must reach 0.4 V before EN falls even for a 600 ps latch at the lowest hand gain
    results = hand
    gain = min(result["gain"] for result in results.values())
    needed = 2 * sizing.LIMITS["tau_ps"] * 1e-12 * math.log(0.4 / (gain * min(regen_tb.POINTS)))
    print(f"lowest hand gain {gain:.2f}: {needed * 1e9:.2f} ns needed, window {regen_tb.WINDOW * 1e9:g} ns")
    assert needed + sizing.HANDOVER < regen_tb.WINDOW


def test_bisection_reaches_the_resolution():
    assert 2 * regen_tb.RANGE / 2 ** regen_tb.BISECTION_STEPS <= 1e-7
    assert 2 * regen_tb.RANGE / 2 ** (regen_tb.BISECTION_STEPS - 1) > 1e-7
