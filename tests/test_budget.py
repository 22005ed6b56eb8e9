"""Wiring budget"""

import shutil
from pathlib import Path

import pytest

from benchtools import stage
from pretrack import budget, prelayout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "comparator.spice"


def judge(folder, cell):
    lines = budget.judge(cell, folder / f"{cell}.spice", SCHEMATIC)
    print("\n".join(line.text for line in lines))
    return lines


def line_of(lines, subject):
    found = [line for line in lines if line.subject == subject]
    assert len(found) == 1, f"{len(found)} lines on {subject}"
    return found[0]


def run(capsys, argv):
    code = budget.main(argv + ["--schematic", str(SCHEMATIC)])
    out = capsys.readouterr().out
    print(out)
    return code, out


# Table

def test_budget_matches_allowance():
    print("checking every routing allowance of the pre-layout netlist against the budget")
    for name, (_, net, other, value) in prelayout.ROUTE.items():
        if other == "VSS":
            assert budget.BUDGET.get(net) == pytest.approx(value * 1e15), name
        else:
            limits = [coupling.limit for coupling in budget.COUPLINGS
                      if {*coupling.nets, coupling.other} == {net, other}]
            assert limits == [pytest.approx(value * 1e15)], name


# Limits

def test_net_inside_and_net_past(tmp_path, capsys):
    print("checking ENI at 1.499 fF passes its 1.5 fF and ENB at 10.001 fF fails its 10 fF")
    folder = stage(tmp_path, "budget_equalisers_edge.spice", "equalisers")
    lines = judge(folder, "equalisers")
    eni, enb = line_of(lines, "ENI"), line_of(lines, "ENB")
    assert (eni.word, eni.limit) == ("PASS", 1.5)
    assert eni.value == pytest.approx(1.499, abs=1e-9)
    assert (enb.word, enb.limit) == ("FAIL", 10.0)
    assert enb.value == pytest.approx(10.001, abs=1e-9)
    for net in ("X1", "X2", "VDD", "VSS"):
        assert line_of(lines, net).word == "no budget"
    code, out = run(capsys, ["equalisers", "--extracted", str(folder)])
    assert code == 1
    assert out.splitlines()[-1] == "BUDGET FAIL: 1 cells, 8 passed, 1 failed (in equalisers), 4 without a budget"


def test_figure_is_hand_sum(tmp_path):
    print("checking the ENI figure against the sum of its three capacitors, one of them to node 0")
    folder = stage(tmp_path, "budget_equalisers_edge.spice", "equalisers")
    lines = judge(folder, "equalisers")
    assert line_of(lines, "ENI").value == pytest.approx(0.6 + 0.399 + 0.5, abs=1e-12)


def test_coupling_budgeted_apart(tmp_path):
    print("checking MP is judged without its 0.9 fF to MN, which is judged on its own")
    folder = stage(tmp_path, "budget_equalisers_edge.spice", "equalisers")
    lines = judge(folder, "equalisers")
    mp = line_of(lines, "MP")
    assert mp.word == "PASS"
    assert mp.value == pytest.approx(3.5, abs=1e-9)
    coupling = line_of(lines, "coupling MP to MN")
    assert (coupling.word, coupling.limit) == ("PASS", 1.0)
    assert coupling.value == pytest.approx(0.9, abs=1e-9)


def test_difference_either_order(tmp_path):
    print("checking MP bigger and MN bigger give one magnitude with opposite signs, both failing 0.3 fF")
    first = stage(tmp_path / "first", "budget_equalisers_mp_bigger.spice", "equalisers")
    second = stage(tmp_path / "second", "budget_equalisers_mn_bigger.spice", "equalisers")
    subject = "difference total MP against total MN"
    bigger_mp = line_of(judge(first, "equalisers"), subject)
    bigger_mn = line_of(judge(second, "equalisers"), subject)
    assert bigger_mp.value == pytest.approx(0.32, abs=1e-9)
    assert bigger_mn.value == pytest.approx(-0.32, abs=1e-9)
    assert "= +0.3200 fF" in bigger_mp.text
    assert "= -0.3200 fF" in bigger_mn.text
    assert bigger_mp.word == bigger_mn.word == "FAIL"


# Block names

def test_ports_take_block_names(tmp_path, capsys):
    print("checking slave_latch reads INP as MP, INN as MN, CLK as CLKS and t as T, and passes")
    folder = stage(tmp_path, "budget_slave_latch.spice", "slave_latch")
    lines = judge(folder, "slave_latch")
    assert not [line for line in lines if line.subject in ("INP", "INN", "CLK", "t")]
    assert line_of(lines, "MP").value == pytest.approx(0.15 + 0.4, abs=1e-9)
    assert line_of(lines, "CLKS").limit == 10.0
    assert line_of(lines, "T").value == pytest.approx(0.7 + 0.6 + 0.6, abs=1e-9)
    assert line_of(lines, "difference total MP against total MN").value == pytest.approx(-0.05, abs=1e-9)
    code, out = run(capsys, ["slave_latch", "--extracted", str(folder)])
    assert code == 0
    assert out.splitlines()[-1].startswith("BUDGET PASS: 1 cells, 13 passed, 0 failed")


