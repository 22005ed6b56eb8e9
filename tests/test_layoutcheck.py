"""Guard ring and dummy check"""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pretrack import layoutcheck, magic
from pretrack.devices import NFET, PFET, Finger
from pretrack.kit import Kit
from pretrack.layoutcheck import LayoutCheckError, check, main
from pretrack.magic import Layout, Rect
from pretrack.own import OWN
from pretrack.primitives import CELLS, VARIANTS, DiffPair, PtapRing, make
from pretrack.primitives.nwell_ring import WELL_OVERLAP
from pretrack.rings import RING_WIDTH, draw_ring

ROOT = Path(__file__).resolve().parent.parent
KIT = Kit()


def draw(layout, folder):
    print(f"drawing {layout.cell}")
    return magic.run(layout, KIT, folder)


def erase(layout, rect):
    layout.box(rect)
    layout.lines.append("erase")


def strip(gds, name, layer=(64, 20)):
    """A copy of a drawn cell named name, with every shape of one GDS layer removed from its whole hierarchy."""
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layout.find_layer(*layer))
    layout.top_cell().name = name
    copy = Path(gds).with_name(f"{name}.gds")
    layout.write(str(copy))
    return copy


NMOS = Finger(1.0, 0.5)
PMOS = Finger(1.0, 0.5, PFET)
NMOS_AT = (1.76, 1.515)
PMOS_AT = (1.58, 7.995)
# Read from the kit's turned pfet of W 1 and L 0.5: gate contact 0.72 um right of and 0.18 um above its
# corner, met1 columns 0.23 um wide at 0.21 and 1.0 um right of it, from 0.5 to 1.5 um above it
PMOS_GATE = (PMOS_AT[0] + 0.72, PMOS_AT[1] + 0.18)
PMOS_COLUMNS = [Rect(PMOS_AT[0] + x, PMOS_AT[1] + 0.5, PMOS_AT[0] + x + 0.23, PMOS_AT[1] + 1.5)
                for x in (0.21, 1.0)]


def two_rings(name, tied=""):
    """One nfet finger in a p-tap ring below one turned pfet finger in an n-tap ring.

    The gates are joined across the channel. With tied ("gate" or "all") the pfet's gate or all its
    terminals are tied to its ring instead, and the nfet is left unwired.
    """
    layout = Layout(name)
    draw_ring(layout, Rect(0.8, 0.8, 3.8, 3.8), bare=("top",))
    layout.device(NFET, "MN", *NMOS_AT, NMOS.parameters)

    # Draw the n-well and its ring above the channel
    inner = Rect(0.8, 7.4, 3.8, 10.4)
    layout.paint("nwell", inner.grow(RING_WIDTH + WELL_OVERLAP))
    draw_ring(layout, inner, tap="mvnsd", contact="mvnsc", bare=("bottom",))
    layout.device(PFET, "MP", *PMOS_AT, PMOS.turned_parameters)

    # Tie the pfet to the top and left sides of its ring
    if tied == "all":
        for column in PMOS_COLUMNS:
            layout.paint("metal1", Rect(column.x0, column.cy, column.x1, inner.y1 + 0.1))
    if tied:
        x, y = PMOS_GATE
        layout.paint("metal1", Rect(inner.x0 - 0.1, y - 0.115, x, y + 0.115))
        return layout

    # Cross both bare sides in met1
    gate = NMOS.gate(*NMOS_AT)
    layout.paint("metal1", Rect(gate.cx - 0.115, gate.cy, gate.cx + 0.115, PMOS_GATE[1]))
    return layout


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("layouts")


@pytest.fixture(scope="module")
def cmos(folder):
    return draw(two_rings("two_rings"), folder)


@pytest.mark.parametrize("name", list(CELLS) + list(VARIANTS))
def test_every_primitive_passes(folder, name):
    cell = make(name)
    result = check(draw(cell.layout(), folder), name)
    print(result.line())
    assert result.passed
    assert result.rings == 1 and result.open_rings == 0


def test_ring_with_a_gap_of_one_grid_step_fails(folder):
    layout = PtapRing(**PtapRing.reference).layout()
    layout.cell = "ring_gap"
    erase(layout, Rect(0.0, RING_WIDTH + 0.05, RING_WIDTH, RING_WIDTH + 0.055))
    result = check(draw(layout, folder))
    print(result.line())
    assert not result.passed
    assert result.open_rings == 1


def test_ring_without_gap_after_touching_the_edge_passes(folder):
    layout = PtapRing(**PtapRing.reference).layout()
    layout.cell = "ring_notch"
    erase(layout, Rect(0.0, RING_WIDTH + 0.05, RING_WIDTH - 0.3, RING_WIDTH + 0.055))
    result = check(draw(layout, folder))
    assert result.passed


def test_closed_ring_that_misses_a_device_fails(folder):
    pair = DiffPair(**DiffPair.reference)
    layout = pair.layout()
    layout.cell = "pair_outside"
    right = max(float(line.split()[3].rstrip("um")) for line in layout.lines if line.startswith("box "))
    layout.device(NFET, "MX", right + 2.0, 2.0, pair.finger.parameters)
    result = check(draw(layout, folder))
    print(result.line())
    assert not result.passed
    assert result.outside == 1
    assert result.open_rings == 0


