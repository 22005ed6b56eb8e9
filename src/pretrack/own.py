"""Own CMOS cells of the comparator"""

OWN = {}
