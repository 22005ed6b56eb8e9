"""Hand figures of the sizing module against simulation"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benchtools import (BENCHES, CELLS, ROOT, BenchError, comparator_deck, explicit_models, once, run_deck,
                        subckt_block)
from pretrack import kickback, regen, sizes, sizing
from pretrack.corners import corner, header

TIMING = sizes.TIMING


def simulate(folder, body, corner_name="tt_27", cell=None):
    """Run a deck of the comparator at a corner and return its log."""
    deck = comparator_deck(body, header(corner(corner_name)))
    return run_deck(folder, deck, [("comparator.spice", cell or (CELLS / "comparator.spice").read_text())])


def values(log, *names):
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(match) != 1:
            raise BenchError(f"expected one {name} line, found {len(match)}")
        found[name] = float(match[0])
    return found


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points) + ")"


def edges(rise, high, fall):
    return [(0, 0), (rise, 0), (rise + 0.1e-9, 3.3), (fall, 3.3), (fall + 0.1e-9, 0)] if high else []


# Regeneration time constant

def test_hand_tau_against_the_regen_bench(tmp_path, hand):
    bench = (BENCHES / "regen.spice").read_text()
    folder = tmp_path / "regen"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "regen.spice").write_text(explicit_models(bench))
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print("regen bench at tt_27", flush=True)
    result = subprocess.run([shutil.which("ngspice"), "-b", "regen.spice"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=900)
    figures = regen.measure(result.stdout + result.stderr)
    ratio = figures["tau_ps"] / hand["tt_27"]["tau_ps"]
    print(f"tau: bench {figures['tau_ps']:.1f} ps, hand {hand['tt_27']['tau_ps']:.1f} ps, ratio {ratio:.3f}")

    # The hand tau takes the latch current at its balanced value, while the latch draws a burst from the
    # tail node in the first few hundred ps after the strobe, so the bench reads about a third lower
    assert 0.5 <= ratio <= 0.95
    assert figures["gain"] == pytest.approx(hand["tt_27"]["gain"], rel=0.25)


# Preamplifier gain

def test_hand_gain_against_a_dc_sweep(tmp_path, hand):
    body = "\n".join([
        "x1 VDD 0 INP INN EN 0 OUTP OUTN comparator",
        "Vdd VDD 0 3.3", "Ven EN 0 3.3", "Vcm CM 0 1.65",
        "Einp INP CM DIFF 0 0.5", "Einn INN CM DIFF 0 -0.5", "Vdiff DIFF 0 0",
        ".control",
        "dc vdiff -1m 1m 0.1m",
        "let master = v(x1.mp) - v(x1.mn)",
        "let slope = deriv(master)",
        "meas dc gain find slope at=0",
        "print gain",
        ".endc",
    ])
    gain = values(simulate(tmp_path / "gain", body), "gain")["gain"]
    print(f"gain: sweep {gain:.3f}, hand {hand['tt_27']['gain']:.3f}")
    assert gain == pytest.approx(hand["tt_27"]["gain"], rel=0.25)
    assert gain > 0


# Cascode gate rise

def test_hand_cascode_rise_against_an_en_transient(tmp_path, hand):
    level = hand["tt_27"]["cascode_on_v"]
    rise = 2e-9
    body = "\n".join([
        "x1 VDD 0 INP INN EN STROBE OUTP OUTN comparator",
        "Vdd VDD 0 3.3", "Vinp INP 0 1.6505", "Vinn INN 0 1.65", "Vst STROBE 0 0",
        f"Ven EN 0 {pwl([(0, 0), (rise, 0), (rise + 0.1e-9, 3.3)])}",
        ".control",
        f"tran 10p {(rise + TIMING['lead']) * 1e9:.3f}n",
        "meas tran enable when v(en)=1.65 rise=1",
        f"meas tran conducting when v(x1.eni)={level:.4f} rise=1",
        "let cascode_rise = conducting - enable",
        "print cascode_rise",
        ".endc",
    ])
    simulated = values(simulate(tmp_path / "rise", body), "cascode_rise")["cascode_rise"]
    by_hand = hand["tt_27"]["cascode_ns"] * 1e-9
    ratio = simulated / by_hand
    print(f"cascode gate rise to {level:.3f} V: transient {simulated * 1e9:.3f} ns, hand {by_hand * 1e9:.3f} ns, "
          f"ratio {ratio:.3f}")
    assert 0.5 <= ratio <= 1.2


# Lead after a high input

FIRST_RISE = 2e-9
CYCLE = TIMING["lead"] + TIMING["hold"] + TIMING["release"] + TIMING["idle"]
SECOND_RISE = FIRST_RISE + CYCLE + 10e-9


def lead_deck(lead, memory, record=()):
    """Warm-up decision, then INP at 2.5 V while EN is low (memory case), then a decision of +0.5 mV. The
    vectors in record are written to history.txt."""
    enable = [(0, 0)]
    strobe = [(0, 0)]
    rises = [FIRST_RISE, SECOND_RISE]
    leads = [TIMING["lead"], lead]
    for rise, this_lead in zip(rises, leads):
        sample = rise + this_lead
        fall = sample + TIMING["hold"]
        enable += [(rise, 0), (rise + 0.1e-9, 3.3), (fall, 3.3), (fall + 0.1e-9, 0)]
        strobe += [(sample, 0), (sample + 0.1e-9, 3.3), (fall + TIMING["release"], 3.3),
                   (fall + TIMING["release"] + 0.1e-9, 0)]
    quiet = FIRST_RISE + TIMING["lead"] + TIMING["hold"] + TIMING["release"] + 2e-9
    back = rises[1] - 1e-9
    high = sizing.INPUT_HIGH if memory else 1.6505
    inp = [(0, 1.6505), (quiet, 1.6505), (quiet + 0.5e-9, high), (back, high), (back + 0.1e-9, 1.6505)]
    sample = rises[1] + lead
    body = "\n".join([
        "x1 VDD 0 INP INN EN STROBE OUTP OUTN comparator",
        "Vdd VDD 0 3.3", f"Vinp INP 0 {pwl(inp)}", "Vinn INN 0 1.65",
        f"Ven EN 0 {pwl(enable)}", f"Vst STROBE 0 {pwl(strobe)}",
        ".control",
        "option reltol=1e-5 vntol=1e-9",
        f"tran 10p {(sample + TIMING['hold'] + 1e-9) * 1e9:.3f}n",
        "let load = 2 * v(vdd) - v(x1.mp) - v(x1.mn)",
        "let master = v(x1.mp) - v(x1.mn)",
        f"meas tran load_strobe find load at={sample * 1e9:.3f}n",
        f"meas tran master_strobe find master at={sample * 1e9:.3f}n",
        f"meas tran outp find v(outp) at={(sample + TIMING['hold']) * 1e9:.3f}n",
        f"meas tran outn find v(outn) at={(sample + TIMING['hold']) * 1e9:.3f}n",
        *([f"wrdata history.txt {' '.join(record)}"] if record else []),
        "print load_strobe master_strobe outp outn",
        ".endc",
    ])
    return body


def test_hand_lead_against_an_en_transient(tmp_path, hand):
    lead = TIMING["lead"]
    print(f"hand lead at ss_m40 {hand['ss_m40']['lead_ns']:.2f} ns, product lead {lead * 1e9:g} ns")
    names = ("load_strobe", "master_strobe", "outp", "outn")
    memory = values(simulate(tmp_path / "memory", lead_deck(lead, True), "ss_m40"), *names)
    settled = values(simulate(tmp_path / "settled", lead_deck(4 * lead, False), "ss_m40"), *names)
    error = abs(1 - memory["load_strobe"] / settled["load_strobe"]) * 100
    ratio = memory["master_strobe"] / settled["master_strobe"]
    print(f"load at the strobe {memory['load_strobe']:.4f} V against {settled['load_strobe']:.4f} V "
          f"({error:.2f} %), master {memory['master_strobe'] * 1e3:.3f} mV against "
          f"{settled['master_strobe'] * 1e3:.3f} mV ({ratio:.3f})")

    # The tail is on and the pair steers the master nodes the right way by the strobe
    assert error <= 5
    assert ratio >= 0.8
    assert memory["outp"] - memory["outn"] > 1.65


def test_half_the_lead_is_not_enough(tmp_path, hand):
    # Half the product lead leaves the memory case unsettled, so the hand lead is known to matter
    lead = TIMING["lead"] / 2
    names = ("load_strobe", "master_strobe", "outp", "outn")
    short = values(simulate(tmp_path / "short", lead_deck(lead, True), "ss_m40"), *names)
    settled = values(simulate(tmp_path / "settled", lead_deck(4 * TIMING["lead"], False), "ss_m40"), *names)
    ratio = short["master_strobe"] / settled["master_strobe"]
    print(f"half lead: master {short['master_strobe'] * 1e3:.3f} mV, {ratio:.3f} of settled")
    assert ratio < 0.95


# Settling after a high input at tt_27, from one transient with four times the lead

HISTORY = ("v(en)", "v(x1.cs)", "v(x1.bg)", "master", "load")


@pytest.fixture(scope="session")
def history(session_folder):
    """Time from the EN edge of the memory case at tt_27 and its traces, with the levels settled before the
    strobe, which comes four leads after EN."""
    def run(folder):
        simulate(folder, lead_deck(4 * TIMING["lead"], True, HISTORY))
        data = np.loadtxt(folder / "history.txt")
        time = data[:, 0]
        traces = {name: data[:, 2 * index + 1] for index, name in enumerate(("en", "cs", "bg", "master", "load"))}
        edge = np.argmax((time > SECOND_RISE - 1e-9) & (traces["en"] > 1.65))
        strobe = SECOND_RISE + 4 * TIMING["lead"]
        keep = (time >= time[edge]) & (time < strobe - 0.05e-9)
        before = keep & (time > strobe - 1e-9)
        settled = {name: trace[before].mean() for name, trace in traces.items()}
        return {"time": time[keep] - time[edge], "settled": settled,
                **{name: trace[keep] for name, trace in traces.items()}}
    return once(session_folder, "history_tt_27", run)


def last_outside(trace, name, tolerance):
    """Time of the last point of a trace outside the tolerance about its settled level."""
    outside = np.nonzero(np.abs(trace[name] - trace["settled"][name]) > tolerance)[0]
    return trace["time"][outside[-1]] if len(outside) else 0.0


def test_hand_history_step_against_an_en_transient(history, hand):
    simulated = history["cs"][0] - history["settled"]["cs"]
    by_hand = hand["tt_27"]["history_step_v"]
    ratio = simulated / by_hand
    print(f"common-source step at EN rising: transient {simulated * 1e3:.1f} mV, hand {by_hand * 1e3:.1f} mV, "
          f"ratio {ratio:.3f}")

    # The hand step leaves out what INP takes back as it falls to the common mode and what the pair adds
    # during the hold, which are of a size
    assert 0.75 <= ratio <= 1.25


def test_hand_source_slew_against_an_en_transient(history, hand):
    step = history["cs"][0] - history["settled"]["cs"]
    within = history["cs"] - history["settled"]["cs"] <= 0.1 * step
    simulated = history["time"][np.argmax(within)]
    by_hand = hand["tt_27"]["source_ns"] * 1e-9
    ratio = simulated / by_hand
    print(f"common source within 10 % of its step: transient {simulated * 1e9:.3f} ns, hand slew "
          f"{by_hand * 1e9:.3f} ns, ratio {ratio:.3f}")

    # C_source counts the whole gate capacitance of both halves, while the pair is below threshold for most
    # of the slew, so the hand slew reads long
    assert 0.4 <= ratio <= 1.0


def test_hand_gate_recovery_against_an_en_transient(history, hand):
    start = abs(history["bg"][0] - history["settled"]["bg"])
    simulated = last_outside(history, "bg", start * math.exp(-sizing.GATE_CONSTANTS))
    by_hand = hand["tt_27"]["gate_ns"] * 1e-9
    ratio = simulated / by_hand
    print(f"mirror gate {start * 1e3:.0f} mV from its level at EN rising, within {sizing.GATE_CONSTANTS} "
          f"constants: transient {simulated * 1e9:.3f} ns, hand {by_hand * 1e9:.3f} ns, ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 2.0


def test_hand_lead_against_a_settling_transient(history, hand):
    fraction = math.exp(-sizing.PREAMP_CONSTANTS)
    master = last_outside(history, "master", fraction * abs(history["settled"]["master"]))
    load = last_outside(history, "load", fraction * history["settled"]["load"])
    simulated = max(master, load)
    by_hand = hand["tt_27"]["lead_ns"] * 1e-9
    ratio = simulated / by_hand
    print(f"master difference and load within {fraction * 100:.1f} % after {master * 1e9:.3f} and "
          f"{load * 1e9:.3f} ns, hand lead {by_hand * 1e9:.3f} ns, ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.2


# Master node recovery without the equalisers

def without_equalisers():
    text = (CELLS / "comparator.spice").read_text()
    block = subckt_block(text, "equalisers")
    empty, removed = re.subn(r"^[Xx].*\n(?:\+.*\n)*", "", block, flags=re.M)
    if removed == 0:
        raise BenchError("the equalisers hold no device to remove")
    return text.replace(block, empty)


def test_master_decay_follows_the_load(tmp_path, hand):
    # With the equalisers removed, the master difference after EN falls decays with R_load C_node
    rise = 2e-9
    sample = rise + TIMING["lead"]
    fall = sample + TIMING["hold"]
    enable = [(0, 0), (rise, 0), (rise + 0.1e-9, 3.3), (fall, 3.3), (fall + 0.1e-9, 0)]
    strobe = [(0, 0), (sample, 0), (sample + 0.1e-9, 3.3)]
    body = "\n".join([
        "x1 VDD 0 INP INN EN STROBE OUTP OUTN comparator",
        "Vdd VDD 0 3.3", "Vinp INP 0 1.655", "Vinn INN 0 1.645",
        f"Ven EN 0 {pwl(enable)}", f"Vst STROBE 0 {pwl(strobe)}",
        ".control",
        f"tran 5p {(fall + 6e-9) * 1e9:.3f}n",
        "let master = v(x1.mp) - v(x1.mn)",
        f"wrdata decay.txt master",
        ".endc",
    ])
    folder = tmp_path / "decay"
    simulate(folder, body, cell=without_equalisers())
    data = np.loadtxt(folder / "decay.txt")
    time, master = data[:, 0], data[:, 1]
    start = fall + 1.5e-9
    window = (time > start) & (time < start + 2e-9) & (master > 1e-6)
    if window.sum() < 10:
        raise BenchError("too few points of the decay")
    slope, _ = np.polyfit(time[window], np.log(master[window]), 1)
    measured = -1 / slope
    expected = hand["tt_27"]["preamp_ns"] * 1e-9
    print(f"decay constant {measured * 1e9:.3f} ns, R_load C_node {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=0.35)


# Kick at the four edges and energy

def bench_body(name):
    sys.path.insert(0, str(ROOT / "xschem"))
    import benchwriter
    import energy_tb
    import kickback_tb

    return {"kickback": kickback_tb.deck, "energy": lambda: benchwriter.deck(*energy_tb.parts())}[name]()


@pytest.mark.parametrize("edge", ["strobe_rise", "strobe_fall", "en_rise", "en_fall"])
def test_hand_kick_against_the_kickback_bench(tt_kickback_log, hand, edge):
    figures = kickback.measure(tt_kickback_log)
    bench, by_hand = figures[f"kick_{edge}_mv"], hand["tt_27"][f"kick_{edge}_mv"]
    print(f"{edge}: bench {bench:.3f} mV, hand {by_hand:.3f} mV, ratio {bench / by_hand:.3f}")

    # The hand kick is meant as a bound, and it runs up to 1.6 times high at STROBE falling
    assert 0.55 <= bench / by_hand <= 1.15


def test_hand_energy_against_the_energy_bench(tmp_path, hand):
    bench = values(simulate(tmp_path / "energy", bench_body("energy")), "energy_pj")["energy_pj"]
    by_hand = hand["tt_27"]["energy_pj"]
    print(f"energy: bench {bench:.3f} pJ, hand {by_hand:.3f} pJ, ratio {bench / by_hand:.3f}")
    assert 0.75 <= bench / by_hand <= 1.5
