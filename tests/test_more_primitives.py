"""Mirror, latch, resistor and n-well generators"""

from pathlib import Path

import pytest

from benchtools import devices
from pretrack.kit import Kit, KitError, ParameterError
from pretrack.primitives import CELLS, VARIANTS, CurrentMirror, LatchPair, NwellRing, ResistorArray, make
from pretrack.primitives.current_mirror import finger_order as mirror_order
from pretrack.primitives.resistor_array import chain, unit_order
from drawtools import is_point_symmetric
from pretrack.primitives import make

ROOT = Path(__file__).resolve().parent.parent


def centroid(order, kind):
    places = [index for index, letter in enumerate(order) if letter == kind]
    return sum(places) / len(places)


@pytest.mark.parametrize("reference, ratio, expected", [
    (2, 1, "DROORD"),
    (1, 4, "DOOROOD"),
    (2, 4, "DOOROOOOROOD"),
    (4, 1, "DROROORORD"),
    (1, 2, "DOROD"),
    (3, 2, "DOROOROOROD"),
])
def test_mirror_order(reference, ratio, expected):
    print(f"mirror {reference} reference fingers at 1:{ratio}")
    order = mirror_order(reference, ratio)
    assert order == expected
    assert order.count("O") == ratio * order.count("R")
    assert order == order[::-1]
    assert centroid(order, "R") == centroid(order, "O")


@pytest.mark.parametrize("reference, ratio", [(1, 1), (3, 1), (1, 3), (0, 4), (2, 0)])
def test_mirror_order_without_symmetry_or_too_small_fails(reference, ratio):
    with pytest.raises(ParameterError):
        mirror_order(reference, ratio)


@pytest.mark.parametrize("value", ["two", None, 1.5, True])
def test_mirror_order_garbled_fails(value):
    with pytest.raises(ParameterError):
        mirror_order(value, 4)
    with pytest.raises(ParameterError):
        mirror_order(2, value)


@pytest.mark.parametrize("cell", [CurrentMirror, LatchPair])
@pytest.mark.parametrize("w, l, message", [
    (0.415, 2.0, "w = 0.415 um is below the kit minimum of 0.42 um"),
    (4.0, 0.495, "l = 0.495 um is below the kit minimum of 0.5 um"),
    ("wide", 2.0, "w must be a length"),
])
def test_mos_size_past_the_limit_or_garbled_fails(cell, w, l, message):
    parameters = dict(cell.reference, w=w, l=l)
    with pytest.raises(ParameterError) as error:
        cell(**parameters)
    assert message in str(error.value)


@pytest.mark.parametrize("cell", [CurrentMirror, LatchPair])
def test_mos_cells_at_the_kit_minimum_are_drawn(cell):
    built = cell(**dict(cell.reference, w=0.42, l=0.5))
    assert built.finger.w == 0.42


@pytest.mark.parametrize("cell", [CurrentMirror, LatchPair, ResistorArray])
def test_wrong_kit_fails(cell):
    with pytest.raises(KitError):
        cell(**cell.reference, kit=Kit("nokit"))


def test_mirror_layout():
    mirror = CurrentMirror(**CurrentMirror.reference)
    layout = mirror.layout()
    assert mirror.ratio == 4
    assert layout.instances == 12
    assert layout.ports == ["REF", "OUT", "G", "S", "VSS"]


def test_latch_rails_on_opposite_sides():
    latch = LatchPair(**LatchPair.reference)
    assert latch.order == "DABBABAABD"
    layout = latch.layout()
    assert layout.instances == 10
    assert layout.ports == ["D1", "D2", "S", "VSS"]
    buses = latch.row.buses
    print(f"latch buses {list(buses)}")
    assert set(buses) == {("bottom", "D1"), ("bottom", "S"), ("top", "S"), ("top", "D2")}
    assert is_point_symmetric(layout, latch.finger.width, latch.finger.height)


@pytest.mark.parametrize("groups, units, expected", [
    (2, 2, "DABABD"),
    (2, 4, "DABBABAABD"),
    (1, 3, "DAAAD"),
    (1, 64, "D" + "A" * 64 + "D"),
])
def test_unit_order(groups, units, expected):
    print(f"array of {groups} groups of {units}")
    assert unit_order(groups, units) == expected


@pytest.mark.parametrize("groups, units", [(3, 2), (0, 2), (2, 3), (2, 1), (1, 0), ("two", 2), (2, None)])
def test_unit_order_refused(groups, units):
    with pytest.raises(ParameterError):
        unit_order(groups, units)


def test_series_chain_alternates_sides():
    links, ends = chain([0, 3, 4, 7], "series")
    assert links == [("top", 0, 3), ("bottom", 3, 4), ("top", 4, 7)]
    assert ends == [("bottom", 0), ("bottom", 7)]
    links, ends = chain([1, 2, 5], "series")
    assert ends == [("bottom", 1), ("top", 5)]
    assert chain([4], "series") == ([], [("bottom", 4), ("top", 4)])


