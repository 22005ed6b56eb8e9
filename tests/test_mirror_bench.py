"""Mirror ratio bench"""

import re

import pytest

from benchtools import BENCHES, CASES, CELLS, BenchError, nfets, run_planted, run_schematic, subckt_block

BENCH = BENCHES / "mirror.spice"
PLANTED = CASES / "mirror_known_error.spice"


def run_mirror(folder, bench=None):
    return run_schematic(folder, "mirror", "current_mirror", "ratio_error_pct", bench)


def run_mirror_planted(folder, plant_out):
    return run_planted(folder, "mirror", "current_mirror", "ratio_error_pct", PLANTED, {"plant_out": plant_out})


# Netlists


def test_mirror_devices():
    devices = nfets(subckt_block((CELLS / "current_mirror.spice").read_text(), "current_mirror"))
    assert len(devices) == 10
    drains = {"REF": 0, "OUT": 0}
    for name, drain, gate, source, body, values in devices:
        print(f"{name}: drain {drain} gate {gate} source {source} body {body}")
        drains[drain] += 1
        assert (gate, source, body) == ("G", "S", "VSS")
        assert (values["W"], values["L"], values["nf"]) == ("4", "2", "1")
        assert values.get("m", "1") == values.get("mult", "1") == "1"
    assert drains == {"REF": 2, "OUT": 8}


# Ratio error

def test_nominal_error(tmp_path):
    error = run_mirror(tmp_path)
    assert abs(error) < 0.05


@pytest.mark.parametrize("plant_out, expected", [
    ("0.8u", 1.0),
    ("-0.8u", -1.0),
])
def test_planted_error(tmp_path, plant_out, expected):
    error = run_mirror_planted(tmp_path, plant_out)
    assert error == pytest.approx(expected, abs=0.02)


# Broken decks

def test_bench_without_print_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^print .*\n", "", bench, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(BenchError, match="ratio_error_pct"):
        run_mirror(tmp_path, cut)
