"""Connectivity check for cells without devices"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .kit import Kit
from .ngspice import statements

DEVICE = re.compile(r"^[xmrcdqXMRCDQ]\S*\s")


class WireCheckError(RuntimeError):
    pass


def subckt_ports(text, cell):
    """Ports of the .subckt named cell, and the lines of its body."""
    lines = [line for _, line in statements(text.splitlines())]
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
            raise WireCheckError(f"subcircuit {cell} has no .ends")
    raise WireCheckError(f"no subcircuit {cell}")


def devices(body):
    return [line for line in body if DEVICE.match(line)]


def extract(gds, cell, kit, folder, flat=False):
    """Magic extraction of cell in gds, as SPICE text; with flat, the kit's device cells flattened too."""
    if not Path(gds).is_file() or Path(gds).stat().st_size == 0:
        raise WireCheckError(f"no layout at {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise WireCheckError("magic is not on PATH")
    script = Path(folder) / "extract.tcl"
    out = Path(folder) / f"{cell}.ext.spice"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        *(["ext2spice hierarchy off"] if flat else []),
        f"ext2spice -o {out.name}",
        "quit -noprompt",
    ]) + "\n")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "HOME": str(folder)})
    log = result.stdout + result.stderr
    if result.returncode != 0 or not out.is_file():
        raise WireCheckError(f"magic could not extract {cell}: exit {result.returncode}")
    if f"Cell {cell} couldn't be read" in log or "No cell " + cell in log:
        raise WireCheckError(f"{gds} holds no cell {cell}")
    return out.read_text()


def check(gds, schematic, cell, kit=None):
    """Return a list of lines; raise WireCheckError on any mismatch."""
    kit = kit or Kit()
    if not Path(schematic).is_file():
        raise WireCheckError(f"no schematic at {schematic}")
    ports, body = subckt_ports(Path(schematic).read_text(), cell)
    if devices(body):
        raise WireCheckError(f"{schematic} holds devices, so this check does not apply")
    with tempfile.TemporaryDirectory() as folder:
        extracted = extract(gds, cell, kit, folder)
    drawn, _ = subckt_ports(extracted, cell)
    found = devices(extracted.splitlines())
    if found:
        raise WireCheckError(f"{cell} layout holds {len(found)} devices: {found[0].split()[0]}")
    if sorted(drawn) != sorted(ports):
        raise WireCheckError(f"{cell} layout has ports {' '.join(drawn) or 'none'}, schematic {' '.join(ports)}")
    return [f"{cell}: no device, ports {' '.join(drawn)} as in the schematic"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pretrack.wirecheck")
    parser.add_argument("cell")
    parser.add_argument("--gds", default=None)
    parser.add_argument("--schematic", default=None)
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    schematic = args.schematic or f"cells/{args.cell}.spice"
    try:
        for line in check(gds, schematic, args.cell):
            print(line)
    except WireCheckError as error:
        print(f"FAIL {error}")
        return 1
    print(f"PASS {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
