"""Pair offset bench"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.spice"
CELLS = ROOT / "cells"
PLANTED = ROOT / "tests" / "cases" / "pair_known_offset.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

FIGURE = re.compile(r"^offset_mv = (\S+)$")
SUBCKT_BLOCK = r"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n"
DEVICE = re.compile(r"^(XM\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_g5v0d10v5 (.*)$")


class BenchError(Exception):
    pass


def subckt_block(text, name):
    found = re.findall(SUBCKT_BLOCK.format(name=name), text, re.M | re.S | re.I)
    if len(found) != 1:
        raise BenchError(f"expected one .subckt {name} block, found {len(found)}")
    return found[0]


def without_subckt(text, name):
    subckt_block(text, name)
    return re.sub(SUBCKT_BLOCK.format(name=name), "", text, flags=re.M | re.S | re.I)


def circuit_lines(block):
    return [line for line in block.splitlines() if line and not line.startswith("*")]


def bench_deck(bench, definitions):
    """The bench with its own diff_pair replaced by the given definitions."""
    deck = without_subckt(bench, "diff_pair")
    deck, ends = re.subn(r"^\.end\s*$", definitions + "\n.end", deck, flags=re.M | re.I)
    if ends != 1:
        raise BenchError(f"expected one .end line in the bench, found {ends}")
    return deck


def offset_from(log):
    if re.search(r"error", log, re.I):
        raise BenchError("ngspice reported an error:\n" + log)
    named = [line for line in log.splitlines() if line.startswith("offset_mv")]
    if len(named) != 1:
        raise BenchError(f"expected one offset_mv line, found {len(named)}:\n" + log)
    match = FIGURE.match(named[0])
    if not match:
        raise BenchError(f"offset_mv line is not 'offset_mv = number': {named[0]!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"offset_mv is not a number: {named[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"offset_mv is not finite: {named[0]!r}")
    return value


def run_bench(folder, deck, includes=()):
    """Run one deck with ngspice in batch, on one thread, and return its offset in mV."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not MODELS.is_file():
        pytest.fail(f"no models at {MODELS}")

    folder.mkdir(parents=True, exist_ok=True)
    for name, text in includes:
        (folder / name).write_text(text)
    spinit = KIT_SPINIT.read_text() if KIT_SPINIT.is_file() else ""
    (folder / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    (folder / "pair.spice").write_text(deck)

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"pair bench: ngspice in {folder}", flush=True)
    result = subprocess.run(
        [ngspice, "-b", "pair.spice"], cwd=folder, env=env,
        capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (folder / "pair.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}:\n" + log)
    offset = offset_from(log)
    print(f"pair bench: offset_mv = {offset:+.6f}", flush=True)
    return offset


def run_schematic(folder, bench=None):
    cell = (CELLS / "diff_pair.spice").read_text()
    deck = bench_deck(bench or BENCH.read_text(), ".include diff_pair.spice")
    return run_bench(folder, deck, [("diff_pair.spice", cell)])


def run_planted(folder, plant_g1, plant_g2):
    cell = (CELLS / "diff_pair.spice").read_text()
    subckt_block(cell, "diff_pair")
    unplanted = re.sub(r"^\.subckt diff_pair\b", ".subckt diff_pair_unplanted", cell, flags=re.M | re.I)
    definitions = "\n".join([
        f".param plant_g1={plant_g1} plant_g2={plant_g2}",
        ".include diff_pair_unplanted.spice",
        ".include pair_known_offset.spice",
    ])
    deck = bench_deck(BENCH.read_text(), definitions)
    includes = [
        ("diff_pair_unplanted.spice", unplanted),
        ("pair_known_offset.spice", PLANTED.read_text()),
    ]
    print(f"pair bench: planted G1 {plant_g1}, G2 {plant_g2}")
    return run_bench(folder, deck, includes)


# Netlists

def test_cell_ports():
    for name, ports in [("diff_pair", "D1 D2 G1 G2 S VSS"), ("ptap_ring", "VSS")]:
        text = (CELLS / f"{name}.spice").read_text()
        print(f"{name}: {text.splitlines()[1]}")
        assert re.findall(r"^\.subckt .*$", text, re.M | re.I) == [f".subckt {name} {ports}"]


def test_pair_devices():
    block = subckt_block((CELLS / "diff_pair.spice").read_text(), "diff_pair")
    joined = re.sub(r"\n\+", " ", block)
    devices = [DEVICE.match(line) for line in joined.splitlines() if line.startswith("XM")]
    assert all(devices)
    assert len(devices) == 8
    sides = {"D1 G1": 0, "D2 G2": 0}
    for device in devices:
        name, drain, gate, source, body, parameters = device.groups()
        print(f"{name}: drain {drain} gate {gate} source {source} body {body}")
        sides[f"{drain} {gate}"] += 1
        assert (source, body) == ("S", "VSS")
        values = dict(re.findall(r"\b(\w+)=(\S+)", parameters))
        assert (values["W"], values["L"], values["nf"]) == ("8", "2", "1")
        assert values.get("m", "1") == values.get("mult", "1") == "1"
    assert sides == {"D1 G1": 4, "D2 G2": 4}


def test_ring_has_no_devices():
    block = subckt_block((CELLS / "ptap_ring.spice").read_text(), "ptap_ring")
    body = circuit_lines(block)[1:-1]
    print(f"ptap_ring: {len(body)} device lines")
    assert body == []


def test_bench_carries_the_cell():
    bench = BENCH.read_text()
    title = bench.splitlines()[0]
    print(f"bench title: {title}")
    assert title and not title.startswith(("*", "."))
    assert re.search(r"^x\w* D1 D2 G1 G2 S VSS diff_pair$", bench, re.M)
    cell = (CELLS / "diff_pair.spice").read_text()
    assert circuit_lines(subckt_block(bench, "diff_pair")) == circuit_lines(subckt_block(cell, "diff_pair"))


# Offset

def test_nominal_offset(tmp_path):
    offset = run_schematic(tmp_path)
    assert abs(offset) < 0.05


@pytest.mark.parametrize("plant_g1, plant_g2, expected", [
    ("1m", "0", 1.0),
    ("0", "1m", -1.0),
])
def test_planted_offset(tmp_path, plant_g1, plant_g2, expected):
    offset = run_planted(tmp_path, plant_g1, plant_g2)
    assert offset == pytest.approx(expected, abs=0.02)


# Broken decks

def test_bench_without_measure_fails(tmp_path):
    bench = BENCH.read_text()
    cut, removed = re.subn(r"^meas .*\n", "", bench, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(BenchError, match="offset"):
        run_schematic(tmp_path, cut)


def test_broken_netlist_fails(tmp_path):
    bench = BENCH.read_text()
    broken, cut = re.subn(r"^(Vbulk \S+).*$", r"\1", bench, flags=re.M)
    assert cut == 1
    with pytest.raises(BenchError, match="ngspice exited|error"):
        run_schematic(tmp_path, broken)


def test_offset_outside_sweep_fails(tmp_path):
    with pytest.raises(BenchError):
        run_planted(tmp_path, "30m", "0")


def test_bench_without_cell_fails():
    bench = without_subckt(BENCH.read_text(), "diff_pair")
    with pytest.raises(BenchError, match="subckt diff_pair"):
        bench_deck(bench, ".include diff_pair.spice")


@pytest.mark.parametrize("log", [
    "offset_mv = 0.1\noffset_mv = 0.2\n",
    "offset_mv = \n",
    "offset_mv = nan\n",
    "offset_mv = 0.1 mV\n",
    "Error: RHS \"offset * 1000\" invalid\noffset_mv = 0.1\n",
    "no figure\n",
])
def test_garbled_log_fails(log):
    print(f"log: {log!r}")
    with pytest.raises(BenchError):
        offset_from(log)
