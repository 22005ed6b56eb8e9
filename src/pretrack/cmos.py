"""CMOS rows"""

from dataclasses import dataclass, field

from .devices import NFET, PFET, Finger
from .kit import Kit, ParameterError, count
from .magic import Layout, Rect
from .rings import RING_WIDTH, draw_ring
from .rows import GAP, NARROW, NARROW_GAP

# Neighbours of unequal width, or narrower than NARROW, leave notches in the thick-oxide marker that fail
# its 0.7 um spacing unless the two markers stay apart
STEP_GAP = NARROW_GAP
END = 0.7
CLEAR = 0.35
TRACK = 0.32
PITCH = 0.5
PAD = 0.16
MCON = 0.17
MCON_SPACE = 0.19
STUB = 0.115
# Verticals of two nets closer than this cannot share a height in the channel
COLUMN = 0.45
# Interval ends on one track
SPACE = 0.3
# Channel between the p-tap ring and the n-tap ring, enough for the n-well's spacing to the p-tap
WELL_OVERLAP = 0.5
CHANNEL_MIN = 1.0
BAR = 0.25
# Jogs of the two paired nets at the axis, apart by a pad and its spacing
CROSS_FIRST = 0.3
CROSS_SECOND = 0.8
# Length of track that a link may add to stay clear of the other row's verticals
CLASH = 2.0


class RoutingError(ValueError):
    pass


@dataclass
class Placed:
    """One nf=1 finger in a row, with the nets of its left and right columns and its gate."""

    device: str
    finger: Finger
    left: str
    right: str
    gate: str
    x: float = 0.0
    y: float = 0.0
    turned: bool = False
    stub: bool = True

    @property
    def box(self):
        return Rect(self.x, self.y, self.x + self.finger.width, self.y + self.finger.height)

    def column(self, side):
        finger = self.finger
        rect = finger.source(self.x, self.y) if side == "left" else finger.drain(self.x, self.y)
        if self.turned:
            cy = finger.centre(self.x, self.y)[1]
            rect = Rect(rect.x0, 2 * cy - rect.y1, rect.x1, 2 * cy - rect.y0)
        return rect

    @property
    def origin(self):
        """Where the generator's cell goes: a PMOS cell's box holds its own n-well around the finger."""
        if self.finger.model == PFET:
            return self.x - 0.18, self.y - (0.06 if self.turned else 0.18)
        return self.x, self.y

    def gate_pad(self):
        rect = self.finger.gate(self.x, self.y)
        if self.turned:
            cy = self.finger.centre(self.x, self.y)[1]
            rect = Rect(rect.x0, 2 * cy - rect.y1, rect.x1, 2 * cy - rect.y0)
        return rect


@dataclass
class Pin:
    net: str
    x: float
    side: str          # "bottom" or "top": where the vertical comes from
    kind: str          # "gate", "link" or "through"


@dataclass
class Track:
    y: float
    spans: list = field(default_factory=list)    # (net, x0, x1)


def expand(devices, order, split, flips):
    """Fingers of one row from its order of device names."""
    fingers = []
    for name in order:
        device = devices[name]
        number = count(f"fingers of {name}", split.get(name, 1))
        w = round(device["w"] / number, 3)
        left, right = (device["d"], device["s"]) if name in flips else (device["s"], device["d"])
        for index in range(number):
            side = (left, right) if index % 2 == 0 else (right, left)
            fingers.append(Placed(name, Finger(w, device["l"], device["model"]), side[0], side[1], device["g"]))
    return fingers