@pytest.mark.parametrize("order, side", [("DABBAABBA", "right"), ("ABBAABBAD", "left")])
def test_row_with_a_dummy_at_one_end_only_fails(folder, order, side):
    pair = DiffPair(**DiffPair.reference)
    pair.order = order
    layout = pair.layout()
    layout.cell = f"pair_no_{side}_dummy"
    result = check(draw(layout, folder))
    print(result.line())
    assert not result.passed
    assert result.problems == [f"row 1 does not end in a dummy on the {side}"]


def test_two_ring_cell_passes_only_unmatched(cmos):
    result = check(cmos, "two_rings", matched=False)
    print(result.line())
    assert result.passed
    assert (result.rings, result.open_rings, result.outside) == (2, 0, 0)
    assert [[device.kind for device in row] for row in result.rows] == [["M"], ["P"]]
    matched = check(cmos, "two_rings")
    print(matched.line())
    assert matched.problems == [f"row {number} has 1 device(s), too few for two dummies and a device"
                                for number in (1, 2)]


# A pfet with only its gate on the ring has terminals of the device cell alone, whose net numbers
# repeat those of the two rings
@pytest.mark.parametrize("tied, dummy", [("all", True), ("gate", False)])
def test_dummy_tied_to_the_ntap_ring_is_found(folder, tied, dummy):
    result = check(draw(two_rings(f"two_rings_tied_{tied}", tied=tied), folder), matched=False)
    print(result.line())
    assert result.passed
    assert [[device.dummy for device in row] for row in result.rows] == [[False], [dummy]]


def test_two_ring_cell_without_its_nwell_fails(cmos):
    result = check(strip(cmos, "two_rings_no_well"), matched=False)
    print(result.line())
    assert result.problems == ["1 p-channel device(s) outside an n-well"]


def test_two_ring_cell_with_a_gap_in_its_ntap_ring_fails(folder):
    layout = two_rings("two_rings_gap")

    # Cut the left side of the n-tap ring below its contacts
    erase(layout, Rect(0.0, 7.45, RING_WIDTH, 7.455))
    result = check(draw(layout, folder), matched=False)
    print(result.line())
    assert not result.passed
    assert (result.rings, result.open_rings, result.outside) == (2, 1, 1)


def test_pfet_without_its_nwell_fails(folder):
    layout = PtapRing(**PtapRing.reference).layout()
    layout.cell = "pfet_drawn"
    layout.device(PFET, "MP", 4.0, 4.0, PMOS.turned_parameters)
    result = check(strip(draw(layout, folder), "pfet_no_well"), matched=False)
    print(result.line())
    assert result.problems == ["1 p-channel device(s) outside an n-well"]


def test_resistor_on_psdm_is_no_p_channel_device(folder):
    result = check(draw(make("resistor_array").layout(), folder), "resistor_array")
    print(result.line())
    assert result.passed
    assert result.outside_well == 0
    assert {device.kind for device in result.devices} == {"R"}


def test_cell_without_a_ring_fails(folder):
    layout = Layout("no_ring")
    layout.paint("metal1", Rect(0.0, 0.0, 2.0, 2.0))
    result = check(draw(layout, folder))
    print(result.line())
    assert result.problems == ["no guard ring"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no GDS"):
        check(tmp_path / "diff_pair.gds")


def test_empty_gds_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(LayoutCheckError, match="is empty"):
        check(empty)


def test_garbled_gds_fails():
    with pytest.raises(LayoutCheckError, match="not readable"):
        check(ROOT / "tests" / "cases" / "garbled_layout.txt")


def test_wrong_cell_fails(folder):
    gds = draw(PtapRing(**PtapRing.reference).layout(), folder)
    with pytest.raises(LayoutCheckError, match="not diff_pair"):
        check(gds, "diff_pair")


def test_command_exits_non_zero_on_any_failure(folder, tmp_path, capsys):
    gds = draw(PtapRing(**PtapRing.reference).layout(), folder)
    assert main([str(gds)]) == 0
    assert main([str(gds), str(tmp_path / "none.gds")]) == 1
    out = capsys.readouterr().out
    assert "LAYOUT CHECK FAIL: 1 of 2 cells passed" in out


def test_command_checks_every_cell_by_default(tmp_path, capsys):
    assert main(["--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"LAYOUT CHECK FAIL: 0 of {len(CELLS) + len(VARIANTS) + len(OWN)} cells passed" in out


def test_command_checks_own_cells_without_the_dummy_rules(cmos, tmp_path, monkeypatch, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(cmos, gds)
    shutil.copy(strip(cmos, "two_rings_no_well"), gds)
    magic.run(PtapRing(**PtapRing.reference).layout(), KIT, tmp_path)
    monkeypatch.setattr(layoutcheck, "CELLS", {"ptap_ring": PtapRing})
    monkeypatch.setattr(layoutcheck, "VARIANTS", {})

    # Pass a sound own cell, then fail on one without its n-well
    monkeypatch.setattr(layoutcheck, "OWN", {"two_rings": two_rings})
    assert main(["--build", str(tmp_path)]) == 0
    assert main([str(gds / "two_rings.gds")]) == 0
    monkeypatch.setattr(layoutcheck, "OWN", {"two_rings": two_rings, "two_rings_no_well": two_rings})
    assert main(["--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "two_rings_no_well: rings 2" in out and "FAIL 1 p-channel device(s) outside an n-well" in out
    assert "LAYOUT CHECK FAIL: 2 of 3 cells passed" in out
