"""Energy bench"""

import re
import sys

import numpy as np
import pytest

from benchtools import (BENCHES, CASES, CELLS, ROOT, BenchError, bench_deck, circuit_lines, comparator_deck,
                        figure_from, once, run_bench, run_deck, subckt_block)
from pretrack.corners import corner, header
from pretrack.sizes import TIMING

sys.path.insert(0, str(ROOT / "xschem"))
import benchwriter  # noqa: E402
import energy_tb  # noqa: E402

DECK = BENCHES / "energy.spice"
VDD = 3.3


def on_stand_in(folder, case, **values):
    """The committed bench deck with its comparator replaced by a stand-in of tests/cases."""
    path = CASES / case
    definitions = "\n".join([
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f".include {path.name}",
    ])
    deck = bench_deck(DECK.read_text(), "comparator", definitions)
    print(f"energy bench: {case} with " + ", ".join(f"{name}={value}" for name, value in values.items()))
    return run_bench(folder, "energy", "energy_pj", deck, [(path.name, path.read_text())])


def on_schematic(session_folder, repeat=False):
    """Log of the writer's bench on the schematic at tt_27, once for the session, with the counted decision
    flipping or, with repeat, repeating the one before."""
    name = "energy_repeat_tt_27" if repeat else "energy_flip_tt_27"

    def run(folder):
        print(f"energy bench: {'repeated' if repeat else 'flipping'} decision on the schematic at tt_27")
        deck = comparator_deck(benchwriter.deck(*energy_tb.parts(repeat)), header(corner("tt_27")))
        return run_deck(folder, deck, [("comparator.spice", (CELLS / "comparator.spice").read_text())])
    return once(session_folder, name, run)


def decisions(log):
    """The decision before and after the counted strobe as +-1, from OUTP - OUTN; BenchError when the outputs
    are not a full swing apart."""
    found = []
    for name in ("decision_before_v", "decision_after_v"):
        difference = figure_from(log, name)
        if abs(difference) < VDD / 2:
            raise BenchError(f"{name} = {difference:g} V, no decision")
        found.append(1 if difference > 0 else -1)
    print(f"energy bench: decision {found[0]:+d} before the counted strobe, {found[1]:+d} after it")
    return tuple(found)


def check_flip(log):
    before, after = decisions(log)
    if before == after:
        raise BenchError(f"the counted decision repeats the one before ({before:+d})")