class CmosCell:
    """NMOS fingers inside a p-tap ring below, PMOS fingers in an n-well with an n-tap ring above.

    Source and drain columns run in met1 to li tracks on the outer side of their
    row, gates to li tracks in the channel between the two rings, whose
    facing sides carry no met1 so that met1 crosses them. A net that the two
    sides share meets in the channel, through a met1 link in a gap of each row.
    Neighbouring fingers on one gate net are joined in poly. A mirrored cell
    places each row about one axis, and its paired nets, given as cross,
    change tracks at the axis.
    """

    def __init__(self, name, spec, nrow=(), prow=(), split=None, flips=(), cross=None, stubs=None, kit=None):
        self.name = name
        self.kit = kit or Kit()
        self.ports = list(spec["ports"])
        devices = {device["name"]: device for device in spec["devices"]}
        placed = list(nrow) + list(prow)
        missing = sorted(set(devices) - set(placed))
        if missing:
            raise ParameterError(f"{name}: devices {', '.join(missing)} are in no row")
        for row, model in ((nrow, NFET), (prow, PFET)):
            for device in row:
                if device not in devices:
                    raise ParameterError(f"{name}: no device {device}")
                if devices[device]["model"] != model:
                    raise ParameterError(f"{name}: {device} is in the wrong row")
                self.kit.device(model, devices[device]["w"], devices[device]["l"])
        if len(placed) != len(set(placed)):
            raise ParameterError(f"{name}: a device is placed twice")
        self.devices = devices
        self.spec = spec
        split = split or {}
        self.nrow = expand(devices, nrow, split, set(flips))
        self.prow = expand(devices, prow, split, set(flips))
        for finger in self.prow:
            finger.turned = True
        for finger in self.nrow + self.prow:
            self.kit.device(finger.finger.model, finger.finger.w, finger.finger.l)
        self.cross = cross
        self.stubs = set(stubs or ())
        bodies = {devices[d]["b"] for d in nrow}
        self.nring = bodies.pop() if bodies else None
        if bodies:
            raise ParameterError(f"{name}: NMOS bodies on more than one net")
        bodies = {devices[d]["b"] for d in prow}
        self.pring = bodies.pop() if bodies else None
        if bodies:
            raise ParameterError(f"{name}: PMOS bodies on more than one net")

    # Placement

    @staticmethod
    def widths(fingers):
        positions = []
        x = 0.0
        for index, finger in enumerate(fingers):
            positions.append(x)
            if index + 1 < len(fingers):
                neighbour = fingers[index + 1].finger.w
                step = neighbour != finger.finger.w or min(neighbour, finger.finger.w) < NARROW
                x += finger.finger.width + (STEP_GAP if step else GAP)
            else:
                x += finger.finger.width
        return positions, x

    def layout(self):
        layout = Layout(self.name)
        nx, nwidth = self.widths(self.nrow)
        px, pwidth = self.widths(self.prow)
        inner = max(nwidth, pwidth) + 2 * END
        self.axis = axis = RING_WIDTH + inner / 2
        for fingers, xs, width in ((self.nrow, nx, nwidth), (self.prow, px, pwidth)):
            for finger, x in zip(fingers, xs):
                finger.x = round(axis - width / 2 + x, 3)
        self.images = self.check_mirror()

        # Pins of each region
        bottom, top = {}, {}
        channel = []
        ties = {"n": [], "p": []}
        for row, ring, pins, tied, side in ((self.nrow, self.nring, bottom, ties["n"], "bottom"),
                                            (self.prow, self.pring, top, ties["p"], "top")):
            for finger in row:
                for edge in ("left", "right"):
                    net = getattr(finger, edge)
                    (tied if net == ring else pins.setdefault(net, [])).append((finger, edge))
            self.join_gates(row)
            channel += [Pin(finger.gate, finger.gate_pad().cx, side, "gate") for finger in row if finger.stub]

        # Nets that leave their region meet in the channel
        gate_nets = {pin.net for pin in channel}
        links = {"n": {}, "p": {}}
        for region, pins, row, other in (("n", bottom, self.nrow, top), ("p", top, self.prow, bottom)):
            for net in sorted(pins, key=lambda n: (round(abs(self.centre(pins[n]) - axis), 3), self.centre(pins[n]))):
                if (net in gate_nets or net in other) and net not in links[region]:
                    facing = [(pin.x, pin.net) for pin in channel if pin.side != ("bottom" if region == "n" else "top")]
                    facing += [(x, name) for name, x in links["p" if region == "n" else "n"].items()]
                    gap = self.free_gap(row, links[region], self.centre(pins[net]), prefer_clear=facing, net=net)
                    links[region][net] = gap
                    image = self.images.get(net)
                    if image and image != net and image in pins:
                        links[region][image] = round(2 * axis - gap, 3)

        # A net of the other ring runs on to it, through a gap clear of the other row's pins
        for region, pins, row, ring in (("n", bottom, self.nrow, self.pring), ("p", top, self.prow, self.nring)):
            if ring in pins:
                facing = [pin.x for pin in channel if pin.side != ("bottom" if region == "n" else "top")]
                facing += list(links["p" if region == "n" else "n"].values())
                links[region][ring] = self.free_gap(row, links[region], self.centre(pins[ring]), avoid=facing)
        for region, side in (("n", "bottom"), ("p", "top")):
            for net, x in links[region].items():
                ring = self.pring if region == "n" else self.nring
                channel.append(Pin(net, x, side, "through" if net == ring else "link"))
        self.links = links

        # Heights: outer tracks, rows and the channel
        bottom_tracks = self.pack_outer(bottom, links["n"])
        top_tracks = self.pack_outer(top, links["p"])
        channel_tracks = self.route_channel(channel)
        y = 0.0
        self.nring_box = self.pring_box = None
        if self.nrow:
            y = RING_WIDTH + CLEAR + TRACK / 2
            for track in bottom_tracks:
                track.y = y
                y += PITCH
            row_bottom = y - PITCH + TRACK / 2 + CLEAR if bottom_tracks else RING_WIDTH + CLEAR
            height = max(f.finger.height for f in self.nrow)
            row_top = row_bottom + height
            for finger in self.nrow:
                finger.y = round(row_top - finger.finger.height, 3)
            ring_top = row_top + CLEAR
            self.nring_box = Rect(RING_WIDTH, RING_WIDTH, RING_WIDTH + inner, ring_top)
            y = ring_top + RING_WIDTH
        channel_height = max(CHANNEL_MIN, len(channel_tracks) * PITCH + 2 * CLEAR) if self.nrow else \
            len(channel_tracks) * PITCH + 2 * CLEAR
        ty = y + (channel_height - (len(channel_tracks) - 1) * PITCH) / 2 if self.nrow else y + CLEAR + TRACK / 2
        for track in channel_tracks:
            track.y = round(ty, 3)
            ty += PITCH
        y += channel_height
        if self.prow:
            ring_bottom = y + RING_WIDTH
            row_bottom = ring_bottom + CLEAR
            for finger in self.prow:
                finger.y = round(row_bottom, 3)
            row_top = row_bottom + max(f.finger.height for f in self.prow)
            y = row_top + CLEAR + TRACK / 2
            for track in top_tracks:
                track.y = round(y, 3)
                y += PITCH
            ring_top = (y - PITCH + TRACK / 2 + CLEAR) if top_tracks else row_top + CLEAR
            self.pring_box = Rect(RING_WIDTH, ring_bottom, RING_WIDTH + inner, ring_top)
        for track in bottom_tracks:
            track.y = round(track.y, 3)

        # Devices, rings and well
        for finger in self.nrow + self.prow:
            parameters = finger.finger.turned_parameters if finger.turned else finger.finger.parameters
            layout.device(finger.finger.model, f"{finger.device}_{int(round(finger.x * 1000))}", *finger.origin,
                          parameters)
        if self.nrow:
            draw_ring(layout, self.nring_box, bare=("top",) if self.prow else ())
        if self.prow:
            well = self.pring_box.grow(RING_WIDTH + WELL_OVERLAP)
            layout.paint("nwell", well)
            draw_ring(layout, self.pring_box, tap="mvnsd", contact="mvnsc",
                      bare=("bottom",) if self.nrow or channel_tracks else ())
        self.draw_bars(layout, self.nrow, top_side=True)
        self.draw_bars(layout, self.prow, top_side=False)

        # Source and drain columns
        for finger, side in ties["n"]:
            column = finger.column(side)
            layout.paint("metal1", Rect(column.x0, RING_WIDTH - 0.1, column.x1, column.y1))
        for finger, side in ties["p"]:
            column = finger.column(side)
            layout.paint("metal1", Rect(column.x0, column.y0, column.x1, self.pring_box.y1 + 0.1))
        self.verticals = []
        self.vias = []
        for tracks, pins, side in ((bottom_tracks, bottom, "bottom"), (top_tracks, top, "top")):
            where = {net: track for track in tracks for net, _, _ in track.spans}
            for net, columns in pins.items():
                track = where[net]
                for finger, edge in columns:
                    column = finger.column(edge)
                    if side == "bottom":
                        layout.paint("metal1", Rect(column.x0, track.y, column.x1, column.y1))
                    else:
                        layout.paint("metal1", Rect(column.x0, column.y0, column.x1, track.y))
                    self.via(layout, net, column.cx, track.y)

        # Outer tracks
        for tracks in (bottom_tracks, top_tracks):
            for track in tracks:
                for net, x0, x1 in track.spans:
                    layout.paint("locali", Rect(x0, track.y - TRACK / 2, x1, track.y + TRACK / 2))

        # Channel: gates, links and tracks
        for pin in channel:
            self.draw_channel_pin(layout, pin, bottom_tracks, top_tracks, channel_tracks)
        for track in channel_tracks:
            for net, x0, x1 in track.spans:
                layout.paint("locali", Rect(x0, track.y - TRACK / 2, x1, track.y + TRACK / 2))
        if self.cross:
            self.draw_cross(layout, channel_tracks)
        self.check_verticals()
        self.bridge(layout)

        # Ports
        tracks = {"bottom": bottom_tracks, "top": top_tracks, "channel": channel_tracks}
        for name in self.ports:
            self.label(layout, name, tracks)
        self.bottom_tracks, self.top_tracks, self.channel_tracks = bottom_tracks, top_tracks, channel_tracks
        return layout

    # Pieces

    @staticmethod
    def centre(columns):
        xs = [finger.column(side).cx for finger, side in columns]
        return (min(xs) + max(xs)) / 2

    def check_mirror(self):
        """Each net's mirror image, for a cell drawn mirror-symmetric about its axis."""
        if not self.cross:
            return {}
        images = {}
        for row in (self.nrow, self.prow):
            where = {round(f.box.x0 + f.box.x1 - 2 * self.axis, 3): f for f in row}
            for offset, finger in where.items():
                image = where.get(-offset)
                if image is None or image.finger != finger.finger:
                    raise ParameterError(f"{self.name}: a row is not mirror-symmetric about its axis")
                for net, other in ((finger.left, image.right), (finger.gate, image.gate), (finger.right, image.left)):
                    if images.setdefault(net, other) != other:
                        raise ParameterError(f"{self.name}: {net} has two mirror images, {images[net]} and {other}")
        return images

    def join_gates(self, row):
        """Mark the fingers whose gate gets a stub: the middle of each run on one gate net."""
        runs = []
        for finger in row:
            if runs and runs[-1][-1].gate == finger.gate:
                runs[-1].append(finger)
            else:
                runs.append([finger])
        for run in runs:
            chosen = {index for index, finger in enumerate(run) if finger.device in self.stubs}
            if not chosen:
                # A mirrored cell keeps both middle fingers of an even run, so that its stubs mirror too
                chosen = {len(run) // 2} if len(run) % 2 or not self.cross else {len(run) // 2 - 1, len(run) // 2}
            for index, finger in enumerate(run):
                finger.stub = index in chosen

    def draw_bars(self, layout, row, top_side):
        for first, second in zip(row, row[1:]):
            if first.gate != second.gate:
                continue
            x0 = first.finger.centre(first.x, first.y)[0] + first.finger.l / 2
            x1 = second.finger.centre(second.x, second.y)[0] - second.finger.l / 2
            if top_side:
                y1 = first.box.y1
                layout.paint("poly", Rect(x0, y1 - BAR, x1, y1))
            else:
                y0 = first.box.y0
                layout.paint("poly", Rect(x0, y0, x1, y0 + BAR))

    def free_gap(self, row, taken, x, avoid=(), prefer_clear=(), net=None):
        """The free gap between fingers, or at a row end, nearest x; ties go to the axis."""
        gaps = [row[0].box.x0 - END / 2] if row else []
        gaps += [(a.box.x1 + b.box.x0) / 2 for a, b in zip(row, row[1:])]
        gaps.append(row[-1].box.x1 + END / 2)
        used = set(round(value, 3) for value in taken.values())
        free = [g for g in gaps if round(g, 3) not in used and all(abs(g - a) >= COLUMN for a in avoid)]

        # The paired nets cross at the axis of a mirrored cell
        if self.cross:
            free = [g for g in free if abs(g - self.axis) >= CROSS_SECOND + COLUMN]
        if not free:
            raise RoutingError(f"{self.name}: no free gap left for a link")

        # Rather a gap that faces no vertical of another net across the channel
        def clash(g):
            return any(abs(g - a) < COLUMN and name != net for a, name in prefer_clear)

        return round(min(free, key=lambda g: (round(abs(g - x) + CLASH * clash(g), 3), round(abs(g - self.axis), 3))), 3)

    def pack_outer(self, pins, links):
        """Tracks of one outer region: each net one interval, packed from the row outward."""
        intervals = []
        for net, columns in pins.items():
            xs = [finger.column(side).cx for finger, side in columns] + ([links[net]] if net in links else [])
            intervals.append((net, min(xs) - PAD, max(xs) + PAD))
        intervals.sort(key=lambda item: (item[1], item[0]))
        tracks = []
        for net, x0, x1 in intervals:
            for track in tracks:
                if all(x0 > b + SPACE or x1 < a - SPACE for _, a, b in track.spans):
                    track.spans.append((net, x0, x1))
                    break
            else:
                tracks.append(Track(0.0, [(net, x0, x1)]))
        # Nearest the row first: the outer region is drawn from the ring inward below the NMOS row
        return tracks

    def route_channel(self, pins):
        """Constrained left-edge: a top pin's net lies above a bottom pin's net at the same column."""
        nets = {}
        for pin in pins:
            if pin.kind == "through":
                continue
            nets.setdefault(self.part(pin.net, pin.x), []).append(pin)
        crossing = set()
        if self.cross:
            crossing = {self.part(net, self.axis + sign) for net in self.cross for sign in (-1, 1)}
        above = {net: set() for net in nets}
        for a in pins:
            for b in pins:
                if a.side == "top" and b.side == "bottom" and abs(a.x - b.x) < COLUMN:
                    na, nb = self.part(a.net, a.x), self.part(b.net, b.x)
                    if a.kind == "through" or b.kind == "through":
                        if a.net != b.net:
                            raise RoutingError(f"{self.name}: {a.net} and {b.net} meet at x {a.x:.3f} in the channel")
                        continue
                    if na != nb and a.net != b.net:
                        above[na].add(nb)
        intervals = {}
        for net, members in nets.items():
            xs = [pin.x for pin in members]
            if net in crossing:
                xs.append(self.axis)
            intervals[net] = (min(xs) - PAD, max(xs) + PAD)
        # A mirrored cell packs the outermost nets first, the left one of a pair before its image, so that
        # the image lands on the same track
        def order(net):
            x0, x1 = intervals[net]
            if self.cross:
                return -round(max(abs(x0 - self.axis), abs(x1 - self.axis)), 3), round(x0, 3), net
            return round(x0, 3), net

        tracks = []
        placed = {}
        waiting = [net for net in nets if net not in crossing]
        while waiting:
            ready = sorted((net for net in waiting if above[net] <= set(placed)), key=order)
            if not ready:
                rules = "; ".join(f"{net} over {', '.join(sorted(above[net] - set(placed)))}" for net in sorted(waiting))
                raise RoutingError(f"{self.name}: the channel constraints form a cycle ({rules})")
            track = Track(0.0)
            for net in ready:
                x0, x1 = intervals[net]
                if all(x0 > b + SPACE or x1 < a - SPACE for _, a, b in track.spans):
                    track.spans.append((net, x0, x1))
            for net, _, _ in track.spans:
                placed[net] = len(tracks)
                waiting.remove(net)
            tracks.append(track)

        # The crossing pair takes four tracks above the rest. Each net jogs up one track on one side of the
        # axis and two on the other, over a middle track of its own, so that both carry equal lengths.
        if self.cross:
            first, second = self.cross
            c, a, b = self.axis, CROSS_FIRST, CROSS_SECOND
            low = Track(0.0, [(f"{first}:L", intervals[f"{first}:L"][0], c - a),
                              (f"{second}:R", c + b, intervals[f"{second}:R"][1])])
            lower = Track(0.0, [(f"{first}:M", c - a - PAD, c + a + PAD)])
            upper = Track(0.0, [(f"{second}:M", c - b - PAD, c + b + PAD)])
            high = Track(0.0, [(f"{second}:L", intervals[f"{second}:L"][0], c - b),
                               (f"{first}:R", c + a, intervals[f"{first}:R"][1])])
            tracks += [low, lower, upper, high]
            for track, index in ((low, len(tracks) - 4), (high, len(tracks) - 1)):
                for net, _, _ in track.spans:
                    placed[net] = index
            for net in crossing:
                for lower in above[net]:
                    if placed[lower] >= placed[net]:
                        raise RoutingError(f"{self.name}: {net} must run above {lower}, which the crossing forbids")
        self.placed = placed
        return tracks

    def part(self, net, x):
        if self.cross and net in self.cross:
            return f"{net}:{'L' if x < self.axis else 'R'}"
        return net

    def channel_y(self, net, x, tracks):
        name = self.part(net, x)
        for track in tracks:
            for span, _, _ in track.spans:
                if span == name:
                    return track.y
        raise RoutingError(f"{self.name}: {name} has no channel track")

    def draw_channel_pin(self, layout, pin, bottom_tracks, top_tracks, channel_tracks):
        x = pin.x
        if pin.kind == "gate":
            finger = next(f for f in (self.nrow if pin.side == "bottom" else self.prow)
                          if f.stub and abs(f.gate_pad().cx - x) < 1e-6)
            pad = finger.gate_pad()
            y = self.channel_y(pin.net, x, channel_tracks)
            if pin.side == "bottom":
                rect = Rect(x - STUB, pad.y0, x + STUB, y)
            else:
                rect = Rect(x - STUB, y, x + STUB, pad.y1)
            layout.paint("metal1", rect)
            self.via(layout, pin.net, x, y)
            self.verticals.append((pin.net, rect))
            return
        outer = bottom_tracks if pin.side == "bottom" else top_tracks
        start = next(t.y for t in outer for net, _, _ in t.spans if net == pin.net)
        if pin.kind == "through":
            # A net of the other ring: straight on to that ring's bare side, onto its li
            if pin.side == "bottom":
                side = self.pring_box.y0 - RING_WIDTH
                end = side + RING_WIDTH - 0.12 + 0.06
                rect = Rect(x - STUB, start, x + STUB, end)
                layout.paint("viali", Rect(x - 0.085, end - 0.06 - 0.17, x + 0.085, end - 0.06))
            else:
                side = self.nring_box.y1
                end = side + 0.12 - 0.06
                rect = Rect(x - STUB, end, x + STUB, start)
                layout.paint("viali", Rect(x - 0.085, end + 0.06, x + 0.085, end + 0.06 + 0.17))
            layout.paint("metal1", rect)
            self.via(layout, pin.net, x, start)
            self.verticals.append((pin.net, rect))
            return
        y = self.channel_y(pin.net, x, channel_tracks)
        rect = Rect(x - STUB, min(start, y), x + STUB, max(start, y))
        layout.paint("metal1", rect)
        self.via(layout, pin.net, x, start)
        self.via(layout, pin.net, x, y)
        self.verticals.append((pin.net, rect))

    def draw_cross(self, layout, tracks):
        """Jogs of the paired nets at the axis."""
        first, second = self.cross
        low, lower, upper, high = tracks[-4:]
        c, a, b = self.axis, CROSS_FIRST, CROSS_SECOND
        for net, x, y0, y1 in ((first, c - a, low.y, lower.y), (first, c + a, lower.y, high.y),
                               (second, c - b, upper.y, high.y), (second, c + b, low.y, upper.y)):
            rect = Rect(x - STUB, y0, x + STUB, y1)
            layout.paint("metal1", rect)
            self.via(layout, net, x, y0)
            self.via(layout, net, x, y1)
            self.verticals.append((net, rect))

    def via(self, layout, net, x, y):
        """A met1 pad on an li track, with an mcon unless one of the same net stands too close for a second."""
        x, y = round(x, 3), round(y, 3)
        layout.paint("metal1", Rect(x - PAD, y - PAD, x + PAD, y + PAD))
        if not any(other == net and y2 == y and abs(x2 - x) < MCON + MCON_SPACE for other, x2, y2 in self.vias):
            layout.paint("viali", Rect(x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2))
        self.vias.append((net, x, y))

    def bridge(self, layout):
        """Join pads of one net on one track that stand closer than the met1 spacing allows."""
        for index, (net, x, y) in enumerate(self.vias):
            for other, x2, y2 in self.vias[index + 1:]:
                if y2 == y and 0 < abs(x2 - x) < 2 * PAD + 0.14:
                    if other != net:
                        raise RoutingError(f"{self.name}: pads of {net} and {other} touch at x {x:.3f}, y {y:.3f}")
                    layout.paint("metal1", Rect(min(x, x2), y - PAD, max(x, x2), y + PAD))

    def check_verticals(self):
        """No two channel verticals of different nets touch."""
        for index, (net, rect) in enumerate(self.verticals):
            for other, second in self.verticals[index + 1:]:
                if net == other:
                    continue
                grown = rect.grow(0.14 + PAD - STUB)
                if grown.x0 < second.x1 and second.x0 < grown.x1 and grown.y0 < second.y1 and second.y0 < grown.y1:
                    raise RoutingError(f"{self.name}: {net} and {other} run into each other at x {rect.cx:.3f}")

    def label(self, layout, name, tracks):
        if name == self.nring and self.nrow:
            ring = self.nring_box
            layout.port(name, "metal1", Rect(self.axis - 0.2, ring.y0 - RING_WIDTH + 0.2, self.axis + 0.2,
                                              ring.y0 - RING_WIDTH + 0.6))
            return
        if name == self.pring and self.prow:
            ring = self.pring_box
            layout.port(name, "metal1", Rect(self.axis - 0.2, ring.y1 + 0.2, self.axis + 0.2, ring.y1 + 0.6))
            return
        # On the met1 pad of one of its contacts, in the channel where it has one
        channel = {track.y for track in tracks["channel"]}
        contacts = [(x, y) for net, x, y in self.vias if net == name]
        if not contacts:
            raise RoutingError(f"{self.name}: port {name} has no track")
        x, y = min(contacts, key=lambda contact: (contact[1] not in channel, contact[0], contact[1]))
        layout.port(name, "metal1", Rect(x - 0.15, y - 0.15, x + 0.15, y + 0.15))

    def netlist(self):
        """SPICE subcircuit from the device table, one line a device."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.spec["devices"]:
            terminals = " ".join(device[key] for key in ("d", "g", "s", "b"))
            lines.append(f"X{device['name']} {terminals} {device['model']} W={device['w']:g} L={device['l']:g} nf=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
