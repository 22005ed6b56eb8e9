"""ngspice batch runs and netlist text"""

import os
import shutil
import subprocess
from pathlib import Path


def run(folder, deck, name, error, timeout=600):
    """Run a deck in batch on one thread in its own folder and return the log; error (an exception class)
    when ngspice is missing, times out or exits non-zero."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.spice"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice {name} ran past {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice {name} exited {result.returncode} in {folder}")
    return log


def statements(lines):
    """(index of the first line, text) of each statement, with its + continuation lines joined."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((index, line))
    return joined
