"""Comparator device sizes"""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Matched parts, drawn by the primitive generators
PRIMITIVES = {
    "diff_pair_input": ("diff_pair", {"w": 16.0, "l": 1.0, "fingers": 4}),
    "diff_pair_steer": ("diff_pair", {"w": 2.0, "l": 0.5, "fingers": 2}),
    "current_mirror_tail": ("current_mirror", {"w": 1.0, "l": 0.5, "fingers": 2, "ratio": 4}),
    "cascode_pair": ("cascode_pair", {"w": 2.0, "l": 0.5, "fingers": 2}),
    "latch_pair": ("latch_pair", {"w": 2.0, "l": 0.5, "fingers": 4}),
    "resistor_array_load": ("resistor_array", {"w": 0.69, "l": 5.4, "units": 6, "groups": 2,
                                               "connection": "series", "turned": True}),
    "resistor_array_bias": ("resistor_array", {"w": 0.35, "l": 20.0, "units": 10, "groups": 1,
                                               "connection": "series"}),
}


def mos(name, model, drain, gate, source, body, w, l):
    return {"name": name, "model": model, "d": drain, "g": gate, "s": source, "b": body, "w": w, "l": l}


def nfet(name, drain, gate, source, w, l=0.5):
    return mos(name, NFET, drain, gate, source, "VSS", w, l)


def pfet(name, drain, gate, source, w, l=0.5):
    return mos(name, PFET, drain, gate, source, "VDD", w, l)


def inverter(number, output, input_, wp, wn, lp=0.5, ln=0.5):
    return [pfet(f"MP{number}", output, input_, "VDD", wp, lp),
            nfet(f"MN{number}", output, input_, "VSS", wn, ln)]


# Own CMOS cells: ports, then every device
OWN_CELLS = {
    "enable": {
        "ports": ["EN", "ENB", "ENI", "RD", "BG", "MS", "VDD", "VSS"],
        "devices": [
            *inverter(1, "ENB", "EN", 1.0, 0.5),
            # Weak pull-up, so that the cascode gates rise slowly
            pfet("MP2", "ENI", "ENB", "VDD", 0.42, 2.0),
            nfet("MN2", "ENI", "ENB", "VSS", 0.5),
            # Source follower on EN, which lifts the cascode gates to a threshold below VDD
            mos("MN4", NFET, "VDD", "EN", "ENI", "VSS", 0.42, 0.5),
            # Bias switch: the mirror gate keeps its level while EN is low
            nfet("MN3", "RD", "EN", "BG", 1.0),
            # Tail power gate in the mirror sources
            nfet("MN5", "MS", "EN", "VSS", 8.0),
        ],
    },
    "equalisers": {
        "ports": ["X1", "X2", "MN", "MP", "ENB", "ENI", "VDD", "VSS"],
        "devices": [
            nfet("MN1", "X1", "ENB", "X2", 1.0),
            pfet("MP1", "X1", "ENI", "X2", 1.0),
            pfet("MP2", "MN", "ENI", "MP", 1.0),
        ],
    },
    "strobe_buffer": {
        "ports": ["STROBE", "STP", "STB", "CLKS", "VDD", "VSS"],
        "devices": [
            *inverter(1, "SB1", "STROBE", 1.0, 0.5),
            *inverter(2, "STP", "SB1", 2.0, 1.0),
            # Weak pull-up, so that STB rises over more than 2 ns
            *inverter(3, "STB", "STP", 0.42, 1.0, lp=4.0),
            # Slave clock delay, from SB1 so that two stages keep the sense
            *inverter(4, "D1", "SB1", 0.42, 0.42, lp=2.0, ln=2.0),
            *inverter(5, "D2", "D1", 0.42, 0.42, lp=2.0, ln=2.0),
            *inverter(7, "CLKS", "D2", 1.0, 0.5),
        ],
    },
    "slave_latch": {
        "ports": ["CLK", "INP", "INN", "SB", "RB", "VDD", "VSS"],
        "devices": [
            nfet("MN1", "T", "CLK", "VSS", 2.0),
            nfet("MN2", "P1", "INP", "T", 1.0),
            nfet("MN3", "P2", "INN", "T", 1.0),
            nfet("MN4", "SB", "RB", "P1", 1.0),
            nfet("MN5", "RB", "SB", "P2", 1.0),
            pfet("MP1", "SB", "RB", "VDD", 1.0),
            pfet("MP2", "RB", "SB", "VDD", 1.0),
            pfet("MP3", "SB", "CLK", "VDD", 1.0),
            pfet("MP4", "RB", "CLK", "VDD", 1.0),
            pfet("MP5", "P1", "CLK", "VDD", 0.5),
            pfet("MP6", "P2", "CLK", "VDD", 0.5),
        ],
    },
    "sr_latch": {
        "ports": ["SB", "RB", "Q", "QB", "VDD", "VSS"],
        "devices": [
            pfet("MP1", "Q", "SB", "VDD", 1.0),
            pfet("MP2", "Q", "QB", "VDD", 1.0),
            nfet("MN1", "Q", "SB", "N1", 1.0),
            nfet("MN2", "N1", "QB", "VSS", 1.0),
            pfet("MP3", "QB", "RB", "VDD", 1.0),
            pfet("MP4", "QB", "Q", "VDD", 1.0),
            nfet("MN3", "QB", "RB", "N2", 1.0),
            nfet("MN4", "N2", "Q", "VSS", 1.0),
        ],
    },
    "cs_cap": {
        "ports": ["CS", "VSS"],
        # PMOS capacitor from the common source to an n-well on VSS, in accumulation at every common-source
        # level. Its gate leakage then pulls the floating common source down, not up, after a long idle.
        "devices": [mos(f"MC{index}", PFET, "VSS", "CS", "VSS", "VSS", 5.0, 5.0) for index in range(1, 5)],
    },
}

