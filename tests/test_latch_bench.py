"""Latch offset bench"""

import re

import pytest

from benchtools import BENCHES, CASES, CELLS, BenchError, nfets, run_planted, run_schematic, subckt_block

BENCH = BENCHES / "latch.spice"
PLANTED = CASES / "latch_known_offset.spice"


def run_latch(folder, bench=None):
    return run_schematic(folder, "latch", "latch_pair", "offset_mv", bench)


def gated_cell():
    """The schematic cell renamed latch_pair_unplanted, each group's gate brought out as GATE1 or GATE2."""
    # The cell ties each gate to the other drain, so a gate plant needs the gates as ports of their own.
    block = subckt_block((CELLS / "latch_pair.spice").read_text(), "latch_pair")
    block, ports = re.subn(r"^\.subckt latch_pair D1 D2 S VSS$",
                           ".subckt latch_pair_unplanted D1 D2 S VSS GATE1 GATE2", block, flags=re.M)
    block, side1 = re.subn(r"^(XM\d+ D1) D2 ", r"\1 GATE1 ", block, flags=re.M)
    block, side2 = re.subn(r"^(XM\d+ D2) D1 ", r"\1 GATE2 ", block, flags=re.M)
    if (ports, side1, side2) != (1, 4, 4):
        raise BenchError(f"latch_pair does not read as two groups of four: {ports} {side1} {side2}")
    return block


def run_latch_planted(folder, plant_d1, plant_d2):
    plants = {"plant_d1": plant_d1, "plant_d2": plant_d2}
    return run_planted(folder, "latch", "latch_pair", "offset_mv", PLANTED, plants, gated_cell())


# Netlists


def test_latch_devices():
    devices = nfets(subckt_block((CELLS / "latch_pair.spice").read_text(), "latch_pair"))
    assert len(devices) == 8
    sides = {"D1 D2": 0, "D2 D1": 0}
    for name, drain, gate, source, body, values in devices:
        print(f"{name}: drain {drain} gate {gate} source {source} body {body}")
        sides[f"{drain} {gate}"] += 1
        assert (source, body) == ("S", "VSS")
        assert (values["W"], values["L"], values["nf"]) == ("2", "0.5", "1")
        assert values.get("m", "1") == values.get("mult", "1") == "1"
    assert sides == {"D1 D2": 4, "D2 D1": 4}


def test_gated_cell_keeps_the_devices():
    gated = nfets(gated_cell())
    devices = nfets(subckt_block((CELLS / "latch_pair.spice").read_text(), "latch_pair"))
    for (name, drain, gate, *rest), (_, _, gated_gate, *gated_rest) in zip(devices, gated):
        print(f"{name}: gate {gate} -> {gated_gate}")
        assert gated_gate == {"D2": "GATE1", "D1": "GATE2"}[gate]
        assert gated_rest == rest


# Offset

def test_nominal_offset(tmp_path):
    offset = run_latch(tmp_path)
    assert abs(offset) < 0.01


@pytest.mark.parametrize("plant_d1, plant_d2, expected", [
    ("1.000m", "0", 1.0),
    ("0", "1.000m", -1.0),
])
def test_planted_offset(tmp_path, plant_d1, plant_d2, expected):
    offset = run_latch_planted(tmp_path, plant_d1, plant_d2)
    assert offset == pytest.approx(expected, rel=0.05)


# Broken decks

def test_bench_without_measure_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^meas .*\n", "", bench, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(BenchError, match="error"):
        run_latch(tmp_path, cut)


def test_bias_outside_sweep_fails(tmp_path):
    bench = BENCH.read_text()
    moved, changed = re.subn(r"imean=20u", "imean=20m", bench)
    assert changed == 1
    with pytest.raises(BenchError, match="error"):
        run_latch(tmp_path, moved)
