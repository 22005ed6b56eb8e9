"""Offset and memory benches"""

import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from benchtools import (
    BENCHES, CASES, CELLS, ROOT, BenchError, circuit_lines, comparator_deck, run_deck, subckt_block,
)
from pretrack import sizes
from pretrack.corners import corner, header

sys.path.insert(0, str(ROOT / "xschem"))
import benchwriter  # noqa: E402
import memory_tb  # noqa: E402
import offset_tb  # noqa: E402

RESOLUTION_MV = 2 * offset_tb.SPAN / 2 ** offset_tb.STEPS * 1e3
SAMPLES = 40
STAND_IN = CASES / "comparator_stand_in.spice"


def simulate(folder, cell, body, corner_name="tt_27", seed=None):
    """One ngspice run of a bench body on the given comparator text; returns the log."""
    deck = comparator_deck(body, header(corner(corner_name), seed=seed))
    return run_deck(folder, deck, [("comparator.spice", cell)])


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one {name} line, found {len(found)}")
    return float(found[0])


def offset_body():
    return benchwriter.deck(*offset_tb.parts())


def planted(offset_mv):
    """The schematic comparator behind a source that adds offset_mv to INP."""
    cell = (CELLS / "comparator.spice").read_text()
    cell = re.sub(r"^\.subckt comparator ", ".subckt comparator_unplanted ", cell, count=1, flags=re.M)
    wrapper = "\n".join([
        ".subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN",
        f"Vplant INP INP_SHIFTED {offset_mv * 1e-3:g}",
        "x1 VDD VSS INP_SHIFTED INN EN STROBE OUTP OUTN comparator_unplanted",
        ".ends",
    ])
    return cell + wrapper + "\n"


def stand_in(offset_mv, outputs="decide"):
    """A behavioural comparator: it decides INP - INN against the planted offset, stays high, or holds its
    outputs equal."""
    above = f"v(inp) - v(inn) > {offset_mv * 1e-3:g}"
    high, low = {
        "decide": (f"({above}) ? v(vdd) : 0", f"({above}) ? 0 : v(vdd)"),
        "high": ("v(vdd)", "0"),
        "equal": ("v(vdd) / 2", "v(vdd) / 2"),
    }[outputs]
    return STAND_IN.read_text().replace("@OUTP@", high).replace("@OUTN@", low)


# Decks

@pytest.mark.parametrize("bench, writer", [("offset", offset_tb), ("memory", memory_tb)])
def test_schematic_is_the_writers_output(bench, writer):
    print(f"{bench}_tb: comparing with a fresh write")
    assert (ROOT / "xschem" / f"{bench}_tb.sch").read_text() == writer.schematic()


