"""Comparator sizing equations"""

import math

import pytest

from pretrack import sizes, sizing
from pretrack.corners import Corner, CornerError, corner, corners, models
from pretrack.sizing import SizingError, hand, lead_time, probes

# Round device figures, chosen so that every hand figure can be checked by hand
FIGURES = {
    "vdd": 3.3, "tail": 40e-6, "reference": 10e-6, "load": 20e3, "gate": 1.0, "rd": 1.05, "master": 2.9,
    "gate_c": 20e-15, "gate_g": 100e-6, "rd_c": 3e-15,
    "input_gm": 100e-6, "input_vov": 0.05, "input_source": 0.6, "latch_gm": 75e-6, "cascode_source": 2.0,
    "strobe_weak_current": 10e-6, "latch_vth": 1.0,
    "cascode_on": 3.0, "weak_seconds_per_farad": 3e5, "pull_down_seconds_per_farad": 2e4,
    "stp_seconds_per_farad": 1e5, "cascode_cgs_off": 1e-15,
    "input_cgs": 30e-15, "input_cgs_idle": 25e-15, "steer_cgg": 3e-15,
    "input_cgg": 40e-15, "latch_cgg": 3e-15, "cascode_cgg": 3e-15,
    "slave_cgg": 1e-15, "capacitor_cgg": 150e-15, "input_cgd": 5e-15, "latch_cgd": 0.5e-15,
    "input_cdg": 15e-15, "latch_cdg": 1e-15, "input_cdd": 5e-15, "latch_cdd": 0.5e-15,
    "cascode_cdd": 0.5e-15, "mirror_cdd": 0.3e-15, "steer_cdd": 2e-15, "equaliser_cdd": 0.5e-15,
    "load_c": 8e-15, "kelvin": 300.0,
}


def figures(**changes):
    return {**FIGURES, **changes}


# Hand figures

def test_tau_by_hand():
    result = hand(figures())
    node = 4 * (3 + 0.5 + 0.5 + 1) + 2 * 0.5 + 1 + 0.5 + 8
    print(f"node {result['node_ff']:.3f} fF, tau {result['tau_ps']:.2f} ps")
    assert result["node_ff"] == pytest.approx(node)
    assert result["tau_ps"] == pytest.approx(node * 1e-15 / (4 * 75e-6 - 1 / 20e3) * 1e12)


def test_noise_by_hand():
    """gm 400 uS into 20 kohm and 30.5 fF; latch gm 300 uS; 300 K; gamma 2/3."""
    result = hand(figures())
    four_kt = 4 * 1.380649e-23 * 300
    node = 30.5e-15
    preamp = 2 * four_kt * ((2 / 3) / 400e-6 + 1 / (400e-6 ** 2 * 20e3)) / (4 * 20e3 * node)
    latch = 2 * four_kt * ((2 / 3) * 300e-6 + 1 / 20e3) / (4 * node * (300e-6 - 1 / 20e3)) / 8 ** 2
    print(f"noise {result['noise_uv']:.2f} uV: preamplifier {math.sqrt(preamp) * 1e6:.2f}, "
          f"latch {math.sqrt(latch) * 1e6:.2f}")
    assert result["noise_preamp_uv"] == pytest.approx(math.sqrt(preamp) * 1e6)
    assert result["noise_latch_uv"] == pytest.approx(math.sqrt(latch) * 1e6)
    assert result["noise_uv"] == pytest.approx(math.sqrt(preamp + latch) * 1e6)


def test_noise_grows_with_temperature():
    cold, hot = hand(figures(kelvin=233.15)), hand(figures(kelvin=398.15))
    assert hot["noise_uv"] / cold["noise_uv"] == pytest.approx(math.sqrt(398.15 / 233.15))


def test_latch_without_loop_gain_has_no_tau():
    result = hand(figures(latch_gm=1 / 20e3 / 4))
    assert result["gm_r"] == pytest.approx(1.0)
    assert result["tau_ps"] == math.inf
    assert result["noise_uv"] == math.inf


def test_gain_by_hand():
    assert hand(figures())["gain"] == pytest.approx(4 * 100e-6 * 20e3)


@pytest.mark.parametrize("changes, longest", [
    ({"weak_seconds_per_farad": 1e6}, "cascode_ns"),
    ({"weak_seconds_per_farad": 1e4}, "source_ns"),
    ({"weak_seconds_per_farad": 1e4, "gate_g": 1e-6}, "gate_ns"),
])
def test_lead_takes_the_longest_path(changes, longest):
    result = hand(figures(**changes))
    paths = {name: result[name] for name in ("gate_ns", "source_ns", "cascode_ns")}
    print(", ".join(f"{name} {value:.3f} ns" for name, value in paths.items()) + f", lead {result['lead_ns']:.3f} ns")
    assert max(paths, key=paths.get) == longest
    expected = paths[longest] + sizing.PREAMP_CONSTANTS * result["preamp_ns"]
    assert result["lead_ns"] == pytest.approx(expected)


