# Wiring sensitivity study

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from pretrack.prelayout import ROUTE, TOP, blocks, femtofarads

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "build/prelayout"
STUDY = ROOT / "build/study/wiring"
COMPARATOR = "signoff/comparator.toml"
FINE = "signoff/study/prelayout.toml"

# Other runs share the machine
PARALLEL = 3

ENERGY_NETS = [(TOP, net) for net in ("CLKS", "ENB", "STB", "STP", "RD", "BG", "MS", "SB", "RB", "ENI", "OUTP", "OUTN")]
ENERGY_NETS += [("strobe_buffer", net) for net in ("SB1", "D1", "D2")]
ENERGY_NETS += [("slave_latch", net) for net in ("T", "P1", "P2")]
ENERGY_NETS += [("sr_latch", net) for net in ("N1", "N2")]
KICK_FIGURES = ["kick_mv", "kick_en_rise_mv", "kick_strobe_rise_mv", "kick_en_fall_mv", "kick_strobe_fall_mv"]


@dataclass
class Run:
    name: str
    config: str
    bench: str
    corner: str
    # (subcircuit, net, other net, added farads)
    edits: list = field(default_factory=list)


@dataclass
class Case:
    run: Run
    base: Run
    figures: list
    # Sensitivity is the change over this many fF on each net, times scale
    per_ff: float
    scale: float
    unit: str


def base_run(config, bench, corner):
    return Run(f"base_{bench}_{corner}", config, bench, corner)


def cases():
    found = []

    # Load each switching net for energy at ff_125
    base = base_run(COMPARATOR, "energy", "ff_125")
    for cell, net in ENERGY_NETS:
        run = Run(f"energy_{net}_10f", COMPARATOR, "energy", "ff_125", [(cell, net, "VSS", 10e-15)])
        found.append(Case(run, base, ["energy_pj"], 10, 1e3, "fJ/fF"))

    # Load the master nodes, the bias and the enable for regeneration at ss_125
    base = base_run(COMPARATOR, "regen", "ss_125")
    for name, edits, step in [
            ("regen_MP_MN_VSS_2f", [(TOP, "MP", "VSS", 2e-15), (TOP, "MN", "VSS", 2e-15)], 2),
            ("regen_MP_MN_1f", [(TOP, "MP", "MN", 1e-15)], 1),
            ("regen_BG_1f", [(TOP, "BG", "VSS", 1e-15)], 1),
            ("regen_MS_1f", [(TOP, "MS", "VSS", 1e-15)], 1),
            ("regen_ENI_1f", [(TOP, "ENI", "VSS", 1e-15)], 1)]:
        run = Run(name, COMPARATOR, "regen", "ss_125", edits)
        found.append(Case(run, base, ["tau_ps"], step, 1, "ps/fF"))
        found.append(Case(run, base, ["tail_error_pct"], step, 1, "%/fF"))

    # Load ENI, then couple each clock to INP and to the held BG, for kickback at ff_m40 (shift in mV)
    base = base_run(COMPARATOR, "kickback", "ff_m40")
    kicks = [("kick_ENI_1f", [(TOP, "ENI", "VSS", 1e-15)])]
    kicks += [(f"kick_{net}_INP_0.3f", [(TOP, net, "INP", 0.3e-15)]) for net in ("ENI", "ENB", "STP", "STB", "CLKS")]
    kicks += [(f"kick_{net}_BG_0.1f", [(TOP, net, "BG", 0.1e-15)]) for net in ("EN", "ENB", "STP", "RD")]
    for name, edits in kicks:
        found.append(Case(Run(name, COMPARATOR, "kickback", "ff_m40", edits), base, KICK_FIGURES, 1, 1, "mV"))

    # Unbalance MP for the fine offset at three corners
    for corner in ("tt_27", "ss_125", "ff_m40"):
        base = base_run(FINE, "offset_fine", corner)
        for name, edits, step in [
                (f"offset_MP_VSS_1f_{corner}", [(TOP, "MP", "VSS", 1e-15)], 1),
                (f"offset_STP_MP_0.1f_{corner}", [(TOP, "STP", "MP", 0.1e-15)], 0.1)]:
            found.append(Case(Run(name, FINE, "offset_fine", corner, edits), base, ["offset_mv"], step, 1, "mV/fF"))
    return found


# Netlist edits

