"""Geometry of drawn cells"""

from collections import Counter


def um(word):
    return round(float(word.rstrip("um")), 3)


def shapes(layout):
    """Painted rectangles by layer, and placed devices as (x, y, turned), from a cell's Magic commands."""
    painted = Counter()
    devices = Counter()
    box = None
    for line in layout.lines:
        words = line.split()
        if words[0] == "box":
            box = tuple(um(word) for word in words[1:5])
        elif words[0] == "paint":
            painted[(words[1], box)] += 1
        elif words[0] == "magic::gencell":
            parameters = dict(zip(words[3::2], words[4::2]))
            devices[(box[0], box[1], parameters.get("botc") == "1")] += 1
    return painted, devices


def turned_about(painted, devices, centre, width, height, contacts=True):
    """The same shapes turned half a turn about centre; width and height are a device's box.

    With contacts, a turned device has its gate contact on the other side.
    """
    cx, cy = centre

    def turn(box):
        x0, y0, x1, y1 = box
        return tuple(round(v, 3) for v in (2 * cx - x1, 2 * cy - y1, 2 * cx - x0, 2 * cy - y0))

    turned = Counter({(layer, turn(box)): number for (layer, box), number in painted.items()})
    moved = Counter()
    for (x, y, flipped), number in devices.items():
        moved[(round(2 * cx - x - width, 3), round(2 * cy - y - height, 3), flipped != contacts)] += number
    return turned, moved


def is_point_symmetric(layout, width, height, contacts=True):
    """True when every painted shape and device maps onto one of its own kind, turned about the middle."""
    painted, devices = shapes(layout)
    boxes = [box for _, box in painted]
    centre = ((min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2,
              (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2)
    turned, moved = turned_about(painted, devices, centre, width, height, contacts)
    return turned == painted and moved == devices
