"""Idle current, wake and start-up benches"""

import pytest

from benchtools import BENCHES, CASES, renamed_cell
from pretrack import idle, sizes
from pretrack.corners import corner
from pretrack.idle import IdleError

SUPPLY = 3.3
LEVELS = ("0", "1.65", "3.3")


# Logs

def current_log(op=1.7e-10, hold=2.1e-10, outputs=3.29, decision=3.29, drop=(), extra=()):
    """An idle current log with the same records at every level; drop leaves (kind, level) records out."""
    lines = ["Circuit: comparator idle current bench", "held                =  2.1e-10 from=  1.3e-08"]
    for level in LEVELS:
        records = {
            "op": f"idle op {level} {op:.6g} {outputs:.6g}",
            "decision": f"idle decision {level} {decision:.6g}",
            "hold": f"idle hold {level} {hold:.6g}",
        }
        lines += [text for kind, text in records.items() if (kind, level) not in drop]
    return "\n".join(lines + list(extra)) + "\n"


def train_log(name, inputs, masters, gate=0.98, idle_gate=0.6, decisions=None):
    """A wake or start-up log with the given master differences, as multiples of 5 mV times the input's sign."""
    lines = [f"Circuit: comparator {name} bench"]
    for vin in inputs:
        sign = 1 if vin > 0 else -1
        if name == "wake" and idle_gate is not None:
            lines.append(f"wake {vin:g} idle {idle_gate:g}")
        for cycle, master in enumerate(masters):
            decision = (decisions or {}).get((vin, cycle), sign * SUPPLY)
            lines.append(f"{name} {vin:g} cycle {cycle} {sign * master * 5e-3:.6g} {gate:g} {decision:g}")
    return "\n".join(lines) + "\n"


def wake_log(first=0.997, **options):
    return train_log("wake", (0.001, -0.001), [first] + [1.0] * 7, **options)


def startup_log(masters, **options):
    return train_log("startup", (0.0005, -0.0005), masters, **options)


# Idle current records

def test_current_log_reads():
    figures, failures = idle.measure("current", current_log(), SUPPLY)
    print(f"idle current: {len(figures)} levels read, {len(failures)} failures")
    assert sorted(figures) == [0.0, 1.65, 3.3]
    assert figures[1.65].hold == pytest.approx(2.1e-10)
    assert not failures


def test_missing_log_fails(tmp_path):
    with pytest.raises(IdleError, match="no log"):
        idle.read(tmp_path / "current.log")
    assert idle.main(["current", "--corner", "tt_27", "--log", str(tmp_path / "current.log")]) == 1


def test_empty_log_fails():
    with pytest.raises(IdleError, match="empty"):
        idle.measure("current", "\n", SUPPLY)


@pytest.mark.parametrize("line", [
    "idle hold 1.65 2.1e-1O",
    "idle hold 1.65",
    "idle op 1.65 1.7e-10",
    "idle hold 2.5 2.1e-10",
    "idle leak 1.65 2.1e-10",
    "idle hold 1.65 nan",
])
def test_garbled_current_record_fails(line):
    text = current_log(drop=[("hold", "1.65")]) + line + "\n"
    print(f"idle current: {line!r}")
    with pytest.raises(IdleError):
        idle.measure("current", text, SUPPLY)


def test_missing_current_record_fails():
    with pytest.raises(IdleError, match="no hold at 3.3 V"):
        idle.measure("current", current_log(drop=[("hold", "3.3")]), SUPPLY)


def test_second_current_record_fails():
    with pytest.raises(IdleError, match="second op"):
        idle.measure("current", current_log(extra=["idle op 0 1e-10 3.29"]), SUPPLY)


@pytest.mark.parametrize("line", [
    "Error: no such vector supply",
    "meas tran held avg supply from=vexprint5 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.3e-08",
    "tran simulation(s) aborted",
])
def test_ngspice_trouble_fails(line):
    with pytest.raises(IdleError, match="ngspice trouble"):
        idle.measure("current", current_log(extra=[line]), SUPPLY)


def test_no_decision_before_the_idle_fails():
    with pytest.raises(IdleError, match="no decision before the idle"):
        idle.measure("current", current_log(decision=0.4), SUPPLY)


@pytest.mark.parametrize("hold, failing", [(9.99e-9, False), (10e-9, True), (10.01e-9, True),
                                           (-10.01e-9, True)])
def test_held_current_limit(hold, failing):
    _, failures = idle.measure("current", current_log(hold=hold), SUPPLY)
    print(f"idle current: held {hold * 1e9:g} nA gives {failures}")
    assert bool(failures) == failing


@pytest.mark.parametrize("op, failing", [(9.99e-9, False), (10.01e-9, True)])
def test_op_current_limit(op, failing):
    _, failures = idle.measure("current", current_log(op=op), SUPPLY)
    assert bool(failures) == failing


def test_metastable_op_is_marked_and_not_held():
    figures, failures = idle.measure("current", current_log(op=1e-4, outputs=0.0), SUPPLY)
    rows = idle.rows("current", "ff_27", figures, SUPPLY)
    print("\n".join(rows))
    assert not failures
    assert all(row.endswith("metastable op") for row in rows)


# Wake records

def test_wake_log_reads():
    figures, failures = idle.measure("wake", wake_log(), SUPPLY)
    assert figures[0.001]["ratio"] == pytest.approx(0.997)
    assert figures[-0.001]["idle_gate"] == pytest.approx(0.6)
    assert figures[0.001]["correct"] and not failures


