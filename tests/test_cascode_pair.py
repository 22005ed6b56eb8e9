"""Cascode pair generator"""

import math
import re
from pathlib import Path

import pytest

from benchtools import nfets, subckt_block
from pretrack.kit import Kit, KitError, ParameterError
from pretrack.primitives import CELLS, CascodePair
from drawtools import is_point_symmetric

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "cascode_pair.spice"
PORTS = "D1 D2 G S1 S2 VSS"


def centroid(order, kind):
    places = [index for index, letter in enumerate(order) if letter == kind]
    return sum(places) / len(places)


def devices(text):
    """Terminals, W and L of every device, in a sorted list."""
    found = nfets(subckt_block(text, "cascode_pair"))
    return sorted((drain, gate, source, body, values["W"], values["L"])
                  for name, drain, gate, source, body, values in found)


# Finger order

@pytest.mark.parametrize("per_side, expected", [
    (2, "DABABD"),
    (4, "DABBABAABD"),
    (6, "DABABBBAAABABD"),
])
def test_finger_order(per_side, expected):
    print(f"cascode pair with {per_side} fingers a side")
    order = CascodePair(w=2.0, l=0.5, fingers=per_side).order
    assert order == expected
    assert order.count("A") == order.count("B") == per_side
    if per_side >= 4:
        assert centroid(order, "A") == centroid(order, "B")


def test_reference_order():
    pair = CascodePair(**CascodePair.reference)
    assert pair.order == "DABABD"
    assert pair.finger.w == 2.0 and pair.finger.l == 0.5


@pytest.mark.parametrize("per_side", [1, 3, 0, -2])
def test_odd_or_small_finger_count_fails(per_side):
    with pytest.raises(ParameterError):
        CascodePair(w=2.0, l=0.5, fingers=per_side)


@pytest.mark.parametrize("per_side", ["two", None, 2.5, "", True])
def test_garbled_finger_count_fails(per_side):
    with pytest.raises(ParameterError):
        CascodePair(w=2.0, l=0.5, fingers=per_side)


# Sizes

def test_kit_minimum_is_drawn():
    pair = CascodePair(w=0.42, l=0.5, fingers=2)
    assert pair.finger.w == 0.42 and pair.finger.l == 0.5


@pytest.mark.parametrize("w, l, message", [
    (0.415, 0.5, "w = 0.415 um is below the kit minimum of 0.42 um"),
    (2.0, 0.495, "l = 0.495 um is below the kit minimum of 0.5 um"),
])
def test_size_just_past_the_kit_minimum_fails(w, l, message):
    with pytest.raises(ParameterError) as error:
        CascodePair(w=w, l=l, fingers=2)
    assert message in str(error.value)


@pytest.mark.parametrize("value", ["two", None, math.nan, -2.0, 0, "2um", 2.0001, math.inf, True])
def test_garbled_size_fails(value):
    with pytest.raises(ParameterError) as error:
        CascodePair(w=value, l=0.5, fingers=2)
    assert str(error.value).startswith("w ")
    with pytest.raises(ParameterError) as error:
        CascodePair(w=2.0, l=value, fingers=2)
    assert str(error.value).startswith("l ")


def test_wrong_kit_fails():
    with pytest.raises(KitError):
        CascodePair(**CascodePair.reference, kit=Kit("nokit"))


# Layout

def test_registered_for_the_build_and_the_layout_check():
    assert CELLS["cascode_pair"] is CascodePair


def test_layout_places_every_finger_and_port():
    pair = CascodePair(**CascodePair.reference)
    layout = pair.layout()
    tcl = layout.tcl("out.gds")
    assert layout.instances == 6
    assert tcl.count("magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ") == 6
    assert layout.ports == PORTS.split()


def test_sides_are_drawn_alike():
    pair = CascodePair(**CascodePair.reference)
    layout = pair.layout()
    row = pair.row
    print(f"cascode buses {list(row.buses)}")
    assert is_point_symmetric(layout, pair.finger.width, pair.finger.height)
    assert ("bottom", "D1") in row.buses and ("top", "D2") in row.buses
    assert ("top", "D1") not in row.buses and ("bottom", "D2") not in row.buses
    assert row.joined == ["G"] and len(row.links["G"]) == 1


# Netlists

def test_ports_of_both_netlists():
    generated = CascodePair(**CascodePair.reference).netlist()
    schematic = SCHEMATIC.read_text()
    print(f"schematic: {schematic.splitlines()[1]}")
    assert generated.splitlines()[0] == f".subckt cascode_pair {PORTS}"
    assert re.findall(r"^\.subckt .*$", schematic, re.M | re.I) == [f".subckt cascode_pair {PORTS}"]


def test_schematic_wiring():
    found = devices(SCHEMATIC.read_text())
    assert found == sorted([("D1", "G", "S1", "VSS", "2", "0.5")] * 2 + [("D2", "G", "S2", "VSS", "2", "0.5")] * 2)
    for name, drain, gate, source, body, values in nfets(subckt_block(SCHEMATIC.read_text(), "cascode_pair")):
        assert values["nf"] == "1" and values.get("m", "1") == "1"


def test_generated_netlist_equals_the_schematic():
    generated = CascodePair(**CascodePair.reference).netlist()
    assert devices(generated) == devices(SCHEMATIC.read_text())


@pytest.mark.parametrize("old, new", [("XM2 D2 G S2", "XM2 D2 G S1"), ("XM1 D1 G S1", "XM1 D2 G S1"),
                                      ("W=2 L=0.5 nf=1\nXM4", "W=2.02 L=0.5 nf=1\nXM4")])
def test_comparison_sees_a_changed_device(old, new):
    generated = CascodePair(**CascodePair.reference).netlist()
    changed = generated.replace(old, new)
    assert changed != generated
    assert devices(changed) != devices(SCHEMATIC.read_text())
