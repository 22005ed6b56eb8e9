"""Comparator block"""

import pytest

from pretrack import block
from pretrack.block import BlockError, Wiring, check, contacts, pick
from pretrack.cmos import CmosCell
from pretrack.sizes import COMPARATOR


@pytest.fixture(scope="module")
def built():
    print("placing and routing the comparator")
    return block.build()


def test_core_cells_sit_on_the_axis(built):
    placed, _, _ = built
    for name in block.CORE:
        item = placed[name]
        axis = item.point(item.axis, 0)[0]
        assert axis == pytest.approx(0.0, abs=1e-6), name


def test_cells_stand_apart(built):
    placed, _, _ = built
    items = list(placed.values())
    for index, first in enumerate(items):
        for second in items[index + 1:]:
            a, b = first.outline, second.outline
            apart = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
            assert apart >= block.GAP - 1e-6, (first.name, second.name)


def test_every_instance_port_is_wired(built):
    print("checking that every port of every instance is on a route, a supply pin or a ring")
    wired = {(name, port) for _, pins in block.ROUTES.values() for name, port, _, _ in pins}
    wired |= {(name, port) for name, port, _, _ in block.SUPPLY}
    for name, cell, ports in COMPARATOR["instances"]:
        for port, net in ports.items():
            if (name, port) in wired:
                continue
            assert net in ("VDD", "VSS"), f"{name}.{port} on {net} is not routed"


def test_routes_name_the_nets_of_the_schematic():
    nets = {net for _, _, ports in COMPARATOR["instances"] for net in ports.values()} - {"VDD", "VSS"}
    assert set(block.ROUTES) == nets


def test_bias_array_is_turned_with_its_rd_end_level_with_the_switch(built):
    placed, _, _ = built
    bias, enable = placed["xbias"], placed["xenable"]
    assert bias.flip
    _, _, a2 = pick(bias, "A2", 0.0)
    _, _, rd = pick(enable, "RD", 0.0)
    assert a2 == pytest.approx(rd, abs=1e-6)
    assert bias.outline.x0 >= enable.outline.x1 + block.GAP - 1e-6


def test_matched_spines_have_equal_lengths(built):
    _, wiring, _ = built
    for first, second in block.MATCHED:
        spans = {}
        for net in (first, second):
            x = block.ROUTES[net][0]
            spines = [rect for name, layer, rect in wiring.shapes
                      if name == net and layer == "metal3" and abs(rect.cx - x) < 1e-6 and rect.height > 1]
            spans[net] = (min(rect.y0 for rect in spines), max(rect.y1 for rect in spines))
        assert spans[first] == pytest.approx(spans[second]), (first, second)


def test_wiring_keeps_its_spacing(built):
    placed, wiring, _ = built
    assert check(wiring, placed) == []


def test_checker_sees_two_nets_too_close():
    wiring = Wiring()
    wiring.wire("A", "metal3", 0.0, 0.0, 0.0, 5.0)
    wiring.wire("B", "metal3", 0.55, 0.0, 0.55, 5.0)
    wiring.wire("A", "metal4", 3.0, 0.0, 3.0, 5.0)
    wiring.wire("A", "metal4", 3.3, 0.0, 3.3, 5.0)
    problems = check(wiring, {})
    print(problems)
    assert len(problems) == 1 and "metal3: A" in problems[0]
    wiring = Wiring()
    wiring.wire("A", "metal3", 0.0, 0.0, 0.0, 5.0)
    wiring.wire("B", "metal3", 0.61, 0.0, 0.61, 5.0)
    assert check(wiring, {}) == []


def test_stack_climbs_from_met1_to_met4():
    wiring = Wiring()
    wiring.stack("A", "metal1", 1.0, 1.0, "metal4")
    layers = [layer for _, layer, _ in wiring.shapes]
    for layer in ("via1", "metal2", "via2", "metal3", "via3", "metal4"):
        assert layer in layers
    assert "metal1" in layers


def test_missing_port_contact_fails(built):
    placed, _, _ = built
    with pytest.raises(BlockError, match="no contact"):
        pick(placed["xlatch"], "G9", 0.0)


def test_own_cell_contacts_are_its_pads(built):
    placed, _, _ = built
    item = placed["xslave"]
    assert isinstance(item.generator, CmosCell)
    found = contacts(item, "INP")
    assert found and all(layer == "metal1" for layer, _, _ in found)


def test_ports_are_labelled_once_each(built):
    placed, wiring, labels = built
    assert sorted(labels) == sorted(block.PORTS)
    text = block.tcl(placed, wiring, labels, "x.gds").split(f"load {block.NAME}\n", 1)[1]
    for port in block.PORTS:
        assert text.count(f"label {port} ") == 1
    for name in placed:
        assert f"identify {name}\n" in text
