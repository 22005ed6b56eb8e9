"""Comparator sizing"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from . import ngspice, sizes
from .corners import corner as find_corner
from .corners import corners, header

SOURCE_RESISTANCE = 500.0
HANDOVER = 0.3e-9
SHARE_SWING = 0.3
SWING_SPAN = 0.8
GATE_CONSTANTS = 5
INPUT_HIGH = 2.5
PREAMP_CONSTANTS = 4
LEAD_STEP = 0.5e-9
COMMON_MODE = 1.65
TAIL_DRAIN = 0.5
INPUT_DRAIN = 2.0
DECISION = 0.4
SMALLEST_INPUT = 10e-6
BOLTZMANN = 1.380649e-23
CHANNEL_GAMMA = 2 / 3

# Mismatch of the library's own cells, 40 samples at tt_27 in signoff run signoff/primitives.toml of
# 2026-12-23: (sigma, area of one side in um2)
PAIR_SIGMA_MV = (1.25, 64.0)
LATCH_SIGMA_MV = (7.68, 4.0)
RESISTOR_SIGMA_PCT = (0.65, 4 * 1.41 * 7.0)

# Limits of the comparator specification
LIMITS = {"tau_ps": 300.0, "offset_sigma_mv": 3.0, "energy_pj": 5.0, "kick_mv": 10.0, "noise_uv": 500.0}

NFET = sizes.NFET
PFET = sizes.PFET
PROBE = re.compile(r"^probe (\w+) = (\S+)$", re.M)


class SizingError(RuntimeError):
    pass


# Device figures from ngspice

def primitive(name):
    from .kit import Kit
    from .primitives import CELLS

    base, parameters = sizes.PRIMITIVES[name]
    return CELLS[base](**parameters, name=name, kit=Kit()), parameters


def own_device(cell, name):
    for device in sizes.OWN_CELLS[cell]["devices"]:
        if device["name"] == name:
            return device
    raise SizingError(f"no device {name} in {cell}")


def finger(model, w, l):
    return f"{model} W={w:g} L={l:g} nf=1"


def run_ngspice(deck, folder):
    return ngspice.run(folder, deck, "deck", SizingError)


def probes(log, names):
    """The named probe values of a log; every one must be there exactly once and finite."""
    found = {}
    for name, text in PROBE.findall(log):
        if name in found:
            raise SizingError(f"probe {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"probe {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"probe {name} is not finite: {text!r}")
        found[name] = value
    if re.search(r"(?<![a-z_])error", log, re.I):
        line = next(line for line in log.splitlines() if re.search(r"(?<![a-z_])error", line, re.I))
        raise SizingError(f"ngspice reported an error: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError("no probe " + ", ".join(missing))
    return found


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "probe {name} = $&{name}"']


def bias_deck(corner):
    """Reference current, mirror gate, tail current and load resistance with EN high, the admittance of the
    mirror gate with the bias switch closed, and the capacitance of RD with it open."""
    bias, _ = primitive("resistor_array_bias")
    mirror, _ = primitive("current_mirror_tail")
    load, _ = primitive("resistor_array_load")
    switch = own_device("enable", "MN3")
    power = own_device("enable", "MN5")
    lines = [
        "* bias branch and loads",
        header(corner),
        bias.netlist(), mirror.netlist(), load.netlist(),
        # Bias branch with EN high: resistor from VDD through the bias switch, mirror sources on the power gate
        "Vdd VDD 0 {vdd}",
        "Xbias VDD RD 0 resistor_array_bias",
        f"Xswitch RD VDD BG 0 {finger(NFET, switch['w'], switch['l'])}",
        f"Vtail TAIL 0 {TAIL_DRAIN}",
        "Xmirror BG TAIL BG MS 0 current_mirror_tail",
        f"Xpower MS VDD 0 0 {finger(NFET, power['w'], power['l'])}",
        "Igate 0 BG dc 0 ac 0",
        # The same resistor with EN low, RD pulled to VDD and the open switch on a copy of the gate level
        "Vheld HELD 0 {vdd}",
        "Xheld HELD RDH 0 resistor_array_bias",
        f"Xopen RDH 0 BGH 0 {finger(NFET, switch['w'], switch['l'])}",
        "Ebgh BGH 0 BG 0 1",
        "Ird 0 RDH dc 0 ac 0",
        "Vload TOP 0 {vdd}",
        "Vmaster MASTER 0 {vdd-1}",
        "Xload TOP MASTER TOP MASTER 0 resistor_array_load",
        ".control",
        "op",
        *echo("reference", "-i(vdd)"),
        *echo("gate", "v(bg)"),
        *echo("rd", "v(rd)"),
        *echo("tail", "-i(vtail)"),
        *echo("load", "2 / -i(vload)"),
        "alter igate acmag = 1",
        "ac lin 1 1meg 1meg",
        "let omega = 2 * pi * 1e6",
        "let admittance = 1 / v(bg)",
        *echo("gate_c", "imag(admittance) / omega"),
        *echo("gate_g", "real(admittance)"),
        "alter igate acmag = 0",
        "alter ird acmag = 1",
        "ac lin 1 1meg 1meg",
        "let omega = 2 * pi * 1e6",
        *echo("rd_c", "imag(1 / v(rdh)) / omega"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_deck(corner, bias):
    """Small-signal figures of every device at its operating point, with AC probes for capacitance."""
    vdd = corner.vdd
    tail = bias["tail"]
    master = vdd - tail / 2 * bias["load"]
    _, input_size = primitive("diff_pair_input")
    _, latch_size = primitive("latch_pair")
    _, cascode_size = primitive("cascode_pair")
    _, mirror_size = primitive("current_mirror_tail")
    _, steer_size = primitive("diff_pair_steer")
    slave = own_device("slave_latch", "MN2")
    equaliser = own_device("equalisers", "MP2")
    capacitor = own_device("cs_cap", "MC1")
    weak = own_device("enable", "MP2")
    follower = own_device("enable", "MN4")
    pull_down = own_device("enable", "MN2")
    strobe_weak = own_device("strobe_buffer", "MP3")
    strobe_pull_up = own_device("strobe_buffer", "MP2")
    load, _ = primitive("resistor_array_load")
    per_input = tail / 2 / input_size["fingers"]
    per_latch = tail / 2 / latch_size["fingers"]
    per_cascode = tail / 2 / cascode_size["fingers"]

    lines = [
        "* device probes",
        header(corner),
        load.netlist(),
        # Input finger at its share of the tail, source held by a current sink and a large capacitor
        f"Xin IND ING INS 0 {finger(NFET, input_size['w'], input_size['l'])}",
        f"Vind IND 0 {INPUT_DRAIN}", f"Ving ING 0 {COMMON_MODE}",
        f"Iins INS 0 {per_input:.6e}", "Cins INS 0 1",
        # Input finger at the edge of conduction, as the pair sits while EN is low
        f"Xidle IDD IDG IDS 0 {finger(NFET, input_size['w'], input_size['l'])}",
        f"Vidd IDD 0 {INPUT_DRAIN}", f"Vidg IDG 0 {COMMON_MODE}", f"Vids IDS 0 {COMMON_MODE - 1:.3f}",
        # Input finger with its source on a source of its own at the tracking level, to drive it
        f"Xtrack TRD TRG TRS 0 {finger(NFET, input_size['w'], input_size['l'])}",
        f"Vtrd TRD 0 {INPUT_DRAIN}", f"Vtrg TRG 0 {COMMON_MODE}", f"Vtrs TRS 0 {COMMON_MODE - 1:.3f}",
        # Latch finger with gate and drain at the master common mode
        f"Xlatch LAD LAG LAS 0 {finger(NFET, latch_size['w'], latch_size['l'])}",
        f"Vlad LAD 0 {master:.6f}", f"Vlag LAG 0 {master:.6f}",
        f"Ilas LAS 0 {per_latch:.6e}", "Clas LAS 0 1",
        # Cascode finger in tracking
        f"Xcas CAD CAG CAS 0 {finger(NFET, cascode_size['w'], cascode_size['l'])}",
        f"Vcad CAD 0 {master:.6f}", f"Vcag CAG 0 {vdd}",
        f"Icas CAS 0 {per_cascode:.6e}", "Ccas CAS 0 1",
        # Mirror finger at the gate voltage, for its drain capacitance on the tail
        f"Xmir MID MIG 0 0 {finger(NFET, mirror_size['w'], mirror_size['l'])}",
        f"Vmid MID 0 {bias['gate']:.6f}", f"Vmig MIG 0 {bias['gate']:.6f}",
        # Steering finger, on
        f"Xst STD STG STS 0 {finger(NFET, steer_size['w'], steer_size['l'])}",
        f"Vstd STD 0 {TAIL_DRAIN + 0.05}", f"Vstg STG 0 {vdd}", f"Vsts STS 0 {TAIL_DRAIN}",
        # Slave input, precharged
        f"Xsl SLD SLG SLS 0 {finger(NFET, slave['w'], slave['l'])}",
        f"Vsld SLD 0 {vdd}", f"Vslg SLG 0 {master:.6f}", f"Vsls SLS 0 {vdd - 1:.3f}",
        # Master equaliser, off
        f"Xeq EQD EQG EQS VDD {finger(PFET, equaliser['w'], equaliser['l'])}",
        f"Veqd EQD 0 {master:.6f}", f"Veqg EQG 0 {vdd}", f"Veqs EQS 0 {master:.6f}",
        # Common-source capacitor finger, in accumulation on its n-well at VSS
        f"Xcap 0 CAPG 0 0 {finger(PFET, capacitor['w'], capacitor['l'])}",
        f"Vcapg CAPG 0 {COMMON_MODE - 1:.3f}",
        # Pull-ups of the cascode gates (weak PMOS and follower on EN) and of STB, at half supply
        f"Xweak WKD 0 VDD VDD {finger(PFET, weak['w'], weak['l'])}",
        f"Xfollow VDD VDD WKD 0 {finger(NFET, follower['w'], follower['l'])}",
        f"Vwkd WKD 0 {vdd / 2:.3f}",
        f"Xsweak SWD 0 VDD VDD {finger(PFET, strobe_weak['w'], strobe_weak['l'])}",
        f"Vswd SWD 0 {vdd / 2:.3f}",
        # Pull-down of the cascode gates with ENB high, and the pull-up of STP
        f"Xdown DND VDD 0 0 {finger(NFET, pull_down['w'], pull_down['l'])}",
        f"Vdnd DND 0 {vdd / 2:.3f}",
        f"Xsup SUD 0 VDD VDD {finger(PFET, strobe_pull_up['w'], strobe_pull_up['l'])}",
        f"Vsud SUD 0 {vdd / 2:.3f}",
        # Cascode finger held off, gate at half supply and source at the tracking level
        f"Xcoff COD COG COS 0 {finger(NFET, cascode_size['w'], cascode_size['l'])}",
        f"Vcod COD 0 {master:.6f}", f"Vcog COG 0 {vdd / 2:.3f}", f"Vcos COS 0 {INPUT_DRAIN}",
        # Load chain driven at its master end
        f"Vres RTOP 0 {vdd}", f"Vresm RMASTER 0 {master:.6f}",
        "Xres RTOP RMASTER RTOP RMASTER 0 resistor_array_load",
        "Vdd VDD 0 {vdd}",
    ]
    gm = "@m.x{0}.m" + NFET + "[{1}]"
    control = [
        ".control",
        "op",
        *echo("input_gm", gm.format("in", "gm")),
        *echo("input_vov", gm.format("in", "vgs") + " - " + gm.format("in", "vth")),
        *echo("input_source", "v(ins)"),
        *echo("latch_gm", gm.format("latch", "gm")),
        *echo("cascode_source", "v(cas)"),
        *echo("strobe_weak_current", "i(vswd)"),
        *echo("latch_vth", gm.format("latch", "vth")),
        *echo("cascode_on", "v(cas) + " + gm.format("cas", "vth")),
        f"let idle_source = {COMMON_MODE} - " + gm.format("in", "vth"),
        "alter vids dc = $&idle_source",
        "let track_source = v(ins)",
        "alter vtrs dc = $&track_source",
        "let cascode_level = v(cas)",
        "alter vcos dc = $&cascode_level",
        'set cascode_on = "$&cascode_on"',
        # Time per farad for the weak PMOS and the follower together to take the cascode gates from VSS to where
        # they conduct
        f"dc vwkd 0 {vdd - 0.05:g} 0.01",
        "let inverse = 1 / abs(i(vwkd))",
        "let integral = integ(inverse)",
        "meas dc pull_up find integral at=$cascode_on",
        'echo "probe weak_seconds_per_farad = $&pull_up"',
        # Time per farad for the pull-down of ENI and the pull-up of STP, 10 to 90 % of the supply
        *swing_sweep("vdnd", "pull_down_seconds_per_farad", vdd),
        *swing_sweep("vsud", "stp_seconds_per_farad", vdd),
        "alter vdd acmag = 0",
    ]
    # Gate probes: drive every gate source, read gate current and the drain's transcapacitance
    gates = ["ving", "vlag", "vcag", "vstg", "vslg", "veqg", "vcapg", "vcog"]
    drains = ["vind", "vlad", "vcad", "vmid", "vstd", "veqd", "vresm", "vids", "vtrs"]
    control += [f"alter {source} acmag = 1" for source in gates]
    control += ["ac lin 1 1meg 1meg", "let omega = 2 * pi * 1e6"]
    for name, source in (("input_cgg", "ving"), ("latch_cgg", "vlag"), ("cascode_cgg", "vcag"),
                         ("slave_cgg", "vslg"), ("capacitor_cgg", "vcapg"),
                         ("steer_cgg", "vstg"), ("cascode_cgs_off", "vcos")):
        control += echo(name, f"abs(imag(i({source})) / omega)")
    for name, source in (("input_cdg", "vind"), ("latch_cdg", "vlad")):
        control += echo(name, f"abs(imag(i({source})) / omega)")
    control += [f"alter {source} acmag = 0" for source in gates]
    control += [f"alter {source} acmag = 1" for source in drains]
    control += ["ac lin 1 1meg 1meg", "let omega = 2 * pi * 1e6"]
    for name, source in (("input_cdd", "vind"), ("latch_cdd", "vlad"), ("cascode_cdd", "vcad"),
                         ("mirror_cdd", "vmid"), ("steer_cdd", "vstd"), ("equaliser_cdd", "veqd"),
                         ("load_c", "vresm"), ("input_cgd", "ving"), ("latch_cgd", "vlag"),
                         ("input_cgs", "vtrg"), ("input_cgs_idle", "vidg")):
        control += echo(name, f"abs(imag(i({source})) / omega)")
    control += [".endc", ".end"]
    figures = {"master": master}
    return "\n".join(lines + control) + "\n", figures


def swing_sweep(source, name, vdd):
    """Integral of 1/I of the device on a swept source, from 10 to 90 % of the supply."""
    low, high = (1 - SWING_SPAN) / 2 * vdd, (1 + SWING_SPAN) / 2 * vdd
    return [
        f"dc {source} {vdd * 0.05:g} {vdd * 0.95:g} 0.01",
        f"let inverse = 1 / abs(i({source}))",
        "let integral = integ(inverse)",
        f"meas dc low find integral at={low:g}",
        f"meas dc high find integral at={high:g}",
        "let span = high - low",
        f'echo "probe {name} = $&span"',
    ]


BIAS_NAMES = ["reference", "gate", "rd", "tail", "load", "gate_c", "gate_g", "rd_c"]
DEVICE_NAMES = ["input_gm", "input_vov", "input_source", "latch_gm", "cascode_source",
                "strobe_weak_current", "latch_vth", "cascode_on", "weak_seconds_per_farad",
                "pull_down_seconds_per_farad", "stp_seconds_per_farad", "cascode_cgs_off",
                "input_cgg", "latch_cgg", "cascode_cgg",
                "slave_cgg", "capacitor_cgg", "steer_cgg", "input_cgs", "input_cgs_idle", "input_cgd", "latch_cgd", "input_cdg", "latch_cdg", "input_cdd", "latch_cdd",
                "cascode_cdd", "mirror_cdd", "steer_cdd", "equaliser_cdd", "load_c"]


def device_figures(corner, folder):
    """Operating-point figures of the comparator's devices at one corner."""
    folder = Path(folder)
    bias = probes(run_ngspice(bias_deck(corner), folder / "bias"), BIAS_NAMES)
    deck, extra = device_deck(corner, bias)
    devices = probes(run_ngspice(deck, folder / "devices"), DEVICE_NAMES)
    return {**bias, **devices, **extra, "vdd": corner.vdd, "kelvin": corner.temp + 273.15}


