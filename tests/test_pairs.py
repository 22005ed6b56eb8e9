"""Paired capacitance differences"""

import shutil
import subprocess
from pathlib import Path

import pytest

from benchtools import stage
from pretrack import pairs
from pretrack.build import main as build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def pending_file(folder, rows=""):
    path = folder / "pending"
    path.write_text(rows)
    return path


def run(capsys, argv):
    code = pairs.main(argv)
    return code, capsys.readouterr().out


# Numbers

def test_spice_numbers_read():
    print("checking SPICE number forms in farads")
    for text, value in [("8.10173e-16", 8.10173e-16), ("8.1e-16", 8.1e-16), ("0.81f", 0.81e-15),
                        ("0.81fF", 0.81e-15), ("810a", 810e-18), ("1.2p", 1.2e-12), ("3", 3.0), (".5f", 0.5e-15),
                        ("2meg", 2e6), ("4E-15", 4e-15)]:
        assert pairs.farads(text) == pytest.approx(value, rel=1e-12), text
    for text in ["0.8x49f", "1e-15f", "f", "1..2", "", "1e", "0.5fff"]:
        with pytest.raises(ValueError):
            pairs.farads(text)


# Limits on the latch pair

def test_latch_just_inside_passes(tmp_path):
    print("checking a latch pair 0.049 fF apart passes its 0.05 fF limit")
    folder = stage(tmp_path, "pairs_latch_inside.spice", "latch_pair_min")
    lines, verdict = pairs.judge("latch_pair_min", folder / "latch_pair_min.spice", {})
    print("\n".join(lines + [verdict.line]))
    assert verdict.word == "PASS"
    assert verdict.value == pytest.approx(0.049, abs=1e-9)
    assert verdict.against == "D1:S, D2:S"
    assert verdict.limit == 0.05


def test_latch_just_past_fails(tmp_path):
    print("checking a latch pair in pieces 0.051 fF apart fails its 0.05 fF limit")
    folder = stage(tmp_path, "pairs_latch_past.spice", "latch_pair_min")
    figure = pairs.evaluate("latch_pair_min", folder / "latch_pair_min.spice")
    extracted = figure.extracted
    assert extracted.between("D1", "S") == pytest.approx(0.851, abs=1e-9)
    print("checking ground node 0 counts as VSS and a capacitor inside D1 is left out")
    assert extracted.between("D2", "VSS") == pytest.approx(2.5, abs=1e-9)
    assert extracted.total("D1") == pytest.approx(1.2 + 0.851 + 2.49, abs=1e-9)
    lines, verdict = pairs.judge("latch_pair_min", folder / "latch_pair_min.spice", {})
    print("\n".join(lines + [verdict.line]))
    assert verdict.word == "FAIL"
    assert verdict.value == pytest.approx(0.051, abs=1e-9)


def test_either_order_same_magnitude_opposite_sign(tmp_path):
    print("checking D1 bigger and D2 bigger give one magnitude with opposite signs and one verdict")
    first = stage(tmp_path / "first", "pairs_latch_past.spice", "latch_pair_min")
    second = stage(tmp_path / "second", "pairs_latch_d2_bigger.spice", "latch_pair_min")
    _, bigger_d1 = pairs.judge("latch_pair_min", first / "latch_pair_min.spice", {})
    _, bigger_d2 = pairs.judge("latch_pair_min", second / "latch_pair_min.spice", {})
    print(bigger_d1.line)
    print(bigger_d2.line)
    assert bigger_d1.value == pytest.approx(0.051, abs=1e-9)
    assert bigger_d2.value == pytest.approx(-0.051, abs=1e-9)
    assert bigger_d1.against == bigger_d2.against == "D1:S, D2:S"
    assert bigger_d1.word == bigger_d2.word == "FAIL"


# Limits on the slave latch

@pytest.mark.parametrize("case, value, word", [("pairs_slave_inside.spice", -0.049, "PASS"),
                                               ("pairs_slave_past.spice", -0.051, "FAIL"),
                                               ("pairs_slave_sb_bigger.spice", 0.051, "FAIL")])