def source_waveform(deck, name):
    """(times, values) of a DC or PWL source line of the deck."""
    match = re.search(rf"^{name} \S+ \S+ (.*)$", deck, re.M)
    if not match:
        raise BenchError(f"no {name} line in the deck")
    value = match.group(1).strip()
    points = re.fullmatch(r"PWL\((.*)\)", value)
    if not points:
        return np.array([0.0]), np.array([float(value)])
    words = points.group(1).split()
    times = [float(word.removesuffix("n")) * 1e-9 for word in words[0::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


# Decks

def test_schematic_is_the_writers_output():
    print("energy_tb: comparing xschem/energy_tb.sch with a fresh write")
    assert (ROOT / "xschem" / "energy_tb.sch").read_text() == energy_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block(DECK.read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


def test_bench_carries_the_writers_sources_and_control():
    sources, control = energy_tb.parts()
    written = [f"{name} {plus} {minus} {value}" for name, plus, minus, value in sources]
    deck = circuit_lines(DECK.read_text())
    missing = [line for line in circuit_lines("\n".join(written) + "\n" + control) if line not in deck]
    print(f"energy bench: {len(missing)} lines of the writer missing from {DECK.name}")
    assert not missing


def test_counted_period_is_one_period_from_before_en():
    rise, strobe, fall, release = energy_tb.cycles()[1]
    start, end = energy_tb.window()
    print(f"EN {rise * 1e9:g} to {fall * 1e9:g} ns, STROBE {strobe * 1e9:g} to {release * 1e9:g} ns, "
          f"counted {start * 1e9:g} to {end * 1e9:g} ns")
    expected = (105e-9, 105e-9 + TIMING["lead"], 105e-9 + TIMING["lead"] + TIMING["hold"],
                105e-9 + TIMING["lead"] + 50e-9)
    assert (rise, strobe, fall, release) == pytest.approx(expected, abs=1e-15)
    assert (start, end) == pytest.approx((104e-9, 204e-9), abs=1e-15)
    assert re.search(r"^meas tran charge integ i\(vdd\) from=104\.000n to=204\.000n$", DECK.read_text(), re.M)


# Input step and the decision that it flips

def test_input_steps_while_en_is_low():
    deck = DECK.read_text()
    (inp_times, inp), (inn_times, inn) = (source_waveform(deck, name) for name in ("Vinp", "Vinn"))
    times = np.union1d(inp_times, inn_times)
    inp, inn = np.interp(times, inp_times, inp), np.interp(times, inn_times, inn)
    common, difference = (inp + inn) / 2, inp - inn
    first, counted = energy_tb.cycles()
    last_low = times[difference < 0].max()
    first_high = times[difference > 0].min()
    print(f"INP - INN {difference.min() * 1e3:+.3f} to {difference.max() * 1e3:+.3f} mV, common mode "
          f"{common.min():.6f} to {common.max():.6f} V, step from {last_low * 1e9:g} to {first_high * 1e9:g} ns, "
          f"EN low from {(first[2] + benchwriter.EDGE) * 1e9:g} to {counted[0] * 1e9:g} ns")
    assert common == pytest.approx(1.65, abs=1e-9)
    assert np.interp(first[1], times, difference) == pytest.approx(-1e-3, abs=1e-9)
    assert np.interp(counted[1], times, difference) == pytest.approx(1e-3, abs=1e-9)

    # At least 10 ns for the input stage to settle before EN rises
    assert first[2] + benchwriter.EDGE < last_low < first_high <= counted[0] - 10e-9


def test_repeated_variant_keeps_the_input():
    sources = {name: value for name, _, _, value in energy_tb.sources(repeat=True)}
    print(f"repeated decision: Vinp {sources['Vinp']}, Vinn {sources['Vinn']}")
    assert (sources["Vinp"], sources["Vinn"]) == ("1.6505", "1.6495")


def test_counted_decision_flips(session_folder):
    check_flip(on_schematic(session_folder))


def test_flip_check_fails_on_a_repeated_decision(session_folder):
    log = on_schematic(session_folder, repeat=True)
    assert decisions(log) == (1, 1)
    with pytest.raises(BenchError, match="repeats"):
        check_flip(log)


def test_flip_spends_more_than_a_repeat(session_folder):
    flip, repeat = (figure_from(on_schematic(session_folder, repeat), "energy_pj") for repeat in (False, True))
    print(f"tt_27: flipping decision {flip:.4f} pJ, repeated decision {repeat:.4f} pJ, "
          f"difference {flip - repeat:+.4f} pJ")
    assert flip > repeat


# Figures against a hand calculation

@pytest.mark.parametrize("capacitance", [1e-12, 2e-12])
def test_capacitor_charged_from_vdd(tmp_path, capacitance):
    found = on_stand_in(tmp_path / "capacitor", "energy_capacitor.spice", cload=f"{capacitance:g}")
    hand = capacitance * VDD ** 2 * 1e12
    print(f"{capacitance * 1e12:g} pF: read {found:.4f} pJ, C VDD^2 {hand:.4f} pJ")
    assert found == pytest.approx(hand, rel=0.02)


def test_current_while_en_is_high(tmp_path):
    current = 50e-6
    found = on_stand_in(tmp_path / "dc", "energy_dc_load.spice", iload=f"{current:g}")

    # The load follows EN, so its charge is the current times EN from the start of its rise to the start of its fall
    hand = VDD * current * (TIMING["lead"] + TIMING["hold"]) * 1e12
    print(f"{current * 1e6:g} uA while EN is high: read {found:.4f} pJ, hand {hand:.4f} pJ")
    assert found == pytest.approx(hand, rel=0.02)


def test_en_and_strobe_energy_is_not_counted(tmp_path):
    found = on_stand_in(tmp_path / "inputs", "energy_input_load.spice", cload="1p")
    print(f"1 pF on EN and on STROBE: read {found:.4g} pJ")
    assert abs(found) < 0.01


# Missing figures

@pytest.mark.parametrize("log", [
    "supply = 3.3\n",
    "energy_pj = 4.09\nenergy_pj = 4.09\n",
    "energy_pj = \n",
    "energy_pj = nan\n",
    "Error: measure charge failed\nenergy_pj = 4.09\n",
], ids=["none", "two", "empty", "nan", "error"])
def test_reader_refuses_a_bad_log(log):
    print(f"energy bench: refusing {log!r}")
    with pytest.raises(BenchError):
        figure_from(log, "energy_pj")


def test_run_that_ends_before_the_period_gives_no_figure(tmp_path):
    path = CASES / "energy_capacitor.spice"
    short = DECK.read_text().replace("tran 100p 205.000n", "tran 100p 150.000n")
    assert short != DECK.read_text()
    deck = bench_deck(short, "comparator", f".param cload=1p\n.include {path.name}")
    print("energy bench: the run stops at 150 ns, inside the counted period")
    with pytest.raises(BenchError, match="expected one energy_pj line, found 0"):
        run_bench(tmp_path / "short", "energy", "energy_pj", deck, [(path.name, path.read_text())])
