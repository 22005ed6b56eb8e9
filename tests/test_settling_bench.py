"""Settling testbench deck"""

import re
import sys
import tomllib

import pytest

from benchtools import (BENCHES, CASES, CELLS, ROOT, bench_deck, circuit_lines, comparator_deck, once, run_deck,
                        run_post, subckt_block)
from pretrack import regen, sizes
from pretrack.corners import corner, header

sys.path.insert(0, str(ROOT / "xschem"))
import regen_tb  # noqa: E402
import settling_tb  # noqa: E402

DECK = BENCHES / "settling.spice"
UNSPLIT = CASES / "regen_unsplit.spice"
VNTOL = 1e-9

# The linear-input cycles follow a decision and a 6 ns idle, while the slope transients start from the operating
# point with EN low and are fitted from 10 uV to 1 mV, so the two gains differ with the history of the cycle. At
# tt_27 on the schematic, where the tail settles within 0.005 %, that difference stays within 1 %.
GAIN_TOLERANCE = 0.01

# The first seven cycles are the unsplit bench's pattern transient with the same step and tolerances
TAIL_TOLERANCE = 0.01


def comparator_cell():
    return [("comparator.spice", (CELLS / "comparator.spice").read_text())]


def settling_log(folder):
    deck = bench_deck(DECK.read_text(), "comparator", ".include comparator.spice")
    return run_deck(folder, deck, comparator_cell(), name="settling")


def unsplit_log(folder):
    deck = UNSPLIT.read_text() + ".include comparator.spice\n.end\n"
    return run_deck(folder, deck, comparator_cell(), name="regen")