def test_slave_latch_outputs_against_their_limit(tmp_path, case, value, word):
    print(f"checking the slave latch's SB against RB, {value:+.3f} fF, against its 0.05 fF limit")
    folder = stage(tmp_path, case, "slave_latch")
    lines, verdict = pairs.judge("slave_latch", folder / "slave_latch.spice", {}, pairs.OWN["slave_latch"]())
    print("\n".join(lines + [verdict.line]))
    assert verdict.word == word
    assert verdict.value == pytest.approx(value, abs=1e-9)
    assert verdict.against in ("SB:VSS, RB:VSS", "total SB, total RB")
    figure = pairs.evaluate("slave_latch", folder / "slave_latch.spice", pairs.OWN["slave_latch"]())
    assert figure.pairs == [("INP", "INN"), ("SB", "RB"), ("p1", "p2")]
    total = next(row for row in figure.rows if row.against == "total" and row.first == "SB")
    sb = 1.051 if value > 0 else 1.0
    assert total.left == pytest.approx(sb + 0.5 + 1.86, abs=1e-9)
    assert total.difference == pytest.approx(value, abs=1e-9)


def test_slave_latch_inner_node_missing_from_its_pairs_fails(tmp_path):
    print("checking a slave latch netlist with a net that is neither a port nor an image fails")
    folder = stage(tmp_path, "pairs_slave_inside.spice", "slave_latch")
    path = folder / "slave_latch.spice"
    path.write_text(path.read_text().replace("C8 t VSS", "C8 stray VSS"))
    _, verdict = pairs.judge("slave_latch", path, {}, pairs.OWN["slave_latch"]())
    print(verdict.line)
    assert verdict.word == "FAIL" and "stray" in verdict.line


# Inputs that must fail

def test_missing_port_fails(tmp_path):
    print("checking a port of the schematic missing from the extracted netlist fails")
    folder = stage(tmp_path, "pairs_latch_no_s.spice", "latch_pair_min")
    with pytest.raises(pairs.PairsError, match="port S of the schematic is missing"):
        pairs.evaluate("latch_pair_min", folder / "latch_pair_min.spice")
    _, verdict = pairs.judge("latch_pair_min", folder / "latch_pair_min.spice", {})
    print(verdict.line)
    assert verdict.word == "FAIL"


def test_garbled_capacitor_fails(tmp_path):
    print("checking a garbled capacitor value fails naming its line")
    folder = stage(tmp_path, "pairs_latch_garbled.spice", "latch_pair_min")
    with pytest.raises(pairs.PairsError, match=r"latch_pair_min.spice:6: unparsed capacitor line 'Cw1 D1 S 0.8x49f'"):
        pairs.evaluate("latch_pair_min", folder / "latch_pair_min.spice")
    (folder / "latch_pair_min.spice").write_text(".subckt latch_pair_min D1 D2 S VSS\nCw0 D1 D2\n.ends\n")
    with pytest.raises(pairs.PairsError, match="unparsed capacitor line 'Cw0 D1 D2'"):
        pairs.evaluate("latch_pair_min", folder / "latch_pair_min.spice")


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing extracted netlist fails, in the module and on the command line")
    with pytest.raises(pairs.PairsError, match="no extracted netlist"):
        pairs.evaluate("latch_pair_min", tmp_path / "latch_pair_min.spice")
    code, out = run(capsys, ["latch_pair_min", "--extracted", str(tmp_path), "--pending", str(pending_file(tmp_path))])
    print(out)
    assert code == 1
    assert "FAIL latch_pair_min: no extracted netlist" in out


def test_missing_subckt_fails(tmp_path):
    print("checking a file without a .subckt of the cell fails")
    folder = stage(tmp_path, "pairs_latch_inside.spice", "latch_pair")
    with pytest.raises(pairs.PairsError, match="holds no .subckt latch_pair"):
        pairs.evaluate("latch_pair", folder / "latch_pair.spice")


def test_net_mapped_nowhere_fails(tmp_path):
    print("checking a floating net that is neither a port nor paired fails naming it")
    folder = stage(tmp_path, "pairs_latch_floating.spice", "latch_pair_min")
    with pytest.raises(pairs.PairsError, match="net a_120_340# .* is neither a port nor paired"):
        pairs.evaluate("latch_pair_min", folder / "latch_pair_min.spice")