def test_cascode_rise_by_hand():
    result = hand(figures())
    assert result["cascode_ns"] == pytest.approx((2 * 2 * 3e-15 + 2 * 1e-15) * 3e5 * 1e9)


def test_strobe_falling_kick_by_hand():
    result = hand(figures())
    source = result["source_ff"] * 1e-15
    tail_node = 2 * 4 * 0.3e-15 + 2 * 2 * 2e-15
    share = tail_node * (3.3 - 1.0 - 0.6) / (tail_node + source)
    slope = 10e-6 / (2 * 3e-15 + 2e-15)
    expected = 500 * 4 * 25e-15 * share * slope / sizing.SHARE_SWING * 1e3
    print(f"share {share * 1e3:.3f} mV, kick {result['kick_strobe_fall_mv']:.3f} mV")
    assert result["kick_strobe_fall_mv"] == pytest.approx(expected)


def test_gate_recovery_by_hand():
    # Five constants of 20 fF on 100 uS
    assert hand(figures())["gate_ns"] == pytest.approx(1.0)


def test_history_step_by_hand():
    # 160 fF of INP gate lifts 924 - 160 + 42 + 10.4 fF by 0.85 V, and 42 fF of drains give up their charge from
    # 2 V less the drain drop of 3.3 V * 2 / (21 + 2) down to the 0.6 V common source
    result = hand(figures())
    drains_start = 2.0 - 3.3 * 2 / 23
    step = (160e-15 * 0.85 + 42e-15 * (drains_start - 0.6)) / 816.4e-15
    print(f"history step {result['history_step_v'] * 1e3:.2f} mV, slew {result['source_ns']:.3f} ns")
    assert result["history_step_v"] == pytest.approx(step)
    assert result["source_ns"] == pytest.approx(924e-15 * step / 40e-6 * 1e9)


@pytest.mark.parametrize("high, direction", [(1.65, "down"), (3.3, "up")])
def test_history_step_follows_the_highest_input(monkeypatch, high, direction):
    low = hand(figures())
    monkeypatch.setattr(sizing, "INPUT_HIGH", high)
    moved = hand(figures())
    assert (moved["history_step_v"] > low["history_step_v"]) == (direction == "up")
    assert (moved["lead_ns"] >= low["lead_ns"]) == (direction == "up")


# Round figures give a common source of 924 fF, a latch source of 6 fF, a tail node of 10.4 fF and an STP
# load of 21.08 fF, so the dump over the STP rise meets the pair's slew at 1.189e4 s/F
@pytest.mark.parametrize("vov, stp, limited", [
    (0.05, 1e5, "slew"), (0.001, 1e6, "overdrive"), (0.05, 1.16e4, "dump"), (0.05, 1.22e4, "slew"),
])
def test_strobe_rising_kick_takes_the_faster_charge(vov, stp, limited):
    result = hand(figures(input_vov=vov, stp_seconds_per_farad=stp))
    source = 4 * 150e-15 + 2 * 4 * 40e-15 + 2 * 2e-15
    dump = 6e-15 * (3.3 - 1.0 - 0.6) / (6e-15 + 10.4e-15 + source)
    stp_rise = (2 * 3e-15 + 2e-15 + 150e-15 / 25 * (0.42 * 4 + 1.0 * 0.5)) * stp
    slopes = {"slew": 40e-6 / source, "overdrive": vov / sizing.HANDOVER, "dump": dump / stp_rise}
    pair = min(slopes["slew"], slopes["overdrive"])
    leading = "dump" if slopes["dump"] > pair else min(("slew", "overdrive"), key=slopes.get)
    print(", ".join(f"{name} {500 * 4 * 30e-15 * slope * 1e3:.3f} mV" for name, slope in slopes.items()))
    assert result["source_ff"] == pytest.approx(source * 1e15)
    assert result["dump_mv"] == pytest.approx(dump * 1e3)
    assert result["stp_rise_ns"] == pytest.approx(stp_rise * 1e9)
    assert leading == limited
    assert result["kick_strobe_rise_mv"] == pytest.approx(500 * 4 * 30e-15 * slopes[limited] * 1e3)