# Inputs that must fail

def test_missing_port_fails(tmp_path, capsys):
    print("checking a budget net that is a port, missing from the extracted netlist, fails")
    folder = stage(tmp_path, "budget_equalisers_no_eni.spice", "equalisers")
    lines = judge(folder, "equalisers")
    eni = line_of(lines, "ENI")
    assert eni.word == "FAIL"
    assert "missing from" in eni.text
    assert line_of(lines, "a_96_310#").word == "no budget"
    assert [line.subject for line in lines if line.word == "FAIL"] == ["ENI"]
    code, out = run(capsys, ["equalisers", "--extracted", str(folder)])
    assert code == 1
    assert out.splitlines()[-1].startswith("BUDGET FAIL")


def test_missing_inner_net_fails(tmp_path):
    print("checking a budget net inside the cell, extracted under a made-up name, fails")
    folder = stage(tmp_path, "budget_slave_latch.spice", "slave_latch")
    path = folder / "slave_latch.spice"
    path.write_text(path.read_text().replace(" t ", " a_5_7# ").replace(" t\n", " a_5_7#\n"))
    lines = judge(folder, "slave_latch")
    assert [line.subject for line in lines if line.word == "FAIL"] == ["T"]
    assert line_of(lines, "a_5_7#").value == pytest.approx(0.7 + 0.6 + 0.6, abs=1e-9)


def test_garbled_capacitor_fails(tmp_path, capsys):
    print("checking a garbled capacitor value fails naming its line")
    folder = stage(tmp_path, "budget_equalisers_garbled.spice", "equalisers")
    lines = judge(folder, "equalisers")
    assert len(lines) == 1
    assert lines[0].word == "FAIL"
    assert "equalisers.spice:7: unparsed capacitor line 'Cw1 ENI X1 3.9x9e-16'" in lines[0].text
    code, out = run(capsys, ["equalisers", "--extracted", str(folder)])
    assert code == 1
    assert out.splitlines()[-1] == "BUDGET FAIL: 1 cells, 0 passed, 1 failed (in equalisers), 0 without a budget"


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing extracted netlist fails on the command line")
    code, out = run(capsys, ["sr_latch", "--extracted", str(tmp_path)])
    assert code == 1
    assert "FAIL sr_latch: no extracted netlist" in out
    assert out.splitlines()[-1].startswith("BUDGET FAIL")


def test_cell_outside_block_fails(tmp_path):
    print("checking a cell that the block does not hold fails")
    folder = stage(tmp_path, "budget_equalisers_edge.spice", "diff_pair")
    lines = judge(folder, "diff_pair")
    assert [line.word for line in lines] == ["FAIL"]
    assert "no subcircuit diff_pair" in lines[0].text


# The whole block

def block_case(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES / "budget_block", folder)
    return folder


def test_block_figures_less_the_primitives_against_hand_sums(tmp_path):
    print("checking the block's own wiring: the extracted block less each primitive extracted alone")
    folder = block_case(tmp_path)
    lines = judge(folder, "comparator")
    mn, mp = line_of(lines, "MN"), line_of(lines, "MP")
    # MN: 3.0 + 1.1 + 0.2 + 0.4 in the block, less 1.0 (cascode), 0.9 + 0.3 (latch) and 0.5 (load), less the
    # 0.2 fF left of the MP to MN coupling, which has its own budget
    assert mn.value == pytest.approx(1.8, abs=1e-9)
    assert mp.value == pytest.approx(2.2, abs=1e-9)
    assert line_of(lines, "ENI").value == pytest.approx(0.6, abs=1e-9)
    assert line_of(lines, "ENI").word == "PASS"
    assert line_of(lines, "coupling MP to MN").value == pytest.approx(0.2, abs=1e-9)
    difference = line_of(lines, "difference total MP against total MN")
    assert difference.value == pytest.approx(0.4, abs=1e-9) and difference.word == "FAIL"
    print("checking an own cell's inner net in the flat block takes its cell's budget")
    inner = line_of(lines, "T")
    assert inner.value == pytest.approx(2.5, abs=1e-9) and inner.word == "FAIL"
    assert line_of(lines, "RD").value == pytest.approx(0.3, abs=1e-9)


def test_block_without_a_primitive_extraction_fails(tmp_path):
    print("checking that the block fails when a primitive's own extraction is missing")
    folder = block_case(tmp_path)
    (folder / "latch_pair.spice").unlink()
    lines = judge(folder, "comparator")
    assert [line.word for line in lines] == ["FAIL"]
    assert "latch_pair" in lines[0].text