def test_missing_pending_list_fails(tmp_path, capsys):
    print("checking a missing pending list fails")
    folder = stage(tmp_path, "pairs_latch_inside.spice", "latch_pair_min")
    code, out = run(capsys, ["latch_pair_min", "--extracted", str(folder), "--pending", str(tmp_path / "none")])
    print(out)
    assert code == 1
    assert "no pending list" in out


# Resistor chains

def test_two_group_series_chain(tmp_path):
    print("checking two series groups pair their inner nets by place from port 1")
    folder = stage(tmp_path, "pairs_array_series.spice", "resistor_array")
    figure = pairs.evaluate("resistor_array", folder / "resistor_array.spice")
    print("\n".join(pairs.report(figure)))
    assert figure.pairs == [("A1", "B1"), ("A2", "B2"), ("net_9_1_3_9", "net_4_4_12_9"),
                            ("net_2_5_12_9", "net_8_8_3_9"), ("net_7_3_3_9", "net_1_1_12_9")]
    worst = figure.worst
    assert (worst.first, worst.second) == ("net_2_5_12_9", "net_8_8_3_9")
    assert worst.difference == pytest.approx(-0.03, abs=1e-9)
    _, verdict = pairs.judge("resistor_array", folder / "resistor_array.spice", {})
    print(verdict.line)
    assert verdict.word == "PASS"


def test_one_group_string_reversed(tmp_path):
    print("checking one series string pairs inner net k from A1 with inner net k from A2")
    folder = stage(tmp_path, "pairs_array_string.spice", "resistor_array_string")
    figure = pairs.evaluate("resistor_array_string", folder / "resistor_array_string.spice")
    print("\n".join(pairs.report(figure)))
    assert figure.pairs == [("A1", "A2"), ("net_3_2_7_9", "net_5_4_7_9"), ("net_9_9_2_9", "net_8_1_2_9"),
                            ("net_1_5_7_9", "net_2_8_7_9")]
    worst = figure.worst
    assert (worst.first, worst.second) == ("net_3_2_7_9", "net_5_4_7_9")
    assert worst.difference == pytest.approx(0.05, abs=1e-9)
    print("checking the middle net maps to itself and is no pair")
    assert "net_6_6_2_9" in figure.extracted.nets
    assert all("net_6_6_2_9" not in pair for pair in figure.pairs)


def test_broken_chain_fails(tmp_path):
    print("checking a string with a unit left out fails")
    folder = stage(tmp_path, "pairs_array_string.spice", "resistor_array_string")
    path = folder / "resistor_array_string.spice"
    path.write_text(path.read_text().replace("X4 net_2_8_7_9 net_6_6_2_9", "X4 net_2_8_7_9 VSS"))
    with pytest.raises(pairs.PairsError, match="resistor chain from A1"):
        pairs.evaluate("resistor_array_string", path)


# Mirrors

def test_unequal_mirror_has_no_pairs(tmp_path, capsys):
    print("checking a 1:4 mirror prints its capacitances, no paired nets, and is not judged")
    folder = stage(tmp_path, "pairs_mirror_unequal.spice", "current_mirror")
    code, out = run(capsys, ["current_mirror", "--extracted", str(folder), "--pending", str(pending_file(tmp_path))])
    print(out)
    assert code == 0
    assert "  no paired nets" in out
    assert "N/A current_mirror: no paired nets" in out
    assert "4.4000" in out


# Pending rows

def test_pending_miss_keeps_exit_code(tmp_path, capsys):
    print("checking a cell past its limit with a pending row prints MISS and exits 0")
    folder = stage(tmp_path, "pairs_latch_past.spice", "latch_pair_min")
    pending = pending_file(tmp_path, "pretrack:pairs:latch_pair_min   the latch layout is redrawn next\n")
    code, out = run(capsys, ["latch_pair_min", "--extracted", str(folder), "--pending", str(pending)])
    print(out)
    assert code == 0
    assert "MISS (pending) latch_pair_min +0.0510 fF" in out
    print("checking the same cell without the row fails")
    code, out = run(capsys, ["latch_pair_min", "--extracted", str(folder), "--pending", str(pending_file(tmp_path))])
    print(out)
    assert code == 1
    assert out.splitlines()[-2].split()[-1] == "FAIL"


