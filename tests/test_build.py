"""Magic builds"""

import pytest

import klayout.db as db
from pretrack import magic
from pretrack.build import main
from pretrack.devices import Finger
from pretrack.kit import Kit, KitError
from pretrack.magic import Layout
from pretrack.primitives import CELLS

KIT = Kit()


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text.string)
    return top.name, found


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_builds_with_every_port_labelled(tmp_path, name):
    print(f"drawing {name} in {tmp_path}")
    assert main(["--build", str(tmp_path), name]) == 0
    gds = tmp_path / "gds" / f"{name}.gds"
    top, found = labels(gds)
    assert top == name
    cell = CELLS[name](**CELLS[name].reference)
    assert set(cell.ports) <= found


def test_build_on_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError):
        main(["--build", str(tmp_path), "--kit", "nokit"])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["--build", str(tmp_path), "nocell"])


def test_magic_error_fails(tmp_path):
    layout = Layout("broken")
    layout.lines.append("paint nosuchlayer")
    layout.lines.append("nosuchcommand 1 2")
    with pytest.raises(magic.MagicError):
        magic.run(layout, KIT, tmp_path)


def read_mag(path):
    rects = {}
    layer = None
    scale = 1
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line.split()[1]
        elif line.startswith("rect ") and layer:
            rects.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("magscale"):
            scale = int(line.split()[2]) / int(line.split()[1])
    return rects, 0.01 / scale


@pytest.mark.parametrize("w, l", [(8.0, 2.0), (0.42, 0.5), (3.0, 1.0)])
def test_finger_geometry_matches_the_generator(tmp_path, w, l):
    print(f"finger W {w} L {l}")
    finger = Finger(w, l)
    layout = Layout("probe")
    layout.device("sky130_fd_pr__nfet_g5v0d10v5", "M0", 0.0, 0.0, finger.parameters)
    magic.run(layout, KIT, tmp_path)
    devices = [p for p in (tmp_path / "mag" / "probe").glob("sky130_fd_pr__*.mag")]
    assert len(devices) == 1
    rects, unit = read_mag(devices[0])

    # The generator draws each cell about its own centre
    cx, cy = finger.centre(0.0, 0.0)

    def shifted(rect):
        return tuple(round(v, 3) for v in (rect.x0 - cx, rect.y0 - cy, rect.x1 - cx, rect.y1 - cy))

    def drawn(layer):
        return {tuple(round(v * unit, 3) for v in r) for r in rects[layer]}

    metal = drawn("metal1")

    def bound(pieces):
        return (min(p[0] for p in pieces), min(p[1] for p in pieces),
                max(p[2] for p in pieces), max(p[3] for p in pieces))

    diffusion = shifted(finger.diffusion(0, 0))
    above = [m for m in metal if m[1] >= diffusion[3]]
    left = [m for m in metal if m[3] <= diffusion[3] and m[2] < 0]
    right = [m for m in metal if m[3] <= diffusion[3] and m[0] > 0]
    assert bound(above) == shifted(finger.gate(0, 0))
    assert bound(left) == shifted(finger.source(0, 0))
    assert bound(right) == shifted(finger.drain(0, 0))
    channel = drawn("mvnmos").pop()
    assert round(channel[2] - channel[0], 3) == l
    assert round(channel[3] - channel[1], 3) == w
    assert channel[1] == diffusion[1] and channel[3] == diffusion[3]


@pytest.mark.parametrize("w, l", [(2.0, 0.5), (0.42, 0.5), (16.0, 1.0)])
def test_turned_finger_matches_the_generator(tmp_path, w, l):
    print(f"turned finger W {w} L {l}")
    finger = Finger(w, l)
    layout = Layout("probe")
    layout.device("sky130_fd_pr__nfet_g5v0d10v5", "M0", 0.0, 0.0, finger.turned_parameters)
    magic.run(layout, KIT, tmp_path)
    devices = [p for p in (tmp_path / "mag" / "probe").glob("sky130_fd_pr__*.mag")]
    assert len(devices) == 1
    rects, unit = read_mag(devices[0])
    cx, cy = finger.centre(0.0, 0.0)

    def turned(rect):
        rect = finger.turn(rect, 0.0, 0.0)
        return tuple(round(v, 3) for v in (rect.x0 - cx, rect.y0 - cy, rect.x1 - cx, rect.y1 - cy))

    metal = {tuple(round(v * unit, 3) for v in r) for r in rects["metal1"]}

    def bound(pieces):
        return (min(p[0] for p in pieces), min(p[1] for p in pieces),
                max(p[2] for p in pieces), max(p[3] for p in pieces))

    # Gate contact below, source on the right
    diffusion = turned(finger.diffusion(0, 0))
    below = [m for m in metal if m[3] <= diffusion[1]]
    left = [m for m in metal if m[1] >= diffusion[1] and m[2] < 0]
    right = [m for m in metal if m[1] >= diffusion[1] and m[0] > 0]
    assert bound(below) == turned(finger.gate(0, 0))
    assert bound(left) == turned(finger.drain(0, 0))
    assert bound(right) == turned(finger.source(0, 0))
    channel = {tuple(round(v * unit, 3) for v in r) for r in rects["mvnmos"]}.pop()
    assert channel[1] == diffusion[1] and channel[3] == diffusion[3]