@pytest.mark.parametrize("first, failing", [(0.951, False), (0.949, True), (1.049, False), (1.051, True)])
def test_wake_ratio_limit(first, failing):
    _, failures = idle.measure("wake", wake_log(first), SUPPLY)
    print(f"wake: ratio {first} gives {failures}")
    assert bool(failures) == failing


def test_wrong_wake_decision_fails():
    _, failures = idle.measure("wake", wake_log(decisions={(0.001, 0): -SUPPLY}), SUPPLY)
    assert any("wrong" in failure for failure in failures)


def test_void_wake_decision_fails():
    _, failures = idle.measure("wake", wake_log(decisions={(-0.001, 0): -1.0}), SUPPLY)
    assert any("wrong" in failure for failure in failures)


def test_wake_without_idle_record_fails():
    with pytest.raises(IdleError, match="no idle record"):
        idle.measure("wake", wake_log(idle_gate=None), SUPPLY)


def test_unsteady_wake_fails():
    text = train_log("wake", (0.001, -0.001), [1.0] * 5 + [1.0, 1.02, 1.0])
    with pytest.raises(IdleError, match="not steady"):
        idle.measure("wake", text, SUPPLY)


def test_wake_cycle_out_of_order_fails():
    text = wake_log().replace("wake 0.001 cycle 3 ", "wake 0.001 cycle 4 ", 1)
    with pytest.raises(IdleError, match="out of order"):
        idle.measure("wake", text, SUPPLY)


def test_truncated_wake_fails():
    text = "\n".join(wake_log().splitlines()[:6]) + "\n"
    with pytest.raises(IdleError):
        idle.measure("wake", text, SUPPLY)


# Start-up records

def test_settled_from_the_second_cycle_passes():
    figures, failures = idle.measure("startup", startup_log([1.2] + [1.0] * 11), SUPPLY)
    assert figures[0.0005]["settled"] == 2
    assert not failures


@pytest.mark.parametrize("second, settled", [(1.049, 2), (1.051, 3)])
def test_settled_cycle_limit(second, settled):
    figures, failures = idle.measure("startup", startup_log([1.2, second] + [1.0] * 10), SUPPLY)
    print(f"startup: second cycle at {second} settles from cycle {figures[0.0005]['settled']}")
    assert figures[-0.0005]["settled"] == settled
    assert bool(failures) == (settled > idle.FIRST_COUNTED)


def test_wrong_startup_decision_fails():
    _, failures = idle.measure("startup", startup_log([1.0] * 12, decisions={(0.0005, 5): -SUPPLY}), SUPPLY)
    assert failures == ["wrong decisions at +0.5 mV in cycles [6]"]


def test_startup_missing_input_fails():
    text = "\n".join(line for line in startup_log([1.0] * 12).splitlines() if "-0.0005" not in line)
    with pytest.raises(IdleError, match="no startup record at -0.0005 V"):
        idle.measure("startup", text, SUPPLY)


# Decks

@pytest.mark.parametrize("kind", list(idle.KINDS))
def test_deck_timing_is_the_design_timing(kind):
    text = (BENCHES / idle.KINDS[kind].deck).read_text()
    print(f"{kind}: {idle.timing_line(text)}")
    idle.check_timing(text)


def test_other_timing_fails():
    text = (BENCHES / "idle_wake.spice").read_text()
    with pytest.raises(IdleError, match="sizes.TIMING"):
        idle.check_timing(text, dict(sizes.TIMING, lead=8e-9))


def test_deck_takes_the_corner_and_cell():
    text = idle.deck((BENCHES / "idle_current.spice").read_text(), ".temp 125\n.param vdd=3.3", "* cell")
    assert ".lib" not in text and "../cells" not in text
    assert text.splitlines()[1:4] == [".temp 125", ".param vdd=3.3", "* cell"]


def test_deck_without_models_fails():
    text = (BENCHES / "idle_current.spice").read_text().replace(".lib", "* lib")
    with pytest.raises(IdleError, match="one line of a .lib"):
        idle.deck(text, "", "")


# Runs on the schematic

def run_at(kind, name, folder, netlist_text=None):
    found = corner(name)
    log = idle.run(kind, found, folder / kind / name, netlist_text)
    figures, failures = idle.measure(kind, log, found.vdd)
    print("\n".join([idle.HEADINGS[kind], *idle.rows(kind, name, figures, found.vdd)]))
    return figures, failures


def test_idle_current_at_tt_27(tmp_path):
    figures, failures = run_at("current", "tt_27", tmp_path)
    assert not failures
    assert all(abs(level.hold) < idle.IDLE_CURRENT for level in figures.values())


@pytest.mark.parametrize("resistance, failing", [("1000meg", False), ("320meg", True)])
def test_planted_leak(tmp_path, resistance, failing):
    leak = (CASES / "idle_leak.spice").read_text().replace("@RESISTANCE@", resistance)
    netlist = renamed_cell("comparator", "comparator_unplanted") + leak
    _, failures = run_at("current", "tt_27", tmp_path, netlist)
    print(f"idle current: a planted {resistance}ohm leak gives {failures or 'no failure'}")
    assert any(failure.startswith("held current") for failure in failures) == failing


def test_wake_at_tt_125(tmp_path):
    figures, failures = run_at("wake", "tt_125", tmp_path)
    assert not failures
    assert all(each["correct"] for each in figures.values())


def test_startup_at_tt_27(tmp_path):
    figures, failures = run_at("startup", "tt_27", tmp_path)
    assert not failures
