"""Mirror ratio bench"""

import re

import pytest

from benchtools import (
    BENCHES, CASES, CELLS, BenchError, bench_deck, check_bench_carries, check_no_devices,
    figure_from, nfets,
    run_planted, run_schematic, subckt_block, without_subckt,
)

BENCH = BENCHES / "mirror.spice"
PLANTED = CASES / "mirror_known_error.spice"


def run_mirror(folder, bench=None):
    return run_schematic(folder, "mirror", "current_mirror", "ratio_error_pct", bench)


def run_mirror_planted(folder, plant_out):
    return run_planted(folder, "mirror", "current_mirror", "ratio_error_pct", PLANTED, {"plant_out": plant_out})


# Netlists

def test_cell_ports():
    for name, ports in [("current_mirror", "REF OUT G S VSS"), ("nwell_ring", "VNW")]:
        text = (CELLS / f"{name}.spice").read_text()
        print(f"{name}: {text.splitlines()[1]}")
        assert re.findall(r"^\.subckt .*$", text, re.M | re.I) == [f".subckt {name} {ports}"]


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


def test_nwell_ring_has_no_devices():
    check_no_devices("nwell_ring")


def test_bench_carries_the_cell():
    check_bench_carries(BENCH, "current_mirror", "REF OUT REF S VSS")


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


def test_broken_netlist_fails(tmp_path):
    bench = BENCH.read_text()
    broken, cut = re.subn(r"^(Vout \S+).*$", r"\1", bench, flags=re.M)
    assert cut == 1
    with pytest.raises(BenchError, match="ngspice exited|error"):
        run_mirror(tmp_path, broken)


def test_bench_without_cell_fails():
    bench = without_subckt(BENCH.read_text(), "current_mirror")
    with pytest.raises(BenchError, match="subckt current_mirror"):
        bench_deck(bench, "current_mirror", ".include current_mirror.spice")


@pytest.mark.parametrize("log", [
    "ratio_error_pct = 0.1\nratio_error_pct = 0.2\n",
    "ratio_error_pct = \n",
    "ratio_error_pct = inf\n",
    "ratio_error_pct = 0.1 %\n",
    "Error: no such vector vout#branch\nratio_error_pct = 0.1\n",
    " Reference value :  0.00000e+00Error: no such vector vbias\nratio_error_pct = 0.1\n",
    "no figure\n",
])
def test_garbled_log_fails(log):
    print(f"log: {log!r}")
    with pytest.raises(BenchError):
        figure_from(log, "ratio_error_pct")


def test_figure_name_is_not_an_error():
    assert figure_from("ratio_error_pct = 1.5e-03\n", "ratio_error_pct") == 1.5e-03
