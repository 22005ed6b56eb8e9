"""Input common-mode bench"""

import re
import sys

import pytest

from benchtools import (BENCHES, CASES, CELLS, ROOT, BenchError, bench_deck, circuit_lines, figure_from,
                        run_deck, subckt_block)
from pretrack.corners import corner, header

sys.path.insert(0, str(ROOT / "xschem"))
import benchwriter  # noqa: E402
import icmr_tb  # noqa: E402
import offset_tb  # noqa: E402

DECK = BENCHES / "icmr.spice"
STAND_IN = CASES / "icmr_stand_in.spice"
LOW, HIGH = icmr_tb.RAILS
MIDDLE = icmr_tb.MIDDLE
STEP = (MIDDLE - LOW) / 2 ** icmr_tb.HALVINGS
FIGURES = ("vcm_low_v", "vcm_high_v")

# ngspice keeps six digits of each middle, so the hand bisection can differ by a few of the last
ROUNDING = 3e-5

# Outputs of the stand-in outside its window
OUTSIDE = {
    "high": ("v(vdd)", "0"),
    "equal": ("v(vdd)", "v(vdd)"),
    "undriven": ("0", "0"),
    "near": ("v(inp) > v(inn) ? 0.725 * v(vdd) : 0.275 * v(vdd)",
             "v(inp) > v(inn) ? 0.275 * v(vdd) : 0.725 * v(vdd)"),
    "far": ("v(inp) > v(inn) ? 0.775 * v(vdd) : 0.225 * v(vdd)",
            "v(inp) > v(inn) ? 0.225 * v(vdd) : 0.775 * v(vdd)"),
}


def stand_in(low, high, outside="high"):
    plus, minus = OUTSIDE[outside]
    text = STAND_IN.read_text()
    for key, value in (("@LOW@", f"{low:.9g}"), ("@HIGH@", f"{high:.9g}"), ("@OUTSIDE_P@", plus),
                       ("@OUTSIDE_N@", minus)):
        text = text.replace(key, value)
    return text


def run(folder, deck, includes=()):
    """One ngspice run in batch on one thread; returns the log."""
    return run_deck(folder, deck, includes)


def on_stand_in(folder, low, high, outside="high"):
    """The committed deck with the stand-in in place of the comparator."""
    print(f"icmr: stand-in with the window {low:g} to {high:g} V, {outside} outside")
    deck = bench_deck(DECK.read_text(), "comparator", ".include stand_in.spice")
    return run(folder, deck, [("stand_in.spice", stand_in(low, high, outside))])


def figures(log):
    found = tuple(figure_from(log, name) for name in FIGURES)
    print(f"icmr: read {found[0]:g} and {found[1]:g} V")
    return found


def printed(log):
    return [line for line in log.splitlines() if line.split(" ", 1)[0] in FIGURES]


def bisected(low, high, rail):
    """Hand bisection of the bench towards one rail, with the six digits that ngspice keeps of each middle."""
    def inside(level):
        return low <= level <= high

    if inside(rail):
        return rail
    good, bad = MIDDLE, rail
    for _ in range(icmr_tb.HALVINGS):
        middle = float(f"{(good + bad) / 2:.6g}")
        if inside(middle):
            good = middle
        else:
            bad = middle
    return good


# Decks

