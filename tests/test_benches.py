"""Checks alike for the four primitive benches"""

import os
import re
import subprocess

import pytest

from benchtools import (
    BENCHES, CELLS, KIT_SPINIT, PDK_ROOT, BenchError, bench_deck, circuit_lines, explicit_models,
    figure_from, run_deck, run_schematic, subckt_block, without_subckt,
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


# The kit's section as include lines in place of its .lib line

def test_explicit_models_replace_the_kit_lib_line():
    deck = "* deck\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.end\n"
    text = explicit_models(deck)
    print(text)
    assert ".lib " not in text
    assert "/corners/tt.spice" in text and "parameters_fet_tt.spice" in text


def test_explicit_models_leave_other_lines():
    deck = "* deck\n.lib other.lib tt\n.include cells.spice\n.end\n"
    assert explicit_models(deck) == deck


def test_explicit_models_refuse_an_unknown_section():
    with pytest.raises(ValueError, match="no section 'nokit'"):
        explicit_models(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice nokit\n")


def test_device_current_is_the_same_with_the_lib_line(tmp_path):
    # The one run that still reads the whole library: the same current, to every printed digit
    deck = "\n".join([
        "* one thick-oxide nfet",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "XM1 D G 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1",
        "Vd D 0 3.3",
        "Vg G 0 1.5",
        ".control",
        "op",
        "let drain_ua = -i(vd) * 1e6",
        "print drain_ua",
        ".endc",
        ".end",
    ]) + "\n"
    fast = run_deck(tmp_path / "explicit", deck)
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text(KIT_SPINIT.read_text() + "set num_threads=1\n")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    slow = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=300)
    figures = [re.findall(r"^drain_ua\s+=\s+(\S+)$", log, re.M) for log in (fast, slow.stdout + slow.stderr)]
    print(f"drain current: {figures[0]} uA with the section's files, {figures[1]} uA with .lib")
    assert len(figures[0]) == 1 and figures[0] == figures[1]
    assert float(figures[0][0]) > 10
