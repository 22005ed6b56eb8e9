"""Checks alike for the four primitive benches"""

import re

import pytest

from benchtools import (
    BENCHES, CELLS, BenchError, bench_deck, circuit_lines, figure_from, run_schematic,
    subckt_block, without_subckt,
)

# bench, cell, figure, pins of the cell in the bench, a source line whose value is cut
BENCH_TABLE = [
    ("pair", "diff_pair", "offset_mv", "D1 D2 G1 G2 S VSS", "Vbulk"),
    ("mirror", "current_mirror", "ratio_error_pct", "REF OUT REF S VSS", "Vout"),
    ("latch", "latch_pair", "offset_mv", "D1 D2 S VSS", "VD2"),
    ("resistors", "resistor_array", "ratio_error_pct", "A1 GND B1 GND VSS", "Vbulk"),
]
BENCH_IDS = [row[0] for row in BENCH_TABLE]

PORTS = [
    ("diff_pair", "D1 D2 G1 G2 S VSS"),
    ("current_mirror", "REF OUT G S VSS"),
    ("latch_pair", "D1 D2 S VSS"),
    ("resistor_array", "A1 A2 B1 B2 VSS"),
    ("ptap_ring", "VSS"),
    ("nwell_ring", "VNW"),
    ("cascode_pair", "D1 D2 G S1 S2 VSS"),
]

GARBLED = [
    ("offset_mv", "offset_mv = 0.1\noffset_mv = 0.2\n"),
    ("offset_mv", "offset_mv = \n"),
    ("offset_mv", "offset_mv = nan\n"),
    ("offset_mv", "offset_mv = 0.1 mV\n"),
    ("offset_mv", "Error: RHS \"offset * 1000\" invalid\noffset_mv = 0.1\n"),
    ("offset_mv", " Reference value :  0.00000e+00Error: no such vector vbias\noffset_mv = -0.000000e+00\n"),
    ("offset_mv", "no figure\n"),
    ("ratio_error_pct", "ratio_error_pct = 0.1\nratio_error_pct = 0.2\n"),
    ("ratio_error_pct", "ratio_error_pct = \n"),
    ("ratio_error_pct", "ratio_error_pct = inf\n"),
    ("ratio_error_pct", "ratio_error_pct = nan\n"),
    ("ratio_error_pct", "ratio_error_pct = 0.1 %\n"),
    ("ratio_error_pct", "ratio_error_pct = 1e-3%\n"),
    ("ratio_error_pct", "Error: no such vector vout#branch\nratio_error_pct = 0.1\n"),
    ("ratio_error_pct", " Reference value :  0.00000e+00Error: no such vector vbias\nratio_error_pct = 0.1\n"),
    ("ratio_error_pct", "Error: RHS \"(r_a / r_b - 1) * 100\" invalid\nratio_error_pct = 0.1\n"),
    ("ratio_error_pct", "no figure\n"),
]


# Netlists

@pytest.mark.parametrize("cell, ports", PORTS)
def test_cell_ports(cell, ports):
    text = (CELLS / f"{cell}.spice").read_text()
    print(f"{cell}: {text.splitlines()[1]}")
    assert re.findall(r"^\.subckt .*$", text, re.M | re.I) == [f".subckt {cell} {ports}"]


@pytest.mark.parametrize("cell", ["ptap_ring", "nwell_ring"])
def test_ring_has_no_devices(cell):
    body = circuit_lines(subckt_block((CELLS / f"{cell}.spice").read_text(), cell))[1:-1]
    print(f"{cell}: {len(body)} device lines")
    assert body == []


@pytest.mark.parametrize("bench, cell, figure, pins, source", BENCH_TABLE, ids=BENCH_IDS)
def test_bench_carries_the_cell(bench, cell, figure, pins, source):
    text = (BENCHES / f"{bench}.spice").read_text()
    title = text.splitlines()[0]
    print(f"bench title: {title}")
    assert title and not title.startswith(("*", "."))
    assert re.search(rf"^x\w* {pins} {cell}$", text, re.M)
    netlist = (CELLS / f"{cell}.spice").read_text()
    assert circuit_lines(subckt_block(text, cell)) == circuit_lines(subckt_block(netlist, cell))


# Broken decks

@pytest.mark.parametrize("bench, cell, figure, pins, source", BENCH_TABLE, ids=BENCH_IDS)
def test_bench_without_cell_fails(bench, cell, figure, pins, source):
    text = without_subckt((BENCHES / f"{bench}.spice").read_text(), cell)
    with pytest.raises(BenchError, match=f"subckt {cell}"):
        bench_deck(text, cell, f".include {cell}.spice")


@pytest.mark.parametrize("bench, cell, figure, pins, source", BENCH_TABLE, ids=BENCH_IDS)
def test_broken_netlist_fails(tmp_path, bench, cell, figure, pins, source):
    text = (BENCHES / f"{bench}.spice").read_text()
    broken, cut = re.subn(rf"^({source} \S+).*$", r"\1", text, flags=re.M)
    assert cut == 1
    with pytest.raises(BenchError, match="ngspice exited|error"):
        run_schematic(tmp_path, bench, cell, figure, broken)


# Logs

@pytest.mark.parametrize("figure, log", GARBLED)
def test_garbled_log_fails(figure, log):
    print(f"log: {log!r}")
    with pytest.raises(BenchError):
        figure_from(log, figure)


def test_figure_name_is_not_an_error():
    assert figure_from("ratio_error_pct = 1.5e-03\n", "ratio_error_pct") == 1.5e-03
