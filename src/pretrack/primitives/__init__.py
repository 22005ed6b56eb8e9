"""Matched layout primitives"""

from .current_mirror import CurrentMirror
from .diff_pair import DiffPair
from .latch_pair import LatchPair
from .nwell_ring import NwellRing
from .ptap_ring import PtapRing
from .resistor_array import ResistorArray

CELLS = {
    "diff_pair": DiffPair,
    "ptap_ring": PtapRing,
    "current_mirror": CurrentMirror,
    "latch_pair": LatchPair,
    "resistor_array": ResistorArray,
    "nwell_ring": NwellRing,
}
