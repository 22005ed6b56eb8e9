"""Bench runs with ngspice"""

import fcntl
import math
import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pretrack.corners import Corner, models

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

SUBCKT_BLOCK = r"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n"
RESISTOR_WIDTH = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
NFET = re.compile(r"^(XM\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_g5v0d10v5 (.*)$")

# Figure names such as ratio_error_pct must not count, and ngspice can glue an
# Error to the end of a number, so a lookbehind stands in for \b.
ERROR = re.compile(r"(?<![a-z_])error", re.I)


class BenchError(Exception):
    pass


# Netlist text

def subckt_block(text, name):
    found = re.findall(SUBCKT_BLOCK.format(name=name), text, re.M | re.S | re.I)
    if len(found) != 1:
        raise BenchError(f"expected one .subckt {name} block, found {len(found)}")
    return found[0]


def without_subckt(text, name):
    subckt_block(text, name)
    return re.sub(SUBCKT_BLOCK.format(name=name), "", text, flags=re.M | re.S | re.I)


def circuit_lines(block):
    # xschem breaks a long line at different points in a bench and in a cell
    # netlist, so join continuations and collapse spacing before comparing.
    joined = re.sub(r"\n\+", " ", block)
    return [" ".join(line.split()) for line in joined.splitlines() if line.strip() and not line.startswith("*")]


def instance_lines(block):
    joined = re.sub(r"\n\+", " ", block)
    return [line for line in joined.splitlines() if line[:1] in ("X", "x")]


def parameters(text):
    return dict(re.findall(r"\b(\w+)=(\S+)", text))


def nfets(block):
    """(name, drain, gate, source, body, parameters) for every instance of the block."""
    found = []
    for line in instance_lines(block):
        match = NFET.match(line)
        if not match:
            raise BenchError(f"not an nfet_g5v0d10v5 instance: {line!r}")
        *nodes, values = match.groups()
        found.append((*nodes, parameters(values)))
    return found


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def stage(folder, case, cell):
    """A case of tests/cases copied into an extracted folder under the cell's name."""
    extracted = folder / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, extracted / f"{cell}.spice")
    return extracted


def devices(text, empty=False):
    """Device lines as sorted (nodes, model, W, L), with W of a resistor taken from its model.

    A netlist with no device fails unless empty is set, for a ring cell.
    """
    found = []
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"no single model on the device line {line!r}")
        model = models[0]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        for key in ("mult", "m"):
            if values.get(key, "1") != "1":
                raise ValueError(f"{key}={values[key]} on {words[0]}, repeat the instance instead")
        width = RESISTOR_WIDTH.match(model)
        w = float(f"{width[1]}.{width[2]}") if width else float(values["W"])
        found.append((tuple(words[1:words.index(model)]), model, w, float(values["L"])))
    if not found and not empty:
        raise ValueError("no device lines")
    return sorted(found)


def renamed_cell(name, new_name):
    cell = (CELLS / f"{name}.spice").read_text()
    subckt_block(cell, name)
    return re.sub(rf"^\.subckt {name}\b", f".subckt {new_name}", cell, flags=re.M | re.I)


def bench_deck(bench, cell, definitions):
    """The bench with its own cell replaced by the given definitions."""
    deck = without_subckt(bench, cell)
    deck, ends = re.subn(r"^\.end\s*$", definitions + "\n.end", deck, flags=re.M | re.I)
    if ends != 1:
        raise BenchError(f"expected one .end line in the bench, found {ends}")
    return deck


# Figures

def figure_from(log, name):
    if ERROR.search(log):
        raise BenchError("ngspice reported an error:\n" + log)
    named = [line for line in log.splitlines() if line.split(" ", 1)[0] == name]
    if len(named) != 1:
        raise BenchError(f"expected one {name} line, found {len(named)}:\n" + log)
    match = re.match(rf"^{name} = (\S+)$", named[0])
    if not match:
        raise BenchError(f"{name} line is not '{name} = number': {named[0]!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} is not a number: {named[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {named[0]!r}")
    return value


