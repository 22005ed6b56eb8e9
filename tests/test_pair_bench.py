"""Pair offset bench"""

import re

import pytest

from benchtools import BENCHES, CASES, CELLS, BenchError, nfets, run_planted, run_schematic, subckt_block

BENCH = BENCHES / "pair.spice"
PLANTED = CASES / "pair_known_offset.spice"


def run_pair(folder, bench=None):
    return run_schematic(folder, "pair", "diff_pair", "offset_mv", bench)


def run_pair_planted(folder, plant_g1, plant_g2):
    plants = {"plant_g1": plant_g1, "plant_g2": plant_g2}
    return run_planted(folder, "pair", "diff_pair", "offset_mv", PLANTED, plants)


# Netlists


def test_pair_devices():
    devices = nfets(subckt_block((CELLS / "diff_pair.spice").read_text(), "diff_pair"))
    assert len(devices) == 8
    sides = {"D1 G1": 0, "D2 G2": 0}
    for name, drain, gate, source, body, values in devices:
        print(f"{name}: drain {drain} gate {gate} source {source} body {body}")
        sides[f"{drain} {gate}"] += 1
        assert (source, body) == ("S", "VSS")
        assert (values["W"], values["L"], values["nf"]) == ("8", "2", "1")
        assert values.get("m", "1") == values.get("mult", "1") == "1"
    assert sides == {"D1 G1": 4, "D2 G2": 4}


# Offset

def test_nominal_offset(tmp_path):
    offset = run_pair(tmp_path)
    assert abs(offset) < 0.05


@pytest.mark.parametrize("plant_g1, plant_g2, expected", [
    ("1m", "0", 1.0),
    ("0", "1m", -1.0),
])
def test_planted_offset(tmp_path, plant_g1, plant_g2, expected):
    offset = run_pair_planted(tmp_path, plant_g1, plant_g2)
    assert offset == pytest.approx(expected, abs=0.02)


# Broken decks

def test_bench_without_measure_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^meas .*\n", "", bench, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(BenchError, match="offset"):
        run_pair(tmp_path, cut)


def test_offset_outside_sweep_fails(tmp_path):
    with pytest.raises(BenchError):
        run_pair_planted(tmp_path, "30m", "0")