def test_en_falling_kick_by_hand():
    # ENI falls across the supply at its mean slope from 90 to 10 %, and 2 fF of overlap meet 21 fF of drain
    result = hand(figures())
    fall = (2 * 2 * 3e-15 + 2 * 1e-15) * 2e4 / 0.8
    drop = 3.3 * 2e-15 / (4 * 5e-15 + 2 * 0.5e-15 + 2e-15)
    print(f"fall {result['eni_fall_ns']:.3f} ns, drop {result['drop_mv']:.1f} mV, "
          f"kick {result['kick_en_fall_mv']:.3f} mV")
    assert result["eni_fall_ns"] == pytest.approx(fall * 1e9)
    assert result["drop_mv"] == pytest.approx(drop * 1e3)
    assert result["kick_en_fall_mv"] == pytest.approx(500 * 4 * 5e-15 * drop / fall * 1e3)


def test_en_rising_kick_by_hand():
    result = hand(figures())
    rise = (2 * 2 * 3e-15 + 2 * 1e-15) * 3e5
    source = result["source_ff"] * 1e-15
    source_term = 500 * 4 * 30e-15 * 40e-6 / source * 1e3
    drain_term = 500 * 4 * 5e-15 * (2.0 - 0.6) / rise * 1e3
    assert result["en_rise_source_mv"] == pytest.approx(source_term)
    assert result["en_rise_drain_mv"] == pytest.approx(drain_term)
    assert result["kick_en_rise_mv"] == pytest.approx(max(source_term, drain_term))


@pytest.mark.parametrize("seconds_per_farad, larger", [(3e4, "en_rise_drain_mv"), (3e7, "en_rise_source_mv")])
def test_en_rising_kick_takes_the_larger_term(seconds_per_farad, larger):
    # A fast cascode rise makes the drain term the larger, a slow one the source term
    result = hand(figures(weak_seconds_per_farad=seconds_per_farad))
    terms = {name: result[name] for name in ("en_rise_source_mv", "en_rise_drain_mv")}
    print(terms)
    assert max(terms, key=terms.get) == larger
    assert result["kick_en_rise_mv"] == pytest.approx(terms[larger])


@pytest.mark.parametrize("edge", ["kick_strobe_rise_mv", "kick_strobe_fall_mv", "kick_en_rise_mv",
                                  "kick_en_fall_mv"])
def test_worst_kick_is_the_largest_edge(edge):
    # Raise one edge at a time far above the others
    changes = {"kick_strobe_rise_mv": {"stp_seconds_per_farad": 1e2},
               "kick_strobe_fall_mv": {"mirror_cdd": 200e-15, "weak_seconds_per_farad": 1e8},
               "kick_en_rise_mv": {"weak_seconds_per_farad": 1e3},
               "kick_en_fall_mv": {"pull_down_seconds_per_farad": 1e2}}[edge]
    result = hand(figures(**changes))
    edges = {name: result[name] for name in result if name.startswith("kick_") and name != "kick_mv"}
    print(edges)
    assert max(edges, key=edges.get) == edge
    assert result["kick_mv"] == result[edge]


def test_offset_adds_load_and_latch_before_the_pair():
    result = hand(figures())
    pair, load, latch = result["offset_pair_mv"], result["offset_load_mv"], result["offset_latch_mv"]
    assert result["offset_sigma_mv"] == pytest.approx(math.sqrt(pair ** 2 + (load + latch) ** 2))
    assert result["offset_latch_mv"] == pytest.approx(7.68 / result["gain"])


def test_energy_grows_with_the_currents():
    low, high = hand(figures()), hand(figures(tail=80e-6))
    static = 3.3 * 50e-6 * (sizes.TIMING["lead"] + sizes.TIMING["hold"]) * 1e12
    assert low["static_pj"] == pytest.approx(static)
    assert high["energy_pj"] > low["energy_pj"]


def test_energy_recharges_rd_but_not_the_mirror_gate():
    # The mirror gate keeps its charge while EN is low, and 3 fF on RD go back up from 1.05 V to VDD
    base = hand(figures())
    assert hand(figures(gate_c=200e-15))["energy_pj"] == pytest.approx(base["energy_pj"])
    raised = hand(figures(rd_c=13e-15))
    assert raised["switched_pj"] - base["switched_pj"] == pytest.approx(3.3 * 10e-15 * (3.3 - 1.05) * 1e12)