# Hand equations

def hand(figures):
    """Hand figures of the comparator from its device figures at one corner."""
    f = figures
    vdd = f["vdd"]
    inputs = sizes.PRIMITIVES["diff_pair_input"][1]["fingers"]
    latches = sizes.PRIMITIVES["latch_pair"][1]["fingers"]
    cascodes = sizes.PRIMITIVES["cascode_pair"][1]["fingers"]
    mirror = sizes.PRIMITIVES["current_mirror_tail"][1]
    steers = sizes.PRIMITIVES["diff_pair_steer"][1]["fingers"]
    capacitors = len(sizes.OWN_CELLS["cs_cap"]["devices"])
    tail, reference, load = f["tail"], f["reference"], f["load"]
    result = {}

    # Preamplifier
    gm_input = inputs * f["input_gm"]
    result["gain"] = gm_input * load

    # Master node: the cross-coupled gate-drain capacitances count once more in differential mode
    node = (latches * (f["latch_cgg"] + f["latch_cdd"] + f["latch_cgd"] + f["latch_cdg"]) + cascodes * f["cascode_cdd"]
            + f["slave_cgg"] + f["equaliser_cdd"] + f["load_c"])
    result["node_ff"] = node * 1e15
    gm_latch = latches * f["latch_gm"]
    result["gm_r"] = gm_latch * load
    if gm_latch * load <= 1:
        result["tau_ps"] = math.inf
    else:
        result["tau_ps"] = node / (gm_latch - 1 / load) * 1e12
    settle = load * node
    result["preamp_ns"] = settle * 1e9

    # Common-source step above its operating level after a decision at the common mode: the pair's overdrive
    # and the charge it moves from its drains onto C_source while the cascodes are off
    drains = 2 * (inputs * f["input_cdd"] + cascodes * f["cascode_cdd"])
    source = capacitors * f["capacitor_cgg"] + 2 * inputs * f["input_cgg"] + steers * f["steer_cdd"]
    step = f["input_vov"] + drains / (drains + source) * (f["cascode_source"] - f["input_source"])

    # Common-source step after INP sat at its highest level while EN was low. The INP half joins CS, the tail
    # node and the X nodes, which start a drain drop below the cascode source, and lifts them through its gate
    # capacitance while the INN half turns off. What INP takes back on its way down to the common mode is left
    # out, and so is what the pair adds to CS during the hold, which is of a size.
    half = inputs * f["input_cgg"]
    tail_node = mirror["fingers"] * mirror["ratio"] * f["mirror_cdd"] + steers * 2 * f["steer_cdd"]
    overlap = cascodes * f["cascode_cgs_off"]
    drop = vdd * overlap / (drains / 2 + overlap)
    drains_start = f["cascode_source"] - drop
    joined = source - half + drains + tail_node
    history_step = (half * (INPUT_HIGH - COMMON_MODE) + drains * (drains_start - f["input_source"])) / joined

    # Lead. The tail starts with EN, so the mirror gate recovers from the switch charge while the common source
    # slews, and the cascode gates rise meanwhile. Nothing reaches the loads before the cascodes conduct and
    # the pair is back at its operating level, so the preamplifier settles after the longest of the three.
    gate_recovery = GATE_CONSTANTS * f["gate_c"] / f["gate_g"]
    cascode_gates = 2 * cascodes * f["cascode_cgg"] + 2 * f["slave_cgg"]
    cascode_rise = cascode_gates * f["weak_seconds_per_farad"]
    source_slew = source * history_step / tail
    lead = max(gate_recovery, source_slew, cascode_rise) + PREAMP_CONSTANTS * settle
    result.update(gate_ns=gate_recovery * 1e9, cascode_ns=cascode_rise * 1e9, cascode_on_v=f["cascode_on"],
                  step_v=step, history_step_v=history_step, source_ns=source_slew * 1e9, lead_ns=lead * 1e9,
                  source_ff=source * 1e15)

    # Decision of the smallest input before EN falls
    hold = sizes.TIMING["hold"]
    resolve = result["tau_ps"] * 1e-12 * math.log(DECISION / (result["gain"] * SMALLEST_INPUT))
    result["resolve_ns"] = resolve * 1e9
    result["cycle_ns"] = sum(sizes.TIMING.values()) * 1e9

    # Energy of one decision with the product lead. The reference and the tail flow only while EN is high.
    # While EN is low the resistor takes RD back up to VDD, and the mirror gate keeps its charge.
    window = sizes.TIMING["lead"] + hold
    static = vdd * (tail + reference) * window
    switched = vdd * (source * step + f["rd_c"] * (vdd - f["rd"]))
    capacitor = own_device("cs_cap", "MC1")
    cox = f["capacitor_cgg"] / (capacitor["w"] * capacitor["l"])
    # Leave the common-source capacitor out of the logic gates, because source * step already counts its charge
    area = sum(device["w"] * device["l"] for name, cell in sizes.OWN_CELLS.items() if name != "cs_cap"
               for device in cell["devices"])
    logic = vdd ** 2 * cox * area
    result.update(energy_pj=(static + switched + logic) * 1e12, static_pj=static * 1e12,
                  switched_pj=(switched + logic) * 1e12)

    # Kick into each input through the source resistance, at the four edges
    cgs = inputs * f["input_cgs"]
    cgd = inputs * f["input_cgd"]
    idle_tail = vdd - f["latch_vth"]

    # STROBE rising: STP dumps the latch source onto the tail and the common source while STB is still high,
    # and then the pair charges the common source on its own. The larger of the two kicks counts.
    latch_source = 2 * latches * f["latch_cdd"] + f["steer_cdd"]
    dump = latch_source * (idle_tail - f["input_source"]) / (latch_source + tail_node + source)
    stp_gates = sum(device["w"] * device["l"] for device in sizes.OWN_CELLS["strobe_buffer"]["devices"]
                    if device["g"] == "STP")
    stp_load = steers * f["steer_cgg"] + f["steer_cdd"] + cox * stp_gates
    stp_rise = stp_load * f["stp_seconds_per_farad"]
    pair_slope = min(tail / source, f["input_vov"] / HANDOVER)
    result["stp_rise_ns"] = stp_rise * 1e9
    result["dump_mv"] = dump * 1e3
    result["kick_strobe_rise_mv"] = SOURCE_RESISTANCE * cgs * max(pair_slope, dump / stp_rise) * 1e3

    # EN rising: the common source slews down while the drains follow ENI up. The tail starts with EN, so the
    # two pull the gate in opposite ways at the same time, and the larger one bounds the kick.
    swing = f["cascode_source"] - f["input_source"]
    source_term = cgs * tail / source
    drain_term = cgd * swing / cascode_rise
    result["en_rise_source_mv"] = SOURCE_RESISTANCE * source_term * 1e3
    result["en_rise_drain_mv"] = SOURCE_RESISTANCE * drain_term * 1e3
    result["kick_en_rise_mv"] = SOURCE_RESISTANCE * max(source_term, drain_term) * 1e3

    # STROBE falling: STB turns the track device on once it passes the common source by a threshold, and the
    # charge moves while STB climbs about one overdrive further, through the gate capacitance of the pair at idle
    share = tail_node * (idle_tail - f["input_source"]) / (tail_node + source)
    stb_load = steers * f["steer_cgg"] + f["steer_cdd"]
    stb_slope = f["strobe_weak_current"] / stb_load
    result["stb_rise_ns"] = vdd / stb_slope * 1e9
    share_time = SHARE_SWING / stb_slope
    result["kick_strobe_fall_mv"] = SOURCE_RESISTANCE * inputs * f["input_cgs_idle"] * share / share_time * 1e3

    # EN falling: MN2 pulls ENI across the supply at its mean slope from 90 to 10 %, and the cascodes, off once
    # ENI leaves VDD, couple the swing into the drains through their gate-source overlap
    fall = cascode_gates * f["pull_down_seconds_per_farad"] / SWING_SPAN
    result.update(eni_fall_ns=fall * 1e9, drop_mv=drop * 1e3)
    result["kick_en_fall_mv"] = SOURCE_RESISTANCE * cgd * drop / fall * 1e3
    result["kick_mv"] = max(result[name] for name in ("kick_strobe_rise_mv", "kick_en_rise_mv",
                                                      "kick_strobe_fall_mv", "kick_en_fall_mv"))

    # Offset: load and latch add linearly before the quadrature sum with the pair
    area_input = sizes.PRIMITIVES["diff_pair_input"][1]
    area_input = area_input["w"] * area_input["l"] * inputs
    area_latch = sizes.PRIMITIVES["latch_pair"][1]
    area_latch = area_latch["w"] * area_latch["l"] * latches
    load_size = sizes.PRIMITIVES["resistor_array_load"][1]
    area_load = load_size["w"] * load_size["l"] * load_size["units"]
    pair = PAIR_SIGMA_MV[0] * math.sqrt(PAIR_SIGMA_MV[1] / area_input)
    resistor = RESISTOR_SIGMA_PCT[0] / 100 * math.sqrt(RESISTOR_SIGMA_PCT[1] / area_load)
    load_term = resistor * (tail / 2) / gm_input * 1e3
    latch_term = LATCH_SIGMA_MV[0] * math.sqrt(LATCH_SIGMA_MV[1] / area_latch) / result["gain"]
    result.update(offset_pair_mv=pair, offset_load_mv=load_term, offset_latch_mv=latch_term,
                  offset_sigma_mv=math.hypot(pair, load_term + latch_term))
    # Noise: the preamplifier output over the noise bandwidth 1/(4 R C) of the master node, and the latch
    # and load current noise gathered by the regeneration, 1/(4 C (gm - 1/R)), both referred to the input.
    # The cascodes are left out.
    four_kt = 4 * BOLTZMANN * f["kelvin"]
    preamp = 2 * four_kt * (CHANNEL_GAMMA / gm_input + 1 / (gm_input ** 2 * load)) / (4 * load * node)
    if gm_latch * load <= 1:
        latch = math.inf
    else:
        latch = 2 * four_kt * (CHANNEL_GAMMA * gm_latch + 1 / load) / (4 * node * (gm_latch - 1 / load))
        latch /= result["gain"] ** 2
    result.update(noise_preamp_uv=math.sqrt(preamp) * 1e6, noise_latch_uv=math.sqrt(latch) * 1e6,
                  noise_uv=math.sqrt(preamp + latch) * 1e6)
    result.update(tail_ua=tail * 1e6, reference_ua=reference * 1e6, load_kohm=load / 1e3)
    return result