# The kit's library called as .lib, by $PDK_ROOT or by its full path
KIT_LIB = re.compile(r"^\.lib (?:\$PDK_ROOT|" + re.escape(str(PDK_ROOT)) + r")/sky130A/libs\.tech/combined/"
                     r"sky130\.lib\.spice (\w+)[ \t]*$", re.M)


def explicit_models(deck):
    """The deck with each .lib line of the kit's library replaced by the include lines of its section, as
    signoff writes them. ngspice reads every section of a library named by .lib, which takes about 7 s; the
    section's own files take about 0.3 s."""
    def section(match):
        process = match.group(1)
        return models(Corner(process, process, 3.3, 27), PDK_ROOT)
    return KIT_LIB.sub(section, deck)


def run_deck(folder, deck, includes=(), name="deck"):
    """Run one deck with ngspice in batch, on one thread, and return its log; BenchError when ngspice fails
    or reports an error. The kit's .lib line is replaced by its section's files (explicit_models)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = explicit_models(deck)
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in includes:
        (folder / file).write_text(text)
    spinit = KIT_SPINIT.read_text() if KIT_SPINIT.is_file() else ""
    (folder / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    (folder / f"{name}.spice").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print(f"{name}: ngspice in {folder}", flush=True)
    result = subprocess.run([ngspice, "-b", f"{name}.spice"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}:\n{log[-3000:]}")
    if ERROR.search(log):
        raise BenchError(f"ngspice reported an error in {folder}:\n{log[-3000:]}")
    return log


def comparator_deck(body, header_text):
    """A deck of a bench body on the comparator in comparator.spice, with the given model cards."""
    return f"* comparator bench\n{header_text}\n.include comparator.spice\n{body}\n.end\n"


def run_bench(folder, bench, figure, deck, includes=()):
    """Run one deck with ngspice in batch, on one thread, and return its figure."""
    if not MODELS.is_file():
        pytest.fail(f"no models at {MODELS}")
    value = figure_from(run_deck(folder, deck, includes, name=bench), figure)
    print(f"{bench} bench: {figure} = {value:+.6g}", flush=True)
    return value


def run_post(module, *arguments, folder=None):
    """A bench post script as a module, on a log named by argument or by SIGNOFF_DIR."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", f"pretrack.{module}", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    return result


def run_schematic(folder, bench, cell, figure, text=None):
    """The bench on the schematic cell; text stands in for the bench deck when given."""
    deck = bench_deck(text or (BENCHES / f"{bench}.spice").read_text(), cell, f".include {cell}.spice")
    return run_bench(folder, bench, figure, deck, [(f"{cell}.spice", (CELLS / f"{cell}.spice").read_text())])


def run_planted(folder, bench, cell, figure, case, plants, unplanted=None):
    """The bench on a wrapper from tests/cases around the schematic cell renamed NAME_unplanted."""
    definitions = "\n".join([
        ".param " + " ".join(f"{name}={value}" for name, value in plants.items()),
        f".include {cell}_unplanted.spice",
        f".include {case.name}",
    ])
    deck = bench_deck((BENCHES / f"{bench}.spice").read_text(), cell, definitions)
    includes = [
        (f"{cell}_unplanted.spice", unplanted or renamed_cell(cell, f"{cell}_unplanted")),
        (case.name, case.read_text()),
    ]
    print(f"{bench} bench: planted {case.name} with " + ", ".join(f"{n}={v}" for n, v in plants.items()))
    return run_bench(folder, bench, figure, deck, includes)


# Runs shared by the session

def once(root, name, compute):
    """compute(folder) run once for the whole session: the first worker to ask runs it under a lock, and the
    others wait for it and read its result. A failure is not kept, so each asker sees it."""
    result = root / f"{name}.pickle"
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            print(f"{name}: taken from the session's run in {root / name}")
            return pickle.loads(result.read_bytes())
        print(f"{name}: run once for the session in {root / name}")
        (root / name).mkdir(parents=True, exist_ok=True)
        value = compute(root / name)
        result.write_bytes(pickle.dumps(value))
        return value