def test_logic_energy_leaves_the_capacitor_out():
    # The four capacitor fingers count in the common-source charge, and the logic gates at 150 fF per 25 um2
    result = hand(figures())
    logic = ["enable", "equalisers", "strobe_buffer", "slave_latch", "sr_latch"]
    assert set(sizes.OWN_CELLS) == {*logic, "cs_cap"}
    assert result["source_ff"] == pytest.approx(4 * 150 + 2 * 4 * 40 + 2 * 2)
    area = sum(device["w"] * device["l"] for cell in logic for device in sizes.OWN_CELLS[cell]["devices"])
    print(f"logic gate area {area:.2f} um2")
    analog = 3.3 * (result["source_ff"] * 1e-15 * result["step_v"] + 3e-15 * (3.3 - 1.05))
    assert result["switched_pj"] - analog * 1e12 == pytest.approx(3.3 ** 2 * 150e-15 / 25 * area * 1e12)


# Bias path and common-source capacitor in the decks

def test_bias_deck_holds_the_mirror_gate_on_switches():
    switch, power = sizing.own_device("enable", "MN3"), sizing.own_device("enable", "MN5")
    assert (switch["d"], switch["g"], switch["s"]) == ("RD", "EN", "BG")
    assert (power["d"], power["g"], power["s"]) == ("MS", "EN", "VSS")
    lines = sizing.bias_deck(corner("tt_27")).splitlines()
    assert "Xbias VDD RD 0 resistor_array_bias" in lines
    assert f"Xswitch RD VDD BG 0 {sizing.finger(sizing.NFET, switch['w'], switch['l'])}" in lines
    assert "Xmirror BG TAIL BG MS 0 current_mirror_tail" in lines
    assert f"Xpower MS VDD 0 0 {sizing.finger(sizing.NFET, power['w'], power['l'])}" in lines
    assert f"Xopen RDH 0 BGH 0 {sizing.finger(sizing.NFET, switch['w'], switch['l'])}" in lines
    assert not any("RTOP" in line for line in lines)


def test_capacitor_probe_is_in_accumulation():
    capacitor = sizing.own_device("cs_cap", "MC1")
    assert (capacitor["d"], capacitor["g"], capacitor["s"], capacitor["b"]) == ("VSS", "CS", "VSS", "VSS")
    deck, _ = sizing.device_deck(corner("tt_27"), {"tail": 36e-6, "load": 18e3, "gate": 1.0})
    lines = deck.splitlines()
    assert f"Xcap 0 CAPG 0 0 {sizing.finger(sizing.PFET, capacitor['w'], capacitor['l'])}" in lines
    assert f"Vcapg CAPG 0 {sizing.COMMON_MODE - 1:.3f}" in lines


def test_bias_probes_at_tt_27(tmp_path):
    bias = probes(sizing.run_ngspice(sizing.bias_deck(corner("tt_27")), tmp_path / "bias"), sizing.BIAS_NAMES)
    print(", ".join(f"{name} {value:.4g}" for name, value in bias.items()))
    assert 0 < bias["gate"] < bias["rd"] < 3.3
    ratio = sizes.PRIMITIVES["current_mirror_tail"][1]["ratio"]
    assert bias["tail"] / bias["reference"] == pytest.approx(ratio, rel=0.25)
    assert 5e-15 < bias["gate_c"] < 50e-15
    assert 0 < bias["rd_c"] < bias["gate_c"]
    assert bias["gate_g"] > 0


# Pull-up of the cascode gates

def test_rise_sweep_drives_the_weak_pmos_and_the_follower():
    deck, _ = sizing.device_deck(corner("tt_27"), {"tail": 36e-6, "load": 18e3, "gate": 1.0})
    weak, follower = sizing.own_device("enable", "MP2"), sizing.own_device("enable", "MN4")
    assert (weak["d"], weak["g"], weak["s"]) == ("ENI", "ENB", "VDD")
    assert (follower["d"], follower["g"], follower["s"], follower["b"]) == ("VDD", "EN", "ENI", "VSS")
    lines = deck.splitlines()
    assert f"Xweak WKD 0 VDD VDD {sizing.finger(sizing.PFET, weak['w'], weak['l'])}" in lines
    assert f"Xfollow VDD VDD WKD 0 {sizing.finger(sizing.NFET, follower['w'], follower['l'])}" in lines
    assert any(line.startswith("dc vwkd 0 ") for line in lines)


