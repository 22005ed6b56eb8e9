"""Matched layout primitives"""

from ..sizes import PRIMITIVES
from .cascode_pair import CascodePair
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
    "cascode_pair": CascodePair,
}

# Other sizes drawn and signed off beside the reference instances
VARIANTS = {
    "diff_pair_min": (DiffPair, {"w": 0.42, "l": 0.5, "fingers": 2}),
    "current_mirror_1to1": (CurrentMirror, {"w": 4.0, "l": 2.0, "fingers": 2, "ratio": 1}),
    "latch_pair_min": (LatchPair, {"w": 0.42, "l": 0.5, "fingers": 2}),
    "resistor_array_parallel": (ResistorArray, {"w": 1.41, "l": 7.0, "units": 4, "groups": 2,
                                                "connection": "parallel", "turned": True}),
    "resistor_array_string": (ResistorArray, {"w": 0.69, "l": 3.0, "units": 8, "groups": 1}),
    "resistor_array_wide": (ResistorArray, {"w": 5.73, "l": 4.0, "units": 2, "groups": 2}),
    "ptap_ring_wide": (PtapRing, {"width": 30.0, "height": 4.0}),
}

# Comparator sizes, each drawn from the class of its base cell
VARIANTS.update({name: (CELLS[base], parameters) for name, (base, parameters) in PRIMITIVES.items()
                 if name not in CELLS})


def make(name, kit=None):
    """The reference instance or a variant, by cell name."""
    if name in CELLS:
        primitive, parameters = CELLS[name], CELLS[name].reference
    elif name in VARIANTS:
        primitive, parameters = VARIANTS[name]
    else:
        raise KeyError(name)
    if issubclass(primitive, PtapRing):
        return primitive(**parameters, name=name)
    return primitive(**parameters, name=name, kit=kit)
