"""Own CMOS cells of the comparator"""

from .cmos import CmosCell
from .sizes import OWN_CELLS

# Row orders, left to right. A flipped device has its drain on the left; a split one is drawn as
# that many fingers, alternately flipped, whose parallel sum is its width.
PLANS = {
    "enable": {
        "nrow": ["MN1", "MN2", "MN4", "MN3", "MN5"],
        "prow": ["MP1", "MP2"],
        "split": {"MN5": 4},
    },
    "equalisers": {
        "nrow": ["MN1"],
        "prow": ["MP1", "MP2"],
        "flips": ["MN1", "MP1", "MP2"],
    },
    "strobe_buffer": {
        "nrow": ["MN3", "MN2", "MN1", "MN4", "MN5", "MN7"],
        "prow": ["MP3", "MP2", "MP1", "MP4", "MP5", "MP7"],
    },
    "slave_latch": {
        "nrow": ["MN4", "MN2", "MN1", "MN3", "MN5"],
        "prow": ["MP1", "MP3", "MP5", "MP6", "MP4", "MP2"],
        "split": {"MN1": 2},
        "flips": ["MN4", "MN2", "MN1", "MP1", "MP4", "MP5"],
        "cross": ("SB", "RB"),
        # Clock stubs away from the axis, where the paired nets cross
        "stubs": ["MP3", "MP4"],
    },
    "sr_latch": {
        "nrow": ["MN2", "MN1", "MN3", "MN4"],
        "prow": ["MP2", "MP1", "MP3", "MP4"],
        "flips": ["MN3", "MN4"],
    },
    "cs_cap": {
        "prow": ["MC1", "MC2", "MC3", "MC4"],
    },
}


def factory(name):
    plan = PLANS[name]
    return lambda kit=None: CmosCell(name, OWN_CELLS[name], plan.get("nrow", ()), plan.get("prow", ()),
                                     split=plan.get("split"), flips=plan.get("flips", ()), cross=plan.get("cross"),
                                     stubs=plan.get("stubs"), kit=kit)


OWN = {name: factory(name) for name in PLANS}