@pytest.fixture(scope="session")
def split(session_folder):
    """Settling figures of the split bench on the schematic at tt_27."""
    figures = regen.measure(once(session_folder, "settling_tt_27", settling_log), "settling")
    print("settling bench: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


def unsplit_figures(log):
    """Figures of the bench before the split as the regen module gave them then: tau and gain from the slope
    transients, and tail settling and residue from the pattern transient with that gain."""
    moved = ("reference", "residue", "load")
    slope, pattern = [], []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["regen"] and words[1:2] and words[1] in moved:
            pattern.append("settling " + line.split(" ", 1)[1])
            continue
        slope.append(line)
        if words[:2] == ["regen", "sampled"]:
            pattern.append("settling " + line.split(" ", 1)[1])
    figures = regen.measure("\n".join(slope))
    pattern_figures = regen.measure("\n".join(pattern), "settling")
    figures.update({f"{name}_pattern": value for name, value in pattern_figures.items()})
    return figures


@pytest.fixture(scope="session")
def unsplit(session_folder):
    """Figures of the bench before the split, on the schematic at tt_27."""
    figures = unsplit_figures(once(session_folder, "regen_unsplit_tt_27", unsplit_log))
    print("unsplit regen bench: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


def pwl_points(name, text):
    """(time, value) pairs of the PWL source of the given name."""
    joined = text.replace("\n+", " ")
    body = re.search(rf"^{name} \S+ \S+ PWL\((.*?)\)", joined, re.M).group(1).split()
    return [(float(time[:-1]) * 1e-9, float(value)) for time, value in zip(body[::2], body[1::2])]


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


# Deck

def test_schematic_is_the_writers_output():
    print("settling_tb: comparing xschem/settling_tb.sch with a fresh write")
    assert (ROOT / "xschem" / "settling_tb.sch").read_text() == settling_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block(DECK.read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours[1:] == cell[1:]


@pytest.mark.parametrize("lead, longest", [(10e-9, 40e-9), (20e-9, 80e-9)])
def test_long_lead_cycle(lead, longest):
    times = settling_tb.cycles(lead)
    assert times[settling_tb.LONG][1] - times[settling_tb.LONG][0] == pytest.approx(longest)
    assert all(later[0] > earlier[3] for earlier, later in zip(times, times[1:]))


def test_cycles_keep_the_regen_window():
    times = settling_tb.cycles(sizes.TIMING["lead"])
    print(f"{len(times)} cycles, the last ends at {times[-1][3] * 1e9:g} ns")
    assert times[0] == regen_tb.cycle(sizes.TIMING["lead"])
    for rise, strobe, fall, release in times:
        assert fall - strobe == pytest.approx(regen_tb.WINDOW)
        assert release - fall == pytest.approx(regen_tb.AFTER)


def test_input_at_each_strobe():
    # The differential input at each strobe must be the level of its cycle, the two linear ones included
    text = DECK.read_text()
    plus, minus = pwl_points("Vpp", text), pwl_points("Vpn", text)
    times = settling_tb.cycles(sizes.TIMING["lead"])
    found = [level_at(plus, strobe) - level_at(minus, strobe) for _, strobe, _, _ in times]
    print("input at each strobe (mV): " + ", ".join(f"{level * 1e3:g}" for level in found))
    assert found == pytest.approx(settling_tb.LEVELS, abs=1e-12)
    assert found[settling_tb.LINEAR_POSITIVE] == pytest.approx(1e-3)
    assert found[settling_tb.LINEAR_NEGATIVE] == pytest.approx(-1e-3)


def test_deck_without_linear_cycles_drops_them():
    text = settling_tb.deck(linear=False)
    assert "settling sampled" not in text
    assert "settling residue +" in text and "settling load" in text


def test_rows_follow_the_split():
    # A fault of spec:tau reruns the regen bench alone, which holds only the slope transients
    config = tomllib.loads((ROOT / "signoff" / "comparator.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())
    rows = {row["name"]: row["figure"] for row in config["spec"] + limits["spec"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    print(f"tau {rows['tau']}, tail_settling {rows['tail_settling']}, residue {rows['residue']}")
    assert rows["tau"] == "regen.tau_ps"
    assert rows["tail_settling"] == "settling.tail_error_pct"
    assert rows["residue"] == "settling.residue_uv"
    assert [name for name, figure in rows.items() if figure.startswith("regen.")] == ["tau"]
    assert benches["settling"]["deck"] == "benches/settling.spice"
    assert "--bench settling" in benches["settling"]["post"]
    records = set(re.findall(r'^\s*echo "regen (\w+)', (BENCHES / "regen.spice").read_text(), re.M))
    print(f"regen bench records: {', '.join(sorted(records))}")
    assert records == {"void", "end", "trip", "resolution", "point", "sampled"}


# Against the bench before the split, on the schematic at tt_27

def test_gain_against_the_unsplit_bench(split, unsplit):
    before = unsplit["gain"]
    print(f"gain: settling bench {split['gain']:.5g}, unsplit regen bench {before:.5g}, "
          f"ratio {split['gain'] / before:.5f}")
    assert split["gain"] == pytest.approx(before, rel=GAIN_TOLERANCE)


def test_tail_settling_against_the_unsplit_bench(split, unsplit):
    before = unsplit["tail_error_pct_pattern"]
    print(f"tail settling: settling bench {split['tail_error_pct']:.6g} %, unsplit regen bench {before:.6g} %")
    assert split["tail_error_pct"] == pytest.approx(before, rel=TAIL_TOLERANCE)
    assert split["tail_error_pct"] < 5


def test_residue_against_the_unsplit_bench(split, unsplit):
    # The residue sits at the solver's floor, so it is held to its bound and to vntol over the gain, not to digits
    before = unsplit["residue_uv_pattern"]
    resolution = VNTOL / split["gain"] * 1e6
    print(f"residue: settling bench {split['residue_uv']:.3g} uV, unsplit regen bench {before:.3g} uV, "
          f"resolution {resolution:.3g} uV")
    assert split["residue_uv"] < 0.1
    assert abs(split["residue_uv"] - before) <= resolution


# A run without the linear-input cycles

def test_run_without_linear_cycles_fails(tmp_path):
    deck = comparator_deck(settling_tb.deck(linear=False), header(corner("tt_27")))
    log = run_deck(tmp_path, deck, comparator_cell(), name="settling")
    assert "settling residue +" in log and "settling load" in log
    with pytest.raises(regen.RegenError, match="no sampled record"):
        regen.measure(log, "settling")

    result = run_post("regen", "--bench", "settling", str(tmp_path / "settling.log"))
    print(f"post script: exit {result.returncode}, output {result.stdout!r}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("settling: FAIL no sampled record")
