"""Simulations shared by the test session"""

import sys

import pytest

from benchtools import CELLS, MODELS, ROOT, comparator_deck, once, run_deck
from pretrack import noise, sizing
from pretrack.corners import corner, header


@pytest.fixture(scope="session")
def session_folder(tmp_path_factory, worker_id):
    """A folder that every worker of this session sees: the session's own base under one process, and the
    folder above the workers' bases under pytest-xdist."""
    base = tmp_path_factory.getbasetemp()
    return base if worker_id == "master" else base.parent


@pytest.fixture(scope="session")
def hand(session_folder):
    """Hand figures of the sizing module at the nine corners."""
    return once(session_folder, "hand", lambda folder: sizing.evaluate(None, folder))


@pytest.fixture(scope="session")
def tt_27():
    if not MODELS.is_file():
        pytest.fail(f"no models at {MODELS}")
    return header(corner("tt_27")), noise.CELL.read_text()


@pytest.fixture(scope="session")
def tt_noise_sources(session_folder, tt_27):
    """The noise sources sized from .noise at tt_27, with the folder of their runs."""
    def size(folder):
        return folder, noise.size(folder, *tt_27)
    return once(session_folder, "noise_sizing", size)


@pytest.fixture(scope="session")
def tt_gain(session_folder, tt_27):
    """The decision gain of the noise bench at tt_27."""
    def gain(folder):
        found = noise.decision_gain(folder, *tt_27)
        print(f"noise: gain {found.gain:.1f} at {found.delay * 1e12:.0f} ps after the strobe, "
              f"offset {found.offset * 1e6:+.2f} uV")
        return found
    return once(session_folder, "noise_gain", gain)


@pytest.fixture(scope="session")
def tt_kickback_log(session_folder):
    """The log of the kickback bench on the schematic at tt_27."""
    sys.path.insert(0, str(ROOT / "xschem"))
    import kickback_tb

    def run(folder):
        deck = comparator_deck(kickback_tb.deck(), header(corner("tt_27")))
        return run_deck(folder, deck, [("comparator.spice", (CELLS / "comparator.spice").read_text())])
    return once(session_folder, "kickback_tt_27", run)