def test_turned_chain_is_the_first_turned():
    print("group B of ABBABAAB against group A turned half a turn")
    links, ends = chain([1, 2, 4, 7], "series", turned=True)
    assert links == [("bottom", 4, 7), ("top", 2, 4), ("bottom", 1, 2)]
    assert ends == [("top", 7), ("top", 1)]
    first_links, first_ends = chain([0, 3, 5, 6], "series")
    flip = {"top": "bottom", "bottom": "top"}
    assert sorted(links) == sorted((flip[side], 7 - second, 7 - first) for side, first, second in first_links)
    assert ends == [(flip[side], 7 - place) for side, place in first_ends]


@pytest.mark.parametrize("name", ["resistor_array_parallel", "resistor_array_load"])
def test_turned_arrays_are_drawn_point_symmetric(name):
    array = make(name)
    layout = array.layout()
    print(f"{name}: {array.order} turned half a turn")
    assert array.turned
    assert is_point_symmetric(layout, array.w, array.l + 4.16, contacts=False)


@pytest.mark.parametrize("name", ["resistor_array", "resistor_array_wide"])
def test_ratio_arrays_cross_the_row_alike(name):
    array = make(name)
    layout = array.layout()
    print(f"{name}: {array.order}, both groups from their first place")
    assert not array.turned
    assert not is_point_symmetric(layout, array.w, array.l + 4.16, contacts=False)
    sides = {}
    for group in "AB":
        places = [index for index, kind in enumerate(array.order) if kind == group]
        links, _ = chain(places, array.connection)
        sides[group] = sorted(side for side, _, _ in links)
    assert sides["A"] == sides["B"]


@pytest.mark.parametrize("value", ["yes", 1, None])
def test_garbled_turn_fails(value):
    with pytest.raises(ParameterError):
        ResistorArray(**ResistorArray.reference, turned=value)


def test_parallel_chain_joins_every_unit():
    links, ends = chain([1, 2, 5, 6], "parallel")
    assert links == [("bottom", 1, 6), ("top", 1, 6)]
    assert ends == [("bottom", 1), ("top", 1)]


@pytest.mark.parametrize("parameters, message", [
    ({"w": 1.0}, "not a res_high_po width"),
    ({"l": 0.495}, "below the kit minimum of 0.5 um"),
    ({"l": "long"}, "l must be a length"),
    ({"connection": "mesh"}, "must be 'series' or 'parallel'"),
    ({"units": 3}, "must be even"),
])
def test_resistor_array_refuses(parameters, message):
    with pytest.raises(ParameterError) as error:
        ResistorArray(**dict(ResistorArray.reference, **parameters))
    assert message in str(error.value)


def test_resistor_array_layout():
    array = ResistorArray(**ResistorArray.reference)
    layout = array.layout()
    assert array.model == "sky130_fd_pr__res_high_po_1p41"
    assert layout.instances == 10
    assert layout.ports == ["A1", "A2", "B1", "B2", "VSS"]
    one = ResistorArray(w=1.41, l=7.0, units=8, groups=1, connection="parallel")
    assert one.layout().ports == ["A1", "A2", "VSS"]


@pytest.mark.parametrize("width, height", [(1.995, 10.0), ("ten", 10.0)])
def test_nwell_ring_refuses(width, height):
    with pytest.raises(ParameterError):
        NwellRing(width, height)


def test_nwell_ring_layout():
    tcl = NwellRing(**NwellRing.reference).layout().tcl("x.gds")
    assert tcl.count("paint nwell") == 1
    assert tcl.count("paint mvnsd") == 4 and tcl.count("paint mvnsc") == 4


@pytest.mark.parametrize("name", list(CELLS))
def test_generated_netlist_matches_the_schematic(name):
    generated = CELLS[name](**CELLS[name].reference).netlist()
    schematic = (ROOT / "cells" / f"{name}.spice").read_text()
    print(f"{name}: {len(devices(generated, empty=True))} devices")
    assert generated.splitlines()[0] == next(line for line in schematic.splitlines() if line.startswith(".subckt"))
    assert devices(generated, empty=True) == devices(schematic, empty=True)


def test_netlist_comparison_sees_a_swapped_drain():
    generated = CurrentMirror(**CurrentMirror.reference).netlist()
    schematic = (ROOT / "cells" / "current_mirror.spice").read_text()
    swapped = generated.replace("XM3 REF G", "XM3 OUT G")
    assert devices(swapped, empty=True) != devices(schematic, empty=True)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_variants_are_valid(name):
    cell = make(name)
    assert cell.netlist().startswith(f".subckt {name} ")
    assert cell.layout().cell == name


def test_one_to_one_mirror_is_drawn_as_a_pair():
    mirror = make("current_mirror_1to1")
    layout = mirror.layout()
    print(f"current_mirror_1to1: {mirror.order}, joined {mirror.row.joined}")
    assert mirror.order == "DROROD"
    assert mirror.row.joined == ["S", "G"]
    assert [len(mirror.row.links[name]) for name in ("S", "G")] == [1, 2]
    assert is_point_symmetric(layout, mirror.finger.width, mirror.finger.height)


def test_ratioed_mirror_keeps_its_interdigitated_row():
    mirror = CurrentMirror(**CurrentMirror.reference)
    layout = mirror.layout()
    assert mirror.order == "D" + mirror_order(2, 4)[1:-1] + "D"
    assert mirror.row.joined == []
    assert not is_point_symmetric(layout, mirror.finger.width, mirror.finger.height)