def lead_time(results):
    """Product lead: the longest hand lead over the corners, rounded up to the lead step."""
    longest = max(result["lead_ns"] for result in results.values()) * 1e-9
    return math.ceil(longest / LEAD_STEP - 1e-6) * LEAD_STEP


# Table

ROWS = [
    ("tail_ua", "tail current", "uA", None),
    ("load_kohm", "load resistance", "kohm", None),
    ("gain", "preamplifier gain", "", None),
    ("gm_r", "latch gm R", "", None),
    ("node_ff", "master node", "fF", None),
    ("tau_ps", "tau", "ps", "tau_ps"),
    ("gate_ns", "mirror gate recovery", "ns", None),
    ("cascode_ns", "cascode gate rise", "ns", None),
    ("history_step_v", "common-source step", "V", None),
    ("source_ns", "common-source slew", "ns", None),
    ("preamp_ns", "preamplifier constant", "ns", None),
    ("lead_ns", "lead", "ns", None),
    ("resolve_ns", "10 uV to 0.4 V", "ns", None),
    ("offset_sigma_mv", "offset sigma", "mV", "offset_sigma_mv"),
    ("energy_pj", "energy", "pJ", "energy_pj"),
    ("kick_strobe_rise_mv", "kick, STROBE rising", "mV", "kick_mv"),
    ("kick_strobe_fall_mv", "kick, STROBE falling", "mV", "kick_mv"),
    ("kick_en_rise_mv", "kick, EN rising", "mV", "kick_mv"),
    ("kick_en_fall_mv", "kick, EN falling", "mV", "kick_mv"),
    ("noise_uv", "noise", "uV", "noise_uv"),
    ("cycle_ns", "decision cycle", "ns", None),
]