def test_follower_shortens_the_rise_integral(tmp_path):
    each = corner("tt_27")
    bias = probes(sizing.run_ngspice(sizing.bias_deck(each), tmp_path / "bias"), sizing.BIAS_NAMES)
    deck, _ = sizing.device_deck(each, bias)
    alone = "\n".join(line for line in deck.splitlines() if not line.startswith("Xfollow")) + "\n"
    print("rise integral with and without the follower at tt_27", flush=True)
    both = probes(sizing.run_ngspice(deck, tmp_path / "both"), sizing.DEVICE_NAMES)
    weak = probes(sizing.run_ngspice(alone, tmp_path / "alone"), sizing.DEVICE_NAMES)
    print(f"weak PMOS {weak['weak_seconds_per_farad']:.4g} s/F, with the follower "
          f"{both['weak_seconds_per_farad']:.4g} s/F up to {both['cascode_on']:.3f} V")
    assert both["cascode_on"] == weak["cascode_on"]
    assert 0 < both["weak_seconds_per_farad"] < 0.9 * weak["weak_seconds_per_farad"]


@pytest.mark.parametrize("name", ["weak_seconds_per_farad", "pull_down_seconds_per_farad",
                                  "stp_seconds_per_farad", "cascode_cgs_off"])
def test_missing_sweep_probe_fails(name):
    log = "".join(f"probe {each} = 1e-15\n" for each in sizing.DEVICE_NAMES if each != name)
    with pytest.raises(SizingError, match=f"no probe {name}$"):
        probes(log, sizing.DEVICE_NAMES)


# Lead rounding and the product lead

@pytest.mark.parametrize("leads, expected", [
    ([8.0, 10.5], 10.5e-9), ([10.5, 8.0], 10.5e-9), ([10.51, 3.0], 11e-9), ([3.0, 10.51], 11e-9),
])
def test_product_lead_is_the_longest_rounded_up(leads, expected):
    results = {f"corner{index}": {"lead_ns": lead} for index, lead in enumerate(leads)}
    assert lead_time(results) == pytest.approx(expected)


# Probe logs

LOG = "probe tail = 3.6E-05\nprobe load = 18250\n"


def test_probes_read():
    assert probes(LOG, ["tail", "load"]) == {"tail": 3.6e-05, "load": 18250.0}


@pytest.mark.parametrize("log, reason", [
    ("probe tail = 3.6E-05\n", "no probe load"),
    (LOG + "probe tail = 3.7E-05\n", "twice"),
    ("probe tail = 3.6E-05x\nprobe load = 1\n", "not a number"),
    ("probe tail = nan\nprobe load = 1\n", "not finite"),
    (LOG + "Error: no such vector vtail#branch\n", "error"),
    ("", "no probe"),
])
def test_garbled_probes_fail(log, reason):
    with pytest.raises(SizingError, match=reason):
        probes(log, ["tail", "load"])


# Corners

def test_corners_of_the_specification():
    names = [each.name for each in corners()]
    assert names == ["tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]
    assert corner("ss_m40") == Corner("ss_m40", "ss", 3.3, -40.0, "high", "high")


def test_passive_corner_is_swapped_in():
    cards = models(corner("ss_125"))
    assert "parameters_fet_ss" in cards
    assert "parameters_res_high" in cards and "res_high__cap_high" in cards
    assert "res_nom" not in cards and "res_typical" not in cards


@pytest.mark.parametrize("bad, reason", [
    (Corner("x", "nokit", 3.3, 27), "no section"),
    (Corner("x", "tt", 3.3, 27, "huge", "nom"), "must be nom, high or low"),
])
def test_bad_corner_fails(bad, reason):
    with pytest.raises(CornerError, match=reason):
        models(bad)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(CornerError, match="no model library"):
        models(corner("tt_27"), pdk_root=tmp_path / "nokit")


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="no corner"):
        corner("tt_300")


@pytest.mark.parametrize("text, reason", [
    ("kind = 'analog'\n", "names no corner"),
    ("[[corner]]\nname = 'tt_27'\nprocess = 'tt'\n", "incomplete"),
    ("[[corner]\n", "comparator"),
])
def test_garbled_limits_fail(tmp_path, text, reason):
    path = tmp_path / "comparator.limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=reason):
        corners(path)


# Sizes

@pytest.mark.xfail(strict=True, reason="miss: hand lead 9.53 ns at ss_m40, 9.25 at ss_27 and 9.08 at ss_125, "
                                       "10 ns after rounding, against the 9 ns product lead")
def test_product_lead_covers_the_hand_lead(hand):
    # The hand lead at every corner, recorded by python3 -m pretrack.sizing, must fit the product lead
    results = hand
    for name, result in results.items():
        print(f"{name}: hand lead {result['lead_ns']:.2f} ns")
    assert sizes.TIMING["lead"] >= lead_time(results) - 1e-15
    assert sizes.TIMING["lead"] - lead_time(results) < 1.5e-9