def farads(word):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    suffix = word[-1].lower()
    return float(word[:-1]) * scale[suffix] if suffix in scale else float(word)


def route_name(cell, net, other):
    for name, (route_cell, *pair, _) in ROUTE.items():
        if route_cell == cell and set(pair) == {net, other}:
            return name
    return None


def edit(text, cell, net, other, added):
    """text with added farads between net and other inside cell: the routing capacitor's value raised, or a new
    capacitor where the allowance has none."""
    lines = text.splitlines()
    block = blocks(text, "comparator.spice")[cell]
    name = route_name(cell, net, other)
    if name is None:
        extra = f"Cstudy_{net}_{other} {net} {other} {femtofarads(added)}"
        lines.insert(block.last, extra)
        return "\n".join(lines) + "\n", extra

    matches = [index for index in range(block.first, block.last) if lines[index].split()[:1] == [name]]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} lines of {name} in {cell}")
    index = matches[0]
    words = lines[index].split()
    if set(words[1:3]) != {net, other}:
        raise ValueError(f"{name} joins {words[1]} and {words[2]}, not {net} and {other}")
    words[3] = femtofarads(farads(words[3]) + added)
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", lines[index]


# Runs

def command(run, folder):
    return ["signoff", "sim", run.config, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
            "-D", f"netlist={folder / 'prelayout'}", "--out", str(folder / "sim")]


def simulate(run):
    """{figure: value} that the run printed, or None; the log is kept beside the run."""
    folder = STUDY / run.name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(BASE, folder / "prelayout")

    # Apply the capacitors
    netlist = folder / "prelayout/comparator.spice"
    text = netlist.read_text()
    changed = []
    for cell, net, other, added in run.edits:
        text, line = edit(text, cell, net, other, added)
        changed.append(f"{cell}: {line}")
    netlist.write_text(text)

    arguments = [str(word) for word in command(run, folder.relative_to(ROOT))]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)

    # Read the figure line
    figures = {}
    head = f"{run.bench} {run.corner}:"
    for line in result.stdout.splitlines():
        if line.startswith(head):
            for item in line[len(head):].split(","):
                key, _, value = item.strip().partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return result.returncode, figures, changed, arguments


def main():
    if not (BASE / "comparator.spice").is_file():
        print(f"wiring study: no {BASE.relative_to(ROOT)}/comparator.spice, run make layout netlist prelayout")
        return 1
    study = cases()
    runs = {}
    for case in study:
        runs.setdefault(case.base.name, case.base)
        runs.setdefault(case.run.name, case.run)

    # Start the regeneration runs first, as they are the longest
    order = sorted(runs.values(), key=lambda run: run.bench != "regen")
    results = {}
    print(f"wiring study: {len(order)} runs, {PARALLEL} at a time, in {STUDY.relative_to(ROOT)}", flush=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        pending = {pool.submit(simulate, run): run for run in order}
        for done in as_completed(pending):
            run = pending[done]
            code, figures, changed, arguments = done.result()
            results[run.name] = figures
            state = ("ok" if figures else "FAIL, no figures") + (f", exit {code}" if code else "")
            print(f"  {run.name}: {state}", flush=True)
            print(f"    {' '.join(arguments)}", flush=True)
            for line in changed:
                print(f"    {line}", flush=True)

    # Tabulate the figures
    rows = [("case", "corner", "figure", "base", "changed", "sensitivity", "unit")]
    failed = []
    for case in study:
        for figure in case.figures:
            base = results[case.base.name].get(figure)
            value = results[case.run.name].get(figure)
            for run, found in ((case.base, base), (case.run, value)):
                if found is None and (run.name, figure) not in failed:
                    failed.append((run.name, figure))
            if base is None or value is None:
                sensitivity = "FAIL"
            else:
                sensitivity = f"{(value - base) * case.scale / case.per_ff:+.4g}"
            rows.append((case.run.name, case.run.corner, figure,
                         "FAIL" if base is None else f"{base:.6g}", "FAIL" if value is None else f"{value:.6g}",
                         sensitivity, case.unit))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    table = "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)
    table += "\n"
    print()
    print(table, end="")
    (STUDY / "table.txt").write_text(table)

    # Fail the study on any missing figure
    for name, figure in failed:
        print(f"wiring study: FAIL {name} printed no {figure}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