# Top level: cell instances by their port nets
COMPARATOR = {
    "ports": ["VDD", "VSS", "INP", "INN", "EN", "STROBE", "OUTP", "OUTN"],
    "instances": [
        ("xbias", "resistor_array_bias", {"A1": "VDD", "A2": "RD", "VSS": "VSS"}),
        ("xmirror", "current_mirror_tail", {"REF": "BG", "OUT": "TAIL", "G": "BG", "S": "MS", "VSS": "VSS"}),
        ("xsteer", "diff_pair_steer", {"D1": "CS", "D2": "LS", "G1": "STB", "G2": "STP", "S": "TAIL", "VSS": "VSS"}),
        ("xinput", "diff_pair_input", {"D1": "X1", "D2": "X2", "G1": "INP", "G2": "INN", "S": "CS", "VSS": "VSS"}),
        ("xcascode", "cascode_pair", {"D1": "MN", "D2": "MP", "G": "ENI", "S1": "X1", "S2": "X2", "VSS": "VSS"}),
        ("xload", "resistor_array_load", {"A1": "VDD", "A2": "MN", "B1": "VDD", "B2": "MP", "VSS": "VSS"}),
        ("xlatch", "latch_pair", {"D1": "MN", "D2": "MP", "S": "LS", "VSS": "VSS"}),
        ("xenable", "enable", {"EN": "EN", "ENB": "ENB", "ENI": "ENI", "RD": "RD", "BG": "BG", "MS": "MS",
                               "VDD": "VDD", "VSS": "VSS"}),
        ("xequalisers", "equalisers", {"X1": "X1", "X2": "X2", "MN": "MN", "MP": "MP", "ENB": "ENB",
                                       "ENI": "ENI", "VDD": "VDD", "VSS": "VSS"}),
        ("xstrobe", "strobe_buffer", {"STROBE": "STROBE", "STP": "STP", "STB": "STB", "CLKS": "CLKS",
                                      "VDD": "VDD", "VSS": "VSS"}),
        ("xslave", "slave_latch", {"CLK": "CLKS", "INP": "MP", "INN": "MN", "SB": "SB", "RB": "RB",
                                   "VDD": "VDD", "VSS": "VSS"}),
        ("xsr", "sr_latch", {"SB": "SB", "RB": "RB", "Q": "OUTP", "QB": "OUTN", "VDD": "VDD", "VSS": "VSS"}),
        ("xcs", "cs_cap", {"CS": "CS", "VSS": "VSS"}),
    ],
}

# Decision cycle: EN rises a lead before the strobe, falls a hold after it, and STROBE falls a release
# after EN. The idle time lets STB rise before EN rises again.
TIMING = {"lead": 9e-9, "hold": 3.5e-9, "release": 1e-9, "idle": 5e-9}