@pytest.mark.parametrize("bench", ["offset", "memory"])
def test_bench_carries_the_comparator_schematic(bench):
    ours = circuit_lines(subckt_block((BENCHES / f"{bench}.spice").read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


def test_resolution():
    print(f"search resolution {RESOLUTION_MV:g} mV")
    assert RESOLUTION_MV == pytest.approx(0.05)


def test_decision_cycle_is_the_product_timing():
    times = offset_tb.cycles()
    assert len(times) == 1 + offset_tb.STEPS
    (rise, strobe, fall, release), (next_rise, _, _, _) = times[:2]
    assert all(later[0] - earlier[0] == pytest.approx(next_rise - rise) for earlier, later in zip(times, times[1:]))
    assert strobe - rise == pytest.approx(sizes.TIMING["lead"])
    assert fall - strobe == pytest.approx(sizes.TIMING["hold"])
    assert release - fall == pytest.approx(sizes.TIMING["release"])
    assert next_rise - release == pytest.approx(sizes.TIMING["idle"] + benchwriter.EDGE)


def test_sample_is_ten_cycles(tmp_path):
    sources, control = offset_tb.parts()
    timing = {name: value for name, _, _, value in sources}
    enables = timing["Ven"].count("{vdd}") // 2
    strobes = timing["Vst"].count("{vdd}") // 2
    end = float(re.search(r"^tran 100p (\S+)n$", control, re.M).group(1)) * 1e-9
    last = offset_tb.cycles()[-1][3] + benchwriter.EDGE
    decisions = len(re.findall(r"^high_p\s+=", simulate(tmp_path / "count", stand_in(0.3), offset_body()), re.M))
    print(f"{enables} EN pulses, {strobes} strobes, transient to {end * 1e9:g} ns, {decisions} decisions read")
    assert enables == strobes == 10
    assert end == pytest.approx(last)
    assert decisions + 1 == 10


# Search with a planted offset

@pytest.mark.parametrize("plant", [1.0, -1.0])
def test_planted_offset_on_the_schematic(tmp_path, plant):
    log = simulate(tmp_path / "plant", planted(plant), offset_body())
    found = figure(log, "offset_mv")
    print(f"planted {plant:+g} mV, read {found:+.3f} mV")
    assert abs(found - plant) <= RESOLUTION_MV


@pytest.mark.parametrize("plant", [0.0, 0.06, -0.06, 7.3, -7.3])
def test_planted_offset_on_a_stand_in(tmp_path, plant):
    found = figure(simulate(tmp_path / "stand_in", stand_in(plant), offset_body()), "offset_mv")
    print(f"stand-in {plant:+g} mV, read {found:+.4f} mV")
    assert abs(found - plant) <= RESOLUTION_MV / 2 + 1e-9


def test_offset_just_past_the_resolution_is_told_from_none(tmp_path):
    none = figure(simulate(tmp_path / "none", stand_in(0.0), offset_body()), "offset_mv")
    past = figure(simulate(tmp_path / "past", stand_in(0.06), offset_body()), "offset_mv")
    print(f"0 mV reads {none:+.4f} mV, 0.06 mV reads {past:+.4f} mV")
    assert past > none


@pytest.mark.parametrize("plant", [12.72, -12.72])
def test_offset_in_the_last_step_inside_the_span(tmp_path, plant):
    found = figure(simulate(tmp_path / "inside", stand_in(plant), offset_body()), "offset_mv")
    print(f"stand-in {plant:+g} mV, read {found:+.4f} mV")
    assert abs(found - plant) <= RESOLUTION_MV / 2 + 1e-9


# The step at each end of the span is never bracketed by two decisions, so an offset there voids the run
@pytest.mark.parametrize("plant", [15.0, -15.0, 12.78, -12.78])
def test_offset_outside_the_span_fails(tmp_path, plant):
    log = simulate(tmp_path / "outside", stand_in(plant), offset_body())
    print([line for line in log.splitlines() if line.startswith("offset")][-1])
    assert "does not flip" in log
    assert not re.search(r"^offset_mv = ", log, re.M)


@pytest.mark.parametrize("outputs", ["high", "equal"])
def test_comparator_that_never_flips_fails(tmp_path, outputs):
    log = simulate(tmp_path / outputs, stand_in(0.0, outputs), offset_body())
    print([line for line in log.splitlines() if line.startswith("offset")][-1])
    assert not re.search(r"^offset_mv = ", log, re.M)


def memory_body():
    sources, control = memory_tb.parts()
    return benchwriter.deck(sources, control, f"lead={sizes.TIMING['lead']:g} history=2.5")


def memory_stand_in(offset_mv, outputs="decide"):
    """The stand-in with master nodes of its own, held 1 mV apart, for the settled figure."""
    master = "Vmp MP VSS 1.651\nVmn MN VSS 1.65\n.ends"
    return re.sub(r"^\.ends\b.*$", lambda _: master, stand_in(offset_mv, outputs), count=1, flags=re.M)


@pytest.mark.parametrize("plant", [7.3, -7.3])
def test_memory_search_on_a_stand_in(tmp_path, plant):
    log = simulate(tmp_path / "memory", memory_stand_in(plant), memory_body())
    found = [figure(log, name) for name in ("offset_mv", "offset_33_mv")]
    print(f"memory stand-in {plant:+g} mV, read {found[0]:+.4f} and {found[1]:+.4f} mV")
    assert all(abs(value - plant) <= RESOLUTION_MV / 2 + 1e-9 for value in found)


@pytest.mark.parametrize("plant, outputs", [(15.0, "decide"), (-15.0, "decide"), (0.0, "equal")])
def test_memory_search_that_cannot_decide_prints_nothing(tmp_path, plant, outputs):
    log = simulate(tmp_path / "memory", memory_stand_in(plant, outputs), memory_body())
    print([line for line in log.splitlines() if line.startswith("memory at")][-2:])
    assert not re.search(r"^offset(_33)?_mv = ", log, re.M)


# Sizing against the Monte Carlo and the nominal run

def test_hand_sigma_against_a_monte_carlo(tmp_path, hand):
    hand = hand["tt_27"]
    cell = (CELLS / "comparator.spice").read_text()
    body = offset_body()

    def sample(seed):
        return figure(simulate(tmp_path / f"seed{seed}", cell, body, seed=seed), "offset_mv")

    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        offsets = list(pool.map(sample, range(1, SAMPLES + 1)))
    sigma = statistics.stdev(offsets)
    mean = statistics.mean(offsets)
    ratio = sigma / hand["offset_sigma_mv"]
    print(f"{SAMPLES} samples at tt_27: sigma {sigma:.3f} mV, mean {mean:+.3f} mV; hand sigma "
          f"{hand['offset_sigma_mv']:.3f} mV, ratio {ratio:.3f}")
    assert 0.6 <= ratio <= 1.6


def test_systematic_offset_against_the_nominal_run(tmp_path):
    # The schematic is symmetric, so the hand systematic term is zero
    found = figure(simulate(tmp_path / "nominal", (CELLS / "comparator.spice").read_text(), offset_body()),
                   "offset_mv")
    print(f"nominal offset at tt_27 {found:+.3f} mV")
    assert abs(found) <= RESOLUTION_MV


# Memory case at the hand lead and at half of it

@pytest.mark.parametrize("lead, settles", [(sizes.TIMING["lead"], True), (sizes.TIMING["lead"] / 2, False)])
def test_memory_case_at_the_lead(tmp_path, lead, settles):
    sources, control = memory_tb.parts(lead)
    body = benchwriter.deck(sources, control, f"lead={lead:g} history=2.5")
    log = simulate(tmp_path / "memory", (CELLS / "comparator.spice").read_text(), body, "ss_m40")
    settled, offset = figure(log, "settled"), figure(log, "offset_mv")
    print(f"lead {lead * 1e9:g} ns at ss_m40: settled {settled:.4f}, offset after 2.5 V {offset:+.3f} mV")
    assert (settled >= 0.95) == settles
    if settles:
        assert abs(offset) <= RESOLUTION_MV
