"""Comparator sizes"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchtools import devices
from pretrack.primitives import CELLS, VARIANTS, make
from pretrack.sizes import PRIMITIVES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZES = [name for name in PRIMITIVES if name not in CELLS]


def schematic_netlist(name):
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run bash scripts/netlist.sh {name}")
    return path.read_text()


def test_five_sizes_are_variants():
    print(f"sizes: {', '.join(SIZES)}")
    assert SIZES == ["diff_pair_input", "diff_pair_steer", "current_mirror_tail",
                     "resistor_array_load", "resistor_array_bias"]
    for name in SIZES:
        base, parameters = PRIMITIVES[name]
        assert VARIANTS[name] == (CELLS[base], parameters)


@pytest.mark.parametrize("name", [name for name in PRIMITIVES if name in CELLS])
def test_reference_sizes_match_the_classes(name):
    base, parameters = PRIMITIVES[name]
    print(f"{name}: {parameters}")
    assert base == name
    assert parameters == CELLS[name].reference


@pytest.mark.parametrize("name", SIZES)
def test_schematic_holds_the_generated_devices(name):
    generated = make(name).netlist()
    schematic = schematic_netlist(name)
    print(f"{name}: {len(devices(generated))} devices")
    assert generated.splitlines()[0] == next(line for line in schematic.splitlines() if line.startswith(".subckt"))
    assert devices(schematic) == devices(generated)


@pytest.mark.parametrize("name", SIZES)
def test_schematic_and_symbol_are_current(name, tmp_path):
    script = ROOT / "xschem" / "variants.py"
    for suffix in ("sch", "sym"):
        text = (ROOT / "xschem" / f"{name}.{suffix}").read_text()
        assert text.splitlines()[1] == "# Written by xschem/variants.py from the Python primitive. Do not edit by hand."
    copy = tmp_path / "xschem"
    copy.mkdir()
    for path in (ROOT / "xschem").glob("*.sym"):
        (copy / path.name).write_text(path.read_text())
    (copy / "variants.py").write_text(script.read_text())
    print(f"{name}: running variants.py in {copy}")
    subprocess.run([sys.executable, str(copy / "variants.py")], check=True, cwd=tmp_path,
                   env=os.environ | {"PYTHONPATH": str(ROOT / "src")})
    for suffix in ("sch", "sym"):
        assert (copy / f"{name}.{suffix}").read_text() == (ROOT / "xschem" / f"{name}.{suffix}").read_text()


def pins(path):
    return [line for line in path.read_text().splitlines() if line.startswith("B 5 ")]


def drawing(path):
    return [line for line in path.read_text().splitlines() if line[:1] in "LBT"]


@pytest.mark.parametrize("name", SIZES)
def test_symbol_keeps_the_base_geometry(name):
    base, _ = PRIMITIVES[name]
    ports = make(name).ports
    variant = ROOT / "xschem" / f"{name}.sym"
    print(f"{name}: pins {ports} against {base}.sym")
    assert [re.search(r"name=(\S+)", line)[1] for line in pins(variant)] == ports
    assert set(drawing(variant)) <= set(drawing(ROOT / "xschem" / f"{base}.sym"))
    if ports == make(base).ports:
        assert drawing(variant) == drawing(ROOT / "xschem" / f"{base}.sym")


def test_one_group_symbol_keeps_a1_and_a2_in_place():
    lines = pins(ROOT / "xschem" / "resistor_array_bias.sym")
    base = [line for line in pins(ROOT / "xschem" / "resistor_array.sym") if "name=A" in line or "name=VSS" in line]
    assert lines == base


def test_one_group_symbol_has_no_loose_leads():
    text = (ROOT / "xschem" / "resistor_array_bias.sym").read_text()
    assert "B1" not in text and "B2" not in text
    assert "L 4 80 " not in text


# Comparison cases

def steer():
    return schematic_netlist("diff_pair_steer")


def test_comparison_sees_a_swapped_drain():
    changed = steer().replace("XM2 D2 G2 S", "XM2 D1 G2 S", 1)
    assert changed != steer()
    assert devices(changed) != devices(make("diff_pair_steer").netlist())


def test_comparison_sees_a_width_just_off():
    changed = steer().replace("W=2 ", "W=2.005 ", 1)
    assert changed != steer()
    assert devices(changed) != devices(make("diff_pair_steer").netlist())


def test_comparison_sees_a_length_just_off():
    generated = make("resistor_array_bias").netlist()
    changed = generated.replace("L=20 ", "L=19.995 ", 1)
    assert devices(changed) != devices(generated)


def test_comparison_sees_another_resistor_width():
    generated = make("resistor_array_bias").netlist()
    changed = generated.replace("res_high_po_0p35", "res_high_po_0p69", 1)
    assert devices(changed) != devices(generated)


def test_comparison_sees_a_missing_device():
    lines = steer().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("XM"))
    del lines[first:first + 2]
    assert devices("\n".join(lines)) != devices(make("diff_pair_steer").netlist())


@pytest.mark.parametrize("text", ["", ".subckt diff_pair_steer D1 D2 G1 G2 S VSS\n.ends\n"])
def test_comparison_fails_on_an_empty_netlist(text):
    with pytest.raises(ValueError):
        devices(text)


def test_comparison_fails_on_a_garbled_netlist():
    with pytest.raises(ValueError):
        devices((CASES / "variant_garbled.spice").read_text())


def test_comparison_fails_on_a_multiplier():
    changed = steer().replace("mult=1", "mult=2", 1)
    with pytest.raises(ValueError):
        devices(changed)
