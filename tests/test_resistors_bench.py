"""Resistor ratio bench"""

import re

import pytest

from benchtools import (
    BENCHES, CASES, CELLS, BenchError, instance_lines, once, parameters, run_planted, run_schematic, subckt_block,
)

BENCH = BENCHES / "resistors.spice"
PLANT_OHMS = 75
UNIT = re.compile(r"^(XR\d+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po_1p41 (.*)$")


def run_resistors(folder, bench=None):
    return run_schematic(folder, "resistors", "resistor_array", "ratio_error_pct", bench)


def run_resistors_planted(folder, group):
    case = CASES / f"resistors_known_error_{group}.spice"
    return run_planted(folder, "resistors", "resistor_array", "ratio_error_pct", case, {"plant": PLANT_OHMS})


def units():
    block = subckt_block((CELLS / "resistor_array.spice").read_text(), "resistor_array")
    found = [UNIT.match(line) for line in instance_lines(block)]
    if not all(found):
        raise BenchError("resistor_array holds an instance that is not a res_high_po_1p41 unit")
    return [match.groups() for match in found]


@pytest.fixture(scope="module")
def group_ohms(session_folder):
    """R_B of the schematic, as the bench itself computes it."""
    bench, printed = re.subn(r"^print ratio_error_pct$", "print r_b", BENCH.read_text(), flags=re.M)
    assert printed == 1
    return once(session_folder, "group_ohms",
                lambda folder: run_schematic(folder, "resistors", "resistor_array", "r_b", bench))


# Netlists


def test_resistor_units():
    found = units()
    assert len(found) == 8
    for name, first, second, body, values in found:
        print(f"{name}: {first} to {second} body {body} {values}")
        assert body == "VSS"
        values = parameters(values)
        assert values["L"] == "7"
        assert values.get("m", "1") == values.get("mult", "1") == "1"


@pytest.mark.parametrize("group", ["A", "B"])
def test_groups_are_chains_of_four(group):
    remaining = units()
    node, path = f"{group}1", [f"{group}1"]
    for _ in range(4):
        touching = [unit for unit in remaining if node in unit[1:3]]
        assert len(touching) == 1, f"{len(touching)} units meet at {node}"
        name, first, second, *_ = touching[0]
        remaining.remove(touching[0])
        node = second if node == first else first
        path += [name, node]
    print(" - ".join(path))
    assert node == f"{group}2"
    assert not set(path[2:-1:2]) & {"A1", "A2", "B1", "B2", "VSS"}


# Ratio error

def test_nominal_error(tmp_path):
    error = run_resistors(tmp_path)
    assert abs(error) < 0.001


def test_group_ohms_is_four_units(group_ohms):
    # The kit symbol's own estimate of one unit
    unit = 255.8 + 324.4 * 7 / 1.41
    print(f"R_B = {group_ohms:.3f} ohm, symbol estimate {4 * unit:.3f} ohm")
    assert group_ohms == pytest.approx(4 * unit, rel=0.05)


@pytest.mark.parametrize("group", ["a", "b"])
def test_planted_error(tmp_path, group_ohms, group):
    unplanted = group_ohms
    if group == "a":
        expected = PLANT_OHMS / unplanted * 100
    else:
        expected = -PLANT_OHMS / (unplanted + PLANT_OHMS) * 100
    print(f"resistors bench: expect {expected:+.5f} % from R = {unplanted:.3f} ohm")
    error = run_resistors_planted(tmp_path, group)
    assert error == pytest.approx(expected, abs=0.01)


# Broken decks

def test_bench_without_print_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^print .*\n", "", bench, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(BenchError, match="ratio_error_pct"):
        run_resistors(tmp_path, cut)


def test_bench_without_ammeter_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^VB .*\n", "", bench, flags=re.M)
    assert removed == 1
    with pytest.raises(BenchError, match="error"):
        run_resistors(tmp_path, cut)
