"""Matched layout primitives"""

from .diff_pair import DiffPair
from .ptap_ring import PtapRing

CELLS = {
    "diff_pair": DiffPair,
    "ptap_ring": PtapRing,
}
