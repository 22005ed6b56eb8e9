"""res_high_po unit array"""

from ..kit import Kit, ParameterError, count, length
from ..magic import Layout, Rect
from .diff_pair import finger_order
from ..rings import RING_WIDTH, draw_ring

WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MIN_LENGTH = 0.5
GAP = 1.0
CLEAR = 0.8
TRACK = 0.5
TRACK_SPACE = 0.5
STUB = 0.16


def unit_order(groups, units):
    """Unit order of one row, A and B for the groups, D for a dummy."""
    groups = count("groups", groups, minimum=1)
    if groups == 1:
        return "D" + "A" * count("units", units, minimum=1) + "D"
    if groups == 2:
        return finger_order(units)
    raise ParameterError(f"groups = {groups}: an array holds one or two groups")


def chain(places, connection, turned=False):
    """Links and end ports of one group: (side, first, second) links, (side, place) ends.

    A turned group runs from its last place, with the sides swapped, as the first
    group does when the row is turned half a turn.
    """
    low, high = ("top", "bottom") if turned else ("bottom", "top")
    places = sorted(places, reverse=turned)
    if connection == "parallel":
        links = [(low, min(places), max(places)), (high, min(places), max(places))]
        return links, [(low, places[0]), (high, places[0])]
    side = high
    links = []
    for first, second in zip(places, places[1:]):
        links.append((side, min(first, second), max(first, second)))
        side = low if side == high else high
    return links, [(low, places[0]), (side, places[-1])]


class ResistorArray:
    """res_high_po units in one row with a dummy at each end, p-tap ring.

    A turned array draws group B as group A turned half a turn, so that the two
    groups see the same capacitances. Magic's RC extraction gives a link between
    the top heads about 10 ohm more than one between the bottom heads, and a
    turned group has the other count of each, so an array that sets a ratio is
    drawn with both groups crossing the row alike.
    """

    reference = {"w": 1.41, "l": 7.0, "units": 4, "groups": 2, "connection": "series"}

    def __init__(self, w, l, units, groups=2, connection="series", turned=False, name="resistor_array", kit=None):
        self.name = name
        self.kit = kit or Kit()
        if not isinstance(turned, bool):
            raise ParameterError(f"turned = {turned!r} must be True or False")
        self.turned = turned
        w = length("w", w)
        if w not in WIDTHS:
            raise ParameterError(f"w = {w} um is not a res_high_po width ({', '.join(map(str, WIDTHS))})")
        self.w = w
        self.l = length("l", l, MIN_LENGTH)
        self.model = f"sky130_fd_pr__res_high_po_{WIDTHS[w]}"
        if connection not in ("series", "parallel"):
            raise ParameterError(f"connection = {connection!r} must be 'series' or 'parallel'")
        self.connection = connection
        self.order = unit_order(groups, units)
        self.groups = "AB"[:groups]
        self.ports = [f"{group}{end}" for group in self.groups for end in (1, 2)] + ["VSS"]

    @property
    def parameters(self):
        return {"w": self.w, "l": self.l, "m": 1, "nx": 1, "guard": 0}

    def layout(self):
        layout = Layout(self.name)
        height = self.l + 4.16
        pitch = self.w + GAP
        inside = RING_WIDTH

        # Tracks from the row outward, one a group on each side, in turned order above
        track = {}
        y = inside + CLEAR + TRACK / 2
        for group in reversed(self.groups):
            track[("bottom", group)] = y
            y += TRACK + TRACK_SPACE
        row_y = y - TRACK_SPACE - TRACK / 2 + CLEAR
        y = row_y + height + CLEAR + TRACK / 2
        for group in reversed(self.groups) if self.turned else self.groups:
            track[("top", group)] = y
            y += TRACK + TRACK_SPACE
        top = y - TRACK_SPACE - TRACK / 2 + CLEAR
        x0 = inside + CLEAR
        centres = [x0 + self.w / 2 + index * pitch for index in range(len(self.order))]
        right = centres[-1] + self.w / 2 + CLEAR
        ring = draw_ring(layout, Rect(inside, inside, right, top))
        middle_y = row_y + height / 2
        terminal = {"top": middle_y + self.l / 2 + 1.0, "bottom": middle_y - self.l / 2 - 1.0}

        for index, (kind, x) in enumerate(zip(self.order, centres)):
            layout.device(self.model, f"R{index}", x - self.w / 2, row_y, self.parameters)

            # Tie both ends of a dummy to the ring
            if kind == "D":
                layout.paint("metal1", Rect(x - STUB, inside - 0.1, x + STUB, terminal["bottom"]))
                layout.paint("metal1", Rect(x - STUB, terminal["top"], x + STUB, top + 0.1))

        # Links and ends of each group
        for group in self.groups:
            places = [index for index, kind in enumerate(self.order) if kind == group]
            links, ends = chain(places, self.connection, turned=self.turned and group == "B")
            used = set()
            for side, first, second in links:
                y = track[(side, group)]
                layout.paint("metal2", Rect(centres[first] - 0.25, y - TRACK / 2, centres[second] + 0.25, y + TRACK / 2))
                members = places if self.connection == "parallel" else (first, second)
                used.update((side, place) for place in members)
            used.update(ends)
            for side, place in sorted(used):
                x, y = centres[place], track[(side, group)]
                end = terminal[side]
                layout.paint("metal1", Rect(x - STUB, min(y, end), x + STUB, max(y, end)))
                layout.via1(x, y)
            for number, (side, place) in enumerate(ends, start=1):
                x, y = centres[place], track[(side, group)]
                layout.paint("metal2", Rect(x - 0.25, y - TRACK / 2, x + 0.25, y + TRACK / 2))
                layout.port(f"{group}{number}", "metal2", Rect(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

        middle = (centres[0] + centres[-1]) / 2
        layout.port("VSS", "metal1", Rect(middle - 0.2, ring.y0 + 0.2, middle + 0.2, ring.y0 + 0.6))
        return layout

    def units(self):
        """(number, group, index in the group, end nets) of every active unit, group by group."""
        number = 0
        for group in self.groups:
            count = self.order.count(group)
            for index in range(count):
                number += 1
                if self.connection == "parallel":
                    ends = (f"{group}1", f"{group}2")
                else:
                    ends = (f"{group}1" if index == 0 else f"{group}_{index}",
                            f"{group}2" if index == count - 1 else f"{group}_{index + 1}")
                yield number, group, index, ends

    def netlist(self):
        """SPICE subcircuit of the array, dummies left out."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for number, _, _, ends in self.units():
            lines.append(f"XR{number} {ends[0]} {ends[1]} VSS {self.model} L={self.l:g} mult=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
