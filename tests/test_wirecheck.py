"""Ring connectivity stand-in"""

from pathlib import Path

import pytest

from benchtools import once
from pretrack.build import main as build
from pretrack.wirecheck import WireCheckError, check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def built(session_folder):
    def draw(folder):
        print(f"drawing cells in {folder}")
        assert build(["--build", str(folder)]) == 0
        return folder / "gds"
    return once(session_folder, "wirecheck_build", draw)


def test_ring_as_built_passes(built):
    lines = check(built / "ptap_ring.gds", ROOT / "cells" / "ptap_ring.spice", "ptap_ring")
    assert lines == ["ptap_ring: no device, ports VSS as in the schematic"]


def test_layout_with_devices_fails(built):
    with pytest.raises(WireCheckError, match=r"holds \d+ devices"):
        check(built / "diff_pair.gds", CASES / "diff_pair_wires_only.spice", "diff_pair")


def test_port_missing_from_layout_fails(built):
    with pytest.raises(WireCheckError, match="ports VSS, schematic VSS VDD"):
        check(built / "ptap_ring.gds", CASES / "ptap_ring_two_ports.spice", "ptap_ring")


def test_schematic_with_devices_is_refused(built):
    with pytest.raises(WireCheckError, match="holds devices"):
        check(built / "diff_pair.gds", ROOT / "cells" / "diff_pair.spice", "diff_pair")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(WireCheckError, match="no layout"):
        check(tmp_path / "ptap_ring.gds", ROOT / "cells" / "ptap_ring.spice", "ptap_ring")


def test_garbled_layout_fails():
    with pytest.raises(WireCheckError, match="could not extract"):
        check(CASES / "garbled_layout.txt", ROOT / "cells" / "ptap_ring.spice", "ptap_ring")


def test_wrong_cell_name_fails(built):
    with pytest.raises(WireCheckError):
        check(built / "diff_pair.gds", ROOT / "cells" / "ptap_ring.spice", "ptap_ring")


def test_garbled_schematic_fails(built):
    with pytest.raises(WireCheckError, match="no .ends"):
        check(built / "ptap_ring.gds", CASES / "ptap_ring_no_ends.spice", "ptap_ring")


def test_missing_schematic_fails(built, tmp_path):
    with pytest.raises(WireCheckError, match="no schematic"):
        check(built / "ptap_ring.gds", tmp_path / "none.spice", "ptap_ring")


def test_nwell_ring_as_built_passes(built):
    lines = check(built / "nwell_ring.gds", ROOT / "cells" / "nwell_ring.spice", "nwell_ring")
    assert lines == ["nwell_ring: no device, ports VNW as in the schematic"]


def test_nwell_ring_against_the_ptap_schematic_fails(built):
    with pytest.raises(WireCheckError):
        check(built / "nwell_ring.gds", ROOT / "cells" / "ptap_ring.spice", "ptap_ring")