def test_pending_row_of_passing_cell_fails(tmp_path, capsys):
    print("checking a passing cell with a pending row fails and asks to remove the row")
    folder = stage(tmp_path, "pairs_latch_inside.spice", "latch_pair_min")
    pending = pending_file(tmp_path, "pretrack:pairs:latch_pair_min   the latch layout is redrawn next\n")
    code, out = run(capsys, ["latch_pair_min", "--extracted", str(folder), "--pending", str(pending)])
    print(out)
    assert code == 1
    assert "remove the row pretrack:pairs:latch_pair_min" in out


def test_summary_table(tmp_path, capsys):
    print("checking the summary table holds one row a cell with figure, nets, limit and verdict")
    folder = stage(tmp_path, "pairs_latch_inside.spice", "latch_pair_min")
    stage(tmp_path, "pairs_array_string.spice", "resistor_array_string")
    code, out = run(capsys, ["latch_pair_min", "resistor_array_string", "--extracted", str(folder),
                             "--pending", str(pending_file(tmp_path))])
    print(out)
    assert code == 0
    lines = out.splitlines()
    table = lines[next(index for index, line in enumerate(lines) if line.startswith("cell ")):]
    assert table[1].split() == ["latch_pair_min", "+0.0490", "D1:S,", "D2:S", "0.05", "PASS"]
    assert table[2].split()[:2] == ["resistor_array_string", "+0.0500"]
    assert table[2].split()[-2:] == ["0.1", "PASS"]


# Cell list and limits

def test_every_matched_cell_has_a_limit():
    print("checking the limit table covers the matched cells, all but the unequal mirrors")
    assert set(pairs.LIMITS) == set(pairs.CELLS + pairs.OWN_CELLS) - {"current_mirror", "current_mirror_tail"}
    assert {cell for cell, limit in pairs.LIMITS.items() if limit == 0.05} == {
        "latch_pair", "latch_pair_min", "diff_pair", "diff_pair_min", "diff_pair_input", "slave_latch"}
    assert all(limit == 0.1 for cell, limit in pairs.LIMITS.items() if limit != 0.05)


def test_make_target_runs_the_module():
    print("checking make pairs extracts the module's cell list and runs it on all of them")
    result = subprocess.run(["make", "-n", "-s", "pairs"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    assert "-m pretrack.pairs --list" in result.stdout
    assert "signoff extract signoff/primitives.toml" in result.stdout
    assert "-m pretrack.pairs --all" in result.stdout


# A real primitive

@pytest.fixture(scope="module")
def extracted_latches(tmp_path_factory):
    """latch_pair and latch_pair_min drawn and extracted by signoff in a copy of the project's setup."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    root = tmp_path_factory.mktemp("pairs_project")
    (root / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("primitives*.toml"):
        shutil.copy(path, root / "signoff")
    shutil.copytree(ROOT / "cells", root / "cells")
    cells = ["latch_pair", "latch_pair_min"]
    print(f"drawing {' '.join(cells)} in {root}")
    assert build(["--build", str(root / "build"), *cells]) == 0
    print("extracting with signoff extract")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "-j", "1", *cells,
                             "--to", "build/extracted", "--out", "build/signoff/pairs"],
                            cwd=root, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    if result.returncode != 0:
        pytest.fail(f"signoff extract exited {result.returncode}:\n{result.stderr[-2000:]}")
    return root / "build" / "extracted"


def hand_sum(path, first, second):
    """C(first, second) in fF from the C lines whose nodes start with the two nets."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].startswith("C"):
            continue
        nets = [word.split("__")[0] for word in words[1:3]]
        if sorted(nets) == sorted([first, second]):
            total += float(words[3])
    return total * 1e15


@pytest.mark.parametrize("cell", ["latch_pair", "latch_pair_min"])
def test_real_latch_against_hand_sum(extracted_latches, cell):
    print(f"checking C(D1,S) and C(D2,VSS) of the extracted {cell} against a hand sum")
    path = extracted_latches / f"{cell}.spice"
    figure = pairs.evaluate(cell, path)
    print("\n".join(pairs.report(figure)))
    for first, second in [("D1", "S"), ("D2", "VSS"), ("D1", "D2")]:
        hand = hand_sum(path, first, second)
        found = figure.extracted.between(first, second)
        print(f"{cell}: C({first},{second}) module {found:.6f} fF, hand {hand:.6f} fF")
        assert hand > 0
        assert found == pytest.approx(hand, abs=1e-6)