def test_schematic_is_the_writers_output():
    print("icmr_tb: comparing xschem/icmr_tb.sch with a fresh write")
    assert (ROOT / "xschem" / "icmr_tb.sch").read_text() == icmr_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block(DECK.read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


def test_decisions_use_the_offset_bench_timing():
    times = offset_tb.cycles(icmr_tb.CYCLES)
    sources, control = icmr_tb.parts()
    assert [source for source in sources if source[0] in ("Ven", "Vst")] == benchwriter.timing_sources(times)
    period = benchwriter.ns(times[1][0] - times[0][0])
    reads = set(re.findall(r"find v\(\w+\) at=(\S+)", control))
    decide = set(re.findall(r"let decide_at = (\S+) \+ cycle \* (\S+)$", control, re.M))
    print(f"icmr: outputs read at {reads}, decide_at {decide}, EN falls at {benchwriter.ns(times[0][2])}")
    assert reads == {"$&decide_at"}
    assert decide == {(benchwriter.ns(times[0][2]), period)}


def test_common_mode_has_a_source_of_its_own():
    sources = {name: (plus, minus, value) for name, plus, minus, value in icmr_tb.parts()[0]}
    assert sources["Vcm"] == ("CM", "GND", "1.65")
    assert sources["Vdp"] == ("INP", "CM", "0.005")
    assert sources["Vdn"] == ("INN", "CM", "-0.005")


def test_resolution_is_the_fewest_halvings_within_25_mv():
    print(f"icmr: {icmr_tb.HALVINGS} halvings, step {STEP * 1e3:.2f} mV")
    assert STEP <= 0.013
    assert (HIGH - MIDDLE) / 2 ** icmr_tb.HALVINGS <= 0.013
    assert 2 * STEP > 0.025


def test_no_measure_can_miss():
    # The transient has a cycle for the warm-up and three for each level of the longest search, a warm-up and a
    # decision of each sign, so every measure reads a point inside it and the bench needs no may_fail list. The
    # planted window from 0.3 to 1.9 V runs that longest search.
    times = offset_tb.cycles(icmr_tb.CYCLES)
    control = icmr_tb.parts()[1]
    stop = [value for value in re.findall(r"^\s*tran \S+ (\S+)$", control, re.M)]
    levels = 1 + 2 * (1 + icmr_tb.HALVINGS)
    print(f"icmr: {levels} levels at most, {icmr_tb.CYCLES} cycles, transient to {stop}")
    assert icmr_tb.CYCLES == 1 + 3 * levels
    assert stop == [benchwriter.ns(benchwriter.pause(times, icmr_tb.CYCLES - 1))]
    assert not re.search(r"^\s*meas .*\b(when|trig|targ)\b", control, re.M)


# Planted windows on the stand-in

@pytest.mark.parametrize("low, high", [(1.2, 2.9), (0.0, 2.0), (1.0, 3.3), (0.3, 1.9), (0.0, 3.3)])
def test_planted_window(tmp_path, low, high):
    found_low, found_high = figures(on_stand_in(tmp_path, low, high))
    hand = bisected(low, high, LOW), bisected(low, high, HIGH)
    print(f"icmr: window {low:g} to {high:g} V, hand {hand[0]:g} and {hand[1]:g} V")
    assert found_low == pytest.approx(hand[0], abs=ROUNDING)
    assert found_high == pytest.approx(hand[1], abs=ROUNDING)
    assert 0 <= found_low - low <= 0.013
    assert 0 <= high - found_high <= 0.013


def low_grid(index):
    return LOW + (MIDDLE - LOW) * index / 2 ** icmr_tb.HALVINGS


def high_grid(index):
    return MIDDLE + (HIGH - MIDDLE) * index / 2 ** icmr_tb.HALVINGS


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_low_edge_just_inside_a_step(tmp_path, shift):
    level = low_grid(93)
    found, _ = figures(on_stand_in(tmp_path, level + shift, 2.9))
    expected = level + STEP if shift > 0 else level
    print(f"icmr: low edge {level + shift:.6f} V, expected {expected:.6f} V")
    assert found == pytest.approx(expected, abs=ROUNDING)


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_high_edge_just_inside_a_step(tmp_path, shift):
    level = high_grid(97)
    _, found = figures(on_stand_in(tmp_path, 1.2, level + shift))
    expected = level if shift > 0 else level - STEP
    print(f"icmr: high edge {level + shift:.6f} V, expected {expected:.6f} V")
    assert found == pytest.approx(expected, abs=ROUNDING)


@pytest.mark.parametrize("outside", ["equal", "near"])
def test_outputs_too_close_are_not_correct(tmp_path, outside):
    found = figures(on_stand_in(tmp_path, 1.2, 2.9, outside))
    assert found == pytest.approx((bisected(1.2, 2.9, LOW), bisected(1.2, 2.9, HIGH)), abs=ROUNDING)


def test_outputs_past_half_the_supply_are_correct(tmp_path):
    assert figures(on_stand_in(tmp_path, 1.2, 2.9, "far")) == (LOW, HIGH)


@pytest.mark.parametrize("low, high, outside", [
    (1.8, 3.0, "high"),
    (0.2, 1.5, "high"),
    (1.0, 0.0, "equal"),
    (1.0, 0.0, "undriven"),
])
def test_failure_at_the_middle_prints_neither_figure(tmp_path, low, high, outside):
    log = on_stand_in(tmp_path, low, high, outside)
    print(f"icmr: {[line for line in log.splitlines() if line.startswith('icmr:')]}")
    assert "1.65 V is not decided correctly" in log
    assert printed(log) == []


def test_swapped_sense_prints_neither_figure(tmp_path):
    text = stand_in(0.0, 3.3).replace("v(inp) > v(inn)", "v(inp) < v(inn)")
    deck = bench_deck(DECK.read_text(), "comparator", ".include stand_in.spice")
    log = run(tmp_path, deck, [("stand_in.spice", text)])
    assert "1.65 V is not decided correctly" in log
    assert printed(log) == []


def test_bench_without_a_comparator_fails(tmp_path):
    deck = bench_deck(DECK.read_text(), "comparator", "* no comparator")
    with pytest.raises(BenchError):
        run(tmp_path, deck)


# The schematic at tt_27 against direct transients

def direct_deck(cases):
    """Plain transients of two decisions for each (common mode, warm-up input, input), with OUTP - OUTN and the
    supply printed when EN falls in the decision that counts."""
    times = offset_tb.cycles(2)
    change = (times[0][3] + benchwriter.EDGE + times[1][0]) / 2
    half = "PWL(0 {{{sign}warm/2}} {at} {{{sign}warm/2}} {later} {{{sign}count/2}})"
    lines = [
        "* direct decisions",
        header(corner("tt_27")),
        f".include {CELLS / 'comparator.spice'}",
        ".param vcm=1.65 warm=0.01 count=0.01",
        "x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Vcm CM 0 {vcm}",
        "Vdp INP CM " + half.format(sign="", at=benchwriter.ns(change), later=benchwriter.ns(change + 1e-10)),
        "Vdn INN CM " + half.format(sign="-", at=benchwriter.ns(change), later=benchwriter.ns(change + 1e-10)),
        *[f"{name} {plus} 0 {value}" for name, plus, _, value in benchwriter.timing_sources(times)],
        ".control",
        "set num_threads=1",
        "save v(vdd) v(outp) v(outn)",
    ]

    # Reset brings back the default reltol of 1e-3, which turns decisions near the low edge, so set it after each
    for index, (level, warm, count) in enumerate(cases):
        lines += [
            f"alterparam vcm={level:.9g}",
            f"alterparam warm={warm:g}",
            f"alterparam count={count:g}",
            "reset",
            "option reltol=1e-4",
            f"tran 100p {benchwriter.ns(times[1][3] + benchwriter.EDGE)}",
            "let difference = v(outp) - v(outn)",
            f"meas tran apart find difference at={benchwriter.ns(times[1][2])}",
            f"meas tran supply find v(vdd) at={benchwriter.ns(times[1][2])}",
            f'echo "direct {index} $&apart $&supply"',
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def direct(folder, cases):
    log = run(folder, direct_deck(cases))
    found = {int(index): (float(apart), float(supply))
             for index, apart, supply in re.findall(r"^direct (\d+) (\S+) (\S+)$", log, re.M)}
    if sorted(found) != list(range(len(cases))):
        raise BenchError(f"expected {len(cases)} direct decisions, found {sorted(found)}")
    verdicts = []
    for index, (level, warm, count) in enumerate(cases):
        apart, supply = found[index]
        correct = (1 if count > 0 else -1) * apart > supply / 2
        print(f"icmr: {level:.6f} V, warm-up {warm * 1e3:+g} mV, input {count * 1e3:+g} mV: OUTP - OUTN "
              f"{apart:+.3f} V, {'correct' if correct else 'not correct'}")
        verdicts.append(correct)
    return verdicts


def test_schematic_edges_against_direct_transients(tmp_path):
    deck = bench_deck(DECK.read_text(), "comparator", ".include comparator.spice")
    log = run(tmp_path / "bench", deck, [("comparator.spice", (CELLS / "comparator.spice").read_text())])
    low, high = figures(log)
    bracket = re.search(r"^icmr: vcm_low_v edge between (\S+) and (\S+) V$", log, re.M)
    assert bracket and float(bracket.group(2)) == low
    below = float(bracket.group(1))
    assert low - below == pytest.approx(STEP, abs=ROUNDING)

    # Check the edges with both signs, also after a warm-up of the other sign
    small = icmr_tb.INPUT
    cases = [(level, warm, count) for level in (low, high) for warm in (small, -small) for count in (small, -small)]
    cases += [(below, small, small), (below, -small, -small)]
    verdicts = direct(tmp_path / "direct", cases)
    assert all(verdicts[:8])
    assert not all(verdicts[8:])