def table(results):
    names = list(results)
    width = max(len(label) for _, label, _, _ in ROWS) + 6
    lines = [f"{'figure':{width}s}" + "".join(f"{name:>9s}" for name in names) + "    limit"]
    for key, label, unit, limit in ROWS:
        text = f"{label} ({unit})" if unit else label
        cells = "".join(f"{results[name][key]:9.3g}" for name in names)
        bound = f"    max {LIMITS[limit]:g}" if limit else ""
        lines.append(f"{text:{width}s}{cells}{bound}")
    return "\n".join(lines)


def evaluate(names=None, folder=None):
    """Hand figures at the named corners (default every corner of the specification)."""
    chosen = [find_corner(name) for name in names] if names else corners()
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="sizing-"))
    results = {}
    for each in chosen:
        print(f"sizing: operating points at {each.name}", file=sys.stderr, flush=True)
        results[each.name] = hand(device_figures(each, work / each.name))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pretrack.sizing")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--work", help="folder for the ngspice runs")
    args = parser.parse_args(argv)
    try:
        results = evaluate(args.corner, args.work)
    except (SizingError, ValueError) as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    print(table(results))
    worst = max(results, key=lambda name: results[name]["lead_ns"])
    print(f"longest hand lead at {worst}: {lead_time(results) * 1e9:g} ns after rounding, "
          f"product lead {sizes.TIMING['lead'] * 1e9:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
