"""Kickback bench and its figures"""

import sys

import pytest

from benchtools import BENCHES, CASES, CELLS, ROOT, circuit_lines, run_post, subckt_block
from pretrack import sizes
from pretrack.kickback import EDGES, INPUTS, KickbackError, measure, parse, worst
from test_offset_bench import simulate

sys.path.insert(0, str(ROOT / "xschem"))
import benchwriter  # noqa: E402
import kickback_tb  # noqa: E402

STAND_IN = CASES / "kickback_stand_in.spice"
CURRENT = 10e-6
# The pulse starts 0.5 ns after its edge, so that its 2.2 ns fit the STROBE-rising window of a 3.5 ns hold
DELAY = 0.5e-9
EXPECTED_V = kickback_tb.SOURCE_RESISTANCE * CURRENT

# Quiet log with 1 mV up and 0.5 mV down on every record
QUIET = {(edge, name): (-0.5e-3, 1e-3) for edge in EDGES for name in INPUTS}


def record(edge, name, low, high):
    return f"kick {edge} {name} {low:.6g} {high:.6g}"


def kick_log(changes=None, extra=(), drop=()):
    """A log of the eight records with the given (low, high) changes; drop leaves records out."""
    records = {**QUIET, **(changes or {})}
    lines = ["Circuit: * kickback bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "en_rise_inp_low     =  -5.000000e-04 at=  1.050000e-07"]
    lines += [record(*key, *value) for key, value in records.items() if key not in drop]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def run_module(*arguments, folder=None):
    return run_post("kickback", *arguments, folder=folder)


# Figures of synthetic logs

def test_quiet_log():
    figures = measure(kick_log())
    print(figures)
    assert figures["kick_mv"] == pytest.approx(1.0)
    for edge in EDGES:
        assert figures[f"kick_{edge}_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_worst_across_edges(first, second):
    log = kick_log({("en_rise", "inp"): (-0.5e-3, first), ("strobe_fall", "inn"): (-0.5e-3, second)})
    figures = measure(log)
    print(f"en_rise {first * 1e3:g} mV, strobe_fall {second * 1e3:g} mV: {figures}")
    assert figures["kick_mv"] == pytest.approx(4.0)
    assert figures["kick_en_rise_mv"] == pytest.approx(first * 1e3)
    assert figures["kick_strobe_fall_mv"] == pytest.approx(second * 1e3)
    assert figures["kick_strobe_rise_mv"] == figures["kick_en_fall_mv"] == pytest.approx(1.0)
    assert worst(parse(log))[:2] == (("en_rise", "inp") if first > second else ("strobe_fall", "inn"))


@pytest.mark.parametrize("positive, negative", [(3e-3, -4e-3), (4e-3, -3e-3)])
def test_worst_across_inputs(positive, negative):
    log = kick_log({("en_fall", "inp"): (-0.5e-3, positive), ("en_fall", "inn"): (negative, 0.5e-3)})
    figures = measure(log)
    print(f"inp {positive * 1e3:+g} mV, inn {negative * 1e3:+g} mV: {figures}")
    assert figures["kick_en_fall_mv"] == figures["kick_mv"] == pytest.approx(4.0)
    expected = ("en_fall", "inp", positive) if positive > -negative else ("en_fall", "inn", negative)
    assert worst(parse(log)) == expected


def test_negative_deviation_above_every_positive_one():
    log = kick_log({("strobe_rise", "inn"): (-6e-3, 2e-3), ("en_rise", "inp"): (-1e-3, 5e-3)})
    figures = measure(log)
    print(figures)
    assert figures["kick_mv"] == pytest.approx(6.0)
    assert figures["kick_strobe_rise_mv"] == pytest.approx(6.0)
    assert figures["kick_en_rise_mv"] == pytest.approx(5.0)
    assert worst(parse(log)) == ("strobe_rise", "inn", -6e-3)


def test_lowest_equal_to_highest_is_kept():
    figures = measure(kick_log({("en_fall", "inn"): (2e-3, 2e-3)}))
    assert figures["kick_en_fall_mv"] == pytest.approx(2.0)


# Logs that must fail

# reason, line that replaces the en_fall inp record
GARBLED = [
    ("not a number", "kick en_fall inp -1.2.3e-3 1e-3"),
    ("not a number", "kick en_fall inp -1e-3V 1e-3"),
    ("not a number", "kick en_fall inp -1e-3 1,0e-3"),
    ("not finite", "kick en_fall inp nan 1e-3"),
    ("not finite", "kick en_fall inp -1e-3 inf"),
    ("found 3 words", "kick en_fall inp"),
    ("found 4 words", "kick en_fall inp -1e-3"),
    ("found 6 words", "kick en_fall inp -1e-3 1e-3 0"),
    ("not an edge", "kick en_falling inp -1e-3 1e-3"),
    ("not an input", "kick en_fall outp -1e-3 1e-3"),
    ("lowest deviation is above", "kick en_fall inp 1.1e-3 1e-3"),
    ("found 1 words", "kick"),
]


@pytest.mark.parametrize("reason, line", GARBLED)
def test_garbled_record_fails(reason, line):
    with pytest.raises(KickbackError, match=reason) as raised:
        measure(kick_log(extra=[line], drop=[("en_fall", "inp")]))
    print(f"{line!r}: {raised.value}")


@pytest.mark.parametrize("edge, name", [("en_rise", "inp"), ("strobe_fall", "inn")])
def test_missing_record_fails(edge, name):
    with pytest.raises(KickbackError, match=f"no {edge} {name} record"):
        measure(kick_log(drop=[(edge, name)]))


def test_duplicated_record_fails():
    with pytest.raises(KickbackError, match="a second strobe_rise inn record"):
        measure(kick_log(extra=[record("strobe_rise", "inn", -1e-3, 1e-3)]))


@pytest.mark.parametrize("line", [
    "Error: measure limited to tran, dc, sp, or ac analysis",
    "Error: &en_fall_inp_low: no such variable.",
    "kick en_fall inp -1e-3 1e-3Error",
])
def test_ngspice_error_fails(line):
    with pytest.raises(KickbackError, match="ngspice error") as raised:
        measure(kick_log(extra=[line]))
    print(raised.value)


def test_failed_transient_fails():
    # A transient that does not run leaves its echo lines without values
    lines = ["kick " + f"{edge} {name}  " for edge in EDGES for name in INPUTS]
    with pytest.raises(KickbackError, match="found 3 words"):
        measure("\n".join(lines) + "\n")


def test_empty_log_fails():
    with pytest.raises(KickbackError, match="empty"):
        measure("\n\n")


# Command line

def test_module_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(kick_log({("en_fall", "inn"): (-5.1e-3, 2e-3)}))
    result = run_module(folder=tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["kick_mv"] + [f"kick_{edge}_mv" for edge in EDGES]
    assert float(printed["kick_mv"]) == pytest.approx(5.1)
    assert float(printed["kick_en_fall_mv"]) == pytest.approx(5.1)
    assert "-5.1 mV on inn at en_fall" in result.stderr


def test_module_reads_a_path_argument(tmp_path):
    (tmp_path / "kick.log").write_text(kick_log())
    result = run_module(str(tmp_path / "kick.log"))
    assert result.returncode == 0
    assert "kick_mv = 1\n" in result.stdout


def test_module_without_a_log_fails(tmp_path):
    result = run_module(folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no log at" in result.stderr


def test_module_without_signoff_dir_fails():
    result = run_module()
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("text", ["", kick_log(drop=[("en_rise", "inn")]),
                                  kick_log(extra=["kick en_rise inn 0 0"]), kick_log(extra=["kick en_fall inp x 0"])])
def test_module_on_a_bad_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run_module(folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "kickback: FAIL" in result.stderr


# Decks

def test_schematic_is_the_writers_output():
    print("kickback_tb: comparing with a fresh write")
    assert (ROOT / "xschem" / "kickback_tb.sch").read_text() == kickback_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block((BENCHES / "kickback.spice").read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


def test_bench_drives_each_input_through_its_resistor():
    lines = circuit_lines((BENCHES / "kickback.spice").read_text())
    for name, plus, minus, value in kickback_tb.resistors():
        print(f"{name} {plus} {minus} {value}")
        assert f"{name} {plus} {minus} {value} m=1" in lines
    assert "Vinp INP_DRIVE GND 1.6505" in lines
    assert "Vinn INN_DRIVE GND 1.6495" in lines


def test_timing_is_ten_megahertz():
    (rise, strobe, fall, release), (next_rise, next_strobe, next_fall, next_release) = kickback_tb.cycles()
    assert rise == pytest.approx(5e-9)
    assert next_rise - rise == pytest.approx(100e-9)
    assert next_strobe - next_rise == pytest.approx(sizes.TIMING["lead"])
    assert next_fall - next_strobe == pytest.approx(sizes.TIMING["hold"])
    assert next_release - next_strobe == pytest.approx(50e-9)


def test_windows_follow_the_counted_edges():
    edges = kickback_tb.cycles()[1]
    windows = kickback_tb.windows()
    print([(edge, benchwriter.ns(start), benchwriter.ns(end)) for edge, start, end in windows])
    assert [edge for edge, _, _ in windows] == EDGES
    assert windows[0][1] == pytest.approx(edges[0] - 1e-9)
    for (_, _, end), (_, start, _), edge in zip(windows, windows[1:], edges[1:]):
        assert end == start == pytest.approx(edge - 0.5e-9)
    assert windows[-1][2] == pytest.approx(200e-9)
    assert f"tran 10p {benchwriter.ns(windows[-1][2])}" in kickback_tb.control()


# Known current pulses on a stand-in

def stand_in(pin, current, start):
    cell = STAND_IN.read_text()
    for mark, value in (("@PIN@", pin), ("@CURRENT@", f"{current:g}"), ("@START@", benchwriter.ns(start))):
        cell = cell.replace(mark, value)
    return cell


def pulse_records(folder, pin, current, start):
    log = simulate(folder, stand_in(pin, current, start), kickback_tb.deck())
    return parse(log)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("current", [CURRENT, -CURRENT])
def test_known_pulse_at_each_edge(tmp_path, edge, current):
    index = EDGES.index(edge)
    start = kickback_tb.cycles()[1][index] + DELAY
    found = pulse_records(tmp_path / "pulse", "INP", current, start)
    figures = measure("\n".join(record(*key, *value) for key, value in found.items()))
    print(f"{current * 1e6:+g} uA out of INP from {benchwriter.ns(start)}: {found[(edge, 'inp')]}, {figures}")

    # Sinking current pulls INP below its source
    low, high = found[(edge, "inp")]
    if current > 0:
        assert low == pytest.approx(-EXPECTED_V, rel=0.03)
        assert abs(high) < 1e-5
    else:
        assert high == pytest.approx(EXPECTED_V, rel=0.03)
        assert abs(low) < 1e-5
    assert figures["kick_mv"] == pytest.approx(EXPECTED_V * 1e3, rel=0.03)
    assert figures[f"kick_{edge}_mv"] == pytest.approx(EXPECTED_V * 1e3, rel=0.03)
    for key, (low, high) in found.items():
        if key != (edge, "inp"):
            assert abs(low) < 1e-5 and abs(high) < 1e-5, key


@pytest.mark.parametrize("current", [CURRENT, -CURRENT])
def test_known_pulse_on_inn(tmp_path, current):
    start = kickback_tb.cycles()[1][2] + DELAY
    found = pulse_records(tmp_path / "pulse", "INN", current, start)
    print(f"{current * 1e6:+g} uA out of INN: {found[('en_fall', 'inn')]}")
    expected = -EXPECTED_V if current > 0 else EXPECTED_V
    edge, name, deviation = worst(found)
    assert (edge, name) == ("en_fall", "inn")
    assert deviation == pytest.approx(expected, rel=0.03)
    for key, (low, high) in found.items():
        if key != ("en_fall", "inn"):
            assert abs(low) < 1e-5 and abs(high) < 1e-5, key


def test_pulse_in_the_warm_up_is_not_counted(tmp_path):
    start = kickback_tb.cycles()[0][2] + DELAY
    found = pulse_records(tmp_path / "pulse", "INP", CURRENT, start)
    print(f"pulse at {benchwriter.ns(start)}: worst {worst(found)}")
    assert abs(worst(found)[2]) < 1e-5


# Schematic run against a finer time step

def test_time_step_on_the_schematic(tmp_path, tt_kickback_log):
    cell = (CELLS / "comparator.spice").read_text()
    deck = kickback_tb.deck()
    fine_deck = deck.replace("tran 10p ", "tran 2p ")
    assert fine_deck != deck
    coarse = measure(tt_kickback_log)
    fine = measure(simulate(tmp_path / "fine", cell, fine_deck))
    for name, value in coarse.items():
        print(f"{name}: {value:.4f} mV at 10 ps, {fine[name]:.4f} mV at 2 ps")
        assert value == pytest.approx(fine[name], rel=0.02)
