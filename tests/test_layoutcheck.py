"""Guard ring and dummy check"""

from pathlib import Path

import pytest

from pretrack import magic
from pretrack.devices import NFET
from pretrack.kit import Kit
from pretrack.layoutcheck import LayoutCheckError, check, main
from pretrack.magic import Layout, Rect
from pretrack.primitives import CELLS, VARIANTS, DiffPair, PtapRing, make
from pretrack.rings import RING_WIDTH

ROOT = Path(__file__).resolve().parent.parent
KIT = Kit()


def draw(layout, folder):
    print(f"drawing {layout.cell}")
    return magic.run(layout, KIT, folder)


def erase(layout, rect):
    layout.box(rect)
    layout.lines.append("erase")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("layouts")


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
    assert f"LAYOUT CHECK FAIL: 0 of {len(CELLS) + len(VARIANTS)} cells passed" in out
