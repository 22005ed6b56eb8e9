"""Primitive generators"""

import math

import pytest

from pretrack.kit import Kit, KitError, ParameterError
from pretrack.primitives import DiffPair, PtapRing
from pretrack.primitives.diff_pair import finger_order
from drawtools import is_point_symmetric


def centroid(order, kind):
    places = [index for index, letter in enumerate(order) if letter == kind]
    return sum(places) / len(places)


@pytest.mark.parametrize("per_side, expected", [
    (2, "DABABD"),
    (4, "DABBABAABD"),
    (6, "DABABBBAAABABD"),
    (8, "DAABBBBAABBAAAABBD"),
])
def test_finger_order(per_side, expected):
    print(f"fingers per side {per_side}")
    order = finger_order(per_side)
    assert order == expected
    assert order.count("A") == order.count("B") == per_side
    active = order[1:-1]
    assert all(active[index] != active[-1 - index] for index in range(len(active)))
    if per_side >= 4:
        assert centroid(order, "A") == centroid(order, "B")


def test_two_fingers_a_side_are_one_place_off_centre():
    order = finger_order(2)
    assert centroid(order, "B") - centroid(order, "A") == 1


@pytest.mark.parametrize("per_side", [4, 6, 8, 10, 12, 20])
def test_every_larger_order_has_a_common_centroid(per_side):
    order = finger_order(per_side)
    assert centroid(order, "A") == centroid(order, "B")


@pytest.mark.parametrize("per_side", [1, 3, 5, 0, -2])
def test_finger_order_refuses_odd_or_small(per_side):
    with pytest.raises(ParameterError):
        finger_order(per_side)


@pytest.mark.parametrize("per_side", ["four", None, 2.5, "", True])
def test_finger_order_refuses_garbled(per_side):
    with pytest.raises(ParameterError):
        finger_order(per_side)


def test_reference_pair_is_the_comparator_input_size():
    pair = DiffPair(**DiffPair.reference)
    assert 60 <= pair.area_per_side <= 80


def test_width_at_the_kit_minimum_is_drawn():
    pair = DiffPair(w=0.42, l=0.5, fingers=2)
    assert pair.finger.w == 0.42 and pair.finger.l == 0.5


@pytest.mark.parametrize("w, l, message", [
    (0.415, 2.0, "w = 0.415 um is below the kit minimum of 0.42 um"),
    (8.0, 0.495, "l = 0.495 um is below the kit minimum of 0.5 um"),
])
def test_size_just_past_the_kit_limit_fails(w, l, message):
    with pytest.raises(ParameterError) as error:
        DiffPair(w=w, l=l, fingers=4)
    assert message in str(error.value)


@pytest.mark.parametrize("w", ["eight", None, math.nan, -8.0, 0, "8um", 8.0001, math.inf])
def test_garbled_width_fails(w):
    with pytest.raises(ParameterError) as error:
        DiffPair(w=w, l=2.0, fingers=4)
    assert "w" in str(error.value)


def test_wrong_kit_fails():
    with pytest.raises(KitError) as error:
        Kit("nokit")
    assert "nokit" in str(error.value)


def test_pair_on_wrong_kit_fails():
    with pytest.raises(KitError):
        DiffPair(**DiffPair.reference, kit=Kit("nokit"))


def test_pair_layout_places_every_finger():
    pair = DiffPair(**DiffPair.reference)
    layout = pair.layout()
    tcl = layout.tcl("out.gds")
    assert layout.instances == 10
    assert tcl.count("magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ") == 10
    assert layout.ports == ["D1", "D2", "G1", "G2", "S", "VSS"]


@pytest.mark.parametrize("width, height", [(1.995, 10.0), (10.0, 1.995), ("ten", 10.0), (10.0, None)])
def test_ring_refuses_small_or_garbled_box(width, height):
    with pytest.raises(ParameterError):
        PtapRing(width, height)


def test_ring_is_four_overlapping_sides():
    layout = PtapRing(**PtapRing.reference).layout()
    tcl = layout.tcl("out.gds")
    assert tcl.count("paint mvpsd") == 4
    assert tcl.count("paint mvpsc") == 4
    assert tcl.count("paint viali") == 4
    assert layout.ports == ["VSS"]


# Both sides drawn alike

@pytest.mark.parametrize("fingers", [2, 4])
def test_pair_is_drawn_point_symmetric(fingers):
    pair = DiffPair(w=2.0, l=0.5, fingers=fingers)
    layout = pair.layout()
    print(f"diff pair of {fingers} fingers a side, turned half a turn")
    assert is_point_symmetric(layout, pair.finger.width, pair.finger.height)


def test_pair_with_one_side_moved_is_not_symmetric():
    pair = DiffPair(w=2.0, l=0.5, fingers=4)
    pair.order = "DAABBBAABD"
    layout = pair.layout()
    assert not is_point_symmetric(layout, pair.finger.width, pair.finger.height)


def test_pair_buses_on_each_side():
    pair = DiffPair(**DiffPair.reference)
    pair.layout()
    below = [name for side, name in pair.row.buses if side == "bottom"]
    above = [name for side, name in pair.row.buses if side == "top"]
    print(f"below {below}, above {above}")
    assert below == ["G2", "D1", "S"] and above == ["S", "D2", "G1"]
    assert list(pair.row.links) == ["S"] and len(pair.row.links["S"]) == 1
